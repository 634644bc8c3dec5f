"""Tests of the bias output compliance measurement"""

import numpy as np
import pytest

from measure.compliance import compliance_figures
from measure.waveform import MeasureError

PIN = np.round(np.arange(0, 1.8 + 1e-9, 0.01), 10)


def mirror(pin, slope, knee):
    """Output current with a straight rise of slope per volt about 1.0 V, and
    a fall of knee (share of the current) per 0.1 V below 0.45 V.
    """
    current = 5e-6 * (1 + slope * (pin - 1.0))
    current = current * (1 - knee * np.clip(0.45 - pin, 0, None) / 0.1)
    return current


# Measure curves with known answers

def test_flat_output_has_no_change():
    change, _, nominal = compliance_figures(PIN, np.full_like(PIN, 5e-6))
    assert change == pytest.approx(0.0, abs=1e-9)
    assert nominal == pytest.approx(5e-6)


def test_straight_rise_in_percent():
    change, voltage, _ = compliance_figures(PIN, mirror(PIN, 0.0125, 0.0))
    assert change == pytest.approx(1.0, rel=1e-9)
    assert voltage == pytest.approx(1.8)


def test_knee_read_at_start_between_samples():
    pin = np.round(np.arange(0, 1.8 + 1e-9, 0.02), 10)
    assert 0.35 not in pin
    change, voltage, _ = compliance_figures(pin, mirror(pin, 0.0, 0.02))
    assert change == pytest.approx(2.0, rel=1e-9)
    assert voltage == pytest.approx(0.35)


def test_fall_below_start_is_left_out():
    current = mirror(PIN, 0.0, 0.02)
    current[PIN < 0.35] = 1e-7
    change, _, _ = compliance_figures(PIN, current)
    assert change == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("slope, knee, expected, where", [
    (0.01, 0.05, 100 * (1 - 0.9935 * 0.95), 0.35),
    (0.05, 0.001, 4.0, 1.8),
])
def test_worst_end_in_both_orders(slope, knee, expected, where):
    change, voltage, _ = compliance_figures(PIN, mirror(PIN, slope, knee))
    assert change == pytest.approx(expected, rel=1e-6)
    assert voltage == pytest.approx(where)


def test_reference_between_samples():
    pin = np.round(np.arange(0.005, 1.8 + 1e-9, 0.03), 10)
    assert not np.any(np.isclose(pin, 1.0))
    change, _, nominal = compliance_figures(pin, mirror(pin, 0.01, 0.0), vdd=pin[-1])
    assert nominal == pytest.approx(5e-6, rel=1e-12)
    assert change == pytest.approx(100 * 0.01 * (pin[-1] - 1.0), rel=1e-9)


def test_other_reference_and_start():
    change, voltage, _ = compliance_figures(PIN, mirror(PIN, 0.02, 0.0), reference=0.5, start=0.3)
    assert change == pytest.approx(100 * 0.02 * 1.3 / (1 - 0.02 * 0.5), rel=1e-9)
    assert voltage == pytest.approx(1.8)


# Refuse sweeps that cannot be judged

def test_sweep_short_of_reference_fails():
    keep = PIN <= 0.9
    with pytest.raises(MeasureError, match="does not cover"):
        compliance_figures(PIN[keep], mirror(PIN[keep], 0.0, 0.0))


def test_sweep_starting_above_start_fails():
    keep = PIN >= 0.4
    with pytest.raises(MeasureError, match="does not cover"):
        compliance_figures(PIN[keep], mirror(PIN[keep], 0.0, 0.0))


def test_sweep_short_of_supply_fails():
    with pytest.raises(MeasureError, match="short of the supply"):
        compliance_figures(PIN, mirror(PIN, 0.0, 0.0), vdd=1.98)


def test_falling_pin_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        compliance_figures(PIN[::-1], mirror(PIN, 0.0, 0.0)[::-1])


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_output_off_or_reversed_fails(scale):
    with pytest.raises(MeasureError, match="off or its sign"):
        compliance_figures(PIN, scale * mirror(PIN, 0.0, 0.0))


def test_vectors_of_unequal_length_fail():
    with pytest.raises(MeasureError, match="differ in length"):
        compliance_figures(PIN, mirror(PIN, 0.0, 0.0)[:-1])


# Run the command on files

def test_command_line(cli, cases):
    result = cli("compliance", cases / "compliance_knee.data", "--vdd", 1.8)
    assert result.returncode == 0, result.stderr
    assert result.figures["deviation_pct"] == pytest.approx(5.15, rel=1e-6)
    assert "at 0.35 V" in result.stdout


def test_command_line_sweep_short_of_supply(cli, cases):
    result = cli("compliance", cases / "compliance_knee.data", "--vdd", 1.98)
    assert result.returncode == 1
    assert "short of the supply" in result.stderr
    assert not result.figures


@pytest.mark.parametrize("name, message", [
    ("compliance_short_sweep.data", "does not cover"),
    ("missing_column.data", "no vector 'pin'"),
    ("not_a_number.data", "not a number"),
    ("empty.data", "empty file"),
    ("no_such_file.data", "no such file"),
])
def test_command_line_refuses_bad_input(cli, cases, name, message):
    result = cli("compliance", cases / name)
    assert result.returncode == 1
    assert message in result.stderr
    assert not result.figures
