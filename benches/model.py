# ---------------------------------------------------------------------------
# model.py: the model's parameters, its run and a transistor run
# ---------------------------------------------------------------------------
# python3 benches/model.py, through signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR).
# Figures on stdout only, notes on stderr; any failed run or unread figure exits non-zero.
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the project root first: its model package, not this file, is "model"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import whole                                               # noqa: E402
from model import pitsplit_model as pm                     # noqa: E402
from pmeas import measure as m                             # noqa: E402
from pmeas.figures import mim_arrays, node_caps, read_figures, subckt_body   # noqa: E402
from pmeas.wave import column, read_wrdata                 # noqa: E402

PERIOD = 250e-9
T_END = whole.T_RUN              # as the loaded bench: last four periods, 5.5-6.5 us
WORKERS = 3                      # ngspice runs at once
CLASSES = pm.CLASSES
BSW = ([f"ron_{c}_ohm" for c in CLASSES] + [f"ton_{c}_ns" for c in CLASSES]
       + [f"toff_{c}_ns" for c in CLASSES] + [f"pgd_{c}_vin_uw" for c in CLASSES]
       + [f"pgd_{c}_y_uw" for c in CLASSES] + [f"cen_{c}_ff" for c in CLASSES] + ["vsup"])
LVLSHIFT = ["t_rise_delay_ns", "t_fall_delay_ns", "p_self_uw", "i_static_na"]
LOGIC = ["p_logic_uw", "p_ctrl_uw"]
CAPS = ["c_mim_pf", "c_para_scale"]
FLYING = (("T1", "B1"), ("T2", "B2"), ("T3", "B3"))
DECAP_L = ("VL", "GND")          # cells/ring.spice: VOUT_L's on-chip decoupling


def note(msg):
    print(f"note: {msg}", file=sys.stderr)


# ---- block decks ----
def bsw_deck():
    """The bsw bench (benches/bsw.sp) on signoff's models and netlist, and each class's enable
    charge: the charge its shifter gives on a rising edge, as capacitance at VIN."""
    text = (ROOT / "benches/bsw.sp").read_text()
    title, body = text.split("\n", 1)
    if not re.search(r"^\.include \.\./cells/bsw\.spice$", body, re.M):
        sys.exit("model.py: benches/bsw.sp no longer includes ../cells/bsw.spice")
    body = re.sub(r"^\.include \.\./cells/bsw\.spice$", whole.header(), body, flags=re.M)
    en = {"g": "VENg", "l": "VENl", "in": "VENi", "r": "VENr", "h": "VENh"}
    extra = "let twe = tl + 40e-9\n" + "".join(
        f"meas tran qen_{c} integ i({src}) from=$&tw0 to=$&twe\n"
        f"let cen_{c}_ff = -1e15 * qen_{c} / vsup\necho \"cen_{c}_ff = $&cen_{c}_ff\"\n"
        for c, src in en.items()) + "echo \"vsup = $&vsup\"\n"
    if body.count(".endc") != 1:
        sys.exit("model.py: benches/bsw.sp has no single .endc")
    return title + "\n" + body.replace(".endc", extra + ".endc")


def lvlshift_deck():
    text = (ROOT / "benches/lvlshift.sp").read_text()
    title, body = text.split("\n", 1)
    lines = []
    for ln in body.splitlines():
        if re.match(r"\s*\.include\b", ln, re.I) or re.match(r"\s*\.param\s+vdd\s*=", ln, re.I):
            continue               # models, cells and the corner's vdd, vlogic come from signoff
        lines.append(ln)
    return title + "\n" + whole.header() + "\n".join(lines) + "\n"


def caps_deck(geoms):
    """One cap_cmim of each drawn size and one cparasitic of 1 pF at the corner: the charge a
    0.5 V step moves at the capacitor's working level (MIM 0.5-1.0 VIN)."""
    lines = ["capacitors at the corner", whole.header()]
    for j, (w, l) in enumerate(geoms):
        lines += [f"V{j} n{j} 0 PWL(0 0 100n {{0.5*vdd}} 200n {{0.5*vdd}} 300n {{0.5*vdd+0.5}})",
                  f"XC{j} n{j} 0 cap_cmim w={w * 1e6:.4g}u l={l * 1e6:.4g}u"]
    lines += ["VP np 0 PWL(0 0 100n 0.5)", "XP np 0 cparasitic c=1p",
              ".control", "tran 0.5n 300n"]
    for j in range(len(geoms)):
        lines += [f"meas tran q{j} integ i(V{j}) from=200n to=300n",
                  f"let c_mim{j}_pf = -1e12 * q{j} / 0.5", f"echo \"c_mim{j}_pf = $&c_mim{j}_pf\""]
    lines += ["meas tran qp integ i(VP) from=0 to=100n", "let c_para_scale = -qp / 0.5e-12",
              "echo \"c_para_scale = $&c_para_scale\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


VECS = "v(vin) v(vlogic) i(vin_src) i(vlg_src) v(vout_h) v(vout_l)"


def macro_deck():
    control = (".control\nset wr_singlescale\nset wr_vecnames\n"
               f"save {VECS}\nrun\nwrdata macro.txt {VECS}\n.endc\n")
    return whole.deck("model: loaded", whole.RUNNING, whole.RATED_LOADS,
                      f".tran 1n {T_END * 1e6:g}u 0 2n uic\n", control)


def simulate(decks):
    """Each (name, text, timeout) in its own folder, WORKERS at a time: {name: (folder, log)}.
    whole.ngspice stops the bench on a failed run; the others finish first."""
    run = Path(whole.env("SIGNOFF_DIR"))

    def one(item):
        name, text, timeout = item
        d = run / name
        d.mkdir(exist_ok=True)
        whole.spiceinit(d)
        t0 = time.time()
        log = whole.ngspice(d, name, text, timeout)
        note(f"{name}: {time.time() - t0:.0f} s")
        return name, (d, log)

    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futures = [ex.submit(one, d) for d in decks]
        failed, out = None, {}
        for f in futures:
            try:
                k, v = f.result()
                out[k] = v
            except BaseException as e:          # noqa: BLE001  the run's own exit message
                failed = failed or e
    if failed is not None:
        raise failed
    return out


# ---- the ring's capacitance from the netlists ----
def ring_netlist():
    ring = whole.inline(ROOT / "cells/ring.spice")
    core = Path(whole.env("SIGNOFF_NETLIST")).read_text()
    top = whole.inline(ROOT / "cells/pitsplit.spice")
    return ring, core, top


def capacitances():
    """Flying capacitors (instances of each size between T and B) and VOUT_L's on-chip
    decoupling, each ring node's cparasitic
    to ground (ring plates and straps, core wiring), the VIN pin's wiring, the enables' wires."""
    ring, core, top = ring_netlist()
    rb = subckt_body(ring, "ring")
    cb = subckt_body(core, "core")
    arrays = mim_arrays(rb, list(FLYING) + [DECAP_L])
    for pair in FLYING:
        if not arrays[pair]:
            sys.exit(f"model.py: no cap_cmim between {pair} in cells/ring.spice")
    nodes = pm.RING_NODES
    c_ring = node_caps(rb, nodes)
    c_core = node_caps(cb, nodes + ("VIN",))
    tb = subckt_body(top, "pitsplit")
    # each switch's enable wire (VIN swing) and its shifter's input wire L_ (VLOGIC swing)
    c_en = node_caps(tb, [f"{k}_{s[0]}" for s in pm.RING["switches"] for k in ("EN", "L")])
    return arrays, {n: c_ring[n] + c_core[n] for n in nodes}, c_core["VIN"], c_en


# ---- the transistor run ----
def transistor(folder, p_ctrl, vdd):
    w = read_wrdata(folder / "macro.txt")
    t = w["time"]
    if t[-1] < T_END * (1 - 1e-6):
        sys.exit(f"model.py: the macro run stopped at {t[-1]:.3g} s")
    t0, t1 = m.whole_periods(T_END, PERIOD, 4)
    whole.settled(w, t0, t1)
    p_in = whole.pin_power(w, t0, t1)[1] + p_ctrl
    o = whole.rated_outputs(w, t0, t1, vdd)
    return {"vin_pin": m.mean(t, column(w, "v(vin)"), t0, t1), "vout_h": o["vout_h"],
            "vout_l": o["vout_l"], "efficiency_pct": m.efficiency_pct(o["p_out"], p_in),
            "ripple_l": o["ripple_l"], "ripple_h": o["ripple_h"], "p_in": p_in, "p_out": o["p_out"]}


def params(fig, arrays, c_node, c_vin, c_en, vdd, vlogic):
    """The model's parameters from the block figures at this corner (pitsplit_model.NEEDED)."""
    b, ls, lg, cp = fig["bsw"], fig["lvlshift"], fig["logic"], fig["caps"]
    scale = cp["c_para_scale"]
    geoms = sorted({g for inst in arrays.values() for g in inst})
    c_of = {g: cp[f"c_mim{j}_pf"] * 1e-12 for j, g in enumerate(geoms)}
    c_fly = [sum(c_of[g] for g in arrays[pair]) for pair in FLYING]
    f_sw = 1.0 / PERIOD
    # one shifter a switch: its own power, its enable wire and the switch's enable input
    cls = {s[0]: s[3] for s in pm.RING["switches"]}
    c_load = {s: c_en[f"EN_{s}"] * scale + b[f"cen_{cls[s]}_ff"] * 1e-15 for s in cls}
    c_in = sum(c_en[f"L_{s}"] for s in cls) * scale
    p_ls = (ls["p_self_uw"] * 1e-6 + sum(c_load.values()) * vdd ** 2 * f_sw / len(cls)
            + c_in * vlogic ** 2 * f_sw / len(cls))
    return {
        "vin": vdd, "r_src": 20.0, "f_sw": f_sw, "c_fly": c_fly,
        "c_node": [c_node[n] * scale for n in pm.RING_NODES], "c_vin": c_vin * scale,
        # the 100 pF loads of the fixture; VOUT_L's own decoupling beside its load
        "c_out": [100e-12, 100e-12 + sum(c_of[g] for g in arrays[DECAP_L])],
        "ron": {c: b[f"ron_{c}_ohm"] for c in CLASSES},
        "t_ls_rise": ls["t_rise_delay_ns"] * 1e-9, "t_ls_fall": ls["t_fall_delay_ns"] * 1e-9,
        "t_gate_on": {c: b[f"ton_{c}_ns"] * 1e-9 for c in CLASSES},
        "t_gate_off": {c: b[f"toff_{c}_ns"] * 1e-9 for c in CLASSES},
        "pgd_vin": {c: b[f"pgd_{c}_vin_uw"] * 1e-6 for c in CLASSES},
        "pgd_y": {c: b[f"pgd_{c}_y_uw"] * 1e-6 for c in CLASSES},
        "p_ls": p_ls, "p_ls_static": ls["i_static_na"] * 1e-9 * vdd,
        "p_logic": lg["p_logic_uw"] * 1e-6,
    }


def main():
    run = Path(whole.env("SIGNOFF_DIR"))
    vdd = float(whole.env("SIGNOFF_VDD"))
    corner = whole.env("SIGNOFF_CORNER")
    t_start = time.time()
    arrays, c_node, c_vin, c_en = capacitances()
    geoms = sorted({g for inst in arrays.values() for g in inst})
    # the macro first: it is the longest; the blocks share the other two workers
    decks = [("macro", macro_deck(), 3 * 3600), ("bsw", bsw_deck(), 1800),
             ("logic", whole.logic_deck(), 1800), ("lvlshift", lvlshift_deck(), 1800),
             ("caps", caps_deck(geoms), 600)]
    logs = simulate(decks)
    names = {"bsw": BSW, "lvlshift": LVLSHIFT, "logic": LOGIC,
             "caps": [f"c_mim{j}_pf" for j in range(len(geoms))] + ["c_para_scale"]}
    try:
        fig = {k: read_figures(logs[k][1], v) for k, v in names.items()}
        tr = transistor(logs["macro"][0], fig["logic"]["p_ctrl_uw"] * 1e-6, vdd)
    except (m.MeasureError, ValueError) as e:
        sys.exit(f"model.py: {e}")
    if abs(fig["bsw"]["vsup"] - vdd) > 1e-6 * vdd:
        sys.exit(f"model.py: the bsw deck ran at {fig['bsw']['vsup']} V, the corner is {vdd} V")
    p = params(fig, arrays, c_node, c_vin, c_en, vdd, float(whole.env("SIGNOFF_VLOGIC")))
    try:
        mo = pm.operate(p, r_load=(1.85 * vdd / 20e-6, 0.44 * vdd / 50e-6))
        rows = pm.sweep(p)
        mats = pm.output_matrices(p)
    except pm.ModelError as e:
        sys.exit(f"model.py: {e}")
    # records for the datasheet (nothing reads them back)
    (run / "model_params.json").write_text(json.dumps(
        {"corner": corner, "params": p, "block_figures": fig,
         "r_ssl_ohm": mats["r_ssl"].tolist(), "r_fsl_ohm": mats["r_fsl"].tolist(),
         "model": {k: v for k, v in mo.items() if k != "loss"},
         "model_loss_w": {k: float(v) for k, v in mo["loss"].items()},
         "transistors": tr}, indent=1, default=float) + "\n")
    pm.write_csv(rows, run / "model_sweep.csv")
    note(f"{corner}: model VOUT_H {mo['vout_h']:.4f} V, VOUT_L {mo['vout_l']:.4f} V, "
         f"efficiency {mo['efficiency_pct']:.2f} %; transistors VOUT_H {tr['vout_h']:.4f} V, "
         f"VOUT_L {tr['vout_l']:.4f} V, efficiency {tr['efficiency_pct']:.2f} %")
    note(f"R_SSL {mats['r_ssl'].round(1).tolist()} ohm, R_FSL {mats['r_fsl'].round(1).tolist()} ohm; "
         f"records in {run}/model_params.json, model_sweep.csv; {time.time() - t_start:.0f} s")
    print(f"vout_h_error_pct = {pm.error_pct(mo['vout_h'], tr['vout_h']):.4f}")
    print(f"vout_l_error_pct = {pm.error_pct(mo['vout_l'], tr['vout_l']):.4f}")
    print(f"model_vout_h_v = {mo['vout_h']:.5f}")
    print(f"tr_vout_h_v = {tr['vout_h']:.5f}")
    print(f"model_vout_l_v = {mo['vout_l']:.5f}")
    print(f"tr_vout_l_v = {tr['vout_l']:.5f}")
    print(f"model_efficiency_pct = {mo['efficiency_pct']:.4f}")
    print(f"tr_efficiency_pct = {tr['efficiency_pct']:.4f}")
    print(f"model_ripple_l_mv = {mo['ripple_l'] * 1e3:.4f}")
    print(f"tr_ripple_l_mv = {tr['ripple_l'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
