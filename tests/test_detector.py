"""Tests of the detector trip measurement"""

import numpy as np
import pytest

from measure.detector import detector_figures
from measure.waveform import MeasureError

RISE = 1.52
FALL = 1.47
FLOOR = 1.35


def ramp(rise=RISE, fall=FALL, floor=FLOOR, points=2001):
    """Triangle from 1.2 V to 1.75 V and back, with an ideal detector and loop."""
    up = np.linspace(1.2, 1.75, points)
    down = np.linspace(1.75, 1.2, points)
    supply = np.concatenate([up, np.full(50, 1.75), down])
    going_up = np.arange(supply.size) < points
    high = np.where(going_up, supply >= rise, supply >= fall)
    supply_ok = np.where(high, supply, 0.0)
    xy = np.where(~going_up & (supply < floor), (floor - supply) * 0.5, 0.0)
    return supply, supply_ok, xy


def figures(*arrays):
    return dict(detector_figures(*arrays))


def test_known_trips():
    print("detector: ideal trips at 1.52 V and 1.47 V, floor 1.35 V")
    result = figures(*ramp())
    assert result["rise_v"] == pytest.approx(RISE, abs=1e-3)
    assert result["fall_v"] == pytest.approx(FALL, abs=1e-3)
    assert result["floor_v"] == pytest.approx(FLOOR - 2e-3, abs=1e-3)
    assert result["hysteresis_mv"] == pytest.approx(50, abs=1)
    assert result["fall_above_floor_mv"] == pytest.approx(122, abs=2)


def test_wrong_way_hysteresis_is_negative():
    result = figures(*ramp(rise=1.47, fall=1.52))
    assert result["hysteresis_mv"] == pytest.approx(-50, abs=1)


def test_fall_below_floor_is_negative():
    result = figures(*ramp(fall=1.30))
    assert result["fall_above_floor_mv"] < -40


def test_chatter_on_the_up_ramp_fails():
    supply, supply_ok, xy = ramp()
    supply_ok[1500:1510] = 0.0
    with pytest.raises(MeasureError, match="rises 2 times on the up-ramp"):
        figures(supply, supply_ok, xy)


def test_no_rise_fails():
    supply, supply_ok, xy = ramp(rise=1.8)
    with pytest.raises(MeasureError, match="never rises"):
        figures(supply, supply_ok, xy)


def test_loop_never_leaves_regulation_fails():
    supply, supply_ok, _ = ramp()
    with pytest.raises(MeasureError, match="stays within 1 mV"):
        figures(supply, supply_ok, np.zeros_like(supply))


def test_missing_file(cli, tmp_path):
    result = cli("detector", tmp_path / "none.data")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_missing_column(cli, tmp_path):
    path = tmp_path / "ramp.data"
    path.write_text(" time supply supply_ok\n 0 1.2 0\n 1 1.3 0\n")
    result = cli("detector", path)
    assert result.returncode == 1
    assert "xy" in result.stderr


def test_file_round_trip(cli, tmp_path):
    supply, supply_ok, xy = ramp()
    path = tmp_path / "ramp.data"
    rows = np.column_stack([np.arange(supply.size) * 1e-7, supply, supply_ok, xy])
    np.savetxt(path, rows, header="time supply supply_ok xy", comments=" ")
    result = cli("detector", path)
    assert result.returncode == 0, result.stderr
    assert result.figures["rise_v"] == pytest.approx(RISE, abs=1e-3)


def test_start_skips_the_power_up_transient(cli, tmp_path):
    supply, supply_ok, xy = ramp()
    supply_ok[:20] = supply[:20]
    time = np.arange(supply.size) * 1e-7
    path = tmp_path / "ramp.data"
    np.savetxt(path, np.column_stack([time, supply, supply_ok, xy]), header="time supply supply_ok xy",
               comments=" ")
    assert cli("detector", path).returncode == 1
    result = cli("detector", path, "--start", 3e-6)
    assert result.returncode == 0, result.stderr
    assert result.figures["fall_v"] == pytest.approx(FALL, abs=1e-3)


def test_start_past_the_record(cli, tmp_path):
    supply, supply_ok, xy = ramp()
    path = tmp_path / "ramp.data"
    np.savetxt(path, np.column_stack([np.arange(supply.size) * 1e-7, supply, supply_ok, xy]),
               header="time supply supply_ok xy", comments=" ")
    result = cli("detector", path, "--start", 1)
    assert result.returncode == 1
    assert "fewer than two samples" in result.stderr
