# =============================================================================
# test_cyclemeas.py  Synthetic-waveform tests of the cycle measurement
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import cyclemeas  # noqa: E402
from loopmeas import MeasureError  # noqa: E402
from wrdata import WaveformError, read_wrdata  # noqa: E402

VDD     = 0.7
FREF    = 250e6
T_REF   = 1 / FREF
T_OUT   = 1 / (19.37 * FREF)
EDGE    = 10e-12
RAMP    = 2e-12
START   = 3e-9
ICP     = 40e-6
PROBE   = "i(v.xcore.vpump)"
NAMES   = ["time", "v(ref)", "v(div_clk)", "v(out)", "v(m2)", "v(m1)", "v(m0)", "v(s1)",
           "v(s0)", PROBE]

RATIOS  = [20, 19, 20, 19, 19, 20, 19, 20, 19, 19, 20]
PHASES  = np.array([80, -60, 45, -100, 120, -40, 5, -15, 70, -90, 60]) * 1e-12
JUDGED  = 8


# -----------------------------------------------------------------------------
# Waveform builder
# -----------------------------------------------------------------------------

def pulses(rising, width, level=VDD):
    points = [(0.0, 0.0)]
    for t in rising:
        points += [(t - EDGE / 2, 0.0), (t + EDGE / 2, level),
                   (t + width - EDGE / 2, level), (t + width + EDGE / 2, 0.0)]
    return points


def steps(changes):
    points = [(0.0, changes[0][1])]
    level = changes[0][1]
    for t, new in changes[1:]:
        if new != level:
            points += [(t - EDGE / 2, level), (t + EDGE / 2, new)]
            level = new
    return points


def pump(ref_edges, div_edges, gain=1.0, shift=0.0):
    """Net pump current, the charge of each comparison gain x Icp x (phase - shift)."""
    points = [(0.0, 0.0)]
    for ref, div in zip(ref_edges, div_edges):
        start, stop = sorted((ref + shift, div))
        level = gain * ICP * np.sign(div - ref - shift)
        points += [(start - RAMP / 2, 0.0), (start + RAMP / 2, level),
                   (stop - RAMP / 2, level), (stop + RAMP / 2, 0.0)]
    return points


def build(phases=PHASES, ratios=RATIOS, gain=1.0, shift=0.0, extra_out=(), missing_out=(),
          flip=(), start=START):
    ratios = np.asarray(ratios)
    ref_edges = start + T_REF * np.arange(len(ratios) + 1)
    div_edges = ref_edges[:len(ratios)] + np.asarray(phases)

    out_edges = [div_edges[0] - (i - 0.5) * T_OUT for i in range(4, 0, -1)]
    for k in range(len(ratios) - 1):
        length = div_edges[k + 1] - div_edges[k]
        for i in range(1, ratios[k] + 1):
            if (k, i) not in missing_out:
                out_edges.append(div_edges[k] + (i - 0.5) / ratios[k] * length)
        if k in extra_out:
            out_edges.append(div_edges[k] + 0.25 * length / ratios[k])
    out_edges = np.sort(out_edges + [div_edges[-1] + (i - 0.5) * T_OUT for i in range(1, 5)])

    current = pump(ref_edges, div_edges, gain, shift)
    for k in flip:
        start = 4 * k + 1
        current[start:start + 4] = [(t, -level) for t, level in current[start:start + 4]]

    signals = {
        "v(ref)":     pulses(ref_edges, T_REF / 2),
        "v(div_clk)": pulses(div_edges, 4 * T_OUT),
        "v(out)":     pulses(out_edges, T_OUT / 2),
        PROBE:        current,
    }

    # the word of cycle k settles 300 ps after divided edge k-1
    loads = np.concatenate(([0.0], div_edges[:-1] + 300e-12))
    for name, field, shift_bits in [("v(m2)", 0, 2), ("v(m1)", 0, 1), ("v(m0)", 0, 0),
                                    ("v(s1)", 1, 1), ("v(s0)", 1, 0)]:
        words = [divmod(int(n), 4)[field] for n in ratios]
        signals[name] = steps([(t, VDD * ((w >> shift_bits) & 1)) for t, w in zip(loads, words)])

    stop = ref_edges[-1] + T_REF
    grid = np.unique(np.round(np.concatenate(
        [[t for t, _ in points] for points in signals.values()] + [[stop]]), 18))
    waves = {"time": grid}
    for name in NAMES[1:]:
        times, values = zip(*signals[name])
        waves[name] = np.interp(grid, times, values)
    return waves


def measure(waves, **options):
    return cyclemeas.measure(waves, VDD, FREF, PROBE, out="v(out)", **options)


def write(path, waves):
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in np.column_stack([waves[name] for name in NAMES]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_cli(path, *more):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "cyclemeas.py"), str(path),
                           "--vdd", "0.7", "--fref", "250e6", "--probe", PROBE,
                           "--out", "v(out)", *more], capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_charge_of_each_cycle():
    figures, rows = measure(build())
    assert rows["charge"] == pytest.approx(ICP * PHASES[:10], rel=1e-3, abs=1e-19)
    assert rows["phase"] == pytest.approx(PHASES[:10], abs=0.05e-12)
    assert figures["charge_slope_ua"] == pytest.approx(40.0, rel=1e-3)
    assert figures["zero_charge_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["phase_min_ps"] == pytest.approx(-100.0, abs=0.05)
    assert figures["phase_max_ps"] == pytest.approx(120.0, abs=0.05)


def test_clean_run():
    figures, rows = measure(build())
    assert figures["cycles"] == 10
    assert figures["count_errors"] == 0
    assert figures["sign_errors"] == 0
    assert figures["sign_judged"] == JUDGED
    assert rows["ratio"].tolist() == RATIOS[:10]
    assert rows["count"].tolist() == RATIOS[:10]


def test_doubled_current():
    figures, rows = measure(build(gain=2.0))
    assert figures["charge_slope_ua"] == pytest.approx(80.0, rel=1e-3)
    assert rows["charge"] == pytest.approx(2 * ICP * PHASES[:10], rel=1e-3, abs=1e-19)


# -----------------------------------------------------------------------------
# Signs
# -----------------------------------------------------------------------------

def test_swapped_pump():
    figures, _ = measure(build(gain=-1.0))
    assert figures["sign_errors"] == JUDGED
    assert figures["charge_slope_ua"] == pytest.approx(-40.0, rel=1e-3)


@pytest.mark.parametrize("cycle, errors", [(3, 1), (4, 1), (0, 1), (6, 0), (7, 0)])
def test_one_cycle_flipped(cycle, errors):
    figures, rows = measure(build(flip=[cycle]))
    assert figures["sign_errors"] == errors
    assert rows["wrong"][cycle] == bool(errors)


def test_judge_signs_both_orders():
    judged, wrong = cyclemeas.judge_signs([40e-12, -40e-12], [1e-15, 1e-15])
    assert judged.tolist() == [True, True] and wrong.tolist() == [False, True]
    judged, wrong = cyclemeas.judge_signs([-40e-12, 40e-12], [1e-15, 1e-15])
    assert wrong.tolist() == [True, False]
    judged, wrong = cyclemeas.judge_signs([29e-12, 40e-12], [-1e-15, 0.0])
    assert judged.tolist() == [False, True] and wrong.tolist() == [False, True]


def test_offset_beyond_band():
    # zero charge at +50 ps puts the +45 ps cycle on the wrong side
    figures, rows = measure(build(shift=50e-12))
    assert figures["zero_charge_ps"] == pytest.approx(50.0, abs=0.5)
    assert figures["sign_errors"] == 1
    assert rows["wrong"].tolist().index(True) == 2


def test_too_few_judged_fails():
    small = np.where(np.arange(11) % 2, -10e-12, 20e-12)
    with pytest.raises(MeasureError, match="cycles lie"):
        measure(build(phases=small))


# -----------------------------------------------------------------------------
# Counts
# -----------------------------------------------------------------------------

def test_extra_output_edge():
    figures, rows = measure(build(extra_out=[4]))
    assert figures["count_errors"] == 1
    assert rows["count"][4] == RATIOS[4] + 1


def test_missing_output_edges():
    figures, rows = measure(build(missing_out=[(2, 5), (8, 1)]))
    assert figures["count_errors"] == 2
    assert rows["count"][2] == RATIOS[2] - 1 and rows["count"][8] == RATIOS[8] - 1


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_short_run_fails():
    waves = build()
    stop = START + 9.2 * T_REF
    keep = waves["time"] <= stop
    with pytest.raises(MeasureError, match="divided edges"):
        measure({name: values[keep] for name, values in waves.items()})


def test_window_before_start_fails():
    with pytest.raises(MeasureError, match="charge window"):
        measure(build(start=0.5e-9))


def test_cli_clean(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, build())
    done = run_cli(path)
    assert done.returncode == 0, done.stderr
    assert "sign_errors = 0" in done.stdout
    assert "count_errors = 0" in done.stdout
    assert "charge per cycle (fC): +3.200 -2.400" in done.stdout


def test_cli_missing_file(tmp_path):
    done = run_cli(tmp_path / "none.txt")
    assert done.returncode == 1
    assert "cannot read" in done.stderr


def test_cli_garbled_file():
    done = run_cli(CASES / "cycles_garbled.txt")
    assert done.returncode == 1
    assert "cyclemeas:" in done.stderr


def test_cli_missing_probe(tmp_path):
    path = tmp_path / "wave.txt"
    waves = build()
    del waves[PROBE]
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES[:-1]) + "\n")
        for row in np.column_stack([waves[name] for name in NAMES[:-1]]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    done = run_cli(path)
    assert done.returncode == 1
    assert "no column" in done.stderr


# -----------------------------------------------------------------------------
# Locked cycles about their mean offset
# -----------------------------------------------------------------------------

OFFSET  = -32e-12
SWING   = np.array([20, -20, 35, -25, 15, -40, 25, -15, 30, -20, -5]) * 1e-12


def locked(flip=()):
    """Locked run: phases about OFFSET, zero charge at OFFSET."""
    return build(phases=OFFSET + SWING, shift=OFFSET, flip=flip)


def lock_signs(waves, settle=0.0, **options):
    return cyclemeas.lock_signs(waves, VDD, FREF, PROBE, settle, **options)


def test_locked_run_judged_about_its_offset():
    figures = lock_signs(locked())
    assert figures["sign_errors"] == 0
    assert figures["locked_offset_ps"] == pytest.approx(OFFSET * 1e12, abs=0.05)
    assert figures["locked_cycles"] == 11
    assert figures["sign_judged"] == 10


def test_locked_run_about_zero_would_be_wrong():
    # every phase is negative, so judged about zero the lagging cycles look wrong
    phases = OFFSET + SWING
    judged, wrong = cyclemeas.judge_signs(phases[:10], np.sign(SWING[:10]), band=10e-12)
    assert np.count_nonzero(wrong) == 2


@pytest.mark.parametrize("cycle, order", [(0, "lag"), (1, "lead"), (5, "lead"), (8, "lag")])
def test_locked_flip_in_either_order(cycle, order):
    assert (SWING[cycle] > 0) == (order == "lag")
    figures = lock_signs(locked(flip=[cycle]))
    assert figures["sign_errors"] == 1


def test_locked_known_answer_both_orders():
    offset, charge, judged, wrong = cyclemeas.locked_signs(
        np.array([-10, -50, -30, -25, -45]) * 1e-12, np.array([1, -1, 1, -1, 1]) * 1e-15,
        band=10e-12, least=3)
    assert offset == pytest.approx(-32e-12) and charge == pytest.approx(0.2e-15)
    assert judged.tolist() == [True, True, False, False, True]
    assert wrong.tolist() == [False, False, False, False, True]


def test_locked_steady_charge_taken_out():
    # a loop closing on its R1 C1 tail: 0.03 fC/ps about the offset, less 0.7 fC every cycle
    swing = SWING[:10]
    charges = 0.03e-3 * swing - 0.7e-15
    assert np.count_nonzero(np.sign(charges) != np.sign(swing)) == 2
    offset, charge, judged, wrong = cyclemeas.locked_signs(OFFSET + swing, charges)
    assert charge == pytest.approx(-0.7e-15 + 0.03e-3 * np.mean(swing))
    assert judged.tolist() == [True] * 10 and not wrong.any()


def test_locked_cycles_start_at_settle():
    figures = lock_signs(locked(), settle=START + 4.5 * T_REF, least=4)
    assert figures["locked_cycles"] == 6


def test_locked_too_few_judged_fails():
    with pytest.raises(MeasureError, match="locked cycles lie"):
        lock_signs(locked(), settle=START + 7.5 * T_REF)


@pytest.mark.parametrize("phases, charges", [
    ([10e-12, -10e-12], [1e-15]),
    ([], []),
    ([10e-12, float("nan"), -30e-12], [1e-15, 1e-15, -1e-15]),
    ([10e-12, 20e-12, -30e-12], [1e-15, float("inf"), -1e-15]),
])
def test_locked_garbled_input(phases, charges):
    with pytest.raises(MeasureError):
        cyclemeas.locked_signs(phases, charges, least=1)


def test_locked_garbled_file():
    with pytest.raises(WaveformError):
        lock_signs(read_wrdata(CASES / "cycles_garbled.txt"))


def test_locked_missing_probe():
    waves = locked()
    del waves[PROBE]
    with pytest.raises(MeasureError, match="no column"):
        lock_signs(waves)
