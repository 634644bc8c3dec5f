#!/usr/bin/env python3
"""Type out the copies of R2 in cells/bias.spice from R2 in cells/bgr_core.spice"""

import pathlib
import re
import sys

BEGIN = "* copies of R2, typed out by cells/r2_copies.py from here to its end line\n"
END = "* end of the copies of R2\n"
SEGMENT = re.compile(r"^xr2_\S+ \S+ \S+ vss (sky130_fd_pr__res_high_po w=\S+ l=\S+)", re.M)
COPIES = (("a", "xpa"), ("b", "xpb"))


def r2_segments(core):
    """Return R2's segments from VREF down to Q3, as device and size."""
    segments = SEGMENT.findall(core)
    if not segments:
        sys.exit("r2_copies: cells/bgr_core.spice holds no xr2_ segment")
    return segments


def section(segments):
    lines = [BEGIN]
    for branch, device in COPIES:
        lines.append(f"\n* copy of R2 under {device}, segment for segment\n")
        node = f"{branch}_drain"
        for index, segment in enumerate(segments, 1):
            following = branch if index == len(segments) else f"r{branch}_{index}"
            lines.append(f"xr{branch}_{index} {node} {following} vss {segment}\n")
            node = following
    lines.append(END)
    return "".join(lines)


def main():
    folder = pathlib.Path(__file__).parent
    segments = r2_segments((folder / "bgr_core.spice").read_text())
    path = folder / "bias.spice"
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{path}: expected one begin and one end line of the copies of R2")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + section(segments) + tail)
    print(f"r2_copies: wrote {len(segments)} segments a copy into {path}")


if __name__ == "__main__":
    main()
