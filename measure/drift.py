"""Drift of the amplifier's x - y over temperature"""

import sys

import numpy as np

from measure import report
from measure.waveform import MeasureError, read_wrdata

PROGRAM = "drift"
COLUMNS = ["temp", "xy_early", "xy_late", "vref_late", "core_ok_low", "supply_ok_low"]
MIN_POINTS = 9
SPAN = (-40.0, 125.0)
SPAN_SLACK = 1e-3
VREF_WINDOW = (1.14, 1.26)

# x - y in the two reading windows may differ by this much at a settled point
SETTLE_TOLERANCE = 2e-6


def check_points(data, vdd):
    """Refuse a table whose points are too few, short of the range or not settled."""
    temps = data["temp"]
    if temps.size < MIN_POINTS:
        raise MeasureError(f"{temps.size} temperatures, at least {MIN_POINTS} are needed")
    low, high = SPAN
    if temps[0] > low + SPAN_SLACK or temps[-1] < high - SPAN_SLACK:
        raise MeasureError(f"temperatures {temps[0]:g} to {temps[-1]:g} C do not reach {low:g} to {high:g} C")

    # Check the logic outputs and VREF
    half = vdd / 2
    for name in ("supply_ok", "core_ok"):
        low_points = temps[data[f"{name}_low"] < half]
        if low_points.size:
            raise MeasureError(f"{name} falls low at {low_points[0]:g} C, so the core is not at its operating point")
    vref = data["vref_late"]
    outside = temps[(vref < VREF_WINDOW[0]) | (vref > VREF_WINDOW[1])]
    if outside.size:
        first = int(np.flatnonzero(temps == outside[0])[0])
        raise MeasureError(f"VREF is {vref[first]:.4f} V at {outside[0]:g} C, outside "
                           f"{VREF_WINDOW[0]:g} to {VREF_WINDOW[1]:g} V")

    # Check that x - y has stopped moving
    moved = np.abs(data["xy_late"] - data["xy_early"])
    worst = int(np.argmax(moved))
    if moved[worst] > SETTLE_TOLERANCE:
        raise MeasureError(f"x - y at {temps[worst]:g} C still moves by {moved[worst] * 1e6:.2f} uV "
                           f"between the reading windows, more than {SETTLE_TOLERANCE * 1e6:g} uV")


def drift(temps, xy):
    """Return the largest x - y less the smallest, and the temperatures of both."""
    temps = np.asarray(temps, dtype=float)
    xy = np.asarray(xy, dtype=float)
    if temps.ndim != 1 or temps.shape != xy.shape or temps.size < 2:
        raise MeasureError(f"{temps.size} temperatures and {xy.size} values of x - y")
    highest = int(np.argmax(xy))
    lowest = int(np.argmin(xy))
    return float(xy[highest] - xy[lowest]), float(temps[highest]), float(temps[lowest])


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Drift of x - y over temperature at a held code")
    parser.add_argument("file", help="table of the bench's points, one temperature a line")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the run (V)")
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        raise MeasureError(f"supply {args.vdd:g} V is not positive")

    data = read_wrdata(args.file, COLUMNS)
    check_points(data, args.vdd)
    span, highest, lowest = drift(data["temp"], data["xy_late"])
    notes = [f"x - y is highest at {highest:g} C and lowest at {lowest:g} C"]
    report.emit(PROGRAM, [("drift_mv", span * 1e3)], notes, samples=data["temp"].size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
