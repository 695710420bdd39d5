# ---------------------------------------------------------------------------
# test_model.py: the converter model and the model bench's readers
# ---------------------------------------------------------------------------
import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import pitsplit_model as pm                           # noqa: E402
from pmeas.figures import mim_arrays, node_caps, read_figures, spice_value, subckt_body  # noqa: E402
from pmeas.measure import MeasureError                            # noqa: E402

# textbook 2:1 series-parallel: phase 1 VIN - C - VO in series, phase 2 C across VO
TWO_TO_ONE = {
    "nphase": 2, "vin": "VIN", "outputs": ("VO",),
    "caps": (("C", "T", "B"),),
    "switches": (("S1", "VIN", "T", "s", (0,)), ("S2", "B", "VO", "s", (0,)),
                 ("S3", "T", "VO", "s", (1,)), ("S4", "GND", "B", "s", (1,))),
}
RING_C = [40e-12, 80e-12, 80e-12]

# a typical corner's parameters (bsw and lvlshift benches at tt, rounded)
P = {
    "vin": 1.55, "r_src": 20.0, "f_sw": 4e6, "c_fly": [40.0e-12, 80.0e-12, 80.0e-12],
    "c_node": [280e-15, 50e-15, 511e-15, 50e-15, 511e-15, 50e-15], "c_vin": 20e-15,
    "c_out": [100e-12, 100e-12],
    "ron": {"g": 142.0, "r": 124.0, "in": 68.0, "l": 75.0, "h": 374.0},
    "t_ls_rise": 9.7e-9, "t_ls_fall": 1.3e-9,
    "t_gate_on": {"g": 2.5e-9, "r": 7.1e-9, "in": 7.5e-9, "l": 8.0e-9, "h": 10.5e-9},
    "t_gate_off": {"g": 1.3e-9, "r": 3.2e-9, "in": 4.6e-9, "l": 4.1e-9, "h": 4.4e-9},
    "pgd_vin": {"g": 0.43e-6, "r": 1.39e-6, "in": 2.68e-6, "l": 1.27e-6, "h": 0.79e-6},
    "pgd_y": {"g": 0.0, "r": 3.49e-6, "in": -0.49e-6, "l": 0.23e-6, "h": 2.98e-6},
    "p_ls": 0.4e-6, "p_ls_static": 0.05e-9, "p_logic": 3.0e-6,
}


def quiet(p):
    """No drive, no fixed loss, no parasitics: the ring alone."""
    q = copy.deepcopy(p)
    q["pgd_vin"] = {c: 0.0 for c in pm.CLASSES}
    q["pgd_y"] = {c: 0.0 for c in pm.CLASSES}
    q["p_ls"] = q["p_ls_static"] = q["p_logic"] = 0.0
    return q


# ---- slow-switching limit ----
def test_two_to_one_ssl_is_one_over_4cf():
    for c, f in ((1e-9, 1e6), (40e-12, 4e6)):
        s = pm.ssl(TWO_TO_ONE, [c], f)
        assert s["ratio"][0] == pytest.approx(0.5, rel=1e-12)
        assert s["r"][0, 0] == pytest.approx(1 / (4 * c * f), rel=1e-9)
        # charge multiplier: half the output charge in each phase
        assert np.allclose(np.abs(s["a"][0]), 0.5)
        assert pm.r_ssl_from_flows(s["a"], [c], f)[0, 0] == pytest.approx(1 / (4 * c * f), rel=1e-9)


def test_ring_ratios_and_levels_are_the_architectures():
    s = pm.ssl(pm.RING, RING_C, 4e6)
    assert s["ratio"] == pytest.approx([2.0, 0.5], abs=1e-12)
    lev = pm.node_levels()
    table = [{"B1": 0, "T1": .5, "B2": .5, "T2": 1, "B3": 1, "T3": 2},
             {"B2": 0, "T2": .5, "B3": .5, "T3": 1.5, "B1": 1.5, "T1": 2},
             {"B3": 0, "T3": 1, "B1": 1, "T1": 1.5, "B2": 1.5, "T2": 2}]
    for k in range(3):
        for n, v in table[k].items():
            assert lev[k][n] == pytest.approx(v, abs=1e-12), (k, n)


def test_ring_charge_flow_gives_the_architectures_r_hh_r_ll_r_hl():
    s = pm.ssl(pm.RING, RING_C, 4e6)
    r = s["r"]
    assert r[0, 0] == pytest.approx(2.3e3, rel=0.03)           # R_HH
    assert r[1, 1] == pytest.approx(0.59e3, rel=0.03)          # R_LL
    # the loss sees the symmetric part: the architecture's R_HL
    assert 0.5 * (r[0, 1] + r[1, 0]) == pytest.approx(0.2e3, rel=0.05)
    # the drops themselves: VOUT_L does not see I_H, VOUT_H sees I_L through 2 R_HL
    assert abs(r[1, 0]) < 1e-6 and r[0, 1] == pytest.approx(390.6, rel=1e-3)
    # the section's drops: 57 mV (H) and 33 mV (L) at 20 uA / 50 uA with the symmetric R_HL
    rs = 0.5 * (r + r.T)
    d = rs @ [20e-6, 50e-6]
    assert d == pytest.approx([57e-3, 33e-3], rel=0.03)
    # Tellegen from the flows gives the same matrix
    assert np.allclose(pm.r_ssl_from_flows(s["a"], RING_C, 4e6), r, atol=1e-6 * r.max())


def test_ring_flows_keep_each_capacitor_balanced_and_carry_the_output():
    s = pm.ssl(pm.RING, RING_C, 4e6)
    for p_, a in enumerate(s["a"]):
        assert np.allclose(a.sum(axis=0), 0.0, atol=1e-12)     # zero net charge a period
    # VOUT_H: 3/4 of its charge through H1 (C3 discharged in phase 1), 1/4 through H3, none H2
    a = s["a"][0]
    assert [-a[0, 2], -a[1, 0], -a[2, 1]] == pytest.approx([0.75, 0.0, 0.25], abs=1e-12)


def test_ssl_with_unequal_capacitors_in_both_orders():
    for c in ([20e-12, 80e-12, 80e-12], [80e-12, 20e-12, 80e-12], [80e-12, 80e-12, 20e-12]):
        s = pm.ssl(pm.RING, c, 4e6)
        assert np.allclose(pm.r_ssl_from_flows(s["a"], c, 4e6), s["r"], atol=1e-6 * s["r"].max())
    small_c1 = pm.ssl(pm.RING, [20e-12, 80e-12, 80e-12], 4e6)["r"]
    small_c3 = pm.ssl(pm.RING, [40e-12, 80e-12, 20e-12], 4e6)["r"]
    # R_HH: C3 carries 3/4 of VOUT_H's charge, C1 only 1/4: the small C3 costs more
    assert small_c3[0, 0] > small_c1[0, 0]


# ---- fast-switching limit and the exact network between ----
def test_two_to_one_fsl_is_twice_ron():
    for r_on in (10.0, 100.0):
        f = pm.fsl(TWO_TO_ONE, {"s": r_on}, [0.5e-6, 0.5e-6], 1e6)
        assert f["r"][0, 0] == pytest.approx(2 * r_on, rel=1e-6)
    # a shorter window costs in proportion: R a^2 / (f t)
    f = pm.fsl(TWO_TO_ONE, {"s": 100.0}, [0.25e-6, 0.5e-6], 1e6)
    assert f["r"][0, 0] == pytest.approx(100 * 0.25 * (2 / 0.25 + 2 / 0.5), rel=1e-6)


def _r_out(topo, c, ron, f, i=1e-4, **kw):
    v0 = pm.output_voltages(topo, c, ron, f, [0.0] * len(topo["outputs"]), **kw)
    out = []
    for j in range(len(topo["outputs"])):
        il = [0.0] * len(topo["outputs"])
        il[j] = i
        out.append((v0 - pm.output_voltages(topo, c, ron, f, il, **kw)) / i)
    return np.array(out).T


def test_exact_network_limits_on_the_two_to_one():
    c, f = 1e-9, 1e6
    # R_on -> 0: the slow-switching limit alone
    assert _r_out(TWO_TO_ONE, [c], {"s": 1e-3}, f)[0, 0] == pytest.approx(250.0, rel=1e-3)
    # C -> infinity: the switches alone
    assert _r_out(TWO_TO_ONE, [1e-6], {"s": 100.0}, f)[0, 0] == pytest.approx(200.0, rel=1e-3)
    # between: one time constant a phase, R_SSL coth(R_SSL / R_FSL) in closed form
    r_ssl, r_fsl = 250.0, 200.0
    assert _r_out(TWO_TO_ONE, [c], {"s": 100.0}, f)[0, 0] == pytest.approx(
        r_ssl / math.tanh(r_ssl / r_fsl), rel=2e-3)


def test_exact_network_limits_on_the_ring():
    f = 4e6
    ron = dict(P["ron"])
    tiny = {k: 1e-3 for k in ron}
    r_slow = _r_out(pm.RING, RING_C, tiny, f, i=1e-5)
    assert np.allclose(r_slow, pm.ssl(pm.RING, RING_C, f)["r"], rtol=2e-3, atol=1.0)
    big = [1e-7] * 3
    r_fast = _r_out(pm.RING, big, ron, f, i=1e-5)
    fs = pm.fsl(pm.RING, ron, [f ** -1 / 3] * 3, f)
    assert np.allclose(r_fast, fs["r"], rtol=5e-3, atol=1.0)


# ---- the macro at a load ----
def test_zero_load_has_no_drop_and_zero_efficiency():
    q = quiet(P)
    q["c_node"] = [1e-18] * 6               # a trace: C stays definite
    q["p_logic"] = 3e-6                    # a fixed loss alone
    r = pm.operate(q, i_load=(0.0, 0.0))
    assert r["vout_h"] == pytest.approx(2 * r["vin_pin"], abs=1e-6)
    assert r["vout_l"] == pytest.approx(0.5 * r["vin_pin"], abs=1e-6)
    assert r["efficiency_pct"] == 0.0 and r["p_in"] == pytest.approx(3e-6, rel=1e-3)


def test_drop_at_rated_load_sits_between_the_limits():
    q = quiet(P)
    r = pm.operate(q, i_load=(20e-6, 50e-6))
    mats = pm.output_matrices(q)
    d_h = 2 * r["vin_pin"] - r["vout_h"]
    ssl_h = mats["r_ssl"][0] @ [20e-6, 50e-6]
    both = (mats["r_ssl"][0] + mats["r_fsl"][0]) @ [20e-6, 50e-6]
    assert ssl_h < d_h < both


def test_ripple_of_vout_l_is_its_empty_phase():
    # VOUT_L is fed in phases 1 and 2 only: about I T/3 / C across 100 pF (section 2), more
    # with the charge-sharing steps
    q = quiet(P)
    r = pm.operate(q, i_load=(20e-6, 50e-6))
    empty = 50e-6 * (250e-9 / 3) / 100e-12
    assert empty < r["ripple_l"] < 2.5 * empty
    bigger = copy.deepcopy(q)
    bigger["c_out"] = [100e-12, 200e-12]
    assert pm.operate(bigger, i_load=(20e-6, 50e-6))["ripple_l"] < 0.6 * r["ripple_l"]


def test_bottom_plate_loss_is_the_architectures_sum():
    q = quiet(P)
    cb = 1e-12
    q["c_node"] = [cb, 0.0, cb, 0.0, cb, 0.0]
    e = (1.75 + 1.75 + 0.75) * cb * q["vin"] ** 2 * q["f_sw"]
    assert pm.bottom_plate_loss(q) == pytest.approx(e, rel=1e-9)
    # on B1 alone
    q["c_node"] = [cb, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert pm.bottom_plate_loss(q) == pytest.approx(1.75 * cb * q["vin"] ** 2 * q["f_sw"], rel=1e-9)


def test_fixed_losses_count_each_class_by_its_switches():
    q = quiet(P)
    q["pgd_vin"] = {"g": 1e-6, "r": 0.0, "in": 0.0, "l": 0.0, "h": 0.0}
    assert pm.fixed_vin_power(q)["gate_drive_vin"] == pytest.approx(3e-6)
    q["pgd_vin"] = {"g": 0.0, "r": 0.0, "in": 1e-6, "l": 0.0, "h": 0.0}
    assert pm.fixed_vin_power(q)["gate_drive_vin"] == pytest.approx(2e-6)
    q["p_ls"] = 1e-7
    assert pm.fixed_vin_power(q)["level_shifters"] == pytest.approx(1.3e-6)
    # the h drivers' terminal power comes from VOUT_H at 2 VIN: 3 switches
    q["pgd_y"]["h"] = 3.1e-6
    assert pm.driver_currents(q)["VH"] == pytest.approx(3 * 3.1e-6 / 3.1)


def test_efficiency_rises_from_zero_with_load():
    rows = pm.sweep(P, 6)
    eff = [r["efficiency_pct"] for r in rows]
    assert eff[0] == 0.0 and all(b > a for a, b in zip(eff, eff[1:]))
    assert rows[-1]["i_h_ua"] == pytest.approx(20.0) and rows[-1]["i_l_ua"] == pytest.approx(50.0)
    assert rows[0]["vout_h_v"] > rows[-1]["vout_h_v"]


def test_windows_of_r_switches_span_two_phases():
    d = {c: 0.0 for c in pm.CLASSES}
    w = pm.windows(pm.RING, 250e-9, d, d)
    assert w["R1"][1] - w["R1"][0] == pytest.approx(2 * 250e-9 / 3)
    assert w["R2"][0] == pytest.approx(2 * 250e-9 / 3)           # phase 3 into phase 1
    assert w["G1"] == pytest.approx((0.0, 250e-9 / 3))
    # phases that are not consecutive have no single window
    gap = {**pm.RING, "nphase": 4, "switches": (("X", "B1", "T3", "r", (0, 2)),)}
    with pytest.raises(pm.ModelError):
        pm.windows(gap, 250e-9, d, d)


def test_missing_or_garbled_parameters_raise():
    for key in ("vin", "c_fly", "ron", "pgd_y", "p_logic"):
        q = copy.deepcopy(P)
        del q[key]
        with pytest.raises(pm.ModelError):
            pm.operate(q, i_load=(0, 0))
    for key, val in (("vin", float("nan")), ("vin", "1.55"), ("c_fly", [40e-12, 80e-12]),
                     ("c_fly", [40e-12, -1e-12, 80e-12]), ("r_src", -1.0), ("f_sw", 0.0),
                     ("c_node", [0.0] * 5), ("p_ls", float("inf")), ("ron", {"g": 1.0}),
                     ("t_ls_rise", None), ("vin", True)):
        q = copy.deepcopy(P)
        q[key] = val
        with pytest.raises(pm.ModelError):
            pm.operate(q, i_load=(0, 0))
    q = copy.deepcopy(P)
    q["ron"]["h"] = 0.0
    with pytest.raises(pm.ModelError):
        pm.operate(q, i_load=(0, 0))
    with pytest.raises(pm.ModelError):
        pm.operate(P)                                      # no load given
    with pytest.raises(pm.ModelError):
        pm.operate(P, r_load=(-1.0, 1e4))


def test_error_pct_is_absolute_in_both_orders():
    assert pm.error_pct(3.06, 3.00) == pytest.approx(2.0)
    assert pm.error_pct(2.94, 3.00) == pytest.approx(2.0)
    # relative to the transistors, not to the model
    assert pm.error_pct(3.00, 2.94) == pytest.approx(100 * 0.06 / 2.94)
    with pytest.raises(pm.ModelError):
        pm.error_pct(3.0, 0.0)
    with pytest.raises(pm.ModelError):
        pm.error_pct(float("nan"), 3.0)


# ---- the bench's readers ----
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tr_s                =  9.672574e-09 targ=  2.260673e-06 trig=  2.251000e-06
t_rise_delay_ns     =  9.67257e+00
iv_avg              =  4.457387e-07 from=  2.250000e-06 to=  2.750005e-06
ron_g_ohm = 142.299
pgd_in_y_uw = -0.487556
"""


def test_read_figures_good():
    f = read_figures(LOG, ["t_rise_delay_ns", "iv_avg", "ron_g_ohm", "pgd_in_y_uw"])
    assert f == {"t_rise_delay_ns": 9.67257, "iv_avg": 4.457387e-07, "ron_g_ohm": 142.299,
                 "pgd_in_y_uw": -0.487556}


def test_read_figures_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        read_figures(LOG, ["ron_h_ohm"])
    for bad in ("ron_g_ohm = nan", "ron_g_ohm = failed", "ron_g_ohm = ", "ron_g_ohm = 1.2.3",
                "ron_g_ohm = 142.3 ohm", "ron_g_ohm = 12\nron_g_ohm = 13"):
        with pytest.raises(MeasureError):
            read_figures(bad, ["ron_g_ohm"])
    # the same value printed twice is one figure
    assert read_figures("a = 1\na = 1.0\n", ["a"]) == {"a": 1.0}


NET = """* ring
.subckt ring VIN GND
XC1_1 T1 B1 cap_cmim w=73u l=73u
XP1_1 B1 GND cparasitic c=46.1f
XC1_2 T1 B1 cap_cmim w=73u
+ l=50u
XP1_2 B1 GND cparasitic c=46.1f
XW GND T1 cparasitic c=0.03p
XO B2 T1 cparasitic c=9f
.ends ring
.subckt other A
XQ B1 GND cparasitic c=1p
.ends other
"""


def test_netlist_readers():
    body = subckt_body(NET, "ring")
    c = node_caps(body, ("B1", "T1", "B2"))
    assert c["B1"] == pytest.approx(92.2e-15) and c["T1"] == pytest.approx(30e-15) and c["B2"] == 0.0
    arr = mim_arrays(body, [("T1", "B1"), ("T2", "B2")])
    assert arr[("T1", "B1")] == [pytest.approx((73e-6, 73e-6)), pytest.approx((73e-6, 50e-6))]
    assert arr[("T2", "B2")] == []
    assert spice_value("2.5meg") == pytest.approx(2.5e6) and spice_value("8p") == pytest.approx(8e-12)
    with pytest.raises(MeasureError):
        subckt_body(NET, "core")
    with pytest.raises(MeasureError):
        spice_value("x1")
    with pytest.raises(MeasureError):
        node_caps(["XP B1 GND cparasitic w=1u"], ("B1",))
    with pytest.raises(MeasureError):
        mim_arrays(["XC T1 B1 cap_cmim w=73u"], [("T1", "B1")])
