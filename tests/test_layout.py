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


def test_resistor_plan_matches_the_schematic(layout):
    plan = layout.resistor_plan()
    assert sorted(plan) == list(range(46))
    r1 = sorted(slot for slot, (role, _) in plan.items() if role == "r1")
    r2 = sorted(slot for slot, (role, _) in plan.items() if role == "r2")
    dummies = sorted(slot for slot, (role, _) in plan.items() if role == "dummy")
    assert len(r1) == 4
    assert len(r2) == 38
    assert dummies == [0, 1, 44, 45]

    # the half segment closes R2
    assert plan[layout.HALF_SLOT] == ("r2", 37)

    # R1 is spread over the array, centred within one slot
    middle = (r2[0] + r2[-1]) / 2
    assert abs(sum(r1) / 4 - middle) <= 1
    assert r1[0] - r2[0] > 3 and r2[-1] - r1[-1] > 3


def test_segment_lengths(layout):
    full = layout.segment_span(2)
    half = layout.segment_span(layout.HALF_SLOT)
    assert full[1] - full[0] - 2 * layout.HEAD == pytest.approx(22.3)
    assert half[1] - half[0] - 2 * layout.HEAD == pytest.approx(11.15)
    assert half[1] == full[1]


def test_cuts_fail_where_none_fits(layout):
    with pytest.raises(ValueError, match="no cut"):
        layout.Drawing(None, None).cuts(layout.VIA1, 0.0, 0.0, 0.2, 0.2, 0.085)


def test_snap_to_grid(layout):
    assert layout.snap(1.2345) == pytest.approx(1.235)
    assert layout.snap(-0.0026) == pytest.approx(-0.005)
