# =============================================================================
# test_vcomeas.py  Known-answer tests of the oscillator measurement
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import vcomeas  # noqa: E402
from vcomeas import BANDS, COARSE_STEPS, FINE_CODES, MeasureError  # noqa: E402
from wrdata import WaveformError, read_wrdata  # noqa: E402

VDD  = 0.7
EDGE = 12e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Waveform builder
# -----------------------------------------------------------------------------

def clock(segments, duty=0.42, delay=0.0, step=1e-12):
    """Trapezoid clock with linear edges; segments are (frequency, length) in turn."""
    rises = []
    time = delay
    for frequency, length in segments:
        end = time + length
        while time < end:
            rises.append((time, 1 / frequency))
            time += 1 / frequency
    grid = np.arange(0.0, time + 1e-9, step)
    values = np.zeros_like(grid)
    for rise, period in rises:
        fall = rise + duty * period
        up = np.clip((grid - rise) / EDGE, 0, 1)
        down = np.clip((grid - fall) / EDGE, 0, 1)
        values += VDD * (up - down)
    return grid, values, np.array([rise for rise, _ in rises])


# -----------------------------------------------------------------------------
# Crossings and window frequency
# -----------------------------------------------------------------------------

def test_rising_and_falling_crossings_land_on_the_edges():
    time, values, rises = clock([(5e9, 2e-9)], duty=0.3, delay=37e-12)
    up = vcomeas.crossings(time, values, VDD / 2, rising=True)
    down = vcomeas.crossings(time, values, VDD / 2, rising=False)
    assert np.allclose(up, rises[:len(up)] + EDGE / 2, atol=1e-15)
    # a falling edge sits 30% of a period after its rising edge, not 70%
    assert np.allclose(down - up[:len(down)], 0.3 / 5e9, atol=1e-15)


def test_window_frequency_is_exact_and_counts_periods_not_edges():
    time, values, _ = clock([(4.2e9, 3e-9)], duty=0.42, delay=11e-12)
    edges = vcomeas.edge_sets(time, [values, VDD - values], VDD / 2)
    measured = vcomeas.window_frequency(edges, 0.5e-9, 2.5e-9)
    assert measured == pytest.approx(4.2e9, rel=1e-6)


def test_window_of_one_and_a_half_periods_is_enough_at_any_phase():
    frequency = 3.1e9
    time, values, _ = clock([(frequency, 4e-9)], duty=0.5)
    edges = vcomeas.edge_sets(time, [values, VDD - values], VDD / 2)
    for start in np.linspace(1e-9, 1e-9 + 1 / frequency, 17):
        measured = vcomeas.window_frequency(edges, start, start + 1.55 / frequency)
        assert measured == pytest.approx(frequency, rel=1e-6)


def test_each_slot_of_a_frequency_step_reads_its_own_frequency():
    time, values, _ = clock([(2.5e9, 2e-9), (6.0e9, 2e-9)])
    edges = vcomeas.edge_sets(time, [values], VDD / 2)
    assert vcomeas.window_frequency(edges, 0.2e-9, 1.9e-9) == pytest.approx(2.5e9, rel=1e-6)
    assert vcomeas.window_frequency(edges, 2.2e-9, 3.9e-9) == pytest.approx(6.0e9, rel=1e-6)


def test_a_window_without_a_whole_period_fails():
    time, values, _ = clock([(2e9, 3e-9)])
    edges = vcomeas.edge_sets(time, [values], VDD / 2)
    with pytest.raises(MeasureError, match="whole periods"):
        vcomeas.window_frequency(edges, 1.0e-9, 1.3e-9)
    with pytest.raises(MeasureError, match="empty window"):
        vcomeas.window_frequency(edges, 1.3e-9, 1.0e-9)


def test_garbled_waveforms_fail():
    time, values, _ = clock([(5e9, 1e-9)])
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        vcomeas.crossings(time, broken, VDD / 2)
    backwards = time.copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    with pytest.raises(MeasureError, match="backwards"):
        vcomeas.crossings(backwards, values, VDD / 2)
    with pytest.raises(MeasureError, match="one length"):
        vcomeas.crossings(time[:-1], values, VDD / 2)
    with pytest.raises(MeasureError, match="no signal"):
        vcomeas.edge_sets(time, [], VDD / 2)


def test_garbled_wave_file_fails():
    with pytest.raises(WaveformError, match="line 5"):
        read_wrdata(CASES / "vco_garbled.txt")
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(CASES / "vco_missing.txt")


# -----------------------------------------------------------------------------
# Bank: overlap, tuning, worst picks
# -----------------------------------------------------------------------------

def bank(step=1.02, tuning=1.10, coarse=(1.0, 1.2, 1.44, 1.728)):
    """Band b of coarse c at the window bottom and top, geometric in band."""
    bands = np.arange(BANDS)
    bottom = np.array([2.0e9 * factor * step ** bands for factor in coarse])
    return bottom, bottom * tuning


@pytest.mark.parametrize("coarse, short", [((1.0, 2.0, 2.9, 4.4), 0), ((1.0, 1.5, 3.0, 4.0), 1)])
def test_overlap_between_coarse_steps(coarse, short):
    bottom, top = bank(step=1.02, tuning=1.10, coarse=coarse)
    value, pair = vcomeas.worst(vcomeas.overlaps(bottom, top))
    expected = 1.10 * 1.02 ** 31 * coarse[short] / coarse[short + 1] - 1
    assert expected < 1.10 / 1.02 - 1
    assert value == pytest.approx(100 * expected)
    assert pair == f"coarse {short} band 31 to coarse {short + 1} band 0"


@pytest.mark.parametrize("coarse, band", [(0, 3), (3, 29)])
def test_overlap_finds_one_short_pair_in_either_half(coarse, band):
    bottom, top = bank()
    top[coarse, band] = bottom[coarse, band + 1] * 1.031
    value, pair = vcomeas.worst(vcomeas.overlaps(bottom, top))
    assert value == pytest.approx(3.1)
    assert pair == f"coarse {coarse} band {band} to band {band + 1}"


def test_overlap_uses_top_of_lower_against_bottom_of_upper():
    bottom, top = bank()
    # a low top on band 10 shrinks the 10-11 pair only, a low bottom on 20 the 19-20 pair
    top[1, 10] = bottom[1, 11] * 1.02
    assert vcomeas.worst(vcomeas.overlaps(bottom, top))[1] == "coarse 1 band 10 to band 11"
    bottom, top = bank()
    bottom[1, 20] = top[1, 19] / 1.015
    value, pair = vcomeas.worst(vcomeas.overlaps(bottom, top))
    assert pair == "coarse 1 band 19 to band 20"
    assert value == pytest.approx(1.5)


def test_tuning_picks_the_least():
    bottom, top = bank(tuning=1.12)
    top[2, 7] = bottom[2, 7] * 1.083
    value, setting = vcomeas.worst(vcomeas.tunings(bottom, top))
    assert value == pytest.approx(8.3)
    assert setting == "coarse 2 band 7"


@pytest.mark.parametrize("values", [[(3.0, "a"), (5.0, "b")], [(5.0, "b"), (3.0, "a")]])
def test_worst_in_both_orders(values):
    assert vcomeas.worst(values, "min") == (3.0, "a")
    assert vcomeas.worst(values, "max") == (5.0, "b")


def test_bank_of_wrong_shape_or_missing_value_fails():
    bottom, top = bank()
    with pytest.raises(MeasureError, match="4 x 32"):
        vcomeas.overlaps(bottom[:, :31], top[:, :31])
    top[1, 4] = np.nan
    with pytest.raises(MeasureError, match="missing"):
        vcomeas.tunings(bottom, top)
    with pytest.raises(MeasureError, match="nothing"):
        vcomeas.worst([])


def test_calibration_setting_takes_the_lowest_coarse_that_reaches():
    bottom, top = bank(step=1.017, tuning=1.10, coarse=(1.0, 1.5, 2.25, 3.375))
    middle = (bottom + top) / 2
    # coarse 2 band 5 hits this target exactly, but coarse 1 already reaches it
    target = middle[2, 5]
    assert target < middle[1, 31]
    nearest = int(np.argmin(np.abs(middle[1] - target)))
    assert middle[1, nearest] != target
    assert vcomeas.calibration_setting(bottom, top, target) == (1, nearest)
    assert vcomeas.calibration_setting(bottom, top, middle[1, 18] * 1.001) == (1, 18)
    assert vcomeas.calibration_setting(bottom, top, middle[2, 25] * 0.999) == (2, 25)
    assert vcomeas.calibration_setting(bottom, top, 1e12) == (3, 31)


# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

OFFSETS = [-0.07, -0.05, 0.0, 0.05, 0.07]


def test_linear_tuning_has_no_deviation():
    frequencies = [4.8e9 + 1.6e9 * offset for offset in OFFSETS]
    gain = vcomeas.gain_figures(OFFSETS, frequencies)
    assert gain["gain_hz_per_v"] == pytest.approx(1.6e9)
    assert gain["fraction_pct_per_v"] == pytest.approx(1.6 / 4.8 * 100)
    assert gain["worst_dev_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("side", [+1, -1])
def test_one_steep_outer_segment_is_found_on_either_side(side):
    f = {offset: 4.8e9 + 1.6e9 * offset for offset in OFFSETS}
    # the outer segment on one side is 6% steeper, the other 2% shallower
    f[0.07 * side] = f[0.05 * side] + side * 0.02 * 1.6e9 * 1.06
    f[-0.07 * side] = f[-0.05 * side] - side * 0.02 * 1.6e9 * 0.98
    gain = vcomeas.gain_figures(OFFSETS[::side], [f[offset] for offset in OFFSETS[::side]])
    assert gain["gain_hz_per_v"] == pytest.approx(1.6e9)
    assert gain["worst_dev_pct"] == pytest.approx(6.0)
    expected = (0.05, 0.07) if side > 0 else (-0.07, -0.05)
    assert gain["worst_segment"] == pytest.approx(expected)


def test_falling_or_incomplete_stairs_fail():
    with pytest.raises(MeasureError, match="does not rise"):
        vcomeas.gain_figures(OFFSETS, [5e9 - 1e9 * offset for offset in OFFSETS])
    with pytest.raises(MeasureError, match="no stair"):
        vcomeas.gain_figures([-0.07, -0.05, 0.0, 0.07], [4.7e9, 4.72e9, 4.8e9, 4.9e9])
    with pytest.raises(MeasureError, match="valid frequency"):
        vcomeas.gain_figures(OFFSETS, [4.7e9, 4.72e9, np.nan, 4.88e9, 4.9e9])


# -----------------------------------------------------------------------------
# Fine DAC
# -----------------------------------------------------------------------------

def fine_map(step=0.0008):
    return {code: 4.84e9 * (1 + step * (code - 64)) for code in FINE_CODES}


def test_fine_figures_of_a_linear_dac():
    fine = vcomeas.fine_figures(fine_map(0.0008))
    assert fine["fine_step_pct"] == pytest.approx(0.08)
    assert fine["fine_step_centre_pct"] == pytest.approx(0.08)
    assert fine["fine_span_low_pct"] == pytest.approx(5.12)
    assert fine["fine_span_high_pct"] == pytest.approx(5.04)
    assert fine["fine_monotonic"] == 1


@pytest.mark.parametrize("low, high", [(31, 32), (63, 64), (1, 2)])
def test_a_falling_carry_is_caught(low, high):
    f = fine_map()
    f[high] = f[low] * 0.9999
    fine = vcomeas.fine_figures(f)
    assert fine["fine_monotonic"] == 0
    assert fine["fine_least_rise"] == f"{low} to {high}"


def test_a_missing_fine_code_fails():
    f = fine_map()
    del f[127]
    with pytest.raises(MeasureError, match=r"\[127\]"):
        vcomeas.fine_figures(f)


# -----------------------------------------------------------------------------
# Sweep order of the bench
# -----------------------------------------------------------------------------

def test_sweep_switches_one_capacitor_a_slot():
    bench = load_bench()
    probe = {f"{c} {b}": 3e9 * 1.5 ** c * (1 + 0.01 * b)
             for c in range(COARSE_STEPS) for b in (0, BANDS - 1)}
    labels = []
    for coarse in range(COARSE_STEPS):
        slots = bench.sweep_slots(VDD, probe, coarse, 1.0)[1:]
        labels += [slot.label for slot in slots]
        assert {slot.coarse for slot in slots} == {coarse}
        for before, after in zip(slots, slots[1:]):
            if before.vtune == after.vtune:
                assert bin(before.band ^ after.band).count("1") == 1
            else:
                assert before.band == after.band
    assert len(labels) == len(set(labels)) == 2 * COARSE_STEPS * BANDS


def test_top_windows_are_shorter_by_the_least_accepted_tuning():
    bench = load_bench()
    probe = {f"{c} {b}": 3e9 * 1.5 ** c * (1 + 0.01 * b)
             for c in range(COARSE_STEPS) for b in (0, BANDS - 1)}
    windows = {slot.label: slot.window for slot in bench.sweep_slots(VDD, probe, 1, 1.0)[1:]}
    assert windows["1 0 bottom"] == pytest.approx(1.25 * 1.04 / 4.5e9)
    for band in (0, 13, 31):
        assert windows[f"1 {band} top"] == pytest.approx(
            windows[f"1 {band} bottom"] / bench.TOP_SPEEDUP)
    # a setting that does not tune must still hold a whole period of one node
    assert bench.SWEEP_PERIODS * bench.SWEEP_MARGIN / bench.TOP_SPEEDUP > 1.18


def test_vtune_step_between_passes_settles_longest_and_scales():
    bench = load_bench()
    probe = {f"{c} {b}": 3e9 for c in range(COARSE_STEPS) for b in (0, BANDS - 1)}
    slots = bench.sweep_slots(VDD, probe, 0, 1.38)
    ends = [after for before, after in zip(slots[1:], slots[2:]) if before.band == after.band]
    assert len(ends) == 1
    assert ends[0].settle == pytest.approx(0.65e-9 * 1.38)
    assert ends[0].settle > max(slot.settle for slot in slots[1:] if slot is not ends[0])


def test_fine_settling_follows_the_size_of_the_code_change():
    bench = load_bench()
    slots = bench.detail_slots(VDD, "centre", 2, 11, {"2 11 bottom": 4.5e9}, fine=True)
    fine = {slot.fine: slot for slot in slots if slot.label.startswith("fine")}
    assert sorted(fine) == sorted(code for code in FINE_CODES if code != 64)
    for code in (65, 31, 15, 4, 0):
        assert fine[code].settle == bench.SETTLE_FINE_STEP
    for code in (127, 63, 32, 16):
        assert fine[code].settle == bench.SETTLE_FINE
    assert bench.SETTLE_FINE > bench.SETTLE_FINE_STEP
    assert fine[0].window == pytest.approx(0.6e-9)
    # a slow setting keeps 2.5 periods
    slow = bench.detail_slots(VDD, "centre", 0, 3, {"0 3 bottom": 2e9}, fine=True)
    assert slow[-1].window == pytest.approx(1.25e-9)


def test_probe_window_of_band_31_is_shorter_by_the_span():
    bench = load_bench()
    windows = {slot.label: slot.window for slot in bench.probe_slots(VDD)[1:]}
    assert windows["0 0"] == pytest.approx(1.25e-9)
    for coarse in range(COARSE_STEPS):
        assert windows[f"{coarse} 31"] == pytest.approx(windows[f"{coarse} 0"] / 1.45)


def test_band_settle_follows_the_bit_and_its_direction():
    bench = load_bench()
    assert bench.band_settle(15, 31, 1.0) == bench.SETTLE_OPEN[4]
    assert bench.band_settle(31, 15, 1.0) == bench.SETTLE_CLOSE[4]
    assert bench.band_settle(2, 3, 1.38) == pytest.approx(bench.SETTLE_OPEN[0] * 1.38)
    assert bench.SETTLE_OPEN[4] > bench.SETTLE_CLOSE[4]


def test_sweep_step_follows_the_fastest_period():
    bench = load_bench()
    probe = {"0 31": 5e9, "1 31": 1e9, "3 31": 10e9}
    assert bench.sweep_step(probe, 0) == pytest.approx(
        1 / (5e9 * bench.TOP_RATIO * bench.SWEEP_STEPS))
    assert bench.STEP < bench.sweep_step(probe, 0) < bench.SWEEP_LONGEST
    assert bench.SWEEP_STEPS < bench.STEPS_PER_CYCLE
    assert bench.sweep_step(probe, 1) == pytest.approx(6e-12)
    assert bench.sweep_step(probe, 3) == bench.STEP
    # the detail and pushing runs stop at the shorter cap
    assert bench.run_step(1e9) == pytest.approx(5e-12)


def test_control_waveform_changes_only_at_slot_starts():
    bench = load_bench()
    Slot = bench.Slot
    slots = [Slot("", 0, 0, 64, 0.2, 1e-9, 0.0), Slot("a", 0, 5, 64, 0.2, 0.0, 1e-9),
             Slot("b", 0, 4, 64, 0.5, 0.3e-9, 1e-9)]
    stop = bench.place(slots)
    assert stop == pytest.approx(3.3e-9)
    band0 = [float(x) for x in bench.pwl(slots, bench.bit_levels(slots, "band", 0, VDD)).split()]
    assert band0 == pytest.approx([0, 0, 1e-9, 0, 1e-9 + bench.EDGE, VDD,
                                   2e-9, VDD, 2e-9 + bench.EDGE, 0])
    band2 = bench.pwl(slots, bench.bit_levels(slots, "band", 2, VDD)).split()
    assert [float(x) for x in band2] == pytest.approx([0, 0, 1e-9, 0, 1e-9 + bench.EDGE, VDD])


# -----------------------------------------------------------------------------
# Supply pushing
# -----------------------------------------------------------------------------

def test_pushing_known_answer_and_sign():
    assert vcomeas.pushing(4.8e9, 4.9e9, 0.693, 0.707) == pytest.approx(147.275, rel=1e-4)
    assert vcomeas.pushing(4.9e9, 4.8e9, 0.693, 0.707) == pytest.approx(-147.275, rel=1e-4)


@pytest.mark.parametrize("args", [(4.8e9, 4.9e9, 0.707, 0.693), (4.8e9, 4.9e9, 0.7, 0.7),
                                  (float("nan"), 4.9e9, 0.693, 0.707), (0.0, 4.9e9, 0.693, 0.707)])
def test_pushing_refuses_bad_input(args):
    with pytest.raises(MeasureError):
        vcomeas.pushing(*args)
