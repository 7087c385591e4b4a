import argparse
import math
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_TOTAL = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
OPEN_NETS_LINE = re.compile(r"^open_nets (\S+)\s*$", re.MULTILINE)


class FigureError(ValueError):
    pass


def _slack(report, kind):
    values = [value for found, value in SLACK_LINE.findall(report) if found == kind]
    if len(values) != 1:
        raise FigureError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise FigureError(f"unreadable worst slack {kind}: {values[0]!r}") from None
    # OpenSTA reports an unconstrained design as INF or 1e30.
    if not math.isfinite(slack) or abs(slack) >= 1e29:
        raise FigureError(f"worst slack {kind} is {values[0]}, so no path was timed")
    return slack


def _worst(reports, kind):
    if not reports:
        raise FigureError("no timing report")
    return min(_slack(report, kind) for report in reports)


def setup_slack_ns(reports):
    return _worst(reports, "max")


def hold_slack_ns(reports):
    return _worst(reports, "min")


def drc_violations(drc_report, route_log):
    totals = DRC_TOTAL.findall(route_log)
    if not totals:
        raise FigureError("the route log has no final violation count")
    entries = len(DRC_ENTRY.findall(drc_report))
    # The log's last count and the report's entries come from the same final markers.
    if entries != int(totals[-1]):
        raise FigureError(f"the DRC report lists {entries} violations, the route log {totals[-1]}")
    return entries


def antenna_violations(route_log, antenna_report):
    totals = ANTENNA_TOTAL.findall(route_log)
    if not totals:
        raise FigureError("the route log has no antenna check")
    count = int(totals[-1])
    if (count == 0) != (antenna_report.strip() == ""):
        raise FigureError(f"the antenna check found {count} nets, which its report does not match")
    return count


def open_nets(report):
    values = OPEN_NETS_LINE.findall(report)
    if len(values) != 1 or not values[0].isdigit():
        raise FigureError("expected one 'open_nets N' line")
    return int(values[0])


def violations(drc_report, route_log, antenna_report, timing_reports):
    if not timing_reports:
        raise FigureError("no timing report")
    routing = drc_violations(drc_report, route_log) + antenna_violations(route_log, antenna_report)
    return routing + max(open_nets(report) for report in timing_reports)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", type=Path, required=True)
    parser.add_argument("--route-log", type=Path, required=True)
    parser.add_argument("--antenna", type=Path, required=True)
    parser.add_argument("timing", type=Path, nargs="+")
    args = parser.parse_args(argv)

    try:
        timing = [path.read_text() for path in args.timing]
        count = violations(args.drc.read_text(), args.route_log.read_text(), args.antenna.read_text(), timing)
        lines = [
            f"setup_slack_ns = {setup_slack_ns(timing):.4f}",
            f"hold_slack_ns = {hold_slack_ns(timing):.4f}",
            f"violations = {count}",
        ]
    except (OSError, FigureError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
