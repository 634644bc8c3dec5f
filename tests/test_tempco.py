"""Tests of the box-method tempco"""

import numpy as np
import pytest

from measure.tempco import box_tempco, value_at
from measure.waveform import MeasureError

TEMPS = np.arange(-40.0, 126.0, 1.0)


# Check curves with known boxes

def test_parabola_peak_inside():
    vref = 1.2 - 4e-6 * (TEMPS - 40) ** 2
    assert box_tempco(TEMPS, vref) == pytest.approx(146.0419, rel=1e-5)


def test_parabola_trough_inside():
    vref = 1.19 + 2e-6 * (TEMPS - 60) ** 2
    assert box_tempco(TEMPS, vref) == pytest.approx(101.6728, rel=1e-5)


@pytest.mark.parametrize("slope", [-1e-4, 1e-4])
def test_line_in_both_orders(slope):
    vref = 1.2 + slope * (TEMPS - 27)
    print(f"maximum {'first' if slope < 0 else 'last'}")
    assert box_tempco(TEMPS, vref) == pytest.approx(83.33333, rel=1e-6)


def test_nominal_is_interpolated():
    temps = np.arange(-40.0, 126.0, 5.0)
    vref = 1.2 + 1e-4 * (temps - 27)
    assert 27.0 not in temps
    assert value_at(temps, vref, 27) == pytest.approx(1.2, rel=1e-12)
    assert box_tempco(temps, vref) == pytest.approx(83.33333, rel=1e-6)


def test_other_nominal():
    vref = 1.2 + 1e-4 * (TEMPS - 27)
    assert box_tempco(TEMPS, vref, nominal_temp=-40) == pytest.approx(1e-4 / 1.1933 * 1e6, rel=1e-6)


# Refuse sweeps that cannot give a box

def test_sweep_misses_nominal():
    temps = np.arange(30.0, 126.0, 5.0)
    with pytest.raises(MeasureError, match="does not span 27"):
        box_tempco(temps, np.full(temps.size, 1.2))


def test_sweep_too_short():
    with pytest.raises(MeasureError, match="too short"):
        box_tempco(np.array([-40.0, 125.0]), np.array([1.2, 1.201]))


@pytest.mark.parametrize("temps", [[125.0, 27.0, -40.0], [-40.0, 27.0, 27.0, 125.0]])
def test_sweep_not_sorted(temps):
    temps = np.array(temps)
    with pytest.raises(MeasureError, match="increasing order"):
        box_tempco(temps, np.linspace(1.19, 1.21, temps.size))


def test_sweep_with_nan():
    with pytest.raises(MeasureError, match="NaN"):
        box_tempco(np.array([-40.0, 27.0, 125.0]), np.array([1.2, np.nan, 1.2]))
