"""Power-up settling time"""

import sys

import numpy as np

from measure import report
from measure.settle import checked_record, first_rise, rises, settle_time
from measure.waveform import MeasureError, read_wrdata

PROGRAM = "powerup"
VREF_LOW = 1.14
VREF_HIGH = 1.26
NOISE_FLOOR = 1e-3


def after_start(time, start, *signals):
    """Return the samples at or after start."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples at or after --start {start:g} s")
    return (time[keep],) + tuple(signal[keep] for signal in signals)


def powerup_figures(time, vref, done, start, band, vdd):
    """Return the figures and the notes of one power-up record."""
    time, vref, done = after_start(time, start, vref, done)
    threshold = vdd / 2
    final = float(vref[-1])
    notes = []

    # Check that the calibration finished
    done_rose = rises(time, done, threshold)
    if not done_rose:
        notes.append(f"done never rose through {threshold:g} V, so no settle_us")
    elif done[-1] < threshold:
        notes.append("done rose and fell again before the end of the record, so no settle_us")

    # Check the final VREF
    if not VREF_LOW <= final <= VREF_HIGH:
        notes.append(
            f"final VREF {final:.4f} V lies outside {VREF_LOW} to {VREF_HIGH} V, so no settle_us"
        )

    figures = []
    if not notes:
        done_time = first_rise(time, done, threshold)
        vref_time = settle_time(time, vref, band)
        figures.append(("settle_us", (max(done_time, vref_time) - start) * 1e6))
        figures.append(("done_error_mv", abs(np.interp(done_time, time, vref) - final) * 1e3))
    figures.append(("vref_v", final))
    return figures, notes


def reset_lead(time, supply, supply_ok, valid):
    """Return how long after the supply first reaches valid supply_ok first exceeds half the supply.

    Every sample counts, so a supply_ok above half the supply at any point
    before the supply is valid gives a negative lead. A millivolt of margin
    keeps the simulator's rounding at zero supply from counting as high.
    """
    time, supply = checked_record(time, supply)
    time, supply_ok = checked_record(time, supply_ok)
    high = np.flatnonzero(supply_ok > supply / 2 + NOISE_FLOOR)
    if high.size == 0:
        raise MeasureError("supply_ok never rose above half the supply")
    valid_time = first_rise(time, supply, valid) if supply[0] < valid else float(time[0])
    return float(time[high[0]]) - valid_time


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Power-up settling time of VREF")
    parser.add_argument("file", help="wrdata file with time, vref and done")
    parser.add_argument("--start", type=float, required=True, help="start of the supply ramp (s)")
    parser.add_argument("--band", type=float, default=2e-3, help="settling band around final VREF (V)")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage, done's threshold is half of it (V)")
    parser.add_argument("--reset-below", type=float,
                        help="also print reset_ns, from the supply reaching this level to supply_ok's first "
                             "sample above half the supply, read from the supply and supply_ok columns (V)")
    args = parser.parse_args(argv)
    if not args.band > 0 or not args.vdd > 0:
        parser.error("--band and --vdd must be positive")
    if args.reset_below is not None and not 0 < args.reset_below < args.vdd:
        parser.error("--reset-below must lie between 0 and --vdd")

    names = ["time", "vref", "done"]
    if args.reset_below is not None:
        names += ["supply", "supply_ok"]
    vectors = read_wrdata(args.file, names)
    figures, notes = powerup_figures(
        vectors["time"], vectors["vref"], vectors["done"], args.start, args.band, args.vdd
    )
    if args.reset_below is not None:
        lead = reset_lead(vectors["time"], vectors["supply"], vectors["supply_ok"], args.reset_below)
        figures.append(("reset_ns", lead * 1e9))
    report.emit(PROGRAM, figures, notes, samples=vectors["time"].size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
