#!/usr/bin/env python3
"""Shortest bench of each block at the crossings"""

import argparse
import concurrent.futures
import datetime
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

PROGRAM = "run_crossings"
ROOT = pathlib.Path(__file__).resolve().parents[1]

# Shortest bench of each block, and the whole circuit
# The comparator has no bench of its own and is run inside the power-up's search.
BENCHES = [
    ("bgr_core", "pair"),
    ("error_amp", "trim"),
    ("startup", "startup"),
    ("bias", "followers"),
    ("bias", "compliance"),
    ("error_amp", "drift"),
    ("whole circuit with the comparator", "powerup"),
    ("analog macro at mid code", "psrr"),
]
CORNERS = ["slow_cold_high", "slow_cold_passives_low", "slow_hot", "fast_hot_low",
           "fast_hot_passives_high", "fast_cold", "fs_hot_low", "sf_cold_low"]
SIM_STATUS = {0: "met", 1: "a failed run or an unmet row", 2: "a configuration that cannot be read"}

# Rows that the specification holds at the typical corner alone, which a
# crossing may miss without a fault
TYPICAL_ONLY = {"bias_typical", "supply_current", "psrr_typical"}
ROW_LINE = re.compile(r"row (\w+), (met|missed|measured|not measured)\b")


def result(status, lines):
    """Return the record's word for one run from its exit status and its lines."""
    if status != 1:
        return SIM_STATUS.get(status, f"exit {status}")
    rows = [ROW_LINE.match(line) for line in lines if line.startswith("row ")]
    if any(match is None for match in rows):
        return SIM_STATUS[1]
    missed = {match.group(1) for match in rows if match.group(2) in ("missed", "not measured")}
    errors = [line for line in lines if line.startswith("error")]
    if missed and not errors and missed <= TYPICAL_ONLY:
        return f"met, but for {', '.join(sorted(missed))}, held at tt alone"
    return SIM_STATUS[1]


def simulate(config, build, bench, corner):
    folder = build / f"{bench}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    print(f"{PROGRAM}: running {shlex.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip().splitlines()
    kept = [line for line in output if line.startswith((f"{bench} {corner}", "row ", "error", "note"))]
    print(f"{PROGRAM}: {bench} at {corner} exited with {done.returncode}", flush=True)
    return bench, corner, done.returncode, kept or output[-5:]


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown revision"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--config", default="runs/crossings.toml")
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--output", default="runs/crossings.md")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()

    # Run every bench at every crossing, two at a time
    build = ROOT / args.build
    jobs = [(bench, corner) for _, bench in BENCHES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(lambda job: simulate(args.config, build, *job), jobs))

    # Write the record, failures included
    blocks = dict((bench, block) for block, bench in BENCHES)
    lines = [
        "# Crossings",
        "",
        f"Revision {revision()}, the bandgap core from its extracted netlist and the other blocks from their "
        "schematics, as the configuration gives them, nominal devices (no mismatch samples), run on "
        f"{datetime.date.today().isoformat()} by `make crossings`, which runs "
        f"`signoff sim {args.config} BENCH --corner CORNER --samples 0` for each pair below. "
        "The corners are in the configuration named. The result is signoff sim's exit status, read as met "
        f"where the only rows missed are those that the specification holds at tt alone ({', '.join(sorted(TYPICAL_ONLY))}).",
        "",
        "| Block | Bench | Corner | Result | Figures and rows |",
        "|---|---|---|---|---|",
    ]
    failed = 0
    for bench, corner, status, kept in results:
        word = result(status, kept)
        failed += not word.startswith("met")
        text = "<br>".join(line.replace("|", "/") for line in kept)
        lines.append(f"| {blocks[bench]} | {bench} | {corner} | {word} | {text} |")
    (ROOT / args.output).write_text("\n".join(lines) + "\n")
    print(f"{PROGRAM}: wrote {args.output}, {failed} of {len(results)} runs failed or missed a row")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
