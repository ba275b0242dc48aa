# =============================================================================
# test_loop.py  Trim and frequency helpers of the loop bench
# =============================================================================

import pathlib
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from spicerun import BenchError  # noqa: E402


class Bare:
    ratio = 19.37
    trim = loop.TRIM
    trim_clipped = False


def test_even_frequency_of_alternating_periods():
    # 190 and 210 ps in turn average 5 GHz over any even count
    periods = np.tile([190e-12, 210e-12], 10)
    edges = 1e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    assert loop.even_frequency(edges, 0.5e-9) == pytest.approx(5e9)
    assert loop.even_frequency(edges[:-1], 0.5e-9) == pytest.approx(5e9)


def test_even_frequency_needs_edges_after_start():
    edges = 1e-9 + 200e-12 * np.arange(20)
    with pytest.raises(BenchError):
        loop.even_frequency(edges, 4.2e-9)


def test_trim_presets_in_order():
    assert loop.check_presets({"preset_low": 0.298, "preset_high": 0.401}) == (0.298, 0.401)
    with pytest.raises(BenchError):
        loop.check_presets({"preset_low": 0.401, "preset_high": 0.298})
    with pytest.raises(BenchError):
        loop.check_presets({"preset_low": -0.1, "preset_high": 0.401})
    with pytest.raises(KeyError):
        loop.check_presets({"preset_low": 0.298})


def test_calibrate_trim_sets_code(capsys):
    run = Bare()
    loop.calibrate_trim(run, 4.740260e9, 4.974816e9, (0.298, 0.401))
    assert run.trim == 29 and not run.trim_clipped
    assert "trim_code = 29" in capsys.readouterr().out.splitlines()


def test_calibrate_trim_clipped(capsys):
    run = Bare()
    loop.calibrate_trim(run, 4.0e9, 5.0e9, (0.298, 0.401))
    assert run.trim == 16 and run.trim_clipped
    assert "trim_clipped = 1" in capsys.readouterr().out.splitlines()


def test_calibrate_trim_refuses_missing_frequency():
    with pytest.raises(BenchError):
        loop.calibrate_trim(Bare(), float("nan"), 4.97e9, (0.298, 0.401))


# -----------------------------------------------------------------------------
# Start of the bias cell and ring
# -----------------------------------------------------------------------------

LINES = [".ic v(vdd)=0.7 v(xcore.xbias.vbn)=0.31 v(xcore.xbias.vbp)=0.42 v(xcore.ib_vco)=0.45",
         ".ic v(xcore.xvco.bias_gate)=0.45"]


def test_start_items_split():
    assert loop.start_items(LINES)[-1] == "v(xcore.xvco.bias_gate)=0.45"
    with pytest.raises(BenchError):
        loop.start_items(["v(vdd)=0.7"])


@pytest.mark.parametrize("bias_real, vco_real, expected", [
    (True, True, 5),
    (True, False, 3),
    (False, True, 3),
    (False, False, 1),
])
def test_stand_ins_lose_their_nodes(bias_real, vco_real, expected):
    lines = loop.keep_started(loop.start_items(LINES), "xcore.xbias", "xcore.xvco", "xcore.",
                              bias_real, vco_real)
    items = loop.start_items(lines)
    assert len(items) == expected
    assert items[0] == "v(vdd)=0.7"
    assert all(len(line.split()) <= 1 + loop.START_ITEMS for line in lines)
    assert ("v(xcore.xvco.bias_gate)=0.45" in items) == vco_real
    assert ("v(xcore.ib_vco)=0.45" in items) == vco_real


class PresetLog:
    def __init__(self, log):
        self.log = log
        self.decks = []

    def ngspice(self, template, name, **fields):
        self.decks.append((template, fields["PART"]))
        return self.log


def test_trim_presets_read_from_preset_half():
    run = PresetLog("preset_low = 0.297963\npreset_mid = 0.35\npreset_high = 0.400685\n")
    assert loop.trim_presets(run) == pytest.approx((0.297963, 0.400685))
    assert run.decks == [("model_preset.sp", 2)]


@pytest.mark.parametrize("log", ["preset_low = 0.297963\n", "preset_low = 0.29 x\npreset_high = 0.4\n"])
def test_trim_presets_missing_or_garbled(log):
    with pytest.raises(BenchError):
        loop.trim_presets(PresetLog(log))


# -----------------------------------------------------------------------------
# Operating point without gmin stepping
# -----------------------------------------------------------------------------

def stepping_run(tmp_path, monkeypatch, logs):
    """A loop run whose ngspice is replaced by the given logs, one a call."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    run = loop.Run(tmp_path, header, header, set(), header, 3e-12)
    decks = []

    def fake(self, deck):
        decks.append(pathlib.Path(deck).read_text())
        log = logs[len(decks) - 1]
        (tmp_path / "deck.log").write_text(log)
        if "failed" in log or "too small" in log:
            raise BenchError("deck: simulation(s) aborted")
        return log

    monkeypatch.setattr(loop.SpiceRun, "run_deck", fake)
    deck = tmp_path / "deck.sp"
    deck.write_text(".options abstol=1e-10 itl4=30 klu gminsteps=0\n.tran 3p 1n\n")
    return run, deck, decks


def test_failed_source_stepping_runs_again_with_gmin(tmp_path, monkeypatch):
    logs = ["Note: Starting source stepping\nWarning: source stepping failed\n",
            "Note: Dynamic gmin stepping completed\n"]
    run, deck, decks = stepping_run(tmp_path, monkeypatch, logs)
    assert run.run_deck(deck) == logs[1]
    assert "gminsteps" in decks[0] and "gminsteps" not in decks[1]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    logs = ["Note: Starting source stepping\nNote: Source stepping completed\n"
            "Error: timestep too small\n", ""]
    run, deck, decks = stepping_run(tmp_path, monkeypatch, logs)
    with pytest.raises(BenchError):
        run.run_deck(deck)
    assert len(decks) == 1


# -----------------------------------------------------------------------------
# Held state and ring drift
# -----------------------------------------------------------------------------

STATE_HEADER = (" time xcore.vctrl xcore.nz xcore.vtune xcore.pump_out xcore.xbias.vbn rst_n "
                "n.xcore.xbias.nina#di time vdd#branch vdd\n")


def test_state_read_at_last_point(tmp_path):
    path = tmp_path / "state_wave.txt"
    path.write_text(STATE_HEADER
                    + " 1e-9 0.1 0.1 0.1 0.1 0.2 0.7 0.3 1e-9 -1e-4 0.7\n"
                    + " 2e-9 0.35 0.3502 0.3497 0.35 0.31 0.7 0.3 2e-9 -1e-4 0.7\n")
    values = loop.read_state(path, 0.7)
    assert values == {"xcore.vctrl": 0.35, "xcore.nz": 0.3502, "xcore.vtune": 0.3497,
                      "xcore.pump_out": 0.35, "xcore.xbias.vbn": 0.31, "vdd": 0.7}


@pytest.mark.parametrize("row", [" 2e-9 0.35 0.35 0.35 0.35 oops 0.7 0.3 2e-9 -1e-4 0.7\n",
                                 " 2e-9 0.35 0.35 0.35 0.35 nan 0.7 0.3 2e-9 -1e-4 0.7\n",
                                 " 2e-9 0.35 0.35 0.35 0.35 0.31 0.7 0.3 2e-9 -1e-4\n",
                                 ""])
def test_state_garbled(tmp_path, row):
    path = tmp_path / "state_wave.txt"
    path.write_text(STATE_HEADER + row)
    with pytest.raises(BenchError):
        loop.read_state(path, 0.7)


def test_state_needs_filter_nodes(tmp_path):
    path = tmp_path / "state_wave.txt"
    path.write_text(" time xcore.vctrl vdd\n 1e-9 0.35 0.7\n")
    with pytest.raises(BenchError, match="lacks"):
        loop.read_state(path, 0.7)


def test_state_lines_move_filter():
    values = {"xcore.vctrl": 0.35, "xcore.nz": 0.3502, "xcore.vtune": 0.3497,
              "xcore.pump_out": 0.35, "vdd": 0.7, "xcore.xbias.vbn": 0.31}
    lines = loop.state_lines(values, 0.36)
    assert lines[0] == (".ic v(xcore.vctrl)=0.36 v(xcore.nz)=0.3602 v(xcore.vtune)=0.3597 "
                        "v(xcore.pump_out)=0.36")
    assert lines[1] == ".ic v(vdd)=0.7 v(xcore.xbias.vbn)=0.31"


def test_ring_drift_of_steady_and_slowing_ring():
    periods = np.tile([190e-12, 210e-12], 30)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    assert loop.ring_drift(edges, -1e-12) == pytest.approx(0.0, abs=1e-12)
    slowing = np.concatenate(([0.0], np.cumsum(periods * (1 + 1e-6 * np.arange(60)))))
    assert loop.ring_drift(slowing, -1e-12) == pytest.approx(-30e-6, rel=0.05)


def test_ring_drift_needs_edges():
    with pytest.raises(BenchError):
        loop.ring_drift(200e-12 * np.arange(8), 0.0)


def test_run_ends_mid_cycle_after_the_model_settles():
    # the 4-cycle mean of 100 ps for ten edges, then 0, is inside 20 ps from edge 13 on
    model = np.concatenate((np.full(10, 100e-12), np.zeros(40)))
    settle, stop = loop.run_length(model, 1.3e-9)
    assert settle == pytest.approx(1.3e-9 + 13 * 4e-9)
    assert stop == pytest.approx(1.3e-9 + (13 + 16 + loop.SPARE + 0.5) * 4e-9)


def test_run_length_needs_a_settled_model():
    with pytest.raises(BenchError):
        loop.run_length(np.linspace(100e-12, 0, 30), 1.3e-9)


# -----------------------------------------------------------------------------
# Gate filter trend
# -----------------------------------------------------------------------------

def test_gate_trend_through_ring_ripple():
    periods = np.tile([200e-12, 210e-12], 60)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    time = np.linspace(0, edges[-1], 40000)
    phase = np.interp(time, edges, np.arange(len(edges)))
    gate = 0.32 + 0.4e3 * time + 1e-3 * np.sin(2 * np.pi * phase) ** 3
    trend = loop.gate_trend(time, gate, edges, 3e-9)
    assert trend["slope"] == pytest.approx(0.4e3, rel=0.02)
    assert trend["level"] == pytest.approx(0.32 + 0.4e3 * trend["time"], abs=2e-7)
    assert 3e-9 < trend["time"] < edges[-1]


def test_gate_trend_needs_periods():
    edges = 200e-12 * np.arange(12)
    time = np.linspace(0, edges[-1], 1000)
    with pytest.raises(BenchError, match="gate"):
        loop.gate_trend(time, np.full(len(time), 0.32), edges, 1.5e-9)


def test_gate_shift_covers_the_whole_relaxation():
    # a gate relaxing from 100 uV above its level with 200 ns, read at 10 ns
    tau, middle = 200e-9, 10e-9
    slope = -100e-6 / tau * np.exp(-middle / tau)
    trend = {"level": 0.32, "slope": slope, "time": middle}
    assert loop.gate_shift(trend, tau) == pytest.approx(-100e-6)
    with pytest.raises(BenchError):
        loop.gate_shift(None, tau)
