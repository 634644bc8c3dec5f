"""Bias output compliance"""

import sys

import numpy as np

from measure import report
from measure.waveform import MeasureError, read_wrdata

PROGRAM = "compliance"

# The sweep must reach the supply within this much
SUPPLY_TOLERANCE = 1e-3

# An output carrying less than this at the reference voltage is off
MIN_CURRENT = 1e-9


def compliance_figures(pin, current, reference=1.0, start=0.35, vdd=None):
    """Return the largest change of the current from its value at the reference
    pin voltage, in percent of that value, over pin voltages from start up,
    and the pin voltage where it occurs.
    """
    pin = np.asarray(pin, dtype=float)
    current = np.asarray(current, dtype=float)
    if pin.size < 3 or pin.size != current.size:
        raise MeasureError("the sweep is too short or its vectors differ in length")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("the pin voltage does not rise through the sweep")
    if not start < reference:
        raise MeasureError(f"the start {start:g} V is not below the reference {reference:g} V")

    # Check that the sweep covers its range
    if pin[0] > start or pin[-1] < reference:
        raise MeasureError(
            f"the sweep runs from {pin[0]:g} to {pin[-1]:g} V and does not cover "
            f"{start:g} to {reference:g} V"
        )
    if vdd is not None and pin[-1] < vdd - SUPPLY_TOLERANCE:
        raise MeasureError(f"the sweep ends at {pin[-1]:g} V, short of the supply {vdd:g} V")

    # Take the current at the reference voltage
    nominal = float(np.interp(reference, pin, current))
    if nominal < MIN_CURRENT:
        raise MeasureError(
            f"the output carries {nominal:g} A at {reference:g} V, so it is off or its sign is wrong"
        )

    # Find the largest change from start up, the start itself included
    keep = pin > start
    voltages = np.concatenate([[start], pin[keep]])
    currents = np.concatenate([[np.interp(start, pin, current)], current[keep]])
    change = np.abs(currents - nominal) / nominal * 100
    worst = int(np.argmax(change))
    return float(change[worst]), float(voltages[worst]), nominal


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Largest change of a bias output's current over its pin voltage")
    parser.add_argument("file", help="wrdata file of one output's sweep, with the vectors pin and current")
    parser.add_argument("--reference", type=float, default=1.0, help="pin voltage of the reference current (V)")
    parser.add_argument("--start", type=float, default=0.35, help="lowest pin voltage judged (V)")
    parser.add_argument("--vdd", type=float, help="supply, which the sweep must reach (V)")
    args = parser.parse_args(argv)

    vectors = read_wrdata(args.file, ["pin", "current"])
    change, voltage, nominal = compliance_figures(
        vectors["pin"], vectors["current"], args.reference, args.start, args.vdd
    )
    print(f"{PROGRAM}: {nominal * 1e6:.4g} uA at {args.reference:g} V, "
          f"largest change {change:.3g}% at {voltage:.3g} V")
    report.emit(PROGRAM, [("deviation_pct", change)], samples=vectors["pin"].size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
