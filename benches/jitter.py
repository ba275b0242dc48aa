#!/usr/bin/env python3
# =============================================================================
# jitter.py  Jitter budget from device noise and sensitivities
# =============================================================================

import argparse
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
sys.path.insert(0, str(BENCHES))
import jittermeas  # noqa: E402
import loop as loopbench  # noqa: E402
from jittermeas import JitterError  # noqa: E402
from runcounts import print_counts  # noqa: E402
from settle import uic_deck  # noqa: E402
from spicerun import BenchError  # noqa: E402
from vcomeas import MeasureError, crossings  # noqa: E402
from wrdata import WaveformError, read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
RATIO        = 19.37
FREF         = 250e6
LOW          = 10e3             # integration band
HIGH         = 100e6
POINTS       = 10               # noise points a decade
STAGES       = 3

# Kicks land 2.5 + 1/20 periods apart, so 20 of them cover one period. The
# first divider makes the ring's period repeat every four periods (205.4 to
# 206.3 ps at tt), which the fit takes out. The half period in the spacing
# moves each stretch against that pattern, because with whole periods the
# pattern and the stretch offsets could not be told apart. The ring's period
# is steady to 0.1% from 1.5 ns at every corner, so the fit reads edges from
# there. The first kick comes five target periods (1.0325 ns) before the 3.3 ns
# of the earlier runs, so each kick lands within 0.06 period of the ring
# phase that it had there (the ring runs 0.1% off the target at tt and ff).
#
# The kicks were 4.5 + 1/20 periods apart from 3.3 ns with 1.5 periods left
# out after each, a run of 22509 time points against 13216 now. At tt
# (4678d90 against d0aed41) the rms sensitivity read 1.569 against 1.614
# ps/fC, the ring line 2.704 against 2.622 ps and the total 15.57 against
# 15.55 ps. At ff (907b75d against 78ba7a9) they read 1.803 against 1.793
# ps/fC, 2.687 against 2.585 ps and 16.42 against 16.40 ps. Twenty kicks
# sample a steep sensitivity, so the ring line moves by a few percent with
# their exact phases, and the total moves by at most 0.13% against 8.6 ps of
# margin.
KICKS        = 20
KICK_SPACING = 2.5
KICK_CHARGE  = 0.4e-15          # about 2% of the ring node's swing charge
KICK_SIGMA   = 2e-12
KICK_FROM    = 2.2675e-9
EDGES_FROM   = 1.5e-9
SETTLE       = 0.5              # periods left out after each kick
PATTERN      = 4

# 200 steps a period at 4.84 GHz. At tt a 0.5 ps step moved the rms
# sensitivity by 0.5% (1.574 to 1.582 ps/fC) and the ring by 78 ppm.
ISF_STEP     = 1e-12

# Stage noise is read at operating points spread evenly over one period.
CYCLE_POINTS = 16

# Bias gains come from small steady offsets on the filtered gate and the
# starving gate nets, each against a run without them.
GATE_OFFSET  = 2e-3
GATE_NODE    = "xvco.bias_gate"
INJECTION    = 0.5e-6
GATES        = ("nbias", "pbias", "nbias0", "pbias0", "nbias1", "pbias1", "nbias10", "pbias10")
SENSE_FROM   = 1e-9
SENSE_STOP   = 2.5e-9

QUANT_CYCLES = 2**16
AC_LOW       = 1e3
AC_HIGH      = 1e9
SHUNTS       = ("1e13", "1e11")  # filter deck, the second for ff

SOURCES      = ("ring", "bias", "ring_bias", "pump", "filter", "quantization")
LABELS       = {"ring": "ring stages", "bias": "bias line (ib_vco, gate filter)",
                "ring_bias": "ring mirrors and tuning", "pump": "charge pump",
                "filter": "filter resistors", "quantization": "modulator quantization"}


# At ff and -40 C the operating point of the ring decks fails, as in the settle
# bench, so they start from zero with the bias cell and gate filter set by
# their .ic lines. Only edges after the ring's first nanoseconds are read.
UIC_DECKS    = ("loop_tune.sp", "jitter_ring.sp")


class Run(loopbench.Run):
    """The loop bench's run, with its ring decks started from zero where the DC point fails."""

    def __init__(self, *args):
        super().__init__(*args)
        self.uic_runs = 0

    def ngspice(self, template, name, **fields):
        # once one ring deck has failed its DC point the rest start from zero at once
        deck = self.folder / f"{name}.sp"
        if template in UIC_DECKS and self.uic_runs:
            deck.write_text(uic_deck(self.fill(BENCHES / template, **fields), template))
            self.uic_runs += 1
            return self.run_deck(deck)
        try:
            return super().ngspice(template, name, **fields)
        except BenchError as error:
            if template not in UIC_DECKS or "op failed" not in str(error):
                raise
        deck.write_text(uic_deck(deck.read_text(), template))
        self.uic_runs += 1
        return self.run_deck(deck)


# -----------------------------------------------------------------------------
# 1 Lock setting, oscillator gain and trim
# -----------------------------------------------------------------------------

def lock_setting(run):
    """Coarse, band and lock voltage of the ring alone, its local gain and the trim code."""
    target = run.ratio * FREF
    run.tune_stop = run.search_stop
    coarse, band, tried = loopbench.band_search(run, target)
    vlock, kvco = loopbench.ring_lock(run, coarse, band, target, tried[coarse, band])
    trim = loopbench.preset_trim(run, coarse, band)
    print(f"coarse = {coarse}")
    print(f"band = {band}")
    print(f"lock_mv = {vlock * 1e3:.2f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4g}")
    return {"coarse": coarse, "band": band, "vlock": vlock, "kvco": kvco,
            "trim": trim["code"], "clipped": trim["clipped"], "target": target}


# -----------------------------------------------------------------------------
# 2 Ring runs: kicks and bias offsets
# -----------------------------------------------------------------------------

def start_lines(run, gate_offset=0.0):
    """.ic lines of the bias cell and gate filter, the gate moved by gate_offset."""
    items = []
    for item in loopbench.start_items(run.start("START").splitlines()):
        node, _, value = item.partition("=")
        if node.lower() == f"v({GATE_NODE})":
            value = f"{float(value) + gate_offset:.6g}"
        items.append(f"{node}={value}")
    return "\n".join(".ic " + " ".join(items[k:k + 4]) for k in range(0, len(items), 4))


def ring_run(run, lock, name, stop, step, kicks="* no kicks", injections=None, gate=0.0,
             reuse=False):
    stop = float(f"{stop:.6g}")
    wave = run.folder / f"{name}.txt"
    if reuse and wave.exists():
        return read_wrdata(wave)
    wave.unlink(missing_ok=True)
    run.ngspice("jitter_ring.sp", name, PROBE=run.folder / "vco_probe.sp",
                VTUNE=f"{lock['vlock']:.6g}", KICKS=kicks, START=start_lines(run, gate),
                STEP=f"{step:.4g}", STOP=f"{stop:.6g}", WAVE=wave.name,
                GATES=" ".join(f"v({node})" for node in GATES),
                **{node.upper(): f"{(injections or {}).get(node, 0.0):.4g}" for node in GATES},
                **loopbench.setting_fields(run, lock["coarse"], lock["band"]))
    try:
        waves = read_wrdata(wave)
    except WaveformError as error:
        raise BenchError(f"{name}: {error}")
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {waves['time'][-1] * 1e9:.3f} ns")
    return waves


def kick_times(period):
    spacing = (KICK_SPACING + 1 / KICKS) * period
    return KICK_FROM + spacing * np.arange(KICKS)


def kick_source(centres):
    peak = KICK_CHARGE / (KICK_SIGMA * np.sqrt(2 * np.pi))
    width = KICK_SIGMA * np.sqrt(2)
    terms = " + ".join(f"exp(-((time-{centre:.9g})/{width:.4g})^2)" for centre in centres)
    return f"Bkick    0        ring1   I = {peak:.6g} * ({terms})"


def sensitivity(run, lock, reuse=False):
    """Delay per injected charge on ring1 over one period, and the cycle's ring voltages."""
    centres = kick_times(1 / lock["target"])
    stop = centres[-1] + (KICK_SPACING + 2) / lock["target"]
    waves = ring_run(run, lock, "isf", stop, ISF_STEP, kicks=kick_source(centres), reuse=reuse)
    time, half = waves["time"], run.vdd / 2
    edges = crossings(time, waves["v(ring1)"], half)
    edges = edges[edges > EDGES_FROM]
    period, phases, delays = jittermeas.kick_delays(edges, centres, SETTLE, PATTERN)
    gain = delays / KICK_CHARGE

    # ring voltages over the last whole period before the first kick
    first = edges[np.searchsorted(edges, centres[0]) - 2]
    at = first + period * (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS
    nodes = [np.interp(at, time, waves[f"v(ring{k})"]) for k in (1, 2, 3)]
    quiet = (time > EDGES_FROM) & (time < centres[0])
    print(f"ring_ghz = {1e-9 / period:.5g}")
    print(f"isf_kicks = {len(gain)}")
    print(f"isf_rms_ps_per_fc = {np.sqrt(np.mean(gain ** 2)) * 1e-3:.4g}")
    print(f"isf_mean_ps_per_fc = {np.mean(gain) * 1e-3:.4g}")
    return {"f0": 1 / period, "phases": phases, "gain": gain, "points": np.array(nodes).T,
            "point_phases": (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS,
            "nbias": float(np.mean(waves["v(nbias)"][quiet])),
            "pbias": float(np.mean(waves["v(pbias)"][quiet]))}


def slices(coarse):
    """Coarse slices switched on, by the suffix of their gate nets."""
    return [name for name, on in (("0", coarse & 1), ("1", coarse & 2), ("10", coarse == 3)) if on]


def steady(run, lock, name, **offsets):
    waves = ring_run(run, lock, name, SENSE_STOP, loopbench.STEP, **offsets)
    time = waves["time"]
    edges = crossings(time, waves["v(ring1)"], run.vdd / 2)
    window = time > SENSE_FROM
    levels = {node: float(np.mean(waves[f"v({node})"][window])) for node in GATES}
    levels["gate"] = float(np.mean(waves[f"v({GATE_NODE})"][window]))
    return loopbench.even_frequency(edges, SENSE_FROM), levels


def bias_gains(run, lock):
    """Frequency per volt on the filtered gate and on each starving gate net.

    A current into nbias moves pbias and the slice gates with it through the
    replica and the pass gates, so its gain holds for noise that enters at
    nbias. A current into pbias or a slice gate moves only that net and
    what follows it.
    """
    base_f, base = steady(run, lock, "sense_base")
    runs = {"gate": steady(run, lock, "sense_gate", gate=GATE_OFFSET)}
    nodes = ["nbias", "pbias"] + [f"{side}bias{name}" for name in slices(lock["coarse"])
                                  for side in "np"]
    for node in nodes:
        runs[node] = steady(run, lock, f"sense_{node}", injections={node: INJECTION})
    gains = {}
    for node, (f, levels) in runs.items():
        moved = levels[node] - base[node]
        if abs(moved) < 1e-4:
            raise BenchError(f"the offset on {node} moved it by only {moved * 1e6:.1f} uV")
        gains[node] = (f - base_f) / moved
        print(f"gain_{node}_ghz_per_v = {gains[node] / 1e9:.4g}")
    return gains


# -----------------------------------------------------------------------------
# 3 Device noise at operating points
# -----------------------------------------------------------------------------

def noise_command(output, raw):
    # each analysis leaves its integrated plot current, with the spectra one before it
    return (f"noise {output} vtune dec {POINTS} {LOW:g} {HIGH:g} 1\n"
            f"setplot previous\nwrite {raw}")


def noise_deck(run, lock, name, hold, ring, commands):
    run.ngspice("jitter_noise.sp", name, PROBE=run.folder / "vco_probe.sp",
                VTUNE=f"{lock['vlock']:.6g}", HOLD=hold,
                RING1=f"{ring[0]:.6g}", RING2=f"{ring[1]:.6g}", RING3=f"{ring[2]:.6g}",
                CONTROL="\n".join(commands),
                **loopbench.setting_fields(run, lock["coarse"], lock["band"]))


def read_noise(run, raw, groups=None):
    try:
        (name, vectors), = jittermeas.read_raw(run.folder / raw)
        if name != "Noise Spectral Density Curves":
            raise JitterError(f"the file holds the plot '{name}', not the noise spectra")
        return jittermeas.device_noise(vectors, groups)
    except JitterError as error:
        raise BenchError(f"{raw}: {error}")


def stage_noise(run, lock, ring):
    """White and flicker current into ring1 from its stage at each point of the cycle.

    nbias and pbias are held at their mean in the kick run, and only the
    stage devices are read, so that the bias chain and the pass gates of the
    slice gates go to their own line. They reach all three stages at once.
    """
    hold = (f"Vnbias   nbias    0  {ring['nbias']:.6g}\n"
            f"Vpbias   pbias    0  {ring['pbias']:.6g}")
    commands = []
    for k, point in enumerate(ring["points"]):
        commands += [f"alter vring1 dc = {point[0]:.6g}", f"alter vring2 dc = {point[1]:.6g}",
                     f"alter vring3 dc = {point[2]:.6g}",
                     noise_command("v(iring1)", f"stage_{k:02d}.raw")]
    noise_deck(run, lock, "noise_stage", hold, ring["points"][0], commands)
    white, flicker = [], []
    for k in range(len(ring["points"])):
        frequency, groups = read_noise(run, f"stage_{k:02d}.raw",
                                       {"stage": lambda device: ".xstage" in device})
        total, flick = groups["stage"]
        white.append(total - flick)
        flicker.append(flick)
    return frequency, np.array(white), np.array(flicker)


def bias_group(device):
    return not device.startswith(("n.xvco.", "r.xvco.", "c.xvco.")) or device in (
        "n.xvco.nib", "r.xvco.rgate")


def replica_group(device):
    return device in ("n.xvco.nrep", "n.xvco.nprep")


def slice_group(side, name):
    return lambda device: (device.startswith(f"n.xvco.xpass_{side}{name}.")
                           or device == f"n.xvco.n{side}off{name}")


def ring_bias_group(device):
    return (device.startswith(("n.xvco.", "r.xvco.")) and ".xstage" not in device
            and ".xpass_" not in device and not re.fullmatch(r"n\.xvco\.n[np]off\d+", device)
            and not bias_group(device) and not replica_group(device))


def bias_noise(run, lock, ring):
    """Voltage noise on the filtered gate and the starving gate nets, by group of devices."""
    groups = {"bias": bias_group, "replica": replica_group, "ring_bias": ring_bias_group}
    nodes = ["gate", "nbias", "pbias"]
    for name in slices(lock["coarse"]):
        for side in "np":
            groups[f"{side}bias{name}"] = slice_group(side, name)
            nodes.append(f"{side}bias{name}")
    commands = [noise_command(f"v({GATE_NODE})" if node == "gate" else f"v({node})",
                              f"bias_{node}.raw") for node in nodes]
    noise_deck(run, lock, "noise_bias", "* starving gates free", ring["points"][0], commands)
    return {node: read_noise(run, f"bias_{node}.raw", groups) for node in nodes}


def pump_noise(run, lock):
    name = "pump_noise"
    log = run.ngspice("jitter_pump.sp", name, VLOCK=f"{lock['vlock']:.6g}", RAW=f"{name}.raw",
                      POINTS=POINTS, LOW=f"{LOW:g}", HIGH=f"{HIGH:g}",
                      **loopbench.code_fields("TRIM", lock["trim"], 6, run.vdd))
    currents = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("pump_up", "pump_down"):
            currents[words[0]] = float(words[1])
    if len(currents) != 2:
        raise BenchError(f"{name}: no pump current in the log")
    frequency, groups = read_noise(run, f"{name}.raw")
    total = sum(value[0] for value in groups.values())
    flicker = sum(value[1] for value in groups.values())
    print(f"icp_ua = {(currents['pump_up'] + currents['pump_down']) / 2 * 1e6:.3f}")
    return (currents["pump_up"] + currents["pump_down"]) / 2, frequency, total - flicker, flicker


def filter_response(run, lock):
    name = "filter_noise"
    wave = run.folder / f"{name}_ac.txt"
    wave.unlink(missing_ok=True)
    failures = []
    for shunt in SHUNTS:
        try:
            run.ngspice("jitter_filter.sp", name, VLOCK=f"{lock['vlock']:.6g}", RAW=f"{name}.raw",
                        AC_WAVE=wave.name, AC_LOW=f"{AC_LOW:g}", AC_HIGH=f"{AC_HIGH:g}",
                        POINTS=POINTS, LOW=f"{LOW:g}", HIGH=f"{HIGH:g}", SHUNT=shunt)
            break
        except BenchError as error:
            failures.append(f"shunt {shunt} ohm: {error}")
    else:
        raise BenchError(f"{name}: no operating point; " + "; ".join(failures))
    try:
        table = read_wrdata(wave)
    except WaveformError as error:
        raise BenchError(f"{name}: {error}")
    scale = table["frequency"] if "frequency" in table else table[next(iter(table))]
    impedance = table["z_real"] + 1j * table["z_imag"]
    frequency, groups = read_noise(run, f"{name}.raw")
    return scale, impedance, frequency, sum(value[0] for value in groups.values())


# -----------------------------------------------------------------------------
# 4 Budget
# -----------------------------------------------------------------------------

def budget(run, lock, ring, gains, stage, bias, pump, filt, reset_pulse):
    frequency, white, flicker = stage
    f0 = lock["target"]
    ac_frequency, impedance, filter_frequency, filter_density = filt
    icp, pump_frequency, pump_white, pump_flicker = pump
    for other in (bias["gate"][0], pump_frequency, filter_frequency):
        if not np.allclose(other, frequency):
            raise BenchError("the noise runs do not share one frequency grid")

    shaping = jittermeas.loop_transfers(
        frequency, jittermeas.interpolate_complex(ac_frequency, impedance, frequency),
        icp, lock["kvco"], run.ratio)
    vco = np.abs(shaping["vco"]) ** 2

    # free-running sources, high-passed by the loop
    h = jittermeas.periodic_interpolate(ring["phases"], ring["gain"], ring["point_phases"])
    spectra = {"ring": jittermeas.ring_phase_noise(frequency, f0, h, white, flicker, STAGES) * vco}
    gate_density = bias["gate"][1]["bias"][0]
    spectra["bias"] = jittermeas.fm_phase_noise(frequency, gains["gate"], gate_density) * vco
    chain = (jittermeas.fm_phase_noise(frequency, gains["nbias"], bias["nbias"][1]["ring_bias"][0])
             + jittermeas.fm_phase_noise(frequency, gains["pbias"], bias["pbias"][1]["replica"][0]))
    for node in gains:
        if node not in ("gate", "nbias", "pbias"):
            chain += jittermeas.fm_phase_noise(frequency, gains[node], bias[node][1][node][0])
    spectra["ring_bias"] = chain * vco

    # The pump's noise flows only while up and dn are both on, for one reset
    # pulse a reference cycle. White noise counts by that duty and flicker,
    # which stays correlated from cycle to cycle, by its square.
    duty = reset_pulse * FREF
    pump_density = duty * pump_white + duty ** 2 * pump_flicker
    spectra["pump"] = pump_density * np.abs(shaping["pump"]) ** 2
    spectra["filter"] = filter_density * np.abs(shaping["tune"]) ** 2

    # quantization on the DFT grid of the modulator's own sequence
    ratios = loopbench.modulator_ratios(QUANT_CYCLES + 256, run.n_int, run.frac)
    q_frequency, q_density = jittermeas.divider_phase_noise(ratios, run.ratio, FREF)
    inside = q_frequency <= HIGH * 1.01
    q_frequency, q_density = q_frequency[inside], q_density[inside]
    q_shaping = jittermeas.loop_transfers(
        q_frequency, jittermeas.interpolate_complex(ac_frequency, impedance, q_frequency),
        icp, lock["kvco"], run.ratio)
    q_spectrum = q_density * np.abs(q_shaping["divider"]) ** 2

    jitter = {name: jittermeas.rms_jitter(frequency, spectrum, f0, LOW, HIGH)
              for name, spectrum in spectra.items()}
    jitter["quantization"] = jittermeas.rms_jitter(q_frequency, q_spectrum, f0, LOW, HIGH,
                                                   grid="bins")
    closed = jittermeas.loop_transfers(ac_frequency, impedance, icp, lock["kvco"], run.ratio)
    loop_bandwidth = jittermeas.bandwidth(ac_frequency, closed["divider"])

    print(f"pump_duty_pct = {duty * 100:.3f}")
    print(f"bandwidth_mhz = {loop_bandwidth / 1e6:.4g}")
    for name in SOURCES:
        print(f"{name}_ps = {jitter[name] * 1e12:.4g}")
    total = float(np.sqrt(sum(value ** 2 for value in jitter.values())))
    print(f"rms_ps = {total * 1e12:.4g}")
    return {"frequency": frequency.tolist(),
            "spectra": {name: spectrum.tolist() for name, spectrum in spectra.items()},
            "quantization_frequency": q_frequency.tolist(),
            "quantization": q_spectrum.tolist(),
            "jitter_ps": {name: value * 1e12 for name, value in jitter.items()},
            "rms_ps": total * 1e12, "f0": f0, "bandwidth_hz": loop_bandwidth}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Mitrel jitter budget from device noise.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--ratio", type=float, default=RATIO, help="mean division ratio N")
    parser.add_argument("--reuse", action="store_true",
                        help="take the lock setting and the kick run from the folder of an "
                             "earlier run (development only)")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR or --header --netlist --dir")

    folder = pathlib.Path(args.dir).resolve()
    run = Run(folder, pathlib.Path(args.header).resolve(),
                        pathlib.Path(args.netlist).resolve(), set(),
                        ROOT / "circuits" / "mitrel_core.sp", loopbench.STEP)
    run.set_ratio(args.ratio)
    print("jitter: an estimate from simulated sensitivities and device noise "
          "(charge-kick ISF, .noise at operating points, modulator sequence through the "
          "linear loop), not the jitter of a noiseless run; the reference is ideal and "
          "left out; spread off")

    try:
        modelbench = loopbench.load_fit()[0]
        (folder / "vco_probe.sp").write_text(jittermeas.probe_subcircuit(
            run.netlist.read_text(), "vco", "vco_probe",
            ("ring1", "ring2", "ring3") + GATES))

        state = folder / "lock_state.json"
        if args.reuse:
            lock = json.loads(state.read_text())
        else:
            lock = lock_setting(run)
            state.write_text(json.dumps(lock, indent=1) + "\n")
        ring = sensitivity(run, lock, args.reuse)
        gains = bias_gains(run, lock)
        stage = stage_noise(run, lock, ring)
        bias = bias_noise(run, lock, ring)
        pump = pump_noise(run, lock)
        filt = filter_response(run, lock)
        reset_pulse = modelbench.measure_pfd(run)["reset_pulse"]
        print(f"reset_pulse_ps = {reset_pulse * 1e12:.2f}")
        result = budget(run, lock, ring, gains, stage, bias, pump, filt, reset_pulse)
    except (BenchError, JitterError, MeasureError, subprocess.CalledProcessError, OSError,
            ValueError, KeyError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        print(f"cpu_s = {run.cpu:.1f}")
        return 1

    result.update({"corner": os.environ.get("SIGNOFF_CORNER", ""), "lock": lock,
                   "labels": LABELS})
    (folder / "phase_noise.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"uic_runs = {run.uic_runs}")
    print_counts(folder)
    print(f"cpu_s = {run.cpu:.1f}")
    return 1 if lock["clipped"] else 0


if __name__ == "__main__":
    sys.exit(main())
