#!/usr/bin/env python3
# =============================================================================
# quad.py  Quadrature of the div2 pair under mismatch
# =============================================================================

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

sys.path.insert(0, str(ROOT / "scripts"))
import quadmeas  # noqa: E402
from spicerun import BenchError, SpiceRun  # noqa: E402
from wrdata import WaveformError, read_wrdata  # noqa: E402

# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
# ASAP7 has no mismatch models. Every device of both stages gets its own
# delvtrand, drawn with sigma = 15 mV / sqrt(nfin x fingers x L / 20 nm).
SIGMA_ONE_FIN  = 15e-3          # V, one fin at L = 20 nm
SEEDS          = range(1, 31)

# -----------------------------------------------------------------------------
# Clock and timing
# -----------------------------------------------------------------------------
FVCO           = 5.0e9
FVCO_FAST      = 9.0e9          # divider limit, nominal devices only
EDGE           = 15e-12
START          = 0.6e-9         # first phase edge measured, en rises at 0.3 ns
CYCLES         = 3.0            # fvco/4 periods after START

# Converged at a 3 ps maximum step. At tt the worst seed (14) read 3.4461
# degrees, against 3.4548 at 2 ps and 3.4563 at 1 ps (the last over a 4.9 ns
# run), and the mean over the seeds 1.4256 against 1.4295 at 2 ps. The runs
# took 28% fewer time points, and the bench 231 s of CPU against 249 s on a
# loaded host (b0258f4). The 9 GHz run keeps 2 ps, 55 steps a cycle.
STEP           = 3e-12
STEP_FAST      = 2e-12

KIT_CELLS      = ("INVx2_ASAP7_75t_R", "INVx3_ASAP7_75t_R")
SCALE          = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                  "meg": 1e6, "g": 1e9}


class Run(SpiceRun):
    def fields(self):
        values = super().fields()
        values["KITCELLS"] = self.folder / "kitcells.sp"
        return values


# -----------------------------------------------------------------------------
# Seeded copies of div2
# -----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"cannot read the number {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_subcircuit(netlist, name):
    """Lines of one subcircuit of the netlist, continuation lines joined."""
    lines, body = [], None
    for raw in pathlib.Path(netlist).read_text().splitlines():
        if raw.startswith("+") and body:
            body[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if body is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
                body = [raw]
            continue
        body.append(raw)
        if words and words[0].lower().startswith(".ends"):
            lines = body
            break
    if not lines:
        raise BenchError(f"no subcircuit {name} in {netlist}")
    return lines


def device_sigma(words):
    sizes = {}
    for word in words:
        key, equal, value = word.partition("=")
        if equal:
            sizes[key.lower()] = spice_number(value.split("$")[0])
    fins = sizes.get("nfin", 1.0) * sizes.get("nf", 1.0)
    length = sizes.get("l")
    if length is None:
        raise BenchError(f"{words[0]} has no length")
    return SIGMA_ONE_FIN / np.sqrt(fins * length / 20e-9)


def seeded_copy(lines, name, rng):
    """The subcircuit renamed, with delvtrand on every device (zero without rng)."""
    out, devices = [], 0
    for line in lines:
        code, dollar, comment = line.partition("$")
        words = code.split()
        if words and words[0].lower() == ".subckt":
            out.append(" ".join([".subckt", name, *words[2:]]))
        elif words and words[0].lower().startswith(".ends"):
            out.append(f".ends {name}")
        elif words and words[0][0].lower() == "n":
            shift = rng.normal(0.0, device_sigma(words)) if rng is not None else 0.0
            out.append(f"{code.rstrip()} delvtrand={shift:.6e}")
            devices += 1
        elif words and words[0][0].lower() == "x":
            raise BenchError(f"div2 holds a subcircuit instance ({words[0]}), which gets no mismatch")
        else:
            out.append(line)
    if devices == 0:
        raise BenchError("div2 holds no devices")
    return out, devices


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def threshold_check(run):
    """Gate voltage shift at 1 uA of one fin with delvtrand = sigma, both types."""
    run.ngspice(BENCHES / "quad_delvt.sp", "delvt", SHIFT=f"{SIGMA_ONE_FIN:g}")
    wave = run.folder / "delvt.txt"
    if not wave.exists():
        raise BenchError("the delvtrand check wrote no data")
    waves = read_wrdata(wave)
    gate = next(iter(waves.values()))
    shifts = {}
    for kind, plain, shifted, side in (("n", "i(vn0)", "i(vn1)", 1.0), ("p", "i(vp0)", "i(vp1)", -1.0)):
        # |vgs| on the conducting side only, where the current rises with it
        conducting = side * gate > 0
        magnitude = np.abs(gate[conducting])
        volts = []
        for column in (plain, shifted):
            current = np.abs(waves[column][conducting])
            order = np.argsort(magnitude)
            volts.append(np.interp(1e-6, current[order], magnitude[order]))
        shifts[kind] = volts[1] - volts[0]
    return shifts


def case(run, name, stages, frequency, step=STEP):
    stage_file = run.folder / f"stages_{name}.sp"
    stage_file.write_text("\n".join(stages) + "\n")
    period = 1 / frequency
    wave = run.folder / f"{name}.txt"
    run.ngspice(BENCHES / "quad_run.sp", name, STAGES=stage_file, WAVE=wave.name,
                PERIOD=f"{period:.6g}", HALF=f"{period / 2:.6g}", EDGE=f"{EDGE:.4g}",
                HIGH=f"{period / 2 - EDGE:.6g}", STEP=f"{step:.4g}",
                STOP=f"{START + CYCLES * 4 * period:.6g}")
    if not wave.exists():
        raise BenchError(f"{name} wrote no waveform")
    error, deviation = quadmeas.quadrature(read_wrdata(wave), run.vdd, 4 * period, START)
    print(f"{name}: steps off 90 degrees by " +
          " ".join(f"{value:+.3f}" for value in deviation))
    return error


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        print("quad: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2

    run = Run(folder, header, netlist)
    try:
        subprocess.run([sys.executable, str(ROOT / "scripts" / "kitcell.py"), *KIT_CELLS,
                        "-o", str(run.folder / "kitcells.sp")], check=True)

        # delvtrand is an instance parameter of the kit's BSIM-CMG
        shifts = threshold_check(run)
        for kind, shift in shifts.items():
            print(f"vth_shift_{kind}_mv = {shift * 1e3:.3f}")
            if abs(abs(shift) / SIGMA_ONE_FIN - 1) > 0.02:
                raise BenchError(f"delvtrand of {SIGMA_ONE_FIN * 1e3:g} mV moved the "
                                 f"{kind}-type threshold by {shift * 1e3:.2f} mV")

        div2 = read_subcircuit(run.netlist, "div2")
        nominal = [*seeded_copy(div2, "div2_first", None)[0],
                   *seeded_copy(div2, "div2_second", None)[0]]
        nominal_error = case(run, "nominal", nominal, FVCO)
        fast_error = case(run, "nominal_9g", nominal, FVCO_FAST, STEP_FAST)

        errors = []
        for seed in SEEDS:
            rng = np.random.default_rng(seed)
            first, devices = seeded_copy(div2, "div2_first", rng)
            second, _ = seeded_copy(div2, "div2_second", rng)
            errors.append(case(run, f"seed{seed:02d}", first + second, FVCO))
        error, index = quadmeas.worst(errors)
    except (BenchError, quadmeas.MeasureError, WaveformError, KeyError,
            subprocess.CalledProcessError, OSError) as failure:
        print(f"quad: {failure}", file=sys.stderr)
        print(f"cpu_s = {run.cpu:.1f}")
        return 1

    print(f"sigma_one_fin_mv = {SIGMA_ONE_FIN * 1e3:g}")
    print(f"mismatched_devices = {2 * devices}")
    print(f"seeds = {len(errors)}")
    print(f"nominal_error_deg = {nominal_error:.4f}")
    print(f"nominal_error_9g_deg = {fast_error:.4f}")
    print(f"mean_error_deg = {np.mean(errors):.4f}")
    print(f"worst_seed = {SEEDS[index]}")
    print(f"error_deg = {error:.4f}")
    print(f"cpu_s = {run.cpu:.1f}")
    print(f"step_ps = {STEP * 1e12:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
