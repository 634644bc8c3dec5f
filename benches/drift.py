#!/usr/bin/env python3
"""Amplifier x - y over temperature at mid code"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from macro_run import BLOCKS, Runner  # noqa: E402

PROGRAM = "drift"
TEMPS = [-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125]
FIGURES = ["xy_early", "xy_late", "vref_late", "core_ok_low", "supply_ok_low"]

# Power-up and reading windows, in microseconds. core_ok rises about 8 us into
# the run at typical, and x - y has settled within 5 nV by 30 us.
STOP = 60
WINDOW = 5

# Each temperature is a deck of its own that powers the macro up with the code
# held. A fresh op of the macro lands on the zero-current state or on another
# branch at some temperatures, and a DC temperature sweep can step between
# operating points, but a power-up reaches the state that the part reaches.
DECK = """\
junctionref amplifier x - y at mid code, {temp} C
{includes}.temp {temp}

* supply ramp
vsup vdd 0 pwl(0 0 1u {{vdd}})

* controller levels at mid code, through the drivers' 100 Ohm
vlo lo_source 0 0
rlo lo_source lo 100
vhi hi_source 0 pwl(0 0 1u {{vdd}})
rhi hi_source hi 100

* macro
xdut vdd 0 vref ib1 ib2 lo lo lo lo lo hi lo lo lo supply_ok core_ok cmp junctionref_analog

* loads
cl vref 0 10p
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(vref) v(supply_ok) v(core_ok) v(xdut.x) v(xdut.y)
.control
set num_threads=1

* power up and settle
tran 50n {stop}u
let xy = v(xdut.x) - v(xdut.y)

* read x - y in the last two windows, and the logic outputs over the second half
meas tran xy_early avg xy from={early_start}u to={early_end}u
meas tran xy_late avg xy from={late_start}u to={stop}u
meas tran vref_late avg v(vref) from={late_start}u to={stop}u
meas tran core_ok_low min v(core_ok) from={half}u to={stop}u
meas tran supply_ok_low min v(supply_ok) from={half}u to={stop}u
echo "xy_early = $&xy_early"
echo "xy_late = $&xy_late"
echo "vref_late = $&vref_late"
echo "core_ok_low = $&core_ok_low"
echo "supply_ok_low = $&supply_ok_low"
.endc
.end
"""


RUNNER = Runner(PROGRAM)
fail = RUNNER.fail
environment = RUNNER.environment


def deck(temp, blocks=BLOCKS):
    return DECK.format(
        temp=temp,
        stop=STOP,
        half=STOP // 2,
        early_start=STOP - 3 * WINDOW,
        early_end=STOP - 2 * WINDOW,
        late_start=STOP - WINDOW,
        includes=RUNNER.includes(blocks),
    )


def simulate(folder, name, text):
    return RUNNER.simulate(folder, name, text)


def values(output, name):
    """Return the printed figures of one run, refusing a missing or garbled one."""
    found = {}
    for figure in FIGURES:
        matches = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)", output)
        if not matches:
            fail(f"{name} printed no {figure}")
        try:
            found[figure] = float(matches[-1])
        except ValueError:
            fail(f"{name} printed {figure} = {matches[-1]}, which is not a number")
    return found


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    print(f"{PROGRAM}: {len(TEMPS)} temperatures at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)

    # Simulate each temperature
    rows = []
    for temp in TEMPS:
        name = f"drift_{temp}.sp".replace("-", "m")
        found = values(simulate(folder, name, deck(temp)), name)
        print(f"{PROGRAM}: {temp:4d} C, x - y {found['xy_early'] * 1e3:8.4f} then {found['xy_late'] * 1e3:8.4f} mV, "
              f"VREF {found['vref_late']:.5f} V", flush=True)
        rows.append([temp] + [found[figure] for figure in FIGURES])

    # Write the table and measure it
    table = folder / "drift.data"
    with open(table, "w", encoding="utf-8") as handle:
        handle.write(" ".join(["temp"] + FIGURES) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    RUNNER.measure("drift", table, "--vdd", environment("SIGNOFF_VDD"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
