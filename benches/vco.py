#!/usr/bin/env python3
# =============================================================================
# vco.py  Range, overlap, gain, fine and pushing of the oscillator
# =============================================================================

import argparse
import dataclasses
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

sys.path.insert(0, str(ROOT / "scripts"))
import vcomeas  # noqa: E402
from ringstart import ring_start  # noqa: E402
from spicerun import ERRORS, BenchError, SpiceRun, corner_param  # noqa: E402
from vcomeas import BANDS, COARSE_STEPS, FINE_CODES, FINE_MIDDLE, STAIRS  # noqa: E402
from wrdata import WaveformError, read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Settings and timing
# -----------------------------------------------------------------------------
TARGET          = 4.84e9
WINDOW_EDGE     = 0.20          # window ends sit 0.20 V inside the rails
EDGE            = 20e-12

# Every run takes a maximum step of one fortieth of the fastest period it can
# reach, from 3 to 5 ps (see the deck for both against 3 ps fixed). A 10 ps
# step stopped at tt with a time step too small. At tt, 25 C the coarse 0
# sweep of 54cec44 took 18310 time points at 7.1 ps against 11103 at 5 ps,
# because the error control then cuts the step itself.
STEP            = 3e-12
STEP_LONGEST    = 5e-12
STEPS_PER_CYCLE = 40
TOP_RATIO       = 1.25          # window top over bottom, above any band's tuning
FASTEST_MARGIN  = 1.1           # fine 127 and the top stair against the window top

# The sweeps may take 6 ps. At tt, 25 C this cut the coarse 0 sweep from 9789
# to 8219 time points and moved f_low_ghz from 1.67085 to 1.67079, with the
# overlap and tuning unchanged. The detail runs keep 5 ps, because 6 ps moved
# local_gain_dev_low_pct from 3.71 to 4.18.
SWEEP_LONGEST   = 6e-12

# The sweeps take 30 steps of the fastest period, not 40. Only overlap and
# tuning read the middle coarse steps, and both are ratios of neighbouring
# slots read at the same step. Rerun at 4.31 ps against 3.23 ps (coarse 2 of
# 3ea76cc, tt, 25 C), the 64 slots read 0.105% lower on average and 0.196% at
# most, the least tuning of the step moved from 14.607 to 14.578% and its
# least overlap from 12.687 to 12.659%, for 6389 time points against 8330.
# With an error that grows as the square of the step, halving 4.31 ps would
# move a slot by about 0.34%.
SWEEP_STEPS     = 30

# At ff and -40 C coarse 0 stopped at 6 ps (0.27 ns in, node xbias.enb), also
# with abstol = 1e-10 and with a 1e12 ohm shunt on every node, and at 4.5 ps,
# and ran at 4 ps. Against 3 ps there (3ea76cc) its slots read 0.06% lower on
# average and 0.47% at most, its least tuning 18.67 against 18.76% and its
# least overlap 16.66 against 16.71%, for 9027 time points against 11917.
RETRY_STEP      = 4e-12

STARTUP         = 1.0e-9        # ring start after the DC start of its bias

# The settling, windows, probe and pushing below were shortened together
# with the sweep step above. Against 54cec44 at tt, 25 C (one run each) the
# bench fell from 452.8 s to 332.6 s of CPU and from 56441 to 46949 time
# points. Run again just before the new one on the same loaded machine, the
# old bench took 413.2 s. The figures that each group feeds are compared
# beside it.

# Band settling by bit, at tt passives. A bit that opens its capacitor waits
# for the plate to discharge through its hold resistor, so it takes longer
# than one that closes it. Both scale with res_scale x cap_scale. At 0.75
# (open) and 0.6 (close) of the tables of 54cec44, overlap_min_pct moved from
# 12.535 to 12.500 and tune_min_pct from 14.499 to 14.473 (tt, 25 C).
SETTLE_OPEN     = (0.075e-9, 0.15e-9, 0.3e-9, 0.45e-9, 0.6e-9)
SETTLE_CLOSE    = (0.06e-9, 0.06e-9, 0.06e-9, 0.12e-9, 0.18e-9)

# The 0.3 ns that 54cec44 gave the vtune step between the two passes read
# band 16 at the window top 0.5% low at coarse 3, and ss at 125 C took its
# least tuning from that slot. It now scales with the passives as well.
SETTLE_ENDS     = 0.65e-9
SETTLE_VTUNE    = 0.8e-9
SETTLE_PROBE    = 0.4e-9

# Fine settling by the size of the code change, with 0.6 ns windows. Against
# 1 ns of settling and 0.8 ns windows for every code (54cec44, tt, 25 C),
# fine_least_rise_pct moved from 0.0920 to 0.0945 and fine_span_high_pct
# from 5.853 to 5.855.
SETTLE_FINE     = 1.0e-9
SETTLE_FINE_STEP = 0.7e-9       # change of fewer than FINE_JUMP codes
FINE_JUMP       = 8
FINE_WINDOW     = 0.6e-9
FINE_ORDER      = (65, 127, 63, 32, 31, 16, 15, 8, 7, 4, 3, 2, 1, 0)

# Probe windows of band 0 by coarse step. Each must hold 1.5 periods at the
# window bottom at the slowest corner (ss, 125 C), because nothing is known
# before it. Band 31 runs at least 1.46 times as fast as band 0 at every
# corner of 54cec44 (ff, 125 C, coarse 3), so its window is PROBE_SPAN shorter.
PROBE_WINDOWS   = (1.25e-9, 0.85e-9, 0.55e-9, 0.36e-9)
PROBE_SPAN      = 1.45

# The three ring nodes cross in turn about every sixth of a period, and with
# out and outb the largest gap between crossings of the five nodes came to
# 0.18 periods. A window of 1.25 periods of the estimate therefore holds two
# crossings of one node in one direction at any phase. The estimate came
# within 1.5% of the measured period at every corner of 54cec44, so the
# margin covers that and the probe's own error.
SIGNALS         = ("v(out)", "v(outb)", "v(xvco.ring1)", "v(xvco.ring2)", "v(xvco.ring3)")
SWEEP_PERIODS   = 1.25
SWEEP_MARGIN    = 1.04
HOLD_PERIODS    = 2.5
HOLD_WINDOW     = 0.8e-9

# Windows at the top of the tuning window are sized from the bottom period
# shortened by the least tuning that band_tuning accepts. A setting that does
# not tune at all still holds 1.2 periods.
TOP_SPEEDUP     = 1.085

# Supply pushing runs at the calibration setting, fine 64, vtune held at the
# nominal vdd/2, each from its own DC start at its supply. Six periods after
# 0.4 ns of settling, against ten after 1 ns (54cec44, tt, 25 C), moved
# pushing_pct_per_v from 56.587 to 56.660.
PUSH_SUPPLIES   = (0.99, 1.01)
PUSH_SETTLE     = 0.4e-9
PUSH_PERIODS    = 6

MARKER          = "@@vco-bench-done@@"


@dataclasses.dataclass
class Slot:
    label: str
    coarse: int
    band: int
    fine: int
    vtune: float
    settle: float
    window: float
    start: float = 0.0

    @property
    def read_from(self):
        return self.start + self.settle

    @property
    def end(self):
        return self.start + self.settle + self.window


def gray(index):
    return index ^ (index >> 1)


# -----------------------------------------------------------------------------
# Source waveforms
# -----------------------------------------------------------------------------

def place(slots):
    """Slot start times one after another; returns the stop time."""
    time = 0.0
    for slot in slots:
        slot.start = time
        time = slot.end
    return time


def bit_levels(slots, field, bit, vdd):
    return [vdd if getattr(slot, field) >> bit & 1 else 0.0 for slot in slots]


def pwl(slots, levels):
    """PWL points that hold each slot's level and change with EDGE at its start."""
    points = [(0.0, levels[0])]
    for slot, before, after in zip(slots[1:], levels, levels[1:]):
        if after != before:
            points += [(slot.start, before), (slot.start + EDGE, after)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def deck_fields(slots, vdd):
    fields = {"VTUNE": pwl(slots, [slot.vtune for slot in slots])}
    for bit in range(2):
        fields[f"COARSE{bit}"] = pwl(slots, bit_levels(slots, "coarse", bit, vdd))
    for bit in range(5):
        fields[f"BAND{bit}"] = pwl(slots, bit_levels(slots, "band", bit, vdd))
    for bit in range(7):
        fields[f"FINE{bit}"] = pwl(slots, bit_levels(slots, "fine", bit, vdd))
    return fields


# -----------------------------------------------------------------------------
# One ngspice session
# -----------------------------------------------------------------------------

class Session(SpiceRun):
    """ngspice in pipe mode, one process for every sweep of a run."""

    def __init__(self, folder, header, netlist, step, fixed_step=False):
        super().__init__(folder, header, netlist)
        self.step = step
        self.fixed_step = fixed_step
        self.settle_scale = (corner_param(self.header, "res_scale")
                             * corner_param(self.header, "cap_scale"))
        self.log = []
        self.process = None
        self.starts = {}
        self.repeated = []
        self.decks = []
        self.last_step = None

    def open(self):
        environment = {key: value for key, value in os.environ.items()
                       if key != "SPICE_USERINIT_DIR"}
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set wr_singlescale\nset wr_vecnames")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == MARKER:
                break
            lines.append(line)
        else:
            self.log += lines
            raise BenchError(f"ngspice ended during: {text.splitlines()[0]}")
        self.log += lines
        found = [line.strip() for line in lines if ERRORS.search(line)]
        if found:
            raise BenchError(f"{text.splitlines()[0]}: {found[0]}")
        return "".join(lines)

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.close()
        except OSError:
            pass
        self.log.append(self.process.stdout.read())
        code = self.process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += ((after.ru_utime - self.before.ru_utime)
                     + (after.ru_stime - self.before.ru_stime))
        (self.folder / "session.log").write_text("".join(self.log))
        self.process = None
        if code != 0:
            raise BenchError(f"ngspice exit code {code} (see {self.folder / 'session.log'})")

    def start(self, supply):
        """.ic lines for the bias cell and the gate filter at this supply, run once each."""
        key = f"{supply:.6g}"
        if key not in self.starts:
            cpu = self.cpu
            self.starts[key] = "\n".join(ring_start(self, supply, name=f"ring_start_{key}"))

            # close() counts this child with the session's own, so take it back out here
            if self.process is not None:
                self.cpu = cpu
        return self.starts[key]

    def sweep(self, name, slots, supply=None, step=None):
        """Simulate one slot sequence and return the crossings of out and outb."""
        supply = self.vdd if supply is None else supply
        step = self.step if step is None or self.fixed_step else step
        stop = place(slots)
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.fill(BENCHES / "vco_sweep.sp", SUPPLY=f"{supply:.9g}",
                                  START=self.start(supply), **deck_fields(slots, supply)))
        wave = self.folder / f"{name}.txt"
        wave.unlink(missing_ok=True)
        self.command(f"source {deck.name}")
        stop = float(f"{stop:.9g}")

        # A longer step can stop with a time step too small (ff, -40 C at 5 ps),
        # so such a run is repeated at RETRY_STEP and then at STEP, which ran at
        # every corner.
        tries = [step] + [retry for retry in (RETRY_STEP, self.step) if retry < step]
        for index, attempt in enumerate(tries):
            if index:
                self.command(f"destroy all\nsource {deck.name}")
            try:
                self.command(f"tran {STEP:.4g} {stop:.9g} 0 {attempt:.4g} uic")
                self.last_step = attempt
                break
            except BenchError as error:
                if attempt == tries[-1] or "timestep too small" not in str(error).lower():
                    raise
                self.repeated.append(f"{name} at {tries[index + 1] * 1e12:g} ps")
        self.decks.append((name, stop, *run_counts(self.command("rusage traniter tranpoints trantime"))))
        self.command(f"wrdata {wave.name} {' '.join(SIGNALS)}\ndestroy all")

        waves = read_wrdata(wave)
        time = waves["time"]
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name} stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f}")
        return vcomeas.edge_sets(time, [waves[signal] for signal in SIGNALS], supply / 2)


COUNTS = {"Transient timepoints": "points", "Transient iterations": "iterations",
          "Transient analysis time": "seconds"}


def run_counts(text):
    """Time points, Newton iterations and CPU seconds of the last transient."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in COUNTS:
            found[COUNTS[name.strip()]] = float(value)
    if len(found) != len(COUNTS):
        raise BenchError(f"rusage gave {sorted(found)} of {sorted(COUNTS.values())}")
    return int(found["points"]), int(found["iterations"]), found["seconds"]


def measure(edges, slots):
    return {slot.label: vcomeas.window_frequency(edges, slot.read_from, slot.end)
            for slot in slots if slot.label}


# -----------------------------------------------------------------------------
# Sweeps
# -----------------------------------------------------------------------------

def levels(vdd):
    return {"bottom": WINDOW_EDGE, "top": vdd - WINDOW_EDGE}


def probe_slots(vdd):
    """Band 0 and band 31 of every coarse step at the window bottom, to size the sweep."""
    bottom = levels(vdd)["bottom"]
    slots = [Slot("", 0, 0, FINE_MIDDLE, bottom, STARTUP, 0.0)]
    for coarse in range(COARSE_STEPS):
        bands = (0, BANDS - 1) if coarse % 2 == 0 else (BANDS - 1, 0)
        for band in bands:
            window = PROBE_WINDOWS[coarse] / (PROBE_SPAN if band else 1.0)
            slots.append(Slot(f"{coarse} {band}", coarse, band, FINE_MIDDLE, bottom,
                              SETTLE_PROBE, window))
    slots[1].settle = 0.0
    return slots


def band_settle(previous, band, scale):
    """Settling after a Gray step, set by the bit that changes and its direction."""
    bit = (band ^ previous).bit_length() - 1
    table = SETTLE_OPEN if band >> bit & 1 else SETTLE_CLOSE
    return table[bit] * scale


def run_step(fastest, longest=STEP_LONGEST, steps=STEPS_PER_CYCLE):
    """Maximum step of a run whose highest frequency is fastest."""
    return min(longest, max(STEP, 1 / (fastest * steps)))


def sweep_step(probe, coarse):
    return run_step(probe[f"{coarse} {BANDS - 1}"] * TOP_RATIO, SWEEP_LONGEST, SWEEP_STEPS)


def sweep_slots(vdd, probe, coarse, scale):
    """Every band of one coarse step at the window bottom, then at its top, in Gray order.

    A slot's window scales with the period at the window bottom, taken
    linear in band between the probe's band 0 and band 31 because a binary
    bank steps its capacitance evenly.
    """
    level = levels(vdd)
    last = BANDS - 1
    first, final = 1 / probe[f"{coarse} 0"], 1 / probe[f"{coarse} {last}"]
    slots = [Slot("", coarse, 0, FINE_MIDDLE, level["bottom"], STARTUP, 0.0)]
    previous = 0
    for name, sequence in (("bottom", range(BANDS)), ("top", range(last, -1, -1))):
        for index in sequence:
            band = gray(index)
            if band == previous:
                settle = SETTLE_ENDS * scale
            else:
                settle = band_settle(previous, band, scale)
            period = first + (final - first) * band / last
            if name == "top":
                period /= TOP_SPEEDUP
            slots.append(Slot(f"{coarse} {band} {name}", coarse, band, FINE_MIDDLE,
                              level[name], settle, SWEEP_PERIODS * SWEEP_MARGIN * period))
            previous = band
    slots[1].settle = 0.0
    return slots


def hold_window(frequency):
    return max(HOLD_WINDOW, HOLD_PERIODS / frequency)


def detail_slots(vdd, name, coarse, band, sweep, fine=False):
    """Gain stairs at one setting, ending at vdd/2 and the fine codes when asked."""
    window = hold_window(sweep[f"{coarse} {band} bottom"])
    offsets = [offset for offset in STAIRS if offset] + [0.0] if fine else list(STAIRS)
    slots = [Slot("", coarse, band, FINE_MIDDLE, vdd / 2 + offsets[0], STARTUP, 0.0)]
    for offset in offsets:
        slots.append(Slot(f"{name} {offset * 1e3:+.0f}", coarse, band, FINE_MIDDLE,
                          vdd / 2 + offset, SETTLE_VTUNE, window))
    if fine:
        window = max(FINE_WINDOW, HOLD_PERIODS / sweep[f"{coarse} {band} bottom"])
        previous = FINE_MIDDLE
        for code in FINE_ORDER:
            settle = SETTLE_FINE if abs(code - previous) >= FINE_JUMP else SETTLE_FINE_STEP
            slots.append(Slot(f"fine {code}", coarse, band, code, vdd / 2, settle, window))
            previous = code
    slots[1].settle = 0.0
    return slots


def push_slots(vdd, coarse, band, frequency):
    window = PUSH_PERIODS / frequency
    return [Slot("", coarse, band, FINE_MIDDLE, vdd / 2, STARTUP, 0.0),
            Slot("push", coarse, band, FINE_MIDDLE, vdd / 2, PUSH_SETTLE, window)]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def stair_gain(frequencies, prefix):
    offsets = list(STAIRS)
    values = [frequencies[f"{prefix} {offset * 1e3:+.0f}"] for offset in offsets]
    return vcomeas.gain_figures(offsets, values)


def report(figures, lines):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in lines:
        print(line)


def run_bench(session, target):
    vdd = session.vdd
    last = BANDS - 1
    top_coarse = COARSE_STEPS - 1
    figures = {}
    lines = []

    # bank ends, to size the sweep windows
    probe_set = probe_slots(vdd)
    probe = measure(session.sweep("vco_probe", probe_set), probe_set)

    # every setting at both ends of the window, one run for each coarse step
    sweep = {}
    for coarse in range(COARSE_STEPS):
        sweep_set = sweep_slots(vdd, probe, coarse, session.settle_scale)
        edges = session.sweep(f"vco_sweep_{coarse}", sweep_set, step=sweep_step(probe, coarse))
        sweep.update(measure(edges, sweep_set))
    bottom = np.array([[sweep[f"{c} {b} bottom"] for b in range(BANDS)]
                       for c in range(COARSE_STEPS)])
    top = np.array([[sweep[f"{c} {b} top"] for b in range(BANDS)]
                    for c in range(COARSE_STEPS)])
    overlap, overlap_pair = vcomeas.worst(vcomeas.overlaps(bottom, top))
    tuning, tuning_setting = vcomeas.worst(vcomeas.tunings(bottom, top))
    np.savetxt(session.folder / "vco_bank.txt",
               np.column_stack([np.repeat(np.arange(COARSE_STEPS), BANDS),
                                np.tile(np.arange(BANDS), COARSE_STEPS),
                                bottom.ravel() / 1e9, top.ravel() / 1e9]),
               fmt=["%d", "%d", "%.6f", "%.6f"], header="coarse band f_bottom_ghz f_top_ghz")

    # gain stairs at both ends of the range and at the calibration setting,
    # then the fine codes there
    coarse, band = vcomeas.calibration_setting(bottom, top, target)
    settings = [("low", 0, 0), ("high", top_coarse, last), ("centre", coarse, band)]
    detail = {}
    for name, coarse_step, band_step in settings:
        detail_set = detail_slots(vdd, name, coarse_step, band_step, sweep, name == "centre")
        fastest = sweep[f"{coarse_step} {band_step} top"] * FASTEST_MARGIN
        edges = session.sweep(f"vco_detail_{name}", detail_set, step=run_step(fastest))
        detail.update(measure(edges, detail_set))
    gains = {name: stair_gain(detail, name) for name, _, _ in settings}
    fine_map = {code: detail[f"fine {code}"] for code in FINE_ORDER}
    fine_map[FINE_MIDDLE] = detail["centre +0"]
    fine = vcomeas.fine_figures(fine_map)

    figures["f_low_ghz"] = bottom[0, 0] / 1e9
    figures["f_high_ghz"] = top[top_coarse, last] / 1e9
    figures["overlap_min_pct"] = overlap
    figures["tune_min_pct"] = tuning
    figures["mid_low_ghz"] = gains["low"]["centre_hz"] / 1e9
    figures["mid_high_ghz"] = gains["high"]["centre_hz"] / 1e9
    lines.append(f"least overlap: {overlap_pair}")
    lines.append(f"least tuning: {tuning_setting}")

    worst_name = max(gains, key=lambda name: gains[name]["worst_dev_pct"])
    figures["local_gain_dev_pct"] = gains[worst_name]["worst_dev_pct"]
    for name, _, _ in settings:
        figures[f"local_gain_dev_{name}_pct"] = gains[name]["worst_dev_pct"]
    figures["kvco_coarse"] = coarse
    figures["kvco_band"] = band
    figures["f_centre_ghz"] = gains["centre"]["centre_hz"] / 1e9
    figures["kvco_ghz_per_v"] = gains["centre"]["gain_hz_per_v"] / 1e9
    figures["kvco_frac_pct_per_v"] = gains["centre"]["fraction_pct_per_v"]
    figures["kvco_low_ghz_per_v"] = gains["low"]["gain_hz_per_v"] / 1e9
    figures["kvco_high_ghz_per_v"] = gains["high"]["gain_hz_per_v"] / 1e9
    segment = gains[worst_name]["worst_segment"]
    described = {name: f"coarse {c} band {b}" for name, c, b in settings}
    lines.append(f"local gain: centre {described['centre']}, low {described['low']}, "
                 f"high {described['high']}; worst at {worst_name}, "
                 f"{segment[0] * 1e3:+.0f} to {segment[1] * 1e3:+.0f} mV")

    for name in ("fine_step_pct", "fine_step_centre_pct", "fine_span_low_pct",
                 "fine_span_high_pct", "fine_monotonic", "fine_least_rise_pct"):
        figures[name] = fine[name]
    lines.append(f"least fine rise: codes {fine['fine_least_rise']}")

    # Supply pushing at the calibration setting. Both supplies must run at one
    # step, because the figure is the small difference of their frequencies.
    # At ff and -40 C only vdd +1% was repeated at a shorter step, and the
    # figure read 19.50%/V with the pair at 4.66 and 3 ps and 13.04%/V at
    # 4.66 and 4 ps (3ea76cc and 772e697), so the other supply follows it.
    # With both at 4 ps it read 7.83%/V (dc9bfb8), and 7.93%/V with both rerun
    # at 3 ps. At tt, 25 C and ss, 125 C, where both run at one step, 3 ps
    # moved it from 56.58 to 56.88 and from 104.03 to 104.26%/V.
    step = run_step(detail["centre +0"] * FASTEST_MARGIN)
    pushed, steps = {}, {}
    while True:
        for scale in PUSH_SUPPLIES:
            if scale in steps and steps[scale] <= step:
                continue
            push_set = push_slots(vdd, coarse, band, detail["centre +0"])
            edges = session.sweep(f"vco_push_{scale:g}", push_set, supply=scale * vdd, step=step)
            pushed[scale] = measure(edges, push_set)["push"]
            steps[scale] = session.last_step
        if len(set(steps.values())) == 1:
            break
        step = min(steps.values())
        lines.append(f"pushing pair rerun at {step * 1e12:g} ps")
    pushed = [pushed[scale] for scale in PUSH_SUPPLIES]
    low, high = (scale * vdd for scale in PUSH_SUPPLIES)
    figures["pushing_pct_per_v"] = vcomeas.pushing(pushed[0], pushed[1], low, high)
    figures["pushing_abs_pct_per_v"] = abs(figures["pushing_pct_per_v"])
    figures["pushing_f_low_ghz"] = pushed[0] / 1e9
    figures["pushing_f_high_ghz"] = pushed[1] / 1e9
    return figures, lines


def main():
    parser = argparse.ArgumentParser(description="Oscillator range, overlap, gain and fine bench.")
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="maximum step in ps")
    parser.add_argument("--fixed-step", action="store_true",
                        help="run the sweeps at --step too, for a convergence check")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR or --header --netlist --dir")

    session = Session(pathlib.Path(args.dir), args.header, args.netlist, args.step * 1e-12,
                      args.fixed_step)
    status = 0
    try:
        session.open()
        figures, lines = run_bench(session, TARGET)
    except (BenchError, vcomeas.MeasureError, WaveformError, KeyError, OSError) as error:
        print(f"vco: {error}", file=sys.stderr)
        status = 1
    finally:
        try:
            session.close()
        except BenchError as error:
            print(f"vco: {error}", file=sys.stderr)
            status = 1
    if status == 0:
        if session.repeated:
            lines.append(f"repeated: {', '.join(session.repeated)}")
        report(figures, lines)
    for name, stop, points, iterations, seconds in session.decks:
        print(f"deck {name}: {stop * 1e9:.2f} ns, {points} time points, "
              f"{iterations} iterations, {seconds:.1f} s")
    print(f"time_points = {sum(deck[2] for deck in session.decks)}")
    print(f"newton_iterations = {sum(deck[3] for deck in session.decks)}")
    print(f"cpu_s = {session.cpu:.1f}")
    print(f"step_ps = {args.step:g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
