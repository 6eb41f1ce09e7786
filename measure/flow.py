# ---------------------------------------------------------------------------
# flow.py    slack and routing figures of the controller's flow
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RUN_FOLDER = Path("ihp-sg13g2/trim_ctrl/base")
SLACK_REPORT = "6_corner_slack.rpt"
INPUT_REPORT = "6_tester_inputs.rpt"
ROUTE_LOG = "5_2_route.log"
TESTER_PORTS = ("trim_start", "rst_n")
PATH_TYPES = {"max": "setup", "min": "hold"}

HEADER = re.compile(r"^corner (\S+) (\S+)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(\S+)$")
STARTPOINT = re.compile(r"^Startpoint: (\S+) \(input port")
PATH_TYPE = re.compile(r"^Path Type: (\S+)$")
CORNER = re.compile(r"^Corner: (\S+)$")
PIN_ROW = re.compile(r"^(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[\^v]\s+(\S+) \(in\)$")
SLACK_ROW = re.compile(r"^(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def group_slacks(text):
    """Worst slack of each path group, by (corner, check), from corner_slack.tcl's report."""
    slacks = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        header = HEADER.match(line)
        if header:
            key = (header.group(1), header.group(2))
            if key in slacks:
                raise FlowError(f"line {number}: corner {key[0]} {key[1]} given twice")
            slacks[key] = {}
            continue
        if not line or line.startswith("---") or line.split() == ["Group", "Slack"]:
            continue
        row = GROUP_ROW.match(line)
        if key is None or not row:
            raise FlowError(f"line {number}: unread line {line!r}")
        try:
            slack = float(row.group(2))
        except ValueError:
            raise FlowError(f"line {number}: slack {row.group(2)!r} is not a number") from None
        if slack != slack or abs(slack) == float("inf"):
            raise FlowError(f"line {number}: slack {row.group(2)!r} is not finite")
        slacks[key][row.group(1)] = slack
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    """Least slack over every path group of every corner; each corner must have a group."""
    worst = None
    for corner in corners:
        groups = slacks.get((corner, check))
        if not groups:
            raise FlowError(f"no {check} slack at corner {corner}")
        least = min(groups.values())
        worst = least if worst is None else min(worst, least)
    return worst


def pin_timing(text):
    """Setup and hold of each tester input against CLK at the pins, by (port, check, corner).

    A path in corner_slack.tcl's full report runs from the input pin to its
    first register, with the clock expanded from the CLK pin. A max path
    could arrive at the data pin later by its slack, so the setup is the
    capture edge at the CLK pin less that latest arrival. A min path could
    arrive earlier by its slack, so the hold is that earliest arrival less
    the capture edge at the CLK pin.
    """
    timing = {}
    for number, block in enumerate(re.split(r"(?m)^(?=Startpoint: )", text)):
        lines = [line.strip() for line in block.splitlines() if line.strip()]
        if not lines:
            continue
        start = STARTPOINT.match(lines[0])
        if not start:
            raise FlowError(f"path {number}: no input port at its start")
        port = start.group(1)
        kind = corner = slack = None
        pins = []
        for line in lines:
            if found := PATH_TYPE.match(line):
                kind = found.group(1)
            elif found := CORNER.match(line):
                corner = found.group(1)
            elif found := PIN_ROW.match(line):
                pins.append((found.group(3), float(found.group(2))))
            elif found := SLACK_ROW.match(line):
                slack = float(found.group(1))
        if kind not in PATH_TYPES or corner is None or slack is None:
            raise FlowError(f"path {number} from {port}: path type, corner or slack missing")
        clocks = [time for name, time in pins if name == "clk"]
        data = [time for name, time in pins if name == port]
        if len(data) != 1 or len(clocks) != 2:
            raise FlowError(f"path {number} from {port}: the pin rows of {port} and clk are not one and two")
        check = PATH_TYPES[kind]
        key = (port, check, corner)
        if key in timing:
            raise FlowError(f"path {number}: {check} of {port} at corner {corner} given twice")
        capture = clocks[-1]
        timing[key] = capture - (data[0] + slack) if check == "setup" else (data[0] - slack) - capture
    return timing


def worst_pin_timing(timing, port, check, corners=CORNERS):
    """Largest setup or hold of a port over the corners; each corner must have it."""
    missing = [corner for corner in corners if (port, check, corner) not in timing]
    if missing:
        raise FlowError(f"no {check} of {port} at corner {', '.join(missing)}")
    return max(timing[(port, check, corner)] for corner in corners)


def route_violations(text):
    """Violation count of the detailed router's last iteration."""
    count = None
    for line in text.splitlines():
        line = line.strip()
        found = VIOLATIONS.search(line)
        if found:
            try:
                count = int(found.group(1))
            except ValueError:
                raise FlowError(f"violation count {found.group(1)!r} is not a number") from None
        elif line == ROUTE_DONE:
            if count is None:
                raise FlowError("detail routing completed with no violation count")
            return count
    raise FlowError("detail routing did not complete")


def figures(work):
    work = Path(work)
    slacks = group_slacks(read_text(work / "reports" / RUN_FOLDER / SLACK_REPORT))
    try:
        setup = worst_slack(slacks, "setup")
        hold = worst_slack(slacks, "hold")
    except FlowError as error:
        raise FlowError(f"{SLACK_REPORT}: {error}") from None
    try:
        violations = route_violations(read_text(work / "logs" / RUN_FOLDER / ROUTE_LOG))
    except FlowError as error:
        raise FlowError(f"{ROUTE_LOG}: {error}") from None
    found = {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}
    try:
        timing = pin_timing(read_text(work / "reports" / RUN_FOLDER / INPUT_REPORT))
        for port in TESTER_PORTS:
            for check in PATH_TYPES.values():
                found[f"{port}_{check}_ns"] = worst_pin_timing(timing, port, check)
    except FlowError as error:
        raise FlowError(f"{INPUT_REPORT}: {error}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the controller's OpenROAD flow")
    parser.add_argument("work", help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    for port in TESTER_PORTS:
        for check in PATH_TYPES.values():
            print(f"{port}_{check}_ns = {found[f'{port}_{check}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
