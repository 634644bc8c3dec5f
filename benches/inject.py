#!/usr/bin/env python3
"""Whole-circuit deck with threshold shifts"""

import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

PROGRAM = "inject"
ROOT = Path(__file__).resolve().parent.parent

# The cells that signoff hands over come from its netlist, schematic or
# extracted, and the other blocks are always their schematics
BLOCKS = ["bgr_core", "error_amp", "bias", "startup", "comparator"]
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|^undefined parameter|too (few|many) parameters|"
                   r"no such (device|parameter)|could not find|cannot open shared library|failed to load", re.I)
DIRECTIVE = re.compile(r"^\*@\s*shift\s+(\S+)\s+(\S+)\s+([dgsb])=(\S+)\s+(\S+)\s*$", re.I)
MARKER = "*@ alter"
TOP = ".include $ROOT/cells/junctionref_analog.spice\n"
TERMINALS = {"d": 0, "g": 1, "s": 2, "b": 3}

# A shift of 2 V turns a device off whatever its bias. The kit's PMOS takes
# delvto with the sign of its negative threshold.
OFF_SHIFT = 2.0


class InjectError(Exception):
    """A deck or netlist that the bench cannot use."""


def logical_lines(text):
    """Join SPICE continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw or raw.startswith("$") else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """Return the element lines of one subcircuit definition."""
    body = None
    found = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if found:
                raise InjectError(f"subcircuit {cell} is defined twice")
            body = []
        elif keyword == ".ends" and body is not None:
            found.append(body)
            body = None
        elif body is not None:
            body.append(words)
    if body is not None:
        raise InjectError(f"subcircuit {cell} has no .ends")
    if not found:
        return None
    return found[0]


def mos_paths(elements, instance, terminal, net):
    """Return the ngspice paths of the MOSFETs whose terminal sits on net."""
    paths = []
    for words in elements:
        name = words[0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        if name.startswith("x") and len(nodes) >= 5 and "fet" in nodes[-1].lower():
            model = nodes[-1].lower()
            device = f"m.{instance}.{name}.m{model}"
        elif name.startswith("m") and len(nodes) >= 5:
            model = nodes[4].lower()
            device = f"m.{instance}.{name}"
        else:
            continue
        if nodes[TERMINALS[terminal]].lower() == net.lower():
            paths.append((device, "pfet" in model or "pmos" in model))
    return paths


def shift_value(text, is_pmos, values):
    """Return the delvto of one directive for one device."""
    text = values.get(text, text)
    if text.lower() == "off":
        return -OFF_SHIFT if is_pmos else OFF_SHIFT
    try:
        return float(text)
    except ValueError:
        raise InjectError(f"shift '{text}' is neither a number nor 'off'") from None


def alter_lines(deck, sources, values):
    """Turn the deck's shift directives into alter commands."""
    lines = []
    for raw in deck.splitlines():
        match = DIRECTIVE.match(raw.strip())
        if not match:
            if raw.strip().lower().startswith("*@ shift"):
                raise InjectError(f"cannot read the directive '{raw.strip()}'")
            continue
        instance, cell, terminal, net, value = match.groups()
        elements = None
        for text in sources:
            elements = subcircuit(text, cell)
            if elements is not None:
                break
        if elements is None:
            raise InjectError(f"no subcircuit {cell} in the netlists")
        paths = mos_paths(elements, instance.lower(), terminal.lower(), net)
        if not paths:
            raise InjectError(f"no MOSFET of {cell} has its {terminal} terminal on {net}")
        for device, is_pmos in paths:
            # Add to the device's own delvto, since a corner or a mismatch draw may already set one
            index = len(lines) // 3
            lines += [f"let shift_{index} = @{device}[delvto] + {shift_value(value, is_pmos, values):g}",
                      f"alter @{device}[delvto] = shift_{index}",
                      f"print @{device}[delvto]"]
    if not lines:
        raise InjectError("the deck has no shift directive")
    return lines


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise InjectError(f"${name} is not set; run this bench through signoff")
    return value


def netlist_sources():
    """Return the cell texts, signoff's netlist first."""
    netlist = Path(environment("SIGNOFF_NETLIST"))
    if not netlist.is_file():
        raise InjectError(f"signoff's netlist {netlist} is missing")
    texts = [netlist.read_text(encoding="utf-8", errors="replace")]
    schematics = [ROOT / "cells" / f"{block}.spice" for block in BLOCKS]
    return texts, schematics


def includes(netlist_text, schematics):
    """Return the include lines, taking from cells/ only what the netlist lacks."""
    pdk = Path(environment("PDK_ROOT")) / environment("PDK")
    buffers = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not buffers.is_file():
        raise InjectError(f"the kit's standard cell netlist {buffers} is missing")
    lines = [f'.include "{environment("SIGNOFF_HEADER")}"', f'.include "{environment("SIGNOFF_NETLIST")}"']
    for path in schematics:
        if subcircuit(netlist_text, path.stem) is None:
            lines.append(f'.include "{path}"')
    lines.append(f'.include "{buffers}"')
    lines.append(f'.include "{ROOT}/cells/junctionref_analog.spice"')
    return "\n".join(lines) + "\n"


def build_deck(deck, include_text, alters):
    """Return the runnable deck."""
    if deck.count(TOP) != 1:
        raise InjectError(f"the deck must include the analog top exactly once as '{TOP.strip()}'")
    if deck.count(MARKER) != 1:
        raise InjectError(f"the deck must hold the line '{MARKER}' exactly once")
    deck = deck.replace(TOP, include_text)
    deck = deck.replace(MARKER, "\n".join(alters))
    return deck.replace("$ROOT", str(ROOT))


def local_includes(folder, deck):
    """Copy each included project file that names $ROOT into the run folder, with the path filled in."""
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip('"'))
            if path.is_file() and ROOT in path.resolve().parents:
                text = path.read_text()
                if "$ROOT" in text:
                    (folder / path.name).write_text(text.replace("$ROOT", str(ROOT)))
                    line = f'.include "{path.name}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, deck):
    """Run one deck and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(local_includes(folder, deck))
    log = folder / "run.log"
    with open(log, "w", encoding="utf-8") as handle:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(encoding="utf-8", errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise InjectError(f"ngspice: {errors[0]}; see {log}")
    if done.returncode != 0:
        raise InjectError(f"ngspice exited with code {done.returncode}; see {log}")
    return text


def parse_values(items):
    """Return the runs as a list of (label, values) from NAME=V1,V2 arguments."""
    runs = [("run", {})]
    for item in items:
        name, _, listed = item.partition("=")
        if not name or not listed:
            raise InjectError(f"'{item}' is not NAME=V1,V2")
        runs = [(f"{label}_{name}{value}" if label != "run" else f"{name}{value}", {**values, f"${name}": value})
                for label, values in runs for value in listed.split(",")]
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Run a deck with threshold shifts")
    parser.add_argument("deck", help="deck with '*@ shift' directives and an '*@ alter' line")
    parser.add_argument("--each", action="append", default=[], help="NAME=V1,V2: one run per value")
    parser.add_argument("--post", action="append", default=[],
                        help="command run after each simulation in its folder ($RUN_DIR)")
    args = parser.parse_args(argv)

    try:
        deck = Path(args.deck).read_text()
        texts, schematics = netlist_sources()
        sources = texts + [path.read_text() for path in schematics]
        include_text = includes(texts[0], schematics)
        folder = Path(environment("SIGNOFF_DIR"))

        failures = []
        for label, values in parse_values(args.each):
            # Find the devices and write the deck
            alters = alter_lines(deck, sources, values)
            print(f"{PROGRAM}: {label} at {os.environ.get('SIGNOFF_CORNER', '?')}, "
                  f"{len(alters) // 3} devices shifted", flush=True)
            for line in alters[::3]:
                print(f"{PROGRAM}: {line}", flush=True)

            # Simulate and pass on the figures
            run_folder = folder / label
            try:
                log = simulate(run_folder, build_deck(deck, include_text, alters))
            except InjectError as error:
                print(f"{PROGRAM}: {label} failed: {error}", flush=True)
                failures.append(f"{label}: {error}")
                continue
            for line in log.splitlines():
                if re.match(r"^\w+ = \S+$", line.strip()):
                    print(line.strip(), flush=True)

            # Measure
            for command in args.post:
                command = command.replace("$RUN_DIR", shlex.quote(str(run_folder)))
                measured = subprocess.run(command, shell=True, cwd=ROOT, capture_output=True, text=True,
                                          check=False)
                sys.stdout.write(measured.stdout)
                if measured.returncode != 0:
                    raise InjectError(measured.stderr.strip() or f"'{command}' exited with {measured.returncode}")
        if failures:
            raise InjectError("; ".join(failures))
    except (InjectError, OSError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
