"""Verilog-A model in ngspice"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from model import parameters

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "junctionref.osdi"

# round figures, so that the answers can be worked by hand
# echo prints six digits, so levels are compared to 10 uV
BASE = {
    "tnom": 27.0, "i0": 5e-6, "nf": 1.0, "vbe3_0": 0.72, "vg0": 1.12, "eta": 4.0,
    "dvbe_0": 0.05, "dvbe_t1": 0.0, "dvbe_t2": 0.0,
    "r1_0": 10e3, "r1_t1": 0.0, "r1_t2": 0.0, "r2_0": 100e3, "r2_t1": 0.0, "r2_t2": 0.0,
    "null_0": 0.0, "null_t1": 0.0, "null_t2": 0.0,
    "step_0": -0.7e-3, "step_t1": 0.0, "step_t2": 0.0, "step_k2": 0.0, "step_k3": 0.0,
    "held_0": -0.2e-3, "held_step": -0.7e-3, "held_k2": 0.0, "held_k3": 0.0,
}


def simulate(tmp_path, parts, temp=27.0):
    """Return {part: (vref, code, xy, ibias)} of the model at one temperature."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; run make model first")
    lines = ["junctionref model test", f".temp {temp}"]
    for name, values in parts.items():
        lines.append(parameters.instance(name, {**BASE, **values},
                                         f"vref_{name} ib_{name} code_{name} xy_{name} 0"))
        lines += [f"rv_{name} vref_{name} 0 1g", f"rc_{name} code_{name} 0 1g",
                  f"rx_{name} xy_{name} 0 1g", f"vi_{name} ib_{name} 0 0"]
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "op"]
    for name in parts:
        lines += [f"let level = v(vref_{name})", f'echo "{name} vref = $&level"',
                  f"let level = v(code_{name})", f'echo "{name} code = $&level"',
                  f"let level = v(xy_{name})", f'echo "{name} xy = $&level"',
                  f"let level = -i(vi_{name})", f'echo "{name} ibias = $&level"']
    lines += [".endc", ".end"]
    deck = tmp_path / "model.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          check=False)
    found = {}
    for name in parts:
        values = []
        for figure in ("vref", "code", "xy", "ibias"):
            match = re.search(rf"(?m)^{name} {figure} = (\S+)", done.stdout)
            if not match:
                pytest.fail(f"ngspice printed no {figure} of {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
            values.append(float(match.group(1)))
        found[name] = tuple(values)
    return found


def test_settled_code_is_the_floor_of_the_crossing(tmp_path):
    print("settling codes around and beyond the DAC's range")
    found = simulate(tmp_path, {
        "nominal": {},
        "up_low": {"offset": 0.2e-3 + 0.3 * 0.7e-3},
        "up_high": {"offset": 0.2e-3 + 0.7 * 0.7e-3},
        "down": {"offset": 0.2e-3 - 4.3 * 0.7e-3},
        "clamp_low": {"offset": -40e-3},
        "clamp_high": {"offset": 40e-3},
        "forced": {"code_set": 5},
    })
    assert found["nominal"][1] == 31
    assert found["up_low"][1] == 32
    assert found["up_high"][1] == 32
    assert found["down"][1] == 27
    assert found["clamp_low"][1] == 0
    assert found["clamp_high"][1] == 63
    assert found["forced"][1] == 5


def test_vref_follows_the_core_equations(tmp_path):
    print("VREF at mid code and with x - y raised by 1 mV")
    found = simulate(tmp_path, {"mid": {"code_set": 32}, "raised": {"code_set": 32, "null_0": 1e-3}})
    vref, _, xy, ibias = found["mid"]
    assert xy == pytest.approx(0.0, abs=1e-12)
    assert ibias == pytest.approx(5e-6, rel=1e-6)
    assert vref == pytest.approx(0.72 + 0.5, abs=1e-5)

    # x - y up by 1 mV takes 1 mV off the 50 mV across R1
    vt = parameters.thermal_voltage(27.0)
    expected = 0.72 + vt * math.log(0.98) + 4.9e-6 * 100e3
    assert found["raised"][3] == pytest.approx(4.9e-6, rel=1e-6)
    assert found["raised"][0] == pytest.approx(expected, abs=1e-5)
    assert found["raised"][0] < vref


def test_dvbe_is_ptat(tmp_path):
    print("branch current at 125 C")
    found = simulate(tmp_path, {"hot": {"code_set": 32}}, temp=125.0)
    ratio = (125.0 + parameters.CELSIUS0) / (27.0 + parameters.CELSIUS0)
    assert found["hot"][3] == pytest.approx(5e-6 * ratio, rel=1e-6)


def test_trim_step_moves_the_null(tmp_path):
    print("null at codes 24 and 40")
    found = simulate(tmp_path, {"low": {"code_set": 24}, "high": {"code_set": 40}})
    assert found["low"][2] == pytest.approx(8 * 0.7e-3, rel=1e-6)
    assert found["high"][2] == pytest.approx(-8 * 0.7e-3, rel=1e-6)
