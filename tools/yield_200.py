#!/usr/bin/env python3
"""Calibration yield of 200 parts on the Verilog-A model"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.tempco import box_tempco  # noqa: E402
from measure.waveform import MeasureError, read_wrdata  # noqa: E402
from model import parameters  # noqa: E402

PROGRAM = "yield_200"
CORNERS = ["tt", "slow_cold", "fast_hot"]
TEMPS = [-40.0, 27.0, 125.0]
SEEDED = 20
PARTS = 200
DRAW_SEED = 7
CELLS = '["bgr_core", "error_amp", "bias", "startup", "comparator"]'

# limits of the specification that the model can judge
# VREF must stay within 3% of its typical value, which is the nominal part's
# VREF at 27 C at tt after calibration, on the model like every part here.
RESIDUAL_MAX_MV = 1.0
VREF_SPREAD = 0.03
TEMPCO_MAX = 75.0
TEMPCO_STRETCH = 60.0

CONFIG = """\
include = "{include}"

[[bench]]
name = "amplifier_seeds"
command = "python3 benches/model_compare.py --seeded"
cell = {cells}

[[spec]]
name = "amplifier_seeds_null"
figure = "amplifier_seeds.null_27_mv"
stretch = true
unit = "mV"
samples = {samples}
about = "Amplifier null at mid code and 27 C over mismatch, for the model's yield run (transistors)"

[[spec]]
name = "amplifier_nominal_null"
figure = "amplifier_seeds.null_27_mv"
stretch = true
unit = "mV"
about = "Amplifier null at mid code and 27 C without mismatch, which each sample is taken against (transistors)"
"""

DECK = """\
junctionref yield on the model at {corner}
.temp 27
{parts}

.control
pre_osdi {osdi}
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp -40 125 5
wrdata {data} {vectors}
.endc
.end
"""


def fail(message):
    print(f"{PROGRAM}: error: {message}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"{PROGRAM}: {message}", flush=True)


def read_json(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        fail(f"{path} is missing, so its run did not finish")
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")


def mismatch_terms(nominal, sample):
    """Return offset, its drift, trim gain error and held offset of one sample against nominal."""
    temps = np.array(TEMPS)
    deltas = np.array([sample["null_mid"][f"{temp:g}"] - nominal["null_mid"][f"{temp:g}"] for temp in TEMPS])
    drift, offset_fit = np.polyfit(temps - 27.0, deltas, 1)
    offset = deltas[TEMPS.index(27.0)]
    bend = float(np.max(np.abs(offset_fit + drift * (temps - 27.0) - deltas)))
    return {
        "offset": float(offset),
        "offset_t1": float(drift),
        "trim_gain": float(sample["step"] / nominal["step"] - 1),
        "offset_held": float(sample["held_mid"] - nominal["held_mid"] - offset),
    }, bend


def vref_window(typical):
    """Return the lowest and highest VREF allowed around the typical value."""
    if not typical > 0:
        raise MeasureError(f"typical VREF {typical} V is not positive")
    return typical * (1 - VREF_SPREAD), typical * (1 + VREF_SPREAD)


def judge(temps, vref, xy, window):
    """Return the figures of one part and whether it meets each limit."""
    residual = abs(float(np.interp(27.0, temps, xy))) * 1e3
    tempco = box_tempco(temps, vref)
    figures = {"residual_mv": residual, "vref_min_v": float(vref.min()), "vref_max_v": float(vref.max()),
               "vref_27_v": float(np.interp(27.0, temps, vref)), "tempco_ppm": tempco}
    passes = {
        "residual": residual <= RESIDUAL_MAX_MV,
        "window": window[0] <= vref.min() and vref.max() <= window[1],
        "tempco": tempco <= TEMPCO_MAX,
    }
    return figures, passes


def histogram_lines(values, edges, unit):
    counts, _ = np.histogram(values, bins=edges)
    width = max(counts.max(), 1)
    lines = []
    for count, low, high in zip(counts, edges[:-1], edges[1:]):
        bar = "#" * int(round(40 * count / width))
        lines.append(f"    {low:8.3f} to {high:8.3f} {unit:5s} {count:4d} {bar}")
    return lines


def main():
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--config", default="signoff/junctionref.toml")
    parser.add_argument("--build", default="build/yield")
    parser.add_argument("--output", default="runs/yield_200.md")
    parser.add_argument("--plot", default="doc/yield_200.png")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--make-command", default="make yield-200")
    args = parser.parse_args()

    build = (ROOT / args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    osdi = ROOT / "build" / "model" / "junctionref.osdi"
    if not osdi.is_file():
        fail(f"{osdi} is missing; run make model")
    revision = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                              capture_output=True, text=True, check=False).stdout.strip() or "unknown"

    # Run the model bench and the seeded amplifier at each corner
    config = build / "yield.toml"
    config.write_text(CONFIG.format(include=args.config, cells=CELLS, samples=SEEDED))
    out = build / "signoff"
    seeded_out = build / "seeded"
    runs = [
        (f"running the model bench at {', '.join(CORNERS)}", ["model"], out, []),
        (f"running {SEEDED} seeded amplifier runs and a nominal one at {', '.join(CORNERS)}",
         ["amplifier_seeds"], seeded_out, ["--samples", str(SEEDED)]),
    ]
    for message, benches, folder, extra in runs:
        progress(message)
        done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), *benches,
                               "--corner", ",".join(CORNERS), "-j", str(args.jobs), *extra,
                               "--out", str(folder)], cwd=ROOT, check=False)
        progress(f"signoff sim exited with {done.returncode}")

    if CORNERS[0] != "tt":
        fail("the typical VREF comes from the first corner, which must be tt")
    rng = np.random.default_rng(DRAW_SEED)
    report = []
    all_figures = {}
    totals = {}
    for corner in CORNERS:
        fitted = read_json(out / "spec" / "model" / corner / "parameters.json")
        nominal = read_json(seeded_out / "spec" / "amplifier_seeds" / corner / "amplifier.json")
        terms, bends = [], []
        for sample in range(1, SEEDED + 1):
            measured = read_json(seeded_out / "spec" / "amplifier_seeds" / f"{corner}_sample_{sample}"
                                 / "amplifier.json")
            term, bend = mismatch_terms(nominal, measured)
            terms.append([term[key] for key in ("offset", "offset_t1", "trim_gain", "offset_held")])
            bends.append(bend)
        terms = np.array(terms)
        mean = terms.mean(axis=0)
        covariance = np.cov(terms, rowvar=False)

        # Draw the parts and run them through calibration and the sweep
        draws = rng.multivariate_normal(mean, covariance, size=PARTS)
        cards = []
        for index, (offset, drift, gain, held) in enumerate(draws):
            values = {**fitted["parameters"], "offset": offset, "offset_t1": drift, "trim_gain": gain,
                      "offset_held": held}
            cards.append(parameters.instance(f"p{index}", values, f"vref{index} ib{index} code{index} xy{index} 0"))
            cards.append(f"rv{index} vref{index} 0 1g\nrc{index} code{index} 0 1g\nrx{index} xy{index} 0 1g\n"
                         f"vi{index} ib{index} 0 0")
        # Add the nominal part, whose VREF at 27 C at tt is the typical value
        if corner == CORNERS[0]:
            nominal_values = {**fitted["parameters"], "offset": 0.0, "offset_t1": 0.0, "trim_gain": 0.0,
                              "offset_held": 0.0}
            cards.append(parameters.instance("nominal", nominal_values, "vref_nominal ib_nominal code_nominal "
                                             "xy_nominal 0"))
            cards.append("rvn vref_nominal 0 1g\nrcn code_nominal 0 1g\nrxn xy_nominal 0 1g\n"
                         "vin ib_nominal 0 0")
        vectors = " ".join(f"v(vref{index}) v(xy{index}) v(code{index})" for index in range(PARTS))
        if corner == CORNERS[0]:
            vectors += " v(vref_nominal)"
        folder = build / corner
        folder.mkdir(exist_ok=True)
        deck = folder / "yield.sp"
        deck.write_text(DECK.format(corner=corner, parts="\n".join(cards), osdi=osdi, data="yield.data",
                                    vectors=vectors))
        progress(f"running {PARTS} parts on the model at {corner}")
        with open(folder / "yield.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, check=False)
        if result.returncode != 0:
            fail(f"ngspice exited with {result.returncode} at {corner}, see {folder / 'yield.log'}")
        names = ["temp-sweep"] + [name for index in range(PARTS)
                                  for name in (f"v(vref{index})", f"v(xy{index})", f"v(code{index})")]
        if corner == CORNERS[0]:
            names.append("v(vref_nominal)")
        try:
            data = read_wrdata(folder / "yield.data", names)
            temps = data["temp-sweep"]
            if corner == CORNERS[0]:
                typical = float(np.interp(27.0, temps, data["v(vref_nominal)"]))
                window = vref_window(typical)
                progress(f"typical VREF {typical:.4f} V, window {window[0]:.4f} to {window[1]:.4f} V")
        except MeasureError as error:
            fail(str(error))

        figures, fails = [], {"residual": 0, "window": 0, "tempco": 0}
        good = 0
        stretch_misses = 0
        codes = []
        for index in range(PARTS):
            part, passes = judge(temps, data[f"v(vref{index})"], data[f"v(xy{index})"], window)
            codes.append(float(data[f"v(code{index})"][0]))
            figures.append(part)
            for key, ok in passes.items():
                fails[key] += not ok
            good += all(passes.values())
            stretch_misses += part["tempco_ppm"] > TEMPCO_STRETCH
        all_figures[corner] = figures
        totals[corner] = (good, fails, stretch_misses)
        codes = np.array(codes)
        progress(f"{corner}: {good} of {PARTS} parts meet every limit")

        # Write the corner's section
        report += [f"## {corner}", ""]
        report += [f"Mismatch terms from {SEEDED} seeded amplifier runs, each against the corner's nominal run "
                   f"(mean, sigma):", ""]
        report += ["| Term | Mean | Sigma | Unit |", "|---|---|---|---|"]
        for position, (key, scale, unit) in enumerate([("offset", 1e3, "mV"), ("offset_t1", 1e6, "uV/C"),
                                                       ("trim_gain", 1e2, "%"), ("offset_held", 1e3, "mV")]):
            report.append(f"| {key} | {mean[position] * scale:.4f} | {np.sqrt(covariance[position, position]) * scale:.4f} | {unit} |")
        report += ["", f"The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most "
                   f"{max(bends) * 1e3:.4f} mV, which the model does not carry.", ""]
        residual = np.array([part["residual_mv"] for part in figures])
        tempco = np.array([part["tempco_ppm"] for part in figures])
        vmin = np.array([part["vref_min_v"] for part in figures])
        vmax = np.array([part["vref_max_v"] for part in figures])
        report += ["| Figure | Limit | Worst | Parts missing it |", "|---|---|---|---|",
                   f"| Residual offset after calibration at 27 C | at most {RESIDUAL_MAX_MV:g} mV | {residual.max():.4f} mV | {fails['residual']} |",
                   f"| Lowest VREF, -40 to 125 C | at least {window[0]:.4f} V | {vmin.min():.4f} V | {int(np.sum(vmin < window[0]))} |",
                   f"| Highest VREF, -40 to 125 C | at most {window[1]:.4f} V | {vmax.max():.4f} V | {int(np.sum(vmax > window[1]))} |",
                   f"| Box tempco | at most {TEMPCO_MAX:g} ppm/C | {tempco.max():.2f} ppm/C | {fails['tempco']} |",
                   f"| Box tempco, stretch | at most {TEMPCO_STRETCH:g} ppm/C | {tempco.max():.2f} ppm/C | {stretch_misses} |",
                   "", f"Yield against every limit above but the stretch: {good} of {PARTS} "
                   f"({100.0 * good / PARTS:.1f}%). Settled codes {codes.min():.0f} to {codes.max():.0f}, "
                   f"sigma {codes.std(ddof=1):.2f}.", ""]
        report += ["Residual offset after calibration:", "", "```"]
        report += histogram_lines(residual, np.linspace(0, max(1.0, residual.max()), 11), "mV")
        report += ["```", "", "Box tempco:", "", "```"]
        report += histogram_lines(tempco, np.linspace(0, max(TEMPCO_MAX, tempco.max()), 11), "ppm/C")
        report += ["```", ""]

    # Write the record
    head = [
        "# Calibration yield of 200 parts on the model", "",
        f"Made by `{args.make_command}` on revision {revision}. Each corner's parameters come from the "
        "model bench at that corner (the core from its extracted netlist, the other blocks from their "
        f"schematics). The amplifier's mismatch comes from {SEEDED} seeded runs of the amplifier's nulls at "
        "the same corner, each taken against the corner's nominal run as an offset at 27 C, its drift, the "
        "trim step's gain error and the held null's own offset. A multivariate normal fitted to those "
        f"{SEEDED} sets gives {PARTS} parts (draw seed {DRAW_SEED}). Each part goes through the model's "
        "static calibration at 27 C and a sweep from -40 to 125 C in 5 C steps. The VREF window is "
        f"{100 * VREF_SPREAD:g}% either side of the typical value, the nominal part's VREF at 27 C at tt "
        f"on the model, {typical:.4f} V.", "",
        "Only the amplifier's mismatch is drawn. The mismatch of the PNPs, the resistors and the PMOS bank "
        "is not in the model, so the VREF window and tempco figures here leave it out; the vref bench's "
        "seeded runs on transistors carry it.", "",
        "| Corner | Parts meeting every limit | Residual misses | Window misses | Tempco misses | Stretch tempco misses |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        good, fails, stretch = totals[corner]
        head.append(f"| {corner} | {good} of {PARTS} | {fails['residual']} | {fails['window']} | "
                    f"{fails['tempco']} | {stretch} |")
    head.append("")
    (ROOT / args.output).write_text("\n".join(head + report))
    progress(f"wrote {args.output}")

    plot(all_figures, ROOT / args.plot, revision)
    progress(f"wrote {args.plot}")
    return 0


def plot(all_figures, path, revision):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(9, 3), dpi=100)
    for corner, figures in all_figures.items():
        axes[0].hist([part["residual_mv"] for part in figures], bins=20, histtype="step", label=corner)
        axes[1].hist([part["vref_27_v"] for part in figures], bins=20, histtype="step", label=corner)
        axes[2].hist([part["tempco_ppm"] for part in figures], bins=20, histtype="step", label=corner)
    axes[0].set_xlabel("residual offset at 27 C (mV)")
    axes[1].set_xlabel("VREF at 27 C (V)")
    axes[2].set_xlabel("box tempco (ppm/C)")
    axes[0].set_ylabel("parts")
    axes[2].legend(fontsize=7)
    figure.text(0.01, 0.01, f"Verilog-A model, {PARTS} parts a corner, revision {revision}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
