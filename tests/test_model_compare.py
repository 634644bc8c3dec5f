"""Tests of the model bench's gain, error and figure readers"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_compare", ROOT / "benches" / "model_compare.py")
model_compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_compare)


def exits(function, *args):
    with pytest.raises(SystemExit) as caught:
        function(*args)
    return caught.value.code


# Take the offset-to-VREF gain

def test_gain_of_a_known_loop():
    # code 40 raises x - y by 1.6 mV and lowers VREF by 16 mV
    gain = model_compare.offset_gain({24: -0.8e-3, 40: 0.8e-3}, {24: 1.241, 40: 1.225})
    assert gain == pytest.approx(10.0, rel=1e-9)


def test_gain_sign_follows_the_loop():
    # a loop whose VREF rises with x - y has a negative gain
    gain = model_compare.offset_gain({24: -0.8e-3, 40: 0.8e-3}, {24: 1.225, 40: 1.241})
    assert gain == pytest.approx(-10.0, rel=1e-9)


def test_gain_codes_in_either_order_of_levels():
    gain = model_compare.offset_gain({24: 0.8e-3, 40: -0.8e-3}, {24: 1.225, 40: 1.241})
    assert gain == pytest.approx(10.0, rel=1e-9)


def test_gain_missing_code_fails(capsys):
    assert exits(model_compare.offset_gain, {24: 0.0}, {24: 1.2, 40: 1.21}) == 1
    assert "no level at a gain code" in capsys.readouterr().err


def test_gain_flat_loop_fails(capsys):
    assert exits(model_compare.offset_gain, {24: 0.0, 40: 0.5e-3}, {24: 1.2, 40: 1.19}) == 1
    assert "moved only 0.500 mV" in capsys.readouterr().err


# Take the model's worst error

MODEL_TEMPS = np.sort(np.r_[np.arange(-40.0, 126.0, 5.0), 27.0])


@pytest.mark.parametrize("errors_mv, worst", [((0.1, -0.4, 0.2), 0.4), ((-0.2, 0.4, -0.1), 0.4),
                                              ((0.9, 0.0, -0.3), 0.9), ((0.0, 0.3, -0.9), 0.9)])
def test_worst_error_in_both_orders(errors_mv, worst):
    measured = {-40.0: 1.22, 27.0: 1.23, 125.0: 1.225}
    model = np.interp(MODEL_TEMPS, [-40, 27, 125], [1.22, 1.23, 1.225])
    for temp, error in zip((-40.0, 27.0, 125.0), errors_mv):
        model[np.isclose(MODEL_TEMPS, temp)] += error * 1e-3
    errors, found = model_compare.vref_errors(MODEL_TEMPS, model, measured)
    assert found == pytest.approx(worst, abs=1e-9)
    assert [errors[temp] for temp in (-40.0, 27.0, 125.0)] == pytest.approx(list(errors_mv), abs=1e-9)


def test_error_missing_model_temperature_fails(capsys):
    temps = MODEL_TEMPS[MODEL_TEMPS != 125.0]
    measured = {-40.0: 1.22, 27.0: 1.23, 125.0: 1.225}
    assert exits(model_compare.vref_errors, temps, np.full(temps.size, 1.2), measured) == 1
    assert "no point at 125 C" in capsys.readouterr().err


def test_error_missing_transistor_temperature_fails(capsys):
    assert exits(model_compare.vref_errors, MODEL_TEMPS, np.full(MODEL_TEMPS.size, 1.2), {27.0: 1.2}) == 1
    assert "no VREF at -40 C" in capsys.readouterr().err


# Read labelled figures

def test_figures_read_by_code():
    text = "null 0 = -1.5e-2\nnull 32 = 1e-4\nheld 32 = 3\n"
    assert model_compare.figures(text, "null") == {0: -1.5e-2, 32: 1e-4}


def test_garbled_figure_fails(capsys):
    assert exits(model_compare.figures, "null 8 = 1.2.3\n", "null") == 1
    assert "printed '1.2.3' for null at code 8" in capsys.readouterr().err
