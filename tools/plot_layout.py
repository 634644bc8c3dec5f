# Layout plot

import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layers drawn, bottom first: GDS layer, name, colour, opacity
LAYERS = [
    ((64, 20), "nwell", "#b0b0b0", 0.35),
    ((65, 20), "diff", "#3c9c3c", 0.6),
    ((65, 44), "tap", "#8cc63f", 0.6),
    ((66, 20), "poly", "#d03030", 0.6),
    ((66, 13), "poly resistor", "#802020", 0.6),
    ((67, 20), "li", "#8a5cc2", 0.35),
    ((68, 20), "met1", "#2f6fd0", 0.35),
    ((69, 20), "met2", "#e08a1e", 0.35),
    ((70, 20), "met3", "#18a5a5", 0.35),
    ((71, 20), "met4", "#c0308f", 0.35),
]


def fail(message):
    print(f"plot_layout: error: {message}", file=sys.stderr)
    sys.exit(1)


def polygons(layout, cell, layer):
    """Return the merged polygons of a layer, flattened and cut free of holes, in um."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    shapes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            outline = piece.to_dtype(layout.dbu)
            shapes.append([(point.x, point.y) for point in outline.each_point()])
    return shapes


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS cell layer by layer")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="bgr_core")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()

    # read the layout
    if not arguments.gds.is_file():
        fail(f"{arguments.gds} does not exist; run make layout first")
    layout = db.Layout()
    layout.read(str(arguments.gds))
    if not layout.has_cell(arguments.cell):
        fail(f"{arguments.gds} has no cell {arguments.cell}")
    cell = layout.cell(arguments.cell)
    box = cell.dbbox()
    print(f"plot_layout: {arguments.cell} is {box.width():.1f} x {box.height():.1f} um", flush=True)

    # draw each layer
    figure, axes = plt.subplots(figsize=(9, 9 * box.height() / box.width() + 0.8))
    for layer, name, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, layer)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))
        print(f"plot_layout: {name}, {len(shapes)} polygons", flush=True)

    # write the picture
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{arguments.cell}, drawn")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8, frameon=False)
    figure.text(0.01, 0.01, f"Made by tools/plot_layout.py from {arguments.gds.name} (make layout-plot)",
                fontsize=7, color="#606060")
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=110)
    print(f"plot_layout: wrote {arguments.output}", flush=True)


if __name__ == "__main__":
    main()
