# =============================================================================
# test_loopmeas.py  Synthetic-waveform tests of the loop measurement
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loopmeas  # noqa: E402

VDD        = 0.7
FREF       = 250e6
RATIO      = 19.37
T_REF      = 1 / FREF
T_OUT      = 1 / (RATIO * FREF)
EDGE       = 10e-12
START      = 2e-9
NAMES      = ["time", "v(ref)", "v(div_clk)", "v(out)",
              "v(m2)", "v(m1)", "v(m0)", "v(s1)", "v(s0)"]
BASE_ARGS  = ["--vdd", "0.7", "--ratio", "19.37", "--fref", "250e6"]


# -----------------------------------------------------------------------------
# Ratio sequences
# -----------------------------------------------------------------------------

def mash_ratios(count, base=19, numerator=37, denominator=100):
    first = second = carry_last = 0
    ratios = []
    for _ in range(count):
        first += numerator
        carry_one, first = divmod(first, denominator)
        second += first
        carry_two, second = divmod(second, denominator)
        ratios.append(base + carry_one + carry_two - carry_last)
        carry_last = carry_two
    return ratios


def wide_ratios(count):
    # first-order sequence between 15 and 23 with mean 19.37
    low, step = 15, 8
    numerator, denominator = 437, 800
    accumulator = 0
    ratios = []
    for _ in range(count):
        carry, accumulator = divmod(accumulator + numerator, denominator)
        ratios.append(low + step * carry)
    return ratios


# -----------------------------------------------------------------------------
# Waveform builder
# -----------------------------------------------------------------------------

def exponential(amplitude=100e-12, tau=40e-9, offset=0.0):
    return lambda t: offset + amplitude * np.exp(-(t - START) / tau)


def pulses(rising, width, end):
    points = [(0.0, 0.0)]
    for t in rising:
        points += [(t - EDGE / 2, 0.0), (t + EDGE / 2, VDD),
                   (t + width - EDGE / 2, VDD), (t + width + EDGE / 2, 0.0)]
    points.append((end, 0.0))
    return points


def steps(changes, end):
    points = [(0.0, changes[0][1])]
    level = changes[0][1]
    for t, new in changes[1:]:
        if new != level:
            points += [(t - EDGE / 2, level), (t + EDGE / 2, new)]
            level = new
    points.append((end, level))
    return points


def build_waves(ratios, phase, extra_out=(), missing_out=(),
                missing_ref=(), ref_count=None):
    """Samples of a run whose divided edge k is R_k + q_k + phase(R_k)."""
    ratios = np.asarray(ratios)
    edges = len(ratios)
    ref_edges = START + T_REF * np.arange(edges + 2)
    offset = T_OUT * np.concatenate(([0.0], np.cumsum(ratios - RATIO)[:-1]))
    div_edges = ref_edges[:edges] + offset + phase(ref_edges[:edges])

    # out edges spread evenly over each cycle, half a period ahead of div
    out_edges = [div_edges[0] - (i - 0.5) * T_OUT for i in range(4, 0, -1)]
    for k in range(edges - 1):
        length = div_edges[k + 1] - div_edges[k]
        for i in range(1, ratios[k] + 1):
            if (k, i) in missing_out:
                continue
            out_edges.append(div_edges[k] + (i - 0.5) / ratios[k] * length)
        if k in extra_out:
            out_edges.append(div_edges[k] + 0.25 * length / ratios[k])
    out_edges += [div_edges[-1] + (i - 0.5) * T_OUT for i in range(1, 5)]
    out_edges = np.sort(out_edges)

    end = ref_edges[-1] + T_REF
    keep = [k for k in range(len(ref_edges)) if k not in missing_ref]
    if ref_count is not None:
        keep = keep[:ref_count]
    signals = {
        "v(ref)":     pulses(ref_edges[keep], T_REF / 2, end),
        "v(div_clk)": pulses(div_edges, 4 * T_OUT, end),
        "v(out)":     pulses(out_edges, T_OUT / 2, end),
    }

    # the word for cycle k settles 300 ps after div edge k-1
    loads = np.concatenate(([0.0], div_edges[:-1] + 300e-12))
    for name, field, shift in [("v(m2)", 0, 2), ("v(m1)", 0, 1),
                               ("v(m0)", 0, 0), ("v(s1)", 1, 1),
                               ("v(s0)", 1, 0)]:
        words = [divmod(int(n), 4)[field] for n in ratios]
        levels = [VDD * ((word >> shift) & 1) for word in words]
        signals[name] = steps(list(zip(loads, levels)), end)

    # round to 1e-18 s so that near-equal breakpoints never print as equal
    grid = np.unique(np.round(np.concatenate(
        [[t for t, _ in points] for points in signals.values()]), 18))
    table = [grid]
    for name in NAMES[1:]:
        times, values = zip(*signals[name])
        table.append(np.interp(grid, times, values))
    return np.column_stack(table)


def write_waves(path, table, names=NAMES):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .15e")
    return path


def run(capsys, path, *extra):
    code = loopmeas.main([str(path), *BASE_ARGS, *extra])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def analytic_settle(amplitude, tau, band):
    gain = np.mean(np.exp(np.arange(loopmeas.WINDOW) * T_REF / tau))
    return START + tau * math.log(amplitude * gain / band)


@pytest.fixture
def nominal(tmp_path):
    table = build_waves(mash_ratios(151), exponential())
    return write_waves(tmp_path / "nominal.txt", table)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_nominal_run(capsys, nominal):
    code, figures, _ = run(capsys, nominal)
    assert code == 0
    assert figures["cycles"] == 150
    assert figures["count_errors"] == 0
    assert abs(figures["final_phase_ps"]) < 0.5
    assert figures["peak_error_ps"] == pytest.approx(100, abs=1)
    expected = analytic_settle(100e-12, 40e-9, 20e-12)
    assert abs(figures["settle_ns"] * 1e-9 - expected) <= T_REF


@pytest.mark.parametrize("tau, band", [(40e-9, 40e-12), (80e-9, 20e-12),
                                       (20e-9, 20e-12), (40e-9, 10e-12)])
def test_settle_follows_band_and_tau(capsys, tmp_path, tau, band):
    table = build_waves(mash_ratios(151), exponential(tau=tau))
    path = write_waves(tmp_path / "run.txt", table)
    code, figures, _ = run(capsys, path, "--band", str(band))
    assert code == 0
    expected = analytic_settle(100e-12, tau, band)
    assert abs(figures["settle_ns"] * 1e-9 - expected) <= T_REF


def test_quantization_offset_removed(capsys, tmp_path):
    ratios = wide_ratios(151)
    assert max(ratios) - min(ratios) == 8
    table = build_waves(ratios, exponential())
    path = write_waves(tmp_path / "wide.txt", table)
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["count_errors"] == 0
    expected = analytic_settle(100e-12, 40e-9, 20e-12)
    assert abs(figures["settle_ns"] * 1e-9 - expected) <= T_REF

    # the raw error swings by about a nanosecond and never settles
    waves = loopmeas.read_wrdata(path)
    time = waves["time"]
    div = loopmeas.rising_edges(time, waves["v(div_clk)"], VDD / 2)
    ref = loopmeas.rising_edges(time, waves["v(ref)"], VDD / 2)
    errors, ref_times = loopmeas.phase_errors(div, ref, T_REF)
    assert np.ptp(errors) > 1e-9
    assert loopmeas.settle_time(ref_times, errors, 20e-12)[0] is None


def test_not_settled_prints_no_settle_time(capsys, tmp_path):
    table = build_waves(mash_ratios(61),
                        lambda t: 4e-12 * (t - START) / T_REF)
    path = write_waves(tmp_path / "drifting.txt", table)
    code, figures, err = run(capsys, path)
    assert code != 0
    assert "settle_ns" not in figures
    assert figures["cycles"] == 60
    assert "did not settle" in err


# -----------------------------------------------------------------------------
# Sign of the phase error
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [50e-12, -50e-12])
def test_phase_sign(capsys, tmp_path, offset):
    table = build_waves(mash_ratios(101), exponential(offset=offset))
    path = write_waves(tmp_path / "offset.txt", table)
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["final_phase_ps"] == pytest.approx(offset * 1e12, abs=0.5)


@pytest.mark.parametrize("static", [8e-12, -8e-12])
def test_static_phase(capsys, tmp_path, static):
    # mash2 leaves reset at ratio 20, so the mean quantization offset is far from zero
    ratios = [20] + mash_ratios(100)
    lag = T_OUT * np.concatenate(([0.0], np.cumsum(np.array(ratios) - RATIO)[:-1]))
    assert np.mean(lag) > 100e-12

    # locked: the mean raw error is the static offset
    table = build_waves(ratios, lambda t: static - np.mean(lag) + 0 * t)
    path = write_waves(tmp_path / "static.txt", table)
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["static_phase_ps"] == pytest.approx(static * 1e12, abs=0.5)
    assert figures["final_phase_ps"] == pytest.approx((static - np.mean(lag)) * 1e12, abs=0.5)


def test_static_phase_values():
    corrected = np.array([50.0, 9.0, 3.0, 5.0]) * 1e-12
    offset = np.array([0.0, 2.0, -4.0, 10.0]) * 1e-12
    assert loopmeas.static_phase(corrected, offset, tail=2) == pytest.approx(6e-12)


def test_late_divider_is_positive():
    ref = np.array([0.0, 4e-9, 8e-9])
    late, _ = loopmeas.phase_errors(ref + 30e-12, ref, T_REF)
    early, _ = loopmeas.phase_errors(ref - 30e-12, ref, T_REF)
    assert np.allclose(late, 30e-12)
    assert np.allclose(early, -30e-12)


@pytest.mark.parametrize("shift", [1.9e-9, -1.9e-9])
def test_nearest_reference_either_side(shift):
    ref = 4e-9 * np.arange(1, 6)
    div = ref[1:4] + shift
    errors, ref_times = loopmeas.phase_errors(div, ref, T_REF)
    assert np.allclose(errors, shift)
    assert np.allclose(ref_times, ref[1:4])


# -----------------------------------------------------------------------------
# Cycle counts
# -----------------------------------------------------------------------------

def test_count_errors_extra_and_missing(capsys, tmp_path):
    table = build_waves(mash_ratios(101), exponential(),
                        extra_out={20}, missing_out={(55, 7)})
    path = write_waves(tmp_path / "corrupt.txt", table)
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["count_errors"] == 2


def test_ratio_read_before_div_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    m_bit = np.array([0.0, 0.0, VDD, VDD, VDD])
    ones = np.full(5, VDD)
    zeros = np.zeros(5)

    # the bit rises on the same sample as the edge, which must not count
    ratios = loopmeas.divided_ratios(time, np.array([2.0, 3.5]),
                                     [ones, zeros, m_bit], [zeros, ones],
                                     VDD / 2)
    assert list(ratios) == [4 * 4 + 1, 4 * 5 + 1]


def test_count_errors_window_edges():
    div = np.array([0.0, 1.0, 2.0])
    out = np.array([0.5, 1.0, 1.5, 2.0])
    assert loopmeas.count_errors(out, div, [2, 2, 2]) == 0
    assert loopmeas.count_errors(out, div, [2, 3, 2]) == 1
    assert loopmeas.count_errors(out, div, [3, 3, 2]) == 2


# -----------------------------------------------------------------------------
# Picking the last and the worst
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("early, late", [(100e-12, 30e-12), (30e-12, 100e-12)])
def test_settle_after_last_excursion(early, late):
    corrected = np.zeros(80)
    corrected[10] = early
    corrected[40] = late
    times = np.arange(80) * T_REF
    settle, final = loopmeas.settle_time(times, corrected, 5e-12)
    assert final == 0
    assert settle == pytest.approx(times[44])


@pytest.mark.parametrize("excursion, settle_index", [(16, 20), (20, None)])
def test_settle_needs_sixteen_cycles_after(excursion, settle_index):
    corrected = np.zeros(40)
    corrected[excursion] = 100e-12
    times = np.arange(40) * T_REF
    settle, _ = loopmeas.settle_time(times, corrected, 5e-12)
    if settle_index is None:
        assert settle is None
    else:
        assert settle == pytest.approx(times[settle_index])


def test_final_is_mean_of_last_sixteen():
    corrected = np.arange(40) * 1e-12
    _, final = loopmeas.settle_time(np.arange(40) * T_REF, corrected, 1.0)
    assert final * 1e12 == pytest.approx(31.5)


@pytest.mark.parametrize("first, second", [(300e-12, -200e-12),
                                           (-300e-12, 200e-12)])
def test_peak_picks_largest_magnitude(capsys, tmp_path, first, second):
    def phase(t):
        bump = np.zeros_like(t)
        bump[10] = first
        bump[30] = second
        return bump

    table = build_waves(mash_ratios(101), phase)
    path = write_waves(tmp_path / "bumps.txt", table)
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["peak_error_ps"] == pytest.approx(300, abs=0.5)
    assert figures["settle_ns"] * 1e-9 == pytest.approx(START + 34 * T_REF)


def test_quantization_offset_values():
    offset = loopmeas.quantization_offset([20, 19, 18, 21], 19.5, FREF)
    period = 1 / (19.5 * FREF)
    assert np.allclose(offset, period * np.array([0.0, 0.5, 0.0, -1.5]))


def test_rising_edge_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.2, 0.6, 0.0, 0.7])
    edges = loopmeas.rising_edges(time, values, 0.35)
    assert np.allclose(edges, [1.375, 3.5])


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def rewrite(path, change):
    lines = path.read_text().splitlines(keepends=True)
    change(lines)
    path.write_text("".join(lines))
    return path


def test_missing_file(capsys, tmp_path):
    code, figures, err = run(capsys, tmp_path / "absent.txt")
    assert code != 0 and not figures and "cannot read" in err


@pytest.mark.parametrize("text", ["", "time v(ref)\n"])
def test_empty_file(capsys, tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures and err


def test_garbled_row(capsys, nominal):
    def garble(lines):
        lines[200] = lines[200].replace("e-", "x-", 1)
    code, figures, err = run(capsys, rewrite(nominal, garble))
    assert code != 0 and not figures and "line 201" in err


def test_short_row(capsys, nominal):
    def shorten(lines):
        lines[300] = " ".join(lines[300].split()[:-1]) + "\n"
    code, figures, err = run(capsys, rewrite(nominal, shorten))
    assert code != 0 and not figures and "line 301" in err


def test_nan_value(capsys, nominal):
    def poison(lines):
        fields = lines[120].split()
        fields[3] = "nan"
        lines[120] = " ".join(fields) + "\n"
    code, figures, err = run(capsys, rewrite(nominal, poison))
    assert code != 0 and not figures and "v(out)" in err


def test_time_running_backwards(capsys, nominal):
    def swap(lines):
        lines[50], lines[51] = lines[51], lines[50]
    code, figures, err = run(capsys, rewrite(nominal, swap))
    assert code != 0 and not figures and "line 52" in err and "backwards" in err


def test_repeated_time_keeps_last_sample(capsys, nominal):
    # a sample of zeros ahead of the real one would add edges if it were kept
    def repeat(lines):
        fields = lines[200].split()
        lines.insert(200, " ".join([fields[0]] + ["0"] * (len(fields) - 1)) + "\n")
    path = rewrite(nominal, repeat)
    code, figures, _ = run(capsys, path)
    assert code == 0 and figures["count_errors"] == 0

    table = np.loadtxt(nominal, skiprows=1)
    waves = loopmeas.read_wrdata(path)
    assert len(waves["time"]) == len(table) - 1
    assert np.array_equal(waves["v(out)"], np.delete(table[:, 3], 199))


def test_repeated_time_in_small_file(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time v(a)\n0 1\n1e-12 2\n1e-12 3\n1e-12 4\n2e-12 5\n")
    waves = loopmeas.read_wrdata(path)
    assert list(waves["time"]) == [0, 1e-12, 2e-12]
    assert list(waves["v(a)"]) == [1, 4, 5]


def test_missing_column(capsys, nominal):
    def rename(lines):
        lines[0] = lines[0].replace("v(out)", "v(xcore.out)")
    path = rewrite(nominal, rename)
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures and "v(out)" in err

    code, figures, _ = run(capsys, path, "--out", "v(xcore.out)")
    assert code == 0 and figures["count_errors"] == 0


def test_too_short(capsys, tmp_path):
    table = build_waves(mash_ratios(19), exponential())
    path = write_waves(tmp_path / "short.txt", table)
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures and "18 complete" in err


def test_no_reference_edges(capsys, tmp_path):
    table = build_waves(mash_ratios(41), exponential(), ref_count=0)
    path = write_waves(tmp_path / "noref.txt", table)
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures and "no reference edges" in err


def test_slip_from_phase_drift(capsys, tmp_path):
    table = build_waves(mash_ratios(101),
                        lambda t: 40e-12 * (t - START) / T_REF)
    path = write_waves(tmp_path / "drift.txt", table)
    code, figures, err = run(capsys, path)
    assert code != 0 and "slip" in err
    assert "final_phase_ps" not in figures and "settle_ns" not in figures


def test_slip_from_missing_reference(capsys, tmp_path):
    table = build_waves(mash_ratios(101), exponential(),
                        missing_ref={60, 61, 62})
    path = write_waves(tmp_path / "gap.txt", table)
    code, figures, err = run(capsys, path)
    assert code != 0 and "slip" in err and "half a period" in err
    assert "settle_ns" not in figures


def test_command_line(nominal):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "loopmeas.py"), str(nominal),
         *BASE_ARGS, "--band", "20e-12"],
        capture_output=True, text=True, check=False)
    assert result.returncode == 0
    assert result.stderr == ""
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["cycles", "count_errors", "final_phase_ps",
                     "static_phase_ps", "peak_error_ps", "settle_ns"]


# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

def write_model_edges(path, errors, ratios, start=2e-9):
    """A div.txt of the model: each row holds the ratio of the cycle starting there."""
    with open(path, "w") as handle:
        handle.write("# j t_div t_ref err ratio\n")
        for j, (error, ratio) in enumerate(zip(errors, ratios)):
            t_ref = start + j * T_REF
            handle.write(f"{j} {t_ref + error:.12e} {t_ref:.12e} {error:.12e} {ratio}\n")
    return path


def decay(count, amplitude=100e-12, tau=40e-9, offset=0.0):
    return offset + amplitude * np.exp(-np.arange(count) * T_REF / tau)


def test_step_error_of_equal_runs_is_zero():
    response = decay(75)
    assert loopmeas.step_error(response, response, 100e-12) == 0


def test_step_error_ignores_static_offset():
    response = decay(75)
    assert loopmeas.step_error(response, response + 7e-12, 100e-12) == pytest.approx(0, abs=1e-9)


def test_step_error_of_a_bump():
    # a 15 ps gap held for four cycles gives a 4-cycle mean of exactly 15 ps
    transistor = decay(75)
    model = transistor.copy()
    model[20:24] += 15e-12
    assert loopmeas.step_error(transistor, model, 100e-12) == pytest.approx(0.15, abs=1e-6)
    assert loopmeas.step_error(transistor, model, 50e-12) == pytest.approx(0.30, abs=1e-6)


@pytest.mark.parametrize("first, second", [(12e-12, -20e-12), (-20e-12, 12e-12)])
def test_step_error_picks_largest_gap(first, second):
    transistor = decay(75)
    model = transistor.copy()
    model[10:14] += first
    model[30:34] += second
    assert loopmeas.step_error(transistor, model, 100e-12) == pytest.approx(0.20, abs=1e-6)


def test_step_error_of_late_model():
    # the model holds the step two cycles longer, so one 4-cycle mean differs by half of it
    transistor = np.where(np.arange(75) < 10, 100e-12, 0.0)
    model = np.where(np.arange(75) < 12, 100e-12, 0.0)
    assert loopmeas.step_error(transistor, model, 100e-12) == pytest.approx(0.5)
    assert loopmeas.step_error(model, transistor, 100e-12) == pytest.approx(0.5)


def test_step_error_refuses_short_model():
    with pytest.raises(loopmeas.MeasureError, match="model gave 50"):
        loopmeas.step_error(decay(75), decay(50), 100e-12)


def test_model_edges_corrected(tmp_path):
    ratios = [20] + mash_ratios(60)
    lag = T_OUT * np.concatenate(([0.0], np.cumsum(np.array(ratios) - RATIO)[:-1]))
    response = decay(len(ratios))
    path = write_model_edges(tmp_path / "div.txt", response + lag, ratios)
    corrected, seen = loopmeas.model_corrected(path, RATIO, FREF)
    assert np.allclose(corrected, response, atol=1e-15)
    assert list(seen) == ratios


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("j t_div t_ref err ratio\n0 1 1 0 20\n", "header"),
    ("# j t_div t_ref ratio\n0 1 1 20\n", "lacks err"),
    ("# j t_div t_ref err ratio\n", "no data"),
    ("# j t_div t_ref err ratio\n0 1 1 0\n", "fields"),
    ("# j t_div t_ref err ratio\n0 1 1 x 20\n", "not numeric"),
    ("# j t_div t_ref err ratio\n0 1 1 nan 20\n", "not finite"),
])
def test_model_edges_garbled(tmp_path, text, message):
    path = tmp_path / "div.txt"
    path.write_text(text)
    with pytest.raises(loopmeas.MeasureError, match=message):
        loopmeas.model_corrected(path, RATIO, FREF)


def test_model_edges_missing(tmp_path):
    with pytest.raises(loopmeas.MeasureError, match="cannot read"):
        loopmeas.model_corrected(tmp_path / "absent.txt", RATIO, FREF)


def test_corrected_phase_matches_measure(capsys, nominal):
    waves = loopmeas.read_wrdata(nominal)
    _, corrected, ratios = loopmeas.corrected_phase(waves, VDD, RATIO, FREF, div="v(div_clk)")
    assert len(ratios) == 151
    assert corrected[0] == pytest.approx(100e-12, abs=0.5e-12)
    assert abs(np.mean(corrected[-16:])) < 0.5e-12


# -----------------------------------------------------------------------------
# Solver counts
# -----------------------------------------------------------------------------

RUSAGE = """Total elapsed time (seconds) = 99.080
Total iterations = 16354
Transient iterations = 16354
Transient timepoints = 8028
Accepted timepoints = 8027
Rejected timepoints = 1
Total analysis time (seconds) = 99.0484
Transient iterations for the last time point = 0
"""


def test_solver_counts_read():
    counts = loopmeas.solver_counts("Warning: model issue\n" + RUSAGE)
    assert counts["timepoints"] == 8028
    assert counts["rejected"] == 1
    assert counts["iterations"] == 16354
    assert counts["seconds"] == pytest.approx(99.0484)
    assert counts["per_point"] == pytest.approx(16354 / 8028)


@pytest.mark.parametrize("text, message", [
    (RUSAGE.replace("Transient timepoints = 8028\n", ""), "Transient timepoints"),
    (RUSAGE.replace("= 16354\nTransient timepoints", "= many\nTransient timepoints"), "many"),
    (RUSAGE.replace("= 8028", "= 0"), "no time point"),
    ("", "rusage"),
])
def test_solver_counts_refused(text, message):
    with pytest.raises(loopmeas.MeasureError, match=message):
        loopmeas.solver_counts(text)


# -----------------------------------------------------------------------------
# Grid origin of an open-loop run
# -----------------------------------------------------------------------------

def test_grid_origin_of_a_settled_ring():
    ratios = np.array(mash_ratios(8))
    fvco = RATIO * FREF
    divided = 1.2e-9 + np.concatenate(([0.0], np.cumsum(ratios[:-1]))) / fvco
    assert loopmeas.grid_origin(divided, ratios, fvco, 3e-9, 2) == pytest.approx(1.2e-9, abs=1e-16)


def test_grid_origin_ignores_slow_start():
    ratios = np.array(mash_ratios(8))
    fvco = RATIO * FREF
    divided = 1.2e-9 + np.concatenate(([0.0], np.cumsum(ratios[:-1]))) / fvco
    divided[0] -= 14e-12
    assert loopmeas.grid_origin(divided, ratios, fvco, 3e-9, 2) == pytest.approx(1.2e-9, abs=1e-16)


def test_grid_origin_averages_settled_edges():
    ratios = np.array([20, 19, 20, 19, 19])
    fvco = 5e9
    lag = np.concatenate(([0.0], np.cumsum(ratios[:-1]))) / fvco
    divided = 1e-9 + lag + np.array([0, 0, 0, 3e-12, -1e-12])
    assert loopmeas.grid_origin(divided, ratios, fvco, 3e-9, 2) == pytest.approx(1e-9 + 1e-12)


@pytest.mark.parametrize("least, ratios, message", [
    (5, [20, 19, 20, 19, 19], "fewer than 5"),
    (2, [20, 19, 20], "3 ratios for 5"),
])
def test_grid_origin_refused(least, ratios, message):
    divided = 1e-9 + np.arange(5) * 3.9e-9
    with pytest.raises(loopmeas.MeasureError, match=message):
        loopmeas.grid_origin(divided, ratios, 5e9, 3e-9, least)
