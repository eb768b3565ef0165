#!/usr/bin/env python3
# Flow bench figures from the routed logic's reports

import re
import sys
from pathlib import Path

CORNER_LINE = re.compile(r"^shrike corner (\S+) liberty (\S+)$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
COUNT_LINE = re.compile(r"^shrike (unrouted nets|open supply pins) (\d+)$")
ERROR_LINE = re.compile(r"^(\[ERROR|Error:)")
DRC_ENTRY = re.compile(r"^\s*violation type:")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")

LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class ReportError(Exception):
    """A report that is missing, incomplete or not as the flow writes it."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def only(found, what, where):
    if len(found) != 1:
        raise ReportError(f"{where}: expected one {what} line, found {len(found)}")
    return found[0]


def corner_report(text, corner, where="report"):
    """Slack, antenna, unrouted and supply counts of one corner's timing session."""
    lines = text.splitlines()
    for line in lines:
        if ERROR_LINE.match(line):
            raise ReportError(f"{where}: the session reported an error: {line.strip()}")

    # Corner and its Liberty
    named = only([m for m in map(CORNER_LINE.match, lines) if m], "corner", where)
    if named.group(1) != corner:
        raise ReportError(f"{where}: the report is of corner {named.group(1)}, not {corner}")
    if named.group(2) != LIBERTY[corner]:
        raise ReportError(f"{where}: corner {corner} was timed with {named.group(2)}, not {LIBERTY[corner]}")

    # Worst setup and hold slack
    slack = {}
    for side in ("max", "min"):
        value = only([m.group(2) for m in map(SLACK_LINE.match, lines) if m and m.group(1) == side],
                     f"worst slack {side}", where)
        if not NUMBER.match(value):
            raise ReportError(f"{where}: worst slack {side} is not a number: {value}")
        slack[side] = float(value)

    # Antenna and connection counts
    antenna = int(only([m.group(1) for m in map(ANTENNA_LINE.match, lines) if m], "antenna", where))
    counts = {}
    for name in ("unrouted nets", "open supply pins"):
        counts[name] = int(only([m.group(2) for m in map(COUNT_LINE.match, lines) if m and m.group(1) == name],
                                name, where))
    return {"setup": slack["max"], "hold": slack["min"], "antenna": antenna,
            "unrouted": counts["unrouted nets"], "open_supply": counts["open supply pins"]}


def drc_count(text, route_log, where="DRC report"):
    """Violations left by detailed routing, one entry each in its DRC report, which must agree with
    the router's own count after its last iteration."""
    entries = sum(1 for line in text.splitlines() if DRC_ENTRY.match(line))
    if entries == 0 and text.strip():
        raise ReportError(f"{where}: text but no violation entries")
    counts = [int(m.group(1)) for m in map(ROUTE_COUNT.match, route_log.splitlines()) if m]
    if not counts:
        raise ReportError(f"{where}: the routing log has no count of violations")
    if counts[-1] != entries:
        raise ReportError(f"{where}: {entries} entries, but the router's last count is {counts[-1]}")
    return entries


def figures(slow, fast, drc):
    """The bench's figures: every violation after routing, and the worse corner's slack."""
    antenna = max(slow["antenna"], fast["antenna"])
    unrouted = max(slow["unrouted"], fast["unrouted"])
    open_supply = max(slow["open_supply"], fast["open_supply"])
    return {
        "violations": drc + antenna + unrouted + open_supply,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unrouted_nets": unrouted,
        "open_supply_pins": open_supply,
        "setup_slack_ns": min(slow["setup"], fast["setup"]),
        "hold_slack_ns": min(slow["hold"], fast["hold"]),
        "setup_slack_slow_ns": slow["setup"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "hold_slack_fast_ns": fast["hold"],
    }


def from_files(slow_log, fast_log, drc_report, route_log):
    slow = corner_report(read(slow_log), "slow", str(slow_log))
    fast = corner_report(read(fast_log), "fast", str(fast_log))
    return figures(slow, fast, drc_count(read(drc_report), read(route_log), str(drc_report)))


def main(argv):
    if len(argv) != 5:
        print("usage: figures.py SLOW_LOG FAST_LOG DRC_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        values = from_files(*argv[1:])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
