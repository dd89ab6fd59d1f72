#======================================================================
# flow_report.py    route violations and corner slack of the flow
#======================================================================

import math
import re
import sys
from pathlib import Path

from moudet.records import MeasureError

STAGE   = Path("ihp-sg13g2") / "moudet_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

VIOLATIONS = re.compile(r"\bNumber of violations\s*=\s*(\S+?)\.?\s*$")
ROUTE_DONE = "Complete detail routing."
SLACK_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+ns$")


def _read(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None


#----------------------------------------------------------------------
# Detailed route
#----------------------------------------------------------------------

def route_violations(path):
    """Violations left after the last detailed-route iteration."""
    lines = _read(path).splitlines()
    counts = []
    done = False
    for line in lines:
        match = VIOLATIONS.search(line)
        if match:
            if not match[1].isdigit():
                raise MeasureError(f"{path}: violation count {match[1]!r} is not a whole number")
            counts.append(int(match[1]))
        if ROUTE_DONE in line:
            done = True
    if not counts:
        raise MeasureError(f"{path}: no violation count")
    if not done:
        raise MeasureError(f"{path}: detailed routing did not complete")
    return counts[-1]


#----------------------------------------------------------------------
# Corner slack
#----------------------------------------------------------------------

def corner_slacks(path):
    """Setup and hold slack (ns) of each corner, as {corner: {check: slack}}."""
    lines = [line.strip() for line in _read(path).splitlines()]
    lines = [line for line in lines if line]
    if not lines or lines[0].split()[:2] != ["corner", "check"]:
        raise MeasureError(f"{path}: no header line")
    slacks = {corner: {} for corner in CORNERS}
    for line in lines[1:]:
        match = SLACK_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: unread line {line!r}")
        corner, check, text = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise MeasureError(f"{path}: unknown corner or check in {line!r}")
        if check in slacks[corner]:
            raise MeasureError(f"{path}: {corner} {check} given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: slack {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: slack {text!r} is not finite")
        slacks[corner][check] = value
    for corner in CORNERS:
        for check in CHECKS:
            if check not in slacks[corner]:
                raise MeasureError(f"{path}: no {check} slack at corner {corner}")
    return slacks


def worst_slacks(slacks):
    return {corner: min(checks.values()) for corner, checks in slacks.items()}


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m moudet.flow_report FLOW_WORK_FOLDER", file=sys.stderr)
        return 2
    work = Path(args[0])
    try:
        violations = route_violations(work / "logs" / STAGE / "5_2_route.log")
        slacks = corner_slacks(work / "reports" / STAGE / "7_corner_slack.rpt")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{corner}_{check}_slack_ns = {slacks[corner][check]:.4f}")
    for corner, slack in worst_slacks(slacks).items():
        print(f"{corner}_slack_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
