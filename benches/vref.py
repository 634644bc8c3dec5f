#!/usr/bin/env python3
"""VREF over temperature after calibration at 27 C"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from macro_run import BLOCKS, ROOT, Runner  # noqa: E402

PROGRAM = "vref"

LINES = ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "hold", "short", "strobe"]

# A VREF at 27 C in the sweep further than this from the end of the
# calibration means that the sweep found another operating point
HELD_TOLERANCE = 1e-3

# Temperature points, each read at the end of a transient from its own
# operating point. VREF must not move by more than SETTLE_TOLERANCE over the
# second half of that transient, and no point may lie further than
# SMOOTH_TOLERANCE from a polynomial of SMOOTH_DEGREE through all of them. A
# cubic missed the real bend that leakage gives some seeds above 100 C by
# 0.25 mV, while points that alternate between neighbours stay millivolts
# off any polynomial of a degree well under their number.
TEMPERATURES = tuple(range(-40, 126, 15))
POINT_STEP = "1u"
POINT_LENGTH = 20e-6
LONG_POINT_LENGTH = 60e-6
VREF_LOW = 1.14
VREF_HIGH = 1.26
POINT_NAMES = ["vref", "xy", "supply_ok", "core_ok", "settle"]
SETTLE_TOLERANCE = 20e-6
SMOOTH_TOLERANCE = 0.2e-3
SMOOTH_DEGREE = 5

# The calibration is the offset bench's deck, held at 27 C. Each edit must
# match that deck exactly once, so that a change there fails here loudly.
CALIBRATION_EDITS = [
    (".include $ROOT/cells/junctionref_analog.spice\n", "{includes}"),
    (".include $ROOT/benches/controller.spice\n",
     '.include "controller.spice"\n\n* calibration at 27 C whatever the corner\'s temperature\n.temp 27\n'),
]

# The sweep is a fresh deck with the lines on sources. A DC analysis after the
# calibration transient in the same run can land on another operating point
# of the loop, with core_ok low, while a fresh one finds the calibrated point.
# A DC temperature sweep, which starts each point from the last, lands on
# points millivolts apart at neighbouring temperatures while x - y stays
# smooth, so each temperature gets an operating point of its own and a short
# transient from it, and its VREF is read at the end of that transient.
SWEEP = """\
junctionref VREF over temperature with the code held
{includes}
.temp 27

* Go straight to source stepping. Gmin stepping fails at most operating points
* of this macro and triples the run's time, with the same result.
.option gminsteps=0

* supply and the levels that the controller left, each through its driver's 100 Ohm
vsup vdd 0 {{vdd}}
{sources}
* macro
xdut vdd 0 vref ib1 ib2 trim0 trim1 trim2 trim3 trim4 trim5 hold short strobe
+ supply_ok core_ok cmp junctionref_analog

* loads, as in the calibration
cl vref 0 10p
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vref) v(xdut.x) v(xdut.y) v(supply_ok) v(core_ok) {level_saves}
.control
set num_threads=1

* check the held point at 27 C
op
let xy_held = v(xdut.x) - v(xdut.y)
let vref_held = v(vref)
echo "xy_held = $&xy_held"
echo "vref_held = $&vref_held"

* read each temperature after a transient from its own operating point
* Steps of 15 C keep the run short, and the curve is smooth enough that the
* box loses under 0.1 mV between points.
set wr_vecnames
set wr_singlescale
foreach temperature {temperatures}
  option temp=$temperature

  * Run a point that ends off the loop's state again, long enough for the
  * start-up circuit to bring it back from its operating point.
  tran {step} {length}
  let last = length(time) - 1
  if (v(core_ok)[last] < {half}) | (v(vref)[last] < {vref_low}) | (v(vref)[last] > {vref_high})
    echo "note: the point at $temperature C ends off the loop's state, so it runs again for {long_length} s"
    tran {step} {long_length}
  end
  let vref = v(vref)
  let xy = v(xdut.x) - v(xdut.y)
  let supply_ok = v(supply_ok)
  let core_ok = v(core_ok)
{level_lets}
  wrdata point_$temperature vref xy supply_ok core_ok {level_names}
  destroy all
end
rusage time
.endc
.end
"""


RUNNER = Runner(PROGRAM)
fail = RUNNER.fail
environment = RUNNER.environment
includes = RUNNER.includes
value = RUNNER.value


def simulate(folder, name, deck):
    return RUNNER.simulate(folder, name, deck)


def calibrate(folder, blocks=BLOCKS):
    """Run the calibration and return its log and the level of each line."""
    controller = (ROOT / "benches" / "controller.spice").read_text()
    (folder / "controller.spice").write_text(controller.replace("$ROOT", str(ROOT)))
    deck = (ROOT / "benches" / "offset.sp").read_text()
    for old, new in CALIBRATION_EDITS:
        if deck.count(old) != 1:
            fail(f"benches/offset.sp holds '{old.strip()}' {deck.count(old)} times, expected once")
        deck = deck.replace(old, new.format(includes=includes(blocks)))
    text = simulate(folder, "calibration.sp", deck)

    # Take each line to a rail, refusing one that had not settled
    vdd = float(environment("SIGNOFF_VDD"))
    levels = {}
    for line in LINES:
        level = value(text, f"level_{line}")
        if abs(level - vdd / 2) < 0.4 * vdd / 2:
            fail(f"{line} is at {level:g} V at the end of the calibration")
        levels[line] = vdd if level > vdd / 2 else 0.0
    return text, levels


def sweep(folder, levels, blocks=BLOCKS):
    """Run the temperature points and write them to vref.data."""
    sources = "".join(
        f"vkeep_{line} {line}_keep 0 {'{vdd}' if levels[line] else 0}\n"
        f"rkeep_{line} {line}_keep {line} 100\n" for line in LINES
    )
    deck = SWEEP.format(
        includes=includes(blocks),
        sources=sources,
        level_saves=" ".join(f"v({line})" for line in LINES),
        temperatures=" ".join(f"{temp:g}" for temp in TEMPERATURES),
        step=POINT_STEP,
        length=f"{POINT_LENGTH:g}",
        long_length=f"{LONG_POINT_LENGTH:g}",
        half=f"{float(environment('SIGNOFF_VDD')) / 2:g}",
        vref_low=VREF_LOW,
        vref_high=VREF_HIGH,
        level_lets="\n".join(f"  let {line}_level = v({line})" for line in LINES),
        level_names=" ".join(f"{line}_level" for line in LINES),
    )
    text = simulate(folder, "sweep.sp", deck)
    write_points(folder, folder / "vref.data")
    return text


def write_points(folder, path):
    """Take the end of each temperature's transient into one wrdata table."""
    import numpy as np
    from measure.waveform import read_wrdata

    names = ["vref", "xy", "supply_ok", "core_ok"] + [f"{line}_level" for line in LINES]
    rows = []
    for temp in TEMPERATURES:
        data = read_wrdata(folder / f"point_{temp:g}", ["time"] + names)
        time = data["time"]
        if time[-1] < POINT_LENGTH * (1 - 1e-6) or time[0] > 0:
            fail(f"the transient at {temp:g} C runs from {time[0]:g} to {time[-1]:g} s, not 0 to {POINT_LENGTH:g} s "
                 "or more")
        settle = data["vref"][-1] - np.interp(time[-1] / 2, time, data["vref"])
        rows.append([temp] + [data[name][-1] for name in names[:4]] + [settle] + [data[name][-1] for name in names[4:]])
    columns = ["temp-sweep"] + POINT_NAMES + [f"{line}_level" for line in LINES]
    lines = [" ".join(f"{name:>18}" for name in columns)]
    lines += [" ".join(f"{value:18.11e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def check_sweep(folder, calibration, swept):
    """Check that the sweep kept the calibrated code and a conducting core."""
    import numpy as np
    from measure.waveform import read_wrdata

    names = ["temp-sweep", "vref", "supply_ok", "core_ok", "settle"] + [f"{line}_level" for line in LINES]
    data = read_wrdata(folder / "vref.data", names)
    temps = data["temp-sweep"]
    half = float(environment("SIGNOFF_VDD")) / 2

    # Check the macro's input lines
    for line in LINES:
        levels = data[f"{line}_level"]
        if np.any(np.abs(levels - half) < 0.4 * half) or len(set(levels > half)) > 1:
            fail(f"{line} did not keep one logic level through the sweep")

    # Check that the core stayed in its window
    for signal in ("supply_ok", "core_ok"):
        low = temps[data[signal] < half]
        if low.size:
            fail(f"{signal} is low at {low[0]:g} C in the sweep, so the core is not at its operating point")

    # Check that every point was read at a stable state
    moving = temps[np.abs(data["settle"]) > SETTLE_TOLERANCE]
    if moving.size:
        worst = np.max(np.abs(data["settle"])) * 1e3
        fail(f"VREF still moves at {moving[0]:g} C, by up to {worst:.4f} mV over the second half of its transient")

    # Check that the points lie on a smooth curve
    fit = np.polyval(np.polyfit(temps, data["vref"], SMOOTH_DEGREE), temps)
    departure = np.abs(data["vref"] - fit)
    worst = int(np.argmax(departure))
    print(f"{PROGRAM}: points within {departure[worst] * 1e3:.4f} mV of a smooth curve, worst at {temps[worst]:g} C")
    if departure[worst] > SMOOTH_TOLERANCE:
        fail(f"VREF at {temps[worst]:g} C lies {departure[worst] * 1e3:.3f} mV off a smooth curve through the points")

    # Compare the held point at 27 C with the end of the calibration
    vref_calibrated = value(calibration, "vref_end")
    vref_held = value(swept, "vref_held")
    xy_calibrated = value(calibration, "xy_after")
    xy_held = value(swept, "xy_held")
    print(f"{PROGRAM}: VREF {vref_calibrated:.6f} V after calibration, {vref_held:.6f} V held")
    print(f"{PROGRAM}: x - y {xy_calibrated * 1e3:.4f} mV after calibration, {xy_held * 1e3:.4f} mV held",
          flush=True)
    if abs(vref_held - vref_calibrated) > HELD_TOLERANCE:
        fail(f"VREF held at 27 C is {vref_held:.6f} V, not the calibrated {vref_calibrated:.6f} V")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    calibration, levels = calibrate(folder)

    # Print the code, trim5 the most significant bit
    code = sum(1 << bit for bit in range(6) if levels[f"trim{bit}"])
    print(f"code = {code}")

    swept = sweep(folder, levels)
    check_sweep(folder, calibration, swept)

    # Measure the sweep
    RUNNER.measure("tempco", folder / "vref.data")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.exit(main())
