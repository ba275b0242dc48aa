#!/usr/bin/env python3
# =============================================================================
# loopmeas.py  Closed-loop phase settling from ngspice wrdata
# =============================================================================
"""Each divided edge is paired with its nearest reference edge, and the
pairs must advance one reference edge at a time. A divided edge that lands
on the same reference edge as the one before it, or skips one, is reported
as a slip, because beyond half a reference period the nearest-edge pairing
wraps and the phase error would be read with the wrong sign.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import WaveformError, read_wrdata  # noqa: E402

WINDOW     = 4
TAIL       = 16
MIN_CYCLES = 20


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------

def pick_column(waves, name):
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    found = " ".join(waves)
    raise MeasureError(f"no column {name} in the header (found: {found})")


# -----------------------------------------------------------------------------
# Edges and ratios
# -----------------------------------------------------------------------------

def rising_edges(time, values, threshold):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    i = np.nonzero(below & above)[0]
    fraction = (threshold - values[i]) / (values[i + 1] - values[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def divided_ratios(time, div_edges, m_bits, s_bits, threshold):
    # M and S are sampled strictly before the edge that loads them
    index = np.searchsorted(time, div_edges, side="left") - 1
    index = np.clip(index, 0, len(time) - 1)

    def word(bits):
        value = np.zeros(len(index), dtype=int)
        for bit in bits:
            value = 2 * value + (np.asarray(bit)[index] > threshold)
        return value

    return 4 * word(m_bits) + word(s_bits)


def count_errors(out_edges, div_edges, ratios):
    out_edges = np.asarray(out_edges)
    counts = (np.searchsorted(out_edges, div_edges[1:], side="right")
              - np.searchsorted(out_edges, div_edges[:-1], side="right"))
    return int(np.count_nonzero(counts != np.asarray(ratios)[:-1]))


# -----------------------------------------------------------------------------
# Phase error
# -----------------------------------------------------------------------------

def phase_errors(div_edges, ref_edges, ref_period):
    div_edges = np.asarray(div_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) == 0:
        raise MeasureError("no reference edges")

    # nearest reference edge, the earlier one on a tie
    later = np.clip(np.searchsorted(ref_edges, div_edges), 0,
                    len(ref_edges) - 1)
    earlier = np.clip(later - 1, 0, len(ref_edges) - 1)
    use_later = (np.abs(ref_edges[later] - div_edges)
                 < np.abs(ref_edges[earlier] - div_edges))
    nearest = np.where(use_later, later, earlier)

    errors = div_edges - ref_edges[nearest]
    far = np.nonzero(np.abs(errors) > ref_period / 2)[0]
    if len(far):
        k = far[0]
        raise MeasureError(f"slip: divided edge {k} at "
                           f"{div_edges[k] * 1e9:.3f} ns has no reference "
                           f"edge within half a period")

    jump = np.nonzero(np.diff(nearest) != 1)[0]
    if len(jump):
        k = jump[0] + 1
        raise MeasureError(f"slip: divided edge {k} at "
                           f"{div_edges[k] * 1e9:.3f} ns pairs with reference "
                           f"edge {nearest[k]} after {nearest[k - 1]}")

    return errors, ref_edges[nearest]


def quantization_offset(ratios, ratio_mean, fref):
    period_out = 1.0 / (ratio_mean * fref)
    excess = np.asarray(ratios, dtype=float) - ratio_mean
    return period_out * np.concatenate(([0.0], np.cumsum(excess)[:-1]))


def grid_origin(divided, ratios, fvco, start, least):
    """Mean time at which the divided edges after start place the first one.

    Each edge is carried back by the output periods of the ratios before
    it, so a ring that runs slow over its first periods does not move the
    origin. Fewer than least edges after start is an error.
    """
    divided = np.asarray(divided, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if len(ratios) != len(divided):
        raise MeasureError(f"{len(ratios)} ratios for {len(divided)} divided edges")
    lag = np.concatenate(([0.0], np.cumsum(ratios[:-1]))) / fvco
    settled = divided > start
    if np.count_nonzero(settled) < least:
        raise MeasureError(f"{np.count_nonzero(settled)} divided edges after "
                           f"{start * 1e9:g} ns, fewer than {least}")
    return float(np.mean(divided[settled] - lag[settled]))


def static_phase(corrected, offset, tail=TAIL):
    """Mean divided-edge lag in lock, with the modulator's own mean lag put back.

    The loop nulls the mean raw error, so the settled corrected error sits
    below the static offset by the mean quantization offset of the run.
    """
    return float(np.mean(np.asarray(corrected)[-tail:]) + np.mean(offset))


def settle_time(times, corrected, band, window=WINDOW, tail=TAIL):
    """Return (settle time or None, final value)."""
    corrected = np.asarray(corrected, dtype=float)
    final = float(np.mean(corrected[-tail:]))

    running = np.convolve(corrected, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(running - final) > band)[0]
    first = outside[-1] + 1 if len(outside) else 0
    k = first + window - 1

    if first >= len(running) or k >= len(corrected) - tail:
        return None, final
    return float(times[k]), final


# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

def corrected_phase(waves, vdd, ratio, fref, ref="v(ref)", div="v(div_clk)",
                    m="v(m2),v(m1),v(m0)", s="v(s1),v(s0)"):
    """Phase error of every divided edge of a wrdata run, less the quantization offset."""
    time = next(iter(waves.values()))
    threshold = vdd / 2
    ref_edges = rising_edges(time, pick_column(waves, ref), threshold)
    div_edges = rising_edges(time, pick_column(waves, div), threshold)
    m_bits = [pick_column(waves, name) for name in m.split(",")]
    s_bits = [pick_column(waves, name) for name in s.split(",")]
    ratios = divided_ratios(time, div_edges, m_bits, s_bits, threshold)
    errors, ref_times = phase_errors(div_edges, ref_edges, 1.0 / fref)
    return ref_times, errors - quantization_offset(ratios, ratio, fref), ratios


def read_table(path, columns):
    """Named columns of a text table whose first line is '# name name ...'."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file")
    if not header or header[0] != "#":
        raise MeasureError(f"{path} has no '#' header line")
    names = header[1:]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not rows:
        raise MeasureError(f"{path} holds no data rows")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} row {number}: {len(fields)} fields, "
                               f"expected {len(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a data row is not numeric")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, names.index(name)] for name in columns}


def model_corrected(path, ratio, fref):
    """Corrected phase error of every divided edge of the model's div.txt.

    Each row holds the ratio loaded at its edge, which is the ratio of the
    cycle that starts there, as divided_ratios reads it from the wires.
    """
    table = read_table(path, ["err", "ratio"])
    ratios = table["ratio"].astype(int)
    return table["err"] - quantization_offset(ratios, ratio, fref), ratios


def step_response(corrected, window=WINDOW, tail=TAIL):
    """Running mean of the corrected error less its own final value."""
    corrected = np.asarray(corrected, dtype=float)
    final = np.mean(corrected[-tail:])
    return np.convolve(corrected - final, np.ones(window) / window, mode="valid")


def step_error(transistor, model, step, window=WINDOW, tail=TAIL):
    """Largest gap between the two step responses, as a fraction of the step.

    Both runs are cut to the transistor run's edges, and each response is
    taken from its own final value, so a difference of static offset alone
    does not count.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(transistor) < window + tail:
        raise MeasureError(f"only {len(transistor)} transistor edges, at least "
                           f"{window + tail} are needed")
    if len(model) < len(transistor):
        raise MeasureError(f"the model gave {len(model)} edges against "
                           f"{len(transistor)} on transistors")
    model = model[:len(transistor)]
    gap = step_response(transistor, window, tail) - step_response(model, window, tail)
    return float(np.max(np.abs(gap)) / abs(step))


# -----------------------------------------------------------------------------
# Solver counts
# -----------------------------------------------------------------------------

# lines of ngspice's "rusage all" that a bench reports, and the names it gives them
SOLVER_LINES = {"timepoints": "Transient timepoints",
                "rejected":   "Rejected timepoints",
                "iterations": "Transient iterations",
                "seconds":    "Total analysis time (seconds)"}


def solver_counts(log):
    """Time points, rejected points, Newton iterations and analysis time of one transient."""
    counts = {}
    for name, label in SOLVER_LINES.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", log, re.M)
        if not match:
            raise MeasureError(f"no '{label}' line in the log; is rusage all missing?")
        try:
            counts[name] = float(match[1])
        except ValueError:
            raise MeasureError(f"'{label}' reads {match[1]!r}") from None
    if counts["timepoints"] <= 0:
        raise MeasureError("the transient took no time point")
    counts["per_point"] = counts["iterations"] / counts["timepoints"]
    return counts


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def measure(waves, args, emit):
    time = next(iter(waves.values()))
    threshold = args.vdd / 2
    ref = pick_column(waves, args.ref)
    div = pick_column(waves, args.div)
    out = pick_column(waves, args.out)
    m_bits = [pick_column(waves, name) for name in args.m.split(",")]
    s_bits = [pick_column(waves, name) for name in args.s.split(",")]

    ref_edges = rising_edges(time, ref, threshold)
    div_edges = rising_edges(time, div, threshold)
    out_edges = rising_edges(time, out, threshold)
    if len(ref_edges) == 0:
        raise MeasureError(f"no reference edges on {args.ref}")
    cycles = len(div_edges) - 1
    if cycles < MIN_CYCLES:
        raise MeasureError(f"only {max(cycles, 0)} complete divided cycles, "
                           f"at least {MIN_CYCLES} are needed")

    ratios = divided_ratios(time, div_edges, m_bits, s_bits, threshold)
    emit("cycles", cycles)
    emit("count_errors", count_errors(out_edges, div_edges, ratios))

    errors, ref_times = phase_errors(div_edges, ref_edges, 1.0 / args.fref)
    offset = quantization_offset(ratios, args.ratio, args.fref)
    corrected = errors - offset
    settle, final = settle_time(ref_times, corrected, args.band)
    emit("final_phase_ps", final * 1e12)
    emit("static_phase_ps", static_phase(corrected, offset) * 1e12)
    emit("peak_error_ps", np.max(np.abs(corrected - final)) * 1e12)

    if settle is None:
        raise MeasureError(f"loop did not settle within +-"
                           f"{args.band * 1e12:g} ps before the last "
                           f"{TAIL} cycles")
    emit("settle_ns", settle * 1e9)


def parse_args(argv):
    parser = argparse.ArgumentParser(
        description="Measure PLL phase settling from an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--vdd",   type=float, required=True)
    parser.add_argument("--ratio", type=float, required=True,
                        help="mean division ratio")
    parser.add_argument("--fref",  type=float, required=True, help="Hz")
    parser.add_argument("--band",  type=float, default=20e-12, help="s")
    parser.add_argument("--ref",   default="v(ref)")
    parser.add_argument("--div",   default="v(div_clk)")
    parser.add_argument("--out",   default="v(out)")
    parser.add_argument("--m",     default="v(m2),v(m1),v(m0)",
                        help="M bits, MSB first")
    parser.add_argument("--s",     default="v(s1),v(s0)",
                        help="S bits, MSB first")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)

    def emit(name, value):
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()

    try:
        measure(read_wrdata(args.file), args, emit)
    except (MeasureError, WaveformError) as error:
        print(f"loopmeas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
