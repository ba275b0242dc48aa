# =============================================================================
# test_band_search.py  Coarse and band search on the ring alone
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
