# =============================================================================
# report.py                 Flow figures from the routed reports
# =============================================================================
import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def single(pattern, text, where, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{where}: {len(found)} lines of {what}, expected one")
    return found[0]


def number(word, where, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{where}: {what} reads '{word}'") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {what} reads '{word}'")
    return value


def count(word, where, what):
    if not re.fullmatch(r"\d+", word):
        raise ReportError(f"{where}: {what} reads '{word}'")
    return int(word)


# -----------------------------------------------------------------------------
# Parsers
# -----------------------------------------------------------------------------
def slacks(text, where):
    """Setup and hold slack in ns from one corner's session."""
    unit = single(r"^\s*time\s+(\S+)\s*$", text, where, "time unit")
    if unit != "1ns":
        raise ReportError(f"{where}: time unit is {unit}, expected 1ns")
    setup = single(r"^worst slack max\s+(\S+)\s*$", text, where, "setup slack")
    hold = single(r"^worst slack min\s+(\S+)\s*$", text, where, "hold slack")
    return number(setup, where, "setup slack"), number(hold, where, "hold slack")


def route_violations(report, log, where):
    """Violations listed in the router's report, held to its log's last count."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.MULTILINE):
        raise ReportError(f"{where}: the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$", log, re.MULTILINE)
    if not counts:
        raise ReportError(f"{where}: no count of violations in the route log")
    logged = count(counts[-1], where, "route log count")
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if listed != logged:
        raise ReportError(f"{where}: report lists {listed} violations, route log counts {logged}")
    return listed


def layout(text, where):
    """Antenna nets, unrouted nets, cells and die size from the layout check."""
    antenna_nets = single(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", text, where, "antenna nets")
    single(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.$", text, where, "antenna pins")
    unrouted = single(r"^unrouted nets: (\S+)$", text, where, "unrouted nets")
    cells = single(r"^cells: (\S+)$", text, where, "cells")
    width, height = single(r"^die: (\S+) x (\S+) um$", text, where, "die size")
    return {
        "antenna_violations": count(antenna_nets, where, "antenna nets"),
        "unrouted_nets":      count(unrouted, where, "unrouted nets"),
        "cells":              count(cells, where, "cells"),
        "die_width_um":       number(width, where, "die width"),
        "die_height_um":      number(height, where, "die height"),
    }


def power(text, where):
    """Total power in uW at each corner of the final report's power section."""
    sections = re.findall(r"^finish report_power\n-+\n(.*?)(?=^=+$|\Z)", text, re.MULTILINE | re.DOTALL)
    if len(sections) != 1:
        raise ReportError(f"{where}: {len(sections)} power sections, expected one")
    parts = re.split(r"^Corner: (\S+)$", sections[0], flags=re.MULTILINE)
    if parts[0].strip():
        raise ReportError(f"{where}: power section holds text before its first corner")
    if len(parts) < 3:
        raise ReportError(f"{where}: power section names no corner")

    totals = {}
    for corner, table in zip(parts[1::2], parts[2::2]):
        what = f"total power at {corner}"
        if corner in totals:
            raise ReportError(f"{where}: power section names {corner} twice")
        if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", table, re.MULTILINE):
            raise ReportError(f"{where}: power at {corner} is not in watts")
        words = single(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", table, where, what)
        internal, switching, leakage, total = (number(word, where, what) for word in words)
        if min(internal, switching, leakage) < 0:
            raise ReportError(f"{where}: {what} has a negative part")
        # three digits a column
        if abs(internal + switching + leakage - total) > 0.02 * total:
            raise ReportError(f"{where}: {what} is not the sum of its parts")
        totals[corner] = total * 1e6
    return totals


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def figures(corners, route_report, route_log, layout_log, power_report):
    """Printed figures; corners maps each corner's name to its slack log."""
    if not corners:
        raise ReportError("no corner to judge")
    values = {}
    for corner, path in corners.items():
        setup, hold = slacks(read(path), path)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    values["setup_slack_ns"] = min(values[f"setup_slack_{corner}_ns"] for corner in corners)
    values["hold_slack_ns"] = min(values[f"hold_slack_{corner}_ns"] for corner in corners)

    values["route_drc_violations"] = route_violations(read(route_report), read(route_log), route_log)
    values.update(layout(read(layout_log), layout_log))
    values["violations"] = (values["route_drc_violations"] + values["antenna_violations"]
                            + values["unrouted_nets"])

    totals = power(read(power_report), power_report)
    if set(totals) != set(corners):
        raise ReportError(f"{power_report}: power at {', '.join(sorted(totals))}, "
                          f"timed at {', '.join(sorted(corners))}")
    for corner in corners:
        values[f"power_{corner}_uw"] = totals[corner]
    values["power_uw"] = max(totals.values())
    return values


def corner_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not re.fullmatch(r"[a-z]+", name) or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got '{text}'")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed logic")
    parser.add_argument("--slack", type=corner_argument, action="append", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--layout", required=True)
    parser.add_argument("--power", required=True)
    arguments = parser.parse_args(argv)

    corners = dict(arguments.slack)
    if len(corners) != len(arguments.slack):
        print("report.py: a corner is named twice", file=sys.stderr)
        return 1
    try:
        values = figures(corners, arguments.route_report, arguments.route_log, arguments.layout,
                         arguments.power)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
