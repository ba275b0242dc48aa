#!/usr/bin/env python3
# =============================================================================
# modelmeas.py  Loop figures from the model's output files
# =============================================================================

import argparse
import math
import pathlib
import sys

import numpy as np

FREF          = 250e6
SPREAD_DEPTH  = 0.005           # of N, down from N
SPREAD_PERIOD = 8000            # reference cycles
AVERAGE       = 64              # reference cycles of a frequency average
RELOCK_PPM    = 100.0


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def load_table(path, columns, allow_empty=False):
    """Whitespace table with a '#' header naming exactly these columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[1:] != list(columns):
        raise MeasureError(f"{path}: header is not '# {' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, {len(columns)} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
    if not rows and not allow_empty:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows).reshape(len(rows), len(columns))
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def load_summary(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    summary = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            summary[name.strip()] = float(value)
        except ValueError:
            summary[name.strip()] = value.strip()
    return summary


def summary_value(summary, name):
    value = summary.get(name)
    if not isinstance(value, float):
        raise MeasureError(f"summary has no number {name}")
    return value


def nominal_ratio(summary):
    return summary_value(summary, "n_int") + summary_value(summary, "frac") / 2 ** 24


REF_COLUMNS = ("k", "t_nom", "phase", "f", "e_div", "fine", "gate")
STEP_COLUMNS = ("step", "k", "t_nom", "phase", "f", "fine", "temp")
EVENT_KINDS = {"locked", "cal_done", "fail", "fine", "recal", "standby", "exit", "gate", "temp",
               "refresh"}


def check_locked(summary, folder):
    cause = summary_value(summary, "fail_cause")
    if cause != 0.0:
        raise MeasureError(f"{folder}: calibration failed with cause {cause:.0f}")
    if summary_value(summary, "lock_s") <= 0.0:
        raise MeasureError(f"{folder}: the loop never locked")


def load_run(folder):
    folder = pathlib.Path(folder)
    summary = load_summary(folder / "summary.txt")
    check_locked(summary, folder)
    return summary, load_table(folder / "ref.txt", REF_COLUMNS)


def load_events(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    events = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in EVENT_KINDS:
            raise MeasureError(f"{path}:{number}: not an event: {line!r}")
        try:
            events.append((float(words[0]), words[1], float(words[2])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
    return events


# -----------------------------------------------------------------------------
# Bandwidth and peaking
# -----------------------------------------------------------------------------

def step_response(phase_still, phase_step, ratio, step):
    """Output delay over the reference step, sample by sample from the first moved edge.

    The two runs share every modulator decision, so their difference is the loop's
    own response. A later reference edge makes the output later, which is a lower
    oscillator phase at a fixed time, hence the sign.
    """
    if step == 0.0:
        raise MeasureError("the step run has no step")
    return -(np.asarray(phase_step) - np.asarray(phase_still)) / (ratio * FREF * step)


def transfer(response, frequencies, period=1 / FREF):
    """H(f) of the closed loop: the impulse response is the step response
    differentiated, and its DFT at each frequency is H."""
    impulse = np.diff(np.concatenate(([0.0], response)))
    n = np.arange(len(impulse))
    return np.array([np.sum(impulse * np.exp(-2j * np.pi * f * n * period)) for f in frequencies])


def bandwidth_from_response(response, period=1 / FREF):
    response = np.asarray(response, dtype=float)
    if len(response) < 256:
        raise MeasureError("step response shorter than 256 cycles")
    final = float(np.mean(response[-64:]))
    if abs(final - 1.0) > 0.05:
        raise MeasureError(f"step response settles at {final:.3f}, not 1 (sign or scale)")
    grid = np.linspace(0.02e6, 0.5 / period, 2000)
    gain = np.abs(transfer(response, grid, period))
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("the transfer never falls 3 dB")
    first = below[0]
    if first == 0:
        raise MeasureError("the transfer is 3 dB down at the lowest frequency")
    low, high = grid[first - 1], grid[first]
    for _ in range(40):
        middle = 0.5 * (low + high)
        if abs(transfer(response, [middle], period)[0]) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    peak = 20 * math.log10(max(float(np.max(gain)), 1.0))
    return {"bandwidth_hz": 0.5 * (low + high), "peaking_db": peak, "final": final}


def bandwidth(folder_still, folder_step):
    """-3 dB point and peaking of the reference-to-output phase transfer from a step pair."""
    summary_still, still = load_run(folder_still)
    summary_step, stepped = load_run(folder_step)
    if len(still["k"]) != len(stepped["k"]) or np.any(still["k"] != stepped["k"]):
        raise MeasureError("the two runs were recorded at different reference cycles")
    step = summary_value(summary_step, "step_s")
    if summary_value(summary_still, "step_s") != 0.0:
        raise MeasureError("the run without a step has a step")
    t_step = summary_value(summary_step, "t_step_s")
    first = np.nonzero(stepped["t_nom"] >= t_step - 0.5 / FREF)[0]
    if len(first) == 0 or first[0] == 0:
        raise MeasureError("no record before and after the step")
    start = first[0] - 1
    response = step_response(still["phase"][start:], stepped["phase"][start:],
                             nominal_ratio(summary_step), step)
    response = response - response[0]
    return bandwidth_from_response(response[1:])


# -----------------------------------------------------------------------------
# Spread
# -----------------------------------------------------------------------------

def triangle(cycles):
    """Fraction of the full depth at each reference cycle of the profile (0 at the top)."""
    position = np.mod(cycles, SPREAD_PERIOD) / (SPREAD_PERIOD / 2)
    return np.where(position < 1.0, position, 2.0 - position)


def window_deviation(t, phase, nominal):
    """Down-deviation of each 64-cycle average against the nominal frequency, dated at its end."""
    frequency = (phase[AVERAGE:] - phase[:-AVERAGE]) / (t[AVERAGE:] - t[:-AVERAGE])
    return t[AVERAGE:], 1.0 - frequency / nominal


def spread_figures(t, phase, nominal):
    if len(t) < 2 * SPREAD_PERIOD + AVERAGE:
        raise MeasureError("spread record shorter than two profile periods")
    _, deviation = window_deviation(t, phase, nominal)
    periods = len(deviation) // SPREAD_PERIOD
    deepest = [float(np.max(deviation[i * SPREAD_PERIOD:(i + 1) * SPREAD_PERIOD]))
               for i in range(periods)]

    # Ideal profile phase for a start offset, in cycles. The best straight line
    # is removed as well, because the digital depth (0.49993 % in the logic) leaves
    # a mean frequency 0.4 ppm off the ideal one, which would grow with the record.
    cycles = (t - t[0]) * FREF
    line = np.vstack((np.ones_like(cycles), cycles)).T

    def residual(offset):
        ideal = nominal * (t - t[0]) - nominal * SPREAD_DEPTH / FREF * profile_integral(cycles + offset)
        error = phase - phase[0] - ideal
        coefficients = np.linalg.lstsq(line, error, rcond=None)[0]
        return error - line @ coefficients

    def cost(offset):
        return float(np.mean(residual(offset) ** 2))

    coarse = np.arange(0.0, SPREAD_PERIOD, 16.0)
    best = coarse[int(np.argmin([cost(offset) for offset in coarse]))]
    low, high = best - 16.0, best + 16.0
    for _ in range(50):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if cost(first) < cost(second):
            high = second
        else:
            low = first
    jitter = math.sqrt(cost(0.5 * (low + high))) / nominal
    return {"deviation_min_pct": 100 * min(deepest), "deviation_max_pct": 100 * max(deepest),
            "jitter_s": jitter, "periods": periods}


def profile_integral(cycles):
    """Integral of triangle() over reference cycles from 0, in cycles."""
    half = SPREAD_PERIOD / 2
    whole = np.floor(cycles / SPREAD_PERIOD)
    position = cycles - whole * SPREAD_PERIOD
    rising = position ** 2 / (2 * half)
    falling = half / 2 + (position - half) - (position - half) ** 2 / (2 * half)
    return whole * half + np.where(position < half, rising, falling)


def spread(folder):
    summary, table = load_run(folder)
    return spread_figures(table["t_nom"], table["phase"], nominal_ratio(summary) * FREF)


# -----------------------------------------------------------------------------
# Relock
# -----------------------------------------------------------------------------

def relock_time(t, phase, nominal, t_exit, t_gate):
    """End of the first 64-cycle window wholly after the gate opening from which every
    later window stays within 100 ppm, from the exit request."""
    if t_gate < t_exit:
        raise MeasureError("the gate did not open after the exit")
    starts = t[:-AVERAGE]
    ends, deviation = window_deviation(t, phase, nominal)
    usable = starts >= t_gate
    if not np.any(usable):
        raise MeasureError("no 64-cycle window after the gate opening")
    ends, deviation = ends[usable], deviation[usable]
    outside = np.nonzero(np.abs(deviation) * 1e6 > RELOCK_PPM)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(ends) or ends[-1] - ends[first] < 1e-6:
        raise MeasureError("the record ends less than 1 us after the frequency settles")
    return float(ends[first] - t_exit)


def relock(*folders):
    """Worst relock time over the runs (each first-edge case)."""
    if not folders:
        raise MeasureError("no relock run")
    times = []
    for folder in folders:
        summary, table = load_run(folder)
        times.append(relock_time(table["t_nom"], table["phase"], nominal_ratio(summary) * FREF,
                                 summary_value(summary, "t_exit_s"),
                                 summary_value(summary, "t_gate_s")))
    return {"relock_s": max(times), "each_s": times}


# -----------------------------------------------------------------------------
# Temperature ramps
# -----------------------------------------------------------------------------

def fine_step_excursions(table, nominal):
    """Largest output phase movement (s) after each fine change, from the level before it."""
    excursions = []
    for index in np.unique(table["step"]):
        rows = table["step"] == index
        k, phase, fine = table["k"][rows], table["phase"][rows], table["fine"][rows]
        changed = np.nonzero(fine != fine[0])[0]
        if len(changed) == 0 or changed[0] == 0:
            raise MeasureError(f"fine step window {int(index)} holds no change")
        error = (phase - nominal / FREF * k) / nominal
        before = np.mean(error[:changed[0]])
        excursions.append(float(np.max(np.abs(error[changed[0]:] - before))))
    return excursions


def ramp(folder):
    folder = pathlib.Path(folder)
    summary = load_summary(folder / "summary.txt")
    check_locked(summary, folder)
    events = load_events(folder / "events.txt")

    # a ramp that never needs a fine step leaves no window
    table = load_table(folder / "steps.txt", STEP_COLUMNS, allow_empty=True)
    locks = [(time, value) for time, kind, value in events if kind == "locked"]
    if not locks or locks[0][1] != 1.0:
        raise MeasureError("the ramp run never locked")
    losses = sum(1 for _, value in locks[1:] if value == 0.0)
    codes = [value for _, kind, value in events if kind == "fine"]
    if not codes:
        raise MeasureError("no fine code after calibration")
    excursions = fine_step_excursions(table, nominal_ratio(summary) * FREF)
    return {"lock_losses": losses, "fine_low": min(codes), "fine_high": max(codes),
            "fine_steps": len(excursions),
            "excursion_s": max(excursions) if excursions else 0.0}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="loop figures from model runs")
    parser.add_argument("figure", choices=("bandwidth", "spread", "relock", "ramp"))
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args()
    try:
        if args.figure == "bandwidth":
            if len(args.folders) != 2:
                raise MeasureError("bandwidth takes the run without and the run with the step")
            figures = bandwidth(*args.folders)
        elif args.figure == "relock":
            figures = relock(*args.folders)
        else:
            figures = (spread if args.figure == "spread" else ramp)(*args.folders)
    except MeasureError as error:
        print(f"modelmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, list):
            value = " ".join(f"{item:.6g}" for item in value)
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
