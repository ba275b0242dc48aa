# =============================================================================
# test_trimcode.py  Trim code from the counts at the trim presets
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trimcode  # noqa: E402

# -----------------------------------------------------------------------------
# Counts and codes
# -----------------------------------------------------------------------------

def test_counts_truncate_at_ratio_20():
    # 4.8 GHz over 20 against 250 MHz is 1966.08 edges in 2048 cycles
    assert trimcode.gate_count(4.8e9) == 1966
    assert trimcode.gate_count(4.97e9) == 2035


def test_register_reset_gives_code_40():
    # 1.7 GHz/V over 100 mV at N = 19.37 is the point TRIM_TARGET was set for
    result = trimcode.trim_code(4.8e9, 4.97e9, 19.37)
    assert result["dcount"] == 69
    assert result["code"] == 40
    assert not result["clipped"]


def test_code_follows_ratio_over_dcount():
    # 36811 x 20 / (256 x 100) = 28.76
    assert trimcode.sar_code(1000, 1100, 20.0) == 29
    # twice the count difference halves the code
    assert trimcode.sar_code(1000, 1200, 20.0) == 14


def test_half_rounds_up():
    # 1952 x 20 / (256 x 5) = 30.5 exactly
    assert trimcode.sar_code(0, 5, 20.0, target=1952) == 31
    assert trimcode.sar_code(0, 5, 20.0, target=1951) == 30


def test_gate_length_leaves_code():
    assert trimcode.sar_code(0, 200, 20.0, gate=4096) == trimcode.sar_code(0, 100, 20.0)


def test_codes_clipped_at_16_and_63():
    low = trimcode.trim_code(4.0e9, 5.0e9, 19.37)
    assert low["sar_code"] < 16 and low["code"] == 16 and low["clipped"]
    high = trimcode.trim_code(4.9e9, 4.92e9, 19.37)
    assert high["sar_code"] > 63 and high["code"] == 63 and high["clipped"]
    # a flat or falling count ends at the top of the search, as in cp_trim
    assert trimcode.sar_code(2000, 2000, 19.37) == 127
    assert trimcode.trim_code(4.97e9, 4.8e9, 19.37)["code"] == 63


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, ratio", [
    (None, 4.97e9, 19.37),
    (4.8e9, float("nan"), 19.37),
    (0.0, 4.97e9, 19.37),
    (4.8e9, 4.97e9, None),
    (4.8e9, 4.97e9, 40.0),
])
def test_missing_input_fails(low, high, ratio):
    with pytest.raises(trimcode.TrimError):
        trimcode.trim_code(low, high, ratio)


def test_count_must_be_whole():
    with pytest.raises(trimcode.TrimError):
        trimcode.sar_code(1000.5, 1100, 20.0)


def test_command_line():
    script = str(ROOT / "scripts" / "trimcode.py")
    done = subprocess.run([sys.executable, script, "4.8e9", "4.97e9", "--ratio", "19.37"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "code = 40" in done.stdout.splitlines()
    failed = subprocess.run([sys.executable, script, "nan", "4.97e9", "--ratio", "19.37"],
                            capture_output=True, text=True)
    assert failed.returncode != 0
    missing = subprocess.run([sys.executable, script, "4.8e9"], capture_output=True, text=True)
    assert missing.returncode != 0
