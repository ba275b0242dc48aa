# =============================================================================
# test_spurmeas.py  Synthetic-waveform tests of the spur measurement
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import spurmeas  # noqa: E402
from wrdata import WaveformError  # noqa: E402

FREF    = 250e6
KVCO    = 1.7e9
VLOCK   = 0.327
TONE    = 100e-6
PERIODS = 8


def uneven_time(cycles, seed=3):
    """Steps of 2 to 30 ps, as a transient with edges would give."""
    steps = np.random.default_rng(seed).uniform(2e-12, 30e-12, int(cycles / FREF / 10e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= cycles / FREF]


def write_wave(path, time, vtune):
    table = np.column_stack([time, vtune, vtune, np.zeros_like(time)])
    np.savetxt(path, table, header="time v(vtune) v(vctrl) i(vsense)", comments="")


# -----------------------------------------------------------------------------
# Known tone
# -----------------------------------------------------------------------------

def test_known_tone_gives_known_spur():
    time = uneven_time(12)
    vtune = VLOCK + TONE * np.sin(2 * math.pi * FREF * time + 0.4)
    amplitudes = spurmeas.tone_amplitudes(time, vtune, FREF, PERIODS)
    assert amplitudes[0] == pytest.approx(TONE, rel=0.01)
    assert amplitudes[1] < 0.01 * TONE

    # beta = 1.7e9 x 100 uV / 250 MHz = 6.8e-4, 20 log10(3.4e-4) = -69.37 dBc
    assert spurmeas.spur_dbc(amplitudes[0], KVCO, FREF) == pytest.approx(-69.37, abs=0.1)


def test_harmonic_is_read_at_its_own_frequency():
    time = uneven_time(12)
    vtune = VLOCK + TONE * np.cos(2 * math.pi * 2 * FREF * time)
    amplitudes = spurmeas.tone_amplitudes(time, vtune, FREF, PERIODS)
    assert amplitudes[0] < 0.01 * TONE
    assert amplitudes[1] == pytest.approx(TONE, rel=0.01)

    # the second harmonic has half the modulation index of the same tone at fref
    first = spurmeas.spur_dbc(TONE, KVCO, FREF, 1)
    assert spurmeas.spur_dbc(TONE, KVCO, FREF, 2) == pytest.approx(first - 6.02, abs=0.01)


def test_ramp_plus_tone():
    time = uneven_time(12)
    drift = 2e5 * time                    # 0.2 mV/ns, 20 times the tone over a period
    vtune = VLOCK + drift + TONE * np.sin(2 * math.pi * FREF * time)
    amplitudes = spurmeas.tone_amplitudes(time, vtune, FREF, PERIODS)
    assert amplitudes[0] == pytest.approx(TONE, rel=0.01)


# -----------------------------------------------------------------------------
# Net charge per cycle
# -----------------------------------------------------------------------------

def test_charge_of_a_pulse_train():
    # 60 uA for 100 ps each cycle and a 1 uA leak give 6 fC - 4 fC = 2 fC
    time = np.arange(0, 10 / FREF, 1e-12)
    phase = np.mod(time, 1 / FREF)
    current = np.where((phase > 1e-9) & (phase < 1.1e-9), 60e-6, 0.0) - 1e-6
    charge = spurmeas.charge_per_cycle(time, current, FREF, 4)
    assert charge == pytest.approx(2e-15, rel=0.01)


# -----------------------------------------------------------------------------
# Worst of the seeds
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 3, 5), (5, 3, 0)])
def test_worst_seed_in_both_orders(order):
    values = {0: -92.5, 3: -81.0, 5: -88.0}
    figures = {seed: values[seed] for seed in order}
    assert spurmeas.worst(figures) == (3, -81.0)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(spurmeas.MeasureError):
        spurmeas.worst({})
    with pytest.raises(spurmeas.MeasureError):
        spurmeas.worst({0: -90.0, 1: float("nan")})


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_short_record_fails():
    time = uneven_time(3)
    with pytest.raises(spurmeas.MeasureError):
        spurmeas.tone_amplitudes(time, np.full_like(time, VLOCK), FREF, PERIODS)


def test_zero_tone_has_no_spur():
    with pytest.raises(spurmeas.MeasureError):
        spurmeas.spur_dbc(0.0, KVCO, FREF)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        spurmeas.measure_file(tmp_path / "none.txt", "v(vtune)", FREF, KVCO, PERIODS)


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        spurmeas.measure_file(ROOT / "tests" / "cases" / "spur_garbled.txt", "v(vtune)",
                              FREF, KVCO, PERIODS)


def test_missing_column_fails(tmp_path):
    time = uneven_time(12)
    path = tmp_path / "wave.txt"
    write_wave(path, time, np.full_like(time, VLOCK))
    with pytest.raises(spurmeas.MeasureError):
        spurmeas.measure_file(path, "v(nz)", FREF, KVCO, PERIODS)


def test_command_line(tmp_path):
    time = uneven_time(12)
    path = tmp_path / "wave.txt"
    write_wave(path, time, VLOCK + TONE * np.sin(2 * math.pi * FREF * time))
    script = str(ROOT / "scripts" / "spurmeas.py")
    done = subprocess.run([sys.executable, script, str(path), "--kvco", "1.7e9"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["spur1_dbc"]) == pytest.approx(-69.37, abs=0.1)

    bad = subprocess.run([sys.executable, script, str(ROOT / "tests" / "cases" / "spur_garbled.txt"),
                          "--kvco", "1.7e9"], capture_output=True, text=True)
    assert bad.returncode != 0
    assert "spur_dbc" not in bad.stdout
