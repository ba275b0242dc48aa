#!/usr/bin/env python3
# =============================================================================
# spur.py  Reference spur at the lock offset with mismatch seeds
# =============================================================================

import argparse
import importlib.util
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

sys.path.insert(0, str(ROOT / "scripts"))
import spurmeas  # noqa: E402
from ringstart import ring_start  # noqa: E402
from runcounts import print_counts  # noqa: E402
from spicerun import BenchError, SpiceRun  # noqa: E402
from wrdata import WaveformError, read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
FREF         = 250e6
PERIOD       = 1 / FREF
RATIO        = 19.37
TRIM         = 63              # top of the trim range, a bound on every calibrated code
EDGE         = 40e-12
KVCO_SIDE    = 40e-3           # second point, about half a band from vdd/2
KVCO_SPAN    = 10e-3           # pair around the lock voltage if it lies outside
WINDOW       = (0.20, 0.20)    # control window, from vss and from vdd

# Mismatch: 15 mV for one fin at L = 20 nm, over sqrt(fins x fingers x L / 20 nm)
SIGMA_VT     = 15e-3
SEEDS        = range(1, 9)
MISMATCH     = ("pfd", "charge_pump", "loop_filter")

# Lock offset search against a held vctrl. The run ends SEARCH_TAIL after the
# later of the second reference and divided edges, and the cycle read runs
# back one period from there, so it holds the second pump pulse and none of
# the first (5.5 ns a run at small lags, 11 ns before). In the CI run of
# 78ba7a9 the cycle after the first pulse matched the next one within 0.002 fC
# (0.03 ps of lag) in all 58 search runs at tt, ss and ff, and the second
# cycle's charge was within 1% of the fourth's at tt. On the 21 search runs at
# tt of f47f537, ending 0.5 ns after the second edge rather than 2 ns changed
# no charge by more than 0.0001 fC.
SEARCH_CYCLES   = 1
SEARCH_MEASURED = 1
SEARCH_TAIL     = 0.5e-9
SEARCH_FIRST    = 20e-12
SEARCH_TOL      = 0.25e-12
SEARCH_RUNS     = 8

# A seed starts from the nominal lock offset with the nominal slope. One step
# left the ripple run more than 1 ps off for two of eight seeds at tt, which
# cost three more ripple runs, so a second search run (a quarter of a ripple
# run) checks the step first. With it no seed needed a second ripple run.
SEED_SEARCH_RUNS = 2

# The detector wakes at 0.2 ns and the reference starts at 1 ns, so the first
# divided edge comes after the wake for any lead up to 0.2 periods. No lock
# offset found so far has exceeded 12 ps. The reference started at 3 ns
# before. The earlier start kept the worst spur at -108.91 dBc at tt and
# -103.12 dBc at ff. No other seed moved by more than 0.25 dB at tt or 0.01
# dB at ss, and at ff seed 2 moved most, from -110.97 to -110.43 dBc, as its
# lag error went from -0.12 to -0.24 ps. It saves 9% of the time points, but at tt the
# bench read 373 s of CPU against 337 s on a loaded host, where equal ripple
# runs took 16 to 30 s (b0258f4).
REF_START       = 1e-9
LAG_LIMIT       = 0.2 * PERIOD

# The ripple run's own net charge, as a lag error, must stay under 1 ps or 2%
# of the charge that the pump moves each way in a cycle, whichever is larger.
# The charge is read to about 1% of a pump pulse, which is near 0.5 ps.
RESIDUAL_LIMIT  = 1e-12
RESIDUAL_SHARE  = 0.02

# Ripple run: the tone is taken from the last 2 of 5 cycles, and the
# settling check from the 2 cycles before them. The ripple is periodic from
# the second cycle, because the filter starts at the lock voltage and the
# tone fit takes out a straight drift. The 9-cycle runs of 78ba7a9 (last 4
# cycles), cut at 5 cycles with a 2-cycle window, gave the worst spur
# -108.84 against -108.91 dBc at tt, -109.79 against -109.86 dBc at ss and
# -103.37 against -103.12 dBc at ff. No seed moved by more than 0.27 dB
# (seed 5 at tt), against 68 dB of margin, and every lag error was the same
# to 0.001 ps. The run is 5.5 rather than 9.5 periods long. Run in full on
# 4678d90 the bench read -108.84 dBc at tt and -103.58 dBc at ff. The nominal
# run at ff moved most (-110.13 to -109.40 dBc), because its search closed
# 0.02 ps apart and its lag error in the ripple run went from -0.18 to -0.28
# ps, both inside RESIDUAL_LIMIT.
RUN_CYCLES   = 5
TONE_PERIODS = 2
HARMONICS    = 3

# Converged at a 5 ps maximum step: 2.5 ps moved the nominal spur at tt by
# 0.08 dB, its tone by 1.0% and its lock offset by 0.03 ps. Larger steps
# stop with "timestep too small" in the detector (10 ps in two of five
# offsets at tt, 7 ps in one of six at ff and -40 C).
STEP         = 5e-12


# -----------------------------------------------------------------------------
# Mismatch netlists
# -----------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", text.strip(), re.I)
    if not match:
        raise BenchError(f"cannot read the number '{text}'")
    return float(match[1]) * SUFFIX.get(match[2].lower(), 1.0)


def device_sigma(words):
    values = {}
    for word in words:
        key, equal, value = word.partition("=")
        if equal:
            values[key.lower()] = value
    if "l" not in values:
        raise BenchError(f"device {words[0]} has no length")
    length = spice_number(values["l"])
    fins = spice_number(values.get("nfin", "1"))
    fingers = spice_number(values.get("nf", "1"))
    return SIGMA_VT / math.sqrt(fins * fingers * length / 20e-9)


def mismatch_netlist(text, seed):
    """The netlist with a delvtrand on every device of the mismatch cells.

    Devices take their draws in netlist order, so a seed always gives the
    same shifts to the same devices.
    """
    generator = np.random.default_rng(seed)
    text = re.sub(r"\n\+", " ", text)
    out, cell, seen, shifted = [], None, set(), 0
    for line in text.splitlines():
        words = line.split("$")[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1].lower()
            seen.add(cell)
        elif head.startswith(".ends"):
            cell = None
        elif cell in MISMATCH and head.startswith("x"):
            raise BenchError(f"{cell} holds the instance {words[0]}, whose devices would "
                             "get no mismatch")
        elif cell in MISMATCH and head.startswith("n"):
            shift = generator.normal(0.0, device_sigma(words))
            line = " ".join(words) + f" delvtrand={shift:.6g}"
            shifted += 1
        out.append(line)
    missing = set(MISMATCH) - seen
    if missing:
        raise BenchError(f"the netlist holds no {sorted(missing)}")
    return "\n".join(out) + "\n", shifted


def check_delvtrand(run):
    """The kit's BSIM-CMG must move the threshold by exactly the delvtrand given."""
    shift = 15e-3
    wave = run.folder / "vt_check.txt"
    run.ngspice(BENCHES / "spur_vt.sp", "vt_check", SHIFT=f"{shift:g}", WAVE=wave.name)
    waves = read_wrdata(wave)
    gate = waves[next(iter(waves))]
    moved = []
    for plain, shifted in (("i(vdn)", "i(vdn_s)"), ("i(vdp)", "i(vdp_s)")):
        for level in (1e-7, 1e-6):
            reference = np.abs(spurmeas.pick_column(waves, plain))
            changed = np.abs(spurmeas.pick_column(waves, shifted))
            moved.append(np.interp(level, reference, gate) - np.interp(level, changed, gate))
    moved = np.array(moved)
    if np.any(np.abs(moved - shift) > 0.02 * shift):
        raise BenchError(f"delvtrand of {shift * 1e3:g} mV moved the threshold by "
                         f"{np.round(moved * 1e3, 2).tolist()} mV")
    return float(np.mean(moved))


# -----------------------------------------------------------------------------
# Oscillator gain
# -----------------------------------------------------------------------------

def load_loop():
    spec = importlib.util.spec_from_file_location("loopbench", BENCHES / "loop.py")
    loopbench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loopbench)
    return loopbench


def frequency(loopbench, run, coarse, band, vtune):
    """loop.py's tuning run, on a deck that starts from uic."""
    fields = loopbench.setting_fields(run, coarse, band)
    name = f"tune_c{coarse}_b{band}_{vtune * 1e3:.1f}mV"
    wave = run.folder / f"{name}.txt"
    run.ngspice("spur_tune.sp", name, VTUNE=f"{vtune:.6g}", WAVE=wave.name, START=run.start,
                **fields)
    return loopbench.mean_frequency(run, wave, loopbench.TUNE_FROM, name)


def nearest_setting(loopbench, run, target):
    """Coarse and band nearest the target at vdd/2, and every frequency measured.

    Band 31 is the fastest of a coarse setting. A ring too slow to give five
    edges in its run is far below any target here and is entered as 0 Hz.
    Between two measured bands the next one is interpolated on 1/f, because
    the period is close to linear in the bank's capacitance.
    """
    middle = run.vdd / 2
    tried = {}

    def f(coarse, band):
        if (coarse, band) not in tried:
            try:
                tried[coarse, band] = frequency(loopbench, run, coarse, band, middle)
            except BenchError as error:
                if "edges after" not in str(error):
                    raise
                tried[coarse, band] = 0.0
        return tried[coarse, band]

    # coarse 1 first, then down or up from it
    if f(1, 31) >= target:
        coarse = 0 if f(0, 31) >= target else 1
    else:
        for coarse in (2, 3):
            if f(coarse, 31) >= target:
                break
        else:
            raise BenchError(f"no coarse setting reaches {target / 1e9:.4f} GHz at vdd/2")
    if f(coarse, 0) > target:
        if coarse and target - f(coarse - 1, 31) < f(coarse, 0) - target:
            return coarse - 1, 31, tried
        return coarse, 0, tried

    below, above = 0, 31
    while above - below > 1:
        if f(coarse, below) > 0:
            slope = (1 / f(coarse, above) - 1 / f(coarse, below)) / (above - below)
            guess = below + round((1 / target - 1 / f(coarse, below)) / slope)
        else:
            guess = (below + above) // 2
        band = min(max(guess, below + 1), above - 1)
        if f(coarse, band) <= target:
            below = band
        else:
            above = band

    band = min((below, above), key=lambda b: abs(f(coarse, b) - target))
    return coarse, band, tried


def oscillator_gain(folder, header, netlist, spent):
    """Setting nearest the target at vdd/2, lock voltage and gain around it."""
    loopbench = load_loop()
    run = loopbench.Run(folder / "kvco", header, netlist, set(),
                        ROOT / "circuits" / "mitrel_core.sp", loopbench.STEP)
    run.trim = TRIM
    spent.append(run)
    run.start = "\n".join(ring_start(run))
    target = RATIO * FREF
    coarse, band, tried = nearest_setting(loopbench, run, target)

    # the second point goes toward the target, and if the lock voltage falls
    # outside the two points a pair is taken around it
    middle = run.vdd / 2
    f_middle = tried[coarse, band]
    side = middle + (KVCO_SIDE if f_middle < target else -KVCO_SIDE)
    f_side = frequency(loopbench, run, coarse, band, side)
    points = sorted([(middle, f_middle), (side, f_side)])
    runs = len(tried) + 1
    (low, f_low), (high, f_high) = points
    if f_high <= f_low:
        raise BenchError(f"the oscillator does not speed up with vtune ({points})")
    vlock = low + (target - f_low) * (high - low) / (f_high - f_low)
    bottom, top = WINDOW[0], run.vdd - WINDOW[1]
    if not low <= vlock <= high:
        vlock = min(max(vlock, bottom), top)
        low, high = vlock - KVCO_SPAN, vlock + KVCO_SPAN
        f_low = frequency(loopbench, run, coarse, band, low)
        f_high = frequency(loopbench, run, coarse, band, high)
        runs += 2
        if f_high <= f_low:
            raise BenchError(f"the oscillator gain at {vlock * 1e3:.1f} mV is not positive")
        vlock = low + (target - f_low) * (high - low) / (f_high - f_low)

    # A ring that cannot reach the target inside the control window is held
    # at the window's edge, where the loop would rail.
    inside = bottom <= vlock <= top
    vlock = min(max(vlock, bottom), top)
    kvco = (f_high - f_low) / (high - low)
    return {"coarse": coarse, "band": band, "vlock": vlock, "kvco": kvco, "runs": runs,
            "points_mv": (low * 1e3, high * 1e3), "inside": inside}


# -----------------------------------------------------------------------------
# Detector, pump and filter
# -----------------------------------------------------------------------------

def bias_only(lines, vco="xvco"):
    """The ring start's .ic lines without the ring's own nodes, for decks without the ring."""
    items = [item for line in lines for item in line.split()[1:]
             if not item.lower().startswith(f"v({vco}.")]
    return [".ic " + " ".join(items[k:k + 4]) for k in range(0, len(items), 4)]


class SpurRun(SpiceRun):
    def __init__(self, folder, header, netlist, vlock, step, start):
        super().__init__(folder, header, netlist)
        self.vlock = vlock
        self.step = step
        self.start = start

    def fields(self):
        values = super().fields()
        trim = " ".join("on" if TRIM >> k & 1 else "0" for k in reversed(range(6)))
        values.update({
            "TRIM":      trim,
            "VLOCK":     f"{self.vlock:.6g}",
            "STEP":      f"{self.step:.4g}",
            "EDGE":      f"{EDGE:.4g}",
            "HIGH":      f"{PERIOD / 2 - EDGE:.4g}",
            "PERIOD":    f"{PERIOD:.4g}",
            "REF_START": f"{REF_START:.4g}",
            "START":     "\n".join(self.start),
        })
        return values

    def clocked(self, template, name, lag, stop):
        wave = self.folder / f"{name}.txt"
        self.ngspice(BENCHES / template, name, DIV_START=f"{REF_START + lag:.6g}",
                     STOP=f"{stop:.6g}", WAVE=wave.name)
        if not wave.exists() or wave.stat().st_size == 0:
            raise BenchError(f"{name} wrote no waveform")
        return read_wrdata(wave)


def net_charge(run, tag, lag):
    stop = REF_START + max(lag, 0.0) + SEARCH_TAIL + SEARCH_CYCLES * PERIOD
    waves = run.clocked("spur_search.sp", f"search_{tag}_{lag * 1e12:+.2f}ps", lag, stop)
    return spurmeas.charge_per_cycle(waves["time"], spurmeas.pick_column(waves, "i(vhold)"),
                                     FREF, SEARCH_MEASURED)


def lock_offset(run, tag, guess, slope=None):
    """Divided-edge lag behind the reference at which the pump's net charge is zero.

    The zero is bracketed by steps that double from the guess, then closed by
    false position. With the slope of an earlier search given, Newton steps on
    that slope are taken from the guess, and the ripple run checks the result.
    """
    charge = net_charge(run, tag, guess)
    if slope:
        lag = guess - charge / slope
        for _ in range(SEED_SEARCH_RUNS - 1):
            if abs(charge / slope) < SEARCH_TOL:
                break
            charge = net_charge(run, tag, lag)
            lag -= charge / slope
        return lag, slope

    # a positive charge means the divided edge must come earlier
    points = [(guess, charge)]
    step = -math.copysign(SEARCH_FIRST, charge)
    while points[-1][1] * points[0][1] > 0:
        lag = min(max(points[-1][0] + step, -LAG_LIMIT), LAG_LIMIT)
        if lag == points[-1][0]:
            raise BenchError(f"{tag}: no lock point within {LAG_LIMIT * 1e12:.0f} ps: "
                             f"{points[-1][1] * 1e15:.2f} fC a cycle at "
                             f"{lag * 1e12:.0f} ps")
        points.append((lag, net_charge(run, tag, lag)))
        step *= 2
    low, high = sorted(points[-2:])

    # The slope handed on is that of the first bracket, because the charge is
    # read to about 0.04 fC and a late, narrow bracket gives a noisy slope.
    span = (high[1] - low[1]) / (high[0] - low[0])
    for _ in range(SEARCH_RUNS):
        (lag_a, charge_a), (lag_b, charge_b) = low, high
        slope = (charge_b - charge_a) / (lag_b - lag_a)
        if slope <= 0:
            raise BenchError(f"{tag}: the net pump charge falls as the lag grows "
                             f"({charge_a * 1e15:.2f} fC at {lag_a * 1e12:.1f} ps, "
                             f"{charge_b * 1e15:.2f} fC at {lag_b * 1e12:.1f} ps)")
        lag = lag_a - charge_a / slope
        charge = net_charge(run, tag, lag)
        if abs(charge / span) < SEARCH_TOL:
            return lag, span
        if charge < 0:
            low = (lag, charge)
        else:
            high = (lag, charge)
    raise BenchError(f"{tag}: lock offset search did not close between "
                     f"{low[0] * 1e12:.2f} and {high[0] * 1e12:.2f} ps")


def ripple(run, tag, lag, slope):
    # the run ends half a period after an edge, between two pump pulses
    waves = run.clocked("spur_run.sp", f"ripple_{tag}", lag,
                        REF_START + (RUN_CYCLES + 0.5) * PERIOD)
    time = waves["time"]
    vtune = spurmeas.pick_column(waves, "v(vtune)")
    current = spurmeas.pick_column(waves, "i(vsense)")
    amplitudes = spurmeas.tone_amplitudes(time, vtune, FREF, TONE_PERIODS, HARMONICS)

    # the same tone one window earlier tells whether the ripple is periodic
    earlier = time <= time[-1] - TONE_PERIODS * PERIOD
    before = spurmeas.tone_amplitudes(time[earlier], vtune[earlier], FREF, TONE_PERIODS, 1)
    settle_db = 20 * math.log10(amplitudes[0] / before[0])

    residual = spurmeas.charge_per_cycle(time, current, FREF, TONE_PERIODS) / slope
    moved = spurmeas.charge_per_cycle(time, np.abs(current), FREF, TONE_PERIODS) / 2
    return amplitudes, settle_db, residual, max(RESIDUAL_LIMIT, RESIDUAL_SHARE * moved / slope)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Reference spur of the Mitrel loop.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="maximum step in ps")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="mismatch seeds after the nominal run (development only)")
    parser.add_argument("--kvco", metavar="COARSE,BAND,MV,GHZ_PER_V",
                        help="skip the oscillator runs (development only)")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR or "
                     "--header --netlist --dir")

    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(args.header).resolve()
    netlist = pathlib.Path(args.netlist).resolve()
    spent = []

    try:
        vt_run = SpiceRun(folder, header, netlist)
        spent.append(vt_run)
        print(f"vt_shift_mv = {check_delvtrand(vt_run) * 1e3:.3f}")

        if args.kvco:
            coarse, band, millivolts, gain = args.kvco.split(",")
            gain_state = {"coarse": int(coarse), "band": int(band),
                          "vlock": float(millivolts) * 1e-3, "kvco": float(gain) * 1e9,
                          "runs": 0, "points_mv": (0.0, 0.0), "inside": True}
        else:
            gain_state = oscillator_gain(folder, header, netlist, spent)
        kvco, vlock = gain_state["kvco"], gain_state["vlock"]
        print(f"coarse = {gain_state['coarse']}")
        print(f"band = {gain_state['band']}")
        print("fine = 64")
        print(f"kvco_runs = {gain_state['runs']}")
        print(f"kvco_low_mv = {gain_state['points_mv'][0]:.2f}")
        print(f"kvco_high_mv = {gain_state['points_mv'][1]:.2f}")
        print(f"lock_mv = {vlock * 1e3:.2f}")
        print(f"lock_in_window = {int(gain_state['inside'])}")
        print(f"kvco_ghz_per_v = {kvco / 1e9:.4g}")
        print(f"trim = {TRIM}")
        sys.stdout.flush()

        # the mismatch cells leave the bias cell alone, so one start serves every seed
        start = bias_only(ring_start(vt_run))
        source = netlist.read_text()
        print(f"mismatch_devices = {mismatch_netlist(source, 0)[1]}")
        spurs, guess, nominal_slope = {}, 0.0, None
        for seed in [0] + list(SEEDS)[:args.seeds]:
            tag = f"seed{seed}" if seed else "nominal"
            copy = folder / f"netlist_{tag}.sp"
            copy.write_text(mismatch_netlist(source, seed)[0] if seed else source)

            run = SpurRun(folder, header, copy, vlock, args.step * 1e-12, start)
            spent.append(run)
            lag, slope = lock_offset(run, tag, guess, nominal_slope)
            amplitudes, settle_db, residual, limit = ripple(run, tag, lag, slope)
            for _ in range(2):
                if abs(residual) <= limit:
                    break
                lag -= residual
                amplitudes, settle_db, residual, limit = ripple(run, tag, lag, slope)
            if abs(residual) > limit:
                raise BenchError(f"{tag}: the ripple run sits {residual * 1e12:.2f} ps "
                                 "from its lock offset")
            if not seed:
                guess, nominal_slope = lag, slope
                print(f"charge_slope_ua = {slope * 1e6:.2f}")

            levels = [spurmeas.spur_dbc(a, kvco, FREF, k + 1) for k, a in enumerate(amplitudes)]
            spurs[seed] = max(levels)
            print(f"offset_ps_{tag} = {lag * 1e12:.2f}")
            print(f"offset_error_ps_{tag} = {residual * 1e12:.3f}")
            print(f"tone_uv_{tag} = {amplitudes[0] * 1e6:.4g}")
            print(f"settle_db_{tag} = {settle_db:.3f}")
            print(f"spur_{tag}_dbc = {spurs[seed]:.2f}")
            sys.stdout.flush()

        seed, value = spurmeas.worst(spurs)
        print(f"spur_nominal_dbc = {spurs[0]:.2f}")
        print(f"spur_worst_seed = {seed}")
        print(f"spur_dbc = {value:.2f}")
    except (BenchError, WaveformError, spurmeas.MeasureError, OSError, ValueError,
            KeyError) as error:
        print(f"spur: {error}", file=sys.stderr)
        print(f"cpu_s = {sum(run.cpu for run in spent):.1f}")
        return 1

    print_counts(folder)
    print(f"cpu_s = {sum(run.cpu for run in spent):.1f}")
    print(f"step_ps = {args.step:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
