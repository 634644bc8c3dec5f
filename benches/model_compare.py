#!/usr/bin/env python3
"""Verilog-A model against the transistors"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import vref as transistors  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402
from model import parameters  # noqa: E402

PROGRAM = "model"
TEMPS = [-40.0, 27.0, 125.0]
CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
SEEDED_CODES = [16, 32, 48]
MID = 32
GAIN_CODES = [24, 40]
CURRENTS = [5e-6, 6e-6]

# x - y step of the model's offset-to-VREF gain
OFFSET_SHIFT = 1e-3

# signoff's netlist holds every block, so the decks include none again
BLOCKS = []

# A null further than this from zero current or from the held pg means the
# amplifier never crossed, so the code is out of its reach
NULL_CURRENT = 1e-9
NULL_LEVEL = 100e-6

CORE = """\
junctionref core with forced branch currents
{includes}
.temp 27

* core alone, pair off
xcore 0 x y vref 0 0 0 0 0 bgr_core
ix 0 x dc {low}
iy 0 y dc {low}
ic 0 vref dc {low}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* sweep at each current
dc temp -40 125 5
wrdata core_low.data v(x) v(y) v(vref)
alter ix dc = {high}
alter iy dc = {high}
alter ic dc = {high}
dc temp -40 125 5
wrdata core_high.data v(x) v(y) v(vref)
rusage time
.endc
.end
"""

# The loop is closed at mid code, then pg is held at its level and the null
# sources of the trim bench's circuit find the amplifier's null at each code,
# first with hold low, where the closed loop would settle, then at the held
# point that the comparator reads.
AMPLIFIER = """\
junctionref amplifier nulls at {temp:g} C
{includes}
.temp {temp:g}

* Shunt every node with 10 GOhm, 0.1 nA a volt against the DAC's 9 nA units.
* Without it the held ops fail on some seeds and corners with the core's PNPs
* singular.
.option rshunt=1e10

.include "{root}/benches/held_loop.spice"

.control
set num_threads=1
set vdd_text = "{vdd}"
{closed_loop}

* hold pg at its closed-loop level
* The loop is powered up from zero rather than solved as an op, which failed
* at fast_hot and -40 C with every stepping ngspice has.
tran 0.1u 60u uic
let last = length(time) - 1
let core_ok_end = v(cok)[last]
if core_ok_end < {vdd} / 2
  echo "error: core_ok is low in the closed loop at {temp:g} C"
  quit 1
end
let pg_closed = v(pg)[last]
set pg_level = "$&pg_closed"
alter vpg dc = $pg_level
alter rpg resistance = 1
alter hnull gain = 1e8
{nulls}
{held}
rusage time
.endc
.end
"""

SET_CODE = """\
  foreach bit 0 1 2 3 4 5
    let level = $vdd_text * (floor({code} / 2^$bit) - 2 * floor({code} / 2^($bit + 1)))
    alter vtrim$bit dc = $&level
  end"""

# Each null is the input at which the loop would settle: x - y, which the
# held pg fixes, plus the source in the gate_a line
NULL = """
* null at code {code}
{set_code}
op
let null = v(x) - v(y) + v(gate_a) - v(gate_a_amp)
let miss = abs(i(vmeter))
echo "{label} {code} = $&null"
echo "{label}_miss {code} = $&miss"
"""

HELD = """
* switch to the held point
alter hnull gain = 0
alter vhold dc = $vdd_text
alter vshort dc = $vdd_text
alter evin gain = 1000
{nulls}
"""

HELD_NULL = """
* held null at code {code}
{set_code}
op
let null = v(gate_a) - v(gate_a_amp)
let miss = abs(v(amp_out) - v(pg))
echo "held {code} = $&null"
echo "held_miss {code} = $&miss"
"""

# The closed loop at two codes gives the gain from x - y to VREF
CLOSED = """
* closed loop at code {code}
{set_code}
op
let xy = v(x) - v(y)
let vref_level = v(vref)
echo "closed_xy {code} = $&xy"
echo "closed_vref {code} = $&vref_level"
"""

MODEL = """\
junctionref Verilog-A model
.temp 27
{cards}
rload_vref vref 0 1g
rload_code code 0 1g
rload_xy xy 0 1g
vibias ibias 0 0
{set_cards}
rload_vref_set vref_set 0 1g
rload_code_set code_set 0 1g
rload_xy_set xy_set 0 1g
vibias_set ibias_set 0 0
{gain_cards}
rload_shift vref_shift 0 1g
rload_code_shift code_shift 0 1g
rload_xy_shift xy_shift 0 1g
vibias_shift ibias_shift 0 0

.control
set num_threads=1
op
let code_model = v(code)
echo "model_code = $&code_model"
let gain = (v(vref_set) - v(vref_shift)) / {shift}
echo "model_offset_gain = $&gain"
dc temp -40 125 1
let vref_model = v(vref_set)
let ibias_model = -i(vibias_set)
set wr_vecnames
set wr_singlescale
wrdata model.data vref_model ibias_model
.endc
.end
"""


def fail(message):
    print(f"{PROGRAM}: error: {message}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"{PROGRAM}: {message}", flush=True)


def figures(text, label):
    """Return {code: value} of every 'label code = value' line."""
    found = {}
    for code, value in re.findall(rf"(?m)^{label} (\d+) = (\S+)", text):
        try:
            found[int(code)] = float(value)
        except ValueError:
            fail(f"the simulation printed '{value}' for {label} at code {code}")
    return found


def offset_gain(closed_xy, closed_vref, codes=GAIN_CODES):
    """Return the closed loop's gain from x - y to VREF between two codes.

    A code that raises x - y lowers VREF, so the gain is positive.
    """
    low, high = codes
    if set(codes) - set(closed_xy) or set(codes) - set(closed_vref):
        fail("the closed loop printed no level at a gain code")
    xy_span = closed_xy[high] - closed_xy[low]
    if abs(xy_span) < 1e-3:
        fail(f"x - y moved only {xy_span * 1e3:.3f} mV between codes {low} and {high}")
    return -(closed_vref[high] - closed_vref[low]) / xy_span


def vref_errors(model_temps, model_vref, measured, temps=TEMPS):
    """Return the model's error against the transistors at each temperature (mV), and the worst magnitude."""
    errors = {}
    for temp in temps:
        match = np.flatnonzero(np.isclose(model_temps, temp))
        if match.size != 1:
            fail(f"the model sweep has no point at {temp:g} C")
        if temp not in measured:
            fail(f"the transistors have no VREF at {temp:g} C")
        errors[temp] = (float(model_vref[match[0]]) - measured[temp]) * 1e3
    return errors, max(abs(error) for error in errors.values())


def run_core(folder):
    progress(f"running the core alone at {CURRENTS[0] * 1e6:g} and {CURRENTS[1] * 1e6:g} uA")
    deck = CORE.format(includes=transistors.includes(BLOCKS), low=CURRENTS[0], high=CURRENTS[1])
    transistors.simulate(folder, "core.sp", deck)
    runs = []
    for name in ("core_low.data", "core_high.data"):
        data = read_wrdata(folder / name, ["temp-sweep", "v(x)", "v(y)", "v(vref)"])
        runs.append({"temps": data["temp-sweep"], "x": data["v(x)"], "y": data["v(y)"],
                     "vref": data["v(vref)"]})
    if not np.allclose(runs[0]["temps"], runs[1]["temps"]):
        fail("the two core sweeps have different temperatures")
    return parameters.fit_core(runs[0]["temps"], runs[0], runs[1], *CURRENTS)


def run_amplifier(folder, temp, vdd, codes=CODES):
    """Run the nulls at one temperature and return the loop, held and closed figures."""
    nulls = "".join(NULL.format(code=code, label="null", set_code=SET_CODE.format(code=code))
                    for code in codes)
    held = ""
    closed = ""
    if temp == 27.0:
        held = HELD.format(nulls="".join(
            HELD_NULL.format(code=code, set_code=SET_CODE.format(code=code)) for code in codes))
        closed = "".join(CLOSED.format(code=code, set_code=SET_CODE.format(code=code))
                         for code in GAIN_CODES)
        closed += "\n* back to mid code\n" + SET_CODE.format(code=32)
    deck = AMPLIFIER.format(includes=transistors.includes(BLOCKS), temp=temp, vdd=vdd,
                            root=ROOT, closed_loop=closed, nulls=nulls, held=held)
    name = f"amplifier_{int(temp)}".replace("-", "m")
    progress(f"running the amplifier nulls at {temp:g} C")
    text = transistors.simulate(folder, f"{name}.sp", deck)

    result = {"null": figures(text, "null")}
    misses = figures(text, "null_miss")
    if temp == 27.0:
        result["held"] = figures(text, "held")
        result["closed_xy"] = figures(text, "closed_xy")
        result["closed_vref"] = figures(text, "closed_vref")
        misses_held = figures(text, "held_miss")
        for code in codes:
            if misses_held.get(code, np.inf) > NULL_LEVEL:
                fail(f"amp_out misses the held pg at code {code}, so the held null was not found")
    for code in codes:
        if code not in result["null"]:
            fail(f"no null at code {code} and {temp:g} C")
        if misses.get(code, np.inf) > NULL_CURRENT:
            fail(f"the amplifier drives {misses.get(code)} A into the held pg at code {code} and {temp:g} C")
    return result


def run_transistors(folder):
    progress("calibrating the whole circuit on transistors")
    calibration, levels = transistors.calibrate(folder, BLOCKS)
    code = sum(1 << bit for bit in range(6) if levels[f"trim{bit}"])
    progress(f"holding code {code} over temperature")
    swept = transistors.sweep(folder, levels, BLOCKS)
    transistors.check_sweep(folder, calibration, swept)
    data = read_wrdata(folder / "vref.data", ["temp-sweep", "vref"])
    temps, vref = data["temp-sweep"], data["vref"]
    levels_at = {}
    for temp in TEMPS:
        if temp == 27.0:
            levels_at[temp] = transistors.value(swept, "vref_held")
            continue
        match = np.flatnonzero(np.isclose(temps, temp))
        if match.size != 1:
            fail(f"the transistor sweep has no point at {temp:g} C")
        levels_at[temp] = float(vref[match[0]])
    return code, levels_at


def run_model(folder, fitted, code):
    osdi = ROOT / "build" / "model" / "junctionref.osdi"
    if not osdi.is_file():
        fail(f"{osdi} is missing; run make model")
    cards = parameters.instance("free", fitted, "vref ibias code xy 0")
    set_cards = parameters.instance("set", {**fitted, "code_set": code}, "vref_set ibias_set code_set xy_set 0")
    gain_cards = parameters.instance(
        "shift", {**fitted, "code_set": code, "offset": fitted.get("offset", 0.0) + OFFSET_SHIFT},
        "vref_shift ibias_shift code_shift xy_shift 0")
    deck = MODEL.format(cards=cards, set_cards=set_cards, gain_cards=gain_cards, shift=OFFSET_SHIFT)
    progress("running the Verilog-A model")
    text = transistors.simulate(folder, "model.sp", deck)
    data = read_wrdata(folder / "model.data", ["temp-sweep", "vref_model", "ibias_model"])
    return text, data


def seeded(folder, vdd):
    """Run the amplifier's nulls alone, for one mismatch sample."""
    nulls = {}
    for temp in TEMPS:
        result = run_amplifier(folder, temp, vdd, SEEDED_CODES)
        nulls[temp] = result["null"]
        if temp == 27.0:
            held = result["held"]
    low, high = SEEDED_CODES[0], SEEDED_CODES[-1]
    record = {
        "null_mid": {f"{temp:g}": nulls[temp][MID] for temp in TEMPS},
        "step": (nulls[27.0][high] - nulls[27.0][low]) / (high - low),
        "held_mid": held[MID],
        "held_step": (held[high] - held[low]) / (high - low),
    }
    (folder / "amplifier.json").write_text(json.dumps(record, indent=2) + "\n")
    for temp in TEMPS:
        name = f"{temp:g}".replace("-", "m")
        print(f"null_{name}_mv = {nulls[temp][MID] * 1e3:.5f}")
    print(f"held_mv = {held[MID] * 1e3:.5f}")
    print(f"step_mv = {record['step'] * 1e3:.5f}")
    return 0


def main():
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--seeded", action="store_true",
                        help="run only the amplifier's nulls, for a mismatch sample")
    args = parser.parse_args()
    folder = Path(transistors.environment("SIGNOFF_DIR"))
    vdd = float(transistors.environment("SIGNOFF_VDD"))
    if args.seeded:
        return seeded(folder, vdd)

    # Fit the blocks
    fitted = run_core(folder)
    nulls = []
    for temp in TEMPS:
        result = run_amplifier(folder, temp, vdd)
        nulls.append([result["null"][code] for code in CODES])
        if temp == 27.0:
            at_27 = result
    fitted.update(parameters.fit_amplifier(TEMPS, CODES, nulls))
    fitted.update(parameters.fit_held(CODES, [at_27["held"][code] for code in CODES]))
    for key, value in fitted.items():
        progress(f"parameter {key} = {value:.6g}")

    # Measure the offset-to-VREF gain on the closed loop
    gain = offset_gain(at_27["closed_xy"], at_27["closed_vref"])
    print(f"offset_gain = {gain:.4f}")

    # Compare the model with the transistors at the same code
    code, measured = run_transistors(folder)
    text, data = run_model(folder, fitted, code)
    model_code = transistors.value(text, "model_code")
    print(f"code = {code}")
    print(f"model_code = {model_code:.0f}")
    print(f"model_offset_gain = {transistors.value(text, 'model_offset_gain'):.4f}")
    errors, worst = vref_errors(data["temp-sweep"], data["vref_model"], measured)
    for temp, error in errors.items():
        name = f"{temp:g}".replace("-", "m")
        progress(f"VREF at {temp:g} C: transistors {measured[temp]:.6f} V, model {measured[temp] + error * 1e-3:.6f} V")
        print(f"vref_error_{name}_mv = {error:.4f}")
    print(f"vref_error_mv = {worst:.4f}")
    record = {"parameters": fitted, "code": code, "model_code": int(round(model_code)),
              "offset_gain": gain}
    (folder / "parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
