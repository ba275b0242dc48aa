#!/usr/bin/env python3
# =============================================================================
# divider_check.py  Counts divided cycles and glitches of the divider bench
# =============================================================================

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import wrdata  # noqa: E402

# ----------------------------------------------------------------------------
# Limits of the checks
# ----------------------------------------------------------------------------
HOLD_MIN = 100e-12          # m and s must change this long after a divided edge
COUNT_TOLERANCE = 0.25      # a cycle is off when it misses n Tin by this much
RUNT_FRACTION = 0.3         # an excursion this deep that turns back is a runt
RUNS = {
    # name: (file, cycles expected, ratios that must be covered, run of ratios)
    "5g": ("divider_5g.dat", 12, {12, 13, 14, 15, 16, 19, 20, 22, 23},
           [15, 16, 12, 23, 19]),
    "9g": ("divider_9g.dat", 6, {12, 16, 20}, [16, 12, 20]),
}
SIGNALS = ["v(clk)", "v(prescaled)", "v(div)", "v(m2)", "v(m1)", "v(m0)",
           "v(s1)", "v(s0)", "v(xselect.move)", "v(xselect.window_n)"]


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def read_columns(path):
    """Columns of an ngspice wrdata file by vector name, as lists."""
    try:
        waves = wrdata.read_wrdata(path)
    except wrdata.WaveformError as error:
        raise CheckError(str(error))
    if next(iter(waves)) != "time":
        raise CheckError("%s has no vector names" % path)
    columns = {name: values.tolist() for name, values in waves.items()}
    if len(columns["time"]) < 100:
        raise CheckError("%s holds only %d rows" % (path, len(columns["time"])))
    missing = [name for name in SIGNALS if name not in columns]
    if missing:
        raise CheckError("%s lacks %s" % (path, ", ".join(missing)))
    return columns


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------
def crossings(time, values, level, rising):
    """Interpolated times at which values cross level in one direction."""
    found = []
    for k in range(len(values) - 1):
        before, after = values[k], values[k + 1]
        if rising and before < level <= after or \
                not rising and before >= level > after:
            fraction = (level - before) / (after - before)
            found.append(time[k] + fraction * (time[k + 1] - time[k]))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at one instant."""
    if when <= time[0]:
        return values[0]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    fraction = (when - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


def input_period(time, clock, level):
    edges = crossings(time, clock, level, True)
    if len(edges) < 3:
        raise CheckError("the input clock has fewer than three rising edges")
    periods = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    return periods[len(periods) // 2]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def ratio_inputs(time, columns, when, level):
    bits = [1 if value_at(time, columns[name], when) > level else 0
            for name in ("v(m2)", "v(m1)", "v(m0)", "v(s1)", "v(s0)")]
    return 4 * bits[0] + 2 * bits[1] + bits[2], 2 * bits[3] + bits[4]


def check_counts(time, columns, period, level, cycles_expected):
    """Every divided cycle against 4M + S, with M and S as they stood just
    before the edge that starts it. Returns errors, stimulus errors and the
    expected ratios in order."""
    # retime has no enable, so its output is unknown until the prescaler runs
    prescaler = crossings(time, columns["v(prescaled)"], level, True)
    settled = prescaler[0] if prescaler else time[-1]
    edges = [edge for edge in crossings(time, columns["v(div)"], level, True)
             if edge > settled]
    errors = 0
    ratios = []
    pairs = []
    for start, end in zip(edges, edges[1:]):
        modulus, swallows = ratio_inputs(time, columns, start - 0.5 * period,
                                         level)
        pairs.append((modulus, swallows))
        expected = 4 * modulus + swallows
        ratios.append(expected)
        measured = (end - start) / period
        if abs(measured - expected) > COUNT_TOLERANCE:
            errors += 1
    cycles = len(ratios)
    errors += max(0, cycles_expected - cycles)

    # The counter is preset until the first prescaler edge and loads nothing
    # there, so the inputs may settle freely before it.
    stimulus_errors = 0
    for name in ("v(m2)", "v(m1)", "v(m0)", "v(s1)", "v(s0)"):
        for rising in (True, False):
            for change in crossings(time, columns[name], level, rising):
                if change < settled:
                    continue
                earlier = [edge for edge in edges if edge <= change]
                if not earlier or change - earlier[-1] < HOLD_MIN:
                    stimulus_errors += 1
    for modulus, swallows in pairs:
        if not 3 <= modulus <= 5 or swallows > 3 or swallows > modulus:
            stimulus_errors += 1
    return errors, stimulus_errors, ratios


def check_glitches(time, out, period, high_level):
    """Pulses on out narrower than one input period, and runts that leave
    a level by RUNT_FRACTION of the supply and turn back without crossing
    half of it. Returns the count and the narrowest pulse in input periods."""
    middle = 0.5 * high_level
    rises = crossings(time, out, middle, True)
    falls = crossings(time, out, middle, False)
    if not rises:
        raise CheckError("the prescaler output never rises")
    events = sorted([(when, True) for when in rises] +
                    [(when, False) for when in falls])
    while events and not events[0][1]:
        events.pop(0)
    glitches = 0
    narrowest = math.inf
    for (start, _), (end, _) in zip(events, events[1:]):
        width = (end - start) / period
        narrowest = min(narrowest, width)
        if width < 1.0:
            glitches += 1

    depth = RUNT_FRACTION * high_level
    state = None
    settled = False
    extreme = 0.0
    for when, value in zip(time, out):
        if when < events[0][0]:
            continue
        high = value > middle
        if high != state:
            state, settled = high, False
        # distance from the rail that the present level sits at
        offset = high_level - value if high else value
        if offset < 0.5 * depth:
            if settled and extreme > depth:
                glitches += 1
            settled, extreme = True, offset
        elif settled:
            extreme = max(extreme, offset)
    return glitches, narrowest


def swallow_margin(time, columns, level):
    """Least time from a rise of the move request to the opening of the
    next overlap window (window_n falling), in seconds."""
    moves = crossings(time, columns["v(xselect.move)"], level, True)
    windows = crossings(time, columns["v(xselect.window_n)"], level, False)
    margins = []
    for move in moves:
        later = [window for window in windows if window > move]
        if later:
            margins.append(later[0] - move)
    if not margins:
        raise CheckError("no swallow request reached phase_select")
    return min(margins)


def stimulus_ratios(time, columns, level):
    """4M + S for every value the ratio inputs take during the run, in order,
    read midway between their changes."""
    changes = sorted(change
                     for name in ("v(m2)", "v(m1)", "v(m0)", "v(s1)", "v(s0)")
                     for rising in (True, False)
                     for change in crossings(time, columns[name], level,
                                             rising))
    groups = []
    for change in changes:
        if not groups or change - groups[-1] > 50e-12:
            groups.append(change)
    bounds = [time[0]] + groups + [time[-1]]
    ratios = []
    for start, end in zip(bounds, bounds[1:]):
        modulus, swallows = ratio_inputs(time, columns, 0.5 * (start + end),
                                         level)
        ratios.append(4 * modulus + swallows)
    return ratios


def contains_run(ratios, run):
    return any(ratios[k:k + len(run)] == run
               for k in range(len(ratios) - len(run) + 1))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = {}
    cycles_checked = 0
    glitches_total = 0
    narrowest_total = math.inf
    for name, (file_name, cycles_expected, required, run) in RUNS.items():
        columns = read_columns(os.path.join(folder, file_name))
        time = columns["time"]
        high_level = max(columns["v(clk)"])
        level = 0.5 * high_level
        period = input_period(time, columns["v(clk)"], level)
        errors, stimulus_errors, ratios = check_counts(
            time, columns, period, level, cycles_expected)
        applied = stimulus_ratios(time, columns, level)
        missing = required - set(applied)
        if missing or not contains_run(applied, run):
            raise CheckError("run %s does not cover ratios %s and the run %s"
                             % (name, sorted(missing), run))
        glitches, narrowest = check_glitches(time, columns["v(prescaled)"],
                                             period, high_level)
        figures["count_errors_%s" % name] = errors
        figures["stimulus_errors_%s" % name] = stimulus_errors
        cycles_checked += len(ratios)
        glitches_total += glitches
        narrowest_total = min(narrowest_total, narrowest)
        if name == "5g":
            figures["swallow_margin_ps"] = swallow_margin(
                time, columns, level) * 1e12
    figures["cycles_checked"] = cycles_checked
    figures["glitches"] = glitches_total
    figures["min_pulse_tin"] = narrowest_total
    for key, value in figures.items():
        if isinstance(value, float):
            print("%s = %.3f" % (key, value))
        else:
            print("%s = %d" % (key, value))


if __name__ == "__main__":
    try:
        main()
    except CheckError as problem:
        print("divider_check: %s" % problem, file=sys.stderr)
        sys.exit(2)
