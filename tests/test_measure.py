"""Short tests of pitsplit's measurements on synthetic waveforms with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pmeas import measure as m            # noqa: E402
from pmeas.wave import WaveError, column, read_wrdata   # noqa: E402

CASES = Path(__file__).parent / "cases"


def nonuniform(t_end, n, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, n)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * t_end / t[-1]


# ---- mean and power ----
def test_mean_of_sine_over_whole_periods_is_its_offset():
    t = nonuniform(1e-6, 20000)
    y = 0.3 + np.sin(2 * np.pi * 4e6 * t)
    assert m.mean(t, y, 0.0, 1e-6) == pytest.approx(0.3, abs=2e-3)


def test_mean_of_ramp_is_half_its_end():
    t = np.linspace(0, 1, 101)
    assert m.mean(t, 2 * t, 0, 1) == pytest.approx(1.0, rel=1e-9)
    # a window ending off the grid is interpolated, not snapped
    assert m.mean(t, 2 * t, 0.105, 0.505) == pytest.approx(0.61, rel=1e-9)


def test_supply_power_of_pulsed_current():
    # 1.5 V pin, 2 mA for a third of each 250 ns period: 1 mW mean
    t = np.linspace(0, 1e-6, 120001)
    i = np.where((t % 250e-9) < 250e-9 / 3, 2e-3, 0.0)
    p = m.supply_power(t, np.full_like(t, 1.5), i, *m.whole_periods(1e-6, 250e-9, 4))
    assert p == pytest.approx(1e-3, rel=2e-3)
    # sign: a current sunk by the supply is negative power
    assert m.supply_power(t, np.full_like(t, 1.5), -i, 0, 1e-6) == pytest.approx(-1e-3, rel=2e-3)


def test_window_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(m.MeasureError):
        m.mean(t, t, 0, 2e-6)
    with pytest.raises(m.MeasureError):
        m.mean(t, t, 5e-7, 5e-7)


def test_efficiency():
    assert m.efficiency_pct(96e-6, 150e-6) == pytest.approx(64.0)
    assert m.efficiency_pct(150e-6, 300e-6) == pytest.approx(50.0)   # not the inverse
    with pytest.raises(m.MeasureError):
        m.efficiency_pct(96e-6, 0.0)
    with pytest.raises(m.MeasureError):
        m.efficiency_pct(96e-6, -1e-6)
    with pytest.raises(m.MeasureError):
        m.efficiency_pct(-1e-6, 1e-4)


# ---- ripple ----
def test_ripple_of_triangle():
    t = np.linspace(0, 1e-6, 4001)
    tri = 0.775 + 0.02 * (2 * np.abs(((t * 4e6) % 1) - 0.5) - 0.5)   # 20 mV peak-to-peak
    assert m.ripple_pp(t, tri, 0.5e-6, 1e-6) == pytest.approx(0.02, rel=1e-3)
    step = np.where(t < 0.6e-6, 0.0, 0.04)
    assert m.ripple_pp(t, step, 0.5e-6, 1e-6) == pytest.approx(0.04)
    with pytest.raises(m.MeasureError):
        m.ripple_pp(t, tri, 0.9e-6, 1.1e-6)


# ---- crossings ----
def test_crossings_tell_rise_from_fall():
    t = np.linspace(0, 10, 1001)
    y = np.where((t > 2) & (t < 7), 1.0, 0.0)
    assert m.crossings(t, y, 0.5, "rise") == pytest.approx([2.005])
    assert m.crossings(t, y, 0.5, "fall") == pytest.approx([6.995])
    assert m.crossings(t, y, 0.5, "both") == pytest.approx([2.005, 6.995])
    with pytest.raises(m.MeasureError):
        m.crossings(t, y, 0.5, "up")


# ---- settling ----
def test_settle_first_order_rise_and_fall():
    tau = 1e-6
    t = nonuniform(20e-6, 40000)
    t_ref = 2e-6
    rise = np.where(t < t_ref, 0.0, 3.1 * (1 - np.exp(-(t - t_ref) / tau)))
    # 95% of final at ln(20) tau
    assert m.settle_time(t, rise, t_ref, 3.1) == pytest.approx(math.log(20) * tau, rel=2e-3)
    fall = np.where(t < t_ref, 3.1, 1.55 + 1.55 * np.exp(-(t - t_ref) / tau))
    # band 5% of 1.55 = 0.0775 around 1.55: 1.55 exp(-x) = 0.0775 at x = ln 20
    assert m.settle_time(t, fall, t_ref, 1.55) == pytest.approx(math.log(20) * tau, rel=2e-3)
    # a later t_ref gives a shorter time, not a longer one
    assert m.settle_time(t, rise, 3e-6, 3.1) == pytest.approx(math.log(20) * tau - 1e-6, rel=5e-3)


def test_settle_counts_a_late_excursion():
    t = np.linspace(0, 10e-6, 10001)
    y = np.full_like(t, 1.0)
    y[(t > 6e-6) & (t < 6.5e-6)] = 0.5          # leaves the band late: settling is after it
    assert m.settle_time(t, y, 0.0, 1.0) == pytest.approx(6.5e-6, abs=2e-9)


def test_settle_never_settled_fails():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, 0.5 * t / t[-1], 0.0, 1.0)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, np.ones_like(t), 0.0, 0.0)


# ---- non-overlap ----
def _pulse(t, t_on, t_off, amp=1e-3):
    return np.where((t >= t_on) & (t < t_off), amp, 0.0)


def test_min_gap_picks_the_least_in_both_orders():
    t = np.linspace(0, 300e-9, 300001)
    a = _pulse(t, 10e-9, 100e-9) + _pulse(t, 200e-9, 250e-9)
    b = _pulse(t, 103e-9, 190e-9)                 # 3 ns after a's first end
    c = _pulse(t, 105e-9, 195e-9)                 # 5 ns after a's first end
    sw = {"a": a, "b": b, "c": c}
    g, x, y, _ = m.min_gap(sw, [("a", "b"), ("a", "c")], 1e-6, t)
    assert g == pytest.approx(3e-9, abs=2e-12) and (x, y) == ("a", "b")
    g, x, y, _ = m.min_gap(sw, [("a", "c"), ("a", "b")], 1e-6, t)
    assert g == pytest.approx(3e-9, abs=2e-12) and (x, y) == ("a", "b")


def test_min_gap_reports_overlap_as_negative_and_swapped_edges_differ():
    t = np.linspace(0, 300e-9, 300001)
    a = _pulse(t, 10e-9, 100e-9)
    b = _pulse(t, 98e-9, 190e-9)                  # starts 2 ns before a ends
    g, *_ = m.min_gap({"a": a, "b": b}, [("a", "b")], 1e-6, t)
    assert g == pytest.approx(-2e-9, abs=2e-12)
    # with a true 3 ns gap, the reverse pair measures b's end (190 ns) to a's next start:
    # there is none, so no edge, not a gap
    b = _pulse(t, 103e-9, 190e-9)
    g, *_ = m.min_gap({"a": a, "b": b}, [("a", "b")], 1e-6, t)
    assert g == pytest.approx(3e-9, abs=2e-12)
    with pytest.raises(m.MeasureError):
        m.min_gap({"a": a, "b": b}, [("b", "a")], 1e-6, t)


def test_min_gap_threshold_is_on_magnitude():
    t = np.linspace(0, 200e-9, 200001)
    a = -_pulse(t, 10e-9, 100e-9)                 # current of either sign conducts
    b = _pulse(t, 104e-9, 150e-9, amp=0.5e-6)     # below 1 uA: not conducting
    c = _pulse(t, 106e-9, 150e-9)
    g, x, y, _ = m.min_gap({"a": a, "b": b, "c": c}, [("a", "b"), ("a", "c")], 1e-6, t)
    assert (y, g) == ("c", pytest.approx(6e-9, abs=2e-12))


# ---- waveform files ----
def test_read_wrdata_good(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a) i(vin)\n 0 0 1e-3\n 1e-9 0.5 2e-3\n 2e-9 1 3e-3\n")
    w = read_wrdata(p)
    assert list(column(w, "V(A)")) == [0, 0.5, 1]
    with pytest.raises(WaveError):
        column(w, "v(b)")


@pytest.mark.parametrize("text", [
    "",                                        # empty
    " time v(a)\n 0 0\n",                      # one row only
    " v(a) time\n 0 0\n 1 1\n 2 2\n",          # header does not start with time
    " time v(a)\n 0 0\n 1e-9\n 2e-9 1\n",      # short row
    " time v(a)\n 0 0\n 1e-9 nan\n 2e-9 1\n",  # not finite
    " time v(a)\n 0 0\n 1e-9 0.x\n 2e-9 1\n",  # not a number
    " time v(a)\n 0 0\n 2e-9 1\n 1e-9 1\n",    # time backwards
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(WaveError):
        read_wrdata(p)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "nothing.txt")


# ---- the schedule's edge pairs ----
def test_edge_pairs_cover_output_edges():
    from pmeas.schedule import ON, SWITCHES, edge_pairs
    pairs = edge_pairs()
    # every switch is on in at least one phase, and every R switch in exactly two
    assert all(any(s in ON[k] for k in ON) for s in SWITCHES)
    assert all(sum(r in ON[k] for k in ON) == 2 for r in ("R1", "R2", "R3"))
    # the edges that would join the outputs or VIN to VOUT_H are in the list
    for p in [("LA", "H2"), ("LB", "H3"), ("INB", "H1"), ("R2", "R1"), ("G1", "G2")]:
        assert p in pairs
    # a switch that stays on across an edge is never paired there (R3 across Φ1->Φ2)
    assert ("R3", "G2") not in pairs and ("G2", "R3") not in pairs
    assert len(pairs) == 5 * 4 + 4 * 4 + 4 * 5


def test_load_power_counts_resistor_and_charging():
    t = np.linspace(0, 1e-6, 10001)
    v = np.full_like(t, 3.1)
    assert m.load_power(t, v, 143e3, 100e-12, 0, 1e-6) == pytest.approx(3.1 ** 2 / 143e3, rel=1e-9)
    # a rising output also stores energy in its capacitor: 0.5 C (v1^2 - v0^2) / T
    ramp = 1.0 + t / 1e-6
    p = m.load_power(t, ramp, 1e12, 100e-12, 0, 1e-6)
    assert p == pytest.approx(0.5 * 100e-12 * (4 - 1) / 1e-6, rel=1e-3)
    # falling: negative stored energy, not its magnitude
    assert m.load_power(t, ramp[::-1], 1e12, 100e-12, 0, 1e-6) == pytest.approx(-p, rel=1e-3)
    with pytest.raises(m.MeasureError):
        m.load_power(t, v, 0.0, 100e-12, 0, 1e-6)


def test_period_average_removes_ripple_and_keeps_level():
    t = nonuniform(10e-6, 60000)
    period = 250e-9
    y = 0.775 + 0.03 * np.sign(np.sin(2 * np.pi * t / period))     # 60 mV square ripple
    ta, ya = m.period_average(t, y, period)
    assert ta[0] == pytest.approx(period, rel=1e-6)
    assert np.max(np.abs(ya - 0.775)) < 1.5e-3
    # a level step shows up one period wide, centred where it happened
    step = np.where(t < 5e-6, 0.0, 1.0)
    ta, ya = m.period_average(t, step, period)
    assert np.interp(5e-6 + period / 2, ta, ya) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(m.MeasureError):
        m.period_average(t[:10], y[:10], period)


def test_settling_of_a_rippling_output_is_that_of_its_level():
    tau, period = 1e-6, 250e-9
    t = nonuniform(20e-6, 120000)
    level = 0.64 * (1 - np.exp(-t / tau))
    y = level + 0.04 * np.sign(np.sin(2 * np.pi * t / period))      # ripple beyond the 5% band
    ta, ya = m.period_average(t, y, period)
    got = m.settle_time(ta, ya, 0.0, 0.64)
    # the running mean lags the level by half a period
    assert got == pytest.approx(math.log(20) * tau + period / 2, abs=0.03e-6)
    # the raw waveform never stays in its band: undecided, not a pass
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y, 0.0, 0.64)


def test_a_current_through_zero_is_not_an_opening():
    t = np.linspace(0, 300e-9, 300001)
    # a conducts 10..100 ns but passes through zero for 0.5 ns at 12 ns (its sign changes)
    a = _pulse(t, 10e-9, 12e-9, -1e-3) + _pulse(t, 12.5e-9, 100e-9)
    b = _pulse(t, 85e-9, 95e-9)                   # a blip just before a lets go: an overlap
    d = _pulse(t, 40e-9, 50e-9)                   # on with a at an earlier edge: not this one
    c = _pulse(t, 104e-9, 150e-9)
    assert len(m.conduction_intervals(t, a, 1e-6)) == 2
    assert len(m.conduction_intervals(t, a, 1e-6, min_off=2e-9)) == 1
    g, *_ = m.min_gap({"a": a, "c": c}, [("a", "c")], 1e-6, t, min_off=2e-9)
    assert g == pytest.approx(4e-9, abs=2e-12)
    # b conducting wholly inside a's interval, just before its end, is an overlap of its length
    g, *_ = m.min_gap({"a": a, "b": b}, [("a", "b")], 1e-6, t, min_off=2e-9)
    assert g == pytest.approx(-10e-9, abs=2e-12)
    # a switch on together with a at an earlier edge, then off, is not this edge's overlap
    g, *_ = m.min_gap({"a": a, "d": d, "c": c}, [("a", "d"), ("a", "c")], 1e-6, t, min_off=2e-9)
    assert g == pytest.approx(4e-9, abs=2e-12)


def test_drift_of_a_rippling_ramp_is_its_slope_times_the_span():
    # 1 mV a period of drift under a 50 mV ripple: the period means step by 1 mV, 3 steps
    t = np.linspace(0.0, 1e-6, 40001)
    per = 250e-9
    y = 1.0 + 1e-3 * t / per + 0.05 * np.sin(2 * np.pi * t / per)
    assert m.drift(t, y, 0.0, 1e-6, per) == pytest.approx(3e-3, rel=1e-3)
    # falling the same way: the spread has no sign
    assert m.drift(t, 2.0 - 1e-3 * t / per, 0.0, 1e-6, per) == pytest.approx(3e-3, rel=1e-3)


def test_drift_of_a_settled_ripple_is_zero():
    t = np.linspace(0.0, 1e-6, 40001)
    y = 1.0 + 0.05 * np.sin(2 * np.pi * t / 250e-9)
    assert m.drift(t, y, 0.0, 1e-6, 250e-9) < 1e-6


@pytest.mark.parametrize("t0,t1", [(0.0, 250e-9), (0.0, 0.6e-6), (0.5e-6, 1.5e-6)])
def test_drift_needs_two_whole_periods_inside_the_record(t0, t1):
    t = np.linspace(0.0, 1e-6, 4001)
    with pytest.raises(m.MeasureError):
        m.drift(t, np.ones_like(t), t0, t1, 250e-9)


def _staircase(levels, per=250e-9, n_per=8, edge=2e-9):
    """A node stepping through levels (one a third of a period) with edge-long ramps."""
    i = np.arange(n_per * 3000 + 1)            # 3000 points a period, 1000 a phase
    t = i * per / 3000
    k = (i // 1000) % 3
    prev = np.array(levels)[(k - 1) % 3]
    cur = np.array(levels)[k]
    frac = np.clip((i % 1000) * (per / 3000) / edge, 0.0, 1.0)
    return t, prev + (cur - prev) * frac


def test_step_energy_of_b1_is_1p75_vin2():
    # B1's levels 0, 1.5, 1.0 x VIN (architecture section 2): 1/2 (1.5^2 + 0.5^2 + 1^2) = 1.75
    t, v = _staircase([0.0, 1.5, 1.0])
    assert m.step_energy(t, v, 0.5e-6, 1.5e-6, 250e-9) == pytest.approx(1.75, rel=0.02)
    # B3's 0, 0.5, 1.0: 0.75; scaled by VIN = 1.5 V: x 2.25
    t, v = _staircase([0.0, 0.5, 1.0])
    assert m.step_energy(t, 1.5 * v, 0.5e-6, 1.5e-6, 250e-9) == pytest.approx(0.75 * 2.25, rel=0.02)


def test_step_energy_of_a_still_node_is_zero_and_bad_windows_fail():
    t = np.linspace(0.0, 1e-6, 4001)
    assert m.step_energy(t, np.full_like(t, 1.2), 0.0, 1e-6, 250e-9) == 0.0
    for t0, t1 in ((0.0, 0.3e-6), (0.5e-6, 1.5e-6)):
        with pytest.raises(m.MeasureError):
            m.step_energy(t, np.ones_like(t), t0, t1, 250e-9)
    bad = np.ones_like(t)
    bad[10] = np.nan
    with pytest.raises(m.MeasureError):
        m.step_energy(t, bad, 0.0, 1e-6, 250e-9)
