# =============================================================================
# flow_figures.py     Figures of the routed logic from the flow reports
# =============================================================================

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DOMAINS = ("clk", "ring", "ring_remote")
SLACK_LIMIT_NS = 1e6

VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
DOMAIN_LINE = r"^{}\s+setup\s+(\S+) ns\s+hold\s+(\S+) ns\s*$"


class FigureError(Exception):
    pass


def route_violations(text):
    """Violation count of the router's last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FigureError("no violation count in the routing log")
    if not counts[-1].isdigit():
        raise FigureError(f"unreadable violation count '{counts[-1]}'")
    return int(counts[-1])


def named_value(text, name):
    """The one number printed as 'name = value'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FigureError(f"{name} printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise FigureError(f"unreadable {name} '{values[0]}'") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} is {value}")
    return value


def slacks(text):
    """Worst setup and hold slack of one corner's timing report."""
    figures = {}
    for check in ("setup", "hold"):
        value = named_value(text, f"{check}_slack_ns")
        # An unconstrained design reads near 1e30 and must never pass.
        if abs(value) >= SLACK_LIMIT_NS:
            raise FigureError(f"{check} slack {value} ns is unconstrained")
        figures[check] = value
    return figures


def checked_slack(text, name):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"unreadable {name} '{text}'") from None
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FigureError(f"{name} {value} ns is unconstrained")
    return value


def domain_slacks(text):
    """Setup and hold slack of each clock domain's own paths at one corner."""
    figures = {}
    for domain in DOMAINS:
        found = re.findall(DOMAIN_LINE.format(re.escape(domain)), text, re.MULTILINE)
        if len(found) != 1:
            raise FigureError(f"the {domain} domain printed {len(found)} times, not once")
        setup, hold = found[0]
        figures[domain] = {"setup": checked_slack(setup, f"{domain} setup slack"),
                           "hold": checked_slack(hold, f"{domain} hold slack")}
    return figures


def domain_figures(timing_reports):
    """Worst slack of each clock domain over the corners."""
    corner_slacks = [domain_slacks(text) for text in timing_reports.values()]
    lines = []
    for domain in DOMAINS:
        for check in ("setup", "hold"):
            worst = min(values[domain][check] for values in corner_slacks)
            lines.append(f"{check}_slack_{domain}_ns = {worst:.4f}")
    return lines


def size(text):
    cells = named_value(text, "cells")
    if cells <= 0 or cells != int(cells):
        raise FigureError(f"cell count {cells} is not a positive integer")
    return {"cells": int(cells),
            "cell_area_um2": named_value(text, "cell_area_um2"),
            "core_area_um2": named_value(text, "core_area_um2")}


def figures(route_log, timing_reports, size_report):
    """Printed figures; the slack is the worst over the corners."""
    corner_slacks = {corner: slacks(text)
                     for corner, text in timing_reports.items()}
    lines = []
    for corner, values in corner_slacks.items():
        lines.append(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    for check in ("setup", "hold"):
        worst = min(values[check] for values in corner_slacks.values())
        lines.append(f"{check}_slack_ns = {worst:.4f}")
    lines.append(f"route_violations = {route_violations(route_log)}")
    design = size(size_report)
    lines.append(f"cells = {design['cells']}")
    lines.append(f"cell_area_um2 = {design['cell_area_um2']:.1f}")
    lines.append(f"core_area_um2 = {design['core_area_um2']:.1f}")
    return lines


def main(arguments):
    if len(arguments) != 2 + len(CORNERS):
        print("usage: flow_figures.py ROUTE_LOG SIZE_REPORT "
              + " ".join(f"{corner.upper()}_TIMING" for corner in CORNERS),
              file=sys.stderr)
        return 2
    route_path, size_path, *timing_paths = map(Path, arguments)
    try:
        reports = {corner: path.read_text()
                   for corner, path in zip(CORNERS, timing_paths)}
        lines = figures(route_path.read_text(), reports, size_path.read_text())
        lines += domain_figures(reports)
    except (OSError, FigureError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
