#!/usr/bin/env python3
# =============================================================================
# quadmeas.py  Quadrature error of the four divider phases
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import WaveformError, read_wrdata  # noqa: E402
from loopmeas import rising_edges  # noqa: E402,F401

PHASES        = ("p0", "p90", "p180", "p270")
MIN_EDGES     = 3
PERIOD_TOL    = 0.01    # relative
SPREAD_TOL    = 2.0     # degrees, edge to edge within one phase


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def pick_column(waves, name):
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} (found: {' '.join(waves)})")


# -----------------------------------------------------------------------------
# Phases
# -----------------------------------------------------------------------------

def phases(edges, period):
    """Phase of each signal against p0 in degrees, from rising edges.

    edges is a list of four edge arrays in the order p0, p90, p180, p270.
    Every signal must run at the expected period, and its edges must keep
    one phase, or the divider did not divide by four.
    """
    if len(edges) != 4:
        raise MeasureError(f"four phases expected, got {len(edges)}")
    for name, times in zip(PHASES, edges):
        if len(times) < MIN_EDGES:
            raise MeasureError(f"{name}: {len(times)} rising edges, at least {MIN_EDGES} needed")
        measured = np.mean(np.diff(times))
        if abs(measured / period - 1) > PERIOD_TOL:
            raise MeasureError(f"{name}: period {measured * 1e12:.2f} ps, expected "
                               f"{period * 1e12:.2f} ps")

    origin = edges[0][0]
    result = []
    for name, times in zip(PHASES, edges):
        angle = 2 * np.pi * (np.asarray(times) - origin) / period
        mean = np.angle(np.mean(np.exp(1j * angle)))
        spread = np.degrees(np.max(np.abs(np.angle(np.exp(1j * (angle - mean))))))
        if spread > SPREAD_TOL:
            raise MeasureError(f"{name}: edges wander by {spread:.2f} degrees")
        result.append(np.degrees(mean) % 360.0)
    return np.array(result)


def spacing_error(phase):
    """Deviation of each step p0 to p90, p90 to p180, p180 to p270, p270 to p0 from 90 degrees.

    A phase selector that moves to the next lagging phase stretches its cycle
    by exactly that step, so the steps rather than the absolute phases are
    compared. A step outside 0 to 180 degrees means two phases swapped places.
    """
    steps = (np.roll(phase, -1) - phase) % 360.0
    deviation = steps - 90.0
    if np.any(np.abs(deviation) >= 90.0):
        raise MeasureError("phase order broken, steps " +
                           ", ".join(f"{step:.1f}" for step in steps) + " degrees")
    return deviation


def quadrature(waves, vdd, period, start):
    time = pick_column(waves, "time")
    edges = []
    for name in PHASES:
        values = pick_column(waves, f"v({name})")
        found = rising_edges(time, values, vdd / 2)
        edges.append(found[found >= start])
    deviation = spacing_error(phases(edges, period))
    return float(np.max(np.abs(deviation))), deviation


def worst(errors):
    """Largest error over the seeds and the index of its seed."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no seeds")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a seed has no error figure")
    index = int(np.argmax(errors))
    return float(errors[index]), index


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Quadrature error of the div2 phases.")
    parser.add_argument("waves", nargs="+", help="wrdata files with v(p0) v(p90) v(p180) v(p270)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True, help="expected fvco/4 period in s")
    parser.add_argument("--start", type=float, default=0.0, help="first edge time in s")
    args = parser.parse_args()

    errors = []
    try:
        for path in args.waves:
            error, deviation = quadrature(read_wrdata(path), args.vdd, args.period, args.start)
            print(f"{Path(path).name}: " +
                  " ".join(f"{value:+.3f}" for value in deviation) + " degrees")
            errors.append(error)
        error, index = worst(errors)
    except (MeasureError, WaveformError) as failure:
        print(f"quadmeas: {failure}", file=sys.stderr)
        return 1

    print(f"error_deg = {error:.4f}")
    print(f"worst_file = {index}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
