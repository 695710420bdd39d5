# ---------------------------------------------------------------------------
# simlog.py: figures from the controller benches' simulator output
# ---------------------------------------------------------------------------
import re


class SimLogError(ValueError):
    pass


# the simulator's own complaints
BAD = re.compile(r"^\s*(FATAL|ERROR|Error|error)\b|\bwatchdog\b|Segmentation fault|Aborted")


def parse(text, tag, figure):
    """{figure, checks, checks_min} from the lines 'TAG: NAME = N' of one run, which must end in
    'TAG: end'. A missing, repeated or non-integer value, no end line, a complaint of the
    simulator or fewer checks than planned raises SimLogError."""
    want = (figure, "checks", "checks_min")
    vals = {}
    ended = False
    for ln in text.splitlines():
        if BAD.search(ln):
            raise SimLogError(f"{tag}: the simulator reported: {ln.strip()}")
        if not ln.startswith(tag + ":"):
            continue
        body = ln[len(tag) + 1:].strip()
        if body == "end":
            if ended:
                raise SimLogError(f"{tag}: two end lines")
            ended = True
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(.*)", body)
        if not m or m.group(1) not in want:
            continue
        if ended:
            raise SimLogError(f"{tag}: {m.group(1)} after the end line")
        if not re.fullmatch(r"\d+", m.group(2).strip()):
            raise SimLogError(f"{tag}: garbled value: {ln.strip()}")
        if m.group(1) in vals:
            raise SimLogError(f"{tag}: {m.group(1)} printed twice")
        vals[m.group(1)] = int(m.group(2))
    missing = [k for k in want if k not in vals]
    if missing:
        raise SimLogError(f"{tag}: no line for {', '.join(missing)}")
    if not ended:
        raise SimLogError(f"{tag}: no end line (the run stopped early)")
    if vals["checks_min"] <= 0 or vals["checks"] < vals["checks_min"]:
        raise SimLogError(f"{tag}: {vals['checks']} checks, {vals['checks_min']} planned")
    return vals


def total(runs, figure):
    """The figure and checks summed over the runs {view: parse(...)}, with each view's figure."""
    if not runs:
        raise SimLogError("no run")
    out = {figure: sum(r[figure] for r in runs.values()),
           "checks": sum(r["checks"] for r in runs.values())}
    for view, r in runs.items():
        out[f"{figure}_{view}"] = r[figure]
    return out
