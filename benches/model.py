#!/usr/bin/env python3
# =============================================================================
# model.py  Block measurements, model fit and model runs
# =============================================================================

import argparse
import json
import os
import pathlib
import re
import shlex
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402
import modelfit  # noqa: E402
import modelmeas  # noqa: E402
from loopmeas import rising_edges  # noqa: E402
from ringstart import ring_start  # noqa: E402
from spicerun import BenchError, SpiceRun, corner_param  # noqa: E402
from wrdata import WaveformError, read_wrdata  # noqa: E402

TEMPERATURES = (-40, 25, 125)
PARTS        = ("dc", "temperature", "pfd", "divider", "tune", "monitor")

EDGE         = 20e-12
# The tuning decks run at 3 ps. Against 2 ps at tt the ring frequencies read
# 0.03% lower, the gains 0.1% lower and the fine figures within 0.005 points;
# bw_min_mhz read 5.152 against 5.179 MHz, peaking 1.136 against 1.135 dB and
# relock 0.904 against 0.900 us, for 547 s of CPU against 596 s. At 5 ps the
# 25 C tables read up to 0.47% lower (coarse 11) for 10341 time points
# against 17155 (b0258f4), so the step stays at 3 ps.
TUNE_STEP    = 3e-12
# The two slower coarse steps and the bank codes (up to 6.0 GHz at ff, -40 C)
# run as a deck of their own at 4 ps. At ff and -40 C that deck stopped with a
# time step too small at 5 ps (node wake, 3.75 ns), also with 1 fF on wake.
# Against the single deck at 3 ps there (3ea76cc) the coarse 0 and 1 tables
# moved by 0.10% at most, the bank codes by 0.17% and the fine codes by 0.09%,
# so halving 4 ps would move them by about 0.3%. At tt bw_min_mhz read 5.180
# against 5.170 MHz and relock_us 0.908 against 0.900 us (772e697).
TUNE_STEP_SLOW = 4e-12
TUNE_DECKS   = (("slow", (0, 1), True, TUNE_STEP_SLOW), ("fast", (2, 3), False, TUNE_STEP))

# -----------------------------------------------------------------------------
# Pump, detector, divider and monitor
# -----------------------------------------------------------------------------
# Codes below 16 end calibration with a fail, so they are not simulated: at
# -40 C their operating points fail where the DAC carries almost no current.
PUMP_CODES      = tuple(range(16, 64))

PFD_STEP        = 1e-12         # the pfd bench's converged step
BIAS_STEP       = 20e-12        # the bias bench's converged start-up step
# The divider runs at 3 ps, as the loop bench does. Against the 2 ps of the
# divider bench (3ea76cc, tt) divider_delay_ps read 113.18 against 112.94,
# wake_delay_ps 136.18 against 135.93 and buffer_delay_ps 29.30 against 29.15,
# for 3892 time points and 13504 iterations against 5495 and 17876.
DIVIDER_STEP    = 3e-12
DIVIDER_FAST    = 5.0e9
DIVIDER_SLOW    = 4.0e9
DIVIDER_RATIO   = 12            # m = 3, s = 0
DIVIDER_SETTLE  = 20e-12
# en_div is released 2 output periods after the uic start. The first divided
# edge came 4 periods after the release at tt, and a run ends 6 periods and
# 0.5 ns after the release plus one ratio, which leaves room for 1.5 times
# that wake. Against a release after 3 periods and an end 8 periods on, the
# three delays at tt moved by 0.0002 ps at most, for 10.0 ns of simulated
# time against 11.35 ns (b0258f4).
DIVIDER_RELEASE = 2
DIVIDER_WAKE    = 6
DIVIDER_TAIL    = 0.5e-9

MONITOR_STEP      = 2e-12       # 5 ps failed within a millivolt of a threshold
MONITOR_SPAN      = 0.032
MONITOR_DECISIONS = 7           # 0.5 mV from a 64 mV bracket

# -----------------------------------------------------------------------------
# Tuning schedule
# -----------------------------------------------------------------------------
WINDOW_MARGIN = 0.18            # grid reaches this far from either rail
PITCH         = 0.02
SWEEP_BAND    = 16
BANK_CODES    = (31, 30, 29, 27, 23, 15, 0)
FINE_CODES    = (0, 32, 64, 96, 127)
# Shunts tried in turn when an operating point of the fine deck fails. 10 Gohm
# draws under 40 pA, far under the fine unit of about 150 nA.
FINE_SHUNTS   = (None, 1e10, 1e9)
BANK_COARSE   = 1
WAKE_MIDDLE   = 310e-12         # the ring's en crosses vdd/2
START         = 1.0e-9
RAMPS         = (4.5e-9, 2.5e-9, 2.5e-9, 2.5e-9)   # by coarse, slowest ring longest
TURN          = 0.1e-9
COARSE_SETTLE = 1.3e-9
RAMP_LEAD     = 0.6e-9
HOLD_SETTLE   = 0.45e-9
# A hold window takes three periods at 1.54 GHz (coarse 01, band 0, ss, -40 C)
# and is shortened for faster band codes by their period ratio to band 0. The
# ratio uses a bit weight of 0.015 of the fixed load, under the 0.0164 to
# 0.0242 fitted at every corner of 54cec44, so no window comes out short.
# Against 2.4 ns for every code the band frequencies at tt and 25 C moved by
# 0.014% at most, and the deck runs 47.7 instead of 51.1 ns, 16045 time
# points against 17155 (b0258f4).
HOLD_WINDOW   = 1.95e-9
BANK_LSB      = 0.015

# -----------------------------------------------------------------------------
# Model scenarios
# -----------------------------------------------------------------------------
RATIOS            = (13.53, 16.8, 20.0)
STEP_PS           = 20          # reference step of the bandwidth pair
RAMP_RATIO        = 20.0
RAMP_RUNS         = ((-40, (125,)), (25, (-40, 125)), (125, (-40,)))
# Calibration at one end of the temperature range and a ramp to the other, after
# which track centres fine and the step pair is taken with band and trim held.
DRIFT_RUNS        = ((-40, 125), (125, -40))
DRIFT_RAMP_MS     = 0.5
TRIM_TARGET_RESET = 36811       # reset value of the TRIM_TARGET register


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

class Run(SpiceRun):
    """Runs of the model decks, with the time points, iterations and CPU of each."""

    decks = []
    repeated = []

    def ngspice(self, template, name, **fields):
        before = self.cpu
        log = super().ngspice(BENCHES / template, name, **fields)
        counts = {"Transient timepoints": 0, "Transient iterations": 0}
        for line in log.splitlines():
            key, _, value = line.partition("=")
            if key.strip() in counts:
                counts[key.strip()] += int(float(value))
        Run.decks.append((name, counts["Transient timepoints"], counts["Transient iterations"],
                          self.cpu - before))
        return log


def at_temperature(run, temp):
    """A run in the same folder whose header sets temp after the corner's own."""
    header = run.folder / f"corner_{temp_label(temp)}.inc"
    header.write_text(f".include {run.header}\n.temp {temp}\n")
    other = Run(run.folder, run.header, run.netlist)
    other.header = header
    return other


def start_conditions(run, temp=None, ring=True):
    """.ic lines that start the bias cell, and with ring the ring's gate filter, at DC.

    The lines come from an operating point at temp (the corner's own by
    default), because a filter started off its DC value needs microseconds.
    Without ring the filter node is left out, for a deck without the vco."""
    start = run
    label = "corner" if temp is None else temp_label(temp)
    if temp is not None:
        start = at_temperature(run, temp)
    lines = ring_start(start, vdd=run.vdd, name=f"ring_start_{label}")
    if start is not run:
        run.cpu += start.cpu
    if ring:
        return "\n".join(lines)
    items = [item for line in lines for item in line.split()[1:]
             if not item.lower().startswith("v(xvco.")]
    return "\n".join(".ic " + " ".join(items[index:index + 4])
                     for index in range(0, len(items), 4))


def code_bits(prefix, value, bits):
    return {f"{prefix}{k}": value >> k & 1 for k in range(bits)}


class Schedule:
    """Piecewise control waveforms for one tuning deck, with the measuring windows."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.time = 0.0
        self.points = {key: [] for key in self.levels(0, 0, 0, 0.0)}
        self.ramps = []
        self.holds = []
        self.state = None

    @staticmethod
    def levels(coarse, band, fine, vtune):
        levels = (code_bits("coarse", coarse, 2) | code_bits("band", band, 5)
                  | code_bits("fine", fine, 7))
        levels["vtune"] = vtune
        return levels

    def settings(self, coarse, band, fine, vtune):
        levels = self.levels(coarse, band, fine, vtune)
        if self.state is None:
            for key, value in levels.items():
                self.points[key].append((0.0, value))
        else:
            for key, value in levels.items():
                if value != self.state[key]:
                    self.points[key].append((self.time, self.state[key]))
                    self.points[key].append((self.time + EDGE, value))
        self.state = levels

    def wait(self, length):
        self.time += length

    def ramp(self, target, length, coarse):
        start = self.state["vtune"]
        self.points["vtune"].append((self.time, start))
        self.ramps.append({"coarse": coarse, "start": self.time, "stop": self.time + length})
        self.time += length
        self.points["vtune"].append((self.time, target))
        self.state["vtune"] = target

    def hold(self, band):
        length = HOLD_SETTLE + hold_window(band)
        self.holds.append({"band": band, "start": self.time + HOLD_SETTLE,
                           "stop": self.time + length})
        self.time += length

    def vtune_at(self, time):
        table = np.array(self.points["vtune"])
        return np.interp(time, table[:, 0], table[:, 1])

    def sources(self):
        lines = []
        for key, points in self.points.items():
            scale = 1.0 if key == "vtune" else self.vdd
            pairs = " ".join(f"{t:.6g} {v * scale:.6g}" for t, v in points)
            lines.append(f"V{key:<8} {key}_src 0 pwl({pairs})")
            lines.append(f"R{key:<8} {key}_src {key} 1k")
        return "\n".join(lines)


def hold_window(band):
    # a band bit at 0 connects its capacitor
    return HOLD_WINDOW * (1 + BANK_LSB * (31 - band)) / (1 + BANK_LSB * 31)


def tuning_schedule(vdd, coarse_steps=range(len(RAMPS)), bank=True):
    grid = modelfit.tuning_grid(vdd, WINDOW_MARGIN, PITCH)
    low, high = grid[0] - 2 * PITCH, grid[-1] + 2 * PITCH
    plan = Schedule(vdd)

    # up and down ramp for each coarse setting
    plan.settings(coarse_steps[0], SWEEP_BAND, 64, low)
    plan.wait(START)
    for coarse in coarse_steps:
        length = RAMPS[coarse]
        plan.settings(coarse, SWEEP_BAND, 64, low)
        plan.wait(COARSE_SETTLE)
        plan.ramp(high, length, coarse)
        plan.wait(TURN)
        plan.ramp(low, length, coarse)
    if not bank:
        return plan, grid

    # bank codes at vdd/2
    plan.settings(BANK_COARSE, SWEEP_BAND, 64, vdd / 2)
    plan.wait(COARSE_SETTLE)
    for band in (SWEEP_BAND,) + BANK_CODES:
        plan.settings(BANK_COARSE, band, 64, vdd / 2)
        plan.hold(band)
    return plan, grid


# =============================================================================
# Measurements
# =============================================================================

# -----------------------------------------------------------------------------
# Ring tuning
# -----------------------------------------------------------------------------

def tuning_edges(run, name, temp, plan, step, start):
    """Rising edges of out after the wake in one tuning deck."""
    wave = run.folder / f"{name}.txt"
    wave.unlink(missing_ok=True)
    fields = {"TEMP": temp, "CONTROLS": plan.sources(), "STOP": f"{plan.time:.6g}",
              "WAVE": wave.name, "START": start}

    # A longer step can stop with a time step too small, so such a deck is
    # repeated at TUNE_STEP, which ran at every corner and temperature.
    try:
        run.ngspice("model_tune.sp", name, STEP=f"{step:.4g}", **fields)
    except BenchError as error:
        if step <= TUNE_STEP or "timestep too small" not in str(error).lower():
            raise
        Run.repeated.append(name)
        run.ngspice("model_tune.sp", name, STEP=f"{TUNE_STEP:.4g}", **fields)
    try:
        waves = read_wrdata(wave)
    except WaveformError as error:
        raise BenchError(f"{name}: {error}")
    time = waves["time"]
    edges = rising_edges(time, waves["v(out)"], run.vdd / 2)
    if time[-1] < plan.time * 0.999:
        raise BenchError(f"{name} stopped at {time[-1] * 1e9:.3f} ns")

    # With doubled wire loads the start-up glitch on out crosses vdd/2 before
    # the enable, which would put the ring's start before its wake.
    edges = edges[edges > WAKE_MIDDLE]
    if len(edges) < 2:
        raise BenchError(f"{name}: the ring did not start")
    return edges


def ramp_figures(name, plan, grid, edges, coarse):
    pieces = [ramp for ramp in plan.ramps if ramp["coarse"] == coarse]
    start, stop = pieces[0]["start"] - RAMP_LEAD, pieces[-1]["stop"]
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 12:
        raise BenchError(f"{name}: coarse {coarse} gave {len(inside)} edges over its ramps")

    # Two periods a sample, because the first div2 loads out and outb in
    # turn and so alternates the ring's period.
    middle = (inside[2:] + inside[:-2]) / 2
    frequency = 2 / (inside[2:] - inside[:-2])
    table = modelfit.ramp_table(middle, frequency, plan.vtune_at, grid)
    return {"f": table["f"].tolist(), "lag": table["lag"], "residual": table["residual"]}


def measure_tuning(run, temp):
    start = start_conditions(run, temp)
    grid = modelfit.tuning_grid(run.vdd, WINDOW_MARGIN, PITCH)
    result = {"grid": grid.tolist(), "coarse": {}, "band": [], "band_ref": SWEEP_BAND}
    for label, coarse_steps, bank, step in TUNE_DECKS:
        name = f"model_tune_{temp}_{label}"
        plan, _ = tuning_schedule(run.vdd, coarse_steps, bank)
        edges = tuning_edges(run, name, temp, plan, step, start)
        if 0 in coarse_steps:
            result["start"] = float(edges[0] - WAKE_MIDDLE)
        for coarse in coarse_steps:
            result["coarse"][str(coarse)] = ramp_figures(name, plan, grid, edges, coarse)
        for hold in plan.holds:
            result["band"].append([hold["band"], modelfit.mean_frequency(edges, hold["start"],
                                                                          hold["stop"])])

    # fine codes through the ring bias, at the bank's coarse setting
    bias = measure_fine_bias(run, temp, grid)
    result["fine"] = modelfit.fine_from_bias(bias["grid"], result["coarse"][str(BANK_COARSE)]["f"],
                                             bias["codes"])
    result["nbias"] = bias
    return result


def measure_fine_bias(run, temp, grid):
    name = f"model_fine_{temp}"
    table = run.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    codes = code_bits("coarse", BANK_COARSE, 2) | code_bits("band", SWEEP_BAND, 5)
    sources = "\n".join(f"V{key:<8} {key} 0 {value * run.vdd:.6g}" for key, value in codes.items())
    failures = []
    for shunt in FINE_SHUNTS:
        option = f".options rshunt={shunt:.0e}" if shunt else ""
        try:
            log = run.ngspice("model_fine.sp", name, TEMP=temp, CODES=sources, TABLE=table.name,
                              GRID_START=f"{grid[0]:.6g}", GRID_STOP=f"{grid[-1] + PITCH / 4:.6g}",
                              GRID_STEP=f"{PITCH:.6g}", FINE_CODES=" ".join(map(str, FINE_CODES)),
                              SHUNT=option)
            break
        except BenchError as error:
            failures.append(f"shunt {shunt:.0e} ohm: {error}" if shunt else f"no shunt: {error}")
    else:
        raise BenchError(f"{name}: no operating point; " + "; ".join(failures))
    waves = waveform(run, table.name, name)
    sweep = waves.get("v-sweep", waves.get("v(v-sweep)"))
    if sweep is None or len(sweep) != len(grid) or not np.allclose(sweep, grid, atol=1e-6):
        raise BenchError(f"{name}: the vtune sweep does not match the tuning grid")
    fine = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "fine":
            fine[int(words[1])] = float(words[2])
    if sorted(fine) != sorted(FINE_CODES):
        raise BenchError(f"{name}: nbias for fine codes {sorted(fine)}")
    return {"grid": waves["v(xvco.nbias)"].tolist(),
            "codes": [[code, fine[code]] for code in FINE_CODES]}


# -----------------------------------------------------------------------------
# Pump, presets and bias
# -----------------------------------------------------------------------------

def log_figures(log, names, name):
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise BenchError(f"{name}: unreadable line '{line.strip()}'")
    missing = sorted(set(names) - set(figures))
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in the log")
    return figures


def pump_deck(run, name, part, shunts=("1e12", "1e13", "1e11")):
    # With the trim slices changed, the start-up point at ff, -40 C failed at 1e12
    # and 3e12 ohm and solved at 1e11 and 1e13 ohm, with the same currents to
    # four digits, so the other two are tried in turn.
    failures = []
    for shunt in shunts:
        try:
            return run.ngspice("model_dc.sp", name, STEP=f"{BIAS_STEP:.4g}", PART=part,
                               SHUNT=shunt, CODES=" ".join(str(code) for code in PUMP_CODES))
        except BenchError as error:
            failures.append(f"shunt {shunt} ohm: {error}")
    raise BenchError(f"{name}: no operating point; " + "; ".join(failures))


def pump_codes(log, name):
    table = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "icp":
            try:
                table[int(words[1])] = (float(words[2]), float(words[3]))
            except ValueError:
                raise BenchError(f"{name}: pump current at code {words[1]} not solved")
    if sorted(table) != list(PUMP_CODES):
        raise BenchError(f"{name}: pump currents for {len(table)} of {len(PUMP_CODES)} codes")
    return {"icp_codes": list(PUMP_CODES),
            "icp_up": [table[code][0] for code in PUMP_CODES],
            "icp_down": [table[code][1] for code in PUMP_CODES]}


def measure_dc(run):
    name = "model_dc"
    log = pump_deck(run, name, 1)
    result = log_figures(log, ("bias_start", "bias_current"), name)
    pump_leak = run.ngspice("model_dc.sp", "model_dc_leak", STEP=f"{BIAS_STEP:.4g}", PART=2,
                            SHUNT="1e14", CODES=PUMP_CODES[0])
    result.update(log_figures(pump_leak, ("leak_pump",), "model_dc_leak"))
    # The leakage point failed at ff with 1e14 ohm on the re-biased ring; 1e13
    # ohm draws 35 fA a node, under 1% of the leakage read at tt. With the pump
    # and preset currents mixed from CTAT shares it failed at ff with both and
    # solved with 1e15 ohm (-4.48 pA against -4.57 pA with 3e14 ohm).
    failures = []
    for shunt in ("1e14", "1e13", "1e15"):
        try:
            leakage = run.ngspice("model_preset.sp", "model_preset_leak", PART=1, SHUNT=shunt)
            break
        except BenchError as error:
            failures.append(f"shunt {shunt} ohm: {error}")
    else:
        raise BenchError("model_preset_leak: no operating point; " + "; ".join(failures))
    result.update(log_figures(leakage, ("leak_filter",), "model_preset_leak"))
    presets = run.ngspice("model_preset.sp", "model_preset", PART=2, SHUNT="1e13")
    result.update(log_figures(presets, ("preset_low", "preset_mid", "preset_high", "preset_r"),
                              "model_preset"))
    result.update(pump_codes(log, name))
    return result


PRESETS = ("preset_low", "preset_mid", "preset_high")


def measure_temperature(run, dc=None):
    """Pump current against code and the preset voltages at each table temperature,
    the corner's own taken from the dc measurement where it has one."""
    corner = corner_temperature(run.header)
    tables = {}
    for temp in TEMPERATURES:
        if dc is not None and temp == corner:
            tables[str(temp)] = {key: dc[key] for key in ("icp_codes", "icp_up", "icp_down")
                                 + PRESETS}
            continue

        # At tt, -40 C the point at code 26 failed with 1e12, 1e13 and 1e11 ohm
        # and solved with 1e10 ohm (35 pA at vdd/2), whose currents differ from
        # those with 3e12 ohm by 0.02% at most, so the tables start there.
        label = temp_label(temp)
        other = at_temperature(run, temp)
        try:
            name = f"model_pump_{label}"
            table = pump_codes(pump_deck(other, name, 3, ("1e10", "1e12", "1e13")), name)
            name = f"model_preset_{label}"
            presets = other.ngspice("model_preset.sp", name, PART=2, SHUNT="1e13")
            table.update(log_figures(presets, PRESETS, name))
        finally:
            run.cpu += other.cpu
        tables[str(temp)] = table
    return tables


# -----------------------------------------------------------------------------
# Detector and divider
# -----------------------------------------------------------------------------

def waveform(run, wave, name):
    try:
        return read_wrdata(run.folder / wave)
    except WaveformError as error:
        raise BenchError(f"{name}: {error}")


def falling_edges(time, values, threshold):
    return rising_edges(time, -np.asarray(values), -threshold)


def measure_pfd(run):
    name = "model_pfd"
    wave = f"{name}.txt"
    (run.folder / wave).unlink(missing_ok=True)
    run.ngspice("model_pfd.sp", name, STEP=f"{PFD_STEP:.4g}", WAVE=wave,
                START=start_conditions(run, ring=False))
    waves = waveform(run, wave, name)
    time, half = waves["time"], run.vdd / 2

    # cycles 2 to 4; the first clears the operating point's state
    widths = []
    for signal in ("v(up)", "v(dn)"):
        rise = rising_edges(time, waves[signal], half)
        fall = falling_edges(time, waves[signal], half)
        rise = rise[rise > 1.2e-9]
        for start in rise[:3]:
            later = fall[fall > start]
            if len(later) == 0:
                raise BenchError(f"{name}: {signal} stays high after {start * 1e9:.3f} ns")
            widths.append(later[0] - start)
    if len(widths) != 6:
        raise BenchError(f"{name}: {len(widths)} of 6 reset pulses seen on up and dn")
    return {"reset_pulse": float(np.mean(widths))}


def measure_divider(run):
    name = "model_divider"
    fields = {"STEP": f"{DIVIDER_STEP:.4g}", "RELEASE": f"{{{DIVIDER_RELEASE}*period}}"}
    for label, frequency in (("FAST", DIVIDER_FAST), ("SLOW", DIVIDER_SLOW)):
        period = 1 / frequency
        fields[f"PERIOD_{label}"] = f"{period:.6g}"
        stop = (DIVIDER_RELEASE + DIVIDER_WAKE + DIVIDER_RATIO) * period + DIVIDER_TAIL
        fields[f"STOP_{label}"] = f"{stop:.6g}"
        fields[f"WAVE_{label}"] = f"{name}_{label.lower()}.txt"
        (run.folder / fields[f"WAVE_{label}"]).unlink(missing_ok=True)
    run.ngspice("model_divider.sp", name, **fields)

    half = run.vdd / 2
    runs = {}
    for label, frequency in (("FAST", DIVIDER_FAST), ("SLOW", DIVIDER_SLOW)):
        period = 1 / frequency
        waves = waveform(run, fields[f"WAVE_{label}"], name)
        time = waves["time"]
        out = rising_edges(time, waves["v(out)"], half)
        buffered = rising_edges(time, waves["v(clk_out)"], half)
        divided = rising_edges(time, waves["v(div_clk)"], half)
        release = DIVIDER_RELEASE * period
        divided = divided[divided > release]
        if len(divided) < 2:
            raise BenchError(f"{name}: {len(divided)} divided edges at "
                             f"{frequency / 1e9:g} GHz after the release")
        counted = np.count_nonzero((out > divided[0] - DIVIDER_SETTLE)
                                   & (out <= divided[1] - DIVIDER_SETTLE))
        if counted != DIVIDER_RATIO:
            raise BenchError(f"{name}: {counted} output periods in the first divided cycle "
                             f"at {frequency / 1e9:g} GHz, expected {DIVIDER_RATIO}")
        before = out[out < divided[1]]
        after = np.searchsorted(out, buffered[buffered > 1e-9]) - 1
        runs[label] = {
            "wake": divided[0] - release - np.arange(DIVIDER_RATIO + 1) * period,
            "candidates": divided[1] - before[::-1][:4],
            "buffer": float(np.mean(buffered[buffered > 1e-9] - out[after])),
        }

    # One delay behind an oscillator edge must fit both frequencies. It may pass
    # one period of the faster run (207 ps at ss with doubled wire loads), so the
    # edges are paired by delay.
    common = modelfit.common_delay(runs["FAST"]["candidates"], runs["SLOW"]["candidates"], 10e-12)
    if common is None:
        spread = np.abs(runs["FAST"]["candidates"][:, None] - runs["SLOW"]["candidates"][None, :])
        raise BenchError(f"{name}: no oscillator edge gives one divider delay at both "
                         f"frequencies (closest {spread.min() * 1e12:.1f} ps apart)")

    # The first divided edge after the release follows a fixed number of output
    # periods (the counter is preset, so not the ratio), and then a fixed delay.
    spread = np.abs(runs["FAST"]["wake"] - runs["SLOW"]["wake"])
    periods = int(np.argmin(spread))
    if spread[periods] > 10e-12:
        raise BenchError(f"{name}: no whole number of output periods gives one wake delay at "
                         f"both frequencies (closest {spread[periods] * 1e12:.1f} ps apart)")
    return {
        "divider_delay": common[0],
        "wake_periods": periods,
        "wake_delay": float((runs["FAST"]["wake"][periods] + runs["SLOW"]["wake"][periods]) / 2),
        "buffer_delay": float((runs["FAST"]["buffer"] + runs["SLOW"]["buffer"]) / 2),
    }


# -----------------------------------------------------------------------------
# Monitor
# -----------------------------------------------------------------------------

def measure_monitor(run):
    if "vctrl_monitor" not in run.netlist.read_text():
        raise BenchError("no vctrl_monitor in the netlist")
    name = "model_monitor"
    half = run.vdd / 2
    fields = {"HALF": f"{half:.6g}", "STEP": f"{MONITOR_STEP:.4g}",
              "DECISIONS": MONITOR_DECISIONS}
    for side, nominal in (("HI", half + 0.05), ("LO", half - 0.05)):
        fields[f"{side}_LOW"] = f"{nominal - MONITOR_SPAN:.6g}"
        fields[f"{side}_HIGH"] = f"{nominal + MONITOR_SPAN:.6g}"
    log = run.ngspice("model_monitor.sp", name, **fields)

    result = {}
    for side in ("hi", "lo"):
        lines = [line.split() for line in log.splitlines()
                 if line.startswith(f"monitor_{side} = ")]
        if len(lines) != 1 or len(lines[0]) != 4:
            raise BenchError(f"{name}: no monitor_{side} bracket in the log")
        below, above = float(lines[0][2]), float(lines[0][3])
        decisions = [line.split() for line in log.splitlines()
                     if line.startswith(f"decision {side} ")]
        if len(decisions) != MONITOR_DECISIONS or any(float(words[3]) < 0
                                                      for words in decisions):
            raise BenchError(f"{name}: {len(decisions)} {side} decisions, or one unread")
        nominal = float(fields[f"{side.upper()}_LOW"]) + MONITOR_SPAN
        # a bracket still at an end of the span never crossed
        if min(abs(below - nominal), abs(above - nominal)) > MONITOR_SPAN * 0.99:
            raise BenchError(f"{name}: {side} threshold outside {nominal:.3f} V "
                             f"+- {MONITOR_SPAN * 1e3:g} mV")
        result[f"monitor_{side}"] = (below + above) / 2
    return result


# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------

def corner_temperature(header):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    found = re.findall(r"(?im)^\.temp\s+([-+\d.eE]+)", pathlib.Path(header).read_text())
    if not found:
        raise BenchError(f"no .temp in {header}")
    return float(found[-1])


MEASURE = {"dc": measure_dc, "pfd": measure_pfd, "divider": measure_divider,
           "monitor": measure_monitor}


def measure(run, parts=PARTS, temperatures=TEMPERATURES):
    """Block measurements at the corner, in SI units."""
    res_scale = corner_param(run.header, "res_scale")
    cap_scale = corner_param(run.header, "cap_scale")
    measurements = {
        "vdd": run.vdd,
        "temp": corner_temperature(run.header),
        "filter": modelfit.read_filter(run.netlist, res_scale, cap_scale),
    }
    measurements["cpu"] = {}
    for part in parts:
        before = run.cpu
        if part == "tune":
            measurements["tune"] = {str(temp): measure_tuning(run, temp) for temp in temperatures}
        elif part == "temperature":
            measurements["temperature"] = measure_temperature(run, measurements.get("dc"))
        else:
            measurements[part] = MEASURE[part](run)
        measurements["cpu"][part] = run.cpu - before
    (run.folder / "measurements.json").write_text(json.dumps(measurements, indent=1))
    return measurements


# =============================================================================
# Model runs
# =============================================================================

FAIL_CAUSES = {1: "target above range", 2: "target below range", 3: "trim code below 16",
               4: "trim code above 63", 5: "no lock"}


class CalibrationFailed(BenchError):
    def __init__(self, name, cause):
        super().__init__(f"{name}: calibration failed, cause {cause} "
                         f"({FAIL_CAUSES.get(cause, 'unknown')})")
        self.cause = cause


def model_scenario(folder, name, scenario, params, plusargs):
    try:
        result = model_run.run(folder / name, scenario, params, plusargs)
    except model_run.CalibrationFailed as error:
        raise CalibrationFailed(name, error.cause)
    except model_run.ModelError as error:
        raise BenchError(f"{name}: {error}")
    cause = int(result["summary"].get("fail_cause", 0))
    if cause:
        raise CalibrationFailed(name, cause)
    return result


def ratio_label(ratio):
    return f"n{ratio:g}".replace(".", "p")


def temp_label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


class ModelRuns:
    """Scenarios of the model at one corner, each group's failure kept for the end."""

    def __init__(self, folder, params_path, trim_target=None):
        self.folder = pathlib.Path(folder)
        self.params = params_path
        self.common = {} if trim_target is None else {"trim_target": trim_target}
        self.cpu = 0.0
        self.figures = {}
        self.problems = []
        self.calibration_failures = []

    def scenario(self, name, scenario, plusargs):
        result = model_scenario(self.folder, name, scenario, self.params,
                                {**plusargs, **self.common})
        self.cpu += result["cpu_s"]
        return result["files"]["summary.txt"].parent, result["summary"]

    def group(self, label, work):
        try:
            return work()
        except (BenchError, modelmeas.MeasureError) as error:
            self.problems.append(f"{label}: {error}")
            return None

    # cold start, then the same run with a reference step
    def cold(self, ratio):
        label = ratio_label(ratio)
        still, summary = self.scenario(f"cold_{label}_still", "cold",
                                       {"ratio": ratio, "step_ps": 0})
        step, _ = self.scenario(f"cold_{label}_step", "cold", {"ratio": ratio, "step_ps": STEP_PS})
        response = modelmeas.bandwidth(still, step)
        for name in ("trim", "coarse", "band", "fine"):
            self.figures[f"{name}_{label}"] = summary[name]
        self.figures[f"vtune_lock_{label}_v"] = summary["vtune_lock"]
        self.figures[f"bw_{label}_mhz"] = response["bandwidth_hz"] / 1e6
        return response

    # calibration at start, a ramp to end, then the same step pair
    def drift(self, ratio, start, end):
        label = f"{ratio_label(ratio)}_{temp_label(start)}_to_{temp_label(end)}"
        plusargs = {"ratio": ratio, "temp": start, "ramp_a": end, "ramp_ms": DRIFT_RAMP_MS}
        still, summary = self.scenario(f"drift_{label}_still", "drift", {**plusargs, "step_ps": 0})
        step, _ = self.scenario(f"drift_{label}_step", "drift", {**plusargs, "step_ps": STEP_PS})
        if abs(summary.get("temp_end", float("nan")) - end) > 0.01:
            raise BenchError(f"drift {label}: the run ended at {summary.get('temp_end')} C")
        response = modelmeas.bandwidth(still, step)
        for name in ("trim", "band", "fine"):
            self.figures[f"drift_{name}_{label}"] = summary[name]
        self.figures[f"drift_bw_{label}_mhz"] = response["bandwidth_hz"] / 1e6
        self.figures[f"drift_peaking_{label}_db"] = response["peaking_db"]
        return response

    def spread(self, ratio):
        folder, _ = self.scenario(f"spread_{ratio_label(ratio)}", "spread", {"ratio": ratio})
        return modelmeas.spread(folder)

    # standby exit with the first divided edge before and after the reference
    def relock(self, ratio):
        folders = [self.scenario(f"standby_{ratio_label(ratio)}_{case}", "standby",
                                 {"ratio": ratio, "wake_first_edge": edge})[0]
                   for case, edge in (("early", -1), ("late", 1))]
        return modelmeas.relock(*folders)["relock_s"]

    def ramp(self, start, ends):
        plusargs = {"ratio": RAMP_RATIO, "temp": start, "ramp_a": ends[0]}
        if len(ends) > 1:
            plusargs["ramp_b"] = ends[1]
        label = temp_label(start)

        # A calibration that the design refuses at this temperature is a result of the
        # ramp, printed and judged by its own row, not a failure of the bench.
        try:
            folder, _ = self.scenario(f"ramp_{label}", "ramp", plusargs)
        except CalibrationFailed as error:
            self.figures[f"ramp_cal_cause_{label}"] = error.cause
            self.calibration_failures.append(str(error))
            return None
        self.figures[f"ramp_cal_cause_{label}"] = 0
        result = modelmeas.ramp(folder)
        self.figures[f"ramp_lock_losses_{label}"] = result["lock_losses"]
        self.figures[f"ramp_fine_low_{label}"] = result["fine_low"]
        self.figures[f"ramp_fine_high_{label}"] = result["fine_high"]
        self.figures[f"ramp_fine_excursion_ps_{label}"] = result["excursion_s"] * 1e12
        return result


def run_model(folder, params_path, trim_target=None):
    """Every scenario of the model at the corner: figures, CPU time and failures."""
    runs = ModelRuns(folder, params_path, trim_target)
    responses, spreads, relocks, ramps = [], [], [], []
    for ratio in RATIOS:
        label = ratio_label(ratio)
        responses.append(runs.group(f"cold {label}", lambda: runs.cold(ratio)))
        spreads.append(runs.group(f"spread {label}", lambda: runs.spread(ratio)))
        relocks.append(runs.group(f"standby {label}", lambda: runs.relock(ratio)))
    for start, ends in RAMP_RUNS:
        ramps.append(runs.group(f"ramp from {start} C", lambda: runs.ramp(start, ends)))
    drifts = [runs.group(f"drift {ratio_label(ratio)} from {start} C",
                         lambda: runs.drift(ratio, start, end))
              for ratio in RATIOS for start, end in DRIFT_RUNS]

    # worst over the ratios, printed only where every ratio gave its figure
    figures = runs.figures
    if None not in responses:
        figures["bw_min_mhz"] = min(r["bandwidth_hz"] for r in responses) / 1e6
        figures["bw_max_mhz"] = max(r["bandwidth_hz"] for r in responses) / 1e6
        figures["peaking_db"] = max(r["peaking_db"] for r in responses)
    if None not in spreads:
        figures["ssc_jitter_ps"] = max(s["jitter_s"] for s in spreads) * 1e12
        figures["ssc_dev_min_pct"] = min(s["deviation_min_pct"] for s in spreads)
        figures["ssc_dev_max_pct"] = max(s["deviation_max_pct"] for s in spreads)
    if None not in relocks:
        figures["relock_us"] = max(relocks) * 1e6
    figures["ramp_cal_failures"] = len(runs.calibration_failures)
    for failure in runs.calibration_failures:
        print(f"model: ramp not run, {failure}")
    if None not in drifts:
        figures["drift_bw_min_mhz"] = min(r["bandwidth_hz"] for r in drifts) / 1e6
        figures["drift_bw_max_mhz"] = max(r["bandwidth_hz"] for r in drifts) / 1e6
        figures["drift_peaking_db"] = max(r["peaking_db"] for r in drifts)
    if None not in ramps:
        figures["ramp_lock_losses"] = sum(r["lock_losses"] for r in ramps)
        figures["ramp_fine_excursion_ps"] = max(r["excursion_s"] for r in ramps) * 1e12
        figures["ramp_fine_min"] = min(r["fine_low"] for r in ramps)
        figures["ramp_fine_max"] = max(r["fine_high"] for r in ramps)
    figures["model_cpu_s"] = runs.cpu
    return figures, runs.cpu, runs.problems


def bandwidth_runs(folder, params_path, trim_target, tag):
    """Cold-start pairs at every ratio: trim code and bandwidth of each."""
    runs = ModelRuns(pathlib.Path(folder) / tag, params_path, trim_target)
    results = []
    for ratio in RATIOS:
        try:
            response = runs.cold(ratio)
        except modelmeas.MeasureError as error:
            raise BenchError(f"model figures: {error}")
        results.append((ratio, int(runs.figures[f"trim_{ratio_label(ratio)}"]),
                        response["bandwidth_hz"]))
    return results, runs.cpu


def find_trim_target(folder, params_path, params, start, bandwidth):
    """TRIM_TARGET that puts the loop bandwidth at the wanted value.

    The trim code scales with the target, and the bandwidth with the pump
    current of the code, so each ratio's run gives the code whose current
    scales the bandwidth to the wanted value, and the target scales with it.
    The result is checked by a second set of runs."""
    current = modelfit.pump_at(params)
    results, cpu = bandwidth_runs(folder, params_path, start, "start")
    factors = []
    for ratio, code, measured in results:
        wanted = current[code] * bandwidth / measured
        if not current[1] <= wanted <= current[-1]:
            raise BenchError(f"N = {ratio:g}: {wanted * 1e6:.1f} uA is outside the pump's range")
        factors.append(np.interp(wanted, current, np.arange(64)) / code)
    target = int(round(start * float(np.exp(np.mean(np.log(factors))))))
    check, more = bandwidth_runs(folder, params_path, target, "check")
    return target, results, check, cpu + more


# =============================================================================
# Figures
# =============================================================================

def block_figures(measurements, params):
    """The measured parameters that a reader checks first, in their usual units."""
    dc = measurements["dc"]
    tune = measurements["tune"]
    pump = modelfit.pump_at(params)
    figures = {
        "icp16_ua": pump[16] * 1e6,
        "icp40_ua": pump[40] * 1e6,
        "icp63_ua": pump[63] * 1e6,
        "icp_mismatch_pct": params["P_ICP_MISMATCH"] * 100,
        "leak_na": params["P_I_LEAK"] * 1e9,
        "reset_ps": params["P_T_RESET"] * 1e12,
        "preset_low_v": dc["preset_low"],
        "preset_mid_v": dc["preset_mid"],
        "preset_high_v": dc["preset_high"],
        "preset_r_kohm": dc["preset_r"] / 1e3,
        "divider_delay_ps": params["P_T_DIV"] * 1e12,
        "wake_delay_ps": params["P_T_WAKE"] * 1e12,
        "buffer_delay_ps": params["P_T_BUF"] * 1e12,
        "monitor_hi_mv": (params["P_VMON_HI"] - params["P_VDD"] / 2) * 1e3,
        "monitor_lo_mv": (params["P_VMON_LO"] - params["P_VDD"] / 2) * 1e3,
    }
    middle = len(tune[str(TEMPERATURES[0])]["grid"]) // 2
    for temp in TEMPERATURES:
        table = tune[str(temp)]
        label = temp_label(temp)
        fine = modelfit.fine_fit(*zip(*table["fine"]))
        bank = modelfit.bank_fit(*zip(*table["band"]))
        f = table["coarse"][str(BANK_COARSE)]["f"]
        figures[f"icp40_ua_{label}"] = modelfit.pump_at(params, temp)[40] * 1e6
        figures[f"f_mid_ghz_{label}"] = f[middle] / 1e9
        figures[f"kvco_mid_ghz_per_v_{label}"] = (f[middle + 1] - f[middle - 1]) / (2 * PITCH) / 1e9
        figures[f"fine_step_pct_{label}"] = fine["step"] * 100
        figures[f"fine_span_low_pct_{label}"] = fine["span_low"] * 100
        figures[f"fine_span_high_pct_{label}"] = fine["span_high"] * 100
        figures[f"bank_fit_error_pct_{label}"] = bank["error"] * 100
        figures[f"ramp_residual_pct_{label}"] = 100 * max(
            table["coarse"][str(c)]["residual"] for c in range(4))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# =============================================================================
# Command line
# =============================================================================

def main():
    parser = argparse.ArgumentParser(
        description="Mitrel block measurements, model fit and model runs.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--parts", default=",".join(PARTS),
                        help="comma-separated measurements to make (default: all)")
    parser.add_argument("--measurements", metavar="JSON",
                        help="fit from this measurements.json instead of simulating")
    parser.add_argument("--write-params", metavar="SVH",
                        help="also write the parameter include here")
    parser.add_argument("--no-model", action="store_true", help="stop after the fit")
    parser.add_argument("--find-trim-target", metavar="MHZ", type=float,
                        help="instead of the scenarios, find the TRIM_TARGET for this bandwidth")
    parser.add_argument("--trim-target", type=int, default=TRIM_TARGET_RESET,
                        help="TRIM_TARGET to start from (default: the register's reset value)")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR "
                     "or --header --netlist --dir")
    parts = [part for part in args.parts.split(",") if part]
    unknown = sorted(set(parts) - set(PARTS))
    if unknown:
        parser.error(f"unknown parts {unknown}")

    run = Run(args.dir, args.header, args.netlist)
    command = "python3 benches/model.py " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    try:
        # measure
        if args.measurements:
            measurements = modelfit.load_measurements(args.measurements)
        else:
            measurements = measure(run, parts)
        print(f"measure_cpu_s = {run.cpu:.1f}")
        for name, points, iterations, seconds in Run.decks:
            print(f"deck {name}: {points} time points, {iterations} iterations, {seconds:.1f} s")
        if Run.repeated:
            print(f"repeated at {TUNE_STEP * 1e12:g} ps: {', '.join(Run.repeated)}")
        print(f"measure_time_points = {sum(deck[1] for deck in Run.decks)}")
        print(f"measure_iterations = {sum(deck[2] for deck in Run.decks)}")
        for part, seconds in measurements.get("cpu", {}).items():
            print(f"measure_{part}_cpu_s = {seconds:.1f}")

        # fit
        params = modelfit.fit(measurements)
        modelfit.write_params(params, run.folder / "params.svh", command, args.corner)
        if args.write_params:
            modelfit.write_params(params, args.write_params, command, args.corner)
        print_figures(block_figures(measurements, params))
        if args.no_model:
            print(f"cpu_s = {run.cpu:.1f}")
            return 0

        if args.find_trim_target:
            target, first, check, model_cpu = find_trim_target(
                run.folder, run.folder / "params.svh", params, args.trim_target,
                args.find_trim_target * 1e6)
            run.cpu += model_cpu
            for tag, results, value in (("start", first, args.trim_target),
                                        ("found", check, target)):
                print(f"trim_target_{tag} = {value}")
                for ratio, code, bandwidth in results:
                    print(f"trim_{tag}_{ratio_label(ratio)} = {code}")
                    print(f"bw_{tag}_{ratio_label(ratio)}_mhz = {bandwidth / 1e6:.4g}")
            print(f"cpu_s = {run.cpu:.1f}")
            return 0

        # run and print
        figures, model_cpu, problems = run_model(run.folder, run.folder / "params.svh")
        run.cpu += model_cpu
        print_figures(figures)
        if problems:
            raise BenchError("; ".join(problems))
    except (BenchError, modelfit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_s = {run.cpu:.1f}")
        return 1

    print(f"cpu_s = {run.cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
