# ---------------------------------------------------------------------------
# figures.py: figures from ngspice logs, capacitors from netlists
# ---------------------------------------------------------------------------
import math
import re

from .measure import MeasureError

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# one number, then only .meas's own 'from= to= at= targ= trig=' notes
VALUE = re.compile(rf"^\s*({_NUM})((?:\s+\w+=\s*{_NUM})*)\s*$")


def read_figures(text, names):
    """The value of each name printed as 'name = number' (echo or .meas) in an ngspice log.
    A name missing, printed with anything but one finite number, or printed twice with two
    values is an error: never a stale or default figure."""
    out = {}
    for name in names:
        vals = set()
        for m in re.finditer(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.M | re.I):
            got = VALUE.match(m.group(1))
            if not got:
                raise MeasureError(f"garbled figure: {m.group(0).strip()!r}")
            v = float(got.group(1))
            if not math.isfinite(v):
                raise MeasureError(f"figure {name} is not finite")
            vals.add(v)
        if not vals:
            raise MeasureError(f"figure {name} is missing")
        if len(vals) > 1:
            raise MeasureError(f"figure {name} printed with {len(vals)} values")
        out[name] = vals.pop()
    return out


def spice_value(tok):
    """A SPICE number with its scale suffix (46.1f, 8p, 2.5meg, 1e-15)."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", tok.strip(), re.I)
    if not m:
        raise MeasureError(f"not a SPICE number: {tok!r}")
    return float(m.group(1)) * (SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


def _params(rest):
    out = {}
    for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", rest):
        out[k.lower()] = v
    return out


def subckt_body(text, name):
    """The lines of one .subckt, continuation lines joined; missing is an error."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    body, inside, ended = [], False, False
    for ln in lines:
        w = ln.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == name:
            if inside or ended:
                raise MeasureError(f"subcircuit {name} defined twice")
            inside = True
        elif inside and w and w[0].lower() == ".ends":
            inside, ended = False, True
        elif inside:
            body.append(ln)
    if not ended:
        raise MeasureError(f"subcircuit {name} is not in the netlist")
    return body


def node_caps(body, nodes, ground="GND"):
    """Sum of the kit cparasitic values from each node to ground in a subcircuit's lines:
    {node: F at cap_cpara = 1}. A cparasitic on a listed node without a readable c= is an error."""
    out = {n: 0.0 for n in nodes}
    for ln in body:
        w = ln.split()
        if len(w) >= 4 and w[0][0] in "xX" and w[3] == "cparasitic":
            a, b = w[1], w[2]
            hit = a if a in out and b == ground else (b if b in out and a == ground else None)
            if hit is None:
                continue
            c = _params(" ".join(w[4:])).get("c")
            if c is None:
                raise MeasureError(f"cparasitic without c=: {ln.strip()!r}")
            out[hit] += spice_value(c)
    return out


def mim_arrays(body, pairs):
    """cap_cmim instances between each (top, bottom) pair: {pair: [(w, l), ...]} in m."""
    out = {p: [] for p in pairs}
    for ln in body:
        w = ln.split()
        if len(w) >= 4 and w[0][0] in "xX" and w[3] == "cap_cmim":
            if (w[1], w[2]) in out:
                kv = _params(" ".join(w[4:]))
                if "w" not in kv or "l" not in kv:
                    raise MeasureError(f"cap_cmim without w and l: {ln.strip()!r}")
                out[(w[1], w[2])].append((spice_value(kv["w"]), spice_value(kv["l"])))
    return out
