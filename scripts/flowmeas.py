#!/usr/bin/env python3
# =============================================================================
# flowmeas.py  Route and corner reports of the logic flow
# =============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

TIME_UNIT = re.compile(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns|us)\s*$", re.MULTILINE)
POWER_UNIT = re.compile(r"^\s+Power\s.*\bPower \(Watts\)\s*$", re.MULTILINE)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^corner (\w+)\s*$", re.MULTILINE)
UNROUTED = re.compile(r"^unrouted nets (\d+)\s*$", re.MULTILINE)
AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", re.MULTILINE)
TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+\S+%\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")

NS_PER_UNIT = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class ReportError(Exception):
    pass


def only(pattern, text, what):
    """The single match of pattern, or an error naming what is missing or doubled."""
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"{len(found)} {what} lines, not one")
    return found[0]


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{what} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {word}, so no path was timed")
    return value


# -----------------------------------------------------------------------------
# Detailed route
# -----------------------------------------------------------------------------

def route_violations(log):
    """Violations left by the last iteration of the detailed router."""
    if not ROUTED.search(log):
        raise ReportError("the detailed router never reported completion")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise ReportError("the detailed router reported no violation count")
    return int(counts[-1])


# -----------------------------------------------------------------------------
# Corner report
# -----------------------------------------------------------------------------

def corner_report(text, corner):
    """Slack in ns, unrouted nets, area and power in mW from one flowreport.tcl log."""
    named = only(CORNER, text, "corner")
    if named != corner:
        raise ReportError(f"report is for corner {named}, not {corner}")

    value, unit = only(TIME_UNIT, text, "time unit")
    scale = float(value or 1) * NS_PER_UNIT[unit]

    slack = {}
    for kind, word in SLACK.findall(text):
        if kind in slack:
            raise ReportError(f"worst slack {kind} reported twice")
        slack[kind] = number(word, f"worst slack {kind}") * scale
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"no worst slack {kind} line")

    area, _ = only(AREA, text, "design area")
    if not POWER_UNIT.search(text):
        raise ReportError("power report without its Watts heading")
    power = only(TOTAL, text, "total power").split()

    return {
        "setup_slack_ns": slack["max"],
        "hold_slack_ns": slack["min"],
        "unrouted_nets": int(only(UNROUTED, text, "unrouted nets")),
        "area_um2": number(area, "design area"),
        "power_mw": number(power[3], "total power") * 1e3,
    }


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(route_log, reports):
    """Bench figures from the router's log and a {corner: report text} map."""
    corners = {name: corner_report(text, name) for name, text in reports.items()}
    unrouted = max(report["unrouted_nets"] for report in corners.values())
    result = {"route_violations": route_violations(route_log) + unrouted}
    for name, report in corners.items():
        result[f"setup_slack_{name}_ns"] = report["setup_slack_ns"]
        result[f"hold_slack_{name}_ns"] = report["hold_slack_ns"]
        result[f"power_{name}_mw"] = report["power_mw"]
    result["area_um2"] = next(iter(corners.values()))["area_um2"]
    return result


def main():
    parser = argparse.ArgumentParser(description="Figures of the logic flow's reports.")
    parser.add_argument("route_log", type=Path, help="detailed route log (5_2_route.log)")
    parser.add_argument("reports", nargs="+", metavar="CORNER=REPORT",
                        help="flowreport.tcl log of each corner")
    args = parser.parse_args()

    try:
        reports = {}
        for item in args.reports:
            name, _, path = item.partition("=")
            if not path:
                raise ReportError(f"expected CORNER=REPORT, got {item}")
            reports[name] = Path(path).read_text()
        result = figures(args.route_log.read_text(), reports)
    except (ReportError, OSError) as error:
        print(f"flowmeas: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
