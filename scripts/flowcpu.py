#!/usr/bin/env python3
# =============================================================================
# flowcpu.py  CPU of the logic flow's steps and router passes
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

STEP_CPU = re.compile(r"^Elapsed time: \S+ CPU time: user (\S+) sys (\S+) ", re.MULTILINE)
PASS_START = re.compile(r"\[INFO DRT-0195\] Start (\d+)\w* ([\w ]+) iteration\.")
PASS_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRT_CPU = re.compile(r"\[INFO DRT-0267\] cpu time = (\d+):(\d\d):(\d\d),")
PIN_ACCESS_DONE = re.compile(r"\[INFO DRT-0166\] Complete pin access\.")

GROUPS = {
    "synthesis":      ("1_",),
    "floorplan":      ("2_",),
    "placement":      ("3_",),
    "clock_tree":     ("4_",),
    "global_route":   ("5_1_",),
    "detailed_route": ("5_2_",),
    "finishing":      ("5_3_", "6_"),
}


class ReportError(Exception):
    pass


def seconds(match):
    hours, minutes, secs = (int(word) for word in match.groups())
    return 3600 * hours + 60 * minutes + secs


# -----------------------------------------------------------------------------
# One log
# -----------------------------------------------------------------------------

def step_cpu(text, what="step"):
    """User plus system CPU seconds that ORFS printed at the end of one step log."""
    found = STEP_CPU.findall(text)
    if not found:
        raise ReportError(f"{what} log has no CPU time line")
    user, system = found[-1]
    try:
        return float(user) + float(system)
    except ValueError:
        raise ReportError(f"{what} CPU time is not a number: {user!r} {system!r}") from None


def pin_access_cpu(grt_log):
    """CPU seconds of the pin access that global routing runs first."""
    done = PIN_ACCESS_DONE.search(grt_log)
    if not done:
        raise ReportError("global route log has no completed pin access")
    cpu = DRT_CPU.search(grt_log, done.end())
    if not cpu:
        raise ReportError("pin access has no CPU time line")
    return seconds(cpu)


def router_passes(route_log):
    """Each detailed router pass as (number, kind, CPU seconds, violations left)."""
    starts = list(PASS_START.finditer(route_log))
    if not starts:
        raise ReportError("the detailed router started no pass")
    passes = []
    for index, start in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(route_log)
        body = route_log[start.end():end]
        violations = PASS_VIOLATIONS.search(body)
        cpu = DRT_CPU.search(body)
        if not violations or not cpu:
            raise ReportError(f"router pass {start[1]} has no violation count or CPU time")
        passes.append((int(start[1]), start[2], seconds(cpu), int(violations[1])))
    return passes


# -----------------------------------------------------------------------------
# Log folder
# -----------------------------------------------------------------------------

def stage_cpu(folder):
    """CPU seconds of each group of ORFS steps, from the step logs in folder."""
    logs = sorted(path for path in Path(folder).glob("*.log") if not path.name.endswith(".tmp.log"))
    result = {}
    for group, prefixes in GROUPS.items():
        chosen = [path for path in logs if path.name.startswith(prefixes)]
        if not chosen:
            raise ReportError(f"no {group} log in {folder}")
        result[group] = sum(step_cpu(path.read_text(), path.name) for path in chosen)
    return result


def table(folder):
    """Lines of a plain table of the steps, pin access and router passes."""
    folder = Path(folder)
    lines = [f"{'step':32s} {'cpu_s':>8s} {'violations':>10s}"]
    for group, cpu in stage_cpu(folder).items():
        lines.append(f"{group:32s} {cpu:8.1f}")
    lines.append(f"{'pin_access':32s} {pin_access_cpu((folder / '5_1_grt.log').read_text()):8.1f}")
    for number, kind, cpu, violations in router_passes((folder / "5_2_route.log").read_text()):
        lines.append(f"{f'router pass {number} ({kind})':32s} {cpu:8.1f} {violations:10d}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="CPU of the logic flow's steps.")
    parser.add_argument("folder", type=Path, help="ORFS log folder of the design")
    args = parser.parse_args()
    try:
        lines = table(args.folder)
    except (ReportError, OSError) as error:
        print(f"flowcpu: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
