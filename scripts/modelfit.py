#!/usr/bin/env python3
# =============================================================================
# modelfit.py  Block fits and the model's parameter include
# =============================================================================

import json
import pathlib
import re

import numpy as np


class FitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Frequency from edges
# -----------------------------------------------------------------------------

def mean_frequency(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise FitError(f"{len(inside)} rising edges between {start * 1e9:.3f} and "
                       f"{stop * 1e9:.3f} ns")

    # an even number of periods, because the first div2 alternates them
    if len(inside) % 2 == 0:
        inside = inside[:-1]
    return (len(inside) - 1) / (inside[-1] - inside[0])


def common_delay(fast, slow, tolerance):
    """The delay that the divided edge keeps behind its oscillator edge at both frequencies.

    fast and slow hold, for a run at each frequency, the time from each of the
    last oscillator edges (nearest first) to the divided edge. The divider's
    delay does not depend on the frequency, but it may exceed one period of the
    faster run, so the edges are paired by delay and not by their place in the
    lists. Returns (delay, index in fast, index in slow), or None when no pair
    lies within the tolerance.
    """
    fast = np.asarray(fast, dtype=float)
    slow = np.asarray(slow, dtype=float)
    spread = np.abs(fast[:, None] - slow[None, :])
    i, j = np.unravel_index(int(np.argmin(spread)), spread.shape)
    if spread[i, j] > tolerance:
        return None
    return float((fast[i] + slow[j]) / 2), int(i), int(j)


def ramp_table(times, frequency, vtune_at, grid, degree=4, max_lag=0.5e-9, reach=None):
    """Tuning curve from up and down ramps, read as f(t) = P(vtune(t - lag)).

    The delayed sweep must come within reach of each end of the grid (default
    one grid pitch), because a slow ring gives its first sample late."""
    times = np.asarray(times, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if len(times) != len(frequency) or len(times) < degree + 4:
        raise FitError(f"{len(times)} samples for a degree-{degree} tuning curve")
    center = (grid[0] + grid[-1]) / 2
    scale = (grid[-1] - grid[0]) / 2

    def solve(lag):
        x = (vtune_at(times - lag) - center) / scale
        matrix = np.vander(x, degree + 1)
        coefficients = np.linalg.lstsq(matrix, frequency, rcond=None)[0]
        residual = frequency - matrix @ coefficients
        return float(np.sqrt(np.mean(residual ** 2))), coefficients, x

    # coarse scan, then golden section around the best lag
    lags = np.linspace(0.0, max_lag, 26)
    errors = [solve(lag)[0] for lag in lags]
    best = int(np.argmin(errors))
    low, high = lags[max(best - 1, 0)], lags[min(best + 1, len(lags) - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(30):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    lag = (low + high) / 2
    residual, coefficients, x = solve(lag)

    if reach is None:
        reach = grid[1] - grid[0]
    if x.min() > -1 + reach / scale + 1e-6 or x.max() < 1 - reach / scale - 1e-6:
        raise FitError(f"ramp covers {x.min() * scale + center:.3f} to "
                       f"{x.max() * scale + center:.3f} V, grid {grid[0]:.3f} to {grid[-1]:.3f} V")
    table = np.polyval(coefficients, (grid - center) / scale)
    return {"f": table, "lag": lag, "residual": residual / float(np.mean(frequency))}


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise FitError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def read_filter(netlist, res_scale, cap_scale):
    """R1, C1, C2, R3 and C3 of loop_filter with the corner's scale."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+loop_filter\b(.*?)^\.ends", text)
    if not body:
        raise FitError(f"no loop_filter in {netlist}")
    values = {}
    for line in body[1].splitlines():
        words = line.split()
        if len(words) < 4 or words[0].upper() not in ("R1", "C1", "C2", "R3", "C3"):
            continue
        match = re.fullmatch(r"\{\s*([^*\s]+)\s*\*\s*(res_scale|cap_scale)\s*\}", words[3])
        if not match:
            raise FitError(f"loop_filter {words[0]}: value {words[3]} is not a scaled number")
        scale = res_scale if match[2] == "res_scale" else cap_scale
        values[words[0].lower()] = spice_number(match[1]) * scale
    missing = sorted({"r1", "c1", "c2", "r3", "c3"} - set(values))
    if missing:
        raise FitError(f"loop_filter has no {', '.join(missing)}")
    return values


def filter_matrices(r1, c1, c2, r3, c3, r_preset=None):
    """State matrix of [vctrl, nz, vtune] and its eigen decomposition."""
    a = np.array([[-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                  [1 / (r3 * c3), 0.0, -1 / (r3 * c3)]])
    if r_preset is not None:
        a[0, 0] -= 1 / (r_preset * c2)
    b = np.array([1 / c2, 0.0, 0.0])
    eigenvalues, vectors = np.linalg.eig(a)
    if np.max(np.abs(eigenvalues.imag)) > 1e-9 * np.max(np.abs(eigenvalues)):
        raise FitError("the filter's state matrix has complex eigenvalues")
    order = np.argsort(-eigenvalues.real)
    eigenvalues, vectors = eigenvalues.real[order], vectors.real[:, order]
    return {"A": a, "B": b, "lambda": eigenvalues, "V": vectors, "VINV": np.linalg.inv(vectors)}


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------

def bank_fit(bands, frequency):
    """1/f = k (C_fixed + sum of C_bit over the band bits that are 0), C_fixed = 1."""
    bands = np.asarray(bands, dtype=int)
    frequency = np.asarray(frequency, dtype=float)
    if len(bands) < 7 or len(set(bands.tolist())) != len(bands):
        raise FitError(f"{len(bands)} band codes for six bank weights")
    matrix = np.column_stack([np.ones(len(bands))] + [1 - (bands >> i & 1) for i in range(5)])
    if np.linalg.matrix_rank(matrix) < 6:
        raise FitError("the band codes do not separate every bank bit")
    solution = np.linalg.lstsq(matrix, 1 / frequency, rcond=None)[0]
    error = (matrix @ solution) * frequency - 1
    return {"fixed": 1.0, "bits": (solution[1:] / solution[0]).tolist(),
            "error": float(np.max(np.abs(error)))}


def fine_from_bias(bias, frequency, codes):
    """Frequency at each fine code from its ring bias, through f against nbias."""
    bias = np.asarray(bias, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if len(bias) != len(frequency) or len(bias) < 4:
        raise FitError(f"{len(bias)} bias points for {len(frequency)} frequencies")
    if np.any(np.diff(bias) <= 0):
        raise FitError("the ring bias does not rise with vtune")
    curve = np.polyfit(bias, frequency, 2)
    return [[int(code), float(np.polyval(curve, value))] for code, value in codes]


def fine_fit(codes, frequency, middle=64):
    """Relative frequency change per fine code, a straight line through the middle code."""
    codes = np.asarray(codes, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if middle not in codes or len(codes) < 3:
        raise FitError(f"fine codes {codes.tolist()} lack the middle code or a span")
    relative = frequency / frequency[codes == middle][0] - 1
    offset = codes - middle
    step = float(np.sum(offset * relative) / np.sum(offset ** 2))
    return {"step": step, "span_low": float(relative[np.argmin(codes)]),
            "span_high": float(relative[np.argmax(codes)])}


# =============================================================================
# Parameters of the loop model
# =============================================================================

F_REF        = 250e6
TRIM_CODE    = 40               # mismatch is taken at the middle of the trim range
MONITOR_TIME = 1e-9             # hi and lo valid 1 ns after strobe, by the block's definition
TEMPS        = (-40.0, 25.0, 125.0)
REQUIRED     = ("vdd", "temp", "filter", "dc", "pfd", "divider", "monitor")


def tuning_grid(vdd, margin=0.18, pitch=0.02):
    """vdd/2 + k pitch, as far as margin from either rail."""
    count = int(np.floor((vdd / 2 - margin) / pitch + 1e-9))
    return vdd / 2 + pitch * np.arange(-count, count + 1)


def load_measurements(path):
    try:
        measurements = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FitError(f"{path} is not a measurement file: {error}")
    if not isinstance(measurements, dict):
        raise FitError(f"{path} is not a measurement file")
    return measurements


def fit(measurements, local_tuning=None):
    """The model's parameters from one corner's measurements.

    local_tuning, a list of (vtune, f) points at one setting with fine 64,
    stands in for the tuning tables in the loop-only model: every coarse
    setting and temperature then follows the straight line through them, the
    bank has no weight and fine does not act."""
    try:
        return fit_parameters(measurements, local_tuning)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise FitError(f"garbled measurement: {type(error).__name__} {error}")


def fit_parameters(measurements, local_tuning):
    missing = [key for key in REQUIRED if key not in measurements]
    if local_tuning is None and "tune" not in measurements:
        missing.append("tune")
    if missing:
        raise FitError(f"no {', '.join(missing)} measurement")
    dc = measurements["dc"]

    up, down = pump_table(dc)
    params = {
        "P_VDD": measurements["vdd"],
        "P_TEMP_NOM": measurements["temp"],
        "P_F_REF": F_REF,
        "P_ICP": pump_temperatures(measurements),
        "P_ICP_MISMATCH": float(2 * (up[TRIM_CODE] - down[TRIM_CODE])
                                / (up[TRIM_CODE] + down[TRIM_CODE])),
        "P_I_LEAK": dc["leak_pump"] + dc["leak_filter"],
        "P_T_RESET": measurements["pfd"]["reset_pulse"],
        "P_R_PRE": dc["preset_r"],
        "P_V_PRE_LO": by_temperature(measurements, "preset_low"),
        "P_V_PRE_MID": by_temperature(measurements, "preset_mid"),
        "P_V_PRE_HI": by_temperature(measurements, "preset_high"),
        "P_T_BIAS": dc["bias_start"],
        "P_T_DIV": measurements["divider"]["divider_delay"],
        "P_T_WAKE": measurements["divider"]["wake_delay"],
        "P_WAKE_PERIODS": int(measurements["divider"]["wake_periods"]),
        "P_T_BUF": measurements["divider"]["buffer_delay"],
        "P_VMON_HI": measurements["monitor"]["monitor_hi"],
        "P_VMON_LO": measurements["monitor"]["monitor_lo"],
        "P_T_MON": MONITOR_TIME,
    }

    # filter, closed and preset
    elements = measurements["filter"]
    params.update({f"P_{key.upper()}": value for key, value in elements.items()})
    for suffix, preset in (("CL", None), ("PR", dc["preset_r"])):
        modes = filter_matrices(**elements, r_preset=preset)
        params[f"P_LAMBDA_{suffix}"] = modes["lambda"].tolist()
        params[f"P_V_{suffix}"] = modes["V"].flatten().tolist()
        params[f"P_VINV_{suffix}"] = modes["VINV"].flatten().tolist()

    if local_tuning is None:
        params.update(tuning_parameters(measurements["tune"]))
    else:
        params.update(local_parameters(measurements["vdd"], local_tuning))

    for name, value in params.items():
        values = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(values)):
            raise FitError(f"{name} is not finite")
    return params


def pump_table(dc):
    """Up and down current at every code; codes below the measured ones follow
    the straight line through the lowest 16 measured codes."""
    codes = np.asarray(dc["icp_codes"], dtype=int)
    up = np.asarray(dc["icp_up"], dtype=float)
    down = np.asarray(dc["icp_down"], dtype=float)
    if len(up) != len(codes) or len(down) != len(codes):
        raise FitError(f"{len(codes)} pump codes with {len(up)} up and {len(down)} down currents")
    if len(codes) < 16 or codes[-1] != 63 or np.any(np.diff(codes) != 1):
        raise FitError("pump current needs every code from its lowest measured one to 63")
    table = []
    for values in (up, down):
        line = np.polyfit(codes[:16], values[:16], 1)
        full = np.polyval(line, np.arange(64))
        full[codes] = values
        table.append(full)
    return table


def temperature_tables(measurements):
    """The pump and preset measurements at -40, 25 and 125 C, coldest first.

    Without them (the loop-only model, which runs at its corner alone) the
    corner's own dc measurement stands at each temperature."""
    tables = measurements.get("temperature")
    if tables is None:
        return [measurements["dc"]] * len(TEMPS)
    temps = sorted(tables, key=float)
    if tuple(float(t) for t in temps) != TEMPS:
        raise FitError(f"pump and preset tables at {temps} C, not at -40, 25 and 125 C")
    return [tables[temp] for temp in temps]


def pump_temperatures(measurements):
    """Mean pump current at every code, temperature by temperature."""
    table = []
    for values in temperature_tables(measurements):
        up, down = pump_table(values)
        table += ((up + down) / 2).tolist()
    return table


def by_temperature(measurements, name):
    return [float(values[name]) for values in temperature_tables(measurements)]


def pump_at(params, temp=None):
    """The 64-code pump table at temp (the corner's own by default), interpolated
    between the table temperatures as the model does."""
    temp = params["P_TEMP_NOM"] if temp is None else temp
    tables = np.asarray(params["P_ICP"], dtype=float).reshape(len(TEMPS), 64)
    return np.array([np.interp(temp, TEMPS, tables[:, code]) for code in range(64)])


def tuning_parameters(tune):
    """Tables, bank and fine step at each temperature."""
    temps = sorted(tune, key=float)
    if tuple(float(t) for t in temps) != TEMPS:
        raise FitError(f"tuning tables at {temps} C, not at -40, 25 and 125 C")
    grid = np.asarray(tune[temps[0]]["grid"], dtype=float)
    table, fixed, bits, steps, starts = [], [], [], [], []
    for coarse in range(4):
        for temp in temps:
            if not np.allclose(tune[temp]["grid"], grid):
                raise FitError(f"tuning grid at {temp} C differs from the one at {temps[0]} C")
            values = tune[temp]["coarse"][str(coarse)]["f"]
            if len(values) != len(grid):
                raise FitError(f"coarse {coarse} at {temp} C has {len(values)} "
                               f"of {len(grid)} points")
            table += list(values)
    for temp in temps:
        bank = bank_fit(*zip(*tune[temp]["band"]))
        fixed.append(bank["fixed"])
        bits += bank["bits"]
        steps.append(fine_fit(*zip(*tune[temp]["fine"]))["step"])
        starts.append(tune[temp]["start"])
    return {
        "P_TEMPS": list(TEMPS),
        "P_VT_START": float(grid[0]),
        "P_VT_STEP": float(grid[1] - grid[0]),
        "P_VT_POINTS": len(grid),
        "P_BAND_REF": int(tune[temps[0]]["band_ref"]),
        "P_F_TAB": table,
        "P_C_FIXED": fixed,
        "P_C_BIT": bits,
        "P_FINE_STEP": steps,
        "P_T_VCO_START": float(np.median(starts)),
    }


def local_parameters(vdd, points):
    """Straight tuning line through the loop bench's open-loop points."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise FitError("local tuning needs two or more (vtune, f) points")
    if np.ptp(points[:, 0]) <= 0:
        raise FitError("local tuning points share one vtune")
    slope, offset = np.polyfit(points[:, 0], points[:, 1], 1)
    grid = tuning_grid(vdd)
    line = (offset + slope * grid).tolist()
    return {
        "P_TEMPS": list(TEMPS),
        "P_VT_START": float(grid[0]),
        "P_VT_STEP": float(grid[1] - grid[0]),
        "P_VT_POINTS": len(grid),
        "P_BAND_REF": 0,
        "P_F_TAB": line * 4 * len(TEMPS),
        "P_C_FIXED": [1.0] * len(TEMPS),
        "P_C_BIT": [0.0] * 5 * len(TEMPS),
        "P_FINE_STEP": [0.0] * len(TEMPS),
        "P_T_VCO_START": 0.0,
    }


# -----------------------------------------------------------------------------
# Parameter include
# -----------------------------------------------------------------------------

def format_value(value):
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    return f"{float(value):.10g}"


def write_params(params, path, command, corner=None):
    """The include read by model/mitrel_analog.sv."""
    scalars = [(name, value) for name, value in params.items() if not isinstance(value, list)]
    arrays = [(name, value) for name, value in params.items() if isinstance(value, list)]
    width = max(len(name) for name, _ in scalars)
    lines = [f"// Generated by {command}: do not edit",
             "// " + "=" * 77,
             f"// {pathlib.Path(path).name}  Loop model parameters"
             + (f" at {corner}" if corner else ""),
             "// " + "=" * 77, ""]
    for name, value in scalars:
        kind = "int " if isinstance(value, (int, np.integer)) else "real"
        lines.append(f"localparam {kind} {name:<{width}} = {format_value(value)};")
    lines.append("")
    for name, values in arrays:
        body = ", ".join(format_value(value) for value in values)
        lines.append(f"real {name} [0:{len(values) - 1}] = '{{{body}}};")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
