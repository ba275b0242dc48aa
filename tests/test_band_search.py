# =============================================================================
# test_band_search.py  Band search and lock point of the ring
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import loop  # noqa: E402
from spicerun import BenchError  # noqa: E402


class Ring:
    vdd = 0.7


def bank(curvature=0.0, slow=None):
    """Frequency with the period linear in the band code, bent by curvature."""
    calls = []

    def frequency(run, coarse, band, vtune):
        calls.append((coarse, band))
        if slow and (coarse, band) in slow:
            raise BenchError("tune: the oscillator gave 3 edges after 1 ns")
        steps = 31 - band
        period = (1 + 0.02 * steps + curvature * steps ** 2) / (5.2e9 + 0.5e9 * (coarse - 2))
        return 1 / period

    return frequency, calls


def nearest(frequency, target):
    """Lowest coarse setting whose band 31 passes the target, then the nearest band."""
    f = lambda coarse, band: frequency(None, coarse, band, 0.35)  # noqa: E731
    coarse = next(c for c in range(4) if f(c, 31) > target)
    return coarse, min(range(32), key=lambda band: abs(f(coarse, band) - target))


@pytest.mark.parametrize("curvature", [0.0, 2e-4, -2e-4])
@pytest.mark.parametrize("target", [3.5e9, 4.1e9, 4.8425e9, 5.3e9, 5.69e9])
def test_search_finds_the_nearest_setting(monkeypatch, curvature, target):
    frequency, calls = bank(curvature)
    monkeypatch.setattr(loop, "frequency", frequency)
    coarse, band, tried = loop.band_search(Ring, target)
    assert len(calls) == len(set(calls)) == len(tried)
    assert len(tried) <= 7
    assert (coarse, band) == nearest(frequency, target)


def test_target_at_19_37_takes_five_runs(monkeypatch):
    frequency, calls = bank()
    monkeypatch.setattr(loop, "frequency", frequency)
    coarse, band, tried = loop.band_search(Ring, 19.37 * 250e6)
    assert (coarse, band) == (2, 27)
    assert len(tried) == 5


def test_a_stalled_ring_counts_as_slow(monkeypatch):
    frequency, _ = bank(slow={(2, 15)})
    monkeypatch.setattr(loop, "frequency", frequency)
    coarse, band, tried = loop.band_search(Ring, 4.8425e9)
    assert tried[2, 15] == 0.0
    assert (coarse, band) == (2, 27)


def test_no_coarse_setting_reaches(monkeypatch):
    frequency, _ = bank()
    monkeypatch.setattr(loop, "frequency", frequency)
    with pytest.raises(BenchError, match="no coarse setting"):
        loop.band_search(Ring, 7e9)


def test_other_failures_are_raised(monkeypatch):
    def broken(run, coarse, band, vtune):
        raise BenchError("tune_c1_b31: timestep too small")

    monkeypatch.setattr(loop, "frequency", broken)
    with pytest.raises(BenchError, match="timestep"):
        loop.band_search(Ring, 4.8e9)


# -----------------------------------------------------------------------------
# Lock voltage
# -----------------------------------------------------------------------------

class Locked:
    vdd = 0.7
    ratio = 19.37
    trim = 27
    phase_step = 100e-12


def line(gain=2.4e9, middle=4.8e9):
    return lambda run, coarse, band, vtune: middle + gain * (vtune - 0.35)


def test_ring_lock_on_a_straight_line(monkeypatch):
    monkeypatch.setattr(loop, "frequency", line())
    vlock, gain = loop.ring_lock(Locked, 2, 11, 4.8425e9, 4.8e9)
    assert gain == pytest.approx(2.4e9)
    assert vlock == pytest.approx(0.35 + 0.0425 / 2.4)


def test_ring_lock_refuses_a_falling_line(monkeypatch):
    monkeypatch.setattr(loop, "frequency", line(gain=-2.4e9))
    with pytest.raises(BenchError, match="does not speed up"):
        loop.ring_lock(Locked, 2, 11, 4.8425e9, 4.8e9)


def test_lock_point_moves_by_the_open_loop_error(monkeypatch, capsys):
    # the whole deck runs 200 ppm fast at the ring's lock voltage
    target = 19.37 * 250e6
    monkeypatch.setattr(loop, "frequency", line())
    monkeypatch.setattr(loop, "open_point",
                        lambda run, coarse, band, vtune: (target * 1.0002, 1.4e-9, 16e-12))
    steps = []
    monkeypatch.setattr(loop, "held_state",
                        lambda run, coarse, band, vctrl: steps.append(("state", coarse, band, vctrl)))
    state = loop.lock_point(Locked, target, setting=(2, 11),
                            calibrate=lambda run, coarse, band: steps.append(("trim", coarse, band)))
    vring = 0.35 + (target - 4.8e9) / 2.4e9
    assert steps == [("trim", 2, 11), ("state", 2, 11, pytest.approx(vring))]
    assert state["vlock"] == pytest.approx(vring - target * 2e-4 / 2.4e9)
    assert state["points"][0] == (pytest.approx(vring), pytest.approx(target * 1.0002))
    assert state["origin"] == 1.4e-9 and state["ref_delay"] == 16e-12
    assert "open_error_ppm = 200.0" in capsys.readouterr().out.splitlines()
