#!/usr/bin/env python3
# =============================================================================
# settle.py  Settling bench with event-driven oscillator and dividers
# =============================================================================

import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "scripts"))
import loop  # noqa: E402
import loopmeas  # noqa: E402
from loopmeas import rising_edges  # noqa: E402
from spicerun import BenchError  # noqa: E402
from wrdata import WaveformError, read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Stand-ins
# -----------------------------------------------------------------------------
# The clock buffer only loads out, and that load is in the oscillator fit, so
# it is left out of the loop run. Everything else outside the chain stays as
# transistors.
FITTED = {
    "vco":             "vco_fitted",
    "div2":            "div2_fitted",
    "phase_select":    "phase_select_fitted",
    "modulus_counter": "modulus_counter_fitted",
    "retime":          "retime_fitted",
    "clock_buffer":    "clock_buffer_idle",
}
DIGITAL_NETS = ("outb", "i1", "ib1", "q1", "qb1", "p0", "p90", "p180", "p270", "swallow",
                "prescaled", "tc")
EDGE         = 10e-12           # analog edges of out and div_clk

# The stand-in ring starts as late as the transistor one (0.9 ns at ss), and
# the loop bench's 14 ns open-loop run then holds only two divided edges after
# its settling time, so the open-loop run of the stand-ins is made longer.
OPEN_STOP    = 18e-9

# Maximum step of the loop run. At tt the same deck at 2 ps gave the same
# settle_ns (77.48 ns), and the two step responses differ by 0.47% of the step.
# At 10 ps a run stopped with "timestep too small" at a reference edge. At 8 ps
# with KLU tt and ss ran (settle_ns 97.49 and 101.53 ns), but ff stopped 90 ps
# into the run (whole run of 5906220). At 5 ps with KLU ff reads settle_ns
# 97.26 ns and step_error_pct 8.46% in 511 s of CPU.
STEP         = 5e-12

# Length of the loop run: the settling and the 16 reference cycles of the final
# mean after it. At ss the overshoot is about 20 ps, the width of the band, so
# settle_ns falls either side of it: 177.7 ns at trim 24 (revision 11fe142) and
# 101.5 ns at trim 30 (affca82). The last eight cycles of both runs lie
# within 1 ps of one another, so the final mean holds.
STOP         = 300e-9

# -----------------------------------------------------------------------------
# Fitting runs on transistors
# -----------------------------------------------------------------------------
FIT_STEP     = 2e-12
FIT_PITCH    = 0.02
FIT_POINTS   = 5
FIT_USED     = 3
FIT_START    = 2.8e-9           # first hold, longer because the ring starts slow
FIT_HOLD     = 1.2e-9
FIT_SETTLE   = 0.4e-9
FIT_RAMP     = 20e-12
GAIN_GUESS   = 0.25             # fraction of f per volt, centres the holds only
FIT_RESIDUAL = 1e-3             # of the target, largest miss of the line
WAKE_MIDDLE  = loop.WAKE + 10e-12

DIVIDER_RUN  = 30               # output periods, ratio 19 in the deck
UIC_DECKS    = ("loop_tune.sp", "settle_vco.sp")
SHUNT_DECKS  = ("loop_run.sp",)
SHUNT        = 1e10             # ohm from every node to ground, failed loop op only
CHAIN_NETS   = ("out", "i1", "p0", "p90", "p180", "p270", "prescaled", "swallow", "div_clk")


# =============================================================================
# Run folder
# =============================================================================

def uic_deck(text, template):
    """The deck started from zero."""
    text, count = re.subn(r"(?im)^(\.tran\s.*\S)\s*$", r"\g<1> uic", text, count=1)
    if count != 1:
        raise BenchError(f"{template}: no .tran line to start with uic")
    return text


def shunt_deck(text, template):
    """The deck with a large shunt on every node ahead of its .tran line."""
    shunt = (f"* The operating point fails at this corner, so every node gets a "
             f"{SHUNT / 1e9:g} Gohm\n"
             f"* shunt to ground (benches/settle.py). With vctrl near 0.36 V it draws\n"
             f"* {0.36 / SHUNT * 1e12:.0f} pA from it, about a millionth of the pump current.\n"
             f".options rshunt={SHUNT:.3g}\n")
    text, count = re.subn(r"(?im)^(?=\.tran\s)", lambda match: shunt, text, count=1)
    if count != 1:
        raise BenchError(f"{template}: no .tran line to put the shunt ahead of")
    return text


class Run(loop.Run):
    """The loop bench's run, with the chain swapped for the fitted stand-ins once fitted."""

    def __init__(self, folder, header, netlist, core, step):
        super().__init__(folder, header, netlist, set(), core, step)
        self.fitted = False
        self.uic_runs = 0
        self.shunt_runs = 0

    def ngspice(self, template, name, **fields):
        """A deck whose operating point fails is run again from zero or with shunts.

        At ff (-40 C) the operating points of the tuning decks and of the loop
        deck fail. The tuning decks start from zero with uic, where the bias and
        the ring start by themselves and only later edges are used. The loop
        deck must start at DC instead, because from zero the pump's replica and
        dummy amplifiers are still far off when the first detector pulses come
        (vbp 698 against 409 mV, dummy 17 against 356 mV at the first reference
        edge), and those pulses put charge on vctrl that the model does not
        have. Its operating point converges with a 10 Gohm shunt on every node.
        """
        try:
            return super().ngspice(template, name, **fields)
        except BenchError as error:
            if template not in UIC_DECKS + SHUNT_DECKS or "op failed" not in str(error):
                raise
        deck = self.folder / f"{name}.sp"
        if template in SHUNT_DECKS:
            deck.write_text(shunt_deck(deck.read_text(), template))
            self.shunt_runs += 1
        else:
            deck.write_text(uic_deck(deck.read_text(), template))
            self.uic_runs += 1
        return self.run_deck(deck)

    def subcircuit(self, block):
        if self.fitted and block in FITTED:
            return FITTED[block]
        return block

    def fields(self):
        values = super().fields()
        if self.fitted:
            values["STANDINS"] = self.folder / "settle_standins.sp"
        return values


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# =============================================================================
# Oscillator fit
# =============================================================================

def hold_schedule(centre, pitch=FIT_PITCH, points=FIT_POINTS, extra=()):
    """vtune holds around centre, then at the extra levels.

    Returns the PWL pairs, each hold's window and the stop time.
    """
    levels = list(centre + pitch * (np.arange(points) - (points - 1) / 2)) + list(extra)
    pairs = [(0.0, levels[0])]
    windows = [(levels[0], FIT_START - FIT_HOLD + FIT_SETTLE, FIT_START)]
    time = FIT_START
    for level in levels[1:]:
        pairs += [(time, pairs[-1][1]), (time + FIT_RAMP, level)]
        windows.append((level, time + FIT_SETTLE, time + FIT_HOLD))
        time += FIT_HOLD
    return pairs, windows, time


def held_frequency(edges, start, stop):
    """Mean frequency over an even number of periods inside [start, stop].

    The first divider loads out and outb in turn, which makes the ring's
    periods alternate, so odd counts are cut by one.
    """
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    periods = len(inside) - 1
    periods -= periods % 2
    if periods < 2:
        raise BenchError(f"{len(inside)} oscillator edges between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns")
    return periods / (inside[periods] - inside[0])


def line_fit(points, target, used=FIT_USED):
    """Straight line through the points nearest the target frequency.

    Returns the lock voltage, the gain in Hz/V, the frequency at the lock
    voltage and the largest residual. The target must lie inside the span of
    the points used, so that the line is never extrapolated.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < used:
        raise BenchError(f"the fit needs {used} or more (vtune, f) points")
    if not np.all(np.isfinite(points)):
        raise BenchError("a tuning point is not finite")
    points = points[np.argsort(points[:, 0])]
    if np.any(np.diff(points[:, 0]) <= 0):
        raise BenchError("two tuning points share one vtune")
    steps = np.diff(points[:, 1])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise BenchError("the oscillator's frequency is not monotonic in vtune over the holds")

    # nearest by interpolated crossing, then the closest points to it
    rising = steps[0] > 0
    order = points if rising else points[::-1]
    crossing = np.interp(target, order[:, 1], order[:, 0])
    near = points[np.argsort(np.abs(points[:, 0] - crossing))[:used]]
    if not near[:, 1].min() <= target <= near[:, 1].max():
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside the held points "
                         f"({points[:, 1].min() / 1e9:.4f} to {points[:, 1].max() / 1e9:.4f} GHz)")
    gain, offset = np.polyfit(near[:, 0], near[:, 1], 1)
    vlock = (target - offset) / gain
    residual = float(np.max(np.abs(near[:, 1] - (offset + gain * near[:, 0]))))
    if residual > FIT_RESIDUAL * target:
        raise BenchError(f"the held points miss their line by {residual / 1e6:.1f} MHz: "
                         f"{near.tolist()}")
    return {"vlock": float(vlock), "gain": float(gain), "flock": float(offset + gain * vlock),
            "residual": residual, "used": near[np.argsort(near[:, 0])].tolist()}


def fit_oscillator(run, coarse, band, middle, target, presets=()):
    """Holds of the transistor ring around the lock voltage guessed from f(vdd/2).

    The same run then holds vtune at each of the presets, whose frequencies
    are returned in preset_frequencies.
    """
    centre = run.vdd / 2 + (target - middle) / (GAIN_GUESS * target)
    centre = round(min(max(centre, 0.1), run.vdd - 0.1), 3)
    pairs, windows, stop = hold_schedule(centre, extra=presets)
    name = "settle_vco"
    wave = run.folder / f"{name}.txt"
    wave.unlink(missing_ok=True)
    fields = loop.setting_fields(run, coarse, band)
    run.ngspice("settle_vco.sp", name, STEP=f"{FIT_STEP:.4g}", STOP=f"{stop:.6g}",
                WAVE=wave.name, VTUNE_PWL=" ".join(f"{t:.6g} {v:.6g}" for t, v in pairs),
                **fields)
    try:
        waves = read_wrdata(wave)
    except WaveformError as error:
        raise BenchError(f"{name}: {error}")
    if waves["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns")
    edges = rising_edges(waves["time"], waves["v(out)"], run.vdd / 2)
    points = [(level, held_frequency(edges, start, end)) for level, start, end in windows]
    fit = line_fit(points[:FIT_POINTS], target)
    fit["points"] = points[:FIT_POINTS]
    fit["preset_frequencies"] = [frequency for _, frequency in points[FIT_POINTS:]]

    # The stand-in's gate opens on the first ring edge after start, half a
    # period late on average, so that half period is taken off.
    fit["first_edge"] = float(edges[edges > WAKE_MIDDLE][0] - WAKE_MIDDLE)
    fit["start"] = max(fit["first_edge"] - 0.5 / fit["flock"], 1e-12)
    return fit


# =============================================================================
# Divider delays
# =============================================================================

def falling_edges(time, values, threshold):
    return rising_edges(time, -np.asarray(values), -threshold)


def delays_after(events, triggers, longest):
    """Delay of each event from the latest trigger before it, for those within longest."""
    events = np.asarray(events, dtype=float)
    triggers = np.sort(np.asarray(triggers, dtype=float))
    index = np.searchsorted(triggers, events, side="right") - 1
    found = index >= 0
    delay = events[found] - triggers[index[found]]
    return delay[delay <= longest]


def mean_delay(events, triggers, longest, name):
    delay = delays_after(events, triggers, longest)
    if len(delay) < 2:
        raise BenchError(f"divider: {len(delay)} {name} edges within "
                         f"{longest * 1e12:.0f} ps of their clock")
    return float(np.mean(delay)), float(np.ptp(delay))


def stage_delays(waves, vdd, period):
    """Stage delays of the transistor chain at mid-rail: (mean, spread) by name."""
    time, half = waves["time"], vdd / 2
    missing = [name for name in CHAIN_NETS if f"v({name})" not in waves]
    if missing:
        raise BenchError(f"divider: no {', '.join(missing)} in the waveform")

    def rise(name):
        return rising_edges(time, waves[f"v({name})"], half)

    def fall(name):
        return falling_edges(time, waves[f"v({name})"], half)

    # i moves on the rising clock, q on the falling one
    delays = {}
    for stage, clock, i, q, longest in (("first", "out", "i1", "q1", period),
                                        ("second", "i1", "p0", "p90", 2 * period)):
        for output, edge in ((i, rise), (q, fall)):
            label = "i" if output == i else "q"
            for sense, edges in (("rise", rise(output)), ("fall", fall(output))):
                delays[f"{stage}_{label}_{sense}"] = mean_delay(
                    edges, edge(clock), longest, f"{output} {sense}")

    phases = ("p0", "p90", "p180", "p270")
    delays["select_rise"] = mean_delay(rise("prescaled"),
                                       np.concatenate([rise(p) for p in phases]),
                                       period, "prescaled rise")
    delays["select_fall"] = mean_delay(fall("prescaled"),
                                       np.concatenate([fall(p) for p in phases]),
                                       period, "prescaled fall")
    delays["request"] = mean_delay(rise("swallow"), rise("prescaled"), 4 * period, "swallow")
    delays["retime"] = mean_delay(rise("div_clk"), rise("prescaled"), 4 * period, "div_clk")
    return delays


def measure_divider(run, frequency):
    name = "settle_divider"
    period = 1 / frequency
    wave = run.folder / f"{name}.txt"
    wave.unlink(missing_ok=True)
    run.ngspice("settle_divider.sp", name, STEP=f"{FIT_STEP:.4g}", PERIOD=f"{period:.6g}",
                STOP=f"{DIVIDER_RUN * period:.6g}", WAVE=wave.name)
    try:
        waves = read_wrdata(wave)
    except WaveformError as error:
        raise BenchError(f"{name}: {error}")
    if waves["time"][-1] < DIVIDER_RUN * period * 0.999:
        raise BenchError(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns")
    return stage_delays(waves, run.vdd, period)


# =============================================================================
# Fitted stand-ins and loop decks
# =============================================================================

def standin_text(fit, delays, command):
    def stage(name, lead=0.0):
        return " ".join(f"{label}_{sense}={delays[f'{name}_{label}_{sense}'][0] + lead:.4g}"
                        for label in ("i", "q") for sense in ("rise", "fall"))

    v1, v2 = fit["vlock"] - 0.05, fit["vlock"] + 0.05
    f1, f2 = fit["flock"] - 0.05 * fit["gain"], fit["flock"] + 0.05 * fit["gain"]
    used = "\n".join(f"*   {v * 1e3:7.1f} mV  {f / 1e9:.6f} GHz" for v, f in fit["used"])
    ports = ("vdd vss vtune ib_vco coarse1 coarse0 band4 band3 band2 band1 band0 "
             "fine6 fine5 fine4 fine3 fine2 fine1 fine0 en out outb")
    return f"""\
* Generated by benches/settle.py ({command}); do not edit.
* =============================================================================
* settle_standins.sp  Stand-ins fitted to the transistor runs at this corner
* =============================================================================

.include {BENCHES / "standins.sp"}

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
* Least-squares line through the transistor ring's held points nearest the lock
{used}
* Gain {fit['gain'] / 1e9:.4f} GHz/V, lock at {fit['vlock'] * 1e3:.2f} mV, largest residual
* {fit['residual'] / 1e6:.3f} MHz. The codes do not act, because the ring is fitted at the
* lock setting only. The first edge came {fit['first_edge'] * 1e12:.1f} ps after en.
.subckt vco_fitted {ports}
xring {ports} vco_event
+ v1={v1:.6g} f1={f1:.10g} v2={v2:.6g} f2={f2:.10g} start={fit['start']:.4g} edge={EDGE:.4g}
.ends vco_fitted

* -----------------------------------------------------------------------------
* Divider chain, delays at mid-rail from the transistor chain
* -----------------------------------------------------------------------------
* The first stage is clocked by the digital outb, which follows the ring by
* 1 ps while the analog crossing of out follows it by half an edge, so the
* difference is added to its delays.
.subckt div2_first_fitted vdd vss en clk clkb i ib q qb
xstage vdd vss en clk clkb i ib q qb div2_event_clkb
+ {stage("first", EDGE / 2 - 1e-12)}
.ends div2_first_fitted

.subckt div2_fitted vdd vss en clk clkb i ib q qb
xstage vdd vss en clk clkb i ib q qb div2_event
+ {stage("second")}
.ends div2_fitted

.subckt phase_select_fitted vdd vss en p0 p90 p180 p270 swallow out
xselect vdd vss en p0 p90 p180 p270 swallow out phase_select_event
+ rise={delays['select_rise'][0]:.4g} fall={delays['select_fall'][0]:.4g}
.ends phase_select_fitted

.subckt modulus_counter_fitted vdd vss en clk m2 m1 m0 s1 s0 tc swallow
xcounter vdd vss en clk m2 m1 m0 s1 s0 tc swallow modulus_counter_event
+ delay={delays['request'][0]:.4g}
.ends modulus_counter_fitted

.subckt retime_fitted vdd vss clk d q
xflop vdd vss clk d q retime_event delay={delays['retime'][0]:.4g} edge={EDGE:.4g}
.ends retime_fitted

* -----------------------------------------------------------------------------
* Clock buffer left out, its load is in the oscillator fit
* -----------------------------------------------------------------------------
.subckt clock_buffer_idle vdd vss en in out
Ridle out vss 10k
.ends clock_buffer_idle
"""


def event_core(text):
    """Core copy for the stand-ins: first divider renamed, chain wire loads dropped."""
    text = re.sub(r"(?im)^(xdiv1\s.*\s)div2_fitted\s*$", r"\g<1>div2_first_fitted", text)
    nets = "|".join(DIGITAL_NETS)
    return re.sub(rf"(?im)^Cw_\S+\s+({nets})\s+.*\n", "", text)


def prepare(run):
    loop.prepare(run)
    for name in ("core_loop.sp", "core_open.sp"):
        path = run.folder / name
        text = event_core(path.read_text())
        if "div2_first_fitted" not in text:
            raise BenchError(f"{name}: no xdiv1 instance to rename")
        path.write_text(text)


# =============================================================================
# Command line
# =============================================================================

def main():
    parser = argparse.ArgumentParser(
        description="Mitrel settling bench: the loop with its oscillator and dividers "
                    "event-driven and fitted to transistor runs at the corner.")
    parser.add_argument("--core", default=str(ROOT / "circuits" / "mitrel_core.sp"))
    parser.add_argument("--step", type=float, default=STEP * 1e12,
                        help="maximum step of the loop run in ps")
    parser.add_argument("--stop", type=float, default=STOP * 1e9, help="loop run in ns")
    parser.add_argument("--setting", metavar="COARSE,BAND",
                        help="skip the band search and use this setting")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR "
                     "or --header --netlist --dir")

    folder = pathlib.Path(args.dir).resolve()
    run = Run(folder, pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve(),
              pathlib.Path(args.core).resolve(), FIT_STEP)
    run.stop = args.stop * 1e-9
    target = run.ratio * loop.FREF
    command = " ".join(["python3 benches/settle.py", *sys.argv[1:]])
    status = 1
    try:
        # lock setting on the transistor ring
        if args.setting:
            coarse, band = (int(word) for word in args.setting.split(","))
            middle = loop.frequency(run, coarse, band, run.vdd / 2)
        else:
            coarse, band, tried = loop.band_search(run, target)
            middle = tried[coarse, band]
            print(f"tune_runs = {len(tried)}")
        print(f"coarse = {coarse}")
        print(f"band = {band}")

        # oscillator and divider fits, the ring also held at the trim presets
        presets = loop.trim_presets(run)
        fit = fit_oscillator(run, coarse, band, middle, target, presets)
        loop.calibrate_trim(run, *fit["preset_frequencies"], presets)
        for level, frequency in fit["points"]:
            print(f"fit_{level * 1e3:.0f}mV_ghz = {frequency / 1e9:.6f}")
        print(f"lock_mv = {fit['vlock'] * 1e3:.2f}")
        print(f"kvco_ghz_per_v = {fit['gain'] / 1e9:.4g}")
        print(f"fit_residual_mhz = {fit['residual'] / 1e6:.3f}")
        print(f"vco_start_ps = {fit['first_edge'] * 1e12:.1f}")
        delays = measure_divider(run, target)
        for stage, (delay, spread) in delays.items():
            print(f"delay_{stage}_ps = {delay * 1e12:.2f}")
            print(f"delay_{stage}_spread_ps = {spread * 1e12:.2f}")
        sys.stdout.flush()

        fit_cpu = children_cpu()
        print(f"fit_cpu_s = {fit_cpu:.1f}")

        # loop decks with the fitted stand-ins
        (folder / "settle_standins.sp").write_text(standin_text(fit, delays, command))
        run.fitted = True
        run.step = args.step * 1e-12
        loop.OPEN_STOP = OPEN_STOP
        prepare(run)
        fvco, origin, ref_delay = loop.open_loop(run, coarse, band, fit["vlock"])
        print(f"lock_error_ppm = {(fvco / target - 1) * 1e6:.1f}")
        print(f"ref_driver_ps = {ref_delay * 1e12:.2f}")

        # the model's tuning line is the stand-in's
        vnear = fit["vlock"] + 0.01
        state = {"coarse": coarse, "band": band, "vlock": fit["vlock"],
                 "points": [(fit["vlock"], fit["flock"]),
                            (vnear, fit["flock"] + 0.01 * fit["gain"])],
                 "origin": origin, "ratio": run.ratio, "trim": run.trim,
                 "phase_step": run.phase_step}
        (folder / "settle_state.json").write_text(json.dumps(state, indent=1) + "\n")
        sys.stdout.flush()

        wave = loop.loop_run(run, coarse, band, fit["vlock"], origin, ref_delay)
        print(f"loop_cpu_s = {children_cpu() - fit_cpu:.1f}")
        status = loop.measure(run, wave)
        sys.stdout.flush()
        loop.model_compare(run, state, wave)
    except (BenchError, loopmeas.MeasureError, loopmeas.WaveformError,
            subprocess.CalledProcessError, OSError, ValueError, KeyError) as error:
        print(f"settle: {error}", file=sys.stderr)
        status = 1

    print(f"uic_runs = {run.uic_runs}")
    print(f"shunt_runs = {run.shunt_runs}")
    print(f"step_ps = {run.step * 1e12:g}")
    print(f"cpu_s = {children_cpu():.1f}")
    return 1 if run.trim_clipped else status


if __name__ == "__main__":
    sys.exit(main())
