# =============================================================================
# test_bias.py  Figure reading of the bias bench
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias  # noqa: E402
from spicerun import BenchError  # noqa: E402


def deck_log(**changes):
    values = {name: f"{index + 1}.5" for index, name in enumerate(bias.FIGURES)}
    values.update(changes)
    lines = ["Circuit: * run at tt, 0.7 v, 25 c",
             "t_en                =  5.020187e-09",
             "vco_final           =  2.010245e-05 from=  3.000000e-07 to=  4.000000e-07"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_reads_every_figure():
    figures = bias.read_figures(deck_log(start_ns="6.92866", ib_vco_ua="20.1025"))
    assert list(figures) == list(bias.FIGURES)
    assert figures["start_ns"] == pytest.approx(6.92866)
    assert figures["ib_vco_ua"] == pytest.approx(20.1025)
    assert figures["ib_vco_vdd_low_pct"] == pytest.approx(7.5)


def test_negative_and_exponent():
    figures = bias.read_figures(deck_log(ib_vco_vdd_low_pct="-3.2782e-01"))
    assert figures["ib_vco_vdd_low_pct"] == pytest.approx(-0.32782)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="start_ns"):
        bias.read_figures(deck_log(start_ns=None))


def test_empty_value_fails():
    # an echo of a variable that a failed step never set prints nothing
    with pytest.raises(BenchError, match="ib_vco_vdd_high_pct"):
        bias.read_figures(deck_log(ib_vco_vdd_high_pct=""))


def test_garbled_value_fails():
    with pytest.raises(BenchError, match="power_uw"):
        bias.read_figures(deck_log(power_uw="4x.5"))


def test_not_finite_fails():
    with pytest.raises(BenchError, match="start_ns"):
        bias.read_figures(deck_log(start_ns="nan"))
