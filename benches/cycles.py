#!/usr/bin/env python3
# =============================================================================
# cycles.py  Ten locked reference cycles on transistors
# =============================================================================

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import cyclemeas  # noqa: E402
import loop  # noqa: E402
from loopmeas import MeasureError, rising_edges  # noqa: E402
from ringstart import ring_start  # noqa: E402
from spicerun import BenchError  # noqa: E402
from wrdata import WaveformError, read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------
CYCLES       = 10
EARLY        = 5                # cycles with the reference early
OFFSET       = 50e-12           # reference early, then late by as much
MEAN_CYCLES  = 4096             # modulator offset averaged as in a long lock
TAIL         = 0.3e-9           # run past the last divided edge
COLD_WAKE    = 15e-9            # wake below 0 C, see Run
PROBE        = "i(v.xcore.vpump)"

# The open-loop run stops after the first divided edge past OPEN_FROM (5.52 ns
# at tt, about 6.2 ns at ss). On ebb606a at tt the origin from that edge alone
# was within 0.4 ps of the mean of three, and the ring's frequency over 3 to
# 7 ns within 9 ppm of 3 to 16 ns, for 7/16 of the run.
OPEN_STOP    = 7e-9

# Ring-alone tuning runs end at 2.5 ns rather than 4 ns. The ring is settled
# to 0.05% by its fourth period, and on ebb606a at tt the mean frequency
# over 1 to 2.5 ns was within 16 ppm of 1 to 4 ns (0.03 mV of vtune).
TUNE_STOP    = 2.5e-9
SIDE         = 20e-3            # second tuning point, toward the target

# At 1 ps the closed run at tt gave the same counts and signs, the charge slope
# within 0.01% and every phase within 10 ps. The open-loop run does not finish at
# 1 ps ("timestep too small" near 11 ns), so that run was made from the 2 ps lock.
# At 3 ps (tt, against 2 ps on the same revision) the counts and signs were
# the same, every phase within 0.2 ps, every charge within 0.01 fC and the
# charge slope within 0.01%, for 384 s of CPU against 472 s.
STEP         = 3e-12


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

def temperature(header):
    value = os.environ.get("SIGNOFF_TEMP")
    if value:
        return float(value)
    match = re.search(r"(?im)^\.temp\s+([-\d.eE+]+)", pathlib.Path(header).read_text())
    if not match:
        raise BenchError(f"no .temp in {header}")
    return float(match[1])


def replace_once(text, pattern, replace, name):
    text, found = re.subn(pattern, replace, text)
    if found != 1:
        raise BenchError(f"{name}: no single line for {pattern}")
    return text


class Run(loop.Run):
    # Below 0 C every deck starts with uic, enables low, because the operating
    # point of loop_tune.sp and of the whole deck failed at ff and -40 C. div_clk
    # then starts at its reset level, high, or its first rise from 0 V would be
    # read as a divided edge. From uic the pump's source side stays off for about
    # 10 ns (sink 110 uA, source under 10 uA in the first three comparisons at
    # ff), so the wake of the open and closed runs is moved to COLD_WAKE.
    def __init__(self, *args):
        super().__init__(*args)
        self.cold = temperature(self.header) < 0
        self.starts = {}
        self.open_from = loop.OPEN_FROM
        self.open_stop = OPEN_STOP
        if self.cold:
            loop.WAKE = COLD_WAKE
            self.open_from += COLD_WAKE
            self.open_stop += COLD_WAKE

    def start_lines(self, bias, vco):
        if bias not in self.starts:
            self.starts[bias] = ring_start(self, bias=bias, vco=vco,
                                           name=f"ring_start_{bias.replace('.', '_')}")
        return self.starts[bias]

    def fill(self, template, **more):
        text = super().fill(template, **more)
        name = pathlib.Path(template).name
        if name == "loop_tune.sp":
            text = replace_once(text, r"(?im)^(\.tran\s+\S+\s+)\S+",
                                lambda match: f"{match[1]}{TUNE_STOP:.4g}", name)

        # The bias cell and the ring's gate filter (320 ns) start at their DC
        # values from the ring start deck, in every deck that holds them. The
        # loop templates carry the lines already.
        if re.search(r"(?im)^\.ic\b.*\bv\((xcore\.)?xbias\.", text):
            lines = []
        elif re.search(r"(?im)^xcore\s", text):
            lines = self.start_lines("xcore.xbias", "xcore.xvco")
        elif re.search(r"(?im)^xvco\s", text):
            lines = self.start_lines("xbias", "xvco")
        else:
            raise BenchError(f"{name}: neither the core nor the ring at the top")
        if lines:
            text = replace_once(text, r"(?im)^(\.tran\s)", lambda match: "\n".join(lines) + "\n"
                                + match[1], name)

        if not self.cold:
            return text
        start = " uic"
        if re.search(r"(?m)^[^*\n].*\bdiv_clk\b", text):
            start += f"\n.ic v(div_clk)={self.vdd:g}"
        return replace_once(text, r"(?im)^(\.tran\s.*?)\s*$", lambda match: match[1] + start,
                            name)


# -----------------------------------------------------------------------------
# Pump probe
# -----------------------------------------------------------------------------

def add_probe(run):
    """Core copy whose pump drives vctrl through a 0 V ammeter."""
    core = (run.folder / "core_loop.sp").read_text()
    core, found = re.subn(r"(?im)^(xcp\s.*\s)vctrl(\s+charge_pump)\s*$", r"\1pump_out\2", core)
    if found != 1:
        raise BenchError("no single pump instance driving vctrl in the core")
    probe = ("* Ammeter: a 0 V probe in series with the pump output, read by cyclemeas.py.\n"
             "Vpump    pump_out  vctrl  0\n")
    core = re.sub(r"(?im)^(\.ends\b.*)$", lambda match: probe + match[1], core, count=1)
    path = run.folder / "core_cycles.sp"
    path.write_text(core)
    return path


# -----------------------------------------------------------------------------
# Codes and lock voltage
# -----------------------------------------------------------------------------

def tune(run, target):
    """Lowest coarse setting whose band 31 passes the target at vdd/2, and its nearest band.

    Coarse 1 is tried first and the search moves down or up from it. The band
    is found by taking the period as linear in the band code between the two
    nearest measured bands, then closing on the adjacent pair around the
    target. A setting too slow to give five edges in its run (band 0 at ss)
    is entered as 0 Hz and the next probe is then taken by halving.
    """
    cache = {}

    def f(coarse, band):
        if (coarse, band) not in cache:
            try:
                cache[coarse, band] = loop.frequency(run, coarse, band, run.vdd / 2)
            except BenchError as error:
                if "edges after" not in str(error):
                    raise
                cache[coarse, band] = 0.0
        return cache[coarse, band]

    if f(1, 31) > target:
        coarse = 0 if f(0, 31) > target else 1
    else:
        for coarse in (2, 3):
            if f(coarse, 31) > target:
                break
        else:
            raise BenchError(f"no coarse setting passes {target / 1e9:.4f} GHz at vdd/2")

    # f(low) <= target < f(high); low is None while no band below the target is known
    low, high, probe = None, 31, 15
    while True:
        if f(coarse, probe) > target:
            high = probe
        else:
            low = probe
        if high == 0 or (low is not None and high - low == 1):
            break
        measured = sorted(band for (c, band) in cache if c == coarse)
        if low is None:
            a, b = high, min(band for band in measured if band > high)
        else:
            a, b = low, high
        floor = 0 if low is None else low + 1
        if f(coarse, a) > 0 and f(coarse, b) > 0:
            period_a, period_b = 1 / f(coarse, a), 1 / f(coarse, b)
            guess = a + round((1 / target - period_a) * (b - a) / (period_b - period_a))
        else:
            guess = (floor + high) // 2
        probe = min(max(guess, floor), high - 1)

    candidates = [high] if low is None else [low, high]
    band = min(candidates, key=lambda b: abs(f(coarse, b) - target))
    return coarse, band, cache


def ring_lock(run, coarse, band, target, middle):
    """Lock voltage and local gain of the ring alone from vdd/2 and one point beside it.

    The open-loop run of the whole deck then moves the voltage by the same
    gain, so a second secant step on the ring alone is not needed.
    """
    v0 = run.vdd / 2
    v1 = v0 + (SIDE if middle < target else -SIDE)
    f1 = loop.frequency(run, coarse, band, v1)
    gain = (f1 - middle) / (v1 - v0)
    if gain <= 0:
        raise BenchError(f"the ring does not speed up with vtune ({middle:.6g} Hz at "
                         f"{v0 * 1e3:.1f} mV, {f1:.6g} Hz at {v1 * 1e3:.1f} mV)")
    return v0 + (target - middle) / gain, gain


def open_loop(run, coarse, band, vtune):
    """loop.open_loop, stopped after the first settled divided edge.

    Returns the ring's mean frequency after open_from, the time at which the
    first divided edge would lie on the settled grid, and the reference
    driver's delay.
    """
    name = f"open_{vtune * 1e3:.2f}mV"
    run.ngspice("loop_open.sp", name, CORE=run.folder / "core_open.sp", VTUNE=f"{vtune:.6g}",
                STOP=f"{run.open_stop:.4g}", REF_HIGH=f"{0.5 / loop.FREF - loop.REF_EDGE:.4g}",
                REF_PERIOD=f"{1 / loop.FREF:.4g}", **loop.setting_fields(run, coarse, band))
    wave = run.folder / "open_wave.txt"
    if not wave.exists():
        raise BenchError(f"{name} wrote no waveform")
    kept = run.folder / f"{name}.txt"
    wave.rename(kept)
    table = np.loadtxt(kept, skiprows=1, ndmin=2)
    time, half = table[:, 0], run.vdd / 2

    fvco = loop.mean_frequency(run, kept, run.open_from, name)
    divided = rising_edges(time, table[:, 2], half)
    source = rising_edges(time, table[:, 3], half)
    ref = rising_edges(time, table[:, 4], half)
    if len(source) < 1 or len(ref) < 1:
        raise BenchError(f"{name}: no reference edges")
    loop.check_ratios(run, table, divided, name)

    ratios = loop.modulator_ratios(len(divided), run.n_int, run.frac)
    lag = np.concatenate(([0.0], np.cumsum(ratios[:-1]))) / fvco
    settled = divided > run.open_from
    if not settled.any():
        raise BenchError(f"{name}: no divided edge between {run.open_from * 1e9:g} and "
                         f"{run.open_stop * 1e9:g} ns")
    return fvco, float(np.mean(divided[settled] - lag[settled])), ref[0] - source[0]


def lock_point(run, target):
    """Codes, lock voltage and the open-loop state there, with the counts printed."""
    coarse, band, tried = tune(run, target)
    vlock, gain = ring_lock(run, coarse, band, target, tried[coarse, band])
    print(f"tune_runs = {len(tried)}")
    print("ring_runs = 1")
    print(f"coarse = {coarse}")
    print(f"band = {band}")

    # The whole-deck ring runs a few tens to hundreds of ppm off the ring alone,
    # so the one open-loop run at vlock is used to move vlock by the ring's local
    # gain. A residual of 1 mV drifts the phase by about 1.4 ps a cycle at tt,
    # and each sign is judged against the cycle's measured phase, so the check
    # stands.
    fvco, origin, ref_delay = open_loop(run, coarse, band, vlock)
    print(f"open_error_ppm = {(fvco / target - 1) * 1e6:.1f}")
    vlock += (target - fvco) / gain
    print(f"kvco_ghz_per_v = {gain / 1e9:.4g}")
    print(f"lock_mv = {vlock * 1e3:.2f}")
    print(f"ref_driver_ps = {ref_delay * 1e12:.2f}")
    return coarse, band, vlock, origin, ref_delay


# -----------------------------------------------------------------------------
# Reference with a phase jump
# -----------------------------------------------------------------------------

def reference_edges(run, origin, ref_delay, fvco):
    """Start times of the reference source, early for EARLY cycles, then late."""
    mean = loop.locked_offset(MEAN_CYCLES, run.n_int, run.frac)
    start = origin + mean - ref_delay - loop.REF_EDGE / 2
    shift = np.where(np.arange(CYCLES + 1) < EARLY, -OFFSET, OFFSET)
    edges = start + np.arange(CYCLES + 1) / loop.FREF + shift
    if edges[0] < 20e-12:
        raise BenchError(f"the first divided edge at {origin * 1e12:.0f} ps leaves no room "
                         "for the reference ahead of it")
    ratios = loop.modulator_ratios(CYCLES, run.n_int, run.frac)
    stop = origin + ratios.sum() / fvco + TAIL
    return edges, stop


def pwl(edges, vdd, high):
    points = ["0 0"]
    for t in edges:
        rise = t + loop.REF_EDGE
        points += [f"{t:.9g} 0", f"{rise:.9g} {vdd:g}", f"{rise + high:.9g} {vdd:g}",
                   f"{rise + high + loop.REF_EDGE:.9g} 0"]
    lines = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def cycles_deck(run, core, coarse, band, vlock, edges, stop):
    """loop_run.sp with the jumped reference and the probe current written out."""
    high = 0.5 / loop.FREF - loop.REF_EDGE
    text = run.fill(loop.BENCHES / "loop_run.sp", CORE=core, VLOCK=f"{vlock:.6g}",
                    STOP=f"{stop:.4g}", REF_DELAY=f"{edges[0]:.9g}", REF_HIGH=f"{high:.4g}",
                    REF_PERIOD=f"{1 / loop.FREF:.4g}", **loop.setting_fields(run, coarse, band))

    edits = [
        (r"(?im)^(Vref\s+ref_pulse\s+0\s+)pulse\(.*\)\s*$",
         lambda match: match[1] + pwl(edges, run.vdd, high)),
        (r"(?im)^(\.tran\s.*)$",
         lambda match: f".save {PROBE}\n" + match[1]),
        (r"(?im)^wrdata\s+loop_wave\.txt(.*)$",
         lambda match: f"wrdata cycles_wave.txt{match[1]} {PROBE}"),
    ]
    if run.cold:
        edits.append((r"(?im)^(\.ic\s+v\(xcore\.vtune\).*)$",
                      lambda match: f"{match[1]}\n.ic v(xcore.vctrl)={vlock:.6g} "
                                    f"v(xcore.nz)={vlock:.6g}"))
    for pattern, replace in edits:
        text, found = re.subn(pattern, replace, text)
        if found != 1:
            raise BenchError(f"loop_run.sp: no single line for {pattern}")
    deck = run.folder / "cycles.sp"
    deck.write_text(text)
    return deck


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench(run):
    target = run.ratio * loop.FREF

    loop.prepare(run)
    core = add_probe(run)

    coarse, band, vlock, origin, ref_delay = lock_point(run, target)

    edges, stop = reference_edges(run, origin, ref_delay, target)
    deck = cycles_deck(run, core, coarse, band, vlock, edges, stop)
    sys.stdout.flush()
    run.run_deck(deck)
    wave = run.folder / "cycles_wave.txt"
    if not wave.exists() or wave.stat().st_size == 0:
        raise BenchError("the cycles run wrote no waveform")

    figures, rows = cyclemeas.measure(read_wrdata(wave), run.vdd, loop.FREF, PROBE,
                                      cycles=CYCLES, out="v(xcore.out)")
    expected = loop.modulator_ratios(CYCLES, run.n_int, run.frac)
    if not np.array_equal(rows["ratio"], expected):
        raise BenchError(f"the divider saw ratios {rows['ratio'].tolist()}, the modulator "
                         f"model gives {expected.tolist()}")
    cyclemeas.report(figures, rows)


def main():
    parser = argparse.ArgumentParser(description="Ten locked Mitrel reference cycles on "
                                                 "transistors, with mash2 in d_cosim.")
    parser.add_argument("--core", default=str(ROOT / "circuits" / "mitrel_core.sp"))
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="maximum step in ps")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, "
                     "or --header, --netlist and --dir")

    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run = Run(folder, pathlib.Path(args.header).resolve(),
                   pathlib.Path(args.netlist).resolve(), set(),
                   pathlib.Path(args.core).resolve(), args.step * 1e-12)

    status = 0
    try:
        bench(run)
    except (BenchError, MeasureError, WaveformError, subprocess.CalledProcessError, OSError,
            ValueError, KeyError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"step_ps = {args.step:g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
