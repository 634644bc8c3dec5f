"""Model parameters from block runs"""

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
CELSIUS0 = 273.15
MID_CODE = 32

# A step under 0.1 uV a code means that the DAC is not connected
MIN_STEP = 1e-7


class FitError(ValueError):
    """Block-run data that cannot give a parameter."""


def _array(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise FitError(f"{name} is not a list of numbers")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds NaN or infinity")
    if size is not None and values.size != size:
        raise FitError(f"{name} has {values.size} values, expected {size}")
    return values


def thermal_voltage(temps_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temps_c, dtype=float) + CELSIUS0)


def _quadratic(dt, values):
    """Return c0, c1, c2 of c0 + c1 dt + c2 dt^2 by least squares."""
    c2, c1, c0 = np.polyfit(dt, values, 2)
    return c0, c1, c2


def fit_core(temps, low, high, current_low, current_high, tnom=27.0):
    """Fit the core from its run at two forced branch currents.

    low and high map x, y and vref to their levels over temps. Q3 and Q1
    are the same unit at the same current, and each unit of Q2 carries an
    eighth of it, so all three VBEs move by nf VT ln(ratio) between the
    two currents, and what is left of each step is I R.
    """
    temps = _array("temps", temps)
    if temps.size < 5:
        raise FitError(f"the core sweep has {temps.size} temperatures, at least 5 are needed")
    if not current_high > current_low > 0:
        raise FitError(f"currents {current_low:g} and {current_high:g} A are not two rising positive values")
    runs = {}
    for label, run in (("low", low), ("high", high)):
        for node in ("x", "y", "vref"):
            if node not in run:
                raise FitError(f"the {label} current run has no {node}")
        runs[label] = {node: _array(f"{node} at the {label} current", run[node], temps.size)
                       for node in ("x", "y", "vref")}
    low, high = runs["low"], runs["high"]

    # Split each step between the junction and the resistor
    vt = thermal_voltage(temps)
    step = current_high - current_low
    ratio = np.log(current_high / current_low)
    rise_x = high["x"] - low["x"]
    nf = float(np.mean(rise_x / (vt * ratio)))
    r1 = (high["y"] - low["y"] - rise_x) / step
    r2 = (high["vref"] - low["vref"] - rise_x) / step
    if np.any(r1 <= 0) or np.any(r2 <= 0):
        raise FitError("a resistor came out zero or negative, so the runs are not of the core")
    vbe2 = low["y"] - current_low * r1
    vbe3 = low["vref"] - current_low * r2
    dvbe = low["x"] - vbe2

    # Fit the temperature laws
    t0 = tnom + CELSIUS0
    t = temps + CELSIUS0
    dt = t - t0
    r1_0, r1_1, r1_2 = _quadratic(dt, r1)
    r2_0, r2_1, r2_2 = _quadratic(dt, r2)
    basis = np.column_stack([1 - t / t0, t / t0, -vt * np.log(t / t0)])
    (vg0, vbe3_0, eta), *_ = np.linalg.lstsq(basis, vbe3, rcond=None)
    basis = np.column_stack([t / t0, t / t0 * dt, t / t0 * dt * dt])
    (dvbe_0, dvbe_1, dvbe_2), *_ = np.linalg.lstsq(basis, dvbe, rcond=None)

    return {
        "tnom": tnom, "i0": current_low, "nf": nf,
        "vbe3_0": float(vbe3_0), "vg0": float(vg0), "eta": float(eta),
        "dvbe_0": float(dvbe_0), "dvbe_t1": float(dvbe_1 / dvbe_0), "dvbe_t2": float(dvbe_2 / dvbe_0),
        "r1_0": float(r1_0), "r1_t1": float(r1_1 / r1_0), "r1_t2": float(r1_2 / r1_0),
        "r2_0": float(r2_0), "r2_t1": float(r2_1 / r2_0), "r2_t2": float(r2_2 / r2_0),
    }


def _cubic(codes, nulls, label):
    """Return the null at mid code, the step and the relative k2 and k3."""
    codes = _array(f"{label} codes", codes)
    nulls = _array(f"{label} nulls", nulls, codes.size)
    if codes.size < 5:
        raise FitError(f"{label} has {codes.size} codes, at least 5 are needed")
    if len(set(codes)) != codes.size:
        raise FitError(f"{label} repeats a code")
    u = codes - MID_CODE
    a3, a2, a1, a0 = np.polyfit(u, nulls, 3)
    if abs(a1) < MIN_STEP:
        raise FitError(f"{label} does not move with the code")
    return a0, a1, a2 / a1, a3 / a1


def fit_amplifier(temps, codes, nulls, tnom=27.0):
    """Fit the loop's null over the code at three or more temperatures.

    nulls[i] holds the null at each code at temps[i].
    """
    temps = _array("amplifier temps", temps)
    if temps.size < 3:
        raise FitError(f"the amplifier ran at {temps.size} temperatures, at least 3 are needed")
    if len(nulls) != temps.size:
        raise FitError(f"{len(nulls)} null sets for {temps.size} temperatures")
    if not np.any(np.isclose(temps, tnom)):
        raise FitError(f"the amplifier did not run at {tnom:g} C")
    fits = [_cubic(codes, row, f"the null at {temp:g} C") for temp, row in zip(temps, nulls)]
    mids = np.array([fit[0] for fit in fits])
    steps = np.array([fit[1] for fit in fits])
    at_tnom = fits[int(np.argmin(np.abs(temps - tnom)))]
    dt = temps - tnom
    null_0, null_1, null_2 = _quadratic(dt, mids)
    step_0, step_1, step_2 = _quadratic(dt, steps)
    return {
        "null_0": float(null_0), "null_t1": float(null_1), "null_t2": float(null_2),
        "step_0": float(step_0), "step_t1": float(step_1 / step_0), "step_t2": float(step_2 / step_0),
        "step_k2": float(at_tnom[2]), "step_k3": float(at_tnom[3]),
    }


def fit_held(codes, nulls):
    """Fit the held-point null that the comparator sees during calibration."""
    held_0, held_step, k2, k3 = _cubic(codes, nulls, "the held null")
    return {"held_0": float(held_0), "held_step": float(held_step),
            "held_k2": float(k2), "held_k3": float(k3)}


def instance(name, parameters, nodes):
    """Return a model card and an instance of the Verilog-A model.

    OSDI takes these parameters on the model card, so every instance has
    a card of its own.
    """
    values = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    return f".model {name}_card junctionref {values}\nn{name} {nodes} {name}_card"
