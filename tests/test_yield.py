"""Tests of the yield record's judgement of a part"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("yield_200", ROOT / "tools" / "yield_200.py")
yield_200 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(yield_200)

TEMPS = np.arange(-40.0, 126.0, 5.0)


def part(low, high):
    """Return a VREF that bows from low at the ends to high in the middle."""
    shape = 1 - ((TEMPS - 42.5) / 82.5) ** 2
    return low + (high - low) * shape


def test_window_is_three_percent_of_typical():
    low, high = yield_200.vref_window(1.2)
    assert low == pytest.approx(1.164, abs=1e-12)
    assert high == pytest.approx(1.236, abs=1e-12)


def test_window_follows_typical_not_a_fixed_band():
    # 1.25 V lies inside 1.14 to 1.26 V but outside 3% of 1.20 V
    _, passes = yield_200.judge(TEMPS, part(1.20, 1.25), np.zeros(TEMPS.size), yield_200.vref_window(1.20))
    assert not passes["window"]


@pytest.mark.parametrize("low, high, inside", [
    (1.165, 1.235, True), (1.1635, 1.20, False), (1.20, 1.2365, False), (1.1635, 1.2365, False),
])
def test_window_judges_both_edges(low, high, inside):
    _, passes = yield_200.judge(TEMPS, part(low, high), np.zeros(TEMPS.size), yield_200.vref_window(1.2))
    assert bool(passes["window"]) == inside


def test_residual_read_at_27_c_as_a_magnitude():
    xy = np.where(TEMPS < 27.0, 0.0, -1.2e-3)
    xy[np.isclose(TEMPS, 25.0)] = -1.2e-3
    figures, passes = yield_200.judge(TEMPS, part(1.19, 1.20), xy, yield_200.vref_window(1.2))
    assert figures["residual_mv"] == pytest.approx(1.2, abs=1e-9)
    assert not passes["residual"]


def test_bad_typical_fails():
    with pytest.raises(MeasureError, match="not positive"):
        yield_200.vref_window(0.0)
