# =============================================================================
# jittermeas.py  Ring sensitivity, noise spectra and loop shaping
# =============================================================================

import math
import re

import numpy as np

TWO_PI = 2 * math.pi


class JitterError(Exception):
    pass


# -----------------------------------------------------------------------------
# Probe copy of the ring cell
# -----------------------------------------------------------------------------

def probe_subcircuit(netlist, cell, name, ports):
    """The cell's subcircuit under a new name, with internal nodes added as ports.

    Nothing inside the cell changes, so the copy loads its nodes exactly as
    the cell does. Continuation lines of the header are joined first.
    """
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*",
                      text)
    if not match:
        raise JitterError(f"no subcircuit {cell} in the netlist")
    header, body = match[1].split(), match[2]
    nodes = set(re.findall(r"[\w.#]+", body.lower()))
    for port in ports:
        if port.lower() in (word.lower() for word in header):
            raise JitterError(f"{port} is already a port of {cell}")
        if port.lower() not in nodes:
            raise JitterError(f"{cell} has no node {port}")
    return (f".subckt {name} {' '.join(header + list(ports))}\n{body}"
            f".ends {name}\n")


# -----------------------------------------------------------------------------
# ngspice ascii raw files
# -----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of every plot in an ascii raw file, as a list of (plot name, dict).

    A name that occurs twice in one plot (ngspice gives some device noise
    parts one name) keeps both columns, the second under name#2.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error.strerror}")
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        fields = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            fields[key.strip()] = value.strip()
            index += 1
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise JitterError(f"{path}: garbled plot header near line {index}")
        if "complex" in fields.get("Flags", ""):
            raise JitterError(f"{path}: complex plots are not read here")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            words = line.split()
            if len(words) < 2:
                raise JitterError(f"{path}: garbled variable line '{line}'")
            name, copy = words[1], 2
            while name in names:
                name, copy = f"{words[1]}#{copy}", copy + 1
            names.append(name)
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise JitterError(f"{path}: no values after the variables")
        index += 1
        numbers = []
        while len(numbers) < count * points and index < len(lines):
            words = lines[index].split()
            index += 1
            if not words:
                continue
            if len(numbers) % count == 0:
                words = words[1:]
            try:
                numbers += [float(word) for word in words]
            except ValueError:
                raise JitterError(f"{path} line {index}: cannot parse '{lines[index - 1]}'")
        if len(numbers) != count * points:
            raise JitterError(f"{path}: {len(numbers)} values for {count} x {points}")
        table = np.array(numbers).reshape(points, count)
        if not np.all(np.isfinite(table)):
            raise JitterError(f"{path}: a value is not finite")
        plots.append((fields.get("Plotname", ""), {name: table[:, i]
                                                   for i, name in enumerate(names)}))
    if not plots:
        raise JitterError(f"{path} holds no plot")
    return plots


def device_noise(vectors, groups=None):
    """Noise power densities by group from one spectral plot, white and flicker apart.

    vectors hold ngspice's per-device output densities (pts_per_summary set).
    groups maps a group name to a function of the device name; a device that
    no group takes goes to 'other'. Returns frequency and, per group, the
    total and flicker power densities (square units per Hz).
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise JitterError("the plot has no frequency or onoise_spectrum")
    devices = sorted(name[len("onoise_"):-len("_1overf")] for name in vectors
                     if name.startswith("onoise_") and name.endswith("_1overf")
                     and name[:-len("_1overf")] in vectors)
    if not devices:
        raise JitterError("the plot has no per-device noise (pts_per_summary not set)")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    result = {}
    for device in devices:
        group = "other"
        for name, test in (groups or {}).items():
            if test(device):
                group = name
                break
        total, flicker = result.setdefault(group, [0.0, 0.0])
        result[group] = [total + vectors[f"onoise_{device}"] ** 2,
                         flicker + vectors[f"onoise_{device}_1overf"] ** 2]

    # the devices must account for the whole output
    whole = sum(total for total, _ in result.values())
    spectrum = vectors["onoise_spectrum"] ** 2
    if np.any(np.abs(whole - spectrum) > 1e-3 * spectrum + 1e-60):
        raise JitterError("the device densities do not add up to onoise_spectrum")
    return frequency, {name: (np.asarray(total), np.asarray(flicker))
                       for name, (total, flicker) in result.items()}


# -----------------------------------------------------------------------------
# Impulse sensitivity from charge kicks
# -----------------------------------------------------------------------------

def kick_delays(edges, kicks, settle=1.5, pattern=1):
    """Phase and delay of every kick from the rising edges of the kicked node.

    edges are the node's rising crossings and kicks the kick times, each
    kick at least settle + 2 periods after the one before. All edges share
    one period and every stretch between kicks its own offset, fitted by
    least squares, and edges within settle periods after a kick are left
    out while the disturbed waveform recovers. A load that repeats every
    pattern periods (a divider on the ring's output) gets one fitted offset
    for each edge of its pattern. Returns the period, the
    phase of each kick after the last rising edge (0 to 1) and the delay it
    caused (s, later edges positive).
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or len(edges) < 4 or np.any(np.diff(edges) <= 0):
        raise JitterError("the kicked node needs at least four rising edges in order")
    if len(kicks) < 1 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must rise")
    period = float(np.median(np.diff(edges)))
    if np.any(np.diff(edges) > 1.5 * period) or np.any(np.diff(edges) < 0.5 * period):
        raise JitterError("an edge is missing or doubled between kicks")
    if kicks[0] < edges[0] + 2 * period or kicks[-1] > edges[-1] - (settle + 2) * period:
        raise JitterError("every kick needs two periods of edges before and after it")

    stretch = np.searchsorted(kicks, edges)
    since = edges - np.concatenate(([-np.inf], kicks))[stretch]
    kept = since > settle * period
    counts = np.bincount(stretch[kept], minlength=len(kicks) + 1)
    if np.any(counts < 2):
        raise JitterError("a stretch between kicks holds fewer than two settled edges")

    # edge k = offset of its stretch + k periods
    number = np.arange(len(edges))[kept]
    design = np.zeros((len(number), len(kicks) + 1 + pattern))
    design[:, 0] = number
    design[np.arange(len(number)), 1 + stretch[kept]] = 1
    for k in range(1, pattern):
        design[:, len(kicks) + 1 + k] = number % pattern == k
    solution, residual, rank, _ = np.linalg.lstsq(design, edges[kept], rcond=None)
    if rank < design.shape[1]:
        raise JitterError("too few settled edges to fit every stretch and the pattern")
    period = float(solution[0])
    delays = np.diff(solution[1:len(kicks) + 2])

    before = np.searchsorted(edges, kicks) - 1
    phases = (kicks - edges[before]) / period
    return period, phases % 1.0, delays


def periodic_interpolate(phases, values, at):
    """Linear interpolation on one period, wrapping at both ends."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    x, y = phases[order], np.asarray(values, dtype=float)[order]
    x = np.concatenate((x[-1:] - 1, x, x[:1] + 1))
    y = np.concatenate((y[-1:], y, y[:1]))
    return np.interp(np.asarray(at, dtype=float) % 1.0, x, y)


def ring_phase_noise(frequency, f0, sensitivity, white, flicker, stages=3):
    """Phase noise (rad^2/Hz, one-sided) of a ring from its sensitivity and stage noise.

    sensitivity holds the delay per injected charge (s/C) at points spread
    evenly over one period, white and flicker the stage's noise current
    densities (A^2/Hz) at those points, one row a point. White noise is
    weighted by the mean square of the sensitivity over the cycle, flicker
    by the square of its mean, each point's own density taken as the
    noise modulation. Every stage is taken as equal and independent.
    """
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(sensitivity, dtype=float)[:, None]
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != (len(h), len(frequency)) or flicker.shape != white.shape:
        raise JitterError("one row of noise a sensitivity point, one column a frequency")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("a noise density is negative")
    rate = np.mean(h ** 2 * white, axis=0) + np.mean(h * np.sqrt(flicker), axis=0) ** 2
    return stages * rate * (f0 / frequency) ** 2


def fm_phase_noise(frequency, gain, density):
    """Phase noise (rad^2/Hz) of a frequency gain (Hz/V or Hz/A) on a noise density."""
    frequency = np.asarray(frequency, dtype=float)
    return gain ** 2 * np.asarray(density, dtype=float) / frequency ** 2


# -----------------------------------------------------------------------------
# Loop shaping
# -----------------------------------------------------------------------------

def loop_transfers(frequency, impedance, icp, kvco, ratio):
    """Transfers from each noise input to the output phase of a charge-pump loop.

    impedance is the filter's transimpedance from the pump output to vtune
    (ohm, complex). Keys: 'vco' (rad/rad), 'pump' (rad/A), 'tune' (rad/V at
    vtune) and 'divider' (rad of output per rad of reference phase), each
    complex, and 'gain', the open-loop gain.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if icp <= 0 or kvco <= 0 or ratio <= 0:
        raise JitterError("pump current, oscillator gain and ratio must be positive")
    vco = TWO_PI * kvco / s
    gain = icp * impedance * kvco / (s * ratio)
    sensitivity = 1 / (1 + gain)
    return {"gain": gain, "vco": sensitivity, "tune": vco * sensitivity,
            "pump": impedance * vco * sensitivity, "divider": ratio * gain * sensitivity}


def bandwidth(frequency, transfer):
    """First frequency where |transfer| falls 3 dB under its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(transfer) / abs(transfer[0]))
    below = np.flatnonzero(level < -3.0103)
    if not len(below) or below[0] == 0:
        raise JitterError("the transfer does not fall by 3 dB inside the grid")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    return float(np.exp(x0 + (-3.0103 - level[k - 1]) * (x1 - x0) / (level[k] - level[k - 1])))


def interpolate_complex(frequency, values, at):
    """Complex response at other frequencies, magnitude in log and phase unwrapped."""
    x = np.log(np.asarray(frequency, dtype=float))
    values = np.asarray(values, dtype=complex)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise JitterError("interpolation outside the measured grid")
    magnitude = np.exp(np.interp(np.log(at), x, np.log(np.abs(values))))
    phase = np.interp(np.log(at), x, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


# -----------------------------------------------------------------------------
# Modulator quantization
# -----------------------------------------------------------------------------

def divider_phase_noise(ratios, ratio, fref, skip=256):
    """Phase noise (rad^2/Hz at the reference) of the divided edges from a ratio sequence.

    The divided edge moves by the running sum of ratio error in output
    periods, which is 2 pi / N of reference phase a period. A Hann-windowed
    periodogram gives the one-sided density on the DFT grid from the first
    bin up to fref/2. The first skip ratios, which hold the reset value,
    are left out.
    """
    ratios = np.asarray(ratios, dtype=float)[skip:]
    if len(ratios) < 1024:
        raise JitterError("at least 1024 ratios after the skipped ones are needed")
    error = ratios - ratio
    if abs(np.mean(error)) > 1e-3:
        raise JitterError(f"the sequence's mean {np.mean(ratios):.6f} is not the ratio {ratio}")
    phase = TWO_PI / ratio * np.cumsum(error)
    phase -= np.mean(phase)
    window = np.hanning(len(phase))
    spectrum = np.fft.rfft(phase * window)
    density = 2 * np.abs(spectrum) ** 2 / (fref * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(len(phase), 1 / fref)
    return frequency[1:], density[1:]


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------

def rms_jitter(frequency, density, f0, low, high, grid="log"):
    """Rms jitter (s) of a one-sided phase noise density over low to high.

    On a log grid the density is integrated piecewise as a power law
    between points, which is exact for the slopes of phase noise. On the
    linear DFT grid of a periodogram each bin counts its own width.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise JitterError("a phase noise density is negative or not finite")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise JitterError(f"the grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not "
                          f"cover {low:.4g} to {high:.4g} Hz")
    if grid == "bins":
        width = frequency[1] - frequency[0]
        inside = (frequency >= low) & (frequency <= high)
        power = float(np.sum(density[inside]) * width)
    else:
        power = 0.0
        for k in range(len(frequency) - 1):
            a, b = max(frequency[k], low), min(frequency[k + 1], high)
            if b <= a:
                continue
            s0, s1 = density[k], density[k + 1]
            if s0 <= 0 or s1 <= 0:
                power += 0.5 * (s0 + s1) * (b - a)
                continue
            slope = math.log(s1 / s0) / math.log(frequency[k + 1] / frequency[k])
            scale = s0 / frequency[k] ** slope
            if abs(slope + 1) < 1e-9:
                power += scale * math.log(b / a)
            else:
                power += scale * (b ** (slope + 1) - a ** (slope + 1)) / (slope + 1)
    return math.sqrt(power) / (TWO_PI * f0)
