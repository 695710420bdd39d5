"""Short tests of the gate-drive measurement (pmeas/drive.py) on synthetic waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pmeas.drive import doubler_settled, least_vgs, on_windows   # noqa: E402
from pmeas.measure import MeasureError          # noqa: E402

T = 250e-9                   # one 4 MHz cycle
ON = (50e-9, 130e-9)         # the enable is high from 50 to 130 ns of each cycle


def record(n=6, dips=None, vin=1.5, level=3.0, swap=False):
    """n cycles at 0.05 ns steps: enable 0/vin with 1 ns edges; X = level, Y = level + 10 mV (X
    lower), gate = X + vin while on (delayed by its driver), X while off. dips: {cycle: (t_in_cycle, depth)} lowers the
    gate by depth over 2 ns at that time."""
    t = np.arange(0, n * T + 1e-15, 0.05e-9)
    ph = np.mod(t, T)
    en = np.interp(ph, [0, ON[0], ON[0] + 1e-9, ON[1], ON[1] + 1e-9, T], [0, 0, vin, vin, 0, 0])
    vx = np.full_like(t, level)
    vy = vx + 0.01
    # the gate follows the enable through its driver: up 5 ns after it, down 3 ns after it
    vg = vx + np.interp(ph, [0, ON[0] + 5e-9, ON[0] + 6e-9, ON[1] + 3e-9, ON[1] + 4e-9, T],
                        [0, 0, vin, vin, 0, 0])
    for cyc, (tc, depth) in (dips or {}).items():
        sel = (t >= cyc * T + tc) & (t < cyc * T + tc + 2e-9)
        vg[sel] -= depth
    if swap:
        vx, vy = vy, vx
    return t, vg, vx, vy, en


def measure(t, vg, vx, vy, en, t0=0.0, t1=None):
    return least_vgs(t, vg, vx, vy, en, 0.75, 20e-9, t0, t[-1] if t1 is None else t1)


def test_flat_drive_is_vin():
    v, n = measure(*record())
    assert v == pytest.approx(1.5, abs=1e-6)
    assert n == 6


def test_windows_start_20ns_after_the_rise_and_end_at_the_fall():
    t, vg, vx, vy, en = record(n=2)
    w = on_windows(t, en, 0.75, 20e-9, 0.0, t[-1])
    assert len(w) == 2
    assert w[0][0] == pytest.approx(ON[0] + 0.5e-9 + 20e-9, abs=0.06e-9)
    assert w[0][1] == pytest.approx(ON[1] + 0.5e-9, abs=0.06e-9)


def test_source_is_the_lower_terminal_in_either_order():
    a, _ = measure(*record(swap=False))
    b, _ = measure(*record(swap=True))
    assert a == pytest.approx(1.5, abs=1e-6) and b == pytest.approx(1.5, abs=1e-6)


def test_a_dip_inside_a_window_is_found():
    v, _ = measure(*record(dips={3: (100e-9, 0.6)}))
    assert v == pytest.approx(0.9, abs=1e-6)


def test_dips_at_the_edges_are_outside_the_windows():
    # 10 ns after the rise (inside the 20 ns delay) and just after the fall
    v, _ = measure(*record(dips={1: (60e-9, 0.7), 2: (132e-9, 0.9)}))
    assert v == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_the_worst_of_unequal_windows_in_either_order(order):
    v, _ = measure(*record(dips={order[0]: (90e-9, 0.2), order[1]: (110e-9, 0.5)}))
    assert v == pytest.approx(1.0, abs=1e-6)


def test_only_whole_windows_after_t0():
    t, vg, vx, vy, en = record(dips={0: (100e-9, 0.8)})
    v, n = measure(t, vg, vx, vy, en, t0=T)
    assert v == pytest.approx(1.5, abs=1e-6) and n == 5


def test_no_window_fails():
    t, vg, vx, vy, en = record()
    with pytest.raises(MeasureError):
        measure(t, vg, vx, vy, np.zeros_like(t))


def test_missing_or_garbled_input_fails():
    t, vg, vx, vy, en = record()
    with pytest.raises(MeasureError):
        measure(t, vg[:-5], vx, vy, en)
    bad = vg.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        measure(t, bad, vx, vy, en)
    with pytest.raises(MeasureError):
        measure(t[::-1].copy(), vg, vx, vy, en)
    with pytest.raises(MeasureError):
        measure(np.array([]), np.array([]), np.array([]), np.array([]), np.array([]), t1=1e-6)


# ---- DC4: the drive bench refuses a run that is not the settled doubler ----
PER = 250e-9


def _vout_h(t, final, tau, ripple=0.02):
    """VOUT_H rising from 0 toward final with time constant tau, under a 4 MHz ripple."""
    return final * (1 - np.exp(-t / tau)) + ripple * np.sin(2 * np.pi * t / PER)


def test_settled_doubler_gives_its_ratio_and_drift():
    t = np.linspace(0, 4.5e-6, 90001)
    vh = _vout_h(t, 2.98, 0.2e-6)
    ratio, d = doubler_settled(t, vh, 1.55, 3.0e-6, 4.5e-6, PER, 2e-3, 1.85)
    assert ratio == pytest.approx(2.98 / 1.55, rel=1e-4)
    assert d < 1e-5


def test_run_cut_short_is_refused():
    # the same rise, its window taken early (a run cut short at 1.5 us): still climbing
    t = np.linspace(0, 1.5e-6, 30001)
    vh = _vout_h(t, 2.98, 0.5e-6)
    with pytest.raises(MeasureError, match="not settled"):
        doubler_settled(t, vh, 1.55, 0.0, 1.5e-6, PER, 2e-3, 1.85)


def test_settled_below_the_limit_is_refused():
    t = np.linspace(0, 4.5e-6, 90001)
    vh = _vout_h(t, 1.80 * 1.55, 0.2e-6)
    with pytest.raises(MeasureError, match="below 1.85"):
        doubler_settled(t, vh, 1.55, 3.0e-6, 4.5e-6, PER, 2e-3, 1.85)
    # just above it passes
    ok = _vout_h(t, 1.86 * 1.55, 0.2e-6)
    assert doubler_settled(t, ok, 1.55, 3.0e-6, 4.5e-6, PER, 2e-3, 1.85)[0] > 1.85


@pytest.mark.parametrize("vin,t1", [(0.0, 4.5e-6), (1.55, 3.1e-6), (1.55, 5e-6)])
def test_refusal_on_garbled_input(vin, t1):
    t = np.linspace(0, 4.5e-6, 9001)
    with pytest.raises(MeasureError):
        doubler_settled(t, _vout_h(t, 2.98, 0.2e-6), vin, 3.0e-6, t1, PER, 2e-3, 1.85)
