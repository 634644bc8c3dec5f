"""Tests of the copies of R2 that cells/r2_copies.py types out"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("r2_copies", ROOT / "cells" / "r2_copies.py")
r2_copies = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(r2_copies)


def test_bias_cell_holds_the_copies_of_the_present_r2():
    segments = r2_copies.r2_segments((ROOT / "cells" / "bgr_core.spice").read_text())
    bias = (ROOT / "cells" / "bias.spice").read_text()
    assert r2_copies.section(segments) in bias, "run cells/r2_copies.py after changing R2"


def test_copy_runs_from_drain_to_branch_in_r2_order():
    core = ("xr2_s1 vref r2_1 vss sky130_fd_pr__res_high_po w=2.85 l=5.78\n"
            "xr2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=2.85 l=22.3\n"
            "xr2_s2 r2_2 q3 vss sky130_fd_pr__res_high_po w=2.85 l=4\n")
    text = r2_copies.section(r2_copies.r2_segments(core))
    lines = [line for line in text.splitlines() if line.startswith("xra_")]
    assert lines == [
        "xra_1 a_drain ra_1 vss sky130_fd_pr__res_high_po w=2.85 l=5.78",
        "xra_2 ra_1 ra_2 vss sky130_fd_pr__res_high_po w=2.85 l=22.3",
        "xra_3 ra_2 a vss sky130_fd_pr__res_high_po w=2.85 l=4",
    ]
    assert len(re.findall(r"(?m)^xrb_", text)) == 3


def test_core_without_r2_fails():
    with pytest.raises(SystemExit, match="no xr2_ segment"):
        r2_copies.r2_segments("xr1_1 y q2 vss sky130_fd_pr__res_high_po w=5.73 l=1.335\n")
