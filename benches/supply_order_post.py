"""Post-processor of the supply_order bench (benches/supply_order.sp): reads supply_order.txt
from the run folder and prints off_ok, i_vin_na, t_release_us, vout_h_ratio and vout_l_ratio.
Exits non-zero (no figure) on a missing column or an undecided measurement."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pmeas import measure as m                  # noqa: E402
from pmeas.schedule import SWITCHES             # noqa: E402
from pmeas.wave import column, read_wrdata      # noqa: E402

T_VIN_UP = 200e-9          # VIN's ramp ends (benches/fixture.inc)
T_VLG = 5.2e-6             # VLOGIC starts its ramp (t_vlg in the deck) ...
T_VLG_UP = T_VLG + 201e-9  # ... and ends it
SETTLED_WINDOW = 1e-6      # the last microsecond gives the output levels (4 whole 4 MHz periods)


def stays(t, y, level, t0, t1, below):
    """True if y is below (below=True) or above level at t0 and never crosses it in [t0, t1]."""
    start = float(np.interp(t0, t, y))
    if (start >= level) if below else (start <= level):
        return False
    edge = "rise" if below else "fall"
    return not [x for x in m.crossings(t, y, level, edge) if t0 <= x <= t1]


def main():
    w = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "supply_order.txt")
    t = w["time"]
    vin_t = column(w, "v(vin)")
    vin = m.mean(t, vin_t, T_VIN_UP, T_VLG)
    # no power switch may conduct while VLOGIC is absent: every enable stays below 0.2 VIN and
    # PRE above 0.8 VIN from the end of VIN's ramp until VLOGIC starts
    bad = [s for s in SWITCHES
           if not stays(t, column(w, f"v(xdut.en_{s.lower()})"), 0.2 * vin, T_VIN_UP, T_VLG, True)]
    pre_ok = stays(t, column(w, "v(xdut.en_pre)"), 0.8 * vin, T_VIN_UP, T_VLG, False)
    off_ok = int(not bad and pre_ok)
    i_vin = -m.mean(t, column(w, "i(vin_src)"), T_VLG - 1e-6, T_VLG)
    hold = column(w, "v(xdut.hold)")
    rel = [x for x in m.crossings(t, hold, 0.5 * vin, "fall") if x > T_VLG]
    if not rel:
        sys.exit("supply_order_post.py: the hold never let go after VLOGIC rose")
    t1 = t[-1]
    vin_end = m.mean(t, vin_t, t1 - SETTLED_WINDOW, t1)
    vh = m.mean(t, column(w, "v(vout_h)"), t1 - SETTLED_WINDOW, t1)
    vl = m.mean(t, column(w, "v(vout_l)"), t1 - SETTLED_WINDOW, t1)
    print(f"note: enables that rose without VLOGIC: {bad or 'none'}; PRE held on: {pre_ok}",
          file=sys.stderr)
    print(f"note: hold let go at {rel[0] * 1e6:.3f} us; VOUT_H {vh:.4f} V, VOUT_L {vl:.4f} V, "
          f"VIN {vin_end:.4f} V at the end", file=sys.stderr)
    print(f"off_ok = {off_ok}")
    print(f"i_vin_na = {i_vin * 1e9:.4f}")
    print(f"t_release_us = {(rel[0] - T_VLG_UP) * 1e6:.4f}")
    print(f"vout_h_ratio = {vh / vin_end:.5f}")
    print(f"vout_l_ratio = {vl / vin_end:.5f}")


if __name__ == "__main__":
    main()
