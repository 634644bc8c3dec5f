#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import plot_powerup  # noqa: E402
from measure import loop  # noqa: E402
from measure.waveform import MeasureError, read_wrdata  # noqa: E402

PROGRAM = "plot_datasheet"
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLORS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
TRANSISTORS = "extracted core, other blocks schematic"
MODEL = "Verilog-A model"
TEMPERATURE_SPAN = (-40.0, 125.0)
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE = re.compile(r"^(\S+) sample (\d+)$")
OFFSET_FIGURES = {"before": "offset.before_mv", "residual": "offset.residual_mv"}
FIGURE_SIZE = (6, 4)
DPI = 100

# The phase margin row puts 10 pF on VREF with at = {cload = "10p"}, and
# signoff names the loop's run folders after that parameter
LOOP_SUFFIX = "_cload_10p"


def progress(message):
    print(f"{PROGRAM}: {message}", flush=True)


# Find the run folders

def run_folder(spec, bench, corner, suffix=""):
    folder = spec / bench / f"{corner}{suffix}"
    if not folder.is_dir():
        raise MeasureError(f"no {bench} run at {corner}: {folder} is missing")
    return folder


def sample_folders(spec, bench, corner):
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = []
    for folder in (spec / bench).iterdir():
        match = pattern.match(folder.name)
        if match and folder.is_dir():
            found.append((int(match.group(1)), folder))
    return [folder for _, folder in sorted(found)]


# Read the data files

def read_curve(path, scale, vector, complex_data=False):
    data = read_wrdata(path, [scale, vector], complex_data=complex_data)
    if data[scale].size < 2:
        raise MeasureError(f"{path}: one point, a curve needs at least two")
    return data[scale], data[vector]


def read_temperature_curve(path, vector):
    temps, values = read_curve(path, "temp-sweep", vector)
    low, high = TEMPERATURE_SPAN
    if temps[0] > low or temps[-1] < high:
        raise MeasureError(f"{path}: sweep {temps[0]:g} to {temps[-1]:g} C does not reach {low:g} to {high:g} C")
    return temps, values


def read_vref(spec):
    runs = {}
    for corner in CORNERS:
        nominal = read_temperature_curve(run_folder(spec, "vref", corner) / "vref.data", "vref")
        samples = [read_temperature_curve(folder / "vref.data", "vref")
                   for folder in sample_folders(spec, "vref", corner)]
        runs[corner] = (nominal, samples)
    return runs


def read_model(spec):
    runs = {}
    for corner in CORNERS:
        folder = run_folder(spec, "model", corner)
        model_temps, model_vref = read_temperature_curve(folder / "model.data", "vref_model")
        temps, vref = read_temperature_curve(folder / "vref.data", "vref")

        # Take the difference at the transistors' points, which the model's finer sweep spans
        if temps[0] < model_temps[0] or temps[-1] > model_temps[-1]:
            raise MeasureError(
                f"{folder / 'model.data'}: model sweep {model_temps[0]:g} to {model_temps[-1]:g} C "
                f"does not span the transistors' {temps[0]:g} to {temps[-1]:g} C"
            )
        difference_mv = (np.interp(temps, model_temps, model_vref) - vref) * 1e3
        runs[corner] = (model_temps, model_vref, temps, vref, difference_mv)
    return runs


def read_psrr(spec):
    return {corner: read_curve(run_folder(spec, "psrr", corner) / "psrr.data", "frequency", "psrr_curve")
            for corner in CORNERS}


def read_loop(spec):
    runs = {}
    for corner in CORNERS:
        path = run_folder(spec, "loop", corner, LOOP_SUFFIX) / "loop.data"
        data = read_wrdata(path, ["frequency", "vf", "vr", "if", "ir"], complex_data=True)
        try:
            gain = loop.loop_gain(loop.voltage_ratio(data["vf"], data["vr"]),
                                  loop.current_ratio(data["if"], data["ir"]))
            margin = loop.phase_margin(data["frequency"], gain)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        runs[corner] = (data["frequency"], gain, margin)
    return runs


def read_powerup(spec):
    folder = run_folder(spec, "powerup", "tt")
    path = folder / "powerup.data"
    vectors = plot_powerup.read_vectors(path)
    vectors.update(read_wrdata(path, ["supply"]))
    if vectors["time"].size < 2:
        raise MeasureError(f"{path}: one point, a curve needs at least two")

    # Read the code and the settling time
    run_figures, _ = plot_powerup.read_figures(folder / "run.log")
    post_figures, notes = plot_powerup.read_figures(folder / "post.log")
    code = plot_powerup.single(run_figures, "code", folder / "run.log")
    settle_us = None
    if "settle_us" in post_figures:
        settle_us = plot_powerup.single(post_figures, "settle_us", folder / "post.log")

    # Check the code in the data against the log, at half the final supply
    bits = plot_powerup.trim_code(vectors, vectors["supply"][-1] / 2)
    if bits is not None and bits[-1] != code:
        raise MeasureError(f"{path}: code from the data ({bits[-1]:.0f}) differs from the run log ({code:.0f})")
    return vectors, code, settle_us, notes


# Read the offset rows

def read_config(path):
    """Return the [[spec]] rows of a signoff configuration and of the files it includes."""
    try:
        config = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    rows = list(config.get("spec", []))
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_config(ROOT / include)
    return rows


def read_values(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            for column in VALUE_COLUMNS:
                if column not in header:
                    raise MeasureError(f"{path}: no column '{column}' in the header ({','.join(header)})")
            lines = []
            for line in reader:
                lines.append({**line, "line": reader.line_num})
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if not lines:
        raise MeasureError(f"{path}: header but no values")
    return lines


def sample_values(path, lines, rows, unit):
    """Return {corner: [values]} from the sample lines of the rows."""
    by_where = {}
    for line in lines:
        if line["row"] not in rows or not SAMPLE_WHERE.match(line["where"]):
            continue

        # Check the number and its unit
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: line {line['line']} has '{line['value']}', which is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {line['line']} holds {line['value']}")
        if line["unit"] != unit:
            raise MeasureError(f"{path}: line {line['line']} is in '{line['unit']}', expected '{unit}'")

        # Count each sample once, since two rows may judge the same figure
        where = line["where"]
        if by_where.get(where, value) != value:
            raise MeasureError(f"{path}: rows {', '.join(rows)} give two values at {where}")
        by_where[where] = value

    values = {}
    for where, value in by_where.items():
        values.setdefault(SAMPLE_WHERE.match(where).group(1), []).append(value)
    return values


def read_offsets(spec, config):
    path = spec / "values.csv"
    lines = read_values(path)
    config_rows = read_config(config)
    offsets = {}
    for key, figure in OFFSET_FIGURES.items():
        rows = [row["name"] for row in config_rows if row.get("figure") == figure]
        if not rows:
            raise MeasureError(f"{config}: no row has the figure {figure}")
        values = sample_values(path, lines, rows, "mV")
        for corner in CORNERS:
            if not values.get(corner):
                raise MeasureError(f"{path}: no sample of {figure} (rows {', '.join(rows)}) at {corner}")
        offsets[key] = values
    return offsets


# Draw the plots

def new_figure(pyplot, rows=1, columns=1, **options):
    return pyplot.subplots(rows, columns, figsize=FIGURE_SIZE, **options)


def finish(pyplot, figure, source, path):
    figure.text(0.01, 0.01, source, fontsize=6.5, color="dimgray", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_vref(pyplot, runs, source, path):
    figure, axis = new_figure(pyplot)
    count = 0
    for corner, ((temps, vref), samples) in runs.items():
        for sample_temps, sample_vref in samples:
            axis.plot(sample_temps, sample_vref, color=COLORS[corner], linewidth=0.6, alpha=0.5)
        axis.plot(temps, vref, color=COLORS[corner], linewidth=2.2, label=f"{corner}, {len(samples)} samples")
        count += len(samples)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (V)")
    axis.set_title("VREF over temperature, code calibrated at 27 C and held", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, title="nominal bold, mismatch samples thin", title_fontsize=7)
    finish(pyplot, figure, source, path)
    return f"{len(runs)} corners and {count} mismatch sample{'' if count == 1 else 's'}"


def draw_model(pyplot, runs, source, path):
    figure, (vref_axis, difference_axis) = new_figure(pyplot, 2, 1, sharex=True, height_ratios=[2, 1])
    largest = 0.0
    for corner, (model_temps, model_vref, temps, vref, difference_mv) in runs.items():
        color = COLORS[corner]
        vref_axis.plot(temps, vref, color=color, marker="o", markersize=3, linewidth=1.2,
                       label=f"{corner} transistors")
        vref_axis.plot(model_temps, model_vref, color=color, linestyle="--", linewidth=1,
                       label=f"{corner} model")
        difference_axis.plot(temps, difference_mv, color=color, marker="o", markersize=3, linewidth=1)
        largest = max(largest, float(np.abs(difference_mv).max()))
    vref_axis.set_ylabel("VREF (V)")
    vref_axis.set_title("Verilog-A model against transistors at the same code", fontsize=10)
    vref_axis.legend(fontsize=6.5, ncol=3)
    difference_axis.axhline(0, color="gray", linewidth=0.8)
    difference_axis.set_ylabel("model - transistors (mV)", fontsize=8)
    difference_axis.set_xlabel("temperature (C)")
    for axis in (vref_axis, difference_axis):
        axis.grid(True, alpha=0.3)
    finish(pyplot, figure, source, path)
    return f"{len(runs)} corners, largest difference {largest:.3f} mV"


def draw_offsets(pyplot, offsets, source, path):
    from matplotlib.ticker import MaxNLocator

    figure, axes = new_figure(pyplot, 1, 2, sharey=True)
    panels = [
        ("before", "Before calibration, at mid code", "offset (mV)", "tab:blue"),
        ("residual", "Residual after calibration", "|offset| (mV)", "tab:green"),
    ]
    counts = []
    tallest = 0
    for axis, (key, title, label, color) in zip(axes, panels):
        pooled = np.concatenate(list(offsets[key].values()))
        heights, _, _ = axis.hist(pooled, bins="auto", color=color, edgecolor="white")
        tallest = max(tallest, heights.max())
        axis.set_title(title, fontsize=10)
        axis.set_xlabel(label)
        axis.text(0.03, 0.97,
                  f"{pooled.size} samples, {len(offsets[key])} corners\n"
                  f"mean {pooled.mean():.3f} mV\nsigma {pooled.std(ddof=1):.3f} mV",
                  transform=axis.transAxes, fontsize=7, va="top")
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.grid(True, alpha=0.3)
        counts.append(pooled.size)
    axes[0].set_ylabel("samples")

    # Leave room above the bars for the statistics
    axes[0].set_ylim(0, 1.4 * tallest)
    finish(pyplot, figure, source, path)
    return f"{counts[0]} samples before and {counts[1]} after calibration"


def draw_psrr(pyplot, runs, source, path):
    figure, axis = new_figure(pyplot)
    for corner, (frequency, psrr) in runs.items():
        axis.semilogx(frequency, psrr, color=COLORS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection of VREF, mid code, 10 pF on VREF", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    finish(pyplot, figure, source, path)
    return f"{len(runs)} corners"


def draw_loop(pyplot, runs, source, path):
    figure, (gain_axis, phase_axis) = new_figure(pyplot, 2, 1, sharex=True)
    for corner, (frequency, gain, (margin, crossover, _)) in runs.items():
        color = COLORS[corner]
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color,
                           label=f"{corner}, {margin:.0f} deg at {crossover / 1e3:.0f} kHz")
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=color)
    gain_axis.axhline(0, color="gray", linewidth=0.8)
    gain_axis.set_ylabel("|T| (dB)")
    gain_axis.set_title("Core loop gain, 10 pF on VREF, mid code", fontsize=10)
    gain_axis.legend(fontsize=7, title="phase margin", title_fontsize=7)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    finish(pyplot, figure, source, path)
    return f"{len(runs)} corners"


def draw_powerup(pyplot, record, source, path):
    vectors, code, settle_us, notes = record
    time_us = vectors["time"] * 1e6
    figure, (vref_axis, logic_axis) = new_figure(pyplot, 2, 1, sharex=True, height_ratios=[2, 1])

    # Draw VREF with its final value
    vref_axis.plot(time_us, vectors["vref"], color="tab:blue")
    vref_axis.axhline(vectors["vref"][-1], color="gray", linestyle=":", linewidth=0.8)
    vref_axis.set_ylabel("VREF (V)")
    title = f"Power-up at tt, final VREF {vectors['vref'][-1]:.4f} V, code {code:.0f}"
    if settle_us is not None:
        title += f", settled at {settle_us:.1f} us"
        for axis in (vref_axis, logic_axis):
            axis.axvline(settle_us, color="tab:red", linestyle="--", linewidth=0.8)
    vref_axis.set_title(title, fontsize=10)

    # Draw the supply and done
    logic_axis.plot(time_us, vectors["supply"], color="tab:orange", label="supply")
    logic_axis.plot(time_us, vectors["done"], color="tab:green", label="done")
    logic_axis.set_ylabel("(V)")
    logic_axis.set_xlabel("time (us)")
    logic_axis.legend(fontsize=7, loc="center right")
    for axis in (vref_axis, logic_axis):
        axis.grid(True, alpha=0.3)
    finish(pyplot, figure, source, path)
    if settle_us is not None:
        return f"tt, settled at {settle_us:.1f} us"
    return ", ".join(["tt, no settling time in post.log", *(note.removeprefix("note: ") for note in notes)])


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Plot the datasheet's curves from a sign-off run")
    parser.add_argument("--spec", type=pathlib.Path, default=ROOT / "build" / "signoff" / "junctionref" / "spec",
                        help="spec folder that signoff run or signoff sim left")
    parser.add_argument("--revision", required=True, help="revision that the runs simulated")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "junctionref.toml",
                        help="signoff configuration that names the offset rows")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        raise MeasureError(f"{args.spec}: no such folder")

    # Read every data set first, so that a bad one leaves no half-made set of plots
    transistors = f"revision {args.revision}, {TRANSISTORS}"
    plots = [
        ("vref_temperature.png", draw_vref, read_vref(args.spec), transistors),
        ("model_vref.png", draw_model, read_model(args.spec), f"{transistors} (solid), {MODEL} (dashed)"),
        ("offset_histogram.png", draw_offsets, read_offsets(args.spec, args.config), transistors),
        ("psrr.png", draw_psrr, read_psrr(args.spec), transistors),
        ("loop.png", draw_loop, read_loop(args.spec), transistors),
        ("powerup.png", draw_powerup, read_powerup(args.spec), transistors),
    ]

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    args.output.mkdir(parents=True, exist_ok=True)
    for name, draw, data, source in plots:
        path = args.output / name
        summary = draw(pyplot, data, source, path)
        progress(f"wrote {path}, {summary}, {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        sys.exit(1)
