"""Start-up time into the VREF window"""

import sys

from measure import report
from measure.powerup import VREF_HIGH, VREF_LOW, after_start
from measure.settle import window_entry
from measure.waveform import read_wrdata

PROGRAM = "startup"


def startup_figures(time, vref, start, name="start_us", vector="vref"):
    """Return the figures and the notes of one start-up record."""
    time, vref = after_start(time, start, vref)
    if not VREF_LOW <= vref[-1] <= VREF_HIGH:
        note = (
            f"{vector} ends at {vref[-1]:.4f} V, outside {VREF_LOW} to {VREF_HIGH} V, so no {name}"
        )
        return [], [note]
    entry = window_entry(time, vref, VREF_LOW, VREF_HIGH)
    return [(name, (entry - start) * 1e6)], []


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Time for VREF to enter its window for good")
    parser.add_argument("file", help="wrdata file with time and the VREF vector")
    parser.add_argument("--start", type=float, required=True, help="start of the supply ramp (s)")
    parser.add_argument("--vector", default="vref", help="name of the VREF vector")
    parser.add_argument("--name", type=report.figure_name, default="start_us", help="printed figure name")
    args = parser.parse_args(argv)

    vectors = read_wrdata(args.file, ["time", args.vector])
    figures, notes = startup_figures(
        vectors["time"], vectors[args.vector], args.start, args.name, args.vector
    )
    report.emit(PROGRAM, figures, notes, samples=vectors["time"].size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
