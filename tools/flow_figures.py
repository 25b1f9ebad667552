# ============================================================================
# flow_figures.py   slack, power, area and violations of the routed controller
# ============================================================================
"""Reads the report of flow/figures.tcl and the detailed router's log.

usage: flow_figures.py FIGURES_REPORT ROUTE_LOG
"""

import os
import re
import sys

from waveform import MeasureError, main_guard, report

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


def read_text(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def sections(text):
    """Lines under each '### TITLE' heading. The report must end with '### end'."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("### "):
            title = line[4:].strip()
            if title in found:
                raise MeasureError(f"section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    if "end" not in found:
        raise MeasureError("the report stops before its end mark")
    return found


def section(found, title):
    if title not in found:
        raise MeasureError(f"no section '{title}'")
    return found[title]


def worst_slack(lines):
    """Least slack of every path reported in a section, in ns."""
    values = []
    for line in lines:
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise MeasureError(f"unreadable slack line: {line.strip()}")
        value = float(match.group(1))
        if (match.group(2) == "VIOLATED") != (value < 0):
            raise MeasureError(f"slack sign disagrees with its status: {line.strip()}")
        values.append(value)
    if not values:
        raise MeasureError("no path in the section")
    return min(values)


def total_power_w(lines):
    """Total of report_power's Total row, in W."""
    rows = [line.split() for line in lines if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise MeasureError("expected one Total row in the power report")
    fields = rows[0]
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise MeasureError(f"unreadable Total row: {' '.join(fields)}")
    try:
        total = float(fields[4])
    except ValueError:
        raise MeasureError(f"unreadable Total row: {' '.join(fields)}") from None
    if total <= 0:
        raise MeasureError("the total power is not positive")
    return total


def core_area_um2(lines):
    sizes = {}
    for line in lines:
        match = re.match(rf"^core (width|height) um ({NUMBER})\s*$", line)
        if match:
            sizes[match.group(1)] = float(match.group(2))
    if set(sizes) != {"width", "height"}:
        raise MeasureError("the core section lacks its width or height")
    if min(sizes.values()) <= 0:
        raise MeasureError("the core has no area")
    return sizes["width"] * sizes["height"]


def route_violations(text):
    """Violations left after the router's last iteration."""
    if ROUTED not in text:
        raise MeasureError("detailed routing did not complete")
    counts = [int(match.group(1)) for line in text.splitlines()
              if (match := VIOLATIONS.search(line))]
    if not counts:
        raise MeasureError("the route log gives no violation count")
    return counts[-1]


def figures(report_text, route_text):
    found = sections(report_text)
    setup = [worst_slack(section(found, f"setup {corner}")) for corner in CORNERS]
    hold = [worst_slack(section(found, f"hold {corner}")) for corner in CORNERS]
    return {
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "route_violations": route_violations(route_text),
        "power_uw": 1e6 * total_power_w(section(found, "power typical")),
        "core_area_um2": core_area_um2(section(found, "core")),
    }


def main():
    if len(sys.argv) != 3:
        raise MeasureError("usage: flow_figures.py FIGURES_REPORT ROUTE_LOG")
    report(figures(read_text(sys.argv[1]), read_text(sys.argv[2])))


if __name__ == "__main__":
    main_guard(main)
