#!/usr/bin/env python3
"""VREF over temperature after calibration at 27 C"""

import os
import re
import subprocess
import sys
from pathlib import Path

PROGRAM = "vref"
ROOT = Path(__file__).resolve().parent.parent
LINES = ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "hold", "short", "strobe"]
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|^undefined parameter|too (few|many) parameters", re.I)

# Hold network between the controller and the macro's input buffers. A DC
# analysis after the transient finds every controller output back at 0, so the
# controller cannot carry its code into the sweep. During the calibration each
# line runs from the controller (its own 100 Ohm driver) through rlink to the
# macro. Before the sweep, rlink is opened and rkeep closed, so that a bench
# source drives the level that the controller left through the same 100 Ohm.
HOLD_LINK = """\
rlink_{line} {line}_ctl {line} 1
vkeep_{line} {line}_keep 0 dc 0
rkeep_{line} {line}_keep {line} 1e12
"""

DECK = """\
junctionref VREF over temperature after calibration at 27 C
.include "{header}"
.include "{netlist}"
.include "{root}/cells/junctionref_analog.spice"
.include "controller.spice"

* calibration at 27 C whatever the corner's temperature
.temp 27

* supply, up in 100 ns, and at vdd in the sweep
vsup vdd 0 dc {{vdd}} pwl(0 0 100n {{vdd}})

* 1 MHz clock through 1 kOhm with 5 ns edges
vclock clock_source 0 pulse(0 {{vdd}} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
cclock clk 0 5f

* macro and controller
xdut vdd 0 vref ib1 ib2 trim0 trim1 trim2 trim3 trim4 trim5 hold short strobe
+ supply_ok core_ok cmp junctionref_analog
xcal vdd 0 clk supply_ok core_ok cmp trim0_ctl trim1_ctl trim2_ctl trim3_ctl trim4_ctl trim5_ctl
+ hold_ctl short_ctl strobe_ctl done controller

* hold network
{hold_network}
* loads
cl vref 0 10p
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(vref) v(done) v(supply_ok) v(core_ok) v(xdut.x) v(xdut.y) {saved}
.control

* Calibrate, stopping 5 us after done. The run first halts at done and then
* at the time computed from it, because a stop condition needs a number.
stop when v(done) > 0.9
tran 20n 200u
let done_time = time[length(time)-1]
if done_time > 199u
  echo "error: done never rose in 200 us"
  quit 1
end
let end_time = done_time + 5u
delete all
stop when time > $&end_time
resume
delete all
rusage time

* calibrated state
let half = v(vdd)[length(v(vdd))-1]/2
let xy = v(xdut.x) - v(xdut.y)
let window_start = end_time - 1u
meas tran xy_calibrated avg xy from=$&window_start to=$&end_time
let vref_calibrated = v(vref)[length(v(vref))-1]
echo "vref_calibrated = $&vref_calibrated"
let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  let level = v($bit)[length(v($bit))-1]
  if level > half
    let code = code + weight
  end
  let weight = weight * 2
end
echo "code = $&code"

* Move every line to its keep source at the level that the controller left.
* A level away from both rails means that the controller had not settled.
foreach line {lines}
  let level = v($line)[length(v($line))-1]
  if abs(level - half) < 0.4 * half
    echo "error: $line is at $&level V at the end of the calibration"
    quit 1
  end
  let held = 0
  if level > half
    let held = 2 * half
  end
  alter rlink_$line resistance = 1e12
  alter rkeep_$line resistance = 100
  alter vkeep_$line dc = $&held
end

* held point at 27 C
op
let xy_held = v(xdut.x) - v(xdut.y)
let vref_held = v(vref)
echo "xy_held = $&xy_held"
echo "vref_held = $&vref_held"

* temperature sweep with the code held
dc temp -40 125 5
rusage time
let vref = v(vref)
let xy = v(xdut.x) - v(xdut.y)
let supply_ok = v(supply_ok)
let core_ok = v(core_ok)
{level_lets}
set wr_vecnames
set wr_singlescale
wrdata vref.data vref xy supply_ok core_ok {level_names}
.endc
.end
"""


def fail(message):
    print(f"{PROGRAM}: error: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set; run this bench through signoff")
    return value


def write_deck(folder):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # Copy the controller with the project root filled in
    controller = (ROOT / "benches" / "controller.spice").read_text()
    (folder / "controller.spice").write_text(controller.replace("$ROOT", str(ROOT)))

    # Fill in the deck
    deck = DECK.format(
        header=header,
        netlist=netlist,
        root=ROOT,
        hold_network="".join(HOLD_LINK.format(line=line) for line in LINES),
        saved=" ".join(f"v({line})" for line in LINES),
        lines=" ".join(LINES),
        level_lets="\n".join(f"let {line}_level = v({line})" for line in LINES),
        level_names=" ".join(f"{line}_level" for line in LINES),
    )
    path = folder / "vref.sp"
    path.write_text(deck)
    return path


def simulate(folder, deck):
    print(f"{PROGRAM}: simulating {deck.name} at {os.environ.get('SIGNOFF_CORNER', '?')}"
          f", seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)
    log = folder / "vref.log"
    with open(log, "w", encoding="utf-8") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(encoding="utf-8", errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        fail(f"ngspice: {errors[0]}; see {log}")
    if done.returncode != 0:
        fail(f"ngspice exited with code {done.returncode}; see {log}")
    return text


def value(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        fail(f"the simulation printed no {name}")
    return float(found[-1])


def check_sweep(folder, text):
    """Check that the sweep kept the calibrated code and a conducting core."""
    import numpy as np
    from measure.waveform import read_wrdata

    names = ["temp-sweep", "supply_ok", "core_ok"] + [f"{line}_level" for line in LINES]
    sweep = read_wrdata(folder / "vref.data", names)
    temps = sweep["temp-sweep"]
    half = float(environment("SIGNOFF_VDD")) / 2

    # Check the macro's input lines
    for line in LINES:
        levels = sweep[f"{line}_level"]
        if np.any(np.abs(levels - half) < 0.4 * half) or len(set(levels > half)) > 1:
            fail(f"{line} did not keep one logic level through the sweep")

    # Check that the core stayed in its window
    for signal in ("supply_ok", "core_ok"):
        low = temps[sweep[signal] < half]
        if low.size:
            fail(f"{signal} is low at {low[0]:g} C in the sweep, so the core is not at its operating point")

    # Compare the held point at 27 C with the end of the calibration
    vref_calibrated = value(text, "vref_calibrated")
    vref_held = value(text, "vref_held")
    xy_calibrated = value(text, "xy_calibrated")
    xy_held = value(text, "xy_held")
    print(f"{PROGRAM}: VREF {vref_calibrated:.6f} V after calibration, {vref_held:.6f} V held")
    print(f"{PROGRAM}: x - y {xy_calibrated * 1e3:.4f} mV after calibration, {xy_held * 1e3:.4f} mV held",
          flush=True)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    deck = write_deck(folder)
    text = simulate(folder, deck)
    print(f"code = {value(text, 'code'):.0f}")
    check_sweep(folder, text)

    # Measure the sweep
    measured = subprocess.run([sys.executable, "-m", "measure.tempco", str(folder / "vref.data")],
                              cwd=ROOT, capture_output=True, text=True, check=False)
    sys.stdout.write(measured.stdout)
    if measured.returncode != 0:
        fail(measured.stderr.strip() or f"measure.tempco exited with code {measured.returncode}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.exit(main())
