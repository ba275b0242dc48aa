# =============================================================================
# test_jittermeas.py  Ring sensitivity, noise spectra and loop shaping
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import jittermeas  # noqa: E402
from jittermeas import JitterError  # noqa: E402

# -----------------------------------------------------------------------------
# Probe copy and raw files
# -----------------------------------------------------------------------------

CELL = """* cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends inv
.subckt ring vdd vss en
+ out
x1 n3 n1 vdd vss inv
x2 n1 n2 vdd vss inv
x3 n2 n3 vdd vss inv
Nout out n3 vss vss nmos_lvt l=20n nfin=2
.ends ring
"""


def test_probe_brings_out_nodes():
    text = jittermeas.probe_subcircuit(CELL, "ring", "ring_probe", ("n1", "n2"))
    lines = text.splitlines()
    assert lines[0] == ".subckt ring_probe vdd vss en out n1 n2"
    assert lines[-1] == ".ends ring_probe"
    assert "x2 n1 n2 vdd vss inv" in lines
    assert "Np y a" not in text


def test_probe_refuses_missing_cell_or_node():
    with pytest.raises(JitterError, match="no subcircuit"):
        jittermeas.probe_subcircuit(CELL, "vco", "vco_probe", ("n1",))
    with pytest.raises(JitterError, match="no node n9"):
        jittermeas.probe_subcircuit(CELL, "ring", "ring_probe", ("n9",))
    with pytest.raises(JitterError, match="already a port"):
        jittermeas.probe_subcircuit(CELL, "ring", "ring_probe", ("out",))


# A two-point noise plot in ngspice's ASCII raw format, written here so that
# no simulator output is committed
NOISE_RAW = """Title: jitter test plot
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 8
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xa.m1\tvoltage-density
\t3\tonoise_n.xa.m1_1overf\tvoltage-density
\t4\tonoise_n.xa.m1_id\tvoltage-density
\t5\tonoise_r.xb.r1\tvoltage-density
\t6\tonoise_r.xb.r1_1overf\tvoltage-density
\t7\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+04
\t1.000000e+00
\t5.000000e-12
\t4.000000e-12
\t3.000000e-12
\t1.000000e-12
\t0.000000e+00
\t5.099020e-12
 1\t1.000000e+06
\t1.000000e+00
\t3.000000e-12
\t0.000000e+00
\t3.000000e-12
\t1.000000e-12
\t0.000000e+00
\t3.162278e-12
"""


def write_raw(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def noise_raw(folder):
    return write_raw(folder, "jitter_noise.raw", NOISE_RAW)


def test_raw_reads_vectors(tmp_path):
    (name, vectors), = jittermeas.read_raw(noise_raw(tmp_path))
    assert name == "Noise Spectral Density Curves"
    assert vectors["frequency"].tolist() == [1e4, 1e6]
    assert vectors["onoise_n.xa.m1_1overf"].tolist() == [4e-12, 0.0]


def test_raw_refuses_garbled_or_short_files(tmp_path):
    with pytest.raises(JitterError, match="cannot parse"):
        jittermeas.read_raw(write_raw(tmp_path, "garbled.raw",
                                      NOISE_RAW.replace("4.000000e-12", "4.0000x0e-12")))
    with pytest.raises(JitterError):
        jittermeas.read_raw(write_raw(tmp_path, "short.raw",
                                      NOISE_RAW[:NOISE_RAW.index("3.000000e-12") + 10]))
    with pytest.raises(JitterError, match="cannot read"):
        jittermeas.read_raw(tmp_path / "missing.raw")


def test_device_noise_groups_and_splits_flicker(tmp_path):
    (_, vectors), = jittermeas.read_raw(noise_raw(tmp_path))
    frequency, groups = jittermeas.device_noise(vectors, {"a": lambda d: d.startswith("n.xa.")})
    assert frequency.tolist() == [1e4, 1e6]
    total, flicker = groups["a"]
    assert total == pytest.approx([25e-24, 9e-24])
    assert flicker == pytest.approx([16e-24, 0.0])
    assert groups["other"][0] == pytest.approx([1e-24, 1e-24])


def test_device_noise_refuses_incomplete_plots(tmp_path):
    (_, vectors), = jittermeas.read_raw(noise_raw(tmp_path))
    short = dict(vectors)
    del short["onoise_r.xb.r1"], short["onoise_r.xb.r1_1overf"]
    with pytest.raises(JitterError, match="do not add up"):
        jittermeas.device_noise(short)
    bare = {key: value for key, value in vectors.items() if "_1overf" not in key}
    with pytest.raises(JitterError, match="per-device"):
        jittermeas.device_noise(bare)


# -----------------------------------------------------------------------------
# Kicks and ring noise
# -----------------------------------------------------------------------------

def kicked_edges(delay_of_phase, period=200e-12, kicks=24, spacing=4, pattern=(0.0,)):
    """Rising edges of a ring that each kick delays by delay_of_phase(phase).

    pattern adds a load pattern that repeats every len(pattern) edges.
    """
    times = 3.013e-9 + (spacing + 1 / kicks) * period * np.arange(kicks)
    edges, shift, time = [], 0.0, 2e-9
    k = 0
    while time < times[-1] + 8 * period:
        if k < kicks and time + shift > times[k]:
            phase = (times[k] - edges[-1]) / period
            shift += delay_of_phase(phase)
            k += 1
        edges.append(time + shift + pattern[len(edges) % len(pattern)])
        time += period
    return np.array(edges), times


@pytest.mark.parametrize("sign", (1, -1))
def test_kicks_give_delay_against_phase(sign):
    def delay(phase):
        return sign * (0.3e-12 * math.sin(2 * math.pi * phase) + 0.1e-12)

    edges, kicks = kicked_edges(delay)
    period, phases, delays = jittermeas.kick_delays(edges, kicks)
    assert period == pytest.approx(200e-12, rel=1e-9)
    assert np.all((phases >= 0) & (phases < 1))
    assert delays == pytest.approx([delay(phase) for phase in phases], abs=1e-18)
    assert np.mean(delays) * sign > 0


def test_kicks_with_a_load_pattern():
    def delay(phase):
        return -0.4e-12 * math.cos(2 * math.pi * phase) - 0.2e-12

    pattern = (0.0, 0.3e-12, -0.2e-12, 0.6e-12)
    edges, kicks = kicked_edges(delay, kicks=20, spacing=4.5, pattern=pattern)
    _, phases, delays = jittermeas.kick_delays(edges, kicks, pattern=4)
    assert delays == pytest.approx([delay(phase) for phase in phases], abs=1e-17)
    # without the pattern fitted the mean delay is off
    _, _, plain = jittermeas.kick_delays(edges, kicks)
    assert abs(np.mean(plain) - np.mean(delays)) > 1e-15 or np.max(np.abs(plain - delays)) > 1e-14


def test_kicks_refuse_missing_edge_and_early_kick():
    edges, kicks = kicked_edges(lambda phase: 0.0)
    with pytest.raises(JitterError, match="missing"):
        jittermeas.kick_delays(np.delete(edges, 30), kicks)
    with pytest.raises(JitterError, match="two periods"):
        jittermeas.kick_delays(edges, np.concatenate(([edges[1]], kicks)))


def test_periodic_interpolation_wraps():
    values = jittermeas.periodic_interpolate([0.1, 0.6], [1.0, 3.0], [0.0, 0.35, 0.6, 1.85])
    assert values == pytest.approx([1.4, 2.0, 3.0, 2.0])


def test_ring_noise_white_and_flicker():
    frequency = np.array([1e6, 1e7])
    h = np.array([2e3, -2e3, 2e3, -2e3])
    white = np.full((4, 2), 1e-23)
    flicker = np.full((4, 2), 4e-23)
    density = jittermeas.ring_phase_noise(frequency, 5e9, h, white, flicker)
    # an alternating sensitivity cancels flicker and keeps white
    assert density == pytest.approx(3 * 4e6 * 1e-23 * (5e9 / frequency) ** 2)
    one = jittermeas.ring_phase_noise(frequency, 5e9, np.abs(h), white * 0, flicker, stages=1)
    assert one == pytest.approx(4e6 * 4e-23 * (5e9 / frequency) ** 2)
    with pytest.raises(JitterError, match="one row"):
        jittermeas.ring_phase_noise(frequency, 5e9, h[:3], white, flicker)
    with pytest.raises(JitterError, match="negative"):
        jittermeas.ring_phase_noise(frequency, 5e9, h, -white, flicker)


# -----------------------------------------------------------------------------
# Loop and quantization
# -----------------------------------------------------------------------------

def series_rc(frequency, resistance=5.6e3, capacitance=68e-12):
    return resistance + 1 / (2j * math.pi * frequency * capacitance)


def test_loop_transfers_ends():
    frequency = np.logspace(3, 9, 121)
    shaping = jittermeas.loop_transfers(frequency, series_rc(frequency), 27e-6, 2.4e9, 19.37)
    assert abs(shaping["divider"][0]) == pytest.approx(19.37, rel=1e-3)
    assert abs(shaping["vco"][0]) < 1e-3
    assert abs(shaping["vco"][-1]) == pytest.approx(1, rel=1e-2)
    # the pump line at low frequency is 2 pi N / Icp
    assert abs(shaping["pump"][0]) == pytest.approx(2 * math.pi * 19.37 / 27e-6, rel=1e-3)


def test_bandwidth_of_series_rc_loop():
    # with the zero far below, the -3 dB point sits a little above Icp R Kvco / (2 pi N)
    frequency = np.logspace(4, 9, 501)
    shaping = jittermeas.loop_transfers(frequency, series_rc(frequency), 40e-6, 2e9, 20)
    corner = jittermeas.bandwidth(frequency, shaping["divider"])
    natural = 40e-6 * 5.6e3 * 2e9 / (2 * math.pi * 20)
    assert 1.0 * natural < corner < 1.6 * natural
    with pytest.raises(JitterError, match="3 dB"):
        jittermeas.bandwidth(frequency[:10], shaping["divider"][:10])


def test_complex_interpolation_on_grid():
    frequency = np.logspace(3, 6, 31)
    values = series_rc(frequency)
    at = np.array([2e3, 5e4, 7e5])
    assert jittermeas.interpolate_complex(frequency, values, at) == pytest.approx(
        series_rc(at), rel=1e-2)
    with pytest.raises(JitterError, match="outside"):
        jittermeas.interpolate_complex(frequency, values, [1e7])


def test_divider_phase_of_alternating_ratio():
    # 20, 21, 21, 20 moves the edge by a sine of half an output period at fref/4
    ratios = np.tile([20, 21, 21, 20], 2048)
    frequency, density = jittermeas.divider_phase_noise(ratios, 20.5, 250e6)
    assert frequency[-1] == pytest.approx(125e6)
    power = np.sum(density) * (frequency[1] - frequency[0])
    amplitude = 2 * math.pi / 20.5 * 0.5
    assert power == pytest.approx(amplitude ** 2 / 2, rel=0.02)
    tone = np.abs(frequency - 62.5e6) < 1e6
    assert np.sum(density[~tone]) < 1e-6 * np.sum(density)


def test_divider_phase_refuses_wrong_mean_or_short_sequence():
    with pytest.raises(JitterError, match="mean"):
        jittermeas.divider_phase_noise(np.full(4096, 20), 19.37, 250e6)
    with pytest.raises(JitterError, match="1024"):
        jittermeas.divider_phase_noise(np.full(1000, 20), 20, 250e6)


def test_rms_jitter_of_power_law():
    # S = a / f^2 from 1e4 to 1e8 gives a (1e-4 - 1e-8)
    frequency = np.logspace(3, 9, 13)
    density = 1e-3 / frequency ** 2
    expected = math.sqrt(1e-3 * (1e-4 - 1e-8)) / (2 * math.pi * 5e9)
    assert jittermeas.rms_jitter(frequency, density, 5e9, 1e4, 1e8) == pytest.approx(expected)
    assert jittermeas.rms_jitter(frequency, 4 * density, 5e9, 1e4, 1e8) == pytest.approx(
        2 * expected)
    flat = np.full(13, 1e-12)
    assert jittermeas.rms_jitter(frequency, flat, 1e9, 1e4, 1e8) == pytest.approx(
        math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * math.pi * 1e9))


def test_rms_jitter_on_bins_and_refusals():
    frequency = np.arange(1, 1001) * 1e5
    density = np.full(1000, 2e-12)
    value = jittermeas.rms_jitter(frequency, density, 1e9, 1e5, 1e8, grid="bins")
    assert value == pytest.approx(math.sqrt(2e-12 * 1000 * 1e5) / (2 * math.pi * 1e9))
    with pytest.raises(JitterError, match="cover"):
        jittermeas.rms_jitter(frequency, density, 1e9, 1e4, 1e8)
    with pytest.raises(JitterError, match="negative"):
        jittermeas.rms_jitter(frequency, -density, 1e9, 1e5, 1e8, grid="bins")
