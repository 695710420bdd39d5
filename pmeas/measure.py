"""Measurements on sampled waveforms (time in seconds, non-uniform steps as ngspice writes them).
Each raises MeasureError where the answer is undecided: too little data, a window outside the
record, a signal that never settles. An undecided measurement is never a pass or a zero."""
import numpy as np


class MeasureError(ValueError):
    pass


def _window(t, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"empty window {t0}..{t1}")
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s outside the record {t[0]:.4g}..{t[-1]:.4g} s")


def mean(t, y, t0, t1):
    """Time average of y over [t0, t1], trapezoidal on the simulator's own points, with the
    window's ends interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def whole_periods(t_end, period, n):
    """The window of n whole periods ending at t_end."""
    if n < 1 or period <= 0:
        raise MeasureError("need at least one whole period")
    return t_end - n * period, t_end


def supply_power(t, v, i_out, t0, t1):
    """Mean power delivered by a supply over [t0, t1]: v is the supply's pin voltage and i_out
    the current it drives into the circuit (positive when it delivers)."""
    return mean(t, np.asarray(v, float) * np.asarray(i_out, float), t0, t1)


def load_power(t, v, r, c, t0, t1):
    """Mean power into an output's load over [t0, t1]: a resistor r and a capacitor c in
    parallel. The capacitor's part is the energy it gained over the window, so a window over
    whole periods of a steady state gives the resistor's power alone."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if r <= 0 or c < 0:
        raise MeasureError("a load needs r > 0 and c >= 0")
    v0, v1 = np.interp(t0, t, v), np.interp(t1, t, v)
    return mean(t, v * v / r, t0, t1) + 0.5 * c * (v1 * v1 - v0 * v0) / (t1 - t0)


def efficiency_pct(p_out, p_in):
    """Output power over input power, in %. Both must be positive: a negative or zero input
    power is a broken measurement, not an efficiency."""
    if p_in <= 0:
        raise MeasureError(f"input power {p_in} W is not positive")
    if p_out < 0:
        raise MeasureError(f"output power {p_out} W is negative")
    return 100.0 * p_out / p_in


def ripple_pp(t, y, t0, t1):
    """Peak-to-peak of y over [t0, t1], window ends interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    _window(t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    vals = np.concatenate((y[inside], [np.interp(t0, t, y), np.interp(t1, t, y)]))
    return float(vals.max() - vals.min())


def crossings(t, y, level, edge="rise"):
    """Times where y crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    t = np.asarray(t, float)
    d = np.asarray(y, float) - level
    out = []
    for k in range(len(d) - 1):
        a, b = d[k], d[k + 1]
        up = a < 0 <= b
        down = a >= 0 > b
        if (up and edge in ("rise", "both")) or (down and edge in ("fall", "both")):
            out.append(t[k] + (t[k + 1] - t[k]) * (-a) / (b - a))
    return out


def period_average(t, y, period, step=None):
    """The running mean of y over one period, on a uniform grid (default: period/50): the
    output's level with its switching ripple taken out. The first point of the result is one
    period after the record's start. Returns (t, y)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    step = period / 50 if step is None else step
    if t[-1] - t[0] < 2 * period:
        raise MeasureError("record shorter than two periods")
    grid = np.arange(t[0], t[-1] + step / 2, step)
    # exact running mean from the cumulative trapezoidal integral on the simulator's points
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    integ = np.interp(grid, t, cum)
    n = int(round(period / step))
    return grid[n:], (integ[n:] - integ[:-n]) / (grid[n:] - grid[:-n])


def period_means(t, y, t0, t1, period):
    """Mean of y over each whole period from t0 to t1 (a whole number of periods, at least two)."""
    n = (t1 - t0) / period
    if period <= 0 or round(n) < 2 or abs(n - round(n)) > 1e-6:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s is not two or more whole periods of {period:.4g} s")
    return [mean(t, y, t0 + k * period, t0 + (k + 1) * period) for k in range(int(round(n)))]


def drift(t, y, t0, t1, period):
    """Spread (max - min) of y's period means over [t0, t1]: how far a level still moves across
    the window, its switching ripple taken out."""
    pm = period_means(t, y, t0, t1, period)
    return float(max(pm) - min(pm))


def step_energy(t, v, t0, t1, period, n=12, offsets=16):
    """Half the sum of the squared steps of a stepping node over one period (V^2), the mean over
    the whole periods of [t0, t1]: C times it times f is what charging the node's capacitance
    to ground through switches dissipates. The node is sampled n times a period, its steps being
    shorter than period / n; the sampling phase that gives the most is kept, so that no step is
    split between two samples."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    _window(t, t0, t1)
    k = (t1 - t0) / period
    if round(k) < 1 or abs(k - round(k)) > 1e-6 or n < 3:
        raise MeasureError("step energy needs whole periods and at least 3 samples a period")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("garbled record: non-finite values or time not increasing")
    k = int(round(k))
    dt = period / n
    best = 0.0
    for o in np.arange(offsets) * dt / offsets:
        ts = t0 + o + dt * np.arange(n * k + 1)
        ts = ts[ts <= t1 + 1e-15]
        if ts.size < n * k:
            continue
        vs = np.interp(ts, t, v)
        # whole periods from this phase: n * (k - 1) steps when the offset leaves the last short
        steps = np.diff(vs)[: n * (k - (1 if ts.size <= n * k else 0))]
        best = max(best, 0.5 * float(np.sum(steps ** 2)) / (steps.size / n))
    return best


def settle_time(t, y, t_ref, final, frac=0.95):
    """Time from t_ref until y enters and stays within (1 - frac) of |final| around final, to
    the end of the record. Raises if y is outside that band at the last point (never settled)
    or if the band is reached only at the record's last sample (undecided)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if final == 0:
        raise MeasureError("a settled value of zero has no 95% band")
    band = (1.0 - frac) * abs(final)
    after = t >= t_ref
    if not after.any():
        raise MeasureError("t_ref is after the record")
    ta, ya = t[after], y[after]
    out = np.abs(ya - final) > band
    if out[-1]:
        raise MeasureError("the signal is outside its band at the end of the record")
    if not out.any():
        return 0.0
    k = int(np.nonzero(out)[0][-1])       # last sample outside the band
    if k + 1 >= len(ta) - 1:
        raise MeasureError("the signal enters its band only at the record's end: undecided")
    # interpolate the entry between sample k (outside) and k+1 (inside)
    ya_k, ya_k1 = ya[k] - final, ya[k + 1] - final
    edge = band if ya_k > 0 else -band
    frac_k = (ya_k - edge) / (ya_k - ya_k1) if ya_k != ya_k1 else 0.0
    return float(ta[k] + frac_k * (ta[k + 1] - ta[k]) - t_ref)


def conduction_intervals(t, i, threshold, min_off=0.0):
    """Intervals (start, end) where |i| exceeds threshold, ends interpolated. An interval open
    at the record's start has start None; one open at its end has end None. Two intervals
    apart by less than min_off are one: a switch's current passing through zero as it changes
    sign does not make it open."""
    t = np.asarray(t, float)
    a = np.abs(np.asarray(i, float))
    events = sorted([(x, 1) for x in crossings(t, a, threshold, "rise")]
                    + [(x, 0) for x in crossings(t, a, threshold, "fall")])
    out = []
    start = None if a[0] > threshold else False      # None: on since the start
    for x, kind in events:
        if kind == 1:
            start = x
        else:
            out.append((start, x))
            start = False
    if start is not False:
        out.append((start, None))
    merged = []
    for iv in out:
        if merged and merged[-1][1] is not None and iv[0] is not None and iv[0] - merged[-1][1] < min_off:
            merged[-1] = (merged[-1][0], iv[1])
        else:
            merged.append(iv)
    return merged


def min_gap(switches, pairs, threshold, t, t_from=0.0, min_off=0.0, near=20e-9):
    """Least gap between one switch ceasing to conduct and the next starting, over the given
    ordered pairs (a, b) = (switch that opens, switch that closes at the same edge). For each
    end e of a conduction interval of a after t_from:
      - b conducting at e (an overlap): the gap is b's start minus e, negative;
      - b conducting only within [e - near, e) (a blip before a let go): minus its length;
      - else the next start of b after e, minus e.
    b's intervals wholly before e - near belong to other edges and are not counted.
    switches maps a name to its current; min_off as in conduction_intervals.
    Returns (gap, a, b, e). Raises if no pair yields an edge."""
    best = None
    ivs = {n: conduction_intervals(t, i, threshold, min_off) for n, i in switches.items()}
    t_first = float(np.asarray(t)[0])
    for a, b in pairs:
        if a not in ivs or b not in ivs:
            raise MeasureError(f"no current for pair {a}->{b}")
        for _, e in ivs[a]:
            if e is None or e < t_from:
                continue
            gaps = []
            for sb, eb in ivs[b]:
                sb = t_first if sb is None else sb
                if sb <= e and (eb is None or eb > e):
                    gaps.append(sb - e)
                elif eb is not None and sb >= e - near and eb <= e:
                    gaps.append(sb - eb)
            if not gaps:
                nxt = [sb for sb, _ in ivs[b] if sb is not None and sb > e]
                if not nxt:
                    continue
                gaps.append(min(nxt) - e)
            g = min(gaps)
            if best is None or g < best[0]:
                best = (g, a, b, e)
    if best is None:
        raise MeasureError("no switch edge found for any pair")
    return best
