"""Supply detector trips and the regulation floor on a slow ramp"""

import sys

import numpy as np

from measure import report
from measure.waveform import MeasureError, read_wrdata

PROGRAM = "detector"

# The loop is out of regulation once x - y has left its value at the top of
# the ramp by more than the residual offset that calibration must reach
REGULATION_BAND = 1e-3

# A logic level is read against half the supply, which is meaningless below this
LOGIC_SUPPLY = 0.5


def _crossings(share, rising):
    """Return the sample indices where share crosses one half in one direction."""
    below = share < 0.5
    if rising:
        return np.flatnonzero(below[:-1] & ~below[1:])
    return np.flatnonzero(~below[:-1] & below[1:])


def _interpolate(x, y, k, level):
    fraction = (level - y[k]) / (y[k + 1] - y[k])
    return float(x[k] + fraction * (x[k + 1] - x[k]))


def trips(supply, supply_ok):
    """Return the supply at the rising trip on the up-ramp and at the falling trip on the down-ramp."""
    top = int(np.argmax(supply))
    if top == 0 or top == supply.size - 1:
        raise MeasureError("the supply does not rise to a top and fall again")
    share = np.where(supply > LOGIC_SUPPLY, supply_ok / np.maximum(supply, LOGIC_SUPPLY), 0.0)

    # Find the rising trip, exactly once on the up-ramp
    if share[0] >= 0.5:
        raise MeasureError(f"supply_ok is high at the start of the record, at {supply[0]:.4g} V")
    up = _crossings(share[:top + 1], rising=True)
    if up.size == 0:
        raise MeasureError("supply_ok never rises on the up-ramp")
    if up.size > 1 or np.any(_crossings(share[:top + 1], rising=False) > up[0]):
        raise MeasureError(f"supply_ok rises {up.size} times on the up-ramp or falls again after its rise")
    rise = _interpolate(supply, share, up[0], 0.5)

    # Find the falling trip on the down-ramp
    down = _crossings(share[top:], rising=False)
    if down.size == 0:
        raise MeasureError("supply_ok never falls on the down-ramp")
    fall = _interpolate(supply[top:], share[top:], down[0], 0.5)
    return rise, fall


def regulation_floor(supply, xy):
    """Return the supply on the down-ramp at which x - y leaves its value at the top."""
    top_level = supply.max()
    flat = np.flatnonzero(supply >= top_level - 1e-3)
    reference = float(np.mean(xy[flat]))
    after = np.arange(flat[-1], supply.size)
    away = after[np.abs(xy[after] - reference) > REGULATION_BAND]
    if away.size == 0:
        raise MeasureError(f"x - y stays within {REGULATION_BAND * 1e3:g} mV to the end of the down-ramp")
    k = away[0]
    if k == 0:
        raise MeasureError("x - y is out of regulation at the top of the ramp")
    return float(supply[k])


def detector_figures(supply, supply_ok, xy):
    """Return the trips, the regulation floor and the margins between them."""
    rise, fall = trips(supply, supply_ok)
    floor = regulation_floor(supply, xy)
    return [
        ("rise_v", rise),
        ("fall_v", fall),
        ("floor_v", floor),
        ("hysteresis_mv", (rise - fall) * 1e3),
        ("fall_above_floor_mv", (fall - floor) * 1e3),
    ]


def main(argv=None):
    parser = report.Parser(prog=PROGRAM, description="Detector trips and regulation floor on a slow ramp")
    parser.add_argument("file", help="wrdata file with time, supply, supply_ok and xy")
    parser.add_argument("--start", type=float, default=0.0,
                        help="time from which the record is read, after the power-up transient (s)")
    args = parser.parse_args(argv)

    vectors = read_wrdata(args.file, ["time", "supply", "supply_ok", "xy"])
    keep = vectors["time"] >= args.start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples at or after --start {args.start:g} s")
    figures = detector_figures(vectors["supply"][keep], vectors["supply_ok"][keep], vectors["xy"][keep])
    report.emit(PROGRAM, figures, samples=vectors["time"].size)


if __name__ == "__main__":
    sys.exit(report.run(PROGRAM, main, sys.argv[1:]))
