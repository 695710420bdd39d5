# ---------------------------------------------------------------------------
# run.py: pitsplit_ctrl through the stock OpenROAD flow, and its figures
# ---------------------------------------------------------------------------
# python3 flow/run.py, from the project's root: works in $SIGNOFF_DIR/orfs under signoff,
# build/flow otherwise. Prints route_violations, setup_slack_ns and hold_slack_ns; any
# failure exits non-zero with no figure.

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORES = 3                                   # the flow's share of the machine
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {                                 # logic supply 1.2 V +-5 %, bracketed
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
KIT_CELLS = {                               # the RTL's kit cells: name -> function
    "u_cg": "lgcp",
    "g_out3[0].u_g": "o21ai", "g_out3[1].u_g": "o21ai", "g_out3[2].u_g": "o21ai",
    "g_out3[0].g_r.u_r": "nand2b", "g_out3[2].g_r.u_r": "nand2b",
    "g_out3[1].g_r2.u_r": "nand2", "g_out3[1].g_r2.u_r2a": "nand2",
    "g_out3[0].u_h": "nand2", "g_out3[1].u_h": "nand2", "g_out3[2].u_h": "nand2",
    "g_out2[0].u_in": "nand2", "g_out2[1].u_in": "nand2",
    "g_out2[0].u_l": "nand2", "g_out2[1].u_l": "nand2",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ---- parsers

def route_violations(report, log):
    """Violations in the router's DRC report, checked against its log's last count."""
    if report is None:
        raise FlowError("the router's DRC report is missing")
    if log is None:
        raise FlowError("the router's log is missing")
    count, open_entry = 0, False
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_entry:
                raise FlowError("DRC report: a violation with no bbox")
            count, open_entry = count + 1, True
        elif line[0] in " \t" and count:
            if line.strip().startswith("bbox"):
                open_entry = False
        else:
            raise FlowError(f"DRC report: unread line {line.strip()!r}")
    if open_entry:
        raise FlowError("DRC report: a violation with no bbox")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("router log: no final violation count (DRT-0199)")
    if int(counts[-1]) != count:
        raise FlowError(f"DRC report lists {count} violations, router log {counts[-1]}")
    return count


def corner_slack(text):
    """Worst setup and hold slack (ns) from one slack.tcl session."""
    found = {}
    for kind in ("max", "min"):
        hits = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(hits) != 1:
            raise FlowError(f"slack.tcl: {len(hits)} lines 'worst slack {kind}', 1 expected")
        if not re.fullmatch(NUMBER, hits[0]) or not math.isfinite(float(hits[0])):
            raise FlowError(f"slack.tcl: worst slack {kind} reads {hits[0]!r}")
        found[kind] = float(hits[0])
    return found["max"], found["min"]


def constraints_clean(report):
    """check_setup's report: present and empty (no unconstrained endpoint, no loop)."""
    if report is None:
        raise FlowError("check_setup left no report")
    if report.strip():
        raise FlowError("check_setup: " + " / ".join(report.strip().splitlines()[:6]))


def parasitics_clean(report, text):
    """Every driver with a load annotated from the SPEF: the annotation report and slack.tcl's
    loads of each unannotated driver."""
    if report is None:
        raise FlowError("no parasitic annotation report")
    found = {}
    for kind in ("unannotated", "partially unannotated"):
        hits = re.findall(rf"^Found (\d+) {kind} drivers\.$", report, re.M)
        if len(hits) != 1:
            raise FlowError(f"annotation report: no single count of {kind} drivers")
        found[kind] = int(hits[0])
    if found["partially unannotated"]:
        raise FlowError(f"{found['partially unannotated']} drivers partly annotated")
    loads = re.findall(r"^unannotated (\S+) loads (\S+)\s*$", text, re.M)
    if len(loads) != found["unannotated"]:
        raise FlowError(f"{len(loads)} unannotated drivers traced, "
                        f"{found['unannotated']} reported")
    loaded = [name for name, n in loads if n != "0"]
    if loaded:
        raise FlowError(f"drivers with loads and no parasitics: {loaded[:6]}")


def worst(per_corner):
    """Worst setup and hold over the corners: {corner: (setup, hold)}."""
    if set(per_corner) != set(CORNERS):
        raise FlowError(f"corners {sorted(per_corner)}, expected {sorted(CORNERS)}")
    return (min(s for s, _ in per_corner.values()),
            min(h for _, h in per_corner.values()))


def kit_cells(text):
    """The RTL's kit cells as placed: each present once, its function kept."""
    placed = {}
    for name, master in re.findall(r"^kit_cell (\S+) (\S+)\s*$", text, re.M):
        name = name.replace("\\", "")
        if name in placed:
            raise FlowError(f"kit cell {name} listed twice")
        placed[name] = master
    if set(placed) != set(KIT_CELLS):
        missing = sorted(set(KIT_CELLS) - set(placed))
        extra = sorted(set(placed) - set(KIT_CELLS))
        raise FlowError(f"kit cells missing {missing}, unexpected {extra}")
    for name, function in KIT_CELLS.items():
        if not re.fullmatch(rf"sg13g2_{function}_\d+", placed[name]):
            raise FlowError(f"kit cell {name} became {placed[name]} (a {function} drawn)")
    return placed


# ---- the flow

def read(path):
    return path.read_text() if path.is_file() else None


def run(cmd, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if done.returncode:
        tail = Path(log).read_text().splitlines()[-25:]
        raise FlowError("\n".join(tail + [f"{cmd[0]} exited {done.returncode} (log: {log})"]))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    libs = {c: Path(pdk or "", STDCELL, f) for c, f in CORNERS.items()}
    for lib in libs.values():
        if not lib.is_file():
            raise FlowError(f"no Liberty {lib}")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} not found")

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / ("orfs" if os.environ.get("SIGNOFF_DIR") else "flow")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # synthesis to the final report (extraction); `make lvs` is left out: it fails as installed
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"], work / "flow.log")

    sub = Path("ihp-sg13g2", "pitsplit_ctrl", "base")
    results, reports, logs = (work / d / sub for d in ("results", "reports", "logs"))
    violations = route_violations(read(reports / "5_route_drc.rpt"),
                                  read(logs / "5_2_route.log"))
    for f in ("6_final.odb", "6_final.spef"):
        if not (results / f).is_file():
            raise FlowError(f"the flow left no {f}")

    per_corner, text = {}, ""
    for corner, lib in libs.items():
        env = dict(os.environ, LIB=str(lib), ODB=str(results / "6_final.odb"),
                   SPEF=str(results / "6_final.spef"), SDC=str(FLOW / "pitsplit_ctrl.sdc"),
                   OUT=str(work / f"sta_{corner}"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "slack.tcl")], log, env)
        text = log.read_text()
        constraints_clean(read(work / f"sta_{corner}.check.rpt"))
        parasitics_clean(read(work / f"sta_{corner}.annotation.rpt"), text)
        per_corner[corner] = corner_slack(text)
    placed = kit_cells(text)
    setup, hold = worst(per_corner)

    size = re.search(r"^size (cells \d+ die \S+ \S+ core \S+ \S+)$", text, re.M)
    if size:
        print(f"note: {size.group(1)} (um)")
    resized = sorted(n for n, m in placed.items() if not m.endswith("_1"))
    print(f"note: kit cells of the RTL all placed as drawn; resized: {resized or 'none'}")
    for corner, (s, h) in per_corner.items():
        print(f"setup_slack_{corner}_ns = {s:.4f}")
        print(f"hold_slack_{corner}_ns = {h:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
