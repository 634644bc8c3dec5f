"""Tests of the crossings record's reading of a run"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_crossings", ROOT / "tools" / "run_crossings.py")
run_crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_crossings)

MET = "row powerup_settle, met on the schematic: 78.5 us (at most 100) at slow_hot"
BIAS_MISSED = "row bias_typical, missed on the schematic: 7.52 uA (at least 4.75, at most 5.25) at fast_hot_low"
SETTLE_MISSED = "row powerup_settle, missed on the schematic: 104.2 us (at most 100) at slow_hot"


def test_exit_zero_is_met():
    assert run_crossings.result(0, [MET]) == "met"


def test_typical_row_alone_missed_is_met():
    assert run_crossings.result(1, [MET, BIAS_MISSED]) == "met, but for bias_typical, held at tt alone"


@pytest.mark.parametrize("lines", [[SETTLE_MISSED, BIAS_MISSED], [BIAS_MISSED, SETTLE_MISSED]])
def test_other_row_missed_is_a_failure_in_either_order(lines):
    assert run_crossings.result(1, lines) == "a failed run or an unmet row"


def test_error_with_typical_row_is_a_failure():
    lines = [BIAS_MISSED, "error: the command of bench powerup exited with 1"]
    assert run_crossings.result(1, lines) == "a failed run or an unmet row"


def test_row_not_measured_is_a_failure():
    lines = ["row powerup_settle, not measured: 1 of 1 runs gave no value", BIAS_MISSED]
    assert run_crossings.result(1, lines) == "a failed run or an unmet row"


def test_exit_one_without_rows_is_a_failure():
    assert run_crossings.result(1, ["powerup fast_hot_low: Traceback"]) == "a failed run or an unmet row"


def test_garbled_row_line_is_a_failure():
    assert run_crossings.result(1, [BIAS_MISSED, "row bias_typical missed"]) == "a failed run or an unmet row"


def test_unreadable_configuration():
    assert run_crossings.result(2, []) == "a configuration that cannot be read"
