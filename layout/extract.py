"""The project's extraction of a drawn cell that holds isolated p-wells (the kit's isolbox).

    python3 layout/extract.py CELL LAYOUT.gds SCHEMATIC.spice OUT.spice

Magic (the kit's tech) extracts the devices and the wiring capacitance of the flattened layout;
its rules already keep a p-well over nBuLay out of the substrate, so an NMOS drawn there has that
well as its bulk. Magic extracts no isolbox device, so one is restored for each isolbox drawn:
  S  (isosub) the bulk net of the MOS devices inside the box's inner p-well,
  I  (NWell)  the net of the box's NWell ring and nBuLay (Magic's dnwell under the ring),
  Bn (bn)     the substrate net,
  l, w        the outer size of the NWell ring (Recog.diode), as the kit's PCell takes them.
The netlist keeps the schematic's port order. Nothing is guessed: a box whose nets can't be
found, or a port that the layout does not name, stops the script with an error.
"""
import os
import re
import subprocess
import sys

import klayout.db as db

RECOG_DIODE = (99, 31)
NBULAY = (32, 0)
TEXT = (63, 0)
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")


def fail(message):
    sys.exit(f"extract.py: {message}")


def isolboxes(layout, top):
    """Each isolbox as (outer box, inner box) in um: a Recog.diode ring over nBuLay holding the
    kit's 'isolbox' text (the same recognition as the kit's KLayout LVS deck)."""
    um = layout.dbu
    recog = db.Region(top.begin_shapes_rec(layout.layer(*RECOG_DIODE))).merged()
    nbl = db.Region(top.begin_shapes_rec(layout.layer(*NBULAY)))
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*TEXT)))
    boxes = []
    for poly in recog.each():
        one = db.Region(poly)
        if one.interacting(nbl).is_empty():
            continue
        if not any(t.string.lower() == "isolbox" and one.bbox().contains(t.position())
                   for t in texts.each()):
            continue
        if poly.holes() != 1:
            fail(f"an isolbox ring at {poly.bbox()} has {poly.holes()} holes, not one")
        hole = db.Polygon([p for p in poly.each_point_hole(0)]).bbox()
        boxes.append((poly.bbox().to_dtype(um), hole.to_dtype(um)))
    return boxes


def farads(word):
    """A SPICE value such as 0.82515f."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}
    m = re.fullmatch(r"([-+0-9.eE]+)([afnp]?)", word)
    if not m:
        fail(f"can't read the capacitance {word}")
    return float(m[1]) * scale[m[2]]


def spice_name(node, nets):
    """A node of the .ext file as ext2spice writes it (a global name loses its '!')."""
    for name in (node, node.rstrip("!")):
        if name in nets:
            return name
    fail(f"Magic's netlist has no net {node}")


def ports_of(schematic, cell):
    text = re.sub(r"\n\+", " ", open(schematic).read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    fail(f"{schematic} defines no subcircuit {cell}")


def run_magic(work, cell, probes):
    """Extracts the flat layout; prints the node under each probe point's dnwell."""
    lines = ["crashbackups stop", "drc off", f"gds read {cell}.flat.gds", f"load {cell}",
             "select top cell", "expand", "extract all",
             "ext2spice cthresh 0", f"ext2spice -o {cell}.magic.spice"]
    for k, (x, y) in enumerate(probes):
        lines += [f"box {x:.3f}um {y:.3f}um {x + 0.01:.3f}um {y + 0.01:.3f}um",
                  "select clear", "select area dnwell", f'puts "PROBE {k} [getnode]"']
    lines.append("quit -noprompt")
    with open(os.path.join(work, "extract.tcl"), "w") as f:
        f.write("\n".join(lines) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"],
                         cwd=work, capture_output=True, text=True, timeout=600)
    with open(os.path.join(work, "magic.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    found = dict(re.findall(r"^PROBE (\d+) (.*)$", run.stdout, re.M))
    if run.returncode or not os.path.exists(os.path.join(work, f"{cell}.magic.spice")):
        fail(f"Magic failed (log: {work}/magic.log)")
    return [found.get(str(k), "").split() for k in range(len(probes))]


def read_ext(path):
    """Substrate node and MOS devices (x, y in um, bulk node) of a flat .ext file."""
    unit, substrate, mos = None, None, []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            unit = float(words[3]) / 100.0          # lscale in centimicrons
        elif words[0] == "substrate":
            substrate = words[1].strip('"')
        elif words[0] == "device" and re.search(r"_(nmos|pmos)$", words[2]):
            quoted = re.findall(r'"([^"]*)"', line)
            mos.append((int(words[3]) * unit, int(words[4]) * unit, quoted[0]))
    if unit is None or substrate is None:
        fail(f"{path} has no scale or no substrate line")
    return substrate, mos


def main(cell, gds, schematic, out):
    work = os.path.join(os.path.dirname(out) or ".", cell + ".work")
    os.makedirs(work, exist_ok=True)
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        fail(f"{gds} has no cell {cell}")
    boxes = isolboxes(layout, top)
    top.flatten(True)
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(other)
    layout.write(os.path.join(work, f"{cell}.flat.gds"))

    # a dnwell probe in the middle of each ring's left side
    probes = [(o.left + (i.left - o.left) / 2, (o.bottom + o.top) / 2) for o, i in boxes]
    rings = run_magic(work, cell, probes)
    substrate, mos = read_ext(os.path.join(work, f"{cell}.ext"))

    body, nets = [], set()
    for line in open(os.path.join(work, f"{cell}.magic.spice")):
        words = line.split()
        if not words or line.startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0][0] in "Cc" and farads(words[3]) == 0:
            continue                                  # Magic's zero-valued couplings
        if re.search(r"\bsg13_[lh]v_[np]mos\b", line) and "pre_layout" not in line:
            line = line.rstrip() + " pre_layout=0"      # the wiring is extracted: no model estimate
        body.append(line.rstrip())
        nets.update(w for w in words[1:] if "=" not in w)

    extra = []
    for k, ((outer, inner), ring) in enumerate(zip(boxes, rings)):
        bulks = {b for x, y, b in mos if inner.left < x < inner.right and inner.bottom < y < inner.top}
        if len(bulks) != 1 or len(ring) != 1:
            fail(f"isolbox {k} at {outer}: bulk nets {sorted(bulks)}, ring nets {ring}")
        s, i = bulks.pop(), ring[0]
        if s in (i, substrate) or i == substrate:
            fail(f"isolbox {k} at {outer}: its well, ring and substrate are not three nets ({s}, {i}, {substrate})")
        s, i, b = (spice_name(n, nets) for n in (s, i, substrate))
        extra.append(f"XISO{k} {s} {i} {b} isolbox l={outer.width():.3f}u w={outer.height():.3f}u")

    ports = ports_of(schematic, cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        fail(f"the layout names no net {' '.join(missing)} (ports of {cell} in {schematic})")
    with open(out, "w") as f:
        f.write(f"* {cell}: the project's extraction of {gds} (layout/extract.py): Magic's devices\n"
                f"* and wiring capacitance, and the kit's isolbox restored for each isolated well.\n")
        f.write(f".subckt {cell} {' '.join(ports)}\n")
        f.write("\n".join(body + extra) + "\n")
        f.write(f".ends {cell}\n")
    caps = sum(farads(l.split()[3]) for l in body if l[0] in "Cc") * 1e15
    print(f"extract.py: {cell}: {len(extra)} isolbox, {len(body)} lines, wiring {caps:.3f} fF -> {out}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
