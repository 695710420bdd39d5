# hsw_iso: the layout proof of one h-class power switch in its own isolated p-well.
#   klayout -zz -r layout/hsw_iso.py -rd out=build/gds/hsw_iso.gds
# An sg13_hv_nmos (MS: X-Y, gate G) inside the kit's isolbox: nBuLay under a p-well (W, tied by a
# p+ ring) ringed by NWell (NI, tied by the isolbox's own contact ring); beside it, on the
# substrate, a driver NMOS (MD: G to GND, gate EN) with its substrate tie (GND). Schematic:
# layout/hsw_iso.spice, whose isolbox l and w are the sizes printed here. The power NMOS is a
# first h size (w 8u, ng 4); the final one comes from the bsw redesign.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Layout  # noqa: E402

W_MS, NG_MS = 8.0, 4      # power NMOS (um): h class in its own well, first size
W_MD = 1.0                # driver NMOS on the substrate (gate pull-down)
TGO = 0.27                # the PCell's ThickGateOx beyond its Activ

out = globals().get("out", "build/gds/hsw_iso.gds")
L = Layout("hsw_iso")

# the switch in its well; the well's inner p-well starts at (0, 0)
s = L.iso_nmos(0.0, 0.0, W_MS, NG_MS)
L.pin("Metal1", s["w_ring"].left, s["w_ring"].bottom, s["w_ring"].left + 1.0, s["w_ring"].top, "W")
ni = s["ni_ring"]
L.pin("Metal1", ni.left, ni.bottom, ni.right, ni.bottom + 1.0, "NI")

# ports X and Y on Metal2 at the left edge, outside the NWell ring
edge = s["outer"].left - 1.2
xv, yb = s["x_via"], s["y_bus"]
L.rect("Metal2", edge, xv.bottom, xv.right, xv.top)
L.pin("Metal2", edge, xv.bottom, edge + 0.5, xv.top, "X")
L.rect("Metal2", edge, yb.bottom, yb.left, yb.top)
L.pin("Metal2", edge, yb.bottom, edge + 0.5, yb.top, "Y")

# driver NMOS on the substrate, right of the well: NBL.e keeps n+ 1.0 um from nBuLay, which
# lies 0.4 um inside the NWell ring's outer edge
dx, dy = s["outer"].right + 2.0, xv.top + 0.45
md = L.pcell("nmosHV", {"w": f"{W_MD}u", "l": "0.45u", "ng": 1}, dx, dy)
dact = max(L.shapes_of(md, "Activ"), key=lambda b: b.area())
dd, ds = L.sd_strips(md)              # drain (G) left, source (GND) right
en = L.gate_bar(md, dact.top + 0.55)
L.pin("Metal1", en.left, en.bottom, en.right + 0.6, en.top, "EN")
L.rect("ThickGateOx", dact.left - TGO, dact.bottom - 0.52, dact.right + TGO, en.top + 0.3)

# G on Metal2 from the switch's gate via over to the driver's drain
gv = s["g_via"]
cx = dd.center().x
L.rect("Metal2", gv.left, gv.bottom, cx + 0.145, gv.top)
L.via1(pya.DBox(cx - 0.145, dact.bottom, cx + 0.145, dact.top))
L.rect("Metal2", cx - 0.145, dact.top, cx + 0.145, gv.top)
L.pin("Metal2", gv.right + 1.0, gv.bottom, gv.right + 1.6, gv.top, "G")

# GND: the driver's source down to a substrate tie under it
sub = pya.DBox(dact.left - 0.3, dact.bottom - 1.3, dact.right + 0.3, dact.bottom - 0.8)
L.ptap(sub.left, sub.bottom, sub.right, sub.top)
L.rect("Metal1", ds.left, sub.top, ds.right, ds.bottom)
L.pin("Metal1", sub.left, sub.bottom, sub.right, sub.top, "GND")

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
L.write(out)
print(f"hsw_iso: isolbox l={s['l']:.2f}u w={s['w']:.2f}u, wrote {out}")
