"""Figure lines and command-line plumbing"""

import argparse
import math
import re
import sys

from measure.waveform import MeasureError

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors take one line."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def figure_name(text):
    if not FIGURE_NAME.match(text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a figure name")
    return text


def emit(program, figures, notes=(), samples=None):
    """Print a progress line, then one line per figure and per note."""
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
    if samples is not None:
        print(f"{program}: {samples} samples read")
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    for text in notes:
        print(f"note: {text}")


def run(program, main, argv):
    """Run a command and turn a MeasureError into a one-line error and exit 1."""
    try:
        main(argv)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
