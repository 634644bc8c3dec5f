#!/usr/bin/env python3
"""Write the 1 ms ramp deck from the power-up deck"""

import argparse
import pathlib
import sys

PROGRAM = "ramp_deck"

# Each edit must match the power-up deck exactly this many times, so that a
# change there cannot leave the ramp deck half converted
EDITS = [
    ("junctionref power-up from a 1 us supply ramp", "junctionref power-up from a 1 ms supply ramp", 1),
    ("vsup vdd 0 pwl(0 0 1u {vdd})", "vsup vdd 0 pwl(0 0 1m {vdd})", 1),
    ("tran 100n 150u", "tran 100n 1.2m", 1),
    ("from=140u to=150u", "from=1.19m to=1.2m", 3),
    ("wrdata powerup.data", "wrdata ramp_1ms.data", 1),
]


class DeckError(Exception):
    pass


def convert(text):
    """Return the ramp deck made from the text of the power-up deck."""
    for old, new, count in EDITS:
        found = text.count(old)
        if found != count:
            raise DeckError(f"'{old}' occurs {found} times in the power-up deck, expected {count}")
        text = text.replace(old, new)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("powerup", type=pathlib.Path, help="the power-up deck")
    parser.add_argument("output", type=pathlib.Path, help="the ramp deck to write")
    args = parser.parse_args(argv)
    try:
        text = args.powerup.read_text(encoding="utf-8")
        ramp = convert(text)
    except (OSError, UnicodeDecodeError, DeckError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(ramp, encoding="utf-8")
    print(f"{PROGRAM}: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
