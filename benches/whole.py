"""Command bench for the rows that need two simulations: the whole macro with the logic acting
through d_cosim, and the synthesised logic netlist in transistors at the same corner for the
logic's own supply power (d_cosim draws no supply current; architecture section 8).

    python3 benches/whole.py loaded|noload|pdn

loaded, noload: the macro running, plus the controller's own supply power from its netlist in a
companion deck (benches/logic_power.sp). pdn: power-down with the clock stopped, one run, with
the controller's netlist on the macro's cut logic rail behind its header (off), so that the two
supply pins carry everything that power-down draws, the controller's leakage included.

signoff runs it once for each corner and sample, with SIGNOFF_HEADER (models, corner, seed),
SIGNOFF_NETLIST (the listed cells: core, lvlshift, precharge) and SIGNOFF_DIR (the run folder).
It prints only figures on stdout; notes go to stderr. Any failed simulation or measurement
exits non-zero, so the row has no figure and fails."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pmeas import measure as m                 # noqa: E402
from pmeas.figures import node_caps, subckt_body   # noqa: E402
from pmeas.wave import column, read_wrdata     # noqa: E402

LISTED = {"core", "lvlshift", "precharge"}     # supplied by SIGNOFF_NETLIST
PERIOD = 250e-9                                # one 4 MHz cycle of the ring
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"whole.py: {name} is not set: run through signoff")
    return v


def inline(path, seen=None):
    """The text of a project SPICE file with its .include lines resolved relative to it, except
    the listed cells, which come from SIGNOFF_NETLIST."""
    seen = set() if seen is None else seen
    out = []
    for ln in Path(path).read_text().splitlines():
        mt = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", ln, re.I)
        if not mt:
            out.append(ln)
            continue
        inc = (Path(path).parent / mt.group(1).replace("$ROOT", str(ROOT))).resolve()
        if inc.stem in LISTED or inc in seen:
            continue
        seen.add(inc)
        out.append(inline(inc, seen))
    return "\n".join(out)


def spiceinit(run):
    pdk = Path(os.path.expandvars("$PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {p}" for p in sorted(pdk.glob("*.osdi"))]
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(run, name, text, timeout_s):
    deck = run / f"{name}.sp"
    deck.write_text(text)
    log = run / f"{name}.log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=f, stderr=subprocess.STDOUT,
                           timeout=timeout_s)
    body = log.read_text()
    # ngspice goes on without the controller when d_cosim can't load its library: never a run
    if r.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small|"
                                      r"d_cosim failed to load|Cannot open shared library", body,
                                      re.M | re.I):
        sys.exit(f"whole.py: ngspice failed in {deck} (see {log})")
    return body


def header(netlist=None):
    return (f".include {env('SIGNOFF_HEADER')}\n.include {os.path.expandvars(STDCELLS)}\n"
            f".include {netlist or env('SIGNOFF_NETLIST')}\n")


def logic_deck():
    """The synthesised controller in transistors at this corner (benches/logic_power.sp)."""
    net = ROOT / "build/logic/pitsplit_ctrl.spice"
    if not net.exists():
        sys.exit(f"{Path(sys.argv[0]).name}: {net} is missing: run make first")
    return (f"pitsplit_ctrl in transistors\n{header()}"
            + inline(ROOT / "benches/logic_power.sp").split("\n", 1)[1])


def logic_figures(run):
    """Runs the synthesised controller at this corner (logic_deck): its mean power
    in RUN (W), from its own supply (the pdn mode takes the controller's leakage behind the
    macro's header instead). The kit inverters that it drives are in the macro's run already, on
    the VLOGIC pin, so only the netlist's own figure (p_ctrl_uw) is taken."""
    body = ngspice(run, "logic", logic_deck(), 1800)
    vals = re.findall(r"^\s*p_ctrl_uw\s*=\s*([-+0-9.eE]+)", body, re.M)
    if len(vals) != 1:
        sys.exit(f"whole.py: the logic deck printed {len(vals)} values of p_ctrl_uw")
    return float(vals[0]) * 1e-6


def pin_power(w, t0, t1):
    """Mean power that the VIN and VLOGIC pins deliver over [t0, t1] (W): (VIN's, both)."""
    t = w["time"]
    # ngspice's source current flows into the source's + node: delivered current is its negative
    p_vin = m.supply_power(t, column(w, "v(vin)"), -column(w, "i(vin_src)"), t0, t1)
    return p_vin, p_vin + m.supply_power(t, column(w, "v(vlogic)"), -column(w, "i(vlg_src)"), t0, t1)


def rated_outputs(w, t0, t1, vdd):
    """Both outputs on RATED_LOADS (and 100 pF) over [t0, t1]: means (V), ripple (V p-p) and
    the power the loads take (W)."""
    t = w["time"]
    vh, vl = column(w, "v(vout_h)"), column(w, "v(vout_l)")
    rh, rl = 1.85 * vdd / 20e-6, 0.44 * vdd / 50e-6
    return {"vout_h": m.mean(t, vh, t0, t1), "vout_l": m.mean(t, vl, t0, t1),
            "ripple_h": m.ripple_pp(t, vh, t0, t1), "ripple_l": m.ripple_pp(t, vl, t0, t1),
            "p_out": m.load_power(t, vh, rh, 100e-12, t0, t1) + m.load_power(t, vl, rl, 100e-12, t0, t1)}


RATED_LOADS = "RLH VOUT_H 0 {1.85*vdd/20u}\nRLL VOUT_L 0 {0.44*vdd/50u}\n"
RUNNING = ".param pd_start=0 t_pd1=1 clk_stop=0 t_vlg=0\n"

# the steady-state window: the last four periods of a cold start, refused unless both outputs'
# period means move by at most SETTLED_V across it: 2 mV a microsecond on 100 pF at 2 VIN is
# 0.6 uW, 1.5 % of the no-load row and 0.6 % of the rated output power (the slowest corner,
# ss_1v40_0c, moves 1.2 mV there, its level then within 0.4 mV of the settled one)
T_RUN = 6.5e-6
SETTLED_V = 2e-3


def settled(w, t0, t1):
    """Refuses (exits) a run whose outputs still move: each output's period means over
    [t0, t1] must lie within SETTLED_V of each other. Returns the two drifts (V)."""
    t = w["time"]
    d = {n: m.drift(t, column(w, f"v({n})"), t0, t1, PERIOD) for n in ("vout_h", "vout_l")}
    print(f"note: drift over the window: VOUT_H {d['vout_h'] * 1e3:.3f} mV, VOUT_L "
          f"{d['vout_l'] * 1e3:.3f} mV (at most {SETTLED_V * 1e3:g} mV)", file=sys.stderr)
    for n, v in d.items():
        if v > SETTLED_V:
            sys.exit(f"{Path(sys.argv[0]).name}: {n.upper()} not settled: its period means move "
                     f"{v * 1e3:.3f} mV over {t0 * 1e6:g}-{t1 * 1e6:g} us (at most {SETTLED_V * 1e3:g} mV)")
    return d


# Where the no-load power goes: in the noload run the 14 level shifters' VIN pins and the ring's
# VIN pin (the 13 switches' drivers, the precharge and the input switches) are each fed through a
# 0 V meter inside the macro. A meter changes no node voltage; the row's figure is still the pins'.
METERS = (("VM_LS", "VIN_LS", re.compile(r"^(XS_\w+ L_\w+ VLC) VIN (GND EN_\w+ )", re.M)),
          ("VM_RING", "VIN_RING", re.compile(r"^(Xring) VIN (GND VOUT_H )", re.M)))


# each switch class's VIN pins (its drivers: local inverters, refills, the in class's plate)
# behind a meter of its own inside the core
CLASS_METER = re.compile(r"^(X\w+ \S+ \S+ EN_\w+ PRE) VIN (GND bsw_(g|r|in|l|h))\s*$", re.M)
CLASSES = ("g", "l", "in", "r", "h")


def metered_core(run):
    """SIGNOFF_NETLIST with each class's switch VIN pins on a meter VM_<class> inside the core;
    written to the run folder. Every class must be found (a meter that reads nothing is no zero)."""
    text = Path(env("SIGNOFF_NETLIST")).read_text()
    found = {mt.group(3) for mt in CLASS_METER.finditer(text)}
    text, n = CLASS_METER.subn(lambda mt: f"{mt.group(1)} VIN_{mt.group(3).upper()} {mt.group(2)}", text)
    if found != set(CLASSES) or n != 13:
        sys.exit(f"whole.py: the core netlist has {n} switch VIN pins for the meters, classes "
                 f"{sorted(found)} (13 switches of {', '.join(CLASSES)} expected)")
    meters = "".join(f"VM_{c.upper()} VIN VIN_{c.upper()} 0\n" for c in CLASSES)
    text, k = re.subn(r"^(\.ends core\b)", meters + r"\1", text, count=1, flags=re.M)
    if k != 1:
        sys.exit("whole.py: no .ends core in the core netlist")
    path = run / "core_metered.spice"
    path.write_text(text)
    return path


RING_NODES = ("B1", "T1", "B2", "T2", "B3", "T3")
# the 13 switches' budgets for each class (architecture section 4a, a switch at tt, times count)
DRIVE_BUDGET = {"g": 3 * 0.45, "l": 2 * 1.2, "in": 2 * 2.2, "r": 3 * 4.5, "h": 3 * 1.5}


def ring_node_caps():
    """Each ring node's capacitance to GND from the netlists at cap_cpara = 1 (F): the flying
    capacitors' Metal5 plates (the ring's XP instances) and the wiring (the ring's straps and the
    core's wires)."""
    ring = subckt_body(inline(ROOT / "cells/ring.spice"), "ring")
    core = subckt_body(Path(env("SIGNOFF_NETLIST")).read_text(), "core")
    plates = node_caps([ln for ln in ring if ln.startswith("XP")], RING_NODES)
    strap = node_caps([ln for ln in ring if not ln.startswith("XP")], RING_NODES)
    wires = node_caps(core, RING_NODES)
    return plates, {n: strap[n] + wires[n] for n in RING_NODES}


def metered(text):
    """The macro's netlist with each METERS instance's VIN moved behind its meter; a pattern that
    matches nothing stops the bench (a meter that reads nothing is no zero)."""
    for meter, net, pat in METERS:
        text, n = pat.subn(rf"\1 {net} \2", text)
        if n == 0:
            sys.exit(f"whole.py: no instance for the meter {meter} in cells/pitsplit.spice")
        text = re.sub(r"^(\.ends pitsplit)", rf"{meter} VIN {net} 0\n\1", text, count=1, flags=re.M)
    return text


def deck(title, params, loads, tran, control, extra="", meters=False):
    """The whole macro in its fixture (benches/fixture.inc), with the controller in d_cosim:
    params sets the fixture's power-down, clock and logic-supply start; loads, tran and extra
    are SPICE lines; control is the .control block; meters puts the METERS in the macro."""
    macro = inline(ROOT / "cells/pitsplit.spice")
    return (f"pitsplit {title}\n{header(metered_core(Path(env('SIGNOFF_DIR'))) if meters else None)}"
            + (metered(macro) if meters else macro) + "\n"
            + inline(ROOT / "benches/ctrl_cosim.inc").replace("$ROOT", str(ROOT)) + "\n"
            + params + inline(ROOT / "benches/fixture.inc") + "\n" + loads + extra + tran + control
            + ".end\n")


# The synthesised controller on the macro's cut rail VLC, beside the d_cosim one, in the pdn
# run: d_cosim draws no supply current, so the controller's leakage is counted by its own
# netlist powered from the header's output, with the header off. Its inputs are the fixture's
# CLK (stopped), the macro's RST_N and PD; its outputs load only their wires (the kit
# inverters that they drive are the macro's, driven by the d_cosim copy).
CTRL_PINS = ("en_g_n_0 en_g_n_1 en_g_n_2 en_r_n_0 en_r_n_1 en_r_n_2 en_in_n_0 en_in_n_1 en_l_n_0 "
             "en_l_n_1 en_h_n_0 en_h_n_1 en_h_n_2 pre_n ready").split()


def logic_behind_header():
    net = ROOT / "build/logic/pitsplit_ctrl.spice"
    if not net.exists():
        sys.exit(f"whole.py: {net} is missing: run make first")
    outs = " ".join(f"nl_{p}" for p in CTRL_PINS)
    wires = "".join(f"XW_nl_{p} nl_{p} 0 cparasitic c=2f\n" for p in CTRL_PINS)
    return (net.read_text() + "\n* the controller's netlist on the cut rail (its leakage in power-down)\n"
            + f"XCTRL_NL CLK RST_N PD {outs} VLC 0 pitsplit_ctrl\n" + wires)


def whole(run, mode):
    loads = RATED_LOADS if mode == "loaded" else ""
    extra = ""
    if mode == "pdn":
        params = ".param pd_start=1 t_pd1=1 clk_stop=1 t_vlg=0\n"
        tran, t_end = ".tran 10n 20u 0 200n uic\n", 20e-6
        extra = logic_behind_header()
    else:
        params = RUNNING
        # 6.5 us: the slowest corner's cold start settles in 3.3 us (ss_1v40_0c); the window is
        # the last four 4 MHz periods, 5.5-6.5 us, where at tt the output ratios lie within 1e-5
        # of a 7 us run's, the efficiency within 0.001 points and the no-load power 0.01 uW above
        tran, t_end = f".tran 1n {T_RUN * 1e6:g}u 0 2n uic\n", T_RUN
    vecs = "v(vin) v(vlogic) i(vin_src) i(vlg_src) v(vout_h) v(vout_l) v(vlc)"
    if mode == "noload":
        vecs += "".join(f" i(v.xdut.{meter.lower()})" for meter, _, _ in METERS)
        vecs += "".join(f" i(v.xdut.xring.xcore.vm_{c})" for c in CLASSES)
        vecs += "".join(f" v(xdut.xring.{n.lower()})" for n in RING_NODES)
    control = (".control\nset wr_singlescale\nset wr_vecnames\n"
               + f"save {vecs}\nrun\nwrdata {mode}.txt {vecs}\n.endc\n")
    ngspice(run, mode, deck(mode, params, loads, tran, control, extra, meters=mode == "noload"),
            3 * 3600)
    w = read_wrdata(run / f"{mode}.txt")
    return w, t_end


def where_it_goes(w, t0, t1, p_vin, p_pins, p_ls, p_ring, p_logic):
    """Notes: the no-load power item by item (meters, and the ring nodes' steps times their
    netlist capacitance) beside the architecture's budgets (sections 4a and 7)."""
    t, vin = w["time"], column(w, "v(vin)")
    drv = {c: m.supply_power(t, vin, column(w, f"i(v.xdut.xring.xcore.vm_{c})"), t0, t1) for c in CLASSES}
    plates, wires = ring_node_caps()
    e = {n: m.step_energy(t, column(w, f"v(xdut.xring.{n.lower()})"), t0, t1, PERIOD) for n in RING_NODES}
    p_plate = sum(plates[n] * e[n] for n in RING_NODES) / PERIOD
    p_wire = sum(wires[n] * e[n] for n in RING_NODES) / PERIOD
    rows = [(f"{c} drivers, VIN pins ({n} switches)", drv[c], f"<= {DRIVE_BUDGET[c]:.2f} with their terminal part")
            for c, n in zip(CLASSES, (3, 2, 2, 3, 3))]
    rows += [("flying-capacitor plates (steps x netlist C)", p_plate, "~11 (model-sized ring)"),
             ("ring wiring (steps x netlist C)", p_wire, "~7 with junctions and wells"),
             ("rest of the ring's VIN (terminal parts of the drivers, junctions, wells, precharge)",
              p_ring - sum(drv.values()) - p_plate - p_wire, "ring parasitics <= 20 in all"),
             ("14 level shifters' VIN pins", p_ls, "<= 3.4 with the enable wires"),
             ("rest of VIN (power-down path)", p_vin - p_ring - p_ls, "-"),
             ("VLOGIC pin (kit inverters, shifters' LV stages, input wires)", p_pins - p_vin, "<= 3 with the logic"),
             ("logic netlist", p_logic, "<= 3 with the VLOGIC pin")]
    for name, val, budget in rows:
        print(f"note: power: {name}: {val * 1e6:.2f} uW (architecture budget {budget} uW)", file=sys.stderr)


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("loaded", "noload", "pdn"):
        sys.exit("usage: whole.py loaded|noload|pdn")
    run = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    spiceinit(run)
    w, t_end = whole(run, mode)
    t = w["time"]
    if t[-1] < t_end * (1 - 1e-6):
        sys.exit(f"whole.py: the run stopped at {t[-1]:.3g} s")
    if mode == "pdn":
        # both pins, with the controller's netlist behind the header in the same run
        t0, t1 = t_end - 2e-6, t_end
        # ngspice's source current flows into the source's + node: delivered current is its negative
        i_vin = m.mean(t, -column(w, "i(vin_src)"), t0, t1)
        i_vlg = m.mean(t, -column(w, "i(vlg_src)"), t0, t1)
        print(f"note: VIN pin {i_vin * 1e9:.3f} nA, VLOGIC pin {i_vlg * 1e9:.3f} nA (the controller's "
              f"netlist behind the header included), cut rail VLC at {column(w, 'v(vlc)')[-1]:.4f} V",
              file=sys.stderr)
        print(f"i_total_na = {(i_vin + i_vlg) * 1e9:.4f}")
        return
    t0, t1 = m.whole_periods(t_end, PERIOD, 4)
    settled(w, t0, t1)
    vin = column(w, "v(vin)")
    p_vin, p_pins = pin_power(w, t0, t1)
    p_logic = logic_figures(run)
    p_in = p_pins + p_logic
    vin_mean = m.mean(t, vin, t0, t1)
    print(f"note: VIN and VLOGIC pins {p_pins * 1e6:.2f} uW, logic netlist {p_logic * 1e6:.2f} uW",
          file=sys.stderr)
    if mode == "noload":
        # the meters' current flows from VIN into the instances (ngspice: into the + node)
        p_ls, p_ring = (m.supply_power(t, vin, column(w, f"i(v.xdut.{meter.lower()})"), t0, t1)
                        for meter, _, _ in METERS)
        where_it_goes(w, t0, t1, p_vin, p_pins, p_ls, p_ring, p_logic)
        print(f"p_in_uw = {p_in * 1e6:.4f}")
        return
    o = rated_outputs(w, t0, t1, vdd)
    print(f"note: outputs {o['p_out'] * 1e6:.2f} uW, VOUT_H {o['vout_h']:.4f} V, VOUT_L {o['vout_l']:.4f} V",
          file=sys.stderr)
    print(f"vout_h_ratio = {o['vout_h'] / vin_mean:.5f}")
    print(f"vout_l_ratio = {o['vout_l'] / vin_mean:.5f}")
    print(f"efficiency_pct = {m.efficiency_pct(o['p_out'], p_in):.4f}")
    print(f"ripple_l_mv = {o['ripple_l'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
