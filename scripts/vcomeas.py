# =============================================================================
# vcomeas.py  Oscillator frequencies, overlaps, gains and fine figures
# =============================================================================

import numpy as np

COARSE_STEPS = 4
BANDS        = 32
FINE_CODES   = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 65, 127)
FINE_MIDDLE  = 64

# vtune offsets from vdd/2 of the gain stairs, in volts
STAIRS       = (-0.07, -0.05, 0.0, 0.05, 0.07)
TRIM_OFFSET  = 0.05


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Edges and periods
# -----------------------------------------------------------------------------

def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be vectors of one length")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the waveform")

    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_sets(time, signals, level):
    """Rising and falling crossings of every signal, one array each."""
    if not signals:
        raise MeasureError("no signal to measure")
    sets = []
    for values in signals:
        sets.append(crossings(time, values, level, rising=True))
        sets.append(crossings(time, values, level, rising=False))
    return sets


def window_frequency(edges, start, end, min_periods=1):
    """Mean frequency over whole periods inside [start, end].

    Every edge set counts its own periods, so out and outb, rising and
    falling, add up without any assumption on the duty cycle.
    """
    if not end > start:
        raise MeasureError(f"empty window {start:.4g} to {end:.4g} s")
    periods = 0
    span = 0.0
    for times in edges:
        inside = times[(times >= start) & (times <= end)]
        if len(inside) >= 2:
            periods += len(inside) - 1
            span += inside[-1] - inside[0]
    if periods < min_periods or span <= 0:
        raise MeasureError(f"{periods} whole periods between {start * 1e9:.4f} and "
                           f"{end * 1e9:.4f} ns, {min_periods} needed")
    return periods / span


def period_trace(edges):
    """Each period of the first edge set, dated at its end (for settling checks)."""
    times = edges[0]
    return times[1:], np.diff(times)


# -----------------------------------------------------------------------------
# Bank figures
# -----------------------------------------------------------------------------

def _bank(values, name):
    array = np.asarray(values, dtype=float)
    if array.shape != (COARSE_STEPS, BANDS):
        raise MeasureError(f"{name} must hold {COARSE_STEPS} x {BANDS} frequencies, "
                           f"not {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise MeasureError(f"{name} holds a frequency that is missing or not positive")
    return array


def overlaps(bottom, top):
    """Overlap in % of every adjacent pair of settings, with its label.

    A pair overlaps by f(lower setting at the window top) over f(upper
    setting at the window bottom), less one. The pairs are the neighbouring
    bands of every coarse step and band 31 of one step against band 0 of the next.
    """
    bottom = _bank(bottom, "bottom")
    top = _bank(top, "top")
    pairs = []
    for coarse in range(COARSE_STEPS):
        for band in range(BANDS - 1):
            pct = (top[coarse, band] / bottom[coarse, band + 1] - 1) * 100
            pairs.append((pct, f"coarse {coarse} band {band} to band {band + 1}"))
    for coarse in range(COARSE_STEPS - 1):
        pct = (top[coarse, BANDS - 1] / bottom[coarse + 1, 0] - 1) * 100
        pairs.append((pct, f"coarse {coarse} band {BANDS - 1} to coarse {coarse + 1} band 0"))
    return pairs


def tunings(bottom, top):
    """Tuning in % of every setting over the window, with its label."""
    bottom = _bank(bottom, "bottom")
    top = _bank(top, "top")
    return [((top[coarse, band] / bottom[coarse, band] - 1) * 100,
             f"coarse {coarse} band {band}")
            for coarse in range(COARSE_STEPS) for band in range(BANDS)]


def worst(items, pick="min"):
    """The smallest or largest (value, label) of a list."""
    if not items:
        raise MeasureError("nothing to pick a worst from")
    values = [value for value, _ in items]
    if not all(np.isfinite(values)):
        raise MeasureError("a value to compare is not finite")
    index = int(np.argmin(values) if pick == "min" else np.argmax(values))
    return items[index]


def calibration_setting(bottom, top, target):
    """Setting that band search would pick at vdd/2, from the window-end frequencies.

    The frequency at vdd/2 is taken as the mean of the two ends. The lowest
    coarse step whose band 31 reaches the target is kept, and within it the
    band nearest the target.
    """
    bottom = _bank(bottom, "bottom")
    top = _bank(top, "top")
    middle = (bottom + top) / 2
    reaching = np.flatnonzero(middle[:, BANDS - 1] >= target)
    coarse = int(reaching[0]) if len(reaching) else COARSE_STEPS - 1
    band = int(np.argmin(np.abs(middle[coarse] - target)))
    return coarse, band


# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

def gain_figures(offsets, frequencies):
    """Average gain over the trim presets, local gains around vdd/2 and the worst deviation.

    offsets are the vtune steps from vdd/2 in volts and must include 0 and
    the two trim presets. Local gain is the slope of each segment between
    neighbouring steps.
    """
    offsets = np.asarray(offsets, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if offsets.shape != frequencies.shape or len(offsets) < 3:
        raise MeasureError("gain needs at least three offsets, each with a frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasureError("a gain stair has no valid frequency")
    order = np.argsort(offsets)
    offsets, frequencies = offsets[order], frequencies[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("gain offsets repeat")

    def at(offset):
        found = np.flatnonzero(np.isclose(offsets, offset, atol=1e-6))
        if not len(found):
            raise MeasureError(f"no stair at {offset * 1e3:+.0f} mV")
        return frequencies[found[0]]

    centre = at(0.0)
    average = (at(TRIM_OFFSET) - at(-TRIM_OFFSET)) / (2 * TRIM_OFFSET)
    if average <= 0:
        raise MeasureError("the frequency does not rise with vtune over the trim presets")
    local = np.diff(frequencies) / np.diff(offsets)
    deviation = (local / average - 1) * 100
    worst_index = int(np.argmax(np.abs(deviation)))
    return {
        "centre_hz": centre,
        "gain_hz_per_v": average,
        "fraction_pct_per_v": average / centre * 100,
        "local_hz_per_v": local,
        "deviation_pct": deviation,
        "worst_dev_pct": abs(deviation[worst_index]),
        "worst_segment": (offsets[worst_index], offsets[worst_index + 1]),
    }


# -----------------------------------------------------------------------------
# Supply pushing
# -----------------------------------------------------------------------------

def pushing(f_low, f_high, vdd_low, vdd_high):
    """Frequency change per volt of supply in % of the mean frequency, signed."""
    values = np.array([f_low, f_high, vdd_low, vdd_high], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise MeasureError("pushing needs two positive frequencies and supplies")
    if not vdd_high > vdd_low:
        raise MeasureError("pushing needs the higher supply second")
    middle = (f_low + f_high) / 2
    return (f_high - f_low) / (vdd_high - vdd_low) / middle * 100


# -----------------------------------------------------------------------------
# Fine DAC
# -----------------------------------------------------------------------------

def fine_figures(frequency_of_code):
    """Step, spans and monotonicity of the fine DAC from a code-to-frequency map."""
    missing = [code for code in FINE_CODES if code not in frequency_of_code]
    if missing:
        raise MeasureError(f"fine codes {missing} were not measured")
    f = {code: float(frequency_of_code[code]) for code in FINE_CODES}
    if not all(np.isfinite(value) and value > 0 for value in f.values()):
        raise MeasureError("a fine code has no valid frequency")

    middle = f[FINE_MIDDLE]
    rises = [(f[b] / f[a] - 1) * 100 for a, b in zip(FINE_CODES, FINE_CODES[1:])]
    least, where = worst([(rise, f"{a} to {b}") for rise, (a, b)
                          in zip(rises, zip(FINE_CODES, FINE_CODES[1:]))])
    return {
        "fine_step_pct": (f[127] - f[0]) / 127 / middle * 100,
        "fine_step_centre_pct": (f[65] - f[63]) / 2 / middle * 100,
        "fine_span_low_pct": (middle - f[0]) / middle * 100,
        "fine_span_high_pct": (f[127] - middle) / middle * 100,
        "fine_monotonic": int(least > 0),
        "fine_least_rise_pct": least,
        "fine_least_rise": where,
    }
