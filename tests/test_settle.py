"""Tests of the settling and crossing times"""

import numpy as np
import pytest

from measure.settle import first_rise, rises, settle_time, window_entry
from measure.waveform import MeasureError

TAU = 2e-6


def exponential(step):
    t = np.linspace(0, 20 * TAU, 4001)
    return t, 1.2 + step * np.exp(-t / TAU)


# Settle an exponential from both sides

@pytest.mark.parametrize("step", [0.3, -0.3, 0.05])
def test_settle_time_of_exponential(step):
    t, v = exponential(step)
    expected = TAU * np.log(abs(step) / 2e-3)
    assert settle_time(t, v, 2e-3) == pytest.approx(expected, rel=0.01)
    assert settle_time(t, v, 2e-3, final=1.2) == pytest.approx(expected, rel=1e-3)


def test_settle_band_scales_time():
    t, v = exponential(0.3)
    wide = settle_time(t, v, 4e-3)
    narrow = settle_time(t, v, 2e-3)
    assert narrow - wide == pytest.approx(TAU * np.log(2), rel=0.01)


def test_settle_after_overshoot():
    t = np.linspace(0, 10e-6, 1001)
    v = 1.2 + 0.1 * np.exp(-t / 1e-6) * np.cos(2 * np.pi * t / 2e-6)
    settled = settle_time(t, v, 2e-3, final=1.2)
    assert np.all(np.abs(v[t >= settled] - 1.2) <= 2e-3 + 1e-12)
    assert np.any(np.abs(v[t >= settled - 50e-9] - 1.2) > 2e-3)


def test_settle_already_inside():
    t = np.array([0.0, 1.0, 2.0])
    assert settle_time(t, np.array([1.2, 1.201, 1.2]), 2e-3) == 0.0


def test_settle_last_sample_outside():
    t, v = exponential(0.3)
    with pytest.raises(MeasureError, match="last sample"):
        settle_time(t, v, 2e-3, final=1.1)


@pytest.mark.parametrize("length", [0, 1])
def test_settle_record_too_short(length):
    with pytest.raises(MeasureError, match="too short"):
        settle_time(np.zeros(length), np.zeros(length), 2e-3)


def test_settle_bad_band():
    t, v = exponential(0.3)
    with pytest.raises(MeasureError, match="not positive"):
        settle_time(t, v, 0.0)


def test_settle_time_not_increasing():
    with pytest.raises(MeasureError, match="does not increase"):
        settle_time(np.array([0.0, 2.0, 1.0]), np.array([1.0, 1.2, 1.2]), 2e-3)


# Enter the window from below and from above

def test_window_entry_from_below():
    t = np.linspace(0, 4e-6, 401)
    v = np.minimum(0.1e6 * t + 1.0, 1.2)
    assert window_entry(t, v, 1.14, 1.26) == pytest.approx(1.4e-6, rel=1e-9)


def test_window_entry_from_above():
    t = np.linspace(0, 4e-6, 401)
    v = np.maximum(1.4 - 0.1e6 * t, 1.2)
    assert window_entry(t, v, 1.14, 1.26) == pytest.approx(1.4e-6, rel=1e-9)


def test_window_entry_for_good():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([1.0, 1.2, 1.3, 1.2, 1.2, 1.2])
    assert window_entry(t, v, 1.14, 1.26) == pytest.approx(2.4)


def test_window_entry_ends_outside():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="outside"):
        window_entry(t, np.array([1.0, 1.2, 1.3]), 1.14, 1.26)


def test_window_entry_empty_window():
    with pytest.raises(MeasureError, match="empty"):
        window_entry(np.array([0.0, 1.0]), np.array([1.2, 1.2]), 1.26, 1.14)


# Find the first rising edge

def test_first_rise_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    assert first_rise(t, v, 0.9) == pytest.approx(1.5)
    assert first_rise(t, v, 0.45) == pytest.approx(1.25)


def test_first_rise_skips_falling_edge():
    t = np.arange(6.0)
    v = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 0.0])
    assert first_rise(t, v, 0.9) == pytest.approx(3.5)


def test_first_rise_takes_earliest():
    t = np.arange(6.0)
    v = np.array([0.0, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert first_rise(t, v, 0.9) == pytest.approx(0.5)


def test_no_rise():
    t = np.arange(4.0)
    v = np.array([1.8, 1.0, 0.5, 0.0])
    assert not rises(t, v, 0.9)
    with pytest.raises(MeasureError, match="never rises"):
        first_rise(t, v, 0.9)
