"""Post-processor of the function bench: reads function.txt from the run folder and prints
ok and t_start_us (from the start of the supply ramp until both outputs' levels, their running
means over one 4 MHz period, stay within 5% of their settled values). Exits non-zero (no figure) on any missing or undecided measurement."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pmeas import measure as m                      # noqa: E402
from pmeas.schedule import SKIP_FIRST_EDGE, SWITCHES, edge_pairs  # noqa: E402
from pmeas.wave import column, read_wrdata          # noqa: E402

SETTLED_WINDOW = 1e-6      # the last microsecond gives the settled values
LIMIT_H, LIMIT_L = 1.85, 0.44
PERIOD = 250e-9            # one 4 MHz cycle of the ring
READY_THRESHOLD = 0.5      # V: the logic's 0/1.2 V ready output (as the nonoverlap bench reads it)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = read_wrdata(run / "function.txt")
    t = w["time"]
    t1 = t[-1]
    t0 = t1 - SETTLED_WINDOW
    vin = m.mean(t, column(w, "v(vin)"), t0, t1)
    vh_t, vl_t = column(w, "v(vout_h)"), column(w, "v(vout_l)")
    vh, vl = m.mean(t, vh_t, t0, t1), m.mean(t, vl_t, t0, t1)
    above = vh >= LIMIT_H * vin and vl >= LIMIT_L * vin

    en = {s: column(w, f"v(xdut.en_{s.lower()})") for s in SWITCHES}
    # RUN begins when the controller raises ready (its 0/VLOGIC output): before it, the bootstrap
    # refresh holds the three ground switches on together, which is not a phase
    ready = m.crossings(t, column(w, "v(ready)"), READY_THRESHOLD, "rise")
    if not ready:
        sys.exit("function_post: ready never rose")
    t_run = ready[0]
    # phases in order: after ready, rising edges of the G enables must cycle G1 -> G2 -> G3
    rises = sorted((x, k) for k in (1, 2, 3) for x in m.crossings(t, en[f"G{k}"], vin / 2, "rise")
                   if x > t_run)
    seq = [k for _, k in rises]
    in_order = len(seq) >= 9 and all(b == a % 3 + 1 for a, b in zip(seq, seq[1:]))
    # no overlap at the switches' enables over every phase edge of RUN after its first
    gap, a, b, when = (m.min_gap(en, edge_pairs(), vin / 2, t, t_from=t_run + SKIP_FIRST_EDGE)
                      if rises else (-1, "", "", 0))
    ok = int(above and in_order and gap > 0)
    # settling of each output's level: its running mean over one 4 MHz period, so that the
    # switching ripple (its own row, ripple_l) does not count as not yet settled
    t_h = m.settle_time(*m.period_average(t, vh_t, PERIOD), 0.0, vh)
    t_l = m.settle_time(*m.period_average(t, vl_t, PERIOD), 0.0, vl)
    print(f"note: VOUT_H/VIN at the end {vh / vin:.4f}", file=sys.stderr)
    print(f"note: VOUT_L/VIN at the end {vl / vin:.4f}", file=sys.stderr)
    print(f"note: phases in order {in_order} ({len(seq)} edges); least enable gap {gap * 1e9:.2f} ns "
          f"({a}->{b} at {when * 1e6:.3f} us)", file=sys.stderr)
    print(f"ok = {ok}")
    print(f"t_start_us = {max(t_h, t_l) * 1e6:.4f}")


if __name__ == "__main__":
    main()
