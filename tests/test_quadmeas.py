# =============================================================================
# test_quadmeas.py  Synthetic-phase tests of the quadrature measurement
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import quadmeas  # noqa: E402

VDD     = 0.7
PERIOD  = 800e-12
EDGE    = 15e-12
STOP    = 4e-9
START   = 0.9e-9
NAMES   = ["time", "v(p0)", "v(p90)", "v(p180)", "v(p270)"]


def square(time, degrees, period=PERIOD):
    """Square wave at 50% duty with linear edges, rising at the given phase."""
    rise = degrees / 360 * period
    position = np.mod(time - rise + period / 4, period) - period / 4
    rising = np.clip(position / EDGE + 0.5, 0, 1)
    falling = np.clip((period / 2 - position) / EDGE + 0.5, 0, 1)
    return VDD * np.minimum(rising, falling)


def write_waves(path, degrees, periods=(PERIOD,) * 4, names=NAMES):
    time = np.arange(0, STOP, 1e-12)
    columns = [time] + [square(time, d, p) for d, p in zip(degrees, periods)]
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")
    return path


def measure(path):
    return quadmeas.quadrature(quadmeas.read_wrdata(path), VDD, PERIOD, START)


# -----------------------------------------------------------------------------
# Known phases
# -----------------------------------------------------------------------------

def test_ideal_quadrature_reads_zero(tmp_path):
    error, deviation = measure(write_waves(tmp_path / "w.txt", (0, 90, 180, 270)))
    assert error == pytest.approx(0, abs=0.02)


def test_known_steps(tmp_path):
    # steps 88, 93, 89, 90 degrees
    error, deviation = measure(write_waves(tmp_path / "w.txt", (10, 98, 191, 280)))
    assert deviation == pytest.approx([-2, 3, -1, 0], abs=0.02)
    assert error == pytest.approx(3, abs=0.02)


def test_sign_of_a_late_phase(tmp_path):
    # p90 late by 4 degrees: its step in grows and its step out shrinks
    error, deviation = measure(write_waves(tmp_path / "w.txt", (0, 94, 180, 270)))
    assert deviation == pytest.approx([4, -4, 0, 0], abs=0.02)


def test_swapped_phases_fail(tmp_path):
    with pytest.raises(quadmeas.MeasureError, match="order"):
        measure(write_waves(tmp_path / "w.txt", (0, 270, 180, 90)))


def test_divide_by_two_fails(tmp_path):
    # every phase at fvco/2, half the expected period
    path = write_waves(tmp_path / "w.txt", (0, 90, 180, 270), periods=(PERIOD / 2,) * 4)
    with pytest.raises(quadmeas.MeasureError, match="period"):
        measure(path)


def test_wandering_phase_fails(tmp_path):
    # p90 at a 0.6% longer period drifts by 2.2 degrees a cycle
    path = write_waves(tmp_path / "w.txt", (0, 90, 180, 270),
                       periods=(PERIOD, PERIOD * 1.006, PERIOD, PERIOD))
    with pytest.raises(quadmeas.MeasureError, match="wander"):
        measure(path)


# -----------------------------------------------------------------------------
# Worst seed
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, index", [([1.2, 3.4, 0.7], 1), ([3.4, 1.2, 0.7], 0),
                                           ([0.7, 1.2, 3.4], 2)])
def test_worst_seed_in_any_order(errors, index):
    assert quadmeas.worst(errors) == (3.4, index)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.worst([])
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.worst([1.0, float("nan")])


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def run_cli(*paths):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "quadmeas.py"), *map(str, paths),
                           "--vdd", "0.7", "--period", "800e-12", "--start", "0.9e-9"],
                          capture_output=True, text=True)


def test_cli_prints_worst_of_two_files(tmp_path):
    good = write_waves(tmp_path / "a.txt", (0, 90, 180, 270))
    bad = write_waves(tmp_path / "b.txt", (0, 95, 180, 270))
    for order in ((good, bad), (bad, good)):
        done = run_cli(*order)
        assert done.returncode == 0, done.stderr
        assert "error_deg = 5.0" in done.stdout


def test_garbled_file_fails():
    done = run_cli(ROOT / "tests" / "cases" / "quad_garbled.txt")
    assert done.returncode != 0
    assert "quadmeas:" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run_cli(tmp_path / "none.txt")
    assert done.returncode != 0


def test_missing_phase_column_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", (0, 90, 180), names=NAMES[:4])
    with pytest.raises(quadmeas.MeasureError, match="p270"):
        measure(path)
