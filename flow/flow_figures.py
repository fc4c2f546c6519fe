"""Sequencer flow figures from the ORFS reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
FINAL_METRICS = "6_report.json"
FINAL_REPORT = "6_finish.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_REPORT = "5_route_drc.rpt"
VIOLATION = re.compile(r"^violation type: \S", re.MULTILINE)


class FigureError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FigureError(f"missing report {path}")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no metrics table")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path} has no numeric {key}")
    return value


def check_corners(report, path):
    # The final report lists the power of each corner it timed
    timed = set(re.findall(r"^Corner: (\S+)$", report, re.MULTILINE))
    if timed != set(CORNERS):
        found = ", ".join(sorted(timed)) or "none"
        raise FigureError(f"{path} timed the corners {found}, not {' and '.join(CORNERS)}")


def slack_ns(logs, reports, check):
    # Worst over every corner of the session, which holds exactly slow and fast
    report_path = reports / FINAL_REPORT
    check_corners(read_text(report_path), report_path)
    metrics_path = logs / FINAL_METRICS
    return metric(read_metrics(metrics_path), f"finish__timing__{check}__ws", metrics_path)


def route_violations(logs, reports):
    report_path = reports / ROUTE_REPORT
    listed = len(VIOLATION.findall(read_text(report_path)))
    metrics_path = logs / ROUTE_METRICS
    counted = metric(read_metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if counted != int(counted) or counted < 0:
        raise FigureError(f"{metrics_path} counts {counted} violations")
    if listed != counted:
        raise FigureError(f"{report_path} lists {listed} violations, the router counted {int(counted)}")
    return listed


def figures(logs, reports):
    """Each figure's name and value, or None with the reason, in print order."""
    readers = [
        ("setup_slack_ns", lambda: slack_ns(logs, reports, "setup")),
        ("hold_slack_ns", lambda: slack_ns(logs, reports, "hold")),
        ("route_violations", lambda: route_violations(logs, reports)),
    ]
    found = []
    for name, reader in readers:
        try:
            found.append((name, reader(), None))
        except FigureError as error:
            found.append((name, None, str(error)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", type=Path, required=True)
    parser.add_argument("--reports", type=Path, required=True)
    arguments = parser.parse_args(argv)

    failed = False
    for name, value, error in figures(arguments.logs, arguments.reports):
        if error is not None:
            print(f"no {name}: {error}", file=sys.stderr)
            failed = True
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
