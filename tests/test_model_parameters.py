"""Model parameter fits"""

import numpy as np
import pytest

from model import parameters

TEMPS = np.arange(-40.0, 126.0, 5.0)
T0 = 27.0 + parameters.CELSIUS0

# known core
NF = 1.02
R1 = 10.7e3
R2 = 100.0e3
R_T1 = 5e-4
R_T2 = 1e-6
VG0 = 1.12
VBE3_0 = 0.72
ETA = 4.0
DVBE_0 = 0.0543
DVBE_T1 = 2e-5


def resistor(value, temps):
    dt = temps - 27.0
    return value * (1 + R_T1 * dt + R_T2 * dt * dt)


def core_run(current, temps=TEMPS, r1=R1):
    """Return the levels of an ideal core with all three branches at current."""
    t = temps + parameters.CELSIUS0
    vt = parameters.thermal_voltage(temps)
    vbe = VG0 + t / T0 * (VBE3_0 - VG0) - ETA * vt * np.log(t / T0) + NF * vt * np.log(current / 5e-6)
    dvbe = DVBE_0 * t / T0 * (1 + DVBE_T1 * (t - T0))
    return {"x": vbe, "y": vbe - dvbe + current * resistor(r1, temps),
            "vref": vbe + current * resistor(R2, temps)}


def test_core_fit_recovers_the_core():
    print("fitting an ideal core")
    fitted = parameters.fit_core(TEMPS, core_run(5e-6), core_run(6e-6), 5e-6, 6e-6)
    assert fitted["nf"] == pytest.approx(NF, rel=1e-6)
    assert fitted["r1_0"] == pytest.approx(R1, rel=1e-6)
    assert fitted["r2_0"] == pytest.approx(R2, rel=1e-6)
    assert fitted["r1_t1"] == pytest.approx(R_T1, rel=1e-4)
    assert fitted["r2_t2"] == pytest.approx(R_T2, rel=1e-4)
    assert fitted["vbe3_0"] == pytest.approx(VBE3_0, abs=1e-6)
    assert fitted["vg0"] == pytest.approx(VG0, abs=1e-6)
    assert fitted["eta"] == pytest.approx(ETA, rel=1e-4)
    assert fitted["dvbe_0"] == pytest.approx(DVBE_0, rel=1e-6)
    assert fitted["dvbe_t1"] == pytest.approx(DVBE_T1, rel=1e-4)


def test_core_fit_tells_the_resistors_apart():
    print("fitting a core with R1 doubled")
    fitted = parameters.fit_core(TEMPS, core_run(5e-6, r1=2 * R1), core_run(6e-6, r1=2 * R1), 5e-6, 6e-6)
    assert fitted["r1_0"] == pytest.approx(2 * R1, rel=1e-6)
    assert fitted["r2_0"] == pytest.approx(R2, rel=1e-6)


def test_core_fit_refuses_swapped_currents():
    print("fitting with the currents swapped")
    with pytest.raises(parameters.FitError, match="rising"):
        parameters.fit_core(TEMPS, core_run(6e-6), core_run(5e-6), 6e-6, 5e-6)


def test_core_fit_refuses_garbled_runs():
    print("fitting garbled core runs")
    low, high = core_run(5e-6), core_run(6e-6)
    broken = dict(low, y=np.where(TEMPS > 50, np.nan, low["y"]))
    with pytest.raises(parameters.FitError, match="NaN"):
        parameters.fit_core(TEMPS, broken, high, 5e-6, 6e-6)
    with pytest.raises(parameters.FitError, match="no vref"):
        parameters.fit_core(TEMPS, {"x": low["x"], "y": low["y"]}, high, 5e-6, 6e-6)
    with pytest.raises(parameters.FitError, match="expected"):
        parameters.fit_core(TEMPS, dict(low, x=low["x"][:-1]), high, 5e-6, 6e-6)
    with pytest.raises(parameters.FitError, match="at least 5"):
        parameters.fit_core(TEMPS[:3], core_run(5e-6, TEMPS[:3]), core_run(6e-6, TEMPS[:3]), 5e-6, 6e-6)


CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]


def null_curve(mid, step, k2=0.0, k3=0.0):
    u = np.array(CODES, dtype=float) - 32
    return mid + step * (u + k2 * u * u + k3 * u ** 3)


def test_amplifier_fit_recovers_drift_and_step():
    print("fitting nulls with a known drift and step")
    temps = [-40.0, 27.0, 125.0]
    mids = [-0.6e-3, -0.5e-3, -0.7e-3]
    steps = [-0.75e-3, -0.70e-3, -0.72e-3]
    nulls = [null_curve(m, s, 1e-4, 2e-5) for m, s in zip(mids, steps)]
    fitted = parameters.fit_amplifier(temps, CODES, nulls)
    assert fitted["null_0"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert fitted["step_0"] == pytest.approx(-0.70e-3, rel=1e-6)
    assert fitted["step_k2"] == pytest.approx(1e-4, rel=1e-4)
    assert fitted["step_k3"] == pytest.approx(2e-5, rel=1e-4)
    dt = -67.0
    step_cold = fitted["step_0"] * (1 + fitted["step_t1"] * dt + fitted["step_t2"] * dt * dt)
    assert step_cold == pytest.approx(-0.75e-3, rel=1e-6)
    null_hot = fitted["null_0"] + fitted["null_t1"] * 98 + fitted["null_t2"] * 98 * 98
    assert null_hot == pytest.approx(-0.7e-3, abs=1e-9)


def test_amplifier_fit_keeps_the_temperatures_in_order_given():
    print("fitting nulls given hot first")
    temps = [125.0, 27.0, -40.0]
    nulls = [null_curve(-0.7e-3, -0.72e-3), null_curve(-0.5e-3, -0.70e-3), null_curve(-0.6e-3, -0.75e-3)]
    fitted = parameters.fit_amplifier(temps, CODES, nulls)
    assert fitted["null_0"] == pytest.approx(-0.5e-3, abs=1e-9)
    assert fitted["null_t1"] * 98 + fitted["null_t2"] * 98 * 98 == pytest.approx(-0.2e-3, abs=1e-9)


def test_amplifier_fit_refuses_bad_runs():
    print("fitting bad amplifier runs")
    good = null_curve(0.0, -0.7e-3)
    with pytest.raises(parameters.FitError, match="did not run at 27"):
        parameters.fit_amplifier([-40.0, 30.0, 125.0], CODES, [good] * 3)
    with pytest.raises(parameters.FitError, match="at least 3"):
        parameters.fit_amplifier([-40.0, 27.0], CODES, [good] * 2)
    with pytest.raises(parameters.FitError, match="does not move"):
        parameters.fit_held(CODES, np.full(len(CODES), 1e-3))
    with pytest.raises(parameters.FitError, match="NaN"):
        parameters.fit_held(CODES, np.where(np.arange(len(CODES)) == 3, np.nan, good))
    with pytest.raises(parameters.FitError, match="repeats"):
        parameters.fit_held([0, 8, 8, 24, 32, 40, 48, 56, 63], good)


def test_held_fit_gives_the_null_and_step():
    print("fitting a held curve")
    fitted = parameters.fit_held(CODES, null_curve(-0.2e-3, -0.69e-3, 7e-5))
    assert fitted["held_0"] == pytest.approx(-0.2e-3, abs=1e-9)
    assert fitted["held_step"] == pytest.approx(-0.69e-3, rel=1e-6)
    assert fitted["held_k2"] == pytest.approx(7e-5, rel=1e-4)


def test_instance_gives_each_part_its_card():
    line = parameters.instance("part3", {"offset": 1.5e-3, "code_set": 31}, "vref ib code xy 0")
    card, instance = line.splitlines()
    assert card == ".model part3_card junctionref offset=0.0015 code_set=31"
    assert instance == "npart3 vref ib code xy 0 part3_card"
