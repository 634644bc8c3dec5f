"""Shared paths and command runners"""

import contextlib
import importlib
import io
import os
import pathlib
import re
import subprocess
import sys

import pytest

# Keep numpy to one thread, since the suite starts a few interpreters
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from measure import report  # noqa: E402

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "measure"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = stderr
        self.figures = {}
        for line in stdout.splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                assert match.group(1) not in self.figures, f"figure {match.group(1)} printed twice"
                self.figures[match.group(1)] = float(match.group(2))
        self.notes = [line for line in stdout.splitlines() if line.startswith("note: ")]


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def cli():
    """Run a command in this interpreter, as its __main__ block would."""

    def run(command, *args):
        module = importlib.import_module(f"measure.{command}")
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                returncode = report.run(module.PROGRAM, module.main, [str(arg) for arg in args])
            except SystemExit as stop:
                returncode = stop.code
        return Result(returncode, stdout.getvalue(), stderr.getvalue())

    return run


@pytest.fixture
def shell():
    """Run a command as python3 -m measure.NAME in a new interpreter."""

    def run(command, *args):
        completed = subprocess.run(
            [sys.executable, "-m", f"measure.{command}", *map(str, args)],
            cwd=REPOSITORY, capture_output=True, text=True, timeout=60,
        )
        return Result(completed.returncode, completed.stdout, completed.stderr)

    return run


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    """Set what signoff gives a command bench, with a made-up kit of one empty cell library."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "nokit")
    library = tmp_path / "pdk" / "nokit" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text("* cells\n")
    return tmp_path
