# Sequencer flow figures

import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
METRIC_TOLERANCE_NS = 0.005


class ReportError(Exception):
    pass


def parse_corner_slack(text):
    """Worst setup (max) and hold (min) slack of each corner, in ns."""
    slack = {}
    corner = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            slack[corner] = {}
            continue
        if words[:2] == ["worst", "slack"] and len(words) == 4:
            if corner is None:
                raise ReportError(f"slack before any corner: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise ReportError(f"slack is not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise ReportError(f"no constrained path: {line.strip()}")
            slack[corner][words[2]] = value
            continue
        raise ReportError(f"unexpected line: {line.strip()}")
    return slack


def worst_slack(slack, corners=CORNERS):
    """Worst setup and hold slack over the corners."""
    setup, hold = [], []
    for corner in corners:
        values = slack.get(corner, {})
        if "max" not in values or "min" not in values:
            raise ReportError(f"corner {corner} lacks a setup or hold slack")
        setup.append(values["max"])
        hold.append(values["min"])
    return min(setup), min(hold)


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"missing report {path}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"garbled report {path}: {error}") from None


def metric(data, key, path):
    if key not in data:
        raise ReportError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is not a number ({value!r})")
    return value


def figures(logs, reports):
    """Setup slack, hold slack and route violations from the flow's reports."""
    logs, reports = Path(logs), Path(reports)

    # read the slack at each corner
    corner_report = reports / "6_corner_slack.rpt"
    if not corner_report.is_file():
        raise ReportError(f"missing report {corner_report}")
    setup, hold = worst_slack(parse_corner_slack(corner_report.read_text()))

    # cross-check against the flow's own worst
    final_path = logs / "6_report.json"
    final = read_json(final_path)
    for name, value, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        flow_value = metric(final, key, final_path)
        if abs(flow_value - value) > METRIC_TOLERANCE_NS:
            raise ReportError(f"{name} slack {value} ns per corner disagrees with {key} = {flow_value}")

    # count detailed-route violations
    route_path = logs / "5_2_route.json"
    violations = metric(read_json(route_path), "detailedroute__route__drc_errors", route_path)
    if violations != int(violations) or violations < 0:
        raise ReportError(f"{route_path}: route violations {violations} is not a count")
    return setup, hold, int(violations)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m sequencer.reports LOG_FOLDER REPORT_FOLDER", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(*argv)
    except ReportError as error:
        print(f"reports: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
