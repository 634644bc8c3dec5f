"""Overshoot and settling of a small step response"""

import sys

import numpy as np

from measure import report
from measure.waveform import MeasureError, read_wrdata

PROGRAM = "step"

# A step smaller than this is lost in the simulator's tolerances
MIN_STEP = 1e-5

# Settling band, as a share of the step
BAND = 0.05


def step_figures(time, signal, step_time, end_time, before=1e-6):
    """Return the overshoot in percent and the settling time in ns of one step.

    The level before the step is the mean over `before` seconds ahead of it,
    and the final level the mean over the last fifth of the window.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 10 or time.size != signal.size:
        raise MeasureError("the record is too short or its vectors differ in length")
    if step_time - before < time[0] or end_time > time[-1] or end_time <= step_time:
        raise MeasureError(
            f"the window {step_time - before:g} to {end_time:g} s is not inside the record "
            f"{time[0]:g} to {time[-1]:g} s"
        )

    # Take the levels before and after the step
    ahead = (time >= step_time - before) & (time < step_time)
    window = (time >= step_time) & (time <= end_time)
    tail = window & (time >= end_time - (end_time - step_time) / 5)
    if not ahead.any() or tail.sum() < 2:
        raise MeasureError("too few samples before the step or at the end of its window")
    initial = signal[ahead].mean()
    final = signal[tail].mean()
    step = final - initial
    if abs(step) < MIN_STEP:
        raise MeasureError(f"the signal moved by {step:g} V, so no step was seen")

    # Measure the excursion beyond the final level, in the direction of the step
    excursion = np.max((signal[window] - final) * np.sign(step))
    overshoot = max(excursion, 0.0) / abs(step) * 100

    # Find the last sample outside the band
    outside = np.nonzero(np.abs(signal[window] - final) > BAND * abs(step))[0]
    times = time[window]
    if outside.size and times[outside[-1]] >= end_time - (end_time - step_time) / 5:
        raise MeasureError("the signal leaves the settling band in the last fifth of the window, "
                           "so the step has not settled")
    settle = (times[outside[-1] + 1] - step_time) if outside.size else 0.0
    return overshoot, settle * 1e9


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Overshoot and settling time of a step response")
    parser.add_argument("file", help="wrdata file with time and the signal")
    parser.add_argument("--vector", required=True, help="name of the signal's vector")
    parser.add_argument("--step", type=float, required=True, help="time of the step (s)")
    parser.add_argument("--end", type=float, required=True, help="end of the step's window (s)")
    parser.add_argument("--name", type=report.figure_name, required=True, help="prefix of the printed figures")
    args = parser.parse_args(argv)

    vectors = read_wrdata(args.file, ["time", args.vector])
    overshoot, settle = step_figures(vectors["time"], vectors[args.vector], args.step, args.end)
    report.emit(PROGRAM, [(f"{args.name}_overshoot_pct", overshoot), (f"{args.name}_settle_ns", settle)],
                samples=vectors["time"].size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
