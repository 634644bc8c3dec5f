"""Loop gain from Middlebrook's double injection"""

import sys

import numpy as np

from measure import report
from measure.waveform import MeasureError, read_wrdata

PROGRAM = "loop"


def _ratio(numerator, denominator, what):
    numerator = np.asarray(numerator, dtype=complex)
    denominator = np.asarray(denominator, dtype=complex)
    if numerator.shape != denominator.shape:
        raise MeasureError(f"{what} probes differ in length")
    if np.any(denominator == 0):
        raise MeasureError(f"forward {what} is zero at some frequency")
    return -numerator / denominator


def voltage_ratio(v_forward, v_return):
    """Return Tv = -v_return / v_forward of the voltage-injection run."""
    return _ratio(v_return, v_forward, "voltage")


def current_ratio(i_forward, i_return):
    """Return Ti = -i_return / i_forward of the current-injection run.

    Both currents flow around the loop in one direction: i_forward from the
    injection node into the forward side, i_return from the return side into
    the injection node.
    """
    return _ratio(i_return, i_forward, "current")


def loop_gain(tv, ti):
    """Return T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("Tv and Ti differ in length")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


def phase_margin(freq, t):
    """Return (pm_deg, crossover_hz, dc_gain_db) of the loop gain T(f)."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.shape != t.shape:
        raise MeasureError(f"{freq.size} frequencies and {t.size} loop gain values")
    if freq.size < 2:
        raise MeasureError("sweep is too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise MeasureError("loop gain holds NaN or infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not positive and increasing")

    magnitude = np.abs(t)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| starts below 1 ({20 * np.log10(magnitude[0]):.1f} dB)")

    # Refuse a loop that starts with positive feedback, whose margin would read high
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"T has phase {phase[0]:.0f} deg at {freq[0]:g} Hz, so the feedback is positive "
            "there or a probe is reversed"
        )

    # Find the first fall through unity gain
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasureError(f"|T| never falls through 1 up to {freq[-1]:g} Hz")
    k = falls[0]

    # Interpolate in log frequency
    log_freq = np.log(freq[k : k + 2])
    log_magnitude = np.log(magnitude[k : k + 2])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    crossover = float(np.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0])))
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])

    return float(180 + crossing_phase), crossover, float(20 * np.log10(magnitude[0]))


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Phase margin from a Middlebrook double injection")
    parser.add_argument("file", help="wrdata file of an AC run with frequency vf vr if ir")
    args = parser.parse_args(argv)

    vectors = read_wrdata(args.file, ["frequency", "vf", "vr", "if", "ir"], complex_data=True)
    tv = voltage_ratio(vectors["vf"], vectors["vr"])
    ti = current_ratio(vectors["if"], vectors["ir"])
    pm, crossover, dc_gain = phase_margin(vectors["frequency"], loop_gain(tv, ti))
    figures = [("pm_deg", pm), ("ugf_hz", crossover), ("dc_gain_db", dc_gain)]
    report.emit(PROGRAM, figures, samples=vectors["frequency"].size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
