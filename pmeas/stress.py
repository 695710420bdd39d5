"""Device stress of the HV MOS (architecture section 6): the worst voltage between each pair of
terminals of every sg13_hv device over a run.

The devices come from ngspice's expanded listing (`listing e`): the kit's sg13_hv_nmos and
sg13_hv_pmos subcircuits each hold one OSDI device, named n.<instance>.nsg13_hv_nmos (or _pmos),
whose four nodes are the subcircuit's d g s b and whose model is <instance>:sg13g2_hv_nmos_psp.
The waveforms come from a binary ngspice rawfile of those nodes. Anything missing or garbled
raises StressError: an unread device or node is never a zero stress.

Well junctions (architecture section 4, second review PC2): the forward bias of every junction
between a well and what sits in it, over the same run. Each HV MOS has two: an NMOS its p bulk to
its n+ source and drain, a PMOS its p+ source and drain to its n-well. Each instance of the kit's
isolbox (diodes.lib: `isolbox isosub NWell bn`, the p-well, its isolation and the substrate) has
two more, p-well to isolation and substrate to isolation. ngspice's `listing e` flattens an
isolbox into the kit's primitive diodes, d.<instance>.xdpwdnw.<diode> and
d.<instance>.xdnwpsub.<diode>, each with its anode and cathode and a model
<instance>.xdpwdnw:<model>; isolboxes() reads them back into the instance's three nodes."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# (figure, first terminal, second terminal): |V(first) - V(second)|
PAIRS = (("vds", "d", "s"), ("vgs", "g", "s"), ("vgd", "g", "d"),
         ("vdb", "d", "b"), ("vsb", "s", "b"), ("vgb", "g", "b"))
BULK = ("vdb", "vsb", "vgb")

_LINENO = re.compile(r"^\s*\d+\s*:\s?")
_HV = re.compile(r"sg13g?2?_hv_", re.I)
_MODEL = re.compile(r"(?:^|:)sg13g2_hv_(nmos|pmos)_psp(?:_rf)?$")
_NAME = re.compile(r"^n\.(.+)\.nsg13_hv_(nmos|pmos)$")


# Forward bias of each MOS well junction: (junction, p terminal, n terminal), V(p) - V(n)
MOS_JUNCTIONS = {"nmos": (("bulk-source", "b", "s"), ("bulk-drain", "b", "d")),
                 "pmos": (("source-bulk", "s", "b"), ("drain-bulk", "d", "b"))}
# and of each isolbox junction, on its terminals isosub, nwell, bn
ISOLBOX_JUNCTIONS = (("pwell-isolation", "isosub", "nwell"), ("substrate-isolation", "bn", "nwell"))

# The kit's isolbox, as diodes.lib builds it: xdpwdnw (isosub NWell) and xdnwpsub (NWell bn), each
# a set of primitive diodes. For each diode: True where its anode is the junction's p side
# (isosub, or bn), False where the kit draws it the other way (the reverse-leakage diodes).
ISOLBOX_DIODES = {
    "xdpwdnw": {"dinner": True, "dinneredge": True, "dincaparea": True,
                "dinrevl": False, "dinrevlside": False, "dinrevh": False},
    "xdnwpsub": {"douter": True, "douteredge0": True, "douteredgexds": True,
                 "doutcapcorner": True, "doutcaparea": True},
}
_ISO = re.compile(r"xdpwdnw|xdnwpsub", re.I)
_ISO_NAME = re.compile(r"^d\.(.+)\.(xdpwdnw|xdnwpsub)\.(\w+)$")


class StressError(ValueError):
    """A listing, rawfile or node that cannot be read: never a pass."""


@dataclass(frozen=True)
class Device:
    name: str   # the sg13_hv instance, e.g. xdut.xring.xcore.xg1.xd.xms
    kind: str   # "nmos" or "pmos"
    d: str
    g: str
    s: str
    b: str


@dataclass(frozen=True)
class Peak:
    value: float   # V, the largest |V(a) - V(b)| over the run
    time: float    # s, where it occurs
    device: str


def hv_devices(listing):
    """Every HV MOS in the text of ngspice's `listing e` (line numbers optional). A line that
    names an HV model or device must be one OSDI device with four nodes and its HV model;
    anything else there, a device listed twice, or no device at all raises StressError."""
    devices, seen = [], set()
    for n, raw in enumerate(listing.splitlines(), start=1):
        ln = _LINENO.sub("", raw).strip()
        if not ln or ln[0] in ".*" or not _HV.search(ln):
            continue
        tok = ln.lower().split()
        model = _MODEL.search(tok[5]) if len(tok) > 5 else None
        if not tok[0].startswith("n") or model is None:
            raise StressError(f"listing line {n}: not an HV device with d g s b and its model: {raw!r}")
        kind = model.group(1)
        named = _NAME.match(tok[0])
        if named and named.group(2) != kind:
            raise StressError(f"listing line {n}: a {named.group(2)} with a {kind} model: {raw!r}")
        name = named.group(1) if named else tok[0]
        if name in seen:
            raise StressError(f"listing line {n}: {name} listed twice")
        seen.add(name)
        devices.append(Device(name, kind, *tok[1:5]))
    if not devices:
        raise StressError("the listing holds no sg13_hv device")
    return devices


@dataclass(frozen=True)
class Isolbox:
    name: str     # the isolbox instance, e.g. xdut.xring.xcore.xh1.xiso
    isosub: str   # its p-well
    nwell: str    # its isolation (NWell ring and nBuLay)
    bn: str       # the substrate


@dataclass(frozen=True)
class Forward:
    value: float      # V, the largest forward bias V(p) - V(n) over the run (negative: reverse throughout)
    time: float       # s, where it occurs
    device: str       # the MOS or isolbox instance
    junction: str     # one of MOS_JUNCTIONS or ISOLBOX_JUNCTIONS, named p side first


def isolboxes(listing):
    """Every isolbox instance in the text of ngspice's `listing e`, from its flattened diodes. A
    line that names xdpwdnw or xdnwpsub must be one of ISOLBOX_DIODES with two nodes and its
    model; a diode listed twice, diodes of one junction on different nodes, a junction missing,
    or the two junctions on different isolation nodes raise StressError. None at all is an
    empty list."""
    found = {}   # instance -> {sub: {(p, n)}}, in order of first appearance
    seen = set()
    for n, raw in enumerate(listing.splitlines(), start=1):
        ln = _LINENO.sub("", raw).strip()
        if not ln or ln[0] in ".*" or not _ISO.search(ln):
            continue
        tok = ln.lower().split()
        named = _ISO_NAME.match(tok[0])
        if named is None or len(tok) < 4:
            raise StressError(f"listing line {n}: not an isolbox diode with two nodes and its model: {raw!r}")
        inst, sub, diode = named.groups()
        model = re.match(rf"^{re.escape(inst)}\.{sub}:\w+$", tok[3])
        if model is None or diode not in ISOLBOX_DIODES[sub]:
            raise StressError(f"listing line {n}: not an isolbox diode with two nodes and its model: {raw!r}")
        if tok[0] in seen:
            raise StressError(f"listing line {n}: {tok[0]} listed twice")
        seen.add(tok[0])
        pn = (tok[1], tok[2]) if ISOLBOX_DIODES[sub][diode] else (tok[2], tok[1])
        found.setdefault(inst, {s: set() for s in ISOLBOX_DIODES})[sub].add(pn)
    boxes = []
    for inst, subs in found.items():
        for sub, pairs in subs.items():
            if len(pairs) != 1:
                raise StressError(f"isolbox {inst}: its {sub} diodes are on {len(pairs)} node pairs")
        (isosub, nw1), = subs["xdpwdnw"]
        (bn, nw2), = subs["xdnwpsub"]
        if nw1 != nw2:
            raise StressError(f"isolbox {inst}: isolation on {nw1} and on {nw2}")
        boxes.append(Isolbox(inst, isosub, nw1, bn))
    return boxes


def well_junctions(devices, boxes):
    """[(device, junction, p node, n node)]: the two junctions of each MOS, then of each
    isolbox. No MOS at all raises (an unread listing is never a zero bias)."""
    if not devices:
        raise StressError("no MOS to judge the wells of")
    out = []
    for dev in devices:
        for junction, p, n in MOS_JUNCTIONS[dev.kind]:
            out.append((dev.name, junction, getattr(dev, p), getattr(dev, n)))
    for box in boxes:
        for junction, p, n in ISOLBOX_JUNCTIONS:
            out.append((box.name, junction, getattr(box, p), getattr(box, n)))
    return out


def well_forward(devices, boxes, wave):
    """The worst forward bias of any well junction over the whole record: Forward. Signed, so a
    reverse-biased junction never counts as its magnitude; the first junction listed wins a
    tie. A node not in the waveforms raises."""
    if "time" not in wave:
        raise StressError("the waveforms have no time")
    t = wave["time"]
    best = None
    for device, junction, p, n in well_junctions(devices, boxes):
        x = node_voltage(wave, p) - node_voltage(wave, n)
        k = int(np.argmax(x))
        if best is None or x[k] > best.value:
            best = Forward(float(x[k]), float(t[k]), device, junction)
    return best


def read_raw(path):
    """{name: numpy array} from an ngspice binary rawfile of one real plot (a transient), names
    in lower case, 'time' first. Doubles are little-endian, as ngspice writes them on x86-64."""
    try:
        data = Path(path).read_bytes()
    except OSError as e:
        raise StressError(f"cannot read {path}: {e}") from e
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise StressError(f"{path}: no binary section (an ASCII rawfile is not read)")
    head = data[:mark].decode("ascii", errors="replace").splitlines()
    fields, names = {}, []
    for i, ln in enumerate(head):
        if ln.strip() == "Variables:":
            names = [v.split() for v in head[i + 1:]]
            break
        key, _, val = ln.partition(":")
        fields[key.strip().lower()] = val.strip()
    flags = fields.get("flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise StressError(f"{path}: flags {fields.get('flags')!r}, a real plot is needed")
    try:
        nvar, npts = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as e:
        raise StressError(f"{path}: no count of variables or points") from e
    if len(names) != nvar or any(len(v) < 2 or v[0] != str(k) for k, v in enumerate(names)):
        raise StressError(f"{path}: the variable list does not match its count {nvar}")
    if names[0][1].lower() != "time" or npts < 2:
        raise StressError(f"{path}: not a transient of at least two points")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise StressError(f"{path}: {len(body)} bytes of data, {8 * nvar * npts} expected")
    arr = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise StressError(f"{path}: a value that is not finite")
    if np.any(np.diff(arr[:, 0]) < 0):
        raise StressError(f"{path}: time runs backwards")
    return {v[1].lower(): arr[:, k].copy() for k, v in enumerate(names)}


def node_voltage(wave, node):
    """V(node) from the waveforms, 0 being ground; a node not saved raises."""
    if node == "0":
        return np.zeros_like(wave["time"])
    key = f"v({node})".lower()
    if key not in wave:
        raise StressError(f"node {node} is not in the waveforms")
    return wave[key]


def device_stress(devices, wave):
    """{device name: {pair: Peak}} for each of PAIRS, over the whole record."""
    if "time" not in wave:
        raise StressError("the waveforms have no time")
    t = wave["time"]
    out = {}
    for dev in devices:
        v = {term: node_voltage(wave, getattr(dev, term)) for term in "dgsb"}
        peaks = {}
        for pair, a, b in PAIRS:
            x = np.abs(v[a] - v[b])
            k = int(np.argmax(x))
            peaks[pair] = Peak(float(x[k]), float(t[k]), dev.name)
        out[dev.name] = peaks
    return out


def worst(per_device):
    """{pair: Peak} the worst of each pair over every device, and 'vbulk', the worst of the
    bulk pairs (BULK). The first device listed wins a tie."""
    if not per_device:
        raise StressError("no device to judge")
    out = {}
    for pair, _, _ in PAIRS:
        out[pair] = max((p[pair] for p in per_device.values()), key=lambda pk: pk.value)
    out["vbulk"] = max((out[pair] for pair in BULK), key=lambda pk: pk.value)
    return out


def most_stressed(per_device, n=10):
    """The n devices with the largest stress over all pairs, worst first: [(pair, Peak)]."""
    ranked = [max(p.items(), key=lambda kv: kv[1].value) for p in per_device.values()]
    return sorted(ranked, key=lambda kv: kv[1].value, reverse=True)[:n]
