#!/usr/bin/env python3
# =============================================================================
# loop.py  Closed-loop bench with mash2 in co-simulation
# =============================================================================

import argparse
import importlib.util
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

sys.path.insert(0, str(ROOT / "scripts"))
import cyclemeas  # noqa: E402
import loopmeas  # noqa: E402
import trimcode  # noqa: E402
from loopmeas import rising_edges  # noqa: E402
from ringstart import ring_start  # noqa: E402
from spicerun import BenchError, SpiceRun, corner_param  # noqa: E402

BLOCKS = ["bias", "pfd", "charge_pump", "loop_filter", "vctrl_monitor", "vco", "clock_buffer",
          "div2", "phase_select", "modulus_counter", "retime"]

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
FREF         = 250e6
RATIO        = 19.37
TRIM         = 40               # reset code of cp_trim, for benches that do not calibrate
FINE         = 64               # middle of the fine DAC
PHASE_STEP   = 100e-12          # reference early, so the divider starts late
RESET_RATIO  = 20               # mash2 leaves reset at the calibration ratio
REF_EDGE     = 40e-12           # edges of the reference pulse source
WAKE         = 50e-12
# The default run lasts the model's settling time from the same state, plus
# the 16 cycles that the final mean takes and SPARE cycles, because the
# transistor loop settled 16, 12 and 24 ns after the model at tt, ss and ff
# (13d577b).
STOP         = None
SPARE        = 8
CPU_LIMIT    = 1800             # whole bench, s
MODEL_CYCLES = 150              # model run that sizes the transistor run
MEAN_CYCLES  = 4096             # modulator offset averaged as in a long lock
OPEN_STOP    = 14e-9            # open_loop of the settle bench, three settled divided edges
OPEN_FROM    = 3e-9
TUNE_FROM    = 1e-9
TUNE_STOP    = 4e-9             # trim preset runs and the settle bench's tuning
SIDE         = 20e-3            # second ring-only point, toward the target
DRIFT_PPM    = 60               # ring drift allowed over the open-loop window
PROBE        = "i(v.xcore.vpump)"
PUMP_OFFSET  = -5.1e-12         # static offset of the pump_lock bench at tt

# Converged at a 2 ps maximum step: the open-loop frequency of the transistor
# oscillator at the lock voltage moved by 0.03% at 1 ps. The 1 ps open-loop
# run stopped with "timestep too small" at a reference edge near 11 ns, so
# that comparison covers 3 to 11 ns against 3 to 14 ns.
# The loop ran at 3 ps until LOOP_STEP: on this deck the cycles bench at 3 ps against 2 ps
# (tt) gave every divided-edge phase within 0.2 ps and every pump charge
# within 0.01 fC over ten locked cycles, for 81% of the CPU. At 3 ps and
# 200 ns the loop read lock_tt 85.4 ns and model_match_tt 6.01% (ebb606a),
# against 77.4 ns and 5.50% at 2 ps and 300 ns (a single run before it); the two changes
# were made together and their shares are not separated.
STEP         = 3e-12

# The open-loop and closed-loop decks of this bench run at 4 ps, 51 steps a
# period at the 4.84 GHz target. The first 12 ns of the
# closed-loop deck at tt (d0aed41) took 16792 Newton iterations at 3 ps and
# 13033 at 4 ps with reltol 2e-3 (21217 at 2 ps). The ring ran 1035 ppm
# slower at 4 ps than at 2 ps, 1192 ppm with reltol 2e-3, and 462 ppm at
# 3 ps. The open-loop run sets the lock voltage at the same step and
# tolerance, so the loop starts on its lock frequency either way. The
# tuning and trim decks stay at STEP, as do the other benches that import it.
# reltol 2e-3 is not used, because with it and 4 ps the closed loop at ff
# stopped with "timestep too small" at 13.45 ns (e0793e6).
#
# At ff the closed loop stopped at 4 ps 17 ps after a divided edge, where
# swallow rose into xselect.xmove while its series node was charged. The
# first Newton step threw that node below ground and, as the kit's OSDI
# models limit no voltage, the iteration diverged, and every shorter retry
# started from the diverged point. phase_select now puts swallow next to
# the output of that gate, and the cut ff deck runs through at 4 ps. A stop
# at LOOP_STEP still runs the open loop that sets the lock voltage, the
# model and the closed loop again at STEP. KLU stops first, so it is kept.
LOOP_STEP    = 4e-12
LOOP_OPTIONS = ""

CPU_PER_DEVICE_STEP = 20e-6
GMIN_SKIP    = " gminsteps=0"    # on the .options line of every deck below

# Ring-alone search runs measure from 1 ns over SEARCH_PERIODS periods of the
# target (2.45 ns at 4.84 GHz). The ring is settled to 0.05% by its fourth
# period, and on ebb606a at tt the mean frequency over 1 to 2.5 ns was within
# 16 ppm of 1 to 4 ns (0.03 mV of vtune).
SEARCH_PERIODS = 7

# The open-loop run covers two divided cycles after the first one, so that the
# grid origin averages at least two settled edges and the drift is taken over
# about 10 ns.
OPEN_CYCLES  = 2

# The held state runs with the ring and dividers in reset. From zero the pump's
# source side stays off for about 10 ns at ff, so 16 ns are given. The start
# from zero stopped with "timestep too small" where mash2 leaves reset, at a
# 20 ps maximum step at tt (165 ps) and at 5 ps at ff (20 ps). At 2 ps it ran
# through at ff.
STATE_STOP   = 16e-9
STATE_STEP   = 2e-12

# block measurements that the loop-only model needs besides the open-loop points
MODEL_PARTS  = ("dc", "pfd", "divider", "monitor")

# The ring's gate filter (Rgate and Cgate of circuits/vco.sp) settles in the
# held state with the ring stopped, and a running ring moves its level. The
# loop bench reads the gate's slope in a short open-loop run, moves the held
# gate by the distance that slope heads for, and runs the open loop again
# from there. On the open-loop deck at ff (78ba7a9) the gate fell 0.69 uV/ns
# over 3 to 13.2 ns and the ring drifted 31.9 ppm. With the gate moved by
# -154 uV it fell 0.068 uV/ns, the drift read -5.0 ppm and the ring ran
# 1224 ppm faster at the same vtune. The fits over 3 to 8 ns and 3 to 13.2 ns
# gave levels within 2 uV of each other.
GATE_NODE    = "xcore.xvco.bias_gate"
GATE_VECTORS = "v(xcore.xvco.bias_gate) v(xcore.ib_vco)"
GATE_TAU     = 40e3 * 8e-12     # at res_scale = cap_scale = 1
GATE_PERIODS = 2                # ring periods a gate mean, for the alternating periods
GATE_STOP    = 8e-9             # gate run, slope fitted from OPEN_FROM


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

# Instance paths of the bias cell and ring, at the top of a deck and inside the core
START_PATHS  = {"START": ("xbias", "xvco", ""), "START_CORE": ("xcore.xbias", "xcore.xvco", "xcore.")}
START_ITEMS  = 4                # node values on one .ic line


def start_items(lines):
    """The v(node)=value items of .ic lines."""
    items = []
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".ic":
            raise BenchError(f"not an .ic line: {line!r}")
        items += words[1:]
    return items


def keep_started(items, bias, vco, parent, bias_real, vco_real):
    """.ic lines for the transistor blocks only.

    A stand-in has none of the nodes, so the bias cell's nodes go with a bias
    stand-in, and the filter node and ib_vco with a ring stand-in, which does
    not load ib_vco.
    """
    kept = []
    for item in items:
        node = item.partition("=")[0].lower()
        if node.startswith(f"v({bias}.") and not bias_real:
            continue
        if (node.startswith(f"v({vco}.") or node == f"v({parent}ib_vco)") and not vco_real:
            continue
        kept.append(item)
    return [".ic " + " ".join(kept[index:index + START_ITEMS])
            for index in range(0, len(kept), START_ITEMS)]


# filter nodes, and the probe beside vctrl, that a held state moves to the control voltage
FILTER_NODES = ("xcore.vctrl", "xcore.nz", "xcore.vtune", "xcore.pump_out")

# Nodes set by a source of the deck get no .ic. rst_n feeds only a bridge, so
# under KLU it has no diagonal element to hold an .ic, and the run stopped
# with "out of memory".
SOURCE_NODES = re.compile(r"^(on|off|wake|rst_n|coarse\d|band\d|fine\d|trim\d)$")


def read_state(path, vdd):
    """Node voltages at the last point of a wrdata file of every vector.

    Time columns, branch currents and device-internal nodes (with '#') are
    left out.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no data row")
    names, last = lines[0], lines[-1]
    if len(last) != len(names):
        raise BenchError(f"{path.name}: {len(last)} values under {len(names)} names")
    values = {}
    for name, word in zip(names, last):
        if name == "time" or "#" in name or name.startswith("i(") or SOURCE_NODES.match(name):
            continue
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{path.name}: {name} reads {word!r}") from None
        if not np.isfinite(value) or abs(value) > 2 * vdd:
            raise BenchError(f"{path.name}: {name} at {value:g} V")
        values[name.lower()] = value
    missing = [node for node in FILTER_NODES if node not in values]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    return values


def state_lines(values, level):
    """.ic lines for every node of a held state, the filter moved to level.

    The filter nodes keep their differences (gate leakage drops about 0.3 mV
    across R3) and come first, on one line of their own.
    """
    shift = level - values["xcore.vctrl"]
    moved = [f"v({node})={values[node] + shift:.9g}" for node in FILTER_NODES]
    others = [f"v({node})={value:.9g}" for node, value in sorted(values.items())
              if node not in FILTER_NODES]
    return [".ic " + " ".join(moved)] + [".ic " + " ".join(others[index:index + START_ITEMS])
                                         for index in range(0, len(others), START_ITEMS)]


class Run(SpiceRun):
    def __init__(self, folder, header, netlist, standins, core, step):
        super().__init__(folder, header, netlist)
        self.standins = standins
        self.core = core
        self.step = step
        self.loop_step = step
        self.loop_options = ""
        self.prefix = ""
        self.measurements = None
        self.set_ratio(RATIO)
        self.trim = TRIM
        self.trim_clipped = False
        self.phase_step = PHASE_STEP
        self.stop = STOP
        self.tune_stop = TUNE_STOP
        self.open_from = OPEN_FROM
        self.starts = {}
        self.state = None
        self.figures = {}
        self.gate = None

    def start(self, key):
        """.ic lines that start the bias cell and the ring's gate filter at DC.

        A deck that starts from zero needs them, because the filter takes
        320 ns a time constant. A deck that starts from an operating point
        gets the same nodes held while it is solved.
        """
        bias, vco, parent = START_PATHS[key]
        if key not in self.starts:
            lines = ring_start(self, bias=bias, vco=vco, name=f"ring_{key.lower()}")
            self.starts[key] = start_items(lines)
        lines = keep_started(self.starts[key], bias, vco, parent,
                             self.subcircuit("bias") == "bias", self.subcircuit("vco") == "vco")
        return "\n".join(lines) if lines else "* no transistor bias cell or ring to start"

    def set_ratio(self, ratio):
        """Ratio and the windows that follow the target frequency."""
        self.n_int = int(np.floor(ratio))
        self.frac = int(round((ratio - self.n_int) * 2**24))
        if self.frac == 2**24:
            self.n_int, self.frac = self.n_int + 1, 0
        self.ratio = self.n_int + self.frac / 2**24
        target = self.ratio * FREF
        self.search_stop = TUNE_FROM + SEARCH_PERIODS / target
        self.open_stop = WAKE + (RESET_RATIO + OPEN_CYCLES * self.ratio) / target + 1e-9

    def fields(self):
        values = super().fields()
        values.update({
            "STANDINS": BENCHES / "standins.sp",
            "KITCELLS": self.folder / "kitcells.sp",
            "MASH2":    BENCHES / "loop_mash2.sp",
            "STEP":     f"{self.step:.4g}",
            "LOOP_STEP": f"{self.loop_step:.4g}",
            "LOOP_OPTIONS": self.loop_options,
            "TUNE_STOP": f"{self.tune_stop:.4g}",
            "HALF":     f"{self.vdd / 2:.6g}",
            "WAKE":     f"{WAKE:.4g}",
            "WAKE_HIGH": f"{WAKE + 20e-12:.4g}",
            "REF_EDGE": f"{REF_EDGE:.4g}",
        })
        for block in BLOCKS:
            values[block.upper()] = self.subcircuit(block)
        return values

    def fill(self, template, **more):
        # the start's operating point runs only for a deck that asks for it
        text = pathlib.Path(template).read_text()
        for key in START_PATHS:
            if f"@{key}@" in text and key not in more:
                more[key] = self.start(key)
        if "@STATE@" in text and "STATE" not in more:
            if self.state is None:
                raise BenchError(f"{pathlib.Path(template).name} needs the held state first")
            level = float(more.get("VLOCK", more.get("VTUNE")))
            more["STATE"] = "\n".join(state_lines(self.state, level))
        return super().fill(template, **more)

    def subcircuit(self, block):
        return f"{block}_standin" if block in self.standins else block

    def ngspice(self, template, name, **fields):
        return super().ngspice(BENCHES / template, name, **fields)

    def run_deck(self, deck):
        """A deck that skips gmin stepping is run again with it if source stepping fails."""
        try:
            return super().run_deck(deck)
        except BenchError:
            deck = pathlib.Path(deck)
            text = deck.read_text()
            log = self.folder / f"{deck.stem}.log"
            log = log.read_text() if log.exists() else ""
            if (GMIN_SKIP not in text or "Starting source stepping" not in log
                    or "Source stepping completed" in log):
                raise
        print(f"{deck.stem}: source stepping failed, run again with gmin stepping",
              file=sys.stderr)
        deck.write_text(text.replace(GMIN_SKIP, ""))
        return super().run_deck(deck)


def prepare(run):
    folder = run.folder

    # the kit buffers behind the co-simulation bridges
    subprocess.run([sys.executable, str(ROOT / "scripts" / "kitcell.py"), "BUFx2_ASAP7_75t_R",
                    "-o", str(folder / "kitcells.sp")], check=True)

    # ngspice lowers the case of sim_args, so the image gets a lower-case name here
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "mash2_cosim.vvp"),
                    f"-Pmash2_cosim.N_INT={run.n_int}", f"-Pmash2_cosim.FRAC={run.frac}",
                    str(ROOT / "rtl" / "mash2.sv"), str(BENCHES / "mash2_cosim.sv")],
                   check=True)

    # continuation lines are joined so that every instance is one line
    core = re.sub(r"\n\+", " ", run.core.read_text())
    for block in BLOCKS:
        core = re.sub(rf"(?im)^(x\S+\s.*\s){block}\s*$", rf"\g<1>{run.subcircuit(block)}", core)
    (folder / "core_loop.sp").write_text(core)

    # open loop: no pump, filter held
    held = re.sub(r"(?im)^xcp\s.*$", "", core)
    held = re.sub(r"(?im)^(xfilter\s.*\s)\S+\s*$", r"\g<1>loop_filter_hold", held)
    (folder / "core_open.sp").write_text(held)

    # whole loop with a 0 V ammeter between the pump and vctrl
    probed, found = re.subn(r"(?im)^(xcp\s.*\s)vctrl(\s+\S+)\s*$", r"\g<1>pump_out\g<2>", core)
    if found != 1:
        raise BenchError("no single pump instance driving vctrl in the core")
    probed = re.sub(r"(?im)^(\.ends\b.*)$", lambda match: "Vpump    pump_out  vctrl  0\n"
                    + match[1], probed, count=1)
    (folder / "core_probe.sp").write_text(probed)

    # The open loop holds vtune by a source. Left free, R3 and C3 (13 ns)
    # relax the kick that the ring's start gives vtune, which moved the ring
    # by -128 ppm over 3 to 13 ns at tt.
    idle = re.sub(r"(?im)^(\.ends\b.*)$", lambda match: "Vhold    vtune  vss  {vhold}\n"
                  + match[1], probed, count=1)
    (folder / "core_idle.sp").write_text(idle)


def code_fields(prefix, value, bits, vdd):
    return {f"{prefix}{k}": (vdd if value >> k & 1 else 0) for k in range(bits)}


def setting_fields(run, coarse, band):
    return (code_fields("COARSE", coarse, 2, run.vdd) | code_fields("BAND", band, 5, run.vdd)
            | code_fields("FINE", FINE, 7, run.vdd) | code_fields("TRIM", run.trim, 6, run.vdd))


# -----------------------------------------------------------------------------
# 1 Tuning: coarse and band nearest the target at vdd/2
# -----------------------------------------------------------------------------

def frequency(run, coarse, band, vtune):
    fields = setting_fields(run, coarse, band)
    name = f"tune_c{coarse}_b{band}"
    wave = run.folder / f"{name}.txt"
    run.ngspice("loop_tune.sp", name, VTUNE=f"{vtune:.6g}", WAVE=wave.name, **fields)
    return mean_frequency(run, wave, TUNE_FROM, name)


def mean_frequency(run, wave, start, name):
    if not wave.exists():
        raise BenchError(f"{name} wrote no waveform")
    table = np.loadtxt(wave, skiprows=1, ndmin=2)
    edges = rising_edges(table[:, 0], table[:, 1], run.vdd / 2)
    edges = edges[edges > start]
    if len(edges) < 5:
        raise BenchError(f"{name}: the oscillator gave {len(edges)} edges after {start * 1e9:g} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def band_search(run, target):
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
                cache[coarse, band] = frequency(run, coarse, band, run.vdd / 2)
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


# -----------------------------------------------------------------------------
# 2 Lock voltage: ring secant, one open-loop run
# -----------------------------------------------------------------------------

def check_ratios(run, table, divided, name):
    """The ratios on m2..s0 before each divided edge must follow the modulator model."""
    half = run.vdd / 2
    index = np.searchsorted(table[:, 0], divided, side="left") - 1
    bits = (table[index, 5:10] > half).astype(int)
    seen = 16 * bits[:, 0] + 8 * bits[:, 1] + 4 * bits[:, 2] + 2 * bits[:, 3] + bits[:, 4]
    expected = modulator_ratios(len(seen), run.n_int, run.frac)
    if not np.array_equal(seen, expected):
        raise BenchError(f"{name}: divider saw ratios {seen.tolist()}, modulator model gives "
                         f"{expected.tolist()}")


def open_loop(run, coarse, band, vtune):
    fields = setting_fields(run, coarse, band)
    name = f"open_{vtune * 1e3:.2f}mV"
    run.ngspice("loop_open.sp", name, CORE=run.folder / "core_open.sp", VTUNE=f"{vtune:.6g}",
                STOP=f"{OPEN_STOP:.4g}", REF_HIGH=f"{0.5 / FREF - REF_EDGE:.4g}",
                REF_PERIOD=f"{1 / FREF:.4g}", **fields)
    wave = run.folder / "open_wave.txt"
    if not wave.exists():
        raise BenchError(f"{name} wrote no waveform")
    table = np.loadtxt(wave, skiprows=1)
    wave.rename(run.folder / f"{name}.txt")
    time = table[:, 0]
    half = run.vdd / 2

    fvco = mean_frequency(run, run.folder / f"{name}.txt", OPEN_FROM, name)

    divided = rising_edges(time, table[:, 2], half)
    source = rising_edges(time, table[:, 3], half)
    ref = rising_edges(time, table[:, 4], half)
    if len(divided) < 2 or len(source) < 1 or len(ref) < 1:
        raise BenchError(f"{name}: no divided or reference edges")
    ref_delay = ref[0] - source[0]
    check_ratios(run, table, divided, name)
    return fvco, grid_origin(run, divided, fvco, name), ref_delay


def grid_origin(run, divided, fvco, name):
    """Where the first divided edge would lie on the grid of the settled ring.

    The ring runs slow for its first ten or so periods after the wake, which
    puts the later divided edges about 14 ps behind the first one at tt.
    """
    return open_origin(run, divided, fvco, OPEN_FROM, 3, name)


def open_origin(run, divided, fvco, start, least, name):
    """Grid origin from the divided edges after start, refused with fewer than least."""
    ratios = modulator_ratios(len(divided), run.n_int, run.frac)
    try:
        return loopmeas.grid_origin(divided, ratios, fvco, start, least)
    except loopmeas.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


def ring_lock(run, coarse, band, target, middle):
    """Lock voltage and local gain of the ring alone from vdd/2 and one point beside it."""
    v0 = run.vdd / 2
    v1 = v0 + (SIDE if middle < target else -SIDE)
    f1 = frequency(run, coarse, band, v1)
    gain = (f1 - middle) / (v1 - v0)
    if gain <= 0:
        raise BenchError(f"the ring does not speed up with vtune ({middle:.6g} Hz at "
                         f"{v0 * 1e3:.1f} mV, {f1:.6g} Hz at {v1 * 1e3:.1f} mV)")
    return v0 + (target - middle) / gain, gain


def report_counts(name, log):
    """Time points and Newton iterations of one deck, which do not depend on the load."""
    counts = loopmeas.solver_counts(log)
    print(f"{name}_timepoints = {counts['timepoints']:.0f}")
    print(f"{name}_iterations = {counts['iterations']:.0f}")
    print(f"{name}_analysis_s = {counts['seconds']:.1f}")
    return counts


def held_state(run, coarse, band, vctrl):
    """Every node of the whole deck after STATE_STOP with the ring and dividers in reset."""
    wave = run.folder / "state_wave.txt"
    wave.unlink(missing_ok=True)
    log = run.ngspice("loop_state.sp", "state", CORE=run.folder / "core_probe.sp",
                      VCTRL=f"{vctrl:.6g}", STATE_STEP=f"{STATE_STEP:.4g}",
                      STATE_STOP=f"{STATE_STOP:.4g}", STATE_KEEP=f"{STATE_STOP - 3 * STATE_STEP:.4g}",
                      **setting_fields(run, coarse, band))
    run.state = read_state(wave, run.vdd)
    print(f"state_nodes = {len(run.state)}")
    report_counts("state", log)
    return run.state


def ring_drift(edges, start):
    """Relative change of the mean frequency from the first to the second half after start.

    Both halves hold the same even number of periods, because the first
    divider makes the ring's periods alternate.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > start]
    half = (len(edges) - 1) // 2
    half -= half % 2
    if half < 4:
        raise BenchError(f"the oscillator gave {len(edges)} edges after {start * 1e9:g} ns")
    first = half / (edges[half] - edges[0])
    second = half / (edges[2 * half] - edges[half])
    return second / first - 1


def open_point(run, coarse, band, vtune):
    """Open-loop run from the held state, detector off, to run.open_stop.

    Returns the ring's mean frequency after run.open_from, the time at which
    the first divided edge would lie on the settled grid, and the reference
    driver's delay. The run fails on more than DRIFT_PPM of ring drift. With
    a transistor ring, run.gate is set to the gate filter's level and slope.
    """
    name = f"open_{vtune * 1e3:.2f}mV"
    wave = run.folder / "idle_wave.txt"
    wave.unlink(missing_ok=True)
    real_ring = run.subcircuit("vco") == "vco"
    log = run.ngspice("loop_idle.sp", name, CORE=run.folder / "core_idle.sp", VTUNE=f"{vtune:.6g}",
                      STOP=f"{run.open_stop:.4g}", REF_HIGH=f"{0.5 / FREF - REF_EDGE:.4g}",
                      REF_PERIOD=f"{1 / FREF:.4g}", GATE=GATE_VECTORS if real_ring else "",
                      **setting_fields(run, coarse, band))
    if not wave.exists():
        raise BenchError(f"{name} wrote no waveform")
    kept = run.folder / f"{name}.txt"
    wave.rename(kept)
    table = np.loadtxt(kept, skiprows=1, ndmin=2)
    time, half = table[:, 0], run.vdd / 2
    report_counts(getattr(run, "prefix", "") + "open", log)

    fvco = mean_frequency(run, kept, run.open_from, name)
    ring_edges = rising_edges(time, table[:, 1], half)
    drift = ring_drift(ring_edges, run.open_from)
    print(f"{getattr(run, 'prefix', '')}open_drift_ppm = {drift * 1e6:.1f}")
    if real_ring:
        run.gate = gate_trend(time, table[:, 10], ring_edges, run.open_from)
    if abs(drift) > DRIFT_PPM * 1e-6:
        raise BenchError(f"{name}: the ring drifts by {drift * 1e6:.1f} ppm from "
                         f"{run.open_from * 1e9:g} to {run.open_stop * 1e9:.4g} ns")
    divided = rising_edges(time, table[:, 2], half)
    source = rising_edges(time, table[:, 3], half)
    ref = rising_edges(time, table[:, 4], half)
    if len(source) < 1 or len(ref) < 1:
        raise BenchError(f"{name}: no reference edges")
    check_ratios(run, table, divided, name)

    origin = open_origin(run, divided, fvco, run.open_from, OPEN_CYCLES, name)
    return fvco, origin, ref[0] - source[0]


def gate_trend(time, gate, edges, start):
    """Level and slope of the gate filter node after start, from its mean over ring periods.

    The mean is taken over GATE_PERIODS ring periods at a time, which removes
    the ripple that the running ring couples onto the node, and a straight
    line through those means gives the slope. The level is the line's value
    at the middle of the means.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > start][::GATE_PERIODS]
    if len(edges) < 5:
        raise BenchError(f"too few ring periods after {start * 1e9:g} ns for the gate's slope")
    middles, means = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time > first) & (time < last)
        times = np.concatenate(([first], time[inside], [last]))
        values = np.interp(times, time, gate)
        middles.append((first + last) / 2)
        means.append(np.trapezoid(values, times) / (last - first))
    slope, intercept = np.polyfit(middles, means, 1)
    middle = float(np.mean(middles))
    return {"level": float(intercept + slope * middle), "slope": float(slope), "time": middle}


def gate_run(run, coarse, band, vtune):
    """Short open-loop run from the held state that sets run.gate, the gate filter's trend."""
    name = f"gate_{vtune * 1e3:.2f}mV"
    wave = run.folder / "idle_wave.txt"
    wave.unlink(missing_ok=True)
    log = run.ngspice("loop_idle.sp", name, CORE=run.folder / "core_idle.sp", VTUNE=f"{vtune:.6g}",
                      STOP=f"{GATE_STOP:.4g}", REF_HIGH=f"{0.5 / FREF - REF_EDGE:.4g}",
                      REF_PERIOD=f"{1 / FREF:.4g}", GATE=GATE_VECTORS,
                      **setting_fields(run, coarse, band))
    if not wave.exists():
        raise BenchError(f"{name} wrote no waveform")
    kept = run.folder / f"{name}.txt"
    wave.rename(kept)
    table = np.loadtxt(kept, skiprows=1, ndmin=2)
    report_counts("gate", log)
    edges = rising_edges(table[:, 0], table[:, 1], run.vdd / 2)
    print(f"gate_drift_ppm = {ring_drift(edges, run.open_from) * 1e6:.1f}")
    run.gate = gate_trend(table[:, 0], table[:, 10], edges, run.open_from)
    return run.gate


def gate_shift(trend, tau):
    """Move of the held gate level that starts the running ring on its settled gate.

    The ring's start kicks the gate and the filter then relaxes from there
    with time constant tau, so the whole distance left at the start is
    tau times the slope, carried back from the middle of the fit.
    """
    if trend is None:
        raise BenchError("no gate trend from the open-loop run")
    return tau * trend["slope"] * np.exp(trend["time"] / tau)


def lock_point(run, target, setting=None, calibrate=None, settle_gate=False):
    """Codes, lock voltage and the open-loop state there, with the counts printed.

    The whole-deck ring runs a few tens to hundreds of ppm off the ring alone,
    so the one open-loop run at the ring's lock voltage is used to move that
    voltage by the ring's local gain. The state's two points lie on that gain
    line through the open-loop point, for the model's tuning. calibrate, if
    given, sets the trim code from the chosen setting before the held state
    is taken. settle_gate starts the ring's gate filter where the running
    ring takes it, from a first open-loop run.
    """
    if setting:
        coarse, band = setting
        tried = {(coarse, band): frequency(run, coarse, band, run.vdd / 2)}
    else:
        coarse, band, tried = band_search(run, target)
    vring, gain = ring_lock(run, coarse, band, target, tried[coarse, band])
    print(f"tune_runs = {len(tried)}")
    print("ring_runs = 1")
    print(f"coarse = {coarse}")
    print(f"band = {band}")

    if calibrate:
        calibrate(run, coarse, band)
    held_state(run, coarse, band, vring)
    if settle_gate and run.subcircuit("vco") == "vco":
        if GATE_NODE not in run.state:
            raise BenchError(f"the held state lacks {GATE_NODE}")
        gate_run(run, coarse, band, vring)
        tau = (GATE_TAU * corner_param(run.header, "res_scale", 1.0)
               * corner_param(run.header, "cap_scale", 1.0))
        shift = gate_shift(run.gate, tau)
        print(f"gate_slope_uv_per_ns = {run.gate['slope'] * 1e-3:.4f}")
        print(f"gate_shift_uv = {shift * 1e6:.2f}")
        run.state[GATE_NODE] += shift
    return open_lock(run, coarse, band, vring, gain, target, settle_gate)


def open_lock(run, coarse, band, vring, gain, target, settle_gate=False):
    """Lock voltage from one open-loop run at the ring's lock voltage, moved by its gain."""
    fvco, origin, ref_delay = open_point(run, coarse, band, vring)
    tag = getattr(run, "prefix", "")
    if settle_gate and run.gate is not None:
        print(f"{tag}open_gate_slope_uv_per_ns = {run.gate['slope'] * 1e-3:.4f}")
    vlock = vring + (target - fvco) / gain
    print(f"{tag}open_error_ppm = {(fvco / target - 1) * 1e6:.1f}")
    print(f"{tag}kvco_ghz_per_v = {gain / 1e9:.4g}")
    print(f"{tag}lock_mv = {vlock * 1e3:.2f}")
    print(f"{tag}ref_driver_ps = {ref_delay * 1e12:.2f}")
    return {"coarse": coarse, "band": band, "vlock": vlock, "vring": vring, "gain": gain,
            "points": [(vring, fvco), (vring + 0.01, fvco + 0.01 * gain)],
            "origin": origin, "ref_delay": ref_delay, "ratio": run.ratio,
            "trim": run.trim, "phase_step": run.phase_step}


# -----------------------------------------------------------------------------
# 3 Loop run
# -----------------------------------------------------------------------------

def modulator_ratios(count, n_int, frac):
    """The ratios that mash2 hands the divider from reset, one per divided cycle."""
    ratios = [RESET_RATIO]
    first = second = carry_last = 0
    while len(ratios) < count:
        first += frac
        carry1, first = first >> 24, first & 0xFFFFFF
        second += first
        carry2, second = second >> 24, second & 0xFFFFFF
        ratios.append(n_int + carry1 + carry2 - carry_last)
        carry_last = carry2
    return np.array(ratios[:count])


def locked_offset(count, n_int, frac):
    """Mean lag of the divided edges behind a grid at fref when the mean ratio is exact."""
    ratio = n_int + frac / 2**24
    excess = modulator_ratios(count, n_int, frac) - ratio
    offsets = np.concatenate(([0.0], np.cumsum(excess)[:-1])) / (ratio * FREF)
    return float(np.mean(offsets))


def count_devices(paths, top):
    """Transistors under one subcircuit, every instance counted."""
    own, children, stack = {}, {}, []
    for path in paths:
        for line in pathlib.Path(path).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                stack.append(words[1].lower())
                own.setdefault(stack[-1], 0)
                children.setdefault(stack[-1], [])
            elif head.startswith(".ends") and stack:
                stack.pop()
            elif stack and head.startswith("n"):
                own[stack[-1]] += 1
            elif stack and head.startswith("x"):
                name = [word for word in words if "=" not in word][-1].lower()
                children[stack[-1]].append(name)

    def count(name):
        return own.get(name, 0) + sum(count(child) for child in children.get(name, []))

    return count(top.lower())


def loop_run(run, coarse, band, vlock, origin, ref_delay):
    # Every settled divided edge of the open-loop run at vlock falls on
    # origin + k/fref plus the modulator's own offset. In lock the reference
    # sits on the mean of that offset, so it is laid there, less the step.
    offset = locked_offset(int(run.stop * FREF), run.n_int, run.frac)
    # ref_delay runs from the source's mid-rail crossing, half an edge after the pulse starts
    delay = origin + offset - run.phase_step - ref_delay - REF_EDGE / 2
    if delay < 20e-12:
        raise BenchError(f"the first divided edge at {origin * 1e12:.0f} ps leaves no room "
                         "for the reference ahead of it")
    fields = setting_fields(run, coarse, band)
    run.ngspice("loop_run.sp", "loop", CORE=run.folder / "core_loop.sp", VLOCK=f"{vlock:.6g}",
                STOP=f"{run.stop:.4g}", REF_DELAY=f"{delay:.6g}",
                REF_HIGH=f"{0.5 / FREF - REF_EDGE:.4g}", REF_PERIOD=f"{1 / FREF:.4g}", **fields)
    wave = run.folder / "loop_wave.txt"
    if not wave.exists() or wave.stat().st_size == 0:
        raise BenchError("the loop run wrote no waveform")
    return wave


def reference_start(run, origin, ref_delay):
    """Start of the reference pulse and its first mid-rail edge at ref.

    Every settled divided edge of the open-loop run at vlock falls on
    origin + k/fref plus the modulator's own offset. In lock the reference
    sits on the mean of that offset, so it is laid there, less the step.
    """
    edge = origin + locked_offset(MEAN_CYCLES, run.n_int, run.frac) - run.phase_step
    delay = edge - ref_delay - REF_EDGE / 2
    if delay < 20e-12:
        raise BenchError(f"the first divided edge at {origin * 1e12:.0f} ps leaves no room "
                         "for the reference ahead of it")
    return delay, edge


class StepStop(BenchError):
    """The closed loop stopped with "timestep too small" above the tuning decks' step."""


def closed_run(run, coarse, band, vlock, origin, ref_delay):
    delay, _ = reference_start(run, origin, ref_delay)
    try:
        log = run.ngspice("loop_closed.sp", "loop", CORE=run.folder / "core_probe.sp",
                          VLOCK=f"{vlock:.6g}", STOP=f"{run.stop:.4g}", REF_DELAY=f"{delay:.6g}",
                          REF_HIGH=f"{0.5 / FREF - REF_EDGE:.4g}", REF_PERIOD=f"{1 / FREF:.4g}",
                          PROBE=PROBE, **setting_fields(run, coarse, band))
    except BenchError as error:
        if "imestep too small" in str(error) and run.loop_step > run.step:
            raise StepStop(str(error)) from None
        raise
    wave = run.folder / "loop_wave.txt"
    if not wave.exists() or wave.stat().st_size == 0:
        raise BenchError("the loop run wrote no waveform")
    report_counts("loop", log)
    return wave


def close_loop(run, state, stop=None):
    """Model from the held state, which sizes the run, then the closed loop."""
    tag = getattr(run, "prefix", "")
    _, ref_t0 = reference_start(run, state["origin"], state["ref_delay"])
    model, model_ratios = model_response(run, state, ref_t0, MODEL_CYCLES)
    model_settle, run.stop = run_length(model, ref_t0)
    if stop:
        run.stop = stop * 1e-9
    print(f"{tag}model_settle_ns = {model_settle * 1e9:.2f}")
    print(f"{tag}run_ns = {run.stop * 1e9:.2f}")

    # the reference driver and the five bridge buffers sit outside the core
    files = [run.netlist, BENCHES / "standins.sp", run.folder / "kitcells.sp",
             run.folder / "core_loop.sp"]
    devices = (count_devices(files, "mitrel_core") + 4
               + 5 * count_devices(files, "BUFx2_ASAP7_75t_R"))
    estimate = devices * run.stop / run.loop_step * CPU_PER_DEVICE_STEP
    print(f"{tag}loop_devices = {devices}")
    print(f"{tag}loop_cpu_estimate_s = {estimate:.0f}")
    sys.stdout.flush()
    if run.cpu + estimate > CPU_LIMIT:
        raise BenchError(f"the run would take about {run.cpu + estimate:.0f} s of CPU, "
                         f"over {CPU_LIMIT} s")

    wave = closed_run(run, state["coarse"], state["band"], state["vlock"],
                      state["origin"], state["ref_delay"])
    return wave, model, model_ratios, ref_t0


def measure(run, wave):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "loopmeas.py"), str(wave),
                           "--vdd", f"{run.vdd:g}", "--ratio", f"{run.ratio:.10g}",
                           "--fref", f"{FREF:g}", "--out", "v(xcore.out)"],
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    run.figures = figures
    if "static_phase_ps" in figures:
        print(f"static phase: {figures['static_phase_ps']:.1f} ps in the loop, "
              f"{PUMP_OFFSET * 1e12:.1f} ps from the pump_lock bench at tt")
    return done.returncode


def signs(run, wave):
    """Locked cycles and their sign errors, from the settling time that loopmeas prints."""
    if "settle_ns" not in run.figures:
        raise BenchError("no settling time, so no locked cycles to judge")
    figures = cyclemeas.lock_signs(loopmeas.read_wrdata(wave), run.vdd, FREF, PROBE,
                                   run.figures["settle_ns"] * 1e-9)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")


# -----------------------------------------------------------------------------
# 4 Model from the same state
# -----------------------------------------------------------------------------

def load_fit():
    spec = importlib.util.spec_from_file_location("modelbench", BENCHES / "model.py")
    modelbench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(modelbench)
    import model_run
    import modelfit
    return modelbench, modelfit, model_run


def model_response(run, state, ref_t0, cycles):
    """Corrected phase and ratios of the loop-only model from the transistor run's start.

    The model's ring runs settled from the start, so its first divided edge is
    placed at the grid origin of the open-loop run rather than where the
    transistor ring's slow first periods put it. The model's pump runs at the
    state's trim code.
    """
    modelbench, modelfit, model_run = load_fit()

    # The model's tuning line runs through the open-loop point at the ring's
    # local gain, so the model starts at the transistors' lock frequency.
    points = sorted(state["points"], key=lambda point: abs(point[0] - state["vlock"]))[:2]

    # block measurements at this corner
    if run.measurements is None:
        run.measurements = modelbench.measure(run, parts=MODEL_PARTS)
    measurements = run.measurements
    try:
        parameters = modelfit.fit(measurements, local_tuning=points)
    except modelfit.FitError as error:
        raise BenchError(f"fit: {error}")
    params = run.folder / "params_loop.svh"
    modelfit.write_params(parameters, params, "benches/loop.py",
                          os.environ.get("SIGNOFF_CORNER", "loop"))

    plusargs = {
        "coarse": state["coarse"], "band": state["band"], "fine": FINE, "trim": state["trim"],
        "n_int": run.n_int, "frac": run.frac,
        "vctrl": f"{state['vlock']:.6f}", "nz": f"{state['vlock']:.6f}",
        "vtune": f"{state['vlock']:.6f}",
        "t_div0_ns": f"{state['origin'] * 1e9:.6f}", "ref_t0_ns": f"{ref_t0 * 1e9:.6f}",
        "cycles": cycles,
    }
    try:
        result = model_run.run(run.folder / "model", "loop", params, plusargs=plusargs,
                               rtl=ROOT / "rtl")
    except model_run.ModelError as error:
        raise BenchError(f"model: {error}")
    run.cpu += result["cpu_s"]
    return loopmeas.model_corrected(result["files"]["div.txt"], run.ratio, FREF)


def run_length(model, ref_t0):
    """Model settling time from the same state, and the run that covers it.

    The run ends TAIL + SPARE reference cycles after the model settles,
    moved on to the middle of a reference cycle. A run that ended just after
    a leading divided edge but before its reference edge read as a slip
    (13d577b, N = 13.53 at ff).
    """
    times = ref_t0 + np.arange(len(model)) / FREF
    settle, _ = loopmeas.settle_time(times, model, 20e-12)
    if settle is None:
        raise BenchError(f"the model did not settle within {len(model)} cycles")
    cycles = np.ceil((settle - ref_t0) * FREF) + loopmeas.TAIL + SPARE + 0.5
    return settle, ref_t0 + cycles / FREF


def compare(run, wave, model, model_ratios, ref_t0=None):
    """step_error_pct of the transistor run against the model's response.

    ref_t0, if given, is where the model placed the first reference edge,
    which is printed against the transistor run's own.
    """
    waves = loopmeas.read_wrdata(wave)
    if ref_t0 is not None:
        ref_edges = rising_edges(waves["time"], loopmeas.pick_column(waves, "v(ref)"),
                                 run.vdd / 2)
        print(f"model_ref_offset_ps = {(ref_t0 - ref_edges[0]) * 1e12:.2f}")
    _, corrected, ratios = loopmeas.corrected_phase(waves, run.vdd, run.ratio, FREF)
    common = min(len(ratios), len(model_ratios)) - 1
    if not np.array_equal(ratios[:common], model_ratios[:common]):
        raise BenchError("the model's modulator sequence differs from the transistor run's")
    error = loopmeas.step_error(corrected, model, run.phase_step)
    print(f"model_edges = {len(corrected)}")
    print(f"step_error_pct = {100 * error:.2f}")


def model_compare(run, state, wave):
    """Runs the loop-only model from the transistor run's start and prints step_error_pct."""
    waves = loopmeas.read_wrdata(wave)
    ref_edges = rising_edges(waves["time"], loopmeas.pick_column(waves, "v(ref)"), run.vdd / 2)
    _, corrected, _ = loopmeas.corrected_phase(waves, run.vdd, run.ratio, FREF)
    model, model_ratios = model_response(run, state, ref_edges[0], len(corrected))
    compare(run, wave, model, model_ratios)


# -----------------------------------------------------------------------------
# 5 Calibrated trim
# -----------------------------------------------------------------------------

def check_presets(figures):
    low, high = figures["preset_low"], figures["preset_high"]
    if not 0 < low < high:
        raise BenchError(f"trim presets out of order: {low * 1e3:.2f} and {high * 1e3:.2f} mV")
    return low, high


def trim_presets(run):
    """The low and high trim presets of the filter at the corner.

    Only the preset half of the model bench's preset deck runs here. Its
    leakage half runs with the model's block measurements.
    """
    modelbench, _, _ = load_fit()
    log = run.ngspice("model_preset.sp", "trim_preset", PART=2, SHUNT="1e13")
    return check_presets(modelbench.log_figures(log, ("preset_low", "preset_high"),
                                                "trim_preset"))


def calibrate_trim(run, frequency_low, frequency_high, presets):
    """Sets run.trim to the code cp_trim picks from the ring at the two presets.

    Calibration fails outside 16 to 63. The bench then runs at the limit,
    prints trim_clipped = 1 and exits non-zero after its figures.
    """
    try:
        result = trimcode.trim_code(frequency_low, frequency_high, run.ratio)
    except trimcode.TrimError as error:
        raise BenchError(f"trim: {error}")
    print(f"trim_preset_low_mv = {presets[0] * 1e3:.2f}")
    print(f"trim_preset_high_mv = {presets[1] * 1e3:.2f}")
    print(f"trim_low_ghz = {frequency_low / 1e9:.6f}")
    print(f"trim_high_ghz = {frequency_high / 1e9:.6f}")
    print(f"trim_dcount = {result['dcount']}")
    print(f"trim_code = {result['code']}")
    print(f"trim_clipped = {int(result['clipped'])}")
    if result["clipped"]:
        print(f"trim: the search gave {result['sar_code']}, which fails calibration",
              file=sys.stderr)
    run.trim = result["code"]
    run.trim_clipped = result["clipped"]
    return result


def even_frequency(edges, start):
    """Mean frequency over an even number of periods after start.

    The first divider loads out and outb in turn, which makes the ring's
    periods alternate, so an odd count is cut by one.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > start]
    periods = len(edges) - 1
    periods -= periods % 2
    if periods < 4:
        raise BenchError(f"the oscillator gave {len(edges)} edges after {start * 1e9:g} ns")
    return periods / (edges[periods] - edges[0])


def preset_frequency(run, coarse, band, vtune, name):
    fields = setting_fields(run, coarse, band)
    wave = run.folder / f"{name}.txt"
    wave.unlink(missing_ok=True)
    run.ngspice("loop_tune.sp", name, VTUNE=f"{vtune:.6g}", WAVE=wave.name,
                TUNE_STOP=f"{TUNE_STOP:.4g}", **fields)
    if not wave.exists():
        raise BenchError(f"{name} wrote no waveform")
    table = np.loadtxt(wave, skiprows=1, ndmin=2)
    return even_frequency(rising_edges(table[:, 0], table[:, 1], run.vdd / 2), TUNE_FROM)


def preset_trim(run, coarse, band):
    """Calibrated code from ring-only tuning runs at the two trim presets.

    The ring runs at the bench's own coarse, band and fine 64, where
    calibration's fine search would leave it within one step.
    """
    presets = trim_presets(run)
    low, high = (preset_frequency(run, coarse, band, level, f"trim_{side}")
                 for level, side in zip(presets, ("low", "high")))
    return calibrate_trim(run, low, high, presets)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Closed-loop Mitrel bench with mash2 in d_cosim.")
    parser.add_argument("--standin", default="",
                        help="comma-separated blocks replaced by their benches/standins.sp models")
    parser.add_argument("--core", default=str(ROOT / "circuits" / "mitrel_core.sp"))
    parser.add_argument("--step", type=float, default=STEP * 1e12,
                        help="maximum step of the tuning and trim decks in ps")
    parser.add_argument("--loop-step", type=float, default=LOOP_STEP * 1e12,
                        help="maximum step of the open-loop and closed-loop decks in ps")
    parser.add_argument("--stop", type=float,
                        help="loop run length in ns (default: from the model's settling)")
    parser.add_argument("--ratio", type=float, default=RATIO, help="mean division ratio N")
    parser.add_argument("--trim", type=int,
                        help="pump trim code (default: the code calibration picks)")
    parser.add_argument("--phase-step", type=float, default=PHASE_STEP * 1e12,
                        help="initial phase error in ps, reference early")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--setting", metavar="COARSE,BAND",
                        help="skip the band search and use this setting")
    parser.add_argument("--tune-only", action="store_true",
                        help="stop after the tuning and lock-voltage runs")
    parser.add_argument("--reuse", action="store_true",
                        help="take the transistor runs from the folder of an earlier run and "
                             "repeat only the measurement and the model (development only)")
    args = parser.parse_args()

    if not (args.header and args.netlist and args.dir):
        parser.error("give SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR or --header --netlist --dir")
    standins = {name for name in args.standin.split(",") if name}
    unknown = standins - set(BLOCKS)
    if unknown:
        parser.error(f"no stand-in for {sorted(unknown)}")
    if not 13 <= args.ratio <= 20:
        parser.error("the ratio must lie between 13 and 20")
    if args.trim is not None and not 0 <= args.trim <= 63:
        parser.error("the trim code must lie between 0 and 63")

    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run = Run(folder, pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve(),
              standins, pathlib.Path(args.core).resolve(), args.step * 1e-12)
    run.loop_step = args.loop_step * 1e-12
    run.loop_options = LOOP_OPTIONS
    run.set_ratio(args.ratio)
    run.phase_step = args.phase_step * 1e-12
    target = run.ratio * FREF
    state_file = folder / "loop_state.json"
    status = 1

    try:
        if args.reuse:
            state = json.loads(state_file.read_text())
            run.set_ratio(state["ratio"])
            run.trim = state["trim"]
            run.phase_step = state["phase_step"]
            wave = folder / "loop_wave.txt"
            status = measure(run, wave)
            model_compare(run, state, wave)
        else:
            prepare(run)
            run.tune_stop = run.search_stop
            setting = tuple(int(word) for word in args.setting.split(",")) if args.setting else None

            # the code calibration picks, unless one is given
            if args.trim is None:
                calibrate = preset_trim
            else:
                calibrate = None
                run.trim = args.trim
                print(f"trim_code = {run.trim}")
            state = lock_point(run, target, setting, calibrate, settle_gate=True)
            state["trim"] = run.trim
            state_file.write_text(json.dumps(state, indent=1) + "\n")
            sys.stdout.flush()
            if args.tune_only:
                print(f"cpu_s = {run.cpu:.1f}")
                print(f"step_ps = {args.step:g}")
                return 0

            try:
                wave, model, model_ratios, ref_t0 = close_loop(run, state, args.stop)
            except StepStop:
                print(f"loop: closed loop stopped at {run.loop_step * 1e12:g} ps, open and "
                      f"closed loops run again at {run.step * 1e12:g} ps", file=sys.stderr)
                print(f"stopped_step_ps = {run.loop_step * 1e12:g}")
                run.loop_step = run.step
                run.prefix = "repeat_"
                state.update(open_lock(run, state["coarse"], state["band"], state["vring"],
                                       state["gain"], target, settle_gate=True))
                state_file.write_text(json.dumps(state, indent=1) + "\n")
                wave, model, model_ratios, ref_t0 = close_loop(run, state, args.stop)
            status = measure(run, wave)
            sys.stdout.flush()
            compare(run, wave, model, model_ratios, ref_t0)
        signs(run, wave)
    except (BenchError, loopmeas.MeasureError, loopmeas.WaveformError,
            subprocess.CalledProcessError, OSError, ValueError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        status = 1

    print(f"cpu_s = {run.cpu:.1f}")
    print(f"step_ps = {args.step:g}")
    print(f"loop_step_ps = {run.loop_step * 1e12:g}")
    return 1 if run.trim_clipped else status


if __name__ == "__main__":
    sys.exit(main())
