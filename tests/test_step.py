"""Tests of the step response measurement"""

import numpy as np
import pytest

from measure.step import main, step_figures
from measure.waveform import MeasureError

STEP_TIME = 2e-6
END_TIME = 12e-6


def second_order(zeta, height, omega=2 * np.pi * 2e6):
    """Unit step response of a second-order low-pass, scaled and delayed."""
    t = np.linspace(0, END_TIME, 24001)
    tau = np.clip(t - STEP_TIME, 0, None)
    wd = omega * np.sqrt(1 - zeta**2)
    phase = np.arccos(zeta)
    response = 1 - np.exp(-zeta * omega * tau) * np.sin(wd * tau + phase) / np.sqrt(1 - zeta**2)
    return t, 0.6 + height * response


# Measure known second-order responses, rising and falling

@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.7])
@pytest.mark.parametrize("height", [2e-3, -2e-3])
def test_overshoot_of_second_order(zeta, height):
    t, v = second_order(zeta, height)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    overshoot, _ = step_figures(t, v, STEP_TIME, END_TIME)
    assert overshoot == pytest.approx(expected, abs=0.3)


def test_first_order_has_no_overshoot_and_known_settling():
    tau = 100e-9
    t = np.linspace(0, END_TIME, 24001)
    v = 1.16 + 2e-3 * (1 - np.exp(-np.clip(t - STEP_TIME, 0, None) / tau))
    overshoot, settle = step_figures(t, v, STEP_TIME, END_TIME)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert settle == pytest.approx(tau * np.log(20) * 1e9, rel=0.02)


def test_settling_grows_with_less_damping():
    _, light = step_figures(*second_order(0.2, 1e-3), STEP_TIME, END_TIME)
    _, heavy = step_figures(*second_order(0.7, 1e-3), STEP_TIME, END_TIME)
    assert light > 2 * heavy


# Refuse inputs that cannot be measured

def test_no_step_fails():
    t = np.linspace(0, END_TIME, 1000)
    with pytest.raises(MeasureError, match="no step"):
        step_figures(t, np.full_like(t, 0.6), STEP_TIME, END_TIME)


def test_window_outside_record_fails():
    t, v = second_order(0.7, 1e-3)
    with pytest.raises(MeasureError, match="not inside"):
        step_figures(t, v, STEP_TIME, 2 * END_TIME)
    with pytest.raises(MeasureError, match="not inside"):
        step_figures(t, v, 0.5e-6, END_TIME)


def test_unsettled_step_fails():
    t = np.linspace(0, END_TIME, 24001)
    v = 0.6 + 1e-3 * (t > STEP_TIME) * (1 + 0.5 * np.sin(2 * np.pi * 1.1e6 * (t - STEP_TIME)))
    with pytest.raises(MeasureError, match="settl"):
        step_figures(t, v, STEP_TIME, END_TIME)


def test_command_line(tmp_path, capsys):
    t, v = second_order(0.45, 2e-3)
    path = tmp_path / "step.data"
    np.savetxt(path, np.column_stack([t, v]), header="time v(zg)", comments="")
    main([str(path), "--vector", "v(zg)", "--step", str(STEP_TIME), "--end", str(END_TIME),
          "--name", "floor"])
    out = capsys.readouterr().out
    assert "floor_overshoot_pct = 20.5" in out
    assert "floor_settle_ns = " in out


def test_command_line_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        main([str(tmp_path / "none.data"), "--vector", "v(zg)", "--step", "1e-6", "--end", "2e-6",
              "--name", "floor"])
