"""Tests of the flow bench's report readers and its failures"""

import os
import pathlib
import subprocess
import sys

import pytest

from flow import report
from flow.report import ReportError

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "flow"
CORNERS = ("slow", "fast")


def timing(name):
    return report.read(CASES / name)


# Read per-corner slacks and take the worst

def test_known_timing_log():
    slacks = report.corner_slacks(timing("timing_known.log"), CORNERS)
    assert slacks == {"slow": {"setup": 796.688, "hold": 0.3646}, "fast": {"setup": 798.7824, "hold": 0.1407}}
    assert report.worst_slack(slacks, "setup") == (pytest.approx(796.688, abs=1e-6), "slow")
    assert report.worst_slack(slacks, "hold") == (pytest.approx(0.1407, abs=1e-6), "fast")
    assert report.antenna_violations(timing("timing_known.log")) == 0


def test_worst_picked_in_the_other_order():
    slacks = report.corner_slacks(timing("timing_swapped.log"), CORNERS)
    assert report.worst_slack(slacks, "setup") == (pytest.approx(3.25, abs=1e-6), "fast")
    assert report.worst_slack(slacks, "hold") == (pytest.approx(-0.042, abs=1e-6), "slow")
    assert report.antenna_violations(timing("timing_swapped.log")) == 2


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.log", "line 4 has no number"),
    ("timing_no_path.log", "so no path was timed there"),
    ("timing_one_corner.log", "no setup slack for corner fast"),
])
def test_bad_timing_log_fails(name, message):
    with pytest.raises(ReportError, match=message):
        report.corner_slacks(timing(name), CORNERS)


def test_unknown_corner_fails():
    with pytest.raises(ReportError, match="names corner slow, not one of typical"):
        report.corner_slacks(timing("timing_known.log"), ("typical",))


def test_missing_antenna_count_fails():
    with pytest.raises(ReportError, match="0 antenna net counts"):
        report.antenna_violations(timing("timing_no_antenna.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing report"):
        report.read(tmp_path / "final_timing.log")


# Count the router's violations against its log

def test_routed_violations_counted():
    assert report.routed_violations(timing("drc_three.rpt"), timing("route_three.log")) == 3
    assert report.routed_violations(timing("drc_empty.rpt"), timing("route_zero.log")) == 0


@pytest.mark.parametrize("drc, log, message", [
    ("drc_empty.rpt", "route_three.log", "lists 0 violations but the router's log ends at 3"),
    ("drc_three.rpt", "route_zero.log", "lists 3 violations but the router's log ends at 0"),
    ("drc_cut.rpt", "route_three.log", "ends inside a violation"),
    ("drc_empty.rpt", "route_unfinished.log", "does not show detailed routing complete"),
    ("drc_empty.rpt", "timing_known.log", "has no violation count"),
    ("timing_swapped.log", "route_zero.log", "line 1 is not part of a violation"),
])
def test_bad_routing_reports_fail(drc, log, message):
    with pytest.raises(ReportError, match=message):
        report.routed_violations(timing(drc), timing(log))


# Fail the bench on a flow that stops or leaves no reports

@pytest.mark.parametrize("flow, message", [
    ("failing_flow", "the flow stopped with status 2"),
    ("partial_flow", "missing report"),
    ("nokit", "no ORFS Makefile"),
])
def test_bench_fails_without_figures(tmp_path, flow, message):
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    environment = dict(os.environ, FLOW_HOME=str(CASES / flow), PDK_ROOT=str(tmp_path / "pdk"),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    completed = subprocess.run([sys.executable, str(REPOSITORY / "flow" / "run.py")], cwd=REPOSITORY,
                               env=environment, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 1
    assert message in completed.stderr
    assert " = " not in completed.stdout


# Read the typical power

def test_typical_power_read():
    total, leakage = report.typical_power("slack fast hold 0.1\npower typical 2.500000e-06 4.000000e-09\n")
    assert total == pytest.approx(2.5e-6, rel=1e-9)
    assert leakage == pytest.approx(4e-9, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("slack fast hold 0.1\n", "0 power lines"),
    ("power typical 2e-06 4e-09\npower typical 3e-06 4e-09\n", "2 power lines"),
    ("power typical 2e-06\n", "not one readable"),
    ("power typical 2e-06 abc\n", "no numbers"),
    ("power typical nan 4e-09\n", "total power of nan"),
    ("power typical 4e-09 2e-06\n", "total power of 4e-09"),
])
def test_bad_power_line_fails(text, message):
    with pytest.raises(ReportError, match=message):
        report.typical_power(text)
