"""Tests of VREF at done and of the reset lead in the power-up measurement"""

import numpy as np
import pytest

from measure.powerup import powerup_figures, reset_lead
from measure.waveform import MeasureError

RAMP = np.linspace(0, 4e-6, 4001)
SUPPLY = np.clip(RAMP / 1e-6, 0, 1) * 1.8


def supply_ok_from(level):
    """Return a supply_ok that follows the supply from the time it reaches level."""
    on = SUPPLY >= level
    on[np.argmax(on):] = True
    return np.where(on, SUPPLY, 0.0)


# Read VREF at done

@pytest.mark.parametrize("done_at, error_mv", [(3e-6, 10.0), (6e-6, 0.0)])
def test_done_error_reads_vref_at_done(done_at, error_mv):
    time = np.linspace(0, 10e-6, 10001)
    vref = np.where(time < 5e-6, 1.19, 1.2)
    done = np.where(time < done_at, 0.0, 1.8)
    figures, notes = powerup_figures(time, vref, done, 0.0, 2e-3, 1.8)
    assert notes == []
    assert dict(figures)["done_error_mv"] == pytest.approx(error_mv, abs=1e-6)


def test_done_error_is_a_magnitude():
    time = np.linspace(0, 10e-6, 10001)
    vref = np.where(time < 5e-6, 1.23, 1.2)
    done = np.where(time < 3e-6, 0.0, 1.8)
    figures, _ = powerup_figures(time, vref, done, 0.0, 2e-3, 1.8)
    assert dict(figures)["done_error_mv"] == pytest.approx(30.0, abs=1e-6)


# Time supply_ok against the valid supply

def test_reset_lead_after_valid_supply():
    supply_ok = np.where(RAMP >= 2e-6, SUPPLY, 0.0)
    assert reset_lead(RAMP, SUPPLY, supply_ok, 1.44) == pytest.approx(2e-6 - 0.8e-6, abs=2e-9)


def test_reset_lead_negative_when_high_from_low_supply():
    lead = reset_lead(RAMP, SUPPLY, supply_ok_from(0.6), 1.44)
    assert lead == pytest.approx(-(0.8e-6 - 0.6e-6 / 1.8), abs=2e-9)
    assert lead < 0


def test_reset_lead_sees_a_short_early_pulse():
    supply_ok = np.where(RAMP >= 2e-6, SUPPLY, 0.0)
    supply_ok[(RAMP > 0.3e-6) & (RAMP < 0.31e-6)] = 0.5
    assert reset_lead(RAMP, SUPPLY, supply_ok, 1.44) < 0


def test_reset_lead_reads_half_the_supply_not_a_fixed_level():
    # supply_ok at 0.55 of a 0.9 V supply is high, though under 0.9 V
    # with the millivolt of margin, high from a supply of 20 mV on
    supply_ok = np.where(RAMP >= 2e-6, SUPPLY, 0.55 * SUPPLY)
    assert reset_lead(RAMP, SUPPLY, supply_ok, 1.44) == pytest.approx(-0.8e-6 + 0.02e-6 / 1.8, abs=2e-9)


def test_reset_lead_ignores_rounding_at_zero_supply():
    supply_ok = np.where(RAMP >= 2e-6, SUPPLY, 0.0)
    supply_ok[0] = 1e-20
    assert reset_lead(RAMP, SUPPLY, supply_ok, 1.44) == pytest.approx(1.2e-6, abs=2e-9)


def test_reset_lead_supply_ok_never_high():
    with pytest.raises(MeasureError, match="never rose"):
        reset_lead(RAMP, SUPPLY, np.zeros_like(RAMP), 1.44)


def test_reset_lead_supply_never_valid():
    with pytest.raises(MeasureError, match="never rises"):
        reset_lead(RAMP, SUPPLY * 0.5, np.where(RAMP > 2e-6, 0.9, 0.0), 1.44)


def test_reset_below_needs_the_supply_columns(cli, cases):
    result = cli("powerup", cases / "powerup_rc.data", "--start", 0, "--vdd", 1.8, "--reset-below", 1.44)
    assert result.returncode == 1
    assert "supply" in result.stderr


def test_reset_below_out_of_range(cli, cases):
    result = cli("powerup", cases / "powerup_rc.data", "--start", 0, "--vdd", 1.8, "--reset-below", 2.0)
    assert result.returncode == 2
    assert "--reset-below" in result.stderr


def test_reset_figure_from_a_file(cli, tmp_path):
    time = RAMP
    vref = np.where(time < 3e-6, 0.0, 1.2)
    done = np.where(time < 3e-6, 0.0, 1.8)
    supply_ok = np.where(time >= 2e-6, SUPPLY, 0.0)
    rows = np.column_stack([time, vref, done, SUPPLY, supply_ok])
    path = tmp_path / "powerup.data"
    np.savetxt(path, rows, header="time vref done supply supply_ok", comments=" ")
    result = cli("powerup", path, "--start", 0, "--vdd", 1.8, "--reset-below", 1.44)
    assert result.returncode == 0, result.stderr
    assert result.figures["reset_ns"] == pytest.approx(1200, abs=2)
