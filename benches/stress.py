# ---------------------------------------------------------------------------
# stress.py: hv device stress over a cold start, a wake, a PD entry
# ---------------------------------------------------------------------------
"""Command bench for the device-stress check of architecture section 6: the worst |Vds|, |Vgs|,
|Vgd| and bulk-terminal voltage (|Vdb|, |Vsb|, |Vgb|) of every sg13_hv device over a cold start
of the whole macro, with the logic acting through d_cosim: the supplies ramp from 0, reset is
released, power-down is low, the clock runs and both outputs carry their rated loads, for 6 us
(through the controller's wake order and into steady switching). The kit's stated maximum is
3.3 V between any two terminals. With them, the worst forward bias of any well junction
(architecture section 4, second review PC2): each HV NMOS's bulk to its source and drain, each HV
PMOS's source and drain to its n-well, and each kit isolbox's p-well and substrate to its
isolation, signed (a reverse-biased junction does not count).

    python3 benches/stress.py [cold|wake|pd]

cold (the default): the cold start above. wake: the same with power-down requested from the
start and released at 2.5 us, as benches/wake.sp (the precharge hold, then the wake from it with
the outputs drained), for 8.5 us. pd: entering power-down from RUN (architecture section 5;
design review DC5): a cold start, then PD rises 40 ns into one of three consecutive 12 MHz
cycles (3.007, 3.090 or 3.173 us), one run each, so that one run enters from each phase (the
phase read from the ground switches' enables just before PD; all three are required), at rated
load and at no load: six runs to 3.9 us. Its figures are taken from 2 ns before PD to the end
(the entry and the hold after it; the cold start before it is the cold mode's), the worst of the
six. Besides the four stress figures and well_fwd_v it prints pc_pre_max_v, the worst terminal
pair of any device of the precharge cell while PRE pulls (PRE above 0.1 VIN: the entry of design
review DC5, without the running levels that the cold mode covers), and dvcap_max_v, the ring's
charge redistribution: the largest change of any flying capacitor's voltage from its value just
before PD; on stderr each run's phase and each precharge device's worst pair over the whole
window and while PRE pulls.

signoff runs it once for each corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST (core, lvlshift,
precharge) and SIGNOFF_DIR. Two ngspice runs of the same deck there: its expanded listing
(`listing e`, no analysis), from which pmeas.stress takes every HV device with its d g s b nodes
as ngspice flattened them, and every isolbox with its isosub, NWell and bn nodes; then the
transient with only those nodes saved, written as a binary rawfile at the simulator's own points
(resampling would flatten nanosecond spikes). Figures on
stdout; on stderr the device and time of each worst (the junction too for well_fwd_v) and the
ten most stressed devices. Any failed simulation, missing node or unread device exits non-zero."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import whole                      # noqa: E402
from pmeas import stress as st    # noqa: E402

# mode: (the fixture's parameters, the run's length in s)
MODES = {"cold": (whole.RUNNING, 6e-6),
         "wake": (".param pd_start=1 t_pd1=2.5u clk_stop=0 t_vlg=0\n", 8.5e-6),
         "pd": (whole.RUNNING, 3.9e-6)}
FIGURES = (("vds_max_v", "vds"), ("vgs_max_v", "vgs"), ("vgd_max_v", "vgd"), ("vbulk_max_v", "vbulk"))

# pd: the clock rises at 300 ns + k * 83.333 ns; PD rises 40 ns after edges 32, 33 and 34, once the
# cold start has settled (2.8 us at ff_1v65_70c, the startup row)
PD_TIMES = tuple(300e-9 + k * 250e-9 / 3 + 40e-9 for k in (32, 33, 34))
PD_LOADS = (("rated", whole.RATED_LOADS), ("no load", ""))
# the fixture's PD source, replaced in pd mode by one that rises at the entry
VPD = re.compile(r"^VPD pd_src 0 PWL\(.*\)$", re.M)
RING = "xdut.xring"
CAPS = (("C1", "t1", "b1"), ("C2", "t2", "b2"), ("C3", "t3", "b3"))
GROUND_ENABLES = ("xdut.en_g1", "xdut.en_g2", "xdut.en_g3")
PRE = "xdut.en_pre"
PRECHARGE = f"{RING}.xpre."


def deck(mode, title, control, loads=whole.RATED_LOADS, t_pd=None):
    """The whole macro as whole.py composes it, in one of MODES; pd mode raises PD at t_pd."""
    params, t_end = MODES[mode]
    text = whole.deck(title, params, loads, f".tran 1n {t_end * 1e6:g}u 0 2n uic\n", control)
    if t_pd is not None:
        text, n = VPD.subn(f"VPD pd_src 0 PWL(0 0 {t_pd:.6g} 0 {t_pd + 2e-9:.6g} {{vlogic}})", text)
        if n != 1:
            sys.exit(f"stress.py: {n} PD sources in the fixture, one expected")
    return text


def devices(run, mode):
    """Every HV device and every isolbox of the deck, from ngspice's own expansion of it."""
    control = ".control\nlisting e > listing.txt\nquit\n.endc\n"
    whole.ngspice(run, "listing", deck(mode, "stress listing", control), 600)
    path = run / "listing.txt"
    if not path.exists():
        sys.exit(f"stress.py: ngspice wrote no {path}")
    text = path.read_text()
    return st.hv_devices(text), st.isolboxes(text)


def saved_nodes(devs, boxes, extra=()):
    return sorted(({n for d in devs for n in (d.d, d.g, d.s, d.b)}
                   | {n for b in boxes for n in (b.isosub, b.nwell, b.bn)} | set(extra)) - {"0"})


def simulate(run, name, text_of, nodes):
    saves = "".join("save " + " ".join(f"v({n})" for n in nodes[i:i + 16]) + "\n"
                    for i in range(0, len(nodes), 16))
    control = f".control\n{saves}run\nwrite {name}.raw\n.endc\n"
    whole.ngspice(run, name, text_of(control), 3 * 3600)
    return st.read_raw(run / f"{name}.raw")


def window(wave, t0, pre_on=False):
    """The waveforms from t0 on; with pre_on, only where PRE is above 0.1 VIN."""
    keep = wave["time"] >= t0
    if pre_on:
        keep &= st.node_voltage(wave, PRE) > 0.1 * st.node_voltage(wave, "vin")
    if keep.sum() < 2:
        raise st.StressError(f"fewer than two points from {t0 * 1e9:.1f} ns{' with PRE on' if pre_on else ''}")
    return {k: v[keep] for k, v in wave.items()}


def phase_at(wave, t):
    """The phase (1, 2, 3) whose ground switch is on at t: exactly one enable above VIN/2."""
    k = int(np.searchsorted(wave["time"], t))
    vin = st.node_voltage(wave, "vin")[k]
    on = [i + 1 for i, n in enumerate(GROUND_ENABLES) if st.node_voltage(wave, n)[k] > vin / 2]
    if len(on) != 1:
        raise st.StressError(f"{len(on)} ground switches on at {t * 1e9:.1f} ns, one expected")
    return on[0]


def cap_swing(wave, t_pd):
    """(largest |V(Ci) - V(Ci) before PD| after t_pd, the capacitor) over the three."""
    t = wave["time"]
    k = int(np.searchsorted(t, t_pd))
    best = (-1.0, "")
    for cap, top, bot in CAPS:
        v = st.node_voltage(wave, f"{RING}.{top}") - st.node_voltage(wave, f"{RING}.{bot}")
        d = float(np.max(np.abs(v[k:] - v[k])))
        best = max(best, (d, cap))
    return best


def entry(wave, devs, boxes, t_pd, load_name):
    """One entry's figures: (phase, tag, {pair: Peak}, Forward, (precharge worst while PRE
    pulls, its pair and device), (capacitor swing, capacitor)); notes on stderr."""
    ph = phase_at(wave, t_pd - 1e-9)
    dv, cap = cap_swing(wave, t_pd - 2e-9)
    w = window(wave, t_pd - 2e-9)
    per = st.device_stress(devs, w)
    wr = st.worst(per)
    f = st.well_forward(devs, boxes, w)
    tag = f"{load_name}, PD in phase {ph} at {t_pd * 1e9:.1f} ns"
    print(f"note: {tag}: vds {wr['vds'].value:.3f} ({wr['vds'].device}), vgs {wr['vgs'].value:.3f} "
          f"({wr['vgs'].device}), vgd {wr['vgd'].value:.3f}, bulk {wr['vbulk'].value:.3f} "
          f"({wr['vbulk'].device}), well_fwd {f.value:.3f} ({f.junction} of {f.device}), "
          f"capacitor swing {dv:.3f} V ({cap})", file=sys.stderr)
    pc_devs = [d for d in devs if d.name.startswith(PRECHARGE)]
    if not pc_devs:
        raise st.StressError(f"no precharge device under {PRECHARGE}")
    per_pre = st.device_stress(pc_devs, window(wave, t_pd - 2e-9, pre_on=True))
    pc = None
    for dev in sorted(per_pre):
        pair, pk = max(per[dev].items(), key=lambda kv: kv[1].value)
        pair_p, pk_p = max(per_pre[dev].items(), key=lambda kv: kv[1].value)
        print(f"note: {tag}: {dev[len(PRECHARGE):]} {pair} {pk.value:.3f} V at "
              f"{(pk.time - t_pd) * 1e9:.1f} ns; PRE on: {pair_p} {pk_p.value:.3f} V at "
              f"{(pk_p.time - t_pd) * 1e9:.1f} ns after PD", file=sys.stderr)
        if pc is None or pk_p.value > pc[0]:
            pc = (pk_p.value, f"{pair_p} of {dev} ({tag})")
    return ph, tag, wr, f, pc, (dv, cap)


def pd_mode(run, devs, boxes, all_phases=True):
    """The six entries: (worst of each of FIGURES, well forward, precharge worst while PRE
    pulls, capacitor swing), each the largest over the runs, with the run that set it."""
    nodes = saved_nodes(devs, boxes, GROUND_ENABLES + (PRE, "vin")
                        + tuple(f"{RING}.{n}" for _, a, b in CAPS for n in (a, b)))
    worst, fwd, pc, dvc = {}, None, None, None
    phases = {}
    for load_name, loads in PD_LOADS:
        for j, t_pd in enumerate(PD_TIMES):
            name = f"pd_{'rated' if loads else 'noload'}_{j}"
            wave = simulate(run, name, lambda c: deck("pd", f"stress pd entry {name}", c, loads, t_pd),
                            nodes)
            if wave["time"][-1] < MODES["pd"][1] * (1 - 1e-6):
                sys.exit(f"stress.py: run {name} stopped at {wave['time'][-1]:.3g} s")
            ph, tag, wr, f, pc1, (dv, cap) = entry(wave, devs, boxes, t_pd, load_name)
            phases.setdefault(load_name, set()).add(ph)
            for fig, pair in FIGURES:
                if pair not in worst or wr[pair].value > worst[pair][0].value:
                    worst[pair] = (wr[pair], tag)
            if fwd is None or f.value > fwd[0].value:
                fwd = (f, tag)
            if pc is None or pc1[0] > pc[0]:
                pc = pc1
            if dvc is None or dv > dvc[0]:
                dvc = (dv, f"{cap} ({tag})")
    for load_name, got in phases.items():
        if all_phases and got != {1, 2, 3}:
            sys.exit(f"stress.py: at {load_name} PD came in phases {sorted(got)}, not in all three")
    return worst, fwd, pc, dvc


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else "cold"
    if len(sys.argv) > 2 or mode not in MODES:
        sys.exit("usage: stress.py [cold|wake|pd]")
    t_end = MODES[mode][1]
    run = Path(whole.env("SIGNOFF_DIR"))
    whole.spiceinit(run)
    if mode == "pd":
        try:
            devs, boxes = devices(run, mode)
            worst, fwd, pc, dvc = pd_mode(run, devs, boxes)
        except st.StressError as e:
            sys.exit(f"stress.py: {e}")
        for fig, pair in FIGURES:
            pk, tag = worst[pair]
            print(f"note: {fig} {pk.value:.3f} V, {pair} of {pk.device} at {pk.time * 1e9:.2f} ns ({tag})",
                  file=sys.stderr)
        print(f"note: well_fwd_v {fwd[0].value:.3f} V, {fwd[0].junction} of {fwd[0].device} ({fwd[1]})",
              file=sys.stderr)
        print(f"note: pc_pre_max_v {pc[0]:.3f} V, {pc[1]}", file=sys.stderr)
        print(f"note: dvcap_max_v {dvc[0]:.3f} V, {dvc[1]}", file=sys.stderr)
        for fig, pair in FIGURES:
            print(f"{fig} = {worst[pair][0].value:.4f}")
        print(f"well_fwd_v = {fwd[0].value:.4f}")
        print(f"pc_pre_max_v = {pc[0]:.4f}")
        print(f"dvcap_max_v = {dvc[0]:.4f}")
        return
    try:
        devs, boxes = devices(run, mode)
        nodes = saved_nodes(devs, boxes)
        wave = simulate(run, "stress", lambda c: deck(mode, f"stress {mode}", c), nodes)
        t = wave["time"]
        if t[-1] < t_end * (1 - 1e-6):
            sys.exit(f"stress.py: the run stopped at {t[-1]:.3g} s")
        per = st.device_stress(devs, wave)
        fwd = st.well_forward(devs, boxes, wave)
    except st.StressError as e:
        sys.exit(f"stress.py: {e}")
    w = st.worst(per)
    print(f"note: {len(devs)} HV devices and {len(boxes)} isolbox instances on {len(nodes)} nodes, "
          f"{len(t)} points to {t[-1] * 1e6:.2f} us", file=sys.stderr)
    for fig, pair in FIGURES:
        pk = w[pair]
        # the bulk figure names the pair that set it
        which = next(p for p in st.BULK if w[p] is pk) if pair == "vbulk" else pair
        print(f"note: {fig} {pk.value:.3f} V, {which} of {pk.device} at {pk.time * 1e9:.2f} ns",
              file=sys.stderr)
    print(f"note: well_fwd_v {fwd.value:.3f} V, {fwd.junction} of {fwd.device} at {fwd.time * 1e9:.2f} ns",
          file=sys.stderr)
    print("note: the ten most stressed HV devices (their worst pair):", file=sys.stderr)
    for k, (pair, pk) in enumerate(st.most_stressed(per, 10), start=1):
        print(f"note: {k:2d}. {pk.value:.3f} V {pair} {pk.device} at {pk.time * 1e9:.2f} ns",
              file=sys.stderr)
    for fig, pair in FIGURES:
        print(f"{fig} = {w[pair].value:.4f}")
    print(f"well_fwd_v = {fwd.value:.4f}")


if __name__ == "__main__":
    main()
