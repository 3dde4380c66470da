import os
import re
import sys

from .wrdata import MeasurementError, emit

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", re.M)
VIOLATIONS = re.compile(r"Number of violations = (\d+)")


def worst_slack(text, name):
    """Least slack of the paths in one report_checks report."""
    slacks = [float(value) for value in SLACK.findall(text)]
    if not slacks:
        raise MeasurementError(f"{name}: no slack")
    return min(slacks)


def route_violations(text, name):
    """The detailed router's last count of violations."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise MeasurementError(f"{name}: no violation count")
    return int(counts[-1])


def read_text(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def measure(folder, route_log):
    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            path = os.path.join(folder, f"{check}_{corner}.rpt")
            worst[check, corner] = worst_slack(read_text(path), path)
            emit(f"{check}_slack_{corner}_ns", worst[check, corner])
    for check in CHECKS:
        emit(f"{check}_slack_ns", min(worst[check, corner] for corner in CORNERS))
    print(f"route_violations = {route_violations(read_text(route_log), route_log)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m alodac_meas.flow REPORT_FOLDER ROUTE_LOG")
    try:
        measure(sys.argv[1], sys.argv[2])
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
