# Flow bench figures tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

SLOW = (CASES / "flow_timing_slow.log").read_text()
FAST = (CASES / "flow_timing_fast.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def write_cases(folder, slow=SLOW, fast=FAST, drc=DRC, route=ROUTE):
    paths = []
    for name, text in (("slow.log", slow), ("fast.log", fast), ("drc.rpt", drc), ("route.log", route)):
        path = folder / name
        path.write_text(text)
        paths.append(path)
    return paths


# Known answer

def test_figures_of_the_case_reports():
    values = figures.from_files(CASES / "flow_timing_slow.log", CASES / "flow_timing_fast.log",
                                CASES / "flow_route_drc.rpt", CASES / "flow_route.log")
    assert values["drc_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["unrouted_nets"] == 1
    assert values["open_supply_pins"] == 0
    assert values["violations"] == 4
    assert values["setup_slack_ns"] == pytest.approx(4.4039)
    assert values["hold_slack_ns"] == pytest.approx(0.1003)
    assert values["setup_slack_fast_ns"] == pytest.approx(5.3483)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.2439)


def test_corner_report_reads_each_line():
    report = figures.corner_report(FAST, "fast")
    assert report == {"setup": 5.3483, "hold": 0.1003, "antenna": 1, "unrouted": 1, "open_supply": 0}


# Worse corner, both ways round

def test_worse_setup_at_fast_and_worse_hold_at_slow():
    slow = SLOW.replace("worst slack min 0.2439", "worst slack min 0.0420")
    fast = FAST.replace("worst slack max 5.3483", "worst slack max -0.2130")
    values = figures.figures(figures.corner_report(slow, "slow"), figures.corner_report(fast, "fast"), 0)
    assert values["setup_slack_ns"] == pytest.approx(-0.2130)
    assert values["hold_slack_ns"] == pytest.approx(0.0420)


def test_worse_setup_at_slow_and_worse_hold_at_fast():
    values = figures.figures(figures.corner_report(SLOW, "slow"), figures.corner_report(FAST, "fast"), 0)
    assert values["setup_slack_ns"] == pytest.approx(4.4039)
    assert values["hold_slack_ns"] == pytest.approx(0.1003)


def test_counts_take_the_larger_session_either_way():
    slow = SLOW.replace("Found 0 net violations", "Found 3 net violations")
    values = figures.figures(figures.corner_report(slow, "slow"), figures.corner_report(FAST, "fast"), 0)
    assert values["antenna_violations"] == 3
    assert values["unrouted_nets"] == 1
    assert values["violations"] == 4


def test_open_supply_pins_count_as_violations():
    fast = FAST.replace("shrike open supply pins 0", "shrike open supply pins 2")
    values = figures.figures(figures.corner_report(SLOW, "slow"), figures.corner_report(fast, "fast"), 1)
    assert values["open_supply_pins"] == 2
    assert values["violations"] == 1 + 1 + 1 + 2


# Reports that must fail

def test_swapped_corners_fail():
    with pytest.raises(figures.ReportError, match="not fast"):
        figures.corner_report(SLOW, "fast")


def test_wrong_liberty_fails():
    text = FAST.replace("sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    with pytest.raises(figures.ReportError, match="timed with"):
        figures.corner_report(text, "fast")


@pytest.mark.parametrize("line", ["worst slack max 4.4039", "worst slack min 0.2439",
                                  "[INFO ANT-0002] Found 0 net violations.", "shrike unrouted nets 0",
                                  "shrike open supply pins 0", "shrike corner slow liberty sg13g2_stdcell_slow_1p08V_125C.lib"])
def test_missing_line_fails(line):
    with pytest.raises(figures.ReportError):
        figures.corner_report(SLOW.replace(line + "\n", ""), "slow")


def test_garbled_slack_fails():
    with pytest.raises(figures.ReportError, match="not a number"):
        figures.corner_report(SLOW.replace("worst slack max 4.4039", "worst slack max INF"), "slow")


def test_repeated_slack_fails():
    with pytest.raises(figures.ReportError, match="found 2"):
        figures.corner_report(SLOW + "worst slack min 0.5000\n", "slow")


def test_session_error_fails():
    with pytest.raises(figures.ReportError, match="error"):
        figures.corner_report(SLOW + "[ERROR STA-0102] slow is not the name of a scene.\n", "slow")


def test_empty_report_fails():
    with pytest.raises(figures.ReportError):
        figures.corner_report("", "slow")


def test_missing_file_fails(tmp_path):
    slow, fast, drc, route = write_cases(tmp_path)
    fast.unlink()
    with pytest.raises(figures.ReportError, match="cannot read"):
        figures.from_files(slow, fast, drc, route)


# DRC report against the router's count

def test_clean_route_counts_zero():
    assert figures.drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_drc_entries_must_match_the_router():
    with pytest.raises(figures.ReportError, match="last count is 5"):
        figures.drc_count(DRC, ROUTE.replace("Number of violations = 2.", "Number of violations = 5."))


def test_empty_drc_report_after_a_dirty_route_fails():
    with pytest.raises(figures.ReportError, match="0 entries"):
        figures.drc_count("", ROUTE)


def test_garbled_drc_report_fails():
    with pytest.raises(figures.ReportError, match="no violation entries"):
        figures.drc_count("Error: detailed routing stopped\n", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_log_without_count_fails():
    with pytest.raises(figures.ReportError, match="no count"):
        figures.drc_count("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


# Command line and runner

def test_command_line_prints_figures(tmp_path):
    paths = write_cases(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *map(str, paths)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "violations = 4" in result.stdout.splitlines()
    assert "setup_slack_ns = 4.4039" in result.stdout.splitlines()
    assert "hold_slack_ns = 0.1003" in result.stdout.splitlines()


def test_command_line_fails_on_a_bad_report(tmp_path):
    paths = write_cases(tmp_path, slow="garbled\n")
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), *map(str, paths)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout


def test_runner_fails_without_the_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "FLOW_HOME" in result.stdout
    assert " = " not in result.stdout
