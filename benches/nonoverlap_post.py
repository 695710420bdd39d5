"""Post-processor of the nonoverlap bench: min_ns, the least gap between one switch ceasing to
conduct (|I| < 1 uA) and the next starting, over every phase edge after the first of RUN and every
pair of one opening and one closing switch (pmeas.schedule.edge_pairs)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pmeas import measure as m                      # noqa: E402
from pmeas.schedule import SKIP_FIRST_EDGE, SWITCHES, edge_pairs     # noqa: E402
from pmeas.wave import column, read_wrdata          # noqa: E402

THRESHOLD = 1e-6
MIN_OFF = 5e-9     # a current passing through zero for less than this is not an opening
RUN_CYCLES = 6     # whole RUN cycles that the run must hold (design review CR1)
# the source whose current is the channel's, by class (the first letter of the switch's name):
# Y for g, r, in and l, where X also feeds the driver (r: Cb's bottom plate and the latch sit on
# X; l, in: the gate parks on X); X for h, where Y also feeds the bottom-plate switch and the well
METER = {"G": "vy", "R": "vy", "I": "vy", "L": "vy", "H": "vx"}


def main():
    w = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "nonoverlap.txt")
    t = w["time"]
    ready = m.crossings(t, column(w, "v(ready)"), 0.5, "rise")      # the logic's 0/1.2 V output
    if not ready:
        sys.exit("nonoverlap_post: ready never rose")
    # each switch's channel current, at the terminal that carries nothing else (METER)
    cur = {s: column(w, f"i({METER[s[0]]}_{s.lower()})") for s in SWITCHES}
    gap, a, b, when = m.min_gap(cur, edge_pairs(), THRESHOLD, t, t_from=ready[0] + SKIP_FIRST_EDGE,
                                min_off=MIN_OFF)
    # at least RUN_CYCLES whole 4 MHz cycles after RUN began (design review CR1)
    ends = [e for _, e in m.conduction_intervals(t, cur["G1"], THRESHOLD, MIN_OFF) if e and e > ready[0]]
    if len(ends) < RUN_CYCLES:
        sys.exit(f"nonoverlap_post: {len(ends)} Φ1 ends after RUN, fewer than {RUN_CYCLES}: undecided")
    print(f"note: least gap {gap * 1e9:.3f} ns, {a} opens -> {b} closes, at {when * 1e6:.4f} us",
          file=sys.stderr)
    print(f"min_ns = {gap * 1e9:.4f}")


if __name__ == "__main__":
    main()
