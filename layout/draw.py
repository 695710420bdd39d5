# Small drawing helpers shared by the project's layout scripts (run inside KLayout, `klayout -zz`).
# Coordinates in um. Each helper draws one thing: a kit PCell, a rectangle, a contact or via
# array, a tap, a pin. The wiring itself is written out in each block's own script.
import pya

# IHP SG13G2 GDS layers (layer, datatype) that the scripts draw on.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0),
}

# Rule values used by the helpers (SG13G2 layout rules).
CONT = 0.16      # Cnt.a
CONT_S = 0.18    # Cnt.b
CONT_ENC = 0.07  # Cnt.c / Cnt.d: Activ or GatPoly around Cont
VIA1 = 0.19      # V1.a
VIA1_S = 0.22    # V1.b
PSD_ENC = 0.09   # pSD around a p+ tie: pSD.c1 asks 0.03, Cnt.g2 0.09 over its contacts


class Layout:
    """One top cell in a fresh SG13G2 layout."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}

    # ---- kit PCells ----
    def pcell(self, name, params, x=0.0, y=0.0, rot=0):
        """Place the kit's PCell `name` (library SG13_dev) with string parameters at (x, y)."""
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        t = pya.DCplxTrans(1.0, rot, False, x, y)
        return self.top.insert(pya.DCellInstArray(cell.cell_index(), t))

    def shapes_of(self, inst, layer):
        """Merged shapes of one placed instance on `layer`, in top coordinates, as DBoxes."""
        r = pya.Region(inst.cell.begin_shapes_rec(self.idx[layer])).transformed(inst.cplx_trans)
        return sorted((p.bbox().to_dtype(self.ly.dbu) for p in r.merged().each()),
                      key=lambda b: (b.left, b.bottom))

    # ---- plain shapes ----
    def rect(self, layer, x1, y1, x2, y2):
        b = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.idx[layer]).insert(b)
        return b

    def cuts(self, layer, b, size, space, enc_x, enc_y):
        """As many cuts of `size` as fit in box b with the given enclosures, centred."""
        def fit(lo, hi, enc):
            room = (hi - lo) - 2 * enc
            n = max(1, int((room + space) // (size + space) + 1e-9))
            span = n * size + (n - 1) * space
            first = lo + (hi - lo - span) / 2
            return [round(first + i * (size + space), 3) for i in range(n)]
        for x in fit(b.left, b.right, enc_x):
            for y in fit(b.bottom, b.top, enc_y):
                self.rect(layer, x, y, x + size, y + size)

    def contacts(self, b, enc=CONT_ENC):
        """Cont array inside box b (Activ or GatPoly), with Metal1 over them."""
        self.cuts("Cont", b, CONT, CONT_S, enc, enc)
        self.rect("Metal1", b.left, b.bottom, b.right, b.top)

    def via1(self, b):
        """Via1 array with its Metal1 and Metal2 pads on box b (b at least 0.29 x 0.29)."""
        self.cuts("Via1", b, VIA1, VIA1_S, 0.05, 0.05)
        self.rect("Metal1", b.left, b.bottom, b.right, b.top)
        self.rect("Metal2", b.left, b.bottom, b.right, b.top)

    def ptap(self, x1, y1, x2, y2):
        """p+ tie: Activ under pSD, a Cont row and Metal1 (well or substrate tie)."""
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("pSD", x1 - PSD_ENC, y1 - PSD_ENC, x2 + PSD_ENC, y2 + PSD_ENC)
        self.contacts(pya.DBox(x1, y1, x2, y2))

    def ptap_ring(self, x1, y1, x2, y2, w):
        """A closed p+ tie ring of width w, outer edge (x1, y1)-(x2, y2)."""
        self.ptap(x1, y1, x2, y1 + w)
        self.ptap(x1, y2 - w, x2, y2)
        self.ptap(x1, y1 + w, x1 + w, y2 - w)
        self.ptap(x2 - w, y1 + w, x2, y2 - w)

    def pin(self, metal, x1, y1, x2, y2, name):
        """A port: metal, its pin shape and its label, in the top cell."""
        b = self.rect(metal, x1, y1, x2, y2)
        self.rect(metal + ".pin", x1, y1, x2, y2)
        self.top.shapes(self.idx[metal + ".text"]).insert(pya.DText(name, b.center().x, b.center().y))
        return b

    # ---- MOS helpers ----
    def gate_bar(self, inst, y_bar, h=0.36, side="top"):
        """Joins every poly finger of a placed MOS PCell by a GatPoly bar at y_bar (its lower
        edge for side top, upper for bottom), with contacts and a Metal1 strap; returns the strap."""
        fingers = self.shapes_of(inst, "GatPoly")
        xl, xr = fingers[0].left, fingers[-1].right
        if side == "top":
            for f in fingers:
                self.rect("GatPoly", f.left, f.top, f.right, y_bar)
            bar = self.rect("GatPoly", xl, y_bar, xr, y_bar + h)
        else:
            for f in fingers:
                self.rect("GatPoly", f.left, y_bar, f.right, f.bottom)
            bar = self.rect("GatPoly", xl, y_bar - h, xr, y_bar)
        self.cuts("Cont", bar, CONT, CONT_S, CONT_ENC, CONT_ENC)
        return self.rect("Metal1", bar.left, bar.bottom + 0.02, bar.right, bar.top - 0.02)

    def sd_strips(self, inst):
        """The Metal1 source/drain strips of a placed MOS PCell, left to right."""
        return self.shapes_of(inst, "Metal1")

    # ---- a power NMOS in its own isolated p-well ----
    def iso_nmos(self, x0, y0, w, ng, l=0.45, ring=0.9, tap=0.5, gap=0.6):
        """An sg13_hv_nmos of width w in ng fingers inside the kit's isolbox, whose inner p-well
        has its lower left corner at (x0, y0): even source/drain strips (X) to a Metal1 bus under
        the device with a Via1 at its left end, odd strips (Y) up on Metal2 to a bus over the
        gate, the fingers joined by a poly bar with a Via1 at its right end (G), a p+ tie ring
        (the well, W) `ring` inside the NWell ring, and the isolbox's own contact ring (NI).
        Returns the boxes: x_via, y_bus, g_via (Metal1+Metal2), w_ring (Metal1, lower side),
        ni_ring (Metal1, left side), outer (NWell ring's outer edge), and l, w of the isolbox."""
        tgo_x = 0.27                        # the PCell's ThickGateOx beyond its Activ
        ax0 = x0 + ring + tap + gap + tgo_x
        ay0 = y0 + ring + tap + gap + 0.75  # room under the Activ for the X bus
        ms = self.pcell("nmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": ng}, ax0, ay0)
        act = max(self.shapes_of(ms, "Activ"), key=lambda b: b.area())
        strips = self.sd_strips(ms)
        # X: even strips down to a Metal1 bus, its via at the bus's left end
        xbus = self.rect("Metal1", strips[0].left - 0.7, ay0 - 0.75, strips[-1].right, ay0 - 0.45)
        for s in strips[0::2]:
            self.rect("Metal1", s.left, xbus.top, s.right, s.bottom)
        x_via = pya.DBox(xbus.left, xbus.bottom, xbus.left + 0.5, xbus.top)  # M2.d: 0.144 um2
        self.via1(x_via)
        # G: poly bar over the device, strap carried right for its via
        strap = self.gate_bar(ms, act.top + 0.55)
        g_via = pya.DBox(strap.right + 0.15, strap.bottom, strap.right + 0.65, strap.top)
        self.rect("Metal1", strap.right, strap.bottom, g_via.right, strap.top)
        self.via1(g_via)
        # Y: odd strips up on Metal2 (a via row along each) to a bus over the gate strap
        ys = strips[1::2]
        yb = strap.top + 0.35
        for s in ys:
            cx = s.center().x
            self.via1(pya.DBox(cx - 0.145, act.bottom, cx + 0.145, act.top))
            self.rect("Metal2", cx - 0.145, act.top, cx + 0.145, yb + 0.4)
        y_bus = self.rect("Metal2", ys[0].center().x - 0.145, yb, ys[-1].center().x + 0.145, yb + 0.4)
        # ThickGateOx over the device and its gate bar in one piece
        tgo = self.rect("ThickGateOx", act.left - tgo_x, act.bottom - 0.52, g_via.right + 0.2, strap.top + 0.3)
        # the well: isolbox sized around it, p+ tie ring inside
        px = round(tgo.right - x0 + gap + tap + ring, 2)
        py = round(tgo.top - y0 + gap + tap + ring, 2)
        bl, bw = round(px + 2.1, 2), round(py + 2.1, 2)
        self.pcell("isolbox", {"l": f"{bl:.2f}u", "w": f"{bw:.2f}u", "cont_ring": "O"}, x0, y0)
        self.ptap_ring(x0 + ring, y0 + ring, x0 + px - ring, y0 + py - ring, tap)
        return {"x_via": x_via, "y_bus": y_bus, "g_via": g_via,
                "w_ring": pya.DBox(x0 + ring, y0 + ring, x0 + px - ring, y0 + ring + tap),
                "ni_ring": pya.DBox(x0 - 0.68, y0, x0 - 0.40, y0 + py),
                "outer": pya.DBox(x0 - 1.05, y0 - 1.05, x0 + px + 1.05, y0 + py + 1.05),
                "l": bl, "w": bw}

    def via(self, n, b):
        """Via{n} array with its Metal{n} and Metal{n+1} pads on box b (n = 2, 3; b at least
        0.29 x 0.29; at most two cuts along one side, so V{n}.b1 never applies)."""
        self.cuts(f"Via{n}", b, VIA1, VIA1_S, 0.05, 0.05)
        self.rect(f"Metal{n}", b.left, b.bottom, b.right, b.top)
        self.rect(f"Metal{n + 1}", b.left, b.bottom, b.right, b.top)

    def cell(self, name):
        """A new cell of this layout; the helpers draw into whichever cell is self.top."""
        return self.ly.create_cell(name)

    def place(self, cell, x, y):
        """An instance of one of this layout's own cells in self.top."""
        return self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def label(self, metal, x, y, name):
        """A text on a metal (a net name for probes, no pin)."""
        self.top.shapes(self.idx[metal + ".text"]).insert(pya.DText(name, x, y))

    def write(self, path):
        self.ly.write(path)
