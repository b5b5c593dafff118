"""Reading the flow's timing and DRC reports"""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

WORST_SLACK = re.compile(r"^worst slack (?P<kind>max|min) (?P<value>\S+)\s*$", re.M)
ROUTE_VIOLATION = re.compile(r"^\s*violation type:", re.M)
ROUTE_BOX = re.compile(r"^\s*bbox = ", re.M)


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def number(text, context):
    """A finite float, or ReportError naming where it came from."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"not a number {text!r} in {context}") from None
    if not math.isfinite(value):
        raise ReportError(f"non-finite value {text!r} in {context}")
    return value


def read_slacks(path):
    """Worst setup and hold slack in ns from an OpenSTA log with report_worst_slack -max and -min."""
    found = {}
    for match in WORST_SLACK.finditer(read_text(path)):
        kind = match["kind"]
        if kind in found:
            raise ReportError(f"two worst {kind} slacks in {path}")
        found[kind] = number(match["value"], path)
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no worst {kind} slack in {path}")
    return found["max"], found["min"]


def worst_slack(path):
    setup, hold = read_slacks(path)
    return min(setup, hold)


def count_route_violations(path):
    """Violations in the detailed router's DRC report, which it leaves empty when routing is clean."""
    text = read_text(path)
    if not text.strip():
        return 0

    # Every violation has its type line and its box
    violations = len(ROUTE_VIOLATION.findall(text))
    boxes = len(ROUTE_BOX.findall(text))
    if violations == 0 or violations != boxes:
        raise ReportError(f"{violations} violation types against {boxes} boxes in {path}")
    return violations


def count_drc_markers(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise ReportError(f"not a report database {path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"no item list in {path}")
    return len(items.findall("item"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's worst slacks and violation count.")
    parser.add_argument("--slow", required=True, help="OpenSTA log of the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA log of the fast corner")
    parser.add_argument("--route", required=True, help="detailed router's DRC report")
    parser.add_argument("--drc", required=True, help="KLayout report database of the final GDS")
    args = parser.parse_args(argv)

    # Read everything before printing anything
    try:
        slack_slow = worst_slack(args.slow)
        slack_fast = worst_slack(args.fast)
        route = count_route_violations(args.route)
        markers = count_drc_markers(args.drc)
    except ReportError as error:
        print(f"reports: error: {error}", file=sys.stderr)
        return 1

    print(f"reports: {route} routing violations, {markers} KLayout DRC markers", file=sys.stderr)
    print(f"slack_slow_ns = {slack_slow:g}")
    print(f"slack_fast_ns = {slack_fast:g}")
    print(f"violations = {route + markers}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
