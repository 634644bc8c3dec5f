"""ngspice runs of the whole analog macro for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The core comes from signoff's netlist, schematic or extracted, and the other
# blocks are always their schematics
BLOCKS = ["error_amp", "bias", "startup", "comparator"]
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|^undefined parameter|too (few|many) parameters", re.I)

INCLUDES = """\
.include "{header}"
.include "{netlist}"
{blocks}.include "{buffers}"
.include "{root}/cells/junctionref_analog.spice"
"""


class Runner:
    """Run decks for one bench, whose name leads every message."""

    def __init__(self, program):
        self.program = program

    def fail(self, message):
        print(f"{self.program}: error: {message}", file=sys.stderr)
        sys.exit(1)

    def environment(self, name):
        value = os.environ.get(name)
        if not value:
            self.fail(f"${name} is not set; run this bench through signoff")
        return value

    def buffer_library(self):
        path = (Path(self.environment("PDK_ROOT")) / self.environment("PDK") / "libs.ref" / "sky130_fd_sc_hd"
                / "spice" / "sky130_fd_sc_hd.spice")
        if not path.is_file():
            self.fail(f"the kit's standard cell netlist {path} is missing")
        return path

    def includes(self, blocks=BLOCKS):
        return INCLUDES.format(
            header=self.environment("SIGNOFF_HEADER"),
            netlist=self.environment("SIGNOFF_NETLIST"),
            root=ROOT,
            blocks="".join(f'.include "{ROOT}/cells/{block}.spice"\n' for block in blocks),
            buffers=self.buffer_library(),
        )

    def simulate(self, folder, name, deck):
        print(f"{self.program}: simulating {name} at {os.environ.get('SIGNOFF_CORNER', '?')}"
              f", seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)
        (folder / name).write_text(deck)
        log = folder / (Path(name).stem + ".log")
        with open(log, "w", encoding="utf-8") as handle:
            done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, check=False)
        text = log.read_text(encoding="utf-8", errors="replace")
        errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if errors:
            self.fail(f"ngspice: {errors[0]}; see {log}")
        if done.returncode != 0:
            self.fail(f"ngspice exited with code {done.returncode}; see {log}")
        return text

    def value(self, text, name):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not found:
            self.fail(f"the simulation printed no {name}")
        try:
            return float(found[-1])
        except ValueError:
            self.fail(f"the simulation printed {name} = {found[-1]}, which is not a number")

    def measure(self, module, *arguments):
        """Run a measurement of measure/ on a bench's data, pass its figures through, and fail with it."""
        measured = subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
                                  cwd=ROOT, capture_output=True, text=True, check=False)
        sys.stdout.write(measured.stdout)
        if measured.returncode != 0:
            self.fail(measured.stderr.strip() or f"measure.{module} exited with code {measured.returncode}")
