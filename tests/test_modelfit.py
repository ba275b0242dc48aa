# =============================================================================
# test_modelfit.py  Tests of the block fits and the parameter writer
# =============================================================================

import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import modelfit  # noqa: E402
from modelfit import FitError  # noqa: E402


# -----------------------------------------------------------------------------
# Tuning curve from ramps
# -----------------------------------------------------------------------------

def ramp_case(lag, curve, rate=0.1e9, period=200e-12):
    """Edges of a ring whose frequency follows vtune(t - lag) up and down."""
    low, high = 0.17, 0.53
    length = (high - low) / rate

    def vtune_at(time):
        return np.interp(time, [0, length, 2 * length], [low, high, low])

    times, t = [], 0.0
    while t < 2 * length:
        times.append(t)
        t += period
    times = np.array(times)
    return times, curve(vtune_at(times - lag)), vtune_at


def test_ramp_table_recovers_curve_and_lag():
    grid = 0.35 + 0.02 * np.arange(-8, 9)
    curve = lambda v: 4.0e9 + 1.7e9 * (v - 0.35) - 2.0e9 * (v - 0.35) ** 2  # noqa: E731
    times, frequency, vtune_at = ramp_case(0.2e-9, curve)
    table = modelfit.ramp_table(times, frequency, vtune_at, grid)
    assert table["lag"] == pytest.approx(0.2e-9, abs=2e-12)
    assert np.allclose(table["f"], curve(grid), rtol=1e-6)
    assert table["residual"] < 1e-6


def test_ramp_table_gain_sign_and_scale():
    grid = 0.35 + 0.02 * np.arange(-8, 9)
    falling = lambda v: 5.0e9 - 0.8e9 * (v - 0.35)  # noqa: E731
    times, frequency, vtune_at = ramp_case(0.1e-9, falling)
    table = modelfit.ramp_table(times, frequency, vtune_at, grid)
    slope = (table["f"][-1] - table["f"][0]) / (grid[-1] - grid[0])
    assert slope == pytest.approx(-0.8e9, rel=1e-4)


def test_ramp_table_refuses_a_short_sweep():
    grid = 0.35 + 0.02 * np.arange(-11, 12)
    times, frequency, vtune_at = ramp_case(0.1e-9, lambda v: 4e9 + 1e9 * v)
    with pytest.raises(FitError, match="covers"):
        modelfit.ramp_table(times, frequency, vtune_at, grid)


def test_ramp_table_refuses_too_few_samples():
    with pytest.raises(FitError):
        modelfit.ramp_table([0, 1e-10, 2e-10], [4e9, 4e9, 4e9], lambda t: t, [0.3, 0.4])


def test_mean_frequency_counts_edges_in_window():
    edges = np.arange(0, 10e-9, 0.25e-9)
    assert modelfit.mean_frequency(edges, 1e-9, 5e-9) == pytest.approx(4e9)
    with pytest.raises(FitError):
        modelfit.mean_frequency(edges, 1.01e-9, 1.2e-9)


# -----------------------------------------------------------------------------
# Bank and fine step
# -----------------------------------------------------------------------------

WEIGHTS = [0.02, 0.045, 0.09, 0.19, 0.37]


def bank_case(bands):
    bands = np.array(bands)
    capacitance = 1 + sum(w * (1 - (bands >> i & 1)) for i, w in enumerate(WEIGHTS))
    return bands, 7.0e9 / capacitance


def test_bank_fit_recovers_weights():
    bands, frequency = bank_case([16, 31, 30, 29, 27, 24, 23, 15, 7, 0])
    bank = modelfit.bank_fit(bands, frequency)
    assert bank["fixed"] == 1.0
    assert np.allclose(bank["bits"], WEIGHTS, rtol=1e-9)
    assert bank["error"] < 1e-12


def test_bank_fit_refuses_codes_that_miss_a_bit():
    bands, frequency = bank_case([31, 30, 29, 27, 23, 22, 21])
    with pytest.raises(FitError):
        modelfit.bank_fit(bands, frequency)
    with pytest.raises(FitError):
        modelfit.bank_fit([31, 31, 30, 29, 27, 23, 15], frequency)


def test_fine_fit_step_and_sign():
    codes = np.array([64, 0, 32, 96, 127])
    rising = modelfit.fine_fit(codes, 4.8e9 * (1 + 0.0008 * (codes - 64)))
    assert rising["step"] == pytest.approx(0.0008, rel=1e-9)
    assert rising["span_low"] == pytest.approx(-0.0512)
    assert rising["span_high"] == pytest.approx(0.0504)
    falling = modelfit.fine_fit(codes, 4.8e9 * (1 - 0.0004 * (codes - 64)))
    assert falling["step"] == pytest.approx(-0.0004, rel=1e-9)


def test_fine_from_bias_maps_through_the_tuning_curve():
    bias = np.linspace(0.42, 0.47, 17)
    frequency = 4.6e9 + 20e9 * (bias - 0.445)
    fine = modelfit.fine_from_bias(bias, frequency, [[0, 0.43], [64, 0.445], [127, 0.46]])
    assert [code for code, _ in fine] == [0, 64, 127]
    assert [f for _, f in fine] == pytest.approx([4.3e9, 4.6e9, 4.9e9], rel=1e-9)
    with pytest.raises(FitError, match="does not rise"):
        modelfit.fine_from_bias(bias[::-1], frequency, [[64, 0.445]])


def test_fine_fit_needs_the_middle_code():
    with pytest.raises(FitError):
        modelfit.fine_fit([0, 32, 96], [1e9, 1e9, 1e9])


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------

def test_read_filter_scales_every_element():
    values = modelfit.read_filter(CASES / "model_filter.sp", 1.2, 0.85)
    assert values["r1"] == pytest.approx(6720)
    assert values["r3"] == pytest.approx(24000)
    assert values["c1"] == pytest.approx(57.8e-12)
    assert values["c2"] == pytest.approx(1.19e-12)
    assert values["c3"] == pytest.approx(0.561e-12)


def test_read_filter_refuses_unscaled_or_missing():
    with pytest.raises(FitError, match="scaled"):
        modelfit.read_filter(CASES / "model_filter_unscaled.sp", 1.0, 1.0)
    with pytest.raises(FitError, match="no loop_filter"):
        modelfit.read_filter(CASES / "model_measurements_garbled.json", 1.0, 1.0)


def test_filter_matrices_known_answers():
    modes = modelfit.filter_matrices(5.6e3, 68e-12, 1.4e-12, 20e3, 0.66e-12)
    rebuilt = modes["V"] @ np.diag(modes["lambda"]) @ modes["VINV"]
    assert np.allclose(rebuilt, modes["A"], rtol=1e-9, atol=1e-9 * np.abs(modes["A"]).max())
    assert sum(modes["lambda"]) == pytest.approx(np.trace(modes["A"]), rel=1e-9)
    # charge stays on the capacitors with the pump off, so one mode is at zero
    assert abs(modes["lambda"][0]) < 1e-6 * abs(modes["lambda"][-1])
    assert modes["A"][0, 0] == pytest.approx(-(1 / 5.6e3 + 1 / 20e3) / 1.4e-12)


def test_filter_matrices_preset_pulls_to_the_source():
    modes = modelfit.filter_matrices(5.6e3, 68e-12, 1.4e-12, 20e3, 0.66e-12, r_preset=10e3)
    assert np.all(modes["lambda"] < 0)
    # the slow mode is C1 charged through R1 and the preset source
    assert -1 / modes["lambda"][0] == pytest.approx(15.6e3 * 68e-12, rel=0.05)


def test_spice_numbers():
    assert modelfit.spice_number("5.6k") == pytest.approx(5600)
    assert modelfit.spice_number("68p") == pytest.approx(68e-12)
    assert modelfit.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(FitError):
        modelfit.spice_number("five")


# -----------------------------------------------------------------------------
# Whole fit and writer
# -----------------------------------------------------------------------------

def measurements_case():
    grid = (0.35 + 0.02 * np.arange(-8, 9)).tolist()
    bands, bank = bank_case([16, 31, 30, 29, 27, 24, 23, 15, 7, 0])
    codes = np.array([64, 0, 32, 96, 127])
    tune = {}
    for temp in ("-40", "25", "125"):
        tune[temp] = {
            "grid": grid, "band_ref": 16, "start": 0.1e-9,
            "coarse": {str(c): {"f": [(2 + c) * 1e9 + 1.7e9 * (v - 0.35) for v in grid]}
                       for c in range(4)},
            "band": [[int(b), float(f)] for b, f in zip(bands, bank)],
            "fine": [[int(c), 4.8e9 * (1 + 0.0008 * (c - 64))] for c in codes],
        }
    codes64 = np.arange(64)
    return {
        "vdd": 0.7, "temp": 25.0,
        "filter": {"r1": 5.6e3, "c1": 68e-12, "c2": 1.4e-12, "r3": 20e3, "c3": 0.66e-12},
        "dc": {"icp_codes": codes64[16:].tolist(),
               "icp_up": (1.03e-6 * codes64[16:] + 1.2e-6).tolist(),
               "icp_down": (1.01e-6 * codes64[16:] + 1.2e-6).tolist(),
               "leak_pump": -2e-12, "leak_filter": -3e-12, "preset_low": 0.30,
               "preset_mid": 0.35, "preset_high": 0.40, "preset_r": 12e3,
               "bias_start": 0.16e-9, "bias_current": 10e-6},
        "pfd": {"reset_pulse": 56e-12},
        "divider": {"divider_delay": 104e-12, "wake_periods": 4, "wake_delay": 125e-12,
                    "buffer_delay": 25e-12},
        "monitor": {"monitor_hi": 0.392, "monitor_lo": 0.304},
        "tune": tune,
    }


def test_fit_known_answers():
    params = modelfit.fit(measurements_case())
    assert params["P_ICP"][40] == pytest.approx(1.02e-6 * 40 + 1.2e-6)
    assert params["P_ICP"][3] == pytest.approx(1.02e-6 * 3 + 1.2e-6)
    # without tables by temperature the corner's own stands at all three
    assert len(params["P_ICP"]) == 3 * 64
    assert params["P_ICP"][2 * 64 + 40] == pytest.approx(1.02e-6 * 40 + 1.2e-6)
    assert params["P_V_PRE_LO"] == pytest.approx([0.30] * 3)
    assert params["P_ICP_MISMATCH"] == pytest.approx(2 * 0.02 * 40 / (2.04 * 40 + 2.4), rel=1e-9)
    assert params["P_I_LEAK"] == pytest.approx(-5e-12)
    assert params["P_VT_START"] == pytest.approx(0.19)
    assert params["P_VT_STEP"] == pytest.approx(0.02)
    assert params["P_VT_POINTS"] == 17
    assert len(params["P_F_TAB"]) == 4 * 3 * 17
    # index (coarse*3 + t)*points + j: coarse 2, 125 C, middle point
    assert params["P_F_TAB"][(2 * 3 + 2) * 17 + 8] == pytest.approx(4.0e9)
    assert params["P_C_BIT"][5:10] == pytest.approx(WEIGHTS, rel=1e-9)
    assert params["P_FINE_STEP"] == pytest.approx([0.0008] * 3)
    assert params["P_LAMBDA_CL"][0] > params["P_LAMBDA_CL"][-1]


def pump_case(scale):
    codes = np.arange(16, 64)
    return {"icp_codes": codes.tolist(), "icp_up": (scale * 1.03e-6 * codes).tolist(),
            "icp_down": (scale * 1.01e-6 * codes).tolist(), "preset_low": 0.35 - scale * 0.05,
            "preset_mid": 0.35, "preset_high": 0.35 + scale * 0.05}


def test_fit_pump_tables_by_temperature():
    case = measurements_case()
    case["temperature"] = {"125": pump_case(1.5), "-40": pump_case(0.8), "25": pump_case(1.0)}
    params = modelfit.fit(case)
    assert params["P_V_PRE_LO"] == pytest.approx([0.31, 0.30, 0.275])
    assert params["P_V_PRE_HI"] == pytest.approx([0.39, 0.40, 0.425])
    assert len(params["P_ICP"]) == 3 * 64
    assert params["P_ICP"][40] == pytest.approx(0.8 * 1.02e-6 * 40)
    assert params["P_ICP"][64 + 40] == pytest.approx(1.02e-6 * 40)
    assert params["P_ICP"][128 + 40] == pytest.approx(1.5 * 1.02e-6 * 40)
    # the corner's table, and halfway between 25 and 125 C as the model interpolates
    assert modelfit.pump_at(params)[40] == pytest.approx(1.02e-6 * 40)
    assert modelfit.pump_at(params, 75.0)[40] == pytest.approx(1.25 * 1.02e-6 * 40)
    assert modelfit.pump_at(params, -7.5)[63] == pytest.approx(0.9 * 1.02e-6 * 63)
    case["temp"] = 125.0
    assert modelfit.pump_at(modelfit.fit(case))[16] == pytest.approx(1.5 * 1.02e-6 * 16)


def test_fit_refuses_pump_tables_at_other_temperatures():
    case = measurements_case()
    case["temperature"] = {"-40": pump_case(0.8), "25": pump_case(1.0)}
    with pytest.raises(FitError, match="preset tables"):
        modelfit.fit(case)
    case["temperature"]["85"] = pump_case(1.3)
    with pytest.raises(FitError, match="preset tables"):
        modelfit.fit(case)
    case["temperature"] = {"-40": pump_case(0.8), "25": pump_case(1.0), "125": pump_case(1.5)}
    case["temperature"]["125"]["icp_down"] = case["temperature"]["125"]["icp_down"][:30]
    with pytest.raises(FitError, match="30 down"):
        modelfit.fit(case)
    case["temperature"]["125"] = pump_case(1.5)
    del case["temperature"]["-40"]["preset_high"]
    with pytest.raises(FitError, match="preset_high"):
        modelfit.fit(case)


def test_fit_local_tuning_is_the_line_through_the_points():
    case = measurements_case()
    del case["tune"]
    params = modelfit.fit(case, local_tuning=[(0.323, 4.8425e9), (0.333, 4.8600e9)])
    grid = 0.35 + 0.02 * np.arange(-8, 9)
    expected = 4.8425e9 + 1.75e9 * (grid - 0.323)
    assert len(params["P_F_TAB"]) == 4 * 3 * 17
    assert params["P_F_TAB"][(1 * 3 + 1) * 17:(1 * 3 + 2) * 17] == pytest.approx(expected, rel=1e-9)
    assert params["P_FINE_STEP"] == [0.0] * 3
    assert params["P_C_BIT"] == [0.0] * 15
    with pytest.raises(FitError, match="share one vtune"):
        modelfit.fit(case, local_tuning=[(0.323, 4.8e9), (0.323, 4.9e9)])
    with pytest.raises(FitError, match="tune"):
        modelfit.fit(case)


def test_fit_refuses_missing_or_garbled_measurements():
    with pytest.raises(FitError, match="monitor"):
        case = measurements_case()
        del case["monitor"]
        modelfit.fit(case)
    case = measurements_case()
    del case["tune"]["125"]
    with pytest.raises(FitError, match="-40, 25 and 125"):
        modelfit.fit(case)
    case = measurements_case()
    case["dc"]["icp_up"] = case["dc"]["icp_up"][:40]
    with pytest.raises(FitError, match="40 up"):
        modelfit.fit(case)
    case = measurements_case()
    case["dc"]["icp_codes"] = case["dc"]["icp_codes"][:-1]
    case["dc"]["icp_up"] = case["dc"]["icp_up"][:-1]
    case["dc"]["icp_down"] = case["dc"]["icp_down"][:-1]
    with pytest.raises(FitError, match="to 63"):
        modelfit.fit(case)
    case = measurements_case()
    case["pfd"]["reset_pulse"] = "56 ps"
    with pytest.raises(FitError):
        modelfit.fit(case)


def test_load_measurements_refuses_bad_files(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        modelfit.load_measurements(tmp_path / "none.json")
    with pytest.raises(FitError, match="not a measurement file"):
        modelfit.load_measurements(CASES / "model_measurements_garbled.json")


def test_write_params_round_trip(tmp_path):
    params = modelfit.fit(measurements_case())
    path = tmp_path / "params.svh"
    modelfit.write_params(params, path, "python3 benches/model.py --corner tt", "tt")
    text = path.read_text()
    assert text.splitlines()[0].startswith("// Generated by python3 benches/model.py")
    assert re.search(r"(?m)^localparam int\s+P_VT_POINTS\s+= 17;$", text)
    found = re.search(r"(?m)^real P_ICP \[0:191\] = '\{(.*)\};$", text)
    values = [float(word) for word in found[1].split(",")]
    assert values == pytest.approx(params["P_ICP"], rel=1e-9)
    scalar = re.search(r"(?m)^localparam real\s+P_T_RESET\s+= (\S+);$", text)
    assert float(scalar[1]) == pytest.approx(56e-12)


def test_common_delay_pairs_edges_by_delay_past_one_period():
    # 207 ps behind its edge: one period and 7 ps at 5 GHz, under one period at 4 GHz
    fast = [7e-12, 207e-12, 407e-12, 607e-12]
    slow = [207.4e-12, 457.4e-12, 707.4e-12, 957.4e-12]
    delay, i, j = modelfit.common_delay(fast, slow, 10e-12)
    assert (i, j) == (1, 0)
    assert abs(delay - 207.2e-12) < 1e-15


def test_common_delay_keeps_the_first_pair_under_one_period():
    fast = [120e-12, 320e-12, 520e-12, 720e-12]
    slow = [121e-12, 371e-12, 621e-12, 871e-12]
    assert modelfit.common_delay(fast, slow, 10e-12)[1:] == (0, 0)


def test_common_delay_without_a_pair_is_none():
    assert modelfit.common_delay([7e-12, 207e-12], [150e-12, 400e-12], 10e-12) is None
