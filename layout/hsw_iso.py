# hsw_iso: the layout proof of one h-class power switch in its own isolated p-well.
#   klayout -zz -r layout/hsw_iso.py -rd out=build/gds/hsw_iso.gds
# An sg13_hv_nmos (MS: X-Y, gate G) inside the kit's isolbox: nBuLay under a p-well (W, tied by a
# p+ ring) ringed by NWell (NI, tied by the isolbox's own contact ring); beside it, on the
# substrate, a driver NMOS (MD: G to GND, gate EN) with its substrate tie (GND). Schematic:
# layout/hsw_iso.spice. The power NMOS is a first h size (w 8u, ng 4); the final one comes from
# the bsw redesign.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Layout  # noqa: E402

W_MS, NG_MS, L_MS = 8.0, 4, 0.45   # power NMOS (um): h class, first size
W_MD, L_MD = 1.0, 0.45             # driver NMOS on the substrate (gate pull-down)

RING = 0.9    # NWell inner edge to the p+ well tie (NW.f1: 0.62 if inside ThickGateOx)
TAP = 0.5     # p+ tie width
GAP = 0.6     # p+ tie to the device's ThickGateOx
TGO = 0.27    # the PCell's ThickGateOx beyond its Activ (x)

out = globals().get("out", "build/gds/hsw_iso.gds")
L = Layout("hsw_iso")

# ---- power NMOS; the well coordinates have the isolbox's inner p-well at (0, 0) ----
ax0 = RING + TAP + GAP + TGO          # Activ left edge
ay0 = RING + TAP + GAP + 0.75         # room under the Activ for the X bus
ms = L.pcell("nmosHV", {"w": f"{W_MS}u", "l": f"{L_MS}u", "ng": NG_MS}, ax0, ay0)
act = max(L.shapes_of(ms, "Activ"), key=lambda b: b.area())
strips = L.sd_strips(ms)              # even: X (source side), odd: Y

# X: strips down to a Metal1 bus under the device, out on Metal2 to the left
xbus = L.rect("Metal1", strips[0].left - 0.6, ay0 - 0.75, strips[-1].right, ay0 - 0.45)
for s in strips[0::2]:
    L.rect("Metal1", s.left, xbus.top, s.right, s.bottom)
L.via1(pya.DBox(xbus.left, xbus.bottom, xbus.left + 0.4, xbus.top))

# G: the fingers joined by a poly bar over the device, strap carried right for its via
strap = L.gate_bar(ms, act.top + 0.55)
gvia = pya.DBox(strap.right + 0.15, strap.bottom, strap.right + 0.5, strap.top)
L.rect("Metal1", strap.right, strap.bottom, gvia.right, strap.top)
L.via1(gvia)

# Y: each odd strip up on Metal2 (via row along it) to a bus over the gate strap
ybus_y = strap.top + 0.35
ys = strips[1::2]
for s in ys:
    cx = s.center().x
    L.via1(pya.DBox(cx - 0.145, act.bottom, cx + 0.145, act.top))
    L.rect("Metal2", cx - 0.145, act.top, cx + 0.145, ybus_y + 0.4)
ybus = L.rect("Metal2", ys[0].center().x - 0.145, ybus_y, ys[-1].center().x + 0.145, ybus_y + 0.4)

# ThickGateOx over the device and its gate bar in one piece
tgo = L.rect("ThickGateOx", act.left - TGO, act.bottom - 0.52, gvia.right + 0.2, strap.top + 0.3)

# ---- the isolated well around it ----
PX = round(tgo.right + GAP + TAP + RING, 2)
PY = round(tgo.top + GAP + TAP + RING, 2)
L.pcell("isolbox", {"l": f"{PX + 2.1:.2f}u", "w": f"{PY + 2.1:.2f}u", "cont_ring": "O"})
L.ptap_ring(RING, RING, PX - RING, PY - RING, TAP)          # W: the p-well tie ring
L.pin("Metal1", RING, RING, RING + TAP, RING + 1.0, "W")
L.pin("Metal1", -0.68, 0.0, -0.40, 1.0, "NI")               # on the isolbox's contact ring

# ports X and Y on Metal2 at the left edge, outside the NWell ring
EDGE = -1.05 - 1.2
L.rect("Metal2", EDGE, xbus.bottom, xbus.left + 0.4, xbus.top)
L.pin("Metal2", EDGE, xbus.bottom, EDGE + 0.5, xbus.top, "X")
L.rect("Metal2", EDGE, ybus.bottom, ybus.left, ybus.top)
L.pin("Metal2", EDGE, ybus.bottom, EDGE + 0.5, ybus.top, "Y")

# ---- driver NMOS on the substrate, right of the well ----
dx = PX + 1.05 + 2.0                  # NBL.e: >= 1.0 um from nBuLay (0.4 inside the NWell edge)
dy = ay0
md = L.pcell("nmosHV", {"w": f"{W_MD}u", "l": f"{L_MD}u", "ng": 1}, dx, dy)
dact = max(L.shapes_of(md, "Activ"), key=lambda b: b.area())
dd, ds = L.sd_strips(md)              # drain (G) left, source (GND) right
en = L.gate_bar(md, dact.top + 0.55)
L.pin("Metal1", en.left, en.bottom, en.right + 0.6, en.top, "EN")
L.rect("ThickGateOx", dact.left - TGO, dact.bottom - 0.52, dact.right + TGO, en.top + 0.3)

# G on Metal2 from the switch's gate via over to the driver's drain
gy0, gy1 = gvia.bottom, gvia.top
L.rect("Metal2", gvia.left, gy0, dd.center().x + 0.145, gy1)
L.via1(pya.DBox(dd.center().x - 0.145, dact.bottom, dd.center().x + 0.145, dact.top))
L.rect("Metal2", dd.center().x - 0.145, dact.top, dd.center().x + 0.145, gy1)
L.pin("Metal2", gvia.right + 1.0, gy0, gvia.right + 1.6, gy1, "G")

# GND: the driver's source down to a substrate tie under it
sub = pya.DBox(dact.left - 0.3, dact.bottom - 1.3, dact.right + 0.3, dact.bottom - 0.8)
L.ptap(sub.left, sub.bottom, sub.right, sub.top)
L.rect("Metal1", ds.left, sub.top, ds.right, ds.bottom)
L.pin("Metal1", sub.left, sub.bottom, sub.right, sub.top, "GND")

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
L.write(out)
print(f"hsw_iso: well {PX:.2f} x {PY:.2f} um inside the isolbox, wrote {out}")
