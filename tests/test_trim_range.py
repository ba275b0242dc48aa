# =============================================================================
# test_trim_range.py  Range search and register copy of the trim sweep
# =============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trim_range  # noqa: E402
from trim_range import Point, Ratio, ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def point(target, bandwidths=(5.0, 5.1, 5.2), causes=(0, 0, 0)):
    ratios = [Ratio(ratio, code=None if cause else 27, cause=cause,
                    bandwidth=None if cause else bandwidth, peaking=None if cause else 1.1)
              for ratio, bandwidth, cause in zip((13.53, 16.8, 20.0), bandwidths, causes)]
    return Point("tt", target, ratios)


# -----------------------------------------------------------------------------
# Verdicts
# -----------------------------------------------------------------------------

def test_a_point_inside_the_limits_calibrates():
    assert point(36811).calibrates(4.0, 6.0)
    assert point(36811).verdict(4.0, 6.0) == "calibrates"


def test_the_worst_ratio_decides():
    assert point(30000, (3.99, 4.2, 4.3)).verdict(4.0, 6.0) == "bandwidth low"
    assert point(42000, (5.8, 5.9, 6.01)).verdict(4.0, 6.0) == "bandwidth high"


def test_a_failed_calibration_names_its_cause():
    failed = point(18405, causes=(3, 3, 0))
    assert not failed.calibrates(4.0, 6.0)
    assert failed.verdict(4.0, 6.0) == "cause 3"
    assert failed.bandwidths() is None


def test_limits_come_from_the_bandwidth_rows():
    config = trim_range.load_config(trim_range.CONFIG, ROOT)
    assert trim_range.bandwidth_limits(config) == (4.0, 6.0)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def inside(low, high, calls=None):
    def evaluate(target):
        if calls is not None:
            calls.append(target)
        return low <= target <= high
    return evaluate


def test_edges_are_found_within_the_resolution():
    targets = trim_range.grid(16384, 65535, 4096)
    low, high = trim_range.search_range(inside(29777, 42001), targets, 64)
    assert 29777 <= low <= 29777 + 64
    assert 42001 - 64 <= high <= 42001


def test_grid_ends_at_the_register_top():
    targets = trim_range.grid(16384, 65535, 4096)
    assert targets[0] == 16384 and targets[-1] == 65535
    assert trim_range.search_range(inside(30000, 65535), targets, 64)[1] == 65535


def test_a_grid_with_no_calibrating_target_fails():
    with pytest.raises(ReportError, match="no target"):
        trim_range.search_range(inside(1, 2), trim_range.grid(16384, 65535, 4096), 64)


def test_two_calibrating_intervals_fail():
    targets = trim_range.grid(16384, 65535, 4096)

    def evaluate(target):
        return target in (24576, 32768)
    with pytest.raises(ReportError, match="one interval"):
        trim_range.search_range(evaluate, targets, 64)


def test_legal_bounds_round_inward():
    ranges = {"tt": (29000, 44000), "ss": (29800, 43000), "ff": (28500, 42700)}
    assert trim_range.legal_bounds(ranges, 256) == (29952, 42496)


def test_legal_bounds_fail_without_a_common_target():
    with pytest.raises(ReportError, match="every corner"):
        trim_range.legal_bounds({"tt": (30000, 31000), "ss": (32000, 40000)}, 256)


# -----------------------------------------------------------------------------
# Register copy
# -----------------------------------------------------------------------------

def test_the_copy_takes_every_target(tmp_path):
    original = (ROOT / "rtl" / "regs.sv").read_text()
    copy = trim_range.open_rtl(tmp_path / "rtl")
    text = (copy / "regs.sv").read_text()
    assert "TRIM_TARGET_LOWEST  = 16'd1;" in text
    assert "TRIM_TARGET_HIGHEST = 16'd65535;" in text
    assert (ROOT / "rtl" / "regs.sv").read_text() == original
    assert sorted(path.name for path in copy.glob("*.sv")) == \
        sorted(path.name for path in (ROOT / "rtl").glob("*.sv"))


def test_a_register_file_without_bounds_is_refused(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    shutil.copy(CASES / "trim_range_regs_unbounded.sv", rtl / "regs.sv")
    with pytest.raises(ReportError, match="TRIM_TARGET_LOWEST"):
        trim_range.open_rtl(tmp_path / "copy", rtl)


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def test_bench_cpu_is_read_from_the_sim_log():
    assert trim_range.bench_cpu((CASES / "trim_range_model_tt.log").read_text()) == pytest.approx(979.3)


def test_a_log_without_one_cpu_figure_fails():
    with pytest.raises(ReportError, match="cpu_s"):
        trim_range.bench_cpu("bw_min_mhz = 5.17\n")
    with pytest.raises(ReportError, match="cpu_s"):
        trim_range.bench_cpu("cpu_s = 1.0\ncpu_s = 2.0\n")
