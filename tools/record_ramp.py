"""Record of the 1 ms supply ramp"""

import argparse
import datetime
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import tomllib

import numpy as np

from plot_powerup import MeasureError, read_figures, read_vectors, read_wrdata, single, trim_code

PROGRAM = "record_ramp"
ROOT = pathlib.Path(__file__).resolve().parents[1]
TAIL_LINES = 15
SIM_STATUS = {1: "a failed run or an unmet row", 2: "a configuration that cannot be read"}


# done must rise at or above the lowest falling trip that the trip rows allow,
# and the 1 ms VREF must end within the settling band of the 1 us one
LOWEST_TRIP_V = 1.45
VREF_BAND_MV = 2.0


class Run:
    def __init__(self, label, bench, data, folder, corner="tt"):
        self.label = label
        self.bench = bench
        self.data = data
        self.folder = folder
        self.corner = corner
        self.figures = {}
        self.notes = []
        self.problems = []


class Job:
    def __init__(self, command, folder):
        self.command = command
        self.folder = folder
        self.status = None
        self.output = ""
        self.problems = []
        self.notes = []


def rows_elsewhere(config, corner):
    """Return the rows of a configuration and its includes that are not judged at this corner."""
    names = set()
    pending = [ROOT / config]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text(encoding="utf-8"))
        include = data.get("include", [])
        pending += [ROOT / item for item in ([include] if isinstance(include, str) else include)]
        for row in data.get("spec", []):
            if "corners" in row and corner not in row["corners"]:
                names.add(row["name"])
    return names


def excuse_other_corners(job, config, corner):
    """Drop the failure of signoff sim when it only missed rows meant for other corners."""
    missed = re.findall(r"^row (\S+), (?:missed|not measured)", job.output, re.M)
    elsewhere = rows_elsewhere(config, corner)
    if job.status == 1 and missed and all(name in elsewhere for name in missed):
        job.problems = [problem for problem in job.problems if not problem.startswith("signoff sim exited")]
        job.notes.append(f"signoff sim exited with 1 only for rows judged at other corners: {', '.join(missed)}")


def simulate(job):
    """Run the benches and keep the output, whatever the outcome."""
    print(f"{PROGRAM}: running {shlex.join(job.command)}", flush=True)
    shutil.rmtree(job.folder, ignore_errors=True)
    completed = subprocess.run(job.command, cwd=ROOT, capture_output=True, text=True)
    job.status = completed.returncode
    job.output = (completed.stdout + completed.stderr).strip()
    print(job.output, flush=True)
    if job.status != 0:
        meaning = SIM_STATUS.get(job.status, "an unknown failure")
        job.problems.append(f"signoff sim exited with {job.status} ({meaning})")


def done_point(time, done, supply, vdd):
    """Return the time where done first passes half the supply, and the supply there."""
    high = np.flatnonzero(done > vdd / 2)
    if not high.size:
        return {}
    rises = np.count_nonzero(~(done[:-1] > vdd / 2) & (done[1:] > vdd / 2)) + int(done[0] > vdd / 2)
    point = {"done_us": time[high[0]] * 1e6, "done_rises": rises}
    if supply is not None:
        point["vdd_at_done_v"] = supply[high[0]]
    return point


def read_results(run, vdd):
    """Take code, final VREF, settle time and the supply at done from the run folder."""
    folder = run.folder / "spec" / run.bench / run.corner
    try:
        run_figures, _ = read_figures(folder / "run.log")
        run.figures["code"] = single(run_figures, "code", folder / "run.log")
    except MeasureError as error:
        run.problems.append(str(error))
    try:
        post_figures, run.notes = read_figures(folder / "post.log")
        run.figures["vref_v"] = single(post_figures, "vref_v", folder / "post.log")
        if "settle_us" in post_figures:
            run.figures["settle_us"] = single(post_figures, "settle_us", folder / "post.log")
    except MeasureError as error:
        run.problems.append(str(error))

    # Find where done first rose, and the supply there if the deck wrote it
    try:
        vectors = read_wrdata(folder / run.data, ["time", "done"])
        try:
            supply = read_wrdata(folder / run.data, ["supply"])["supply"]
        except MeasureError as error:
            if "no vector 'supply'" not in str(error):
                raise
            supply = None
        run.figures.update(done_point(vectors["time"], vectors["done"], supply, vdd))

        # Check the logged code against the bits, where the deck wrote them
        code = trim_code(read_vectors(folder / run.data), vdd / 2)
        if code is not None and "code" in run.figures and code[-1] != run.figures["code"]:
            run.problems.append(
                f"code from the data ({code[-1]:.0f}) differs from the run log ({run.figures['code']:.0f})"
            )
    except MeasureError as error:
        run.problems.append(str(error))


def same_cells(runs):
    """Return a problem when the runs did not simulate the same cells."""
    texts = set()
    for run in runs:
        path = run.folder / "spec" / run.bench / run.corner / "cells.spice"
        if not path.is_file():
            return [f"{path}: no such file, so the two runs cannot be shown to share their cells"]
        # Drop the title line, which names the bench
        lines = path.read_text(encoding="utf-8").splitlines()
        texts.add("\n".join(line for line in lines if not line.startswith("* The cells of bench ")))
    if len(texts) > 1:
        return ["the two runs simulated different cells, so their codes cannot be compared"]
    return []


def revision():
    """Return the commit and the changed files of the checkout, or a note that it is no clone."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    changed = [line[3:] for line in changed if line.strip()]
    if changed:
        return f"{commit}, with uncommitted changes in {', '.join(changed)}"
    return commit


def cell(run, name, digits):
    value = run.figures.get(name)
    return "-" if value is None else f"{value:.{digits}f}"


def checks(ramp, short):
    """Return the failed checks of a 1 ms ramp against its 1 us ramp."""
    failed = []
    rises = ramp.figures.get("done_rises")
    if rises is not None and rises != 1:
        failed.append(f"done rose {rises:.0f} times on the 1 ms ramp, not once")
    supply = ramp.figures.get("vdd_at_done_v")
    if supply is not None and supply < LOWEST_TRIP_V:
        failed.append(f"done rose at {supply:.3f} V, under the lowest trip of {LOWEST_TRIP_V} V")
    if "vref_v" in ramp.figures and "vref_v" in short.figures:
        difference = abs(ramp.figures["vref_v"] - short.figures["vref_v"]) * 1e3
        if difference > VREF_BAND_MV:
            failed.append(f"the final VREF differs from the 1 us one by {difference:.1f} mV,"
                          f" more than {VREF_BAND_MV:g} mV")
    return failed


def corner_lines(title, job, runs):
    """Return the table and the notes of one corner."""
    lines = [
        title,
        "",
        f"    {shlex.join(job.command)}",
        "",
        "| Supply ramp | Code | Final VREF (V) | Settled (us after ramp start) | done (us) | VDD at done (V) | done rises |",
        "|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        lines.append(
            f"| {run.label} | {cell(run, 'code', 0)} | {cell(run, 'vref_v', 4)} | {cell(run, 'settle_us', 1)}"
            f" | {cell(run, 'done_us', 1)} | {cell(run, 'vdd_at_done_v', 3)} | {cell(run, 'done_rises', 0)} |"
        )
    ramp, short = runs
    if "code" in ramp.figures and "code" in short.figures:
        difference = ramp.figures["code"] - short.figures["code"]
        lines += ["", f"The 1 ms code differs from the 1 us code by {difference:+.0f} steps."]
    if "vref_v" in ramp.figures and "vref_v" in short.figures:
        difference = (ramp.figures["vref_v"] - short.figures["vref_v"]) * 1e3
        lines.append(f"The 1 ms final VREF differs from the 1 us one by {difference:+.1f} mV.")

    # List notes and failures
    for run in runs:
        if run.notes or run.problems:
            lines += ["", f"{run.label} ramp ({run.bench}):"]
            lines += [f"    {note}" for note in run.notes]
            lines += [f"    failed: {problem}" for problem in run.problems]
    if job.notes:
        lines += [""] + [f"Note: {note}" for note in job.notes]
    if job.problems:
        lines += [""] + [f"Failed: {problem}" for problem in job.problems]
    if (job.problems or any(run.problems for run in runs)) and job.output:
        lines += ["Last lines of its output:"]
        lines += [f"    {line}" for line in job.output.splitlines()[-TAIL_LINES:]]
    return lines


def write_corners(path, results, make_command, config, revision):
    """Write the record of one or more corners; results holds (title, job, runs)."""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "1 ms supply ramp against the 1 us ramp",
        "",
        "The figures come from transistors: every analog block is simulated as kit",
        "devices in ngspice, from its extracted netlist where the configuration gives",
        "the block a layout (the bandgap core in signoff/junctionref.toml) and from its",
        "schematic otherwise, and the calibration controller runs through d_cosim.",
        "At each corner both benches ran in one signoff sim command, so",
        "they share one copy of the cells. On the 1 ms ramp done must rise exactly once,",
        f"at {LOWEST_TRIP_V} V or more, and VREF must end within {VREF_BAND_MV:g} mV of the 1 us result.",
        "The record was made by this command, from the project root:",
        "",
        f"    {make_command}",
        "",
        f"Date: {date}",
        f"Configuration: {config}",
        f"Revision at the start: {revision}",
    ]
    for title, job, runs in results:
        lines += [""] + corner_lines(title, job, runs)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def write_record(path, job, runs, make_command, config, revision):
    """Write the record of the typical corner alone."""
    write_corners(path, [("Typical corner (tt, 1.8 V, 27 C)", job, runs)], make_command, config, revision)


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Run and record the 1 ms supply ramp")
    parser.add_argument("--config", required=True, help="signoff configuration with the ramp_1ms and powerup benches")
    parser.add_argument("--build", type=pathlib.Path, required=True, help="folder for the run folders")
    parser.add_argument("--output", type=pathlib.Path, required=True, help="record to write")
    parser.add_argument("--corner", action="append", required=True,
                        help="NAME=VDD, a corner and its supply (V); repeat for more corners")
    parser.add_argument("--make-command", required=True, help="command line that started this record")
    args = parser.parse_args(argv)
    corners = []
    for item in args.corner:
        name, _, vdd = item.partition("=")
        try:
            corners.append((name, float(vdd)))
        except ValueError:
            parser.error(f"--corner {item} is not NAME=VDD")

    # Run the long ramp and the 1 us ramp on one copy of the cells, a corner at a time
    revision_at_start = revision()
    results = []
    failed = False
    for name, vdd in corners:
        command = ["signoff", "sim", args.config, "ramp_1ms", "powerup", "--corner", name,
                   "-j", "1", "--out", str(args.build / name)]
        job = Job(command, ROOT / args.build / name)
        simulate(job)
        excuse_other_corners(job, args.config, name)
        runs = [Run("1 ms", "ramp_1ms", "ramp_1ms.data", job.folder, name),
                Run("1 us", "powerup", "powerup.data", job.folder, name)]
        for run in runs:
            read_results(run, vdd)
        job.problems += same_cells(runs) + checks(*runs)
        results.append((f"Corner {name} ({vdd:g} V)", job, runs))
        failed = failed or bool(job.problems or any(run.problems for run in runs))

    # Write the record, failures included
    write_corners(ROOT / args.output, results, args.make_command, args.config, revision_at_start)
    print((ROOT / args.output).read_text(encoding="utf-8"), end="")
    print(f"{PROGRAM}: wrote {args.output}")
    if failed:
        print(f"{PROGRAM}: error: the record lists failures, see {args.output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
