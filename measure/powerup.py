"""Power-up settling time"""

import sys

import numpy as np

from measure import report
from measure.settle import first_rise, rises, settle_time
from measure.waveform import MeasureError, read_wrdata

PROGRAM = "powerup"
VREF_LOW = 1.14
VREF_HIGH = 1.26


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
    figures.append(("vref_v", final))
    return figures, notes


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Power-up settling time of VREF")
    parser.add_argument("file", help="wrdata file with time, vref and done")
    parser.add_argument("--start", type=float, required=True, help="start of the supply ramp (s)")
    parser.add_argument("--band", type=float, default=2e-3, help="settling band around final VREF (V)")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage, done's threshold is half of it (V)")
    args = parser.parse_args(argv)
    if not args.band > 0 or not args.vdd > 0:
        parser.error("--band and --vdd must be positive")

    vectors = read_wrdata(args.file, ["time", "vref", "done"])
    figures, notes = powerup_figures(
        vectors["time"], vectors["vref"], vectors["done"], args.start, args.band, args.vdd
    )
    report.emit(PROGRAM, figures, notes, samples=vectors["time"].size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
