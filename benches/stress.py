"""Command bench for the device-stress check of architecture section 6: the worst |Vds|, |Vgs|,
|Vgd| and bulk-terminal voltage (|Vdb|, |Vsb|, |Vgb|) of every sg13_hv device over a cold start
of the whole macro, with the logic acting through d_cosim: the supplies ramp from 0, reset is
released, power-down is low, the clock runs and both outputs carry their rated loads, for 6 us
(through the controller's wake order and into steady switching). The kit's stated maximum is
3.3 V between any two terminals. With them, the worst forward bias of any well junction
(architecture section 4, second review PC2): each HV NMOS's bulk to its source and drain, each HV
PMOS's source and drain to its n-well, and each kit isolbox's p-well and substrate to its
isolation, signed (a reverse-biased junction does not count).

    python3 benches/stress.py [cold|wake]

cold (the default): the cold start above. wake: the same with power-down requested from the
start and released at 2.5 us, as benches/wake.sp (the precharge hold, then the wake from it with
the outputs drained), for 8.5 us.

signoff runs it once for each corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST (core, lvlshift,
precharge) and SIGNOFF_DIR. Two ngspice runs of the same deck there: its expanded listing
(`listing e`, no analysis), from which pmeas.stress takes every HV device with its d g s b nodes
as ngspice flattened them, and every isolbox with its isosub, NWell and bn nodes; then the
transient with only those nodes saved, written as a binary rawfile at the simulator's own points
(resampling would flatten nanosecond spikes). Figures on
stdout; on stderr the device and time of each worst (the junction too for well_fwd_v) and the
ten most stressed devices. Any failed simulation, missing node or unread device exits non-zero."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import whole                      # noqa: E402
from pmeas import stress as st    # noqa: E402

# mode: (the fixture's parameters, the run's length in s)
MODES = {"cold": (whole.RUNNING, 6e-6),
         "wake": (".param pd_start=1 t_pd1=2.5u clk_stop=0 t_vlg=0\n", 8.5e-6)}
FIGURES = (("vds_max_v", "vds"), ("vgs_max_v", "vgs"), ("vgd_max_v", "vgd"), ("vbulk_max_v", "vbulk"))


def deck(mode, title, control):
    """The whole macro as whole.py composes it, with the rated loads, in one of MODES."""
    params, t_end = MODES[mode]
    return whole.deck(title, params, whole.RATED_LOADS, f".tran 1n {t_end * 1e6:g}u 0 2n uic\n", control)


def devices(run, mode):
    """Every HV device and every isolbox of the deck, from ngspice's own expansion of it."""
    control = ".control\nlisting e > listing.txt\nquit\n.endc\n"
    whole.ngspice(run, "listing", deck(mode, "stress listing", control), 600)
    path = run / "listing.txt"
    if not path.exists():
        sys.exit(f"stress.py: ngspice wrote no {path}")
    text = path.read_text()
    return st.hv_devices(text), st.isolboxes(text)


def simulate(run, mode, devs, boxes):
    nodes = sorted(({n for d in devs for n in (d.d, d.g, d.s, d.b)}
                    | {n for b in boxes for n in (b.isosub, b.nwell, b.bn)}) - {"0"})
    saves = "".join("save " + " ".join(f"v({n})" for n in nodes[i:i + 16]) + "\n"
                    for i in range(0, len(nodes), 16))
    control = f".control\n{saves}run\nwrite stress.raw\n.endc\n"
    whole.ngspice(run, "stress", deck(mode, f"stress {mode}", control), 3 * 3600)
    return st.read_raw(run / "stress.raw"), len(nodes)


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else "cold"
    if len(sys.argv) > 2 or mode not in MODES:
        sys.exit("usage: stress.py [cold|wake]")
    t_end = MODES[mode][1]
    run = Path(whole.env("SIGNOFF_DIR"))
    whole.spiceinit(run)
    try:
        devs, boxes = devices(run, mode)
        wave, n_nodes = simulate(run, mode, devs, boxes)
        t = wave["time"]
        if t[-1] < t_end * (1 - 1e-6):
            sys.exit(f"stress.py: the run stopped at {t[-1]:.3g} s")
        per = st.device_stress(devs, wave)
        fwd = st.well_forward(devs, boxes, wave)
    except st.StressError as e:
        sys.exit(f"stress.py: {e}")
    w = st.worst(per)
    print(f"note: {len(devs)} HV devices and {len(boxes)} isolbox instances on {n_nodes} nodes, "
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
