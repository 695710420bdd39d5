# bsw_h_floor: the footprint of one h-class switch for sizing the core (not a block of the
# product): its power NMOS in its own isolated p-well (layout/draw.py iso_nmos) and a placeholder
# of its bootstrap capacitor Cb (the kit's cap_cmim PCell) beside it, unwired.
#   klayout -zz -r layout/bsw_h_floor.py -rd out=build/gds/bsw_h_floor.gds
# Sizes: the power NMOS 3x narrower than the first cut's 24 um once its body effect is gone
# (architecture section 4); Cb scaled with the gate from the first cut's 50 x 50 um (bootstrap
# ratio 30 at ss) and 10 % added for the extraction (review CR5): 3.75 pF * 8/24 * 1.1 = 1.38 pF.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Layout  # noqa: E402

W_MS, NG_MS = 8.0, 4
CB_SIDE = 30.5            # um, cap_cmim w = l (1.5 fF/um2: 1.40 pF)

out = globals().get("out", "build/gds/bsw_h_floor.gds")
L = Layout("bsw_h_floor")
s = L.iso_nmos(0.0, 0.0, W_MS, NG_MS)
o = s["outer"]
cb = L.pcell("cmim", {"w": f"{CB_SIDE}u", "l": f"{CB_SIDE}u"}, o.right + 1.6, o.bottom + 0.6)
bbox = L.top.dbbox()
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
L.write(out)
print(f"bsw_h_floor: well {o.width():.2f} x {o.height():.2f} um, unit {bbox.width():.1f} x "
      f"{bbox.height():.1f} um = {bbox.area():.0f} um2, wrote {out}")
