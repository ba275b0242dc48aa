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
from loopmeas import MeasureError  # noqa: E402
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

# At 1 ps the closed run at tt gave the same counts and signs, the charge slope
# within 0.01% and every phase within 10 ps. The open-loop run does not finish at
# 1 ps ("timestep too small" near 11 ns), so that run was made from the 2 ps lock.
# At 3 ps (tt, against 2 ps on the same revision) the counts and signs were
# the same, every phase within 0.2 ps, every charge within 0.01 fC and the
# charge slope within 0.01%, for 384 s of CPU against 472 s.
# At 4 and 5 ps (1bdab24, tt) the counts and signs held, but the lock voltage
# moved by 1.2 and 2.8 mV, phases by up to 0.3 and 1.1 ps and charges by up
# to 0.02 and 0.06 fC, for 487 and 445 s against 506 s at 3 ps, so the step
# stays at 3 ps.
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
        self.tune_stop = self.search_stop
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

    state = loop.lock_point(run, target)

    edges, stop = reference_edges(run, state["origin"], state["ref_delay"], target)
    deck = cycles_deck(run, core, state["coarse"], state["band"], state["vlock"], edges, stop)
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
