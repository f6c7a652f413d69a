"""Routing and slack figures from the logs of one ORFS run."""
import argparse
import json
import math
import os
import sys

CORNERS = ("slow", "fast")
FIGURES = (
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
)


class MetricsError(Exception):
    pass


def metric(folder, name, key):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MetricsError(f"{path} is missing")
    try:
        with open(path) as handle:
            table = json.load(handle)
    except json.JSONDecodeError as error:
        raise MetricsError(f"{path} is not JSON: {error}") from None
    if key not in table:
        raise MetricsError(f"{path} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MetricsError(f"{key} in {path} is not a number: {value!r}")
    return value


def check_corners(folder):
    """The finish report must have timed both Liberty corners, because its slack is the worst over them."""
    path = os.path.join(folder, "6_report.log")
    if not os.path.isfile(path):
        raise MetricsError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in text:
            raise MetricsError(f"the finish report read no Liberty for the {corner} corner")


def figures(folder):
    check_corners(folder)
    values = {figure: metric(folder, name, key) for figure, name, key in FIGURES}
    if values["route_violations"] != int(values["route_violations"]) or values["route_violations"] < 0:
        raise MetricsError(f"route_violations is not a count: {values['route_violations']!r}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", help="log folder of the run, logs/PLATFORM/DESIGN/VARIANT")
    args = parser.parse_args(argv)
    print(f"reading {args.logs}")
    try:
        values = figures(args.logs)
    except MetricsError as error:
        print(f"error: {error}")
        sys.exit(1)
    print(f"route_violations = {int(values['route_violations'])}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
