"""Start-up time into the VREF window"""

import sys

from measure import report
from measure.powerup import VREF_HIGH, VREF_LOW, after_start
from measure.settle import window_entry
from measure.waveform import MeasureError, read_wrdata

PROGRAM = "startup"


def startup_time(time, vref, start, vector="vref"):
    """Return the time from start until VREF enters its window for good (s), and a note.

    A record that ends outside the window counts as starting at its end, a
    lower bound, so that a start-up that never happens still gives a figure
    that fails its row.
    """
    time, vref = after_start(time, start, vref)
    if VREF_LOW <= vref[-1] <= VREF_HIGH:
        return window_entry(time, vref, VREF_LOW, VREF_HIGH) - start, None
    note = (f"{vector} ends at {vref[-1]:.4f} V, outside {VREF_LOW} to {VREF_HIGH} V, "
            f"so its start-up time is taken as the record's end, a lower bound")
    return time[-1] - start, note


def startup_figures(time, vectors, start, name, vector, alone=None, lead_name="lead_us"):
    """Return the figures and the notes of one start-up record."""
    aided, note = startup_time(time, vectors[vector], start, vector)
    figures = [(name, aided * 1e6)]
    notes = [note] if note else []
    if alone is not None:
        unaided, note = startup_time(time, vectors[alone], start, alone)
        figures.append((lead_name, (unaided - aided) * 1e6))
        notes += [note] if note else []
    return figures, notes


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Time for VREF to enter its window for good")
    parser.add_argument("file", help="wrdata file with time and the VREF vectors")
    parser.add_argument("--start", type=float, required=True, help="start of the supply ramp (s)")
    parser.add_argument("--vector", default="vref", help="name of the VREF vector")
    parser.add_argument("--alone", help="VREF vector of the same state without the start-up circuit's drive")
    parser.add_argument("--name", type=report.figure_name, default="start_us", help="printed figure name")
    parser.add_argument("--lead-name", type=report.figure_name, default="lead_us",
                        help="printed name of the unaided start-up time less the aided one")
    args = parser.parse_args(argv)

    names = ["time", args.vector] + ([args.alone] if args.alone else [])
    vectors = read_wrdata(args.file, names)
    figures, notes = startup_figures(
        vectors["time"], vectors, args.start, args.name, args.vector, args.alone, args.lead_name
    )
    report.emit(PROGRAM, figures, notes, samples=vectors["time"].size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
