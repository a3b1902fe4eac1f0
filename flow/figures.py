#!/usr/bin/env python3
"""Figures of the routed controller from the flow's timing and check logs."""

import argparse
import re
import sys

CORNERS = ["ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TIMING = ["setup_slack_ns", "hold_slack_ns"]
CHECKS = ["antenna_violations", "die_area_um2"]
COUNTS = ["drc_violations", "antenna_violations", "unrouted_nets"]

# Lines of one violation in the detailed router's report
DRC_LINES = ("violation type:", "srcs:", "bbox", "congestion", "comment:")

LINE = re.compile(r"^figure (\w+) (\w+) = (-?\d+(?:\.\d+)?)$")


class FigureError(Exception):
    pass


def read_figures(lines):
    """Return {(scope, name): value} from the 'figure' lines of the logs."""
    values = {}
    for line in lines:
        line = line.strip()
        if not line.startswith("figure"):
            continue
        match = LINE.match(line)
        if not match:
            raise FigureError(f"unreadable figure line: {line}")
        scope, name, value = match.groups()
        if (scope, name) in values:
            raise FigureError(f"{scope} {name} is given twice")
        values[(scope, name)] = float(value)
    return values


def drc_violations(lines):
    """Number of violations in the detailed router's report; an empty report holds none."""
    count = 0
    for line in lines:
        line = line.strip()
        if not line:
            continue
        if not line.startswith(DRC_LINES):
            raise FigureError(f"unreadable line in the router's report: {line}")
        if line.startswith("violation type:"):
            count += 1
    return count


def unrouted_nets(lines):
    """Signal nets with two or more pins and no wire, from 'NAME PINS WIRED' lines."""
    count = 0
    nets = 0
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or not fields[1].isdigit() or fields[2] not in ("0", "1"):
            raise FigureError(f"unreadable net line: {line.strip()}")
        nets += 1
        if int(fields[1]) >= 2 and fields[2] == "0":
            count += 1
    if nets == 0:
        raise FigureError("the net list is empty")
    return count


def combine(values, drc, unrouted):
    """Worst setup and hold slack over the corners, and the sum of the violations."""
    missing = [f"{corner} {name}" for corner in CORNERS for name in TIMING
               if (corner, name) not in values]
    missing += [f"checks {name}" for name in CHECKS if ("checks", name) not in values]
    if missing:
        raise FigureError("missing figures: " + ", ".join(missing))

    setup = {corner: values[(corner, "setup_slack_ns")] for corner in CORNERS}
    hold = {corner: values[(corner, "hold_slack_ns")] for corner in CORNERS}
    setup_corner = min(setup, key=setup.get)
    hold_corner = min(hold, key=hold.get)
    counts = {"drc_violations": drc, "antenna_violations": values[("checks", "antenna_violations")],
              "unrouted_nets": unrouted}
    for name, count in counts.items():
        if count < 0 or count != int(count):
            raise FigureError(f"{name} is not a count: {count}")
    return {
        "setup_slack_ns": setup[setup_corner],
        "setup_corner": setup_corner,
        "hold_slack_ns": hold[hold_corner],
        "hold_corner": hold_corner,
        "violations": int(sum(counts.values())),
        **{name: int(count) for name, count in counts.items()},
        "die_area_um2": values[("checks", "die_area_um2")],
    }


def read_lines(path):
    try:
        with open(path) as file:
            return file.readlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--nets", required=True, help="net list written by checks.tcl")
    parser.add_argument("logs", nargs="+", help="logs of checks.tcl and sta.tcl")
    options = parser.parse_args(arguments)

    lines = []
    for path in options.logs:
        lines += read_lines(path)
    values = read_figures(lines)
    result = combine(values, drc_violations(read_lines(options.drc)),
                     unrouted_nets(read_lines(options.nets)))

    # Report each corner, then the figures
    for corner in CORNERS:
        print(f"{corner}: setup slack {values[(corner, 'setup_slack_ns')]:.3f} ns, "
              f"hold slack {values[(corner, 'hold_slack_ns')]:.3f} ns")
    print(f"worst setup at {result['setup_corner']}, worst hold at {result['hold_corner']}")
    for name in ["setup_slack_ns", "hold_slack_ns", "violations", *COUNTS, "die_area_um2"]:
        print(f"{name} = {result[name]:g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
