"""Tests of the trim bench's choice of the smaller span, run in ngspice"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIRST = "* take the smaller span from mid code\n"
LAST = 'echo "range_mv = $&range_mv"\n'


def pick_lines():
    deck = (ROOT / "benches" / "trim.sp").read_text()
    assert deck.count(FIRST) == 1 and deck.count(LAST) == 1, "the trim bench's span pick has moved"
    return deck[deck.index(FIRST):deck.index(LAST) + len(LAST)]


def run_pick(tmp_path, nulls):
    """Run the bench's own pick lines on given nulls (mV) and return its figures."""
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    settings = "".join(f'set vin_{code} = "{value}"\n' for code, value in nulls.items())
    deck = tmp_path / "pick.sp"
    deck.write_text(f"trim span pick\nr1 a 0 1\nv1 a 0 1\n.control\n{settings}{pick_lines()}quit 0\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    figures = dict(re.findall(r"(?m)^(\w+_mv) = (\S+)$", done.stdout))
    return done, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("nulls, expected", [
    ({0: -21.5, 32: 0.3, 63: 22.9}, 21.8),
    ({0: 22.9, 32: 0.3, 63: -21.5}, 21.8),
    ({0: -25.0, 32: -1.0, 63: 17.0}, 18.0),
    ({0: 17.0, 32: -1.0, 63: -25.0}, 18.0),
])
def test_smaller_span_in_either_order(tmp_path, nulls, expected):
    done, figures = run_pick(tmp_path, nulls)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["range_mv"] == pytest.approx(expected, abs=1e-6)
    assert min(figures["span_low_mv"], figures["span_high_mv"]) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("missing", [0, 32, 63])
def test_missing_null_fails(tmp_path, missing):
    nulls = {code: value for code, value in {0: -21.5, 32: 0.3, 63: 22.9}.items() if code != missing}
    done, figures = run_pick(tmp_path, nulls)
    assert done.returncode == 1
    assert "range_mv" not in figures
    assert f"error: no null at code {missing}" in done.stdout
