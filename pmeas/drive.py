"""Gate drive of a bootstrapped switch while it conducts (core row gate_drive_h, design review
PC4): the least gate-to-source voltage, the source being the lower of the switch's two terminals,
over the windows from t_delay after each rise of its enable until that enable falls."""
import numpy as np

from .measure import MeasureError, drift, mean


def on_windows(t, en, threshold, t_delay, t0, t1):
    """(start, end) of each window in which en is above threshold, from t_delay after its rise
    to its fall, for each rise at or after t0 whose fall comes by t1 (whole windows only)."""
    t = np.asarray(t, float)
    en = np.asarray(en, float)
    if t.ndim != 1 or t.size < 3 or en.shape != t.shape:
        raise MeasureError("time and enable records are missing or of different lengths")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(en))) or np.any(np.diff(t) <= 0):
        raise MeasureError("garbled record: non-finite values or time not increasing")
    if not t1 > t0 or t0 < t[0] or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s outside the record")
    high = en > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    out, rise = [], None
    for k in edges:
        # the crossing, interpolated between samples k and k+1
        tc = t[k] + (threshold - en[k]) * (t[k + 1] - t[k]) / (en[k + 1] - en[k])
        if high[k + 1]:
            rise = tc
        elif rise is not None:
            if rise >= t0 and tc <= t1 and tc > rise + t_delay:
                out.append((rise + t_delay, tc))
            rise = None
    return out


def least_vgs(t, vg, vx, vy, en, threshold, t_delay, t0, t1):
    """The least of vg - min(vx, vy) over the on-windows of en (on_windows); the windows' ends are
    interpolated. Raises MeasureError with no whole window or a garbled record."""
    t = np.asarray(t, float)
    arrays = [np.asarray(a, float) for a in (vg, vx, vy)]
    if any(a.shape != t.shape for a in arrays) or not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("gate or terminal record missing, of another length or not finite")
    vgs = arrays[0] - np.minimum(arrays[1], arrays[2])
    windows = on_windows(t, en, threshold, t_delay, t0, t1)
    if not windows:
        raise MeasureError("no whole on-window of the enable in the record")
    worst = np.inf
    for a, b in windows:
        inside = (t > a) & (t < b)
        ends = np.interp([a, b], t, vgs)
        worst = min(worst, float(np.min(np.concatenate((ends, vgs[inside])))))
    return worst, len(windows)


def doubler_settled(t, vh, vin, t0, t1, period, bound, floor):
    """VOUT_H's state over [t0, t1] (design review DC4): (mean / vin, drift of its period means).
    Raises MeasureError when the period means move by more than bound (V) or the mean sits below
    floor x vin: the gate drive of such a run is no figure of the steady doubler."""
    if not vin > 0:
        raise MeasureError(f"VIN mean {vin!r} is not positive")
    d = drift(t, vh, t0, t1, period)
    ratio = mean(t, vh, t0, t1) / vin
    if d > bound:
        raise MeasureError(f"VOUT_H not settled: its period means move {d * 1e3:.3f} mV over "
                           f"{t0 * 1e6:g}-{t1 * 1e6:g} us (at most {bound * 1e3:g} mV)")
    if ratio < floor:
        raise MeasureError(f"VOUT_H at {ratio:.4f} x VIN over {t0 * 1e6:g}-{t1 * 1e6:g} us, below "
                           f"{floor} x VIN: not the running doubler")
    return ratio, d
