#------------------------------------------------------------------------------
# flow.py  routing violations and worst slacks of the flow
#------------------------------------------------------------------------------
"""usage: python3 -m measure.flow ROUTE_METRICS.json TIMING.rpt ...

Reads the detailed router's metrics of the stock flow and one timing report
of flow/timing.tcl for each corner, and prints route_violations and the
worst setup_slack_ns and hold_slack_ns of the slow and fast corners.
"""
import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_KEY = "detailedroute__route__drc_errors"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# DRC markers left by the detailed router
def route_violations(path):
    path = pathlib.Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read the route metrics {path}: {error}") from error
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path} has no count {ROUTE_KEY}")
    return count


# One value of a line that must appear exactly once
def single(pattern, text, what, path):
    found = re.findall(rf"^{pattern}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} lines of {what}, one expected")
    return found[0]


def slack(text, side, path):
    value = float(single(rf"worst slack {side} {NUMBER}", text, f"worst {side} slack", path))
    # an unconstrained block reports a huge slack, never a pass
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{path}: worst {side} slack {value} is no path's")
    return value


# Corner name, setup and hold slack in ns of one timing report
def corner_slacks(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"can't read the timing report {path}: {error}") from error
    corner = single(r"corner (\S+)", text, "corner", path)
    checks = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if checks is None:
        raise FlowError(f"{path}: no check_setup section")
    if checks.group(1).strip():
        raise FlowError(f"{path}: check_setup is not clean: {checks.group(1).strip().splitlines()[0]}")
    return corner, slack(text, "max", path), slack(text, "min", path)


# Worst setup and hold slack over the corners, each corner once
def worst_slacks(reports, corners=CORNERS):
    found = {}
    for corner, setup, hold in reports:
        if corner in found:
            raise FlowError(f"corner {corner} reported twice")
        found[corner] = setup, hold
    missing = [corner for corner in corners if corner not in found]
    if missing or len(found) != len(corners):
        raise FlowError(f"corners {sorted(found)} reported, {list(corners)} expected")
    return min(setup for setup, _ in found.values()), min(hold for _, hold in found.values())


def figures(route_metrics, timing_reports):
    violations = route_violations(route_metrics)
    setup, hold = worst_slacks([corner_slacks(path) for path in timing_reports])
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        values = figures(argv[1], argv[2:])
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
