# ---------------------------------------------------------------------------
# test_datasheet_table.py: the datasheet table's worst and status
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/datasheet_table.py"

CONFIG = '''
[[spec]]
name = "gain"
figure = "b.gain"
min = 2
about = "a |x| gain"

[[spec]]
name = "power"
figure = "b.p"
max = 10
unit = "uW"

[[spec]]
name = "agree"
figure = "model.err"
max = 2
unit = "%"
'''


def table(tmp_path, values, pending=""):
    cfg = tmp_path / "demo.toml"
    cfg.write_text(CONFIG)
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\n" + values)
    pend = tmp_path / "pending"
    pend.write_text(pending)
    r = subprocess.run([sys.executable, str(SCRIPT), str(cfg), str(csv), str(pend)],
                       capture_output=True, text=True)
    return r


def line(out, row):
    (hit,) = [ln for ln in out.splitlines() if ln.startswith(f"| {row} |")]
    return [c.strip() for c in hit.split(" | ")]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_min_and_max_rows_in_both_orders(tmp_path, order):
    gains = ["gain,tt,3.5,,configured\n", "gain,ss,2.5,,configured\n"]
    powers = ["power,tt,4,uW,configured\n", "power,ff,8,uW,configured\n"]
    if order:
        gains.reverse()
        powers.reverse()
    r = table(tmp_path, "".join(gains + powers))
    assert r.returncode == 0, r.stderr
    g, p = line(r.stdout, "gain"), line(r.stdout, "power")
    assert g[3:6] == ["2.5", "ss", "2.5-3.5"] and g[-1].startswith("met")
    assert p[3:6] == ["8", "ff", "4-8"]
    assert "a \\|x\\| gain" in r.stdout


def test_missed_and_pending(tmp_path):
    r = table(tmp_path, "gain,tt,1.5,,configured\npower,tt,12,uW,configured\n")
    assert line(r.stdout, "gain")[-1].startswith("missed")
    r = table(tmp_path, "gain,tt,3,,configured\n", pending="demo:spec:power  not built\n")
    assert line(r.stdout, "power")[-1].startswith("pending")


def test_garbled_value_fails(tmp_path):
    r = table(tmp_path, "gain,tt,abc,,configured\n")
    assert r.returncode != 0 and "no number" in r.stderr


def test_source_follows_each_figures_netlist(tmp_path):
    r = table(tmp_path, "gain,tt,3,,schematic\npower,tt,4,uW,extracted\npower,ff,9,uW,schematic\n"
                        "agree,ss,0.5,%,schematic\n")
    assert r.returncode == 0, r.stderr
    assert line(r.stdout, "gain")[6] == "schematic"
    assert line(r.stdout, "power")[6] == "schematic"          # the worst (ff) is on the schematic
    assert line(r.stdout, "agree")[6] == "model against the schematic"
    r = table(tmp_path, "gain,tt,3,,schematic\npower,tt,9,uW,extracted\npower,ff,4,uW,schematic\n")
    assert line(r.stdout, "power")[6] == "extracted layout"


def test_unknown_netlist_fails(tmp_path):
    r = table(tmp_path, "gain,tt,3,,guessed\n")
    assert r.returncode != 0 and "unknown netlist" in r.stderr
