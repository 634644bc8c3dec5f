"""Box-method temperature coefficient"""

import sys

import numpy as np

from measure import report
from measure.waveform import MeasureError, read_wrdata

PROGRAM = "tempco"
SPAN_SLACK = 1e-3


def _sweep(temps, vref):
    temps = np.asarray(temps, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if temps.ndim != 1 or temps.shape != vref.shape:
        raise MeasureError(f"sweep has {temps.size} temperatures and {vref.size} values")
    if temps.size < 3:
        raise MeasureError(f"sweep of {temps.size} point(s) is too short, at least 3 are needed")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vref))):
        raise MeasureError("sweep holds NaN or infinity")
    if np.any(np.diff(temps) <= 0):
        raise MeasureError("temperatures are not in increasing order")
    return temps, vref


def value_at(temps, vref, temp):
    """Return VREF at temp, interpolated between sweep points."""
    temps, vref = _sweep(temps, vref)
    if not temps[0] <= temp <= temps[-1]:
        raise MeasureError(f"sweep {temps[0]:g} to {temps[-1]:g} C does not span {temp:g} C")
    return float(np.interp(temp, temps, vref))


def box_tempco(temps, vref, nominal_temp=27):
    """Return the box-method tempco in ppm/C, referred to VREF at nominal_temp."""
    temps, vref = _sweep(temps, vref)
    nominal = value_at(temps, vref, nominal_temp)
    if not nominal > 0:
        raise MeasureError(f"VREF at {nominal_temp:g} C is {nominal:g} V, not positive")
    box = (vref.max() - vref.min()) / (nominal * (temps[-1] - temps[0]))
    return float(box * 1e6)


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Box-method tempco of VREF over a temperature sweep")
    parser.add_argument("file", help="wrdata file of a temperature sweep")
    parser.add_argument("--scale", default="temp-sweep", help="name of the temperature scale")
    parser.add_argument("--vector", default="vref", help="name of the VREF vector")
    parser.add_argument("--nominal", type=float, default=27.0, help="temperature of vref_v (C)")
    parser.add_argument(
        "--span", type=float, nargs=2, default=[-40.0, 125.0], metavar=("LOW", "HIGH"),
        help="temperatures that the sweep must reach (C)",
    )
    args = parser.parse_args(argv)

    vectors = read_wrdata(args.file, [args.scale, args.vector])
    temps = vectors[args.scale]
    vref = vectors[args.vector]

    # Refuse a sweep short of the range, which would shrink the box
    low, high = args.span
    if temps[0] > low + SPAN_SLACK or temps[-1] < high - SPAN_SLACK:
        raise MeasureError(
            f"sweep {temps[0]:g} to {temps[-1]:g} C does not reach {low:g} to {high:g} C"
        )

    tempco = box_tempco(temps, vref, args.nominal)
    figures = [
        ("vref_v", value_at(temps, vref, args.nominal)),
        ("vref_min_v", float(vref.min())),
        ("vref_max_v", float(vref.max())),
        ("tempco_ppm", tempco),
    ]
    report.emit(PROGRAM, figures, samples=temps.size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
