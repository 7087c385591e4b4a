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
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%\s*$", re.MULTILINE)
ANNOTATION_LINE = re.compile(r"^(vcd|saif|input|unannotated)\s+(\S+)\s*$", re.MULTILINE)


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


def activity_annotation(report):
    """Pins annotated from the dump. Every other pin would fall back on a default activity."""
    counts = {}
    for origin, value in ANNOTATION_LINE.findall(report):
        if origin in counts or not value.isdigit():
            raise FigureError(f"unreadable activity annotation line for {origin}")
        counts[origin] = int(value)
    if "unannotated" not in counts:
        raise FigureError("the power report has no activity annotation")
    if counts.get("vcd", 0) == 0 or set(counts) - {"vcd", "unannotated"}:
        raise FigureError(f"the activities do not all come from the dump: {counts}")
    # OpenSTA's unannotated count can fall short, so its list of pins is read as well.
    if "Unannotated pins:" not in report:
        raise FigureError("the power report has no list of unannotated pins")
    listed = report.partition("Unannotated pins:")[2].partition("Group")[0].split()
    if counts["unannotated"] or listed:
        raise FigureError(f"{max(counts['unannotated'], len(listed))} pins have no activity from the dump")
    return counts["vcd"]


def _power_number(text):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"unreadable power {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise FigureError(f"power {text} is not a finite, non-negative number")
    return value


def _adds_up(parts, total):
    # The report rounds every figure to five significant digits.
    return abs(sum(parts) - total) <= 1e-3 * max(total, *parts) + 1e-15


def power_breakdown(report):
    """Internal, switching, leakage and total power in W of each group and of the Total line."""
    rows = {}
    for name, *fields, _ in POWER_ROW.findall(report):
        if name not in POWER_GROUPS + ("Total",):
            continue
        if name in rows:
            raise FigureError(f"the power report has two {name} lines")
        rows[name] = [_power_number(field) for field in fields]
        if not _adds_up(rows[name][:3], rows[name][3]):
            raise FigureError(f"the {name} power does not add up: {fields}")
    missing = [name for name in POWER_GROUPS + ("Total",) if name not in rows]
    if missing:
        raise FigureError(f"the power report has no {', '.join(missing)} line")
    for column in range(4):
        if not _adds_up([rows[name][column] for name in POWER_GROUPS], rows["Total"][column]):
            raise FigureError("the power groups do not add up to the Total line")
    return rows


def power_mw(report):
    activity_annotation(report)
    _, switching, _, total = power_breakdown(report)["Total"]
    if switching <= 0 or total <= 0:
        raise FigureError("the power report shows no switching, so no activity reached it")
    return total * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", type=Path, required=True)
    parser.add_argument("--route-log", type=Path, required=True)
    parser.add_argument("--antenna", type=Path, required=True)
    parser.add_argument("--power", type=Path, required=True)
    parser.add_argument("timing", type=Path, nargs="+")
    args = parser.parse_args(argv)

    try:
        timing = [path.read_text() for path in args.timing]
        count = violations(args.drc.read_text(), args.route_log.read_text(), args.antenna.read_text(), timing)
        lines = [
            f"setup_slack_ns = {setup_slack_ns(timing):.4f}",
            f"hold_slack_ns = {hold_slack_ns(timing):.4f}",
            f"violations = {count}",
            f"logic_power_mw = {power_mw(args.power.read_text()):.4f}",
        ]
    except (OSError, FigureError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
