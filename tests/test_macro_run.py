"""Tests of the macro benches' measurement step"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from macro_run import Runner  # noqa: E402


def test_measure_passes_the_figures_through(capsys):
    Runner("bench").measure("tempco", ROOT / "tests" / "cases" / "measure" / "tempco_divider.data")
    assert "tempco_ppm = " in capsys.readouterr().out


def test_measure_fails_with_the_measurement_error(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        Runner("bench").measure("tempco", tmp_path / "absent.data")
    assert caught.value.code == 1
    error = capsys.readouterr().err
    assert error.startswith("bench: error: ")
    assert "absent.data" in error
