# =============================================================================
# test_settle.py  Fit and delay measurements of the settling bench
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
from spicerun import BenchError  # noqa: E402

VDD    = 0.7
PERIOD = 200e-12
EDGE   = 2e-12
SAMPLE = 0.5e-12


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def square(time, rises, falls):
    """Rail-to-rail wave with linear edges of EDGE centred on the given times."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    wave = np.zeros_like(time)
    level = 0
    for when, new in events:
        ramp = np.clip((time - when) / EDGE + 0.5, 0, 1)
        wave = np.where(time >= when - EDGE / 2, level + (new - level) * ramp, wave)
        level = new
    return wave * VDD


def toggle(clocks, first_rise, rise_delay, fall_delay):
    """Edges of an output that toggles on each clock, rising on the first."""
    rises, falls = [], []
    for k, clock in enumerate(clocks):
        if k % 2 == 0:
            rises.append(clock + rise_delay if first_rise else clock + fall_delay)
        else:
            falls.append(clock + fall_delay if first_rise else clock + rise_delay)
    return (rises, falls) if first_rise else (falls, rises)


def chain_waves(delays):
    time = np.arange(0, 60 * PERIOD, SAMPLE)
    out_rise = np.arange(1, 58) * PERIOD
    out_fall = out_rise + PERIOD / 2
    waves = {"time": time, "v(out)": square(time, out_rise, out_fall)}

    # i1 on the rising clock, q1 on the falling one
    i1_rise, i1_fall = toggle(out_rise, True, delays["first_i_rise"], delays["first_i_fall"])
    q1_rise, q1_fall = toggle(out_fall, True, delays["first_q_rise"], delays["first_q_fall"])
    waves["v(i1)"] = square(time, i1_rise, i1_fall)
    waves["v(q1)"] = square(time, q1_rise, q1_fall)

    # second stage on i1
    p0_rise, p0_fall = toggle(i1_rise, True, delays["second_i_rise"], delays["second_i_fall"])
    p90_rise, p90_fall = toggle(i1_fall, True, delays["second_q_rise"], delays["second_q_fall"])
    waves["v(p0)"] = square(time, p0_rise, p0_fall)
    waves["v(p90)"] = square(time, p90_rise, p90_fall)
    waves["v(p180)"] = square(time, [t - delays["second_i_fall"] + delays["second_i_rise"]
                                     for t in p0_fall], p0_rise)
    waves["v(p270)"] = square(time, [t - delays["second_q_fall"] + delays["second_q_rise"]
                                     for t in p90_fall], p90_rise)

    # prescaled follows p0, a request and a divided edge every fifth cycle
    pre_rise = [t + delays["select_rise"] for t in p0_rise]
    pre_fall = [t + delays["select_fall"] for t in p0_fall]
    waves["v(prescaled)"] = square(time, pre_rise, pre_fall)
    request = pre_rise[::5]
    waves["v(swallow)"] = square(time, [t + delays["request"] for t in request],
                                 [t + delays["request"] + PERIOD for t in request])
    waves["v(div_clk)"] = square(time, [t + delays["retime"] for t in request],
                                 [t + delays["retime"] + 2 * PERIOD for t in request])
    return waves


DELAYS = {"first_i_rise": 27e-12, "first_i_fall": 11e-12, "first_q_rise": 19e-12,
          "first_q_fall": 4e-12, "second_i_rise": 33e-12, "second_i_fall": 14e-12,
          "second_q_rise": 49e-12, "second_q_fall": 30e-12, "select_rise": 23e-12,
          "select_fall": 25e-12, "request": 40e-12, "retime": 19e-12}


# -----------------------------------------------------------------------------
# Oscillator fit
# -----------------------------------------------------------------------------

def test_held_frequency_alternating_periods():
    edges = np.cumsum(np.tile([200e-12, 210e-12], 10))
    assert settle.held_frequency(edges, 0, 1) == pytest.approx(1 / 205e-12, rel=1e-9)


def test_held_frequency_drops_odd_period():
    edges = np.cumsum([200e-12, 210e-12, 200e-12, 210e-12, 200e-12])
    assert settle.held_frequency(edges, 0, 1) == pytest.approx(1 / 205e-12, rel=1e-9)


def test_held_frequency_too_few_edges():
    with pytest.raises(BenchError):
        settle.held_frequency(np.array([1e-9, 1.2e-9]), 0, 1)


def line(v):
    return 4.8e9 + 1.7e9 * (v - 0.33)


@pytest.mark.parametrize("order", [1, -1])
def test_line_fit_known_line(order):
    levels = np.arange(0.29, 0.38, 0.02)[::order]
    fit = settle.line_fit([(v, line(v)) for v in levels], line(0.3412))
    assert fit["vlock"] == pytest.approx(0.3412, abs=1e-9)
    assert fit["gain"] == pytest.approx(1.7e9, rel=1e-9)
    assert [round(v, 3) for v, _ in fit["used"]] == [0.33, 0.35, 0.37]


def test_line_fit_falling_tuning():
    points = [(v, 9.6e9 - line(v)) for v in (0.30, 0.32, 0.34, 0.36)]
    fit = settle.line_fit(points, 9.6e9 - line(0.315))
    assert fit["vlock"] == pytest.approx(0.315, abs=1e-9)
    assert fit["gain"] == pytest.approx(-1.7e9, rel=1e-9)


def test_line_fit_residual_of_curved_points():
    points = [(v, line(v) + 1e6 * ((v - 0.33) / 0.02) ** 2) for v in (0.31, 0.33, 0.35)]
    fit = settle.line_fit(points, line(0.33))
    # least squares through 1, 0, 1 MHz leaves 1/3 and 2/3 MHz
    assert fit["residual"] == pytest.approx(2e6 / 3, rel=1e-6)


@pytest.mark.parametrize("target", [line(0.25), line(0.45)])
def test_line_fit_refuses_target_outside(target):
    with pytest.raises(BenchError):
        settle.line_fit([(v, line(v)) for v in (0.30, 0.32, 0.34)], target)


@pytest.mark.parametrize("points", [
    [(0.30, line(0.30)), (0.32, line(0.32))],
    [(0.30, line(0.30)), (0.32, float("nan")), (0.34, line(0.34))],
    [(0.30, line(0.30)), (0.32, line(0.36)), (0.34, line(0.34))],
    [(0.30, line(0.30)), (0.30, line(0.32)), (0.34, line(0.34))],
    [0.30, 0.32, 0.34],
])
def test_line_fit_refuses_garbled_points(points):
    with pytest.raises(BenchError):
        settle.line_fit(points, line(0.32))


def test_hold_schedule_centred_windows():
    pairs, windows, stop = settle.hold_schedule(0.33)
    levels = [level for level, _, _ in windows]
    assert levels == pytest.approx([0.29, 0.31, 0.33, 0.35, 0.37])
    assert all(stop_at - start == pytest.approx(settle.FIT_HOLD - settle.FIT_SETTLE)
               for _, start, stop_at in windows)
    assert stop == pytest.approx(windows[-1][2])
    assert all(b[0] >= a[0] for a, b in zip(pairs, pairs[1:]))


# -----------------------------------------------------------------------------
# Divider delays
# -----------------------------------------------------------------------------

def test_delays_after_latest_trigger_unsorted():
    triggers = [3e-9, 1e-9, 2e-9]
    delays = settle.delays_after([1.03e-9, 2.01e-9, 3.5e-9], triggers, 0.1e-9)
    assert delays == pytest.approx([0.03e-9, 0.01e-9])


def test_stage_delays_known_chain():
    found = settle.stage_delays(chain_waves(DELAYS), VDD, PERIOD)
    for name, value in DELAYS.items():
        assert found[name][0] == pytest.approx(value, abs=0.05e-12), name


def test_stage_delays_see_swapped_edges():
    swapped = dict(DELAYS, first_i_rise=DELAYS["first_i_fall"],
                   first_i_fall=DELAYS["first_i_rise"])
    found = settle.stage_delays(chain_waves(swapped), VDD, PERIOD)
    assert found["first_i_rise"][0] == pytest.approx(11e-12, abs=0.05e-12)
    assert found["first_i_fall"][0] == pytest.approx(27e-12, abs=0.05e-12)


def test_stage_delays_missing_net():
    waves = chain_waves(DELAYS)
    del waves["v(swallow)"]
    with pytest.raises(BenchError):
        settle.stage_delays(waves, VDD, PERIOD)


def test_stage_delays_dead_output():
    waves = chain_waves(DELAYS)
    waves["v(div_clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError):
        settle.stage_delays(waves, VDD, PERIOD)


# -----------------------------------------------------------------------------
# Core copy
# -----------------------------------------------------------------------------

CORE = """\
xdiv1    vdd vss en_div out outb i1 ib1 q1 qb1 div2_fitted
xdiv2    vdd vss en_div i1 ib1 p0 p180 p90 p270 div2_fitted
Cw_out       out       vss {1f*wire_scale}
Cw_outb      outb      vss {1f*wire_scale}
Cw_p90       p90       vss {1f*wire_scale}
Cw_prescaled prescaled vss {1f*wire_scale}
Cw_div_clk   div_clk   vss {1f*wire_scale}
"""


def test_event_core():
    text = settle.event_core(CORE)
    assert "i1 ib1 q1 qb1 div2_first_fitted" in text
    assert "p270 div2_fitted" in text
    assert "Cw_out " in text and "Cw_div_clk" in text
    assert "Cw_outb" not in text and "Cw_p90" not in text and "Cw_prescaled" not in text


# -----------------------------------------------------------------------------
# Line fit
# -----------------------------------------------------------------------------

def test_line_fit_refuses_bent_points():
    points = [(0.246, 4.553e9), (0.266, 4.862e9), (0.286, 4.890e9), (0.306, 4.916e9)]
    with pytest.raises(BenchError):
        settle.line_fit(points, 4.8425e9)


# -----------------------------------------------------------------------------
# Start from zero
# -----------------------------------------------------------------------------

LOOP_DECK = """\
.ic v(xcore.vtune)=0.3263
.options abstol=1e-10 itl4=30
.tran 5e-12 3e-07 0 5e-12
.save v(xcore.out)
"""


def test_uic_deck_only_tran():
    text = settle.uic_deck(LOOP_DECK, "loop_tune.sp")
    assert ".tran 5e-12 3e-07 0 5e-12 uic\n" in text
    assert ".ic v(xcore.vtune)=0.3263\n" in text


def test_uic_deck_refuses_missing_tran():
    with pytest.raises(BenchError):
        settle.uic_deck(LOOP_DECK.replace(".tran", "* tran"), "loop_tune.sp")


def test_shunt_deck_ahead_of_tran():
    lines = settle.shunt_deck(LOOP_DECK, "loop_run.sp").splitlines()
    tran = lines.index(".tran 5e-12 3e-07 0 5e-12")
    assert lines[tran - 1] == ".options rshunt=1e+10"
    assert ".ic v(xcore.vtune)=0.3263" in lines
    assert not any("uic" in line for line in lines)


def test_shunt_deck_refuses_missing_tran():
    with pytest.raises(BenchError):
        settle.shunt_deck(LOOP_DECK.replace(".tran", "* tran"), "loop_run.sp")


class DeckRun(settle.Run):
    """settle.Run whose ngspice fails at the operating point on the first try."""

    def __init__(self, folder):
        self.folder = folder
        self.uic_runs = 0
        self.shunt_runs = 0
        self.decks = []

    def run_deck(self, deck):
        self.decks.append(deck.read_text())
        return "rerun"


@pytest.fixture
def failing_op(monkeypatch):
    def fail(run, template, name, **fields):
        (run.folder / f"{name}.sp").write_text(LOOP_DECK)
        raise BenchError(f"{name}: Error: Transient op failed, timestep too small")
    monkeypatch.setattr(settle.loop.Run, "ngspice", fail)


def test_loop_deck_rerun_with_shunt(tmp_path, failing_op):
    run = DeckRun(tmp_path)
    assert run.ngspice("loop_run.sp", "loop") == "rerun"
    assert (run.shunt_runs, run.uic_runs) == (1, 0)
    assert ".options rshunt=1e+10" in run.decks[0] and "uic" not in run.decks[0]


def test_tuning_deck_rerun_from_zero(tmp_path, failing_op):
    run = DeckRun(tmp_path)
    run.ngspice("loop_tune.sp", "tune_c1_b13")
    assert (run.shunt_runs, run.uic_runs) == (0, 1)
    assert " uic\n" in run.decks[0] and "rshunt" not in run.decks[0]


def test_other_deck_failure_raised(tmp_path, failing_op):
    run = DeckRun(tmp_path)
    with pytest.raises(BenchError):
        run.ngspice("loop_open.sp", "open_357.23mV")
    assert run.decks == []
