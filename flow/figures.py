#!/usr/bin/env python3
# ============================================================================
# figures.py    route and slack figures from the flow's reports
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

DRC_REPORT    = "5_route_drc.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_METRIC  = "detailedroute__route__drc_errors"

DRC_DETAIL = ("srcs:", "congestion information:", "comment:")
DRC_BBOX   = re.compile(r"^bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - "
                        r"\( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+$")

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise ReportError(f"{path}: not text") from error


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def count_drc_report(path):
    places = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            places.append(0)
        elif places and text.startswith(DRC_DETAIL):
            continue
        elif places and DRC_BBOX.match(text):
            places[-1] += 1
        else:
            raise ReportError(f"{path}:{number}: unparsed line: {text}")
    if any(count != 1 for count in places):
        raise ReportError(f"{path}: a violation without exactly one bbox")
    return len(places)


def route_violations(drc_report, route_metrics):
    # An empty DRC report is what a clean route leaves, so the count is held
    # against the router's own metric, which a cut-off run does not write.
    count = count_drc_report(drc_report)
    try:
        metrics = json.loads(read_text(route_metrics))
    except json.JSONDecodeError as error:
        raise ReportError(f"{route_metrics}: {error}") from error
    final = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if type(final) is not int:
        raise ReportError(f"{route_metrics}: no integer {ROUTE_METRIC}")
    if final != count:
        raise ReportError(f"{drc_report} lists {count} violations, "
                          f"{route_metrics} gives {final}")
    return count


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def path_slacks(path, corner):
    """Worst setup (max) and hold (min) slack of one corner's report_checks."""
    worst = {}
    blocks = re.split(r"^Startpoint:", read_text(path), flags=re.MULTILINE)
    if len(blocks) == 1:
        raise ReportError(f"{path}: no timing path")
    if blocks[0].strip():
        raise ReportError(f"{path}: text ahead of the first path")
    for block in blocks[1:]:
        fields = dict(re.findall(r"^(Path Type|Corner): *(\S+)\s*$", block,
                                 flags=re.MULTILINE))
        slacks = [m for m in map(SLACK_LINE.match, block.splitlines()) if m]
        if fields.get("Path Type") not in ("max", "min") or len(slacks) != 1:
            raise ReportError(f"{path}: a path without its type or slack")
        if fields.get("Corner") != corner:
            raise ReportError(f"{path}: a path of corner "
                              f"{fields.get('Corner')}, not {corner}")
        value = float(slacks[0].group(1))
        if (value < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise ReportError(f"{path}: slack {value} marked {slacks[0].group(2)}")
        kind = fields["Path Type"]
        worst[kind] = min(worst.get(kind, value), value)
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"{path}: no {kind} path")
    return worst["max"], worst["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over {corner: report path}."""
    if not reports:
        raise ReportError("no corner to read")
    setups, holds = zip(*(path_slacks(path, corner)
                          for corner, path in reports.items()))
    return min(setups), min(holds)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figures(reports_dir, logs_dir, corners=CORNERS):
    reports_dir, logs_dir = Path(reports_dir), Path(logs_dir)
    violations = route_violations(reports_dir / DRC_REPORT,
                                  logs_dir / ROUTE_METRICS)
    setup, hold = worst_slacks({corner: reports_dir / f"6_timing_{corner}.rpt"
                                for corner in corners})
    return {"route_violations": violations,
            "setup_slack_ns": setup,
            "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Route and slack figures from the flow's reports")
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    try:
        values = figures(args.reports, args.logs, args.corners)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float)
              else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
