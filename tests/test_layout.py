# Bandgap core layout plan

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("bgr_core_layout", ROOT / "layout" / "bgr_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pnp_array_counts_and_centroid(layout):
    roles = layout.pnp_roles()
    counts = {role: sum(1 for value in roles.values() if value == role) for role in set(roles.values())}
    assert counts == {"q1": 1, "q2": 8, "q3": 1, "dummy": 15}
    assert roles[2, 2] == "q1"

    # Q2 shares Q1's centroid
    q2 = [position for position, role in roles.items() if role == "q2"]
    assert sum(column for column, _ in q2) / 8 == 2
    assert sum(row for _, row in q2) / 8 == 2

    # Q3 and every dummy sit in the outer ring
    for (column, row), role in roles.items():
        if role in ("q3", "dummy"):
            assert column in (0, 4) or row in (0, 4)


def netlist_resistors():
    """Return (name, w, l) of every resistor in the core's netlist."""
    resistors = []
    for line in (ROOT / "cells" / "bgr_core.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("xr") and "sky130_fd_pr__res_high_po" in words:
            values = dict(word.split("=") for word in words if "=" in word)
            resistors.append((words[0], float(values["w"]), float(values["l"])))
    return resistors


def test_row_matches_the_schematic(layout):
    columns = layout.row_plan()
    segments = {}
    for role, left, width in columns:
        for bottom, top in layout.column_segments(role, left, width):
            body = round(top - bottom - 2 * layout.HEAD, 3)
            segments.setdefault(role, []).append((width, body))

    # every resistor of the netlist is drawn once, with its width and length
    netlist = netlist_resistors()
    r1 = sorted((w, l) for name, w, l in netlist if name.startswith("xr1_"))
    r2 = sorted((w, l) for name, w, l in netlist if name.startswith("xr2_"))
    dummies = sorted((w, l) for name, w, l in netlist if name.startswith("xrd"))
    assert len(r1) == 72
    assert sorted(segments["r1"]) == r1
    assert sorted(segments["r2"] + segments["short"]) == r2
    assert sorted(segments["dummy"]) == dummies
    assert [role for role, _, _ in columns[:2] + columns[-2:]] == ["dummy"] * 4


def test_r1_pairs_share_the_row_centre(layout):
    columns = layout.row_plan()
    roles = [role for role, _, _ in columns]

    # the row reads the same from both ends
    assert roles == roles[::-1]

    # R1 comes in adjacent pairs with four R2 segments between pairs
    starts = [index for index, role in enumerate(roles) if role == "r1" and roles[index - 1] != "r1"]
    assert len(starts) == layout.PAIRS
    for index in starts:
        assert roles[index + 1] == "r1" and roles[index + 2] != "r1"
    assert all(b - a == 2 + layout.GROUP for a, b in zip(starts, starts[1:]))

    # R1's centroid sits on the row's centre
    centres = [left + width / 2 for role, left, width in columns if role == "r1"]
    middle = (columns[0][1] + columns[-1][1] + columns[-1][2]) / 2
    assert sum(centres) / len(centres) == pytest.approx(middle, abs=1e-6)


def test_segment_spans(layout):
    columns = layout.row_plan()
    unit = layout.column_segments(*next(c for c in columns if c[0] == "r2"))
    short = layout.column_segments(*next(c for c in columns if c[0] == "short"))
    stack = layout.column_segments(*next(c for c in columns if c[0] == "r1"))
    assert unit == [(layout.RES_Y, layout.RES_TOP)]

    # the short segments stand on the bottom edge
    assert short[0][0] == layout.RES_Y
    assert short[0][1] - short[0][0] - 2 * layout.HEAD == pytest.approx(layout.SHORT_BODY)

    # an R1 column is four segments 0.21 um apart, centred in the row
    assert len(stack) == 4
    for bottom, top in stack:
        assert top - bottom - 2 * layout.HEAD == pytest.approx(1.335)
    for (_, top), (bottom, _) in zip(stack, stack[1:]):
        assert bottom - top == pytest.approx(0.21)
    assert stack[0][0] - layout.RES_Y == pytest.approx(layout.RES_TOP - stack[-1][1])


def test_cut_arrays_keep_their_pitch(layout):
    import klayout.db as db

    target = db.Layout()
    target.dbu = 0.001

    # boxes whose centred arrays start off the grid
    for number, offset in enumerate((0.0, 0.0025, 0.1175, 225.6475, 91.9775)):
        cell = target.create_cell(f"cuts{number}")
        layout.Drawing(target, cell).cuts(layout.VIA2, offset, offset, offset + 2.6, offset + 2.045, 0.085)
        shapes = [shape.box for shape in cell.shapes(target.layer(*layout.VIA2)).each()]
        for axis in ("left", "bottom"):
            positions = sorted({getattr(box, axis) for box in shapes})
            assert len(positions) > 1
            assert {b - a for a, b in zip(positions, positions[1:])} == {400}, (offset, axis, positions)


def test_cuts_fail_where_none_fits(layout):
    with pytest.raises(ValueError, match="no cut"):
        layout.Drawing(None, None).cuts(layout.VIA1, 0.0, 0.0, 0.2, 0.2, 0.085)


def test_snap_to_grid(layout):
    assert layout.snap(1.2345) == pytest.approx(1.235)
    assert layout.snap(-0.0026) == pytest.approx(-0.005)
