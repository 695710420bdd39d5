# ---------------------------------------------------------------------------
# logic.py: the controller's Icarus benches, on its RTL and netlist
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pmeas.simlog import SimLogError, parse, total   # noqa: E402

# mode: (bench top, source, figure)
BENCHES = {
    "bench": ("ctrl_tb", "benches/ctrl_tb.sv", "failures"),
    "reset": ("ctrl_reset_tb", "benches/ctrl_reset_tb.sv", "unknown_outputs"),
}
RTL = "rtl/pitsplit_ctrl.sv"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = ("verilog/sg13g2_stdcell.v", "verilog/sg13g2_udp.v")

# backstops in seconds; the benches end on their own watchdogs in simulated time
T_SYNTH, T_COMPILE, T_SIM = 300, 120, 300


class RunError(RuntimeError):
    pass


def run(cmd, log, limit, cwd=ROOT, env=None):
    """Runs cmd with its output in log; returns that output. A non-zero exit, a crash or a
    time-out raises RunError."""
    try:
        r = subprocess.run(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise RunError(f"{cmd[0]} ran past {limit} s (log: {log})")
    except OSError as e:
        raise RunError(f"{cmd[0]} did not start: {e}")
    Path(log).write_text(r.stdout)
    if r.returncode != 0:
        raise RunError(f"{cmd[0]} exited {r.returncode} (log: {log})")
    return r.stdout


def synthesise(sdir, stdcell):
    """The netlist of the RTL as it stands, by the Makefile's script (scripts/synth_ctrl.tcl)."""
    out = sdir / "syn"
    out.mkdir(exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", LIB=str(stdcell / LIBERTY), OUT=str(out))
    run(["yosys", "-q", "-l", str(out / "yosys.log"), "-c", "scripts/synth_ctrl.tcl"],
        out / "yosys.out", T_SYNTH, env=env)
    net = out / "pitsplit_ctrl_syn.v"
    if not net.is_file():
        raise RunError(f"yosys wrote no {net}")
    return net


def simulate(sdir, mode, view, sources):
    top, tb, figure = BENCHES[mode]
    vvp = sdir / f"{top}_{view}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(vvp), str(ROOT / tb)] + [str(s) for s in sources],
        sdir / f"{top}_{view}.compile.log", T_COMPILE)
    text = run(["vvp", "-n", str(vvp), f"+design={view}"], sdir / f"{top}_{view}.log", T_SIM)
    return parse(text, top, figure)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit("usage: python3 benches/logic.py bench|reset")
    mode = argv[1]
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic.py: SIGNOFF_DIR is not set: run through signoff (or make logic)")
    sdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    sdir.mkdir(parents=True, exist_ok=True)
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL
    models = [stdcell / m for m in CELL_MODELS]
    try:
        for m in models:
            if not m.is_file():
                raise RunError(f"the kit's cell model {m} is missing")
        net = synthesise(sdir, stdcell)
        runs = {"rtl": simulate(sdir, mode, "rtl", [ROOT / RTL]),
                "netlist": simulate(sdir, mode, "netlist", [net] + models)}
    except (RunError, SimLogError) as e:
        sys.exit(f"logic.py: {e}")
    for view, r in runs.items():
        print(f"logic.py: {view} in Icarus: {r}", file=sys.stderr)
    for name, value in total(runs, BENCHES[mode][2]).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
