# =============================================================================
# test_modelmeas.py  Known-answer tests of the model measurements
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import modelmeas  # noqa: E402
from modelmeas import MeasureError  # noqa: E402

FREF    = 250e6
T_REF   = 1 / FREF
N_INT   = 19
FRAC    = 6207570
RATIO   = N_INT + FRAC / 2 ** 24
NOMINAL = RATIO * FREF
CASES   = ROOT / "tests" / "cases"


# -----------------------------------------------------------------------------
# Writers of synthetic runs
# -----------------------------------------------------------------------------

def write_run(folder, phase, summary, start=1000):
    folder.mkdir(parents=True, exist_ok=True)
    k = np.arange(start, start + len(phase))
    lines = ["# k t_nom phase f e_div fine gate"]
    lines += [f"{kk} {kk * T_REF:.12e} {p:.15e} {NOMINAL:.9e} 0 64 1" for kk, p in zip(k, phase)]
    (folder / "ref.txt").write_text("\n".join(lines) + "\n")
    base = {"n_int": N_INT, "frac": FRAC, "fail_cause": 0, "lock_s": 1e-4, "step_s": 0.0,
            "t_step_s": -1.0, "t_exit_s": -1.0, "t_gate_s": -1.0}
    base.update(summary)
    (folder / "summary.txt").write_text("".join(f"{name} = {value}\n"
                                                for name, value in base.items()))
    return k * T_REF


def first_order(cycles, bandwidth):
    a = math.exp(-2 * math.pi * bandwidth * T_REF)
    return 1 - a ** (np.arange(cycles) + 1), a


def second_order(cycles, natural, damping):
    t = (np.arange(cycles) + 1) * T_REF
    omega = 2 * math.pi * natural
    damped = omega * math.sqrt(1 - damping ** 2)
    return 1 - np.exp(-damping * omega * t) * (np.cos(damped * t)
                                               + damping / math.sqrt(1 - damping ** 2)
                                               * np.sin(damped * t))


# -----------------------------------------------------------------------------
# Bandwidth and peaking
# -----------------------------------------------------------------------------

def test_first_order_bandwidth_exact():
    response, a = first_order(4000, 5e6)
    # |H|^2 = (1 - a)^2 / (1 - 2a cos wT + a^2) = 1/2
    cosine = (1 + a * a - 2 * (1 - a) ** 2) / (2 * a)
    expected = math.acos(cosine) / (2 * math.pi * T_REF)
    figures = modelmeas.bandwidth_from_response(response)
    assert figures["bandwidth_hz"] == pytest.approx(expected, rel=1e-3)
    assert figures["peaking_db"] == pytest.approx(0.0, abs=0.01)


def test_second_order_peaking():
    damping = 0.5
    response = second_order(6000, 3e6, damping)
    figures = modelmeas.bandwidth_from_response(response)
    peak = 1 / (2 * damping * math.sqrt(1 - damping ** 2))
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(peak), abs=0.05)
    # -3 dB point of the standard second-order low-pass
    x = 1 - 2 * damping ** 2
    expected = 3e6 * math.sqrt(x + math.sqrt(x * x + 1))
    assert figures["bandwidth_hz"] == pytest.approx(expected, rel=0.01)


def test_response_of_wrong_sign_refused():
    response, _ = first_order(4000, 5e6)
    with pytest.raises(MeasureError):
        modelmeas.bandwidth_from_response(-response)


def test_response_of_half_scale_refused():
    response, _ = first_order(4000, 5e6)
    with pytest.raises(MeasureError):
        modelmeas.bandwidth_from_response(0.5 * response)


def test_step_pair_from_files(tmp_path):
    cycles, before, step = 3000, 256, 20e-12
    response, _ = first_order(cycles, 4e6)
    phase_still = NOMINAL * np.arange(before + cycles) * T_REF + 12.25
    follow = np.concatenate((np.zeros(before), response))
    # the output follows a later reference with a lower phase at each fixed time
    phase_step = phase_still - follow * step * NOMINAL
    write_run(tmp_path / "still", phase_still, {})
    t = write_run(tmp_path / "step", phase_step, {"step_s": step})
    (tmp_path / "step" / "summary.txt").write_text(
        (tmp_path / "step" / "summary.txt").read_text().replace(
            "t_step_s = -1.0", f"t_step_s = {t[before]:.12e}"))
    figures = modelmeas.bandwidth(tmp_path / "still", tmp_path / "step")
    direct = modelmeas.bandwidth_from_response(response)
    assert figures["bandwidth_hz"] == pytest.approx(direct["bandwidth_hz"], rel=1e-3)
    assert figures["bandwidth_hz"] == pytest.approx(4e6, rel=0.02)


def test_step_pair_needs_a_step(tmp_path):
    phase = NOMINAL * np.arange(600) * T_REF
    write_run(tmp_path / "a", phase, {})
    write_run(tmp_path / "b", phase, {})
    with pytest.raises(MeasureError):
        modelmeas.bandwidth(tmp_path / "a", tmp_path / "b")


# -----------------------------------------------------------------------------
# Spread
# -----------------------------------------------------------------------------

def spread_phase(cycles, offset, depths, jitter=0.0):
    """Phase of a triangular down-spread whose depth may differ per period."""
    k = np.arange(cycles)
    position = np.mod(k + offset, 8000) / 4000
    shape = np.where(position < 1, position, 2 - position)
    period = ((k + offset) // 8000).astype(int)
    depth = np.array(depths)[np.minimum(period - period[0], len(depths) - 1)]
    frequency = NOMINAL * (1 - depth * shape)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * T_REF)))
    return phase + jitter * NOMINAL * np.sin(2 * np.pi * k / 37.0)


def test_spread_depth():
    t = np.arange(18000) * T_REF
    figures = modelmeas.spread_figures(t, spread_phase(18000, 1234, [0.005]), NOMINAL)
    # a 64-cycle average at the trough is 16 cycles shallower than the corner
    assert figures["deviation_max_pct"] == pytest.approx(0.5 * (1 - 16 / 4000), abs=0.002)
    assert figures["deviation_min_pct"] == pytest.approx(0.5 * (1 - 16 / 4000), abs=0.002)


def test_spread_jitter():
    t = np.arange(18000) * T_REF
    phase = spread_phase(18000, 1234, [0.005], jitter=10e-12)
    figures = modelmeas.spread_figures(t, phase, NOMINAL)
    assert figures["jitter_s"] == pytest.approx(10e-12 / math.sqrt(2), rel=0.05)


def test_spread_frequency_offset_removed():
    t = np.arange(18000) * T_REF
    phase = spread_phase(18000, 1234, [0.005], jitter=10e-12) + 0.4e-6 * NOMINAL * t
    figures = modelmeas.spread_figures(t, phase, NOMINAL)
    assert figures["jitter_s"] == pytest.approx(10e-12 / math.sqrt(2), rel=0.05)


def test_spread_wrong_profile_period_seen():
    t = np.arange(18000) * T_REF
    k = np.arange(18000)
    position = np.mod(k, 6000) / 3000
    shape = np.where(position < 1, position, 2 - position)
    phase = np.concatenate(([0.0], np.cumsum(NOMINAL * (1 - 0.005 * shape[:-1]) * T_REF)))
    assert modelmeas.spread_figures(t, phase, NOMINAL)["jitter_s"] > 100e-12


def test_spread_without_jitter_is_clean():
    t = np.arange(17000) * T_REF
    phase = spread_phase(17000, 5000, [0.005])
    assert modelmeas.spread_figures(t, phase, NOMINAL)["jitter_s"] < 0.2e-12


@pytest.mark.parametrize("depths", [[0.0048, 0.0052], [0.0052, 0.0048]])
def test_spread_least_and_most_in_both_orders(depths):
    t = np.arange(16100) * T_REF
    phase = spread_phase(16100, 0, depths + [depths[-1]])
    figures = modelmeas.spread_figures(t, phase, NOMINAL)
    assert figures["deviation_min_pct"] == pytest.approx(0.48 * (1 - 16 / 4000), abs=0.002)
    assert figures["deviation_max_pct"] == pytest.approx(0.52 * (1 - 16 / 4000), abs=0.002)


def test_spread_too_short_refused():
    t = np.arange(9000) * T_REF
    with pytest.raises(MeasureError):
        modelmeas.spread_figures(t, spread_phase(9000, 0, [0.005]), NOMINAL)


# -----------------------------------------------------------------------------
# Relock
# -----------------------------------------------------------------------------

def relock_phase(cycles, settle, error_ppm):
    """Frequency error_ppm off until cycle settle, exact afterwards."""
    frequency = np.where(np.arange(cycles) < settle, NOMINAL * (1 + error_ppm * 1e-6), NOMINAL)
    return np.concatenate(([0.0], np.cumsum(frequency[:-1] * T_REF)))


def test_relock_after_settling():
    t = np.arange(2000) * T_REF
    phase = relock_phase(2000, 400, 1000)
    # a window may hold 6.4 cycles of the 1000 ppm error, so the first clean one ends 58 cycles on
    expected = t[400 + 58] - t[10]
    assert modelmeas.relock_time(t, phase, NOMINAL, t[10], t[100]) == pytest.approx(expected)


def test_relock_waits_for_the_gate():
    t = np.arange(2000) * T_REF
    phase = relock_phase(2000, 50, 1000)
    assert modelmeas.relock_time(t, phase, NOMINAL, t[0], t[300]) == pytest.approx(t[364])


def test_relock_never_settling_refused():
    t = np.arange(2000) * T_REF
    phase = relock_phase(2000, 2000, 300)
    with pytest.raises(MeasureError):
        modelmeas.relock_time(t, phase, NOMINAL, t[0], t[100])


@pytest.mark.parametrize("order", [(300, 600), (600, 300)])
def test_relock_worst_of_two_in_both_orders(tmp_path, order):
    folders = []
    for index, settle in enumerate(order):
        phase = relock_phase(2000, settle, -1000)
        t = write_run(tmp_path / f"run{index}", phase,
                      {"t_exit_s": 1000 * T_REF, "t_gate_s": 1100 * T_REF})
        folders.append(tmp_path / f"run{index}")
    figures = modelmeas.relock(*folders)
    assert figures["relock_s"] == pytest.approx(t[600 + 58] - t[0])


# -----------------------------------------------------------------------------
# Ramps
# -----------------------------------------------------------------------------

def write_ramp(folder, excursions, losses=0):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# step k t_nom phase f fine temp"]
    k0 = 100000
    for index, excursion in enumerate(excursions):
        for n in range(300):
            k = k0 + n
            bump = excursion * math.sin(math.pi * (n - 5) / 200) if 5 <= n < 205 else 0.0
            phase = RATIO * k + 3.5 - bump * NOMINAL
            fine = 64 + index if n < 5 else 65 + index
            lines.append(f"{index} {k} {k * T_REF:.12e} {phase:.15e} {NOMINAL:.9e} {fine} 30.0")
        k0 += 5000
    (folder / "steps.txt").write_text("\n".join(lines) + "\n")
    events = ["# t kind value", "1.0e-4 cal_done 1", "1.0e-4 fine 64", "1.1e-4 locked 1"]
    for index in range(losses):
        events += [f"{2e-4 + index * 1e-5:.6e} locked 0", f"{2.05e-4 + index * 1e-5:.6e} locked 1"]
    events += [f"{3e-4 + index * 1e-5:.6e} fine {65 + index}" for index in range(len(excursions))]
    (folder / "events.txt").write_text("\n".join(events) + "\n")
    (folder / "summary.txt").write_text(f"n_int = {N_INT}\nfrac = {FRAC}\nfail_cause = 0\n"
                                        "lock_s = 1.1e-4\n")


@pytest.mark.parametrize("excursions", [[30e-12, 40e-12], [40e-12, 30e-12]])
def test_ramp_largest_excursion_in_both_orders(tmp_path, excursions):
    write_ramp(tmp_path, excursions, losses=1)
    figures = modelmeas.ramp(tmp_path)
    assert figures["excursion_s"] == pytest.approx(40e-12, rel=1e-3)
    assert figures["lock_losses"] == 1
    assert figures["fine_low"] == 64
    assert figures["fine_high"] == 66
    assert figures["fine_steps"] == 2


def test_ramp_without_fine_step(tmp_path):
    write_ramp(tmp_path, [])
    figures = modelmeas.ramp(tmp_path)
    assert figures["fine_steps"] == 0
    assert figures["excursion_s"] == 0.0
    assert figures["fine_low"] == figures["fine_high"] == 64


def test_failed_calibration_refused(tmp_path):
    write_ramp(tmp_path, [30e-12])
    (tmp_path / "summary.txt").write_text(f"n_int = {N_INT}\nfrac = {FRAC}\nfail_cause = 4\n"
                                         "lock_s = -1\n")
    with pytest.raises(MeasureError, match="cause 4"):
        modelmeas.ramp(tmp_path)


def test_ramp_window_without_change_refused(tmp_path):
    write_ramp(tmp_path, [30e-12])
    text = (tmp_path / "steps.txt").read_text().replace(" 65 30.0", " 64 30.0")
    (tmp_path / "steps.txt").write_text(text)
    with pytest.raises(MeasureError):
        modelmeas.ramp(tmp_path)


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_files_refused(tmp_path):
    with pytest.raises(MeasureError):
        modelmeas.load_run(tmp_path)
    with pytest.raises(MeasureError):
        modelmeas.ramp(tmp_path)


def test_garbled_table_refused():
    with pytest.raises(MeasureError, match="not a number"):
        modelmeas.load_table(CASES / "modelmeas_garbled_ref.txt", modelmeas.REF_COLUMNS)


def test_short_row_and_wrong_header_refused(tmp_path):
    path = tmp_path / "ref.txt"
    path.write_text("# k t_nom phase f e_div fine gate\n1 4e-9 19.37 4.8e9 0 64\n")
    with pytest.raises(MeasureError, match="fields"):
        modelmeas.load_table(path, modelmeas.REF_COLUMNS)
    path.write_text("# k t phase\n1 4e-9 19.37\n")
    with pytest.raises(MeasureError, match="header"):
        modelmeas.load_table(path, modelmeas.REF_COLUMNS)


def test_garbled_event_refused(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("# t kind value\n1e-4 lockd 1\n")
    with pytest.raises(MeasureError):
        modelmeas.load_events(path)


def test_summary_without_ratio_refused(tmp_path):
    phase = NOMINAL * np.arange(20000) * T_REF
    write_run(tmp_path, phase, {})
    (tmp_path / "summary.txt").write_text("frac = 1\n")
    with pytest.raises(MeasureError):
        modelmeas.spread(tmp_path)
