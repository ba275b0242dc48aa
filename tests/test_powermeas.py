# =============================================================================
# test_powermeas.py  Synthetic-current tests of the power measurement
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import powermeas  # noqa: E402

VDD     = 0.7
T_REF   = 4e-9
T_OUT   = 200e-12
EDGE    = 10e-12
STOP    = 50e-9
REF_AT  = 1.3e-9


def clock(time, period, first):
    """Clock rising through mid-rail at first + k period, linear edges."""
    position = np.mod(time - first + period / 4, period) - period / 4
    rising = np.clip(position / EDGE + 0.5, 0, 1)
    falling = np.clip((period / 2 - position) / EDGE + 0.5, 0, 1)
    high = np.minimum(rising, falling)
    high[time < first - period / 4] = 0
    return VDD * high


def pulses(time, period, first, charge, width=100e-12):
    """Current pulses of the given charge, one a period, drawn from the supply (negative)."""
    position = np.mod(time - first, period)
    current = np.where(position < width, charge / width, 0.0)
    current[time < first] = 0
    return -current


def build(blocks, step=1e-12):
    time = np.arange(0, STOP, step)
    waves = {"time": time, "v(ref)": clock(time, T_REF, REF_AT),
             "v(clk_out)": clock(time, T_OUT, 0.2e-9)}
    for name, make in blocks.items():
        waves[f"i(vsupply_{name})"] = make(time)
    return waves


def write(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]), fmt="%.12e")
    return path


# -----------------------------------------------------------------------------
# Known power
# -----------------------------------------------------------------------------

def test_constant_currents():
    waves = build({"vco": lambda t: np.full_like(t, -2e-3), "pump": lambda t: np.full_like(t, -1e-3)})
    result = powermeas.measure(waves, VDD, 10, 2e-9)
    assert result["power"]["vco"] == pytest.approx(1.4e-3, rel=1e-9)
    assert result["power"]["pump"] == pytest.approx(0.7e-3, rel=1e-9)
    assert result["total"] == pytest.approx(2.1e-3, rel=1e-9)
    assert result["shares"]["vco"] == pytest.approx(200 / 3, rel=1e-9)
    assert result["shares"]["pump"] == pytest.approx(100 / 3, rel=1e-9)


def test_window_is_whole_reference_cycles():
    # one 50 fC pulse each reference cycle, between the window's edges
    waves = build({"pfd": lambda t: pulses(t, T_REF, REF_AT + 1e-9, 50e-15)})
    result = powermeas.measure(waves, VDD, 10, 2e-9)
    assert result["start"] == pytest.approx(REF_AT + T_REF, abs=0.1e-12)
    assert result["stop"] - result["start"] == pytest.approx(10 * T_REF, abs=0.1e-12)
    assert result["power"]["pfd"] == pytest.approx(VDD * 50e-15 / T_REF, rel=1e-3)


def test_output_frequency():
    waves = build({"vco": lambda t: np.full_like(t, -1e-3)})
    result = powermeas.measure(waves, VDD, 10, 2e-9)
    assert result["frequency"] == pytest.approx(1 / T_OUT, rel=1e-6)


def test_blocks_keep_their_names_in_either_order():
    first = build({"vco": lambda t: np.full_like(t, -3e-3), "buffer": lambda t: np.full_like(t, -1e-3)})
    second = build({"buffer": lambda t: np.full_like(t, -1e-3), "vco": lambda t: np.full_like(t, -3e-3)})
    for waves in (first, second):
        result = powermeas.measure(waves, VDD, 10, 2e-9)
        assert result["power"]["vco"] == pytest.approx(2.1e-3)
        assert result["power"]["buffer"] == pytest.approx(0.7e-3)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_current_into_the_supply_fails():
    waves = build({"vco": lambda t: np.full_like(t, 1e-3)})
    with pytest.raises(powermeas.MeasureError, match="returns"):
        powermeas.measure(waves, VDD, 10, 2e-9)


def test_too_few_reference_cycles_fail():
    waves = build({"vco": lambda t: np.full_like(t, -1e-3)})
    with pytest.raises(powermeas.MeasureError, match="reference edges"):
        powermeas.measure(waves, VDD, 12, 2e-9)


def test_no_supply_columns_fail():
    waves = build({})
    with pytest.raises(powermeas.MeasureError, match="supply"):
        powermeas.measure(waves, VDD, 10, 2e-9)


def run_cli(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "powermeas.py"), str(path),
                           "--vdd", "0.7", "--cycles", "10", "--after", "2e-9"],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    path = write(tmp_path / "w.txt", build({"vco": lambda t: np.full_like(t, -2e-3)}))
    done = run_cli(path)
    assert done.returncode == 0, done.stderr
    assert "total_mw = 1.4000" in done.stdout
    assert "share_vco_pct = 100.00" in done.stdout
    assert "f_out_ghz = 5.00000" in done.stdout


def test_garbled_file_fails():
    done = run_cli(ROOT / "tests" / "cases" / "power_garbled.txt")
    assert done.returncode != 0
    assert "powermeas:" in done.stderr


def test_missing_file_fails(tmp_path):
    assert run_cli(tmp_path / "none.txt").returncode != 0
