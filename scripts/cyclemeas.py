#!/usr/bin/env python3
# =============================================================================
# cyclemeas.py  Counts and pump charge of locked reference cycles
# =============================================================================
"""The phase of a cycle is its divided edge less the nearest reference edge,
so it is positive when the divider lags. A lagging divider must draw a net
charge into the filter (up longer than down), which raises vtune and speeds
the ring. The charge of a cycle is the probe current integrated over one
reference period from a quarter period before its reference edge, because
the first comparison of a run can come less than half a period after the
start.

Each sign is judged against the cycle's own measured phase, not against the
offset applied to the reference, because the modulator moves the divided
edges by a good part of an output period about their lock phase (-127 to
+88 ps at N = 19.37). Cycles within BAND of zero phase are not judged, since
the detector's charge crosses zero a few picoseconds away from it
(zero_charge_ps).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loopmeas import (MeasureError, count_errors, divided_ratios,  # noqa: E402
                      phase_errors, pick_column, rising_edges)
from wrdata import WaveformError, read_wrdata  # noqa: E402

CYCLES     = 10
BAND       = 30e-12
MIN_JUDGED = 5

# Locked cycles of a whole loop run are judged about the run's mean offset,
# where the charges balance, so the dead band is narrower.
LOCK_BAND   = 10e-12
LOCK_JUDGED = 8


# -----------------------------------------------------------------------------
# Charge and sign
# -----------------------------------------------------------------------------

def net_charges(time, current, edges, period):
    """Integral of current over [e - period/4, e + 3 period/4] for every edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for edge in edges:
        start, stop = edge - period / 4, edge + 3 * period / 4
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"the charge window {start * 1e9:.3f} to {stop * 1e9:.3f} ns "
                               f"leaves the run ({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.interp(t, time, current)
        charges.append(float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    return np.array(charges)


def judge_signs(phases, charges, band=BAND):
    """Cycles judged (|phase| at least band) and, of those, the ones with the wrong sign."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    judged = np.abs(phases) >= band
    wrong = judged & (np.sign(charges) != np.sign(phases))
    return judged, wrong


def charge_line(phases, charges):
    """Least-squares charge against phase: slope in A and the phase of zero charge."""
    phases = np.asarray(phases, dtype=float)
    if np.ptp(phases) == 0:
        raise MeasureError("every cycle has the same phase, so no slope can be fitted")
    slope, intercept = np.polyfit(phases, np.asarray(charges, dtype=float), 1)
    return float(slope), float(-intercept / slope) if slope != 0 else float("nan")


def locked_signs(phases, charges, band=LOCK_BAND, least=LOCK_JUDGED):
    """Judged and wrong cycles of a locked run, taken about the run's means.

    In lock the divided edge sits a few picoseconds from the reference edge,
    where up and dn balance, so a cycle's correction is judged against its
    edge difference less the mean offset. The charge is taken less its own
    mean, because a loop still closing on its R1 C1 tail delivers a steady
    charge every cycle (-0.67 fC at tt), which moves the phase of zero charge
    about 25 ps from the mean offset. Returns the offset, the mean charge,
    the judged cycles and the wrong ones.
    """
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.ndim != 1 or phases.shape != charges.shape or len(phases) == 0:
        raise MeasureError(f"{phases.size} phases against {charges.size} charges")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise MeasureError("a phase or charge is not finite")
    offset = float(np.mean(phases))
    charge = float(np.mean(charges))
    judged, wrong = judge_signs(phases - offset, charges - charge, band)
    if np.count_nonzero(judged) < least:
        raise MeasureError(f"only {np.count_nonzero(judged)} locked cycles lie {band * 1e12:g} ps "
                           f"or more from the mean offset, at least {least} are needed")
    return offset, charge, judged, wrong


def lock_signs(waves, vdd, fref, probe, settle, band=LOCK_BAND, least=LOCK_JUDGED,
               ref="v(ref)", div="v(div_clk)"):
    """Sign figures of the cycles from settle on, whose charge window lies inside the run."""
    time = next(iter(waves.values()))
    period = 1.0 / fref
    ref_edges = rising_edges(time, pick_column(waves, ref), vdd / 2)
    div_edges = rising_edges(time, pick_column(waves, div), vdd / 2)
    phases, ref_times = phase_errors(div_edges, ref_edges, period)
    locked = ref_times >= settle
    inside = locked & (ref_times + 3 * period / 4 <= time[-1])
    charges = net_charges(time, pick_column(waves, probe), ref_times[inside], period)
    offset, charge, judged, wrong = locked_signs(phases[inside], charges, band, least)
    return {
        "locked_cycles":    int(np.count_nonzero(locked)),
        "sign_errors":      int(np.count_nonzero(wrong)),
        "sign_judged":      int(np.count_nonzero(judged)),
        "locked_offset_ps": offset * 1e12,
        "locked_charge_fc": charge * 1e15,
    }


# -----------------------------------------------------------------------------
# Whole run
# -----------------------------------------------------------------------------

def measure(waves, vdd, fref, probe, cycles=CYCLES, band=BAND, ref="v(ref)", div="v(div_clk)",
            out="v(out)", m="v(m2),v(m1),v(m0)", s="v(s1),v(s0)"):
    """Figures and per-cycle rows of the first `cycles` divided cycles."""
    time = next(iter(waves.values()))
    threshold = vdd / 2
    period = 1.0 / fref

    ref_edges = rising_edges(time, pick_column(waves, ref), threshold)
    div_edges = rising_edges(time, pick_column(waves, div), threshold)
    out_edges = rising_edges(time, pick_column(waves, out), threshold)
    current = pick_column(waves, probe)
    m_bits = [pick_column(waves, name) for name in m.split(",")]
    s_bits = [pick_column(waves, name) for name in s.split(",")]
    if len(div_edges) < cycles + 1:
        raise MeasureError(f"{len(div_edges)} divided edges, {cycles + 1} are needed "
                           f"for {cycles} cycles")
    div_edges = div_edges[:cycles + 1]

    # counts over every divided cycle
    ratios = divided_ratios(time, div_edges, m_bits, s_bits, threshold)
    counts = (np.searchsorted(out_edges, div_edges[1:], side="right")
              - np.searchsorted(out_edges, div_edges[:-1], side="right"))
    errors = count_errors(out_edges, div_edges, ratios)

    # phase and charge of each comparison
    phases, ref_times = phase_errors(div_edges[:cycles], ref_edges, period)
    charges = net_charges(time, current, ref_times, period)
    judged, wrong = judge_signs(phases, charges, band)
    if np.count_nonzero(judged) < MIN_JUDGED:
        raise MeasureError(f"only {np.count_nonzero(judged)} cycles lie {band * 1e12:g} ps or "
                           f"more from zero phase, at least {MIN_JUDGED} are needed")
    slope, zero_phase = charge_line(phases, charges)

    figures = {
        "cycles":           cycles,
        "count_errors":     errors,
        "sign_errors":      int(np.count_nonzero(wrong)),
        "sign_judged":      int(np.count_nonzero(judged)),
        "charge_slope_ua":  slope * 1e6,
        "zero_charge_ps":   zero_phase * 1e12,
        "phase_min_ps":     float(np.min(phases)) * 1e12,
        "phase_max_ps":     float(np.max(phases)) * 1e12,
    }
    rows = {
        "ratio":  ratios[:cycles].astype(int),
        "count":  counts.astype(int),
        "phase":  phases,
        "charge": charges,
        "judged": judged,
        "wrong":  wrong,
    }
    return figures, rows


def report(figures, rows, emit=print):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            emit(f"{name} = {value}")
        else:
            emit(f"{name} = {value:.6g}")
    emit("ratio per cycle: " + " ".join(f"{n:d}" for n in rows["ratio"]))
    emit("count per cycle: " + " ".join(f"{n:d}" for n in rows["count"]))
    emit("phase per cycle (ps): " + " ".join(f"{p * 1e12:+.1f}" for p in rows["phase"]))
    emit("charge per cycle (fC): " + " ".join(f"{q * 1e15:+.3f}" for q in rows["charge"]))
    marks = ["wrong" if w else ("ok" if j else "-") for j, w in zip(rows["judged"], rows["wrong"])]
    emit("sign per cycle: " + " ".join(marks))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Counts and pump charge of locked cycles.")
    parser.add_argument("file")
    parser.add_argument("--vdd",    type=float, required=True)
    parser.add_argument("--fref",   type=float, required=True, help="Hz")
    parser.add_argument("--probe",  required=True, help="pump current column, A")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--band",   type=float, default=BAND, help="s")
    parser.add_argument("--ref",    default="v(ref)")
    parser.add_argument("--div",    default="v(div_clk)")
    parser.add_argument("--out",    default="v(out)")
    args = parser.parse_args(argv)

    try:
        figures, rows = measure(read_wrdata(args.file), args.vdd, args.fref, args.probe,
                                args.cycles, args.band, args.ref, args.div, args.out)
    except (MeasureError, WaveformError) as error:
        print(f"cyclemeas: {error}", file=sys.stderr)
        return 1
    report(figures, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
