# Flow report readers

import math
import pathlib
import re

SLACK_LINE = re.compile(r"slack (\w+) (setup|hold) (\S+)\Z")
POWER_LINE = re.compile(r"power typical (\S+) (\S+)\Z")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\Z")
ROUTER_COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\Z")
ROUTER_DONE_LINE = "[INFO DRT-0198] Complete detail routing."
DRC_TYPE_LINE = re.compile(r"violation type: \S.*\Z")
DRC_SOURCE_LINE = re.compile(r"\tsrcs:.*\Z")
DRC_BOX_LINE = re.compile(r"\tbbox = .* on Layer \S+\Z")

# A worst slack this large means that the corner timed no path at all
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    """A flow report that is missing or cannot be read."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def corner_slacks(text, corners, source="final timing log"):
    """Return {corner: {"setup": ns, "hold": ns}} from the final timing log."""
    slacks = {corner: {} for corner in corners}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{source} line {number} is not a slack line: {line!r}")
        corner, check, value = match.groups()
        if corner not in slacks:
            raise ReportError(f"{source} line {number} names corner {corner}, not one of {', '.join(corners)}")
        if check in slacks[corner]:
            raise ReportError(f"{source} gives {corner} {check} slack twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{source} line {number} has no number: {line!r}") from None
        if not math.isfinite(slack):
            raise ReportError(f"{source} gives {corner} {check} slack {value}")
        if abs(slack) >= LARGEST_SLACK_NS:
            raise ReportError(f"{source} gives {corner} {check} slack {value}, so no path was timed there")
        slacks[corner][check] = slack

    # Require both checks at every corner
    for corner, checks in slacks.items():
        for check in ("setup", "hold"):
            if check not in checks:
                raise ReportError(f"{source} has no {check} slack for corner {corner}")
    return slacks


def worst_slack(slacks, check):
    """Return the worst slack of one check over the corners, and its corner."""
    corner = min(slacks, key=lambda name: slacks[name][check])
    return slacks[corner][check], corner


def antenna_violations(text, source="final timing log"):
    counts = [ANTENNA_LINE.match(line) for line in text.splitlines()]
    counts = [int(match.group(1)) for match in counts if match]
    if len(counts) != 1:
        raise ReportError(f"{source} has {len(counts)} antenna net counts, not one")
    return counts[0]


def routed_violations(drc_text, route_log_text, source="routed DRC report"):
    """Count the router's DRC markers and check them against its log."""
    expected = DRC_TYPE_LINE
    count = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if not expected.match(line):
            raise ReportError(f"{source} line {number} is not part of a violation: {line!r}")
        if expected is DRC_TYPE_LINE:
            count += 1
            expected = DRC_SOURCE_LINE
        elif expected is DRC_SOURCE_LINE:
            expected = DRC_BOX_LINE
        else:
            expected = DRC_TYPE_LINE
    if expected is not DRC_TYPE_LINE:
        raise ReportError(f"{source} ends inside a violation")

    # Compare with the router's last count, which must close the run
    lines = route_log_text.splitlines()
    counts = [(index, ROUTER_COUNT_LINE.match(line)) for index, line in enumerate(lines)]
    counts = [(index, int(match.group(1))) for index, match in counts if match]
    if not counts:
        raise ReportError("routing log has no violation count")
    last_index, last_count = counts[-1]
    if ROUTER_DONE_LINE not in lines[last_index:]:
        raise ReportError("routing log does not show detailed routing complete")
    if last_count != count:
        raise ReportError(f"{source} lists {count} violations but the router's log ends at {last_count}")
    return count


def typical_power(text, source="final timing log"):
    """Return the total and the leakage power at the typical corner, in W."""
    found = [POWER_LINE.match(line) for line in text.splitlines() if line.startswith("power")]
    if len(found) != 1 or found[0] is None:
        raise ReportError(f"{source} has {len(found)} power lines, not one readable 'power typical' line")
    try:
        total, leakage = (float(value) for value in found[0].groups())
    except ValueError:
        raise ReportError(f"{source} power line has no numbers: {found[0].group(0)!r}") from None
    if not (math.isfinite(total) and math.isfinite(leakage) and 0 < leakage < total):
        raise ReportError(f"{source} gives a total power of {total} W with {leakage} W of leakage")
    return total, leakage
