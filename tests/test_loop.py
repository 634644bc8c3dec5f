"""Tests of the Middlebrook loop gain and phase margin"""

import numpy as np
import pytest

from measure.loop import current_ratio, loop_gain, phase_margin, voltage_ratio
from measure.waveform import MeasureError

GAIN = 1000.0
POLE_ONE = 1e3
POLE_TWO = 1e6
FREQ = np.logspace(0, 9, 901)


def two_pole(freq):
    s = 1j * freq
    return GAIN / ((1 + s / POLE_ONE) * (1 + s / POLE_TWO))


def analytic_margin():
    # Solve (1 + x/p1^2)(1 + x/p2^2) = A^2 for x = fc^2
    a = 1 / (POLE_ONE * POLE_TWO) ** 2
    b = 1 / POLE_ONE**2 + 1 / POLE_TWO**2
    c = 1 - GAIN**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / POLE_ONE) + np.arctan(crossover / POLE_TWO))
    return margin, crossover


def injections(t, freq):
    """Return Tv and Ti of a break point with Zr/Zf = 0.2 + s 2e-8."""
    ratio = 0.2 + 2j * np.pi * freq * 2e-8
    tv = t * (1 + ratio) + ratio
    ti = t * (1 + 1 / ratio) + 1 / ratio
    return tv, ti


def probes(tv, ti):
    """Return the probe readings for a unit injection in each run."""
    v_forward = 1 / (1 + tv)
    i_forward = 1 / (1 + ti)
    return v_forward, -tv * v_forward, i_forward, -ti * i_forward


# Check the analytic two-pole loop

def test_analytic_margin_value():
    margin, crossover = analytic_margin()
    assert margin == pytest.approx(51.9002, abs=1e-3)
    assert crossover == pytest.approx(786150.9, rel=1e-6)


def test_two_pole_margin():
    margin, crossover = analytic_margin()
    pm, ugf, dc_gain = phase_margin(FREQ, two_pole(FREQ))
    assert pm == pytest.approx(margin, abs=0.02)
    assert ugf == pytest.approx(crossover, rel=1e-3)
    assert dc_gain == pytest.approx(60.0, abs=1e-3)


def test_log_frequency_interpolation():
    freq = np.logspace(0.1, 9.1, 19)
    pm, ugf, _ = phase_margin(freq, 1e6 / (1j * freq))
    assert pm == pytest.approx(90.0, abs=1e-9)
    assert ugf == pytest.approx(1e6, rel=1e-9)


def test_phase_unwrapped_past_180():
    freq = np.logspace(0, 7, 701)
    t = 100 / (1 + 1j * freq / 1e3) ** 3
    pm, _, _ = phase_margin(freq, t)
    assert pm == pytest.approx(-52.675, abs=0.05)


# Recover T from the two injections

def test_double_injection_recovers_loop_gain():
    t = two_pole(FREQ)
    tv, ti = injections(t, FREQ)
    v_forward, v_return, i_forward, i_return = probes(tv, ti)
    assert np.allclose(voltage_ratio(v_forward, v_return), tv, rtol=1e-12)
    assert np.allclose(current_ratio(i_forward, i_return), ti, rtol=1e-12)
    assert np.allclose(loop_gain(tv, ti), t, rtol=1e-9)

    margin, _ = analytic_margin()
    pm, _, _ = phase_margin(FREQ, loop_gain(tv, ti))
    assert pm == pytest.approx(margin, abs=0.02)


def test_one_injection_alone_is_wrong():
    margin, _ = analytic_margin()
    tv, ti = injections(two_pole(FREQ), FREQ)
    assert abs(phase_margin(FREQ, tv)[0] - margin) > 5
    assert abs(phase_margin(FREQ, ti)[0] - margin) > 5


def test_formula_is_symmetric():
    tv, ti = injections(two_pole(FREQ), FREQ)
    assert np.allclose(loop_gain(ti, tv), loop_gain(tv, ti), rtol=1e-12)


def test_ratio_signs():
    assert voltage_ratio(np.array([2.0]), np.array([-6.0]))[0] == 3.0
    assert current_ratio(np.array([0.5]), np.array([-2.0]))[0] == 4.0


def test_reversed_probe_fails():
    tv, ti = injections(two_pole(FREQ), FREQ)
    v_forward, v_return, i_forward, i_return = probes(tv, ti)
    swapped = loop_gain(voltage_ratio(v_return, v_forward), current_ratio(i_forward, i_return))
    with pytest.raises(MeasureError, match="starts below 1"):
        phase_margin(FREQ, swapped)


def test_negated_loop_fails():
    with pytest.raises(MeasureError, match="feedback is positive"):
        phase_margin(FREQ, -two_pole(FREQ))


# Refuse loops without a crossover

def test_gain_starts_below_one():
    with pytest.raises(MeasureError, match="starts below 1"):
        phase_margin(FREQ, 0.5 * two_pole(FREQ) / GAIN)


def test_gain_never_crosses():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="never falls through 1"):
        phase_margin(freq, two_pole(freq))


def test_frequencies_not_increasing():
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(FREQ[::-1], two_pole(FREQ[::-1]))


def test_zero_forward_probe():
    with pytest.raises(MeasureError, match="forward voltage is zero"):
        voltage_ratio(np.array([1.0, 0.0]), np.array([-2.0, -1.0]))
