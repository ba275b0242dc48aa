# =============================================================================
# wrdata.py  Reader of ngspice wrdata waveform files
# =============================================================================

import warnings

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path):
    """Columns of a file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise WaveformError(f"{path} is not a text file")

    names = header.split()
    if not names:
        raise WaveformError(f"{path} is empty")
    if _is_number(names[0]):
        raise WaveformError(f"{path} has no header line (set wr_vecnames)")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise WaveformError(_bad_row(path, len(names)))
    if table.size == 0:
        raise WaveformError(f"{path} holds no data rows")
    if table.shape[1] != len(names):
        raise WaveformError(f"{path} has {table.shape[1]} columns but {len(names)} names")

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise WaveformError(f"{path} line {row + 2}: {names[column]} is not a finite number")

    # After a time-step cut ngspice can write several samples at one time
    # point. The last of them is kept, and only time running backwards fails.
    time = table[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 1
        raise WaveformError(f"{path} line {row + 2}: time runs backwards "
                            f"({time[row - 1]:.12g} then {time[row]:.12g})")
    last = np.append(step > 0, True)
    table = table[last]

    return {name: table[:, i] for i, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _bad_row(path, width):
    # np.loadtxt does not say which line failed, so find it again here
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if number == 1 or not line.strip():
                continue
            fields = line.split()
            if len(fields) != width:
                return f"{path} line {number}: {len(fields)} fields, expected {width}"
            if not all(_is_number(field) for field in fields):
                return f"{path} line {number}: cannot parse '{line.strip()}'"
    return f"{path}: cannot parse data rows"
