"""Results tables from the sign-off table"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_tables  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet_tables"


def write(tmp_path, table):
    for name in ("readme.md", "datasheet.md"):
        shutil.copy(CASES / "document.md", tmp_path / name)
    return ["--table", str(CASES / table), "--readme", str(tmp_path / "readme.md"),
            "--datasheet", str(tmp_path / "datasheet.md")]


def test_tables_carry_the_figures_and_marks(tmp_path):
    print("writing both tables from a three-row table")
    assert datasheet_tables.main(write(tmp_path, "table.md")) == 0
    sheet = (tmp_path / "datasheet.md").read_text()
    assert "revision 1234abc" in sheet
    assert "| Residual amplifier offset after calibration, magnitude | at most 1 | 0.0014094 to 0.56462 |" in sheet
    assert "after calibration | extracted core, other blocks schematic |" in sheet
    assert "| -2.4561, tt sample 1 | mV | before calibration or at mid code |" in sheet
    assert "no calibration | routed controller netlist | met |" in sheet
    assert "old table" not in sheet
    assert sheet.startswith("# Part") and sheet.rstrip().endswith("Text after.")
    readme = (tmp_path / "readme.md").read_text()
    assert "Amplifier offset before calibration" not in readme
    assert ("| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1245 | ns | "
            "routed controller netlist | met |") in readme


@pytest.mark.parametrize("table, message", [
    ("unknown_row.md", "no calibration state"),
    ("short_row.md", "has 4 cells"),
    ("no_revision.md", "names no revision"),
    ("missing.md", "No such file"),
])
def test_bad_tables_fail(tmp_path, capsys, table, message):
    print(f"reading {table}")
    assert datasheet_tables.main(write(tmp_path, table)) == 1
    assert message in capsys.readouterr().err
    assert "old table" in (tmp_path / "datasheet.md").read_text()


def test_document_without_markers_fails(tmp_path, capsys):
    print("writing into a document without markers")
    arguments = write(tmp_path, "table.md")
    (tmp_path / "datasheet.md").write_text("# Part\n")
    assert datasheet_tables.main(arguments) == 1
    assert "markers" in capsys.readouterr().err
