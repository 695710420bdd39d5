# ---------------------------------------------------------------------------
# test_flow.py: the flow script's readers on synthetic reports
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
from run import (FlowError, KIT_CELLS, constraints_clean, corner_slack,   # noqa: E402
                 kit_cells, parasitics_clean, route_violations, worst)

# router's DRC report and log, as the router writes them
VIOLATION = ("violation type: Metal Spacing\n"
             "\tsrcs: net:net4 net:net16\n"
             "\tbbox = (105.0200, 77.8450) - (105.2200, 78.0200) on Layer Metal2\n")
SHORT = ("violation type: Short\n"
         "\tsrcs: net:clk net:_12_\n"
         "\tbbox = (40.1000, 20.0000) - (40.3000, 20.2000) on Layer Metal3\n")


def router_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {n}.\n" for n in counts)


def sta(setup="7.9961", hold="0.1274"):
    return ("size cells 72 die 136.0 139.0 core 100.32 102.06\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


# ---- route violations

def test_clean_route_is_zero():
    assert route_violations("", router_log(3, 0)) == 0


def test_violations_counted():
    assert route_violations(VIOLATION + SHORT, router_log(5, 2)) == 2
    assert route_violations(VIOLATION, router_log(1)) == 1


def test_report_and_log_must_agree():
    with pytest.raises(FlowError):
        route_violations("", router_log(2))
    with pytest.raises(FlowError):
        route_violations(VIOLATION + SHORT, router_log(1))


def test_missing_report_or_log_fails():
    with pytest.raises(FlowError):
        route_violations(None, router_log(0))
    with pytest.raises(FlowError):
        route_violations("", None)
    with pytest.raises(FlowError):
        route_violations("", "[INFO DRT-0180] Post processing.\n")


def test_garbled_report_fails():
    with pytest.raises(FlowError):
        route_violations("Segmentation fault\n", router_log(0))
    with pytest.raises(FlowError):
        route_violations(VIOLATION.rsplit("\tbbox", 1)[0], router_log(1))


# ---- slack at one corner

def test_slack_read():
    assert corner_slack(sta()) == (7.9961, 0.1274)


def test_negative_slack_kept_with_its_sign():
    assert corner_slack(sta("-0.25", "-1.5e-2")) == (-0.25, -0.015)


def test_setup_and_hold_not_swapped():
    s, h = corner_slack("worst slack min 0.3\nworst slack max 8.0\n")
    assert (s, h) == (8.0, 0.3)


def test_missing_or_garbled_slack_fails():
    for text in ("", "worst slack max 8.0\n", sta(setup="INF"), sta(hold="nan"),
                 sta(hold="0.1x"), sta() + "worst slack max 9.0\n"):
        with pytest.raises(FlowError):
            corner_slack(text)


# ---- worst of slow and fast

def test_worst_over_corners_both_orders():
    assert worst({"slow": (7.99, 0.37), "fast": (9.04, 0.13)}) == (7.99, 0.13)
    assert worst({"slow": (9.04, 0.13), "fast": (7.99, 0.37)}) == (7.99, 0.13)
    assert worst({"fast": (-0.2, 0.5), "slow": (3.0, -0.1)}) == (-0.2, -0.1)


def test_a_missing_corner_fails():
    with pytest.raises(FlowError):
        worst({"slow": (7.99, 0.37)})


# ---- constraints

def test_check_setup_must_be_empty():
    constraints_clean("")
    with pytest.raises(FlowError):
        constraints_clean("Warning: There are 15 unconstrained endpoints.\n  ready\n")
    with pytest.raises(FlowError):
        constraints_clean(None)


# ---- parasitics

ANNOTATION = ("Found 2 unannotated drivers.\n clkload0/Y\n clkload1/Y\n"
              "Found 0 partially unannotated drivers.\n")
UNLOADED = "unannotated clkload0/Y loads 0\nunannotated clkload1/Y loads 0\n"


def test_unloaded_drivers_may_lack_parasitics():
    parasitics_clean(ANNOTATION, UNLOADED)
    parasitics_clean("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n", "")


def test_a_loaded_driver_without_parasitics_fails():
    with pytest.raises(FlowError):
        parasitics_clean(ANNOTATION, UNLOADED.replace("clkload1/Y loads 0", "clkload1/Y loads 3"))
    with pytest.raises(FlowError):
        parasitics_clean(ANNOTATION, UNLOADED.replace("loads 0\nunannotated clkload1/Y", "x"))
    with pytest.raises(FlowError):
        parasitics_clean(ANNOTATION.replace("Found 0 partially", "Found 1 partially"), UNLOADED)


def test_missing_or_garbled_annotation_fails():
    with pytest.raises(FlowError):
        parasitics_clean(None, UNLOADED)
    with pytest.raises(FlowError):
        parasitics_clean("Found two unannotated drivers.\n", UNLOADED)
    with pytest.raises(FlowError):
        parasitics_clean(ANNOTATION, UNLOADED.replace("loads 0", "loads unknown", 1))


# ---- kit cells of the RTL

def escaped(name):
    return name.replace("[", "\\[").replace("]", "\\]")     # as odb names it


def placement(**change):
    cells = {n: f"sg13g2_{f}_1" for n, f in KIT_CELLS.items()}
    cells.update(change)
    return "".join(f"kit_cell {escaped(n)} {m}\n" for n, m in cells.items() if m)


def test_kit_cells_as_drawn():
    assert kit_cells(placement())["u_cg"] == "sg13g2_lgcp_1"
    assert kit_cells(placement(**{"g_out2[0].u_l": "sg13g2_nand2_2"}))["g_out2[0].u_l"] \
        == "sg13g2_nand2_2"


def test_kit_cell_lost_or_changed_fails():
    with pytest.raises(FlowError):
        kit_cells(placement(u_cg=None))
    with pytest.raises(FlowError):
        kit_cells(placement(**{"g_out3[0].g_r.u_r": "sg13g2_nand2_1"}))
    with pytest.raises(FlowError):
        kit_cells(placement() + "kit_cell u_cg sg13g2_lgcp_1\n")
