# ---------------------------------------------------------------------------
# test_logic.py: the controller benches' parser and runner
# ---------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pmeas.simlog import SimLogError, parse, total   # noqa: E402

spec = importlib.util.spec_from_file_location("logic_runner", ROOT / "benches/logic.py")
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

CLEAN = """ctrl_tb: design rtl, simulator Icarus
ctrl_tb: wakes = 22
ctrl_tb: edges = 1794
ctrl_tb: checks = 3875
ctrl_tb: checks_min = 3676
ctrl_tb: glitches = 0
ctrl_tb: failures = 0
ctrl_tb: end
benches/ctrl_tb.sv:339: $finish called at 163792977 (1ps)
"""

FAILING = """ctrl_tb: design netlist, simulator Icarus
ctrl_tb: mismatch at 1293.677 ns (after rising edge, refresh, edge 12): pins 011111111101000, model 011111111111000: en_r_n[1]
ctrl_tb: checks = 3875
ctrl_tb: checks_min = 3676
ctrl_tb: failures = 17
ctrl_tb: end
"""


def bench(text):
    return parse(text, "ctrl_tb", "failures")


# ---- parse ----
def test_clean_run():
    assert bench(CLEAN) == {"failures": 0, "checks": 3875, "checks_min": 3676}


def test_failures_counted():
    assert bench(FAILING)["failures"] == 17


def test_reset_figure():
    text = ("ctrl_reset_tb: checks = 2880\nctrl_reset_tb: checks_min = 2880\n"
            "ctrl_reset_tb: unknown_outputs = 6\nctrl_reset_tb: end\n")
    assert parse(text, "ctrl_reset_tb", "unknown_outputs")["unknown_outputs"] == 6


def test_other_bench_lines_ignored():
    # a reset run's lines are not the bench's
    text = CLEAN.replace("ctrl_tb:", "ctrl_reset_tb:")
    with pytest.raises(SimLogError):
        bench(text)


@pytest.mark.parametrize("bad", ["failures = x", "failures = 1.5", "failures = -2",
                                 "failures = ", "failures = 3 4"])
def test_garbled_value(bad):
    with pytest.raises(SimLogError, match="garbled"):
        bench(CLEAN.replace("failures = 0", bad))


@pytest.mark.parametrize("name", ["failures", "checks", "checks_min"])
def test_missing_line(name):
    text = "\n".join(ln for ln in CLEAN.splitlines() if not ln.startswith(f"ctrl_tb: {name} ="))
    with pytest.raises(SimLogError, match="no line"):
        bench(text)


def test_no_end_line():
    with pytest.raises(SimLogError, match="end"):
        bench(CLEAN.replace("ctrl_tb: end\n", ""))


def test_cut_off_run():
    with pytest.raises(SimLogError):
        bench(CLEAN[:CLEAN.index("ctrl_tb: failures")])


def test_repeated_figure():
    with pytest.raises(SimLogError, match="twice"):
        bench(CLEAN.replace("ctrl_tb: end", "ctrl_tb: failures = 0\nctrl_tb: end"))


def test_figure_after_end():
    with pytest.raises(SimLogError):
        bench(CLEAN.replace("ctrl_tb: glitches = 0\nctrl_tb: failures = 0\nctrl_tb: end",
                            "ctrl_tb: glitches = 0\nctrl_tb: end\nctrl_tb: failures = 0"))


def test_fewer_checks_than_planned():
    with pytest.raises(SimLogError, match="planned"):
        bench(CLEAN.replace("checks = 3875", "checks = 3675"))


def test_no_checks_planned():
    with pytest.raises(SimLogError, match="planned"):
        bench(CLEAN.replace("checks = 3875", "checks = 0").replace("checks_min = 3676",
                                                                  "checks_min = 0"))


@pytest.mark.parametrize("line", ["FATAL: benches/ctrl_tb.sv:350: ctrl_tb: watchdog",
                                  "ERROR: benches/ctrl_tb.sv:12: out of memory",
                                  "Segmentation fault (core dumped)"])
def test_simulator_complaint(line):
    with pytest.raises(SimLogError, match="reported"):
        bench(CLEAN + line + "\n")


# ---- total over the views ----
@pytest.mark.parametrize("a, b", [(0, 3), (3, 0)])
def test_total_sums_views(a, b):
    runs = {"rtl": {"failures": a, "checks": 10, "checks_min": 9},
            "netlist": {"failures": b, "checks": 12, "checks_min": 9}}
    t = total(runs, "failures")
    assert t["failures"] == 3 and t["checks"] == 22
    assert (t["failures_rtl"], t["failures_netlist"]) == (a, b)


def test_total_of_nothing():
    with pytest.raises(SimLogError):
        total({}, "failures")


# ---- runner ----
def test_run_nonzero_exit(tmp_path):
    with pytest.raises(runner.RunError, match="exited 3"):
        runner.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "a.log", 30)


def test_run_time_out(tmp_path):
    with pytest.raises(runner.RunError, match="ran past"):
        runner.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path / "a.log", 0.5)


def test_run_missing_tool(tmp_path):
    with pytest.raises(runner.RunError, match="did not start"):
        runner.run(["nokit-iverilog"], tmp_path / "a.log", 30)


def test_run_output_kept(tmp_path):
    out = runner.run([sys.executable, "-c", "print('ctrl_tb: end')"], tmp_path / "a.log", 30)
    assert out == "ctrl_tb: end\n" and (tmp_path / "a.log").read_text() == out


def test_no_run_folder_no_figure():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "bench"], env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and r.stdout == ""


def test_missing_cell_models_no_figure(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PDK_ROOT=str(tmp_path / "nokit"))
    r = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "reset"], env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and r.stdout == ""
