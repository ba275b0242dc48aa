# =============================================================================
# test_model_schedule.py  Tuning schedule of the model bench
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("modelbench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

# slowest ring, and the lightest bank fitted in 54cec44 (ff, 125 C)
SLOWEST    = 1.54e9
LIGHT_BITS = (0.01637, 0.03332, 0.06685, 0.13524, 0.27376)


def period_ratio(band, bits):
    loaded = 1 + sum(weight for k, weight in enumerate(bits) if not band >> k & 1)
    return loaded / (1 + sum(bits))


def test_every_window_holds_three_periods_of_the_lightest_bank():
    for band in (model.SWEEP_BAND,) + model.BANK_CODES:
        frequency = SLOWEST / period_ratio(band, LIGHT_BITS)
        assert model.hold_window(band) * frequency >= 3.0


def test_band_zero_keeps_the_whole_window_and_faster_codes_get_less():
    assert model.hold_window(0) == model.HOLD_WINDOW
    windows = [model.hold_window(band) for band in sorted(model.BANK_CODES)]
    assert np.all(np.diff(windows) < 0)
    assert 0.6 < model.hold_window(31) / model.HOLD_WINDOW < 0.75


def test_schedule_measures_every_band_code_once_inside_the_run():
    plan, grid = model.tuning_schedule(0.7)
    bands = [hold["band"] for hold in plan.holds]
    assert sorted(bands) == sorted((model.SWEEP_BAND,) + model.BANK_CODES)
    for hold in plan.holds:
        assert hold["stop"] - hold["start"] == pytest.approx(model.hold_window(hold["band"]))
    assert plan.holds[-1]["stop"] <= plan.time
    assert len(plan.ramps) == 8


def test_tuning_decks_ramp_every_coarse_step_once_and_hold_the_bank_once():
    ramps, holds = [], []
    for label, coarse_steps, bank, step in model.TUNE_DECKS:
        plan, grid = model.tuning_schedule(0.7, coarse_steps, bank)
        ramps += [ramp["coarse"] for ramp in plan.ramps]
        holds += [hold["band"] for hold in plan.holds]
        assert plan.ramps[0]["start"] == pytest.approx(model.START + model.COARSE_SETTLE)
        if plan.holds:
            assert model.BANK_COARSE in coarse_steps
        assert model.TUNE_STEP <= step <= model.TUNE_STEP_SLOW
    assert sorted(ramps) == sorted(2 * list(range(len(model.RAMPS))))
    assert sorted(holds) == sorted((model.SWEEP_BAND,) + model.BANK_CODES)


def test_ring_start_is_read_in_the_deck_that_starts_at_coarse_zero():
    first = [coarse_steps for _, coarse_steps, _, _ in model.TUNE_DECKS if 0 in coarse_steps]
    assert len(first) == 1 and first[0][0] == 0
