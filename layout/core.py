# core: the drawn power core of pitsplit, the 13 bootstrapped switches of cells/core.spice.
#   klayout -zz -r layout/core.py -rd out=build/gds/core.gds
# One cell a switch class (bsw_g, bsw_r, bsw_in, bsw_l, bsw_h: cells/bsw.spice, device for device),
# placed 13 times in one column, and the core's own wiring beside it.
#
# A class cell is drawn in three bands:
#   bottom row  the NMOS: on the substrate (p+ ties among them) or in the kit's isolbox (its p+ tie
#               ring is the well's contact, its NWell contact ring the isolation's);
#   channel     one Metal3 rail a net in the table's order, from the bottom row's Activ edge (the
#               rails are Metal3, the bottom row's lines Metal2), X and Y 1 um wide;
#   top row     the PMOS, one NWell a bulk net with its n+ tie.
# The latch of each class (l, in, h, r) sits at the cell's right end with its kick capacitor(s) and
# local inverters beside it, its PMOS in an NWell of their own just over the channel's first
# ("low") rails, so that the kicked nodes' rails and risers are a few um long (see bsw_r below).
# Every source/drain strip and every gate (a contacted poly bar on the channel side) rises on its
# own Metal2 line (bottom row) or falls on its own Metal4 line (top row) to its net's rail. The bootstrap capacitor Cb (and each
# kick capacitor of the latch) is a cap_cmim over the bands: its Metal5 plate reaches its rail by a
# via stack under the plate; its TopMetal1 plate reaches its rail through a TopMetal1 stub, a
# TopVia1 and a via stack beside the plate. The class's ports (X Y EN PRE VIN GND) are rails that
# end at the cell's left edge.
# The core: the cells stacked in one column (the three h and the three r alike in orientation and
# surroundings), Metal4 trunks on the left, one a core net, which each port rail reaches on Metal3
# with a Via3; the enables run on Metal3 to the core's left edge. Ports are labelled on metal in
# the top cell, and the three h gate nets carry labels G_H1 G_H2 G_H3 (architecture PC4).
# Sizes are the schematic's (w, l, ng of each device; cap_cmim w x l): a resize is one entry below.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Layout  # noqa: E402

out = globals().get("out", "build/gds/core.gds")

RAIL_W, RAIL_S, PWR_W = 0.40, 0.44, 1.00   # Metal3 rails: width, space; X and Y rails' width
M2_S = 0.24                                # Metal2/Metal4 space beside a line over 1 um (M2.e)
GAP = 1.0                                  # Activ to Activ within a group (risers 0.21 apart)
CH0 = 0.0                                  # the first rail's lower edge (the bottom row's Activ ends at 0)
TAP_GAP = 1.1                              # tie to the next device's Activ
GROUP_GAP = {"sub": 2.0, "iso": 3.0, "nw": 2.5}


# ---------------------------------------------------------------- device tables
def N(name, d, g, s, w, l=0.45, ng=1, ring=False):
    """An NMOS; ring: in an isolbox, its strips on the well's net rise to the well's tie ring
    only, so that the net's rail need not reach it. Source and drain may be given in either
    order: the first strip (left) is s."""
    return dict(kind="n", name=name, d=d, g=g, s=s, w=w, l=l, ng=ng, ring=ring)


def P(name, d, g, s, w, l=0.4, ng=1):
    return dict(kind="p", name=name, d=d, g=g, s=s, w=w, l=l, ng=ng)


def SHARED(dev, ref=None):
    """A MOS whose gate bar continues the previous device's (the same gate net), or, with ref,
    whose fingers join ref's by a poly bar on the far side of the row (past the devices in
    between): one riser serves both."""
    return dict(dev, shared=True, ref=ref)


def TAP(net):
    return dict(kind="tap", net=net)


def bsw_g(wms=22, ngms=8, cb=21):
    return dict(
        name="bsw_g",
        rails=["X", "Y", "CT", "GND", "G", "ENB", "PRE", "EN", "VIN"],
        bottom=[("sub", "GND", None, [
            TAP("GND"), N("MS", "Y", "G", "X", wms, ng=ngms), N("MNoff", "G", "ENB", "GND", 1.0),
            N("MNpre", "G", "PRE", "GND", 0.3), N("MNi", "ENB", "EN", "GND", 0.3)])],
        top=[("nw", "VIN", None, [
            TAP("VIN"), P("MPct", "CT", "EN", "VIN", 0.5), P("MPi", "ENB", "EN", "VIN", 0.5)]),
             ("nw", "CT", None, [TAP("CT"), P("MPpass", "G", "ENB", "CT", 1.0)])],
        caps=[("CB", cb, cb, "CT", "GND")])


def TO(x):
    """Moves the row's next device to x at least (a latch placed under its kick capacitors)."""
    return dict(kind="to", x=x)


def SKIP(dx):
    """dx more between two devices of a row."""
    return dict(kind="skip", dx=dx)


# Each class with a latch keeps its kicked nodes short: the latch NMOS at the right end of the
# bottom row, the latch PMOS in an NWell of their own straight above them ("latch": that NWell
# sits just over the first `low` rails, the only rails that reach the latch), and the kick
# capacitors over the latch, their top-plate via stacks beside it ("left" or "right" of it).
def bsw_r(wms=26, ngms=10, cb=68, ck=5):
    # latch (c, d) kicked from ENB (c) and ENA (d); e = not d drives MPpass and MNoff
    return dict(
        name="bsw_r",
        rails=["E", "ENB", "C", "CT", "D", "ENA",
               "X", "Y", "G", "PA", "PRE", "GND", "EN", "VIN"],
        low=6,
        # the local inverters right of the latch, by the kick capacitors (short ENB, ENA); EN, VIN
        # and GND reach them on rails that pass over the latch's NWell
        bottom=[("iso", "X", "CT", [
            TO(cb - 3.6), N("MS", "Y", "G", "X", wms, ng=ngms), N("MNoff", "G", "E", "X", 3.0),
            N("MNpa", "G", "VIN", "PA", 0.3), N("MNpb", "PA", "PRE", "X", 0.3),
            TO(cb + 14.1), N("MNe", "X", "D", "E", 0.5, ring=True),
            SHARED(N("MNc", "C", "D", "X", 0.5, ring=True)), N("MNd", "D", "C", "X", 0.5, ring=True)]),
                ("sub", "GND", None, [TAP("GND"), N("MNi", "ENB", "EN", "GND", 0.4),
                                      N("MNa", "ENA", "ENB", "GND", 0.8)])],
        top=[("nw", "CT", None, [TO(cb + 5.0), TAP("CT"), P("MPct", "CT", "G", "VIN", 0.5),
                                 P("MPpass", "G", "E", "CT", 1.0)]),
             ("nw", "CT", None, [TO(cb + 13.1), TAP("CT"), P("MPe", "CT", "D", "E", 1.0),
                                 SHARED(P("MPc", "C", "D", "CT", 0.5)), P("MPd", "D", "C", "CT", 0.5)],
              "latch"),
             ("nw", "VIN", None, [TAP("VIN"), P("MPi", "ENB", "EN", "VIN", 1.2),
                                  P("MPa", "ENA", "ENB", "VIN", 0.6)])],
        latch=["MNc", "MNd", "MNe", "MPc", "MPd", "MPe"],
        caps=[("CB", cb, cb, "CT", "X"), ("CK", ck, ck, "C", "ENB", ("before", "MPd")),
              ("CK2", ck, ck, "D", "ENA", "right", "out")])


def _sw_devices(wms, ngms, wpass, wpk, to, skip, to_vin):
    """bsw_sw (shared by l and in) and bsw_inv: the bottom row's substrate NMOS before the
    class's own, those next to the latch (the park NMOS and the local inverters, so that ENB is
    short), the latch NMOS, and the PMOS of the three NWells (CT, VIN by the latch, the latch's
    CT)."""
    nmos = [TAP("GND"), N("MS", "Y", "G", "X", wms, ng=ngms), TAP("GND"),
            N("MNpa", "G", "VIN", "PA", 0.3), N("MNpb", "PA", "PRE", "X", 0.3),
            N("MNe", "E", "S", "CB", 0.5)]
    near = [N("MNk", "G", "ENB", "X", 1.0), N("MNi", "ENB", "EN", "GND", 0.4),
            N("MNj", "ENBD", "EN", "GND", 0.3)]
    latch_n = [TAP("GND"), SKIP(skip), N("MNc", "C", "S", "CB", 0.3, l=4.0), N("MNs", "S", "C", "CB", 1.0),
               N("MNc0", "C", "EN", "CB", 0.3)]
    vin = [TO(to_vin), TAP("VIN"), P("MPi", "ENB", "EN", "VIN", 0.6),
           P("MPj", "ENBD", "EN", "VIN", 0.3, l=1.5)]
    ct = [TAP("CT"), P("MPct", "CT", "S", "VIN", 0.5), P("MPpass", "G", "E", "CT", wpass),
          P("MPe", "E", "S", "CT", 1.0), P("MPk", "G", "S", "X", wpk)]
    latch_p = [TO(to), TAP("CT"), P("MPc", "C", "S", "CT", 0.3, l=4.0), P("MPs", "S", "C", "CT", 1.0)]
    return nmos, near, latch_n, vin, ct, latch_p


SW_RAILS = ["EN", "CB", "ENB", "C", "CT", "S",
            "X", "Y", "G", "PA", "PRE", "GND", "ENBD", "E", "VIN"]
SW_LATCH = ["MNc0", "MNs", "MNc", "MPs", "MPc"]


def bsw_l(wms=50, ngms=20, cb=33, ck=3.5, wpass=1.0, wpk=2.0, to=41.5, skip=1.9, to_vin=30.0):
    nmos, near, latch_n, vin, ct, latch_p = _sw_devices(wms, ngms, wpass, wpk, to, skip, to_vin)
    nmos += [N("MNcb", "CB", "ENBD", "GND", 0.5), N("MNbm", "CB", "S", "X", 0.5)] + near + latch_n
    return dict(
        name="bsw_l", rails=SW_RAILS, low=6,
        bottom=[("sub", "GND", None, nmos)],
        top=[("nw", "CT", None, ct), ("nw", "VIN", None, vin), ("nw", "CT", None, latch_p, "latch")],
        latch=SW_LATCH,
        caps=[("CB", cb, cb, "CT", "CB"), ("CK", ck, ck, "C", "ENB", ("before", "MPs"))])


def bsw_in(wms=66, ngms=24, cb=38, ck=3.5, wpass=1.0, wpk=2.0, to=44.0, skip=3.2, to_vin=30.0):
    nmos, near, latch_n, vin, ct, latch_p = _sw_devices(wms, ngms, wpass, wpk, to, skip, to_vin)
    nmos += [N("MNcb", "CB", "ENBD", "GND", 1.0)] + near + latch_n
    vin += [P("MPcb", "CB", "ENBD", "VIN", 2.0)]
    return dict(
        name="bsw_in", rails=SW_RAILS, low=6,
        bottom=[("sub", "GND", None, nmos)],
        top=[("nw", "CT", None, ct), ("nw", "VIN", None, vin), ("nw", "CT", None, latch_p, "latch")],
        latch=SW_LATCH,
        caps=[("CB", cb, cb, "CT", "CB"), ("CK", ck, ck, "C", "ENB", ("before", "MPs"))])


def bsw_h(wms=8, ngms=4, cb=40, ck=4):
    return dict(
        name="bsw_h",
        rails=["ENB", "C", "CT", "S",
               "X", "Y", "CB", "W", "G", "E", "PA", "PRE", "M", "N1", "GND", "ENBD", "EN", "K", "VIN"],
        low=4,
        bottom=[("iso", "W", "Y", [
            N("MS", "Y", "G", "X", wms, ng=ngms), N("MW1", "W", "Y", "X", 0.3),
            N("MW2", "W", "X", "Y", 0.3), N("MWt", "W", "G", "X", 0.5),
            N("MWt2", "W", "G", "Y", 0.5),
            N("MNoff", "G", "E", "Y", 0.5), N("MNpa", "G", "VIN", "PA", 0.3),
            N("MNpb", "PA", "PRE", "W", 0.3)]),
                ("sub", "GND", None, [
            TAP("GND"), N("MNcb1", "CB", "VIN", "N1", 0.6), N("MNcb2", "N1", "ENBD", "GND", 0.6),
            N("MNi", "ENB", "EN", "GND", 0.4), N("MNj", "ENBD", "EN", "GND", 0.3)]),
                ("iso", "CB", "CT", [
            N("MNe", "E", "S", "CB", 0.5, ring=True), N("MNbm1", "Y", "S", "M", 1.0),
            N("MNbm2", "CB", "S", "M", 1.0, ring=True), SKIP(1.4),
            N("MNc", "C", "S", "CB", 0.3, l=4.0, ring=True), N("MNs", "S", "C", "CB", 0.3, ring=True)])],
        top=[("nw", "G", None, [TAP("G"), P("MPpass2", "G", "W", "K", 1.0),
                                P("MPk", "G", "S", "W", 0.3)]),
             ("nw", "CT", None, [TAP("CT"), P("MPct", "CT", "S", "VIN", 0.5),
                                 P("MPpass", "K", "E", "CT", 1.0), P("MPe", "E", "S", "CT", 1.0)]),
             ("nw", "VIN", None, [TO(33.0), TAP("VIN"), P("MPi", "ENB", "EN", "VIN", 0.6),
                                  P("MPj", "ENBD", "EN", "VIN", 0.3, l=1.5)]),
             ("nw", "CT", None, [TO(50.9), TAP("CT"), P("MPc", "C", "S", "CT", 0.3, l=4.0),
                                 P("MPs", "S", "C", "CT", 1.0)], "latch")],
        latch=["MNs", "MNc", "MPs", "MPc"],
        caps=[("CB", cb, cb, "CT", "CB"), ("CK", ck, ck, "C", "ENB", ("before", "MPs"))])


PORTS = ["X", "Y", "EN", "PRE", "VIN", "GND"]


# ---------------------------------------------------------------- one class cell
class ClassCell:
    def __init__(self, L, spec, x_top=0.0):
        self.L, self.spec = L, spec
        self.cell = L.cell(spec["name"])
        self.risers = []       # (x1, x2, y_from, net, row): Metal2 lines to be joined to rails
        self.stacks = []       # (x, net): Metal3 connections of via stacks (caps)
        self.x_top = x_top     # the top row's start (moves it clear of the bottom row's risers)

    # a MOS of the table at Activ's left edge x; row "b" (channel above) or "t" (below)
    def mos(self, dev, x, base, row):
        L = self.L
        wf = round(dev["w"] / dev["ng"], 3)
        y = base - wf if row == "b" else base
        name = "nmosHV" if dev["kind"] == "n" else "pmosHV"
        inst = L.pcell(name, {"w": f"{dev['w']}u", "l": f"{dev['l']}u", "ng": dev["ng"]}, x, y)
        act = max(L.shapes_of(inst, "Activ"), key=lambda b: b.area())
        strips = L.sd_strips(inst)
        hp = 0.34                 # Metal1 pad 0.29 x 0.34 (M1.d), beyond a narrow Activ
        for k, st in enumerate(strips):
            cx = round(st.center().x, 3)
            b = (pya.DBox(cx - 0.145, act.top - hp, cx + 0.145, act.top) if row == "b"
                 else pya.DBox(cx - 0.145, act.bottom, cx + 0.145, act.bottom + hp))
            L.via1(b)
            if dev.get("ring") and (dev["s"] if k % 2 == 0 else dev["d"]) == self.well:
                self.ring_risers.append((b.left, b.right, b.center().y))
                continue
            self.risers.append((b.left, b.right, b.center().y, dev["s"] if k % 2 == 0 else dev["d"], row))
        fingers = L.shapes_of(inst, "GatPoly")
        self.gates[dev["name"]] = (fingers, act, dev["g"])
        if dev.get("ref"):
            rf, ract, rnet = self.gates[dev["ref"]]
            if rnet != dev["g"]:
                raise RuntimeError(f"{self.spec['name']} {dev['name']}: {dev['ref']} has another gate net")
            if row == "b":
                yb = min(ract.bottom, act.bottom) - 0.6
                far = L.rect("GatPoly", rf[0].left, yb - 0.36, fingers[-1].right, yb)
                for f in rf + fingers:
                    L.rect("GatPoly", f.left, yb, f.right, f.bottom)
            else:
                yb = max(ract.top, act.top) + 0.6
                far = L.rect("GatPoly", rf[0].left, yb, fingers[-1].right, yb + 0.36)
                for f in rf + fingers:
                    L.rect("GatPoly", f.left, f.top, f.right, yb)
            self.dev_x[dev["name"]] = (act.left, max(b.right for b in strips))
            tgo = L.shapes_of(inst, "ThickGateOx")[0]
            return act, tgo + pya.DBox(rf[0].left - 0.3, far.bottom - 0.3, act.right, far.top + 0.3), inst
        if row == "b":
            strap = L.gate_bar(inst, act.top + 0.55, side="top")
        else:
            strap = L.gate_bar(inst, act.bottom - 0.55, side="bottom")
        if dev.get("shared"):
            last, net = self.last_gate
            if net != dev["g"] or abs(last.bottom - strap.bottom) > 1e-6:
                raise RuntimeError(f"{self.spec['name']} {dev['name']}: no gate bar of {dev['g']} before it")
            L.rect("GatPoly", last.right, strap.bottom - 0.02, strap.left, strap.top + 0.02)
            left = strap.left
        else:
            gv = pya.DBox(act.left - 0.73, strap.bottom, act.left - 0.24, strap.top)   # M2.e: 0.24 to strip 0
            L.rect("Metal1", gv.left, strap.bottom, strap.left, strap.top)
            L.via1(gv)
            self.risers.append((gv.left, gv.right, gv.center().y, dev["g"], row))
            left = gv.left
        self.last_gate = (strap, dev["g"])
        self.dev_x[dev["name"]] = (left, max(b.right for b in strips))
        tgo = L.shapes_of(inst, "ThickGateOx")[0]
        bars = pya.DBox(act.left, min(strap.bottom, act.bottom) - 0.3, act.right, max(strap.top, act.top) + 0.3)
        return act, tgo + bars, inst

    def tap(self, net, x, base, row, kind):
        L, h = self.L, 1.0
        y1, y2 = (base - h, base) if row == "b" else (base, base + h)
        if kind == "p":
            L.ptap(x, y1, x + 0.5, y2)
        else:
            L.rect("Activ", x, y1, x + 0.5, y2)
            L.contacts(pya.DBox(x, y1, x + 0.5, y2))
        b = pya.DBox(x, base - 0.5, x + 0.5, base) if row == "b" else pya.DBox(x, base, x + 0.5, base + 0.5)
        L.via1(b)
        self.risers.append((b.left, b.right, b.center().y, net, row))
        return pya.DBox(x, y1, x + 0.5, y2)

    def devices(self, devs, x, base, row, kind):
        """Draws a list of devices and ties from x; returns (right edge, TGO boxes, tie boxes,
        device boxes)."""
        tgos, taps, acts = [], [], []
        prev = None          # "tap" or "mos"
        for dev in devs:
            if dev["kind"] == "to":
                x = max(x, dev["x"])
                continue
            if dev["kind"] == "skip":
                x += dev["dx"]
                continue
            if dev["kind"] == "tap":
                if prev == "mos":
                    x += 1.0 - GAP
                taps.append(self.tap(dev["net"], x, base, row, "p" if kind == "n" else "n"))
                x += 0.5 + TAP_GAP
                prev = "tap"
            else:
                act, tgo, inst = self.mos(dev, x, base, row)
                tgos.append(tgo)
                acts.append(act)
                x = act.right + GAP
                prev = "mos"
        return x - GAP, tgos, taps, acts

    def tgo_runs(self, tgos, taps):
        """One ThickGateOx over each run of devices between ties (TGO.e merges what is closer)."""
        runs, cur = [], None
        for b in sorted(tgos, key=lambda b: b.left):
            if cur is not None and not any(cur.right < t.center().x < b.left for t in taps):
                cur = cur + b
            else:
                if cur is not None:
                    runs.append(cur)
                cur = b
        if cur is not None:
            runs.append(cur)
        for r in runs:
            self.L.rect("ThickGateOx", r.left, r.bottom, r.right, r.top)
        return runs

    @staticmethod
    def start(x, devs, offset):
        """A group's first x: a leading TO moves the whole group (its well with it)."""
        while devs and devs[0]["kind"] == "to":
            x = max(x, devs[0]["x"] - offset)
            devs = devs[1:]
        return x, devs

    def row_b(self, groups):
        L, x = self.L, 1.5
        for kind, bulk, ni, devs in groups:
            x, devs = self.start(x, devs, 0.0 if kind == "sub" else 3.52)
            self.well = bulk if kind == "iso" else None
            if kind == "sub":
                right, tgos, taps, acts = self.devices(devs, x, 0.0, "b", "n")
                self.tgo_runs(tgos, taps)
                x = right + GROUP_GAP["sub"]
            else:   # iso: the devices in the kit's isolbox, inner p-well corner at (x0, y0)
                x0 = x + 1.05
                right, tgos, taps, acts = self.devices(devs, x0 + 2.47, 0.0, "b", "n")
                runs = self.tgo_runs(tgos, taps)
                t = runs[0]
                for r in runs[1:]:
                    t = t + r
                y0 = round(t.bottom - 0.8 - 0.5 - 0.9, 2)
                px = round(t.right + 0.8 + 0.5 + 0.9 - x0, 2)
                py = round(t.top + 0.8 + 0.5 + 0.9 - y0, 2)
                bl, bw = round(px + 2.1, 2), round(py + 2.1, 2)
                L.pcell("isolbox", {"l": f"{bl:.2f}u", "w": f"{bw:.2f}u", "cont_ring": "O"}, x0, y0)
                L.ptap_ring(x0 + 0.9, y0 + 0.9, x0 + px - 0.9, y0 + py - 0.9, 0.5)
                top = y0 + py - 0.9
                for x1, x2, yp in self.ring_risers:     # sources on the well: Metal2 to the ring
                    L.rect("Metal2", x1, yp, x2, top - 0.25)
                    L.via1(pya.DBox(x1, top - 0.5, x2, top))
                    self.ring_lines.append((x1, x2, yp - 0.2, top + 0.2, bulk, "Metal2"))
                self.ring_risers = []
                wv = pya.DBox(x0 + 0.9, top - 0.5, x0 + 1.4, top)
                L.via1(wv)
                self.risers.append((wv.left, wv.right, wv.center().y, bulk, "b"))
                nv = pya.DBox(x0 - 0.68, y0 + py + 0.18, x0 - 0.18, y0 + py + 0.68)
                L.via1(nv)
                self.risers.append((nv.left, nv.right, nv.center().y, ni, "b"))
                self.iso_sizes.append((bulk, ni, bl, bw))
                x = x0 + px + 1.05 + GROUP_GAP["iso"]
                self.bottom_y = min(self.bottom_y, y0 - 1.05)
                self.iso_top = max(self.iso_top, y0 + py + 1.05)
            for a in acts:
                self.bottom_y = min(self.bottom_y, a.bottom - 0.6)
        return x

    def row_t(self, groups, base, base_low):
        L, x = self.L, 1.5 + self.x_top
        for kind, bulk, ni, devs, *latch in groups:
            x, devs = self.start(x, devs, 0.4)
            right, tgos, taps, acts = self.devices(devs, x + 0.4, base_low if latch else base, "t", "p")
            self.tgo_runs(tgos, taps)
            nw = None
            for b in [pya.DBox(t.left - 0.4, t.bottom - 0.4, t.right + 0.4, t.top + 0.4) for t in taps] + \
                     [pya.DBox(a.left - 0.62, a.bottom - 0.62, a.right + 0.62, a.top + 0.62) for a in acts]:
                nw = b if nw is None else nw + b
            L.rect("NWell", nw.left, nw.bottom, nw.right, nw.top)
            if latch:
                self.latch_nw = nw
            self.top_y = max(self.top_y, nw.top)
            x = nw.right + GROUP_GAP["nw"]
        return x

    def draw(self):
        L, spec = self.L, self.spec
        saved, L.top = L.top, self.cell
        self.iso_sizes, self.bottom_y, self.top_y, self.iso_top = [], -1.6, 0.0, 1.21
        self.dev_x, self.latch_nw, self.ring_risers, self.ring_lines = {}, None, [], []
        self.gates = {}
        xb = self.row_b(spec["bottom"])
        # rails in the table's order (X, Y wide) from CH0 (Metal3 over the bottom row, whose
        # lines are Metal2 and below); the first `low` of them are the latch's
        self.rail_y, y, y_low = {}, CH0, None
        for k, net in enumerate(spec["rails"]):
            if k == spec.get("low"):
                y_low = y
            w = PWR_W if net in ("X", "Y") else RAIL_W
            self.rail_y[net] = (y, y + w)
            y += w + RAIL_S
        # the top row's Activ: its bars and NWell clear of the channel and of the isolboxes; the
        # latch's NWell clear of the low rails only
        base = max(y + 0.6, self.iso_top + 1.8 + 0.62) + 0.91
        # (its NWell is CT, as the isolation of any isolbox under it: 0.62 um apart, NW.b; its
        # gate pads' Metal3 0.21 um over the last low rail)
        base_low = base if y_low is None else max(y_low + 0.72, self.iso_top + 1.3)
        self.base_low = base_low
        xt = self.row_t(spec["top"], base, base_low)
        right = max(xb, xt)
        right = self.draw_caps(right)
        self.draw_rails(right)
        L.top = saved
        return self

    def draw_caps(self, right):
        """Cb over the bands from x = 1.5; each kick capacitor by the latch: its top plate's via
        stack 0.7 um left or right of the latch's outermost riser, the plate over the latch
        (the stub reaching out to the stack), or beside it (side "out": the stub reaching in)."""
        L, x, tm1 = self.L, 1.5, -10.0
        lx = [v for n, v in self.dev_x.items() if n in self.spec.get("latch", [])]
        for name, cw, cl, top, bot, *side in self.spec["caps"]:
            yt, yb = self.rail_mid(top), self.rail_mid(bot)
            out = "out" in side
            if name == "CB":
                y = self.bottom_y + 0.6
            else:   # the plate over both its rails: the middle of the room the check below leaves
                y = round((max(yb - cl - 0.8, yt - cl + 0.72) + min(yb - 0.4, yt - 1.92)) / 2, 2)
                if isinstance(side[0], tuple):      # ("before", device): on its gate's riser
                    at = self.dev_x[side[0][1]][0] - 0.25
                else:
                    at = (min(a for a, b in lx) - 0.7 if side[0] == "left" else max(b for a, b in lx) + 0.7)
                if out:     # its stub's TopMetal1 1.64 um from the last one's (TM1.b)
                    at = max(at, tm1 + 1.64 + 0.7)
                want = round(at + 1.5 if out else at - cw - 2.7, 3)
                if want < x:
                    raise RuntimeError(f"{self.spec['name']} {name}: the latch lies {x - want:.2f} um too far left")
                x = want
            L.pcell("cmim", {"w": f"{cw}u", "l": f"{cl}u"}, x + 0.6, y + 0.6)
            m5r = x + cw + 1.2
            if not (y < yb - 0.4 and yb + 0.4 < y + cl + 1.2 and y + 1.1 < yt - 0.82 and yt + 0.82 < y + cl + 0.1):
                raise RuntimeError(f"{self.spec['name']} {name}: its rails miss its plates")
            # bottom plate (Metal5): a via stack under it on its rail
            sx = self.free_x(x + 0.6, x + cw + 0.6, bot)
            self.stack(sx, bot)
            # top plate (TopMetal1): a stub out right (or left), TopVia1 onto a Metal5 island,
            # a via stack
            if out:
                ix = x - 2.2
                L.rect("TopMetal1", ix, yt - 0.82, x + 0.6 + 2.0, yt + 0.82)
            else:
                ix = m5r + 0.8
                L.rect("TopMetal1", x + 0.6 + cw - 2.0, yt - 0.82, ix + 1.4, yt + 0.82)
                tm1 = ix + 1.4
            if name == "CB":
                L.rect("Metal5", ix, yt - 0.7, ix + 1.4, yt + 0.7)
            else:       # a kick capacitor's island: TopVia1 and the stack's Metal5 pad
                L.rect("Metal5", ix + 0.3, yt - 0.4, ix + 1.1, yt + 0.4)
            L.rect("TopVia1", ix + 0.49, yt - 0.21, ix + 0.91, yt + 0.21)
            self.stack(ix + 0.7, top)
            self.top_y = max(self.top_y, y + cl + 1.2)
            x = max(ix + 1.4, m5r) + 1.0
        return max(right, x)

    def free_x(self, x1, x2, net):
        """The first x from x1 where a via stack on net's rail clears the Metal4 lines of other
        nets (the top row's risers and the stacks placed so far)."""
        m = self.rail_mid(net)
        x = x1 + 0.35
        while x < x2 - 0.35:
            if not any(b[4] != net and b[5] == "Metal4" and x - 0.35 < b[1] + M2_S and b[0] < x + 0.35 + M2_S
                       and m - 0.305 < b[3] + M2_S and b[2] < m + 0.305 + M2_S for b in self.lines()):
                return round(x, 3)
            x += 0.05
        raise RuntimeError(f"{self.spec['name']}: no room for a via stack on {net}")

    def rail_mid(self, net):
        a, b = self.rail_y[net]
        return (a + b) / 2

    def stack(self, x, net):
        self.L.pcell("via_stack", {"vn_columns": 2, "vn_rows": 2, "b_layer": "Metal3",
                                   "t_layer": "Metal5"}, x, self.rail_mid(net))
        self.stacks.append((x, net))

    def draw_rails(self, right):
        """Each riser to its rail: the bottom row's on Metal2 with a Via2 at the rail, the top
        row's on Metal4 (from a Via2/Via3 stack on its pad) with a Via3 at the rail, so that
        the two rows' lines never meet; then the rails, the ports' to the cell's left edge."""
        L = self.L
        span = {}
        for x1, x2, y, net, row in self.risers:
            if net not in self.rail_y:
                raise RuntimeError(f"{self.spec['name']}: no rail for net {net}")
            y1, y2 = self.rail_y[net]
            lo, hi = (min(y, y1), max(y, y2))
            at = (pya.DBox(x1, y1, x2, y2) if y2 - y1 <= 0.6 else
                  pya.DBox(x1, (y1 + y2) / 2 - 0.3, x2, (y1 + y2) / 2 + 0.3))
            if row == "b":
                L.rect("Metal2", x1, lo, x2, hi)
                L.via(2, at)
            else:
                # pad: 0.52 um tall at least (M2.d, M3.d: 0.144 um2), reaching away from the rail
                pad = pya.DBox(x1, y - 0.17, x2, max(y + 0.35, y - 0.17 + 0.144 / (x2 - x1)))
                L.via(2, pad)
                L.via(3, pad)
                L.rect("Metal4", x1, lo, x2, hi)
                # a via stack of its net on the rail under the line joins it there (V3.b)
                if not any(n == net and sx - 0.35 < x2 and x1 < sx + 0.35 for sx, n in self.stacks):
                    L.via(3, at)
            s = span.setdefault(net, [x1, x2])
            s[0], s[1] = min(s[0], x1), max(s[1], x2)
        for x, net in self.stacks:
            s = span.setdefault(net, [x - 0.35, x + 0.35])
            s[0], s[1] = min(s[0], x - 0.35), max(s[1], x + 0.35)
        self.check_risers()
        if self.latch_nw is not None:
            # only the low rails reach the latch's NWell, or a rail above its pads' Metal3
            low = set(self.spec["rails"][:self.spec["low"]])
            for net, (x1, x2) in span.items():
                if net not in PORTS and net not in low or net in PORTS and x2 > 0:
                    x1 = 0.0 if net in PORTS else x1
                if net not in low and x1 < self.latch_nw.right + 0.5 and self.latch_nw.left - 0.5 < x2 \
                        and self.rail_y[net][0] < self.base_low + 0.86:
                    raise RuntimeError(f"{self.spec['name']}: rail {net} ({x1:.2f}-{x2:.2f}) reaches the latch's "
                                       f"NWell ({self.latch_nw.left:.2f}-{self.latch_nw.right:.2f})")
        for net, (y1, y2) in self.rail_y.items():
            if net not in span:
                raise RuntimeError(f"{self.spec['name']}: rail {net} joins nothing")
            x1, x2 = span[net]
            if net in PORTS:
                x1 = 0.0
            L.rect("Metal3", x1, y1, x2, y2)
        self.span = span
        self.width = right

    def check_risers(self):
        """No two lines of different nets on one metal closer than its space (a short or a DRC
        error): the bottom row's Metal2, the top row's Metal4 and the cap via stacks' Metal4."""
        bad = self.conflicts()
        if bad:
            raise RuntimeError(f"{self.spec['name']}: {bad[0][3]} of {bad[0][0]} and {bad[0][1]} meet at x {bad[0][2]:.2f}")

    def conflicts(self):
        lines, bad = self.lines(), []
        for i, a in enumerate(lines):
            for b in lines[i + 1:]:
                if (a[4] != b[4] and a[5] == b[5] and a[0] < b[1] + M2_S and b[0] < a[1] + M2_S
                        and a[2] < b[3] + M2_S and b[2] < a[3] + M2_S):
                    bad.append((a[4], b[4], a[0], a[5]))
        return bad

    def lines(self):
        """Every riser and via stack as (x1, x2, y1, y2, net, metal)."""
        lines = list(self.ring_lines)
        for x1, x2, y, net, row in self.risers:
            y1, y2 = self.rail_y[net]
            lines.append((x1, x2, min(y, y1) - 0.2, max(y, y2) + 0.35, net, "Metal2" if row == "b" else "Metal4"))
        for x, net in self.stacks:
            m = self.rail_mid(net)
            lines.append((x - 0.35, x + 0.35, m - 0.305, m + 0.305, net, "Metal4"))
        return lines


# ---------------------------------------------------------------- the core
CORE_PORTS = ["B1", "T1", "B2", "T2", "B3", "T3", "VIN", "VH", "VL", "GND", "EN_G1", "EN_G2",
              "EN_G3", "EN_R1", "EN_R2", "EN_R3", "EN_INA", "EN_INB", "EN_LA", "EN_LB", "EN_H1",
              "EN_H2", "EN_H3", "PRE"]
# the 13 switches of cells/core.spice: name, class, X, Y, enable
SWITCHES = [("G1", "g", "GND", "B1"), ("G2", "g", "GND", "B2"), ("G3", "g", "GND", "B3"),
            ("R1", "r", "B1", "T3"), ("R2", "r", "B2", "T1"), ("R3", "r", "B3", "T2"),
            ("INA", "in", "B3", "VIN"), ("INB", "in", "VIN", "T3"),
            ("LA", "l", "VL", "T1"), ("LB", "l", "VL", "T2"),
            ("H1", "h", "T3", "VH"), ("H2", "h", "T1", "VH"), ("H3", "h", "T2", "VH")]
TRUNKS = ["B1", "T1", "B2", "T2", "B3", "T3", "VIN", "VH", "VL", "GND", "PRE"]
TRUNK_W, TRUNK_P = 1.0, 1.6
CELL_GAP = 3.5          # between class cells: wells (NBL.c, NBL.d) and MIM plates
CLASSES = {"g": bsw_g(), "r": bsw_r(), "in": bsw_in(), "l": bsw_l(), "h": bsw_h()}
TOP_OFFSET = {"g": 0.0, "r": 0.0, "in": 0.0, "l": 0.0, "h": 0.0}

L = Layout("core")
cells = {k: ClassCell(L, spec, TOP_OFFSET[k]).draw() for k, spec in CLASSES.items()}

x_cells = 1.0 + len(TRUNKS) * TRUNK_P + 1.0
trunk_x = {n: 1.0 + i * TRUNK_P for i, n in enumerate(TRUNKS)}
y = 0.0
for name, cls, xnet, ynet in SWITCHES:
    c = cells[cls]
    y0 = y - c.bottom_y
    L.place(c.cell, x_cells, y0)
    nets = {"X": xnet, "Y": ynet, "EN": "EN_" + name, "PRE": "PRE", "VIN": "VIN", "GND": "GND"}
    for port in PORTS:
        r1, r2 = c.rail_y[port]
        net = nets[port]
        if net in trunk_x:
            tx = trunk_x[net]
            L.rect("Metal3", tx, y0 + r1, x_cells, y0 + r2)
            L.via(3, pya.DBox(tx, y0 + r1, tx + TRUNK_W, y0 + r2) if r2 - r1 <= 0.6 else
                  pya.DBox(tx, y0 + (r1 + r2) / 2 - 0.3, tx + TRUNK_W, y0 + (r1 + r2) / 2 + 0.3))
        else:
            L.rect("Metal3", 0.0, y0 + r1, x_cells, y0 + r2)
            L.pin("Metal3", 0.0, y0 + r1, 0.5, y0 + r2, net)
    for net in ("C", "D", "S", "E"):   # probe labels: the kicked nodes, the latch's other node, e
        if net in c.rail_y:
            r1, r2 = c.rail_y[net]
            L.label("Metal3", x_cells + c.span[net][0] + 0.2, y0 + (r1 + r2) / 2, net + "_" + name)
    if cls == "h":
        g1, g2 = c.rail_y["G"]
        L.label("Metal3", x_cells + c.span["G"][0] + 0.2, y0 + (g1 + g2) / 2, "G_" + name)
    y = y0 + c.top_y + CELL_GAP
height = y - CELL_GAP
for n, tx in trunk_x.items():
    L.rect("Metal4", tx, 0.0, tx + TRUNK_W, height + 2.0)
    L.pin("Metal4", tx, height + 1.0, tx + TRUNK_W, height + 2.0, n)

width = x_cells + max(c.width for c in cells.values()) + 1.0
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
L.write(out)
for k, c in cells.items():
    iso = " ".join(f"isolbox({b},{n}) l={l:.2f}u w={w:.2f}u" for b, n, l, w in c.iso_sizes)
    print(f"core: {c.spec['name']} {c.width:.1f} x {c.top_y - c.bottom_y:.1f} um {iso}")
print(f"core: {width:.1f} x {height + 2.0:.1f} um = {width * (height + 2.0):.0f} um2, wrote {out}")
