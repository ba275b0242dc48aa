#!/usr/bin/env python3
# =============================================================================
# bias.py  Start-up, currents and drift of the bias cell
# =============================================================================

import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

sys.path.insert(0, str(ROOT / "scripts"))
from spicerun import BenchError, SpiceRun  # noqa: E402

# figures the deck must print, in order
FIGURES = (
    "start_ns",
    "ib_vco_ua",
    "ib_cp_ua",
    "ib_pre_ua",
    "power_uw",
    "ib_vco_vdd_high_pct",
    "ib_vco_vdd_low_pct",
    "ib_vco_m40_ua",
    "ib_vco_25_ua",
    "ib_vco_125_ua",
    "ib_vco_drift_pct",
    "ib_vco_spread_pct",
)

FIGURE_LINE = re.compile(r"^[ \t]*([a-z_0-9]+)[ \t]*=[ \t]*(\S*)[ \t]*$", re.M)


def read_figures(log, names=FIGURES):
    """Every named figure of an ngspice log, each a finite number."""
    found = {}
    for name, text in FIGURE_LINE.findall(log):
        if name in names:
            found[name] = text
    figures = {}
    for name in names:
        if name not in found:
            raise BenchError(f"the deck printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{name} reads '{found[name]}', not a number")
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        figures[name] = value
    return figures


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        print("bias: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2

    run = SpiceRun(folder, header, netlist)
    try:
        log = run.ngspice(BENCHES / "bias_start.sp", "bias")
        figures = read_figures(log)
    except BenchError as error:
        print(f"bias: {error}", file=sys.stderr)
        print(f"cpu_s = {run.cpu:.1f}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {run.cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
