"""Power-up plot and figures"""

import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.waveform import MeasureError, read_wrdata  # noqa: E402

PROGRAM = "plot_powerup"
TRIM_BITS = [f"trim{bit}" for bit in range(6)]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(path):
    """Return the figure lines and the note lines of a log."""
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    notes = [line for line in lines if line.startswith("note: ")]
    return figures, notes


def single(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1:
        raise MeasureError(f"{path}: expected one '{name} = ' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f"{path}: '{name} = {values[0]}' is not a number") from None


def trim_code(vectors, threshold):
    """Return the trim code at every sample, or None when the bits were not written."""
    if not all(name in vectors for name in TRIM_BITS):
        return None
    code = np.zeros_like(vectors["time"])
    for weight, name in enumerate(TRIM_BITS):
        code += (vectors[name] > threshold) * 2**weight
    return code


def read_vectors(path):
    """Return time, vref and done, with the trim bits when the file holds them."""
    vectors = read_wrdata(path, ["time", "vref", "done"])
    try:
        vectors.update(read_wrdata(path, TRIM_BITS))
    except MeasureError as error:
        if "no vector" not in str(error):
            raise
    return vectors


def plot(vectors, code, final_code, settle_us, output):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    time_us = vectors["time"] * 1e6
    figure, (vref_axis, done_axis, code_axis) = pyplot.subplots(
        3, 1, sharex=True, figsize=(8, 7), height_ratios=[3, 1, 2]
    )

    # Draw VREF with its final value
    vref_axis.plot(time_us, vectors["vref"], color="tab:blue")
    vref_axis.axhline(vectors["vref"][-1], color="gray", linestyle=":", linewidth=0.8)
    vref_axis.set_ylabel("VREF (V)")
    title = f"Power-up at typical, final VREF {vectors['vref'][-1]:.4f} V, code {final_code:.0f}"
    if settle_us is not None:
        title += f", settled at {settle_us:.1f} us"
        for axis in (vref_axis, done_axis, code_axis):
            axis.axvline(settle_us, color="tab:red", linestyle="--", linewidth=0.8)
    vref_axis.set_title(title)
    vref_axis.grid(True, alpha=0.3)

    # Draw done
    done_axis.plot(time_us, vectors["done"], color="tab:green")
    done_axis.set_ylabel("done (V)")
    done_axis.grid(True, alpha=0.3)

    # Draw the code, or only its final value when the bits were not written
    if code is not None:
        code_axis.step(time_us, code, where="post", color="tab:purple")
    else:
        code_axis.axhline(final_code, color="tab:purple", linestyle="--")
        code_axis.text(0.01, 0.85, "trim bits not in the data file, final code only",
                       transform=code_axis.transAxes, fontsize=8)
    code_axis.set_ylim(-2, 65)
    code_axis.set_yticks([0, 16, 32, 48, 63])
    code_axis.set_ylabel("code")
    code_axis.set_xlabel("time (us)")
    code_axis.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=120)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Print and plot one power-up run")
    parser.add_argument("folder", type=pathlib.Path, help="run folder of the powerup bench")
    parser.add_argument("--data", default="powerup.data", help="wrdata file in the run folder")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the run; logic threshold is half of it (V)")
    parser.add_argument("--output", type=pathlib.Path, required=True, help="PNG file to write")
    args = parser.parse_args(argv)

    # Read the figures of the deck and of its measurement
    run_figures, _ = read_figures(args.folder / "run.log")
    post_figures, notes = read_figures(args.folder / "post.log")
    final_code = single(run_figures, "code", args.folder / "run.log")
    vref = single(post_figures, "vref_v", args.folder / "post.log")
    settle_us = None
    if "settle_us" in post_figures:
        settle_us = single(post_figures, "settle_us", args.folder / "post.log")

    # Print them
    print(f"vref_v = {vref:.5g}")
    print(f"code = {final_code:.0f}")
    print(f"settle_us = {settle_us:.4g}" if settle_us is not None else "settle_us = none")
    for note in notes:
        print(note)

    # Plot the record
    vectors = read_vectors(args.folder / args.data)
    code = trim_code(vectors, args.vdd / 2)
    if code is not None and code[-1] != final_code:
        raise MeasureError(f"code from the data ({code[-1]:.0f}) differs from the run log ({final_code:.0f})")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    plot(vectors, code, final_code, settle_us, args.output)
    print(f"{PROGRAM}: wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        sys.exit(1)
