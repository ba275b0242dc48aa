#!/usr/bin/env python3
# =============================================================================
# powermeas.py  Supply power of each block over whole reference cycles
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import WaveformError, read_wrdata  # noqa: E402
from loopmeas import rising_edges  # noqa: E402,F401

SUPPLY_PREFIX = "i(vsupply_"


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Edges and window
# -----------------------------------------------------------------------------

def window(ref_edges, after, cycles):
    """From the first reference edge at or after `after` to the edge `cycles` later."""
    edges = np.asarray(ref_edges, dtype=float)
    edges = edges[edges >= after]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} reference edges after {after * 1e9:g} ns, "
                           f"{cycles + 1} needed for {cycles} cycles")
    return float(edges[0]), float(edges[cycles])


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def mean_value(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the run "
                           f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def supplies(waves):
    """Supply currents by block, from columns named i(vsupply_BLOCK)."""
    found = {}
    for name, values in waves.items():
        if name.lower().startswith(SUPPLY_PREFIX) and name.endswith(")"):
            found[name[len(SUPPLY_PREFIX):-1].lower()] = values
    if not found:
        raise MeasureError("no supply current columns (i(vsupply_BLOCK))")
    return found


def block_power(time, currents, vdd, start, stop):
    """Mean power drawn from each supply in W. A source delivering power carries negative current."""
    power = {}
    for block, current in currents.items():
        value = -vdd * mean_value(time, current, start, stop)
        if value < -1e-9:
            raise MeasureError(f"{block} returns {-value * 1e6:.3f} uW to its supply")
        power[block] = value
    return power


def shares(power):
    total = sum(power.values())
    if not total > 0:
        raise MeasureError("total power is not positive")
    return {block: 100 * value / total for block, value in power.items()}


def frequency(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} output edges in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pick_column(waves, name):
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} (found: {' '.join(waves)})")


def measure(waves, vdd, cycles, after, ref="v(ref)", out="v(clk_out)"):
    time = pick_column(waves, "time")
    ref_edges = rising_edges(time, pick_column(waves, ref), vdd / 2)
    start, stop = window(ref_edges, after, cycles)
    power = block_power(time, supplies(waves), vdd, start, stop)
    out_edges = rising_edges(time, pick_column(waves, out), vdd / 2)
    return {"start": start, "stop": stop, "power": power, "shares": shares(power),
            "total": sum(power.values()), "frequency": frequency(out_edges, start, stop)}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def print_figures(result):
    print(f"total_mw = {result['total'] * 1e3:.4f}")
    for block, value in result["power"].items():
        print(f"{block}_mw = {value * 1e3:.4f}")
    for block, value in result["shares"].items():
        print(f"share_{block}_pct = {value:.2f}")
    print(f"f_out_ghz = {result['frequency'] / 1e9:.5f}")


def main():
    parser = argparse.ArgumentParser(description="Block power from supply currents.")
    parser.add_argument("wave", help="wrdata file with time, v(ref), v(clk_out), i(vsupply_*)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--after", type=float, default=0.0, help="earliest window start in s")
    args = parser.parse_args()

    try:
        result = measure(read_wrdata(args.wave), args.vdd, args.cycles, args.after)
    except (MeasureError, WaveformError) as failure:
        print(f"powermeas: {failure}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
