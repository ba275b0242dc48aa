#!/usr/bin/env python3
# =============================================================================
# spurmeas.py  Reference tone, pump charge and spur in dBc
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import WaveformError, read_wrdata  # noqa: E402

POINTS_PER_PERIOD = 256
MIN_RAW_PER_PERIOD = 8


class MeasureError(Exception):
    pass


def pick_column(waves, name):
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} (found: {' '.join(waves)})")


# -----------------------------------------------------------------------------
# Window of whole periods
# -----------------------------------------------------------------------------

def _window(time, values, frequency, periods):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not finite")
    if frequency <= 0 or periods < 1:
        raise MeasureError("need a positive frequency and at least one period")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")

    period = 1 / frequency
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(f"the record covers {(stop - time[0]) / period:.2f} periods, "
                           f"{periods} are needed")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_RAW_PER_PERIOD * periods:
        raise MeasureError(f"{inside} samples in {periods} periods is too coarse")
    return time, values, start, stop, period


# -----------------------------------------------------------------------------
# Tone amplitude
# -----------------------------------------------------------------------------

def tone_amplitudes(time, values, frequency, periods, harmonics=3):
    """Peak amplitude of each harmonic of frequency over the last whole periods.

    The samples are put on a uniform grid and fitted together with an offset
    and a straight line, so a drift of the operating point does not leak into
    the tones.
    """
    if periods < 2:
        raise MeasureError("a tone needs at least two periods")
    time, values, start, stop, period = _window(time, values, frequency, periods)
    grid = start + (np.arange(periods * POINTS_PER_PERIOD) + 0.5) * period / POINTS_PER_PERIOD
    sampled = np.interp(grid, time, values)

    phase = 2 * math.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), (grid - start) / (stop - start) - 0.5]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    basis = np.column_stack(columns)
    fit, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    cosine, sine = fit[2::2], fit[3::2]
    return np.hypot(cosine, sine)


def spur_dbc(amplitude, kvco, fref, harmonic=1):
    """Narrow-band FM sideband of a tone on vtune, relative to the carrier."""
    if not (amplitude > 0 and kvco > 0 and fref > 0):
        raise MeasureError(f"cannot take a spur from amplitude {amplitude}, kvco {kvco}")
    beta = kvco * amplitude / (harmonic * fref)
    return 20 * math.log10(beta / 2)


# -----------------------------------------------------------------------------
# Net charge per cycle
# -----------------------------------------------------------------------------

def charge_per_cycle(time, current, frequency, periods):
    """Mean charge of the last whole periods, trapezoid rule with exact ends."""
    time, current, start, stop, period = _window(time, current, frequency, periods)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t)) / periods


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

def worst(figures):
    """The name and value of the highest spur."""
    if not figures:
        raise MeasureError("no spur figures to compare")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"spur of {name} is not a finite number")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# -----------------------------------------------------------------------------
# One waveform file
# -----------------------------------------------------------------------------

def measure_file(path, column, fref, kvco, periods, harmonics=3):
    waves = read_wrdata(path)
    time = pick_column(waves, "time")
    amplitudes = tone_amplitudes(time, pick_column(waves, column), fref, periods, harmonics)
    spurs = [spur_dbc(a, kvco, fref, k + 1) for k, a in enumerate(amplitudes)]
    return amplitudes, spurs


def main():
    parser = argparse.ArgumentParser(description="Reference spur from a vtune waveform.")
    parser.add_argument("wave")
    parser.add_argument("--column", default="v(vtune)")
    parser.add_argument("--fref", type=float, default=250e6)
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain in Hz/V")
    parser.add_argument("--periods", type=int, default=8)
    parser.add_argument("--harmonics", type=int, default=3)
    args = parser.parse_args()
    try:
        amplitudes, spurs = measure_file(args.wave, args.column, args.fref, args.kvco,
                                         args.periods, args.harmonics)
    except (MeasureError, WaveformError) as error:
        print(f"spurmeas: {error}", file=sys.stderr)
        return 1
    for k, (amplitude, spur) in enumerate(zip(amplitudes, spurs), start=1):
        print(f"tone{k}_uv = {amplitude * 1e6:.4g}")
        print(f"spur{k}_dbc = {spur:.2f}")
    print(f"spur_dbc = {max(spurs):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
