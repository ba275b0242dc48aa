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
import sys
import warnings

import numpy as np

WINDOW     = 4
TAIL       = 16
MIN_CYCLES = 20


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------

def read_wrdata(path):
    try:
        with open(path) as handle:
            header = handle.readline()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file")

    names = header.split()
    if not names:
        raise MeasureError(f"{path} is empty")
    if _is_number(names[0]):
        raise MeasureError(f"{path} has no header line (set wr_vecnames)")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise MeasureError(_bad_row(path, len(names)))
    if table.size == 0:
        raise MeasureError(f"{path} holds no data rows")
    if table.shape[1] != len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns but "
                           f"{len(names)} names")

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(f"{path} line {row + 2}: {names[column]} is "
                           f"not a finite number")

    time = table[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 1
        raise MeasureError(f"{path} line {row + 2}: time does not increase "
                           f"({time[row - 1]:.6g} then {time[row]:.6g})")

    return {name: table[:, i] for i, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _bad_row(path, width):
    # np.loadtxt does not say which line failed, so find it again here
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if number == 1 or not line.strip():
                continue
            fields = line.split()
            if len(fields) != width:
                return (f"{path} line {number}: {len(fields)} fields, "
                        f"expected {width}")
            if not all(_is_number(field) for field in fields):
                return f"{path} line {number}: cannot parse '{line.strip()}'"
    return f"{path}: cannot parse data rows"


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
    corrected = errors - quantization_offset(ratios, args.ratio, args.fref)
    settle, final = settle_time(ref_times, corrected, args.band)
    emit("final_phase_ps", final * 1e12)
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
    except MeasureError as error:
        print(f"loopmeas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
