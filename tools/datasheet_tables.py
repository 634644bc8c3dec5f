#!/usr/bin/env python3
"""Results tables of the README and the datasheet"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROGRAM = "datasheet_tables"
BEGIN = "<!-- results table, written by tools/datasheet_tables.py from runs/signoff_table.md -->"
END = "<!-- end of results table -->"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

EXTRACTED = "extracted core, other blocks schematic"
ALONE = "schematic, start-up block alone"

# Calibration state and netlist of each row, matched on its description in
# order. A row that matches none stops the script, so that a new row is
# never printed without both marks.
RULES = [
    (r"^Verilog-A model against transistors", "after", "model against " + EXTRACTED),
    (r"^Self-checking bench|^Icarus reset test", "none", "RTL with a behavioural amplifier"),
    (r"^Routed controller|^Worst (setup|hold) slack|^Controller's", "none", "routed controller netlist"),
    (r"start-up block alone|^Rising trip of the supply detector over mismatch|"
     r"^Falling trip of the supply detector over mismatch", "before", ALONE),
    (r"^Rising trip|^Falling trip|^Start-up|state: VREF enters|^supply_ok first", "before", EXTRACTED),
    (r"before calibration|^Input pair offset|^Trim span|^DC PSRR|^Core loop|^Overshoot|"
     r"^Gain from amplifier offset|^VREF's output impedance|^Amplifier's x - y|mid code", "before", EXTRACTED),
    (r"after calibration|calibrated at 27 C|^Calibrated|^Box-method tempco|^Bias output current|"
     r"^Power-up at 1.62 V|^Power-up to a steady|^VREF when done rises|^Largest change of each bias output",
     "after", EXTRACTED),
]

STATE = {"after": "after calibration", "before": "before calibration or at mid code", "none": "no calibration"}


class TableError(ValueError):
    """A sign-off table that cannot be read."""


def read_table(text):
    """Return the revision and the rows of a committed sign-off table."""
    match = re.search(r"revision ([0-9a-f]{7,40})", text)
    if not match:
        raise TableError("the table names no revision")
    revision = match.group(1)
    rows = []
    header_seen = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells == COLUMNS:
            header_seen = True
            continue
        if set("".join(cells)) <= set("-"):
            continue
        if not header_seen:
            raise TableError(f"line {number} comes before the table's header")
        if len(cells) != len(COLUMNS):
            raise TableError(f"line {number} has {len(cells)} cells, expected {len(COLUMNS)}")
        rows.append(dict(zip(COLUMNS, cells)))
    if not rows:
        raise TableError("the table has no rows")
    return revision, rows


def marks(description):
    for pattern, state, source in RULES:
        if re.search(pattern, description):
            return STATE[state], source
    raise TableError(f"no calibration state or netlist is known for the row '{description}'")


def number(text):
    """Return a figure as printed, shortened to five significant digits."""
    try:
        value = float(text)
    except ValueError:
        return text
    return f"{value:.5g}"


def spread(row):
    least, greatest = number(row["Least"]), number(row["Greatest"])
    return least if least == greatest else f"{least} to {greatest}"


def datasheet_table(revision, rows):
    lines = [BEGIN, "",
             f"Figures of the CI run of revision {revision} (`runs/signoff_table.md`).", "",
             "| Figure | Limit | Range | Worst, where | Unit | Calibration | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        state, source = marks(row["Row"])
        figure = re.sub(r"\s*\((transistors|schematic|extracted core|model)\)$", "", row["Row"])
        lines.append(f"| {figure} | {row['Limit']} | {spread(row)} | {number(row['Worst'])}, {row['Where']} | "
                     f"{row['Unit']} | {state} | {source} | {row['Status']} |")
    return lines + ["", END]


def readme_table(revision, rows):
    lines = [BEGIN, "",
             f"Figures of the CI run of revision {revision} (`runs/signoff_table.md`), rows with a limit.", "",
             "| Figure | Limit | Range | Unit | Netlist | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        if row["Limit"] == "no limit":
            continue
        _, source = marks(row["Row"])
        lines.append(f"| {row['Row']} | {row['Limit']} | {spread(row)} | {row['Unit']} | {source} | {row['Status']} |")
    return lines + ["", END]


def replace_block(text, block, name):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError(f"{name} must hold the table's begin and end markers once each")
    start = text.index(BEGIN)
    stop = text.index(END) + len(END)
    if stop < start:
        raise TableError(f"{name} has the end marker before the begin marker")
    return text[:start] + "\n".join(block) + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--table", default=str(ROOT / "runs" / "signoff_table.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        revision, rows = read_table(Path(args.table).read_text())
        print(f"{PROGRAM}: {len(rows)} rows of revision {revision}", flush=True)
        for path, build in ((Path(args.readme), readme_table), (Path(args.datasheet), datasheet_table)):
            path.write_text(replace_block(path.read_text(), build(revision, rows), path.name))
            print(f"{PROGRAM}: wrote the table of {path}", flush=True)
    except (OSError, TableError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
