# =============================================================================
# test_jitter_plot.py  Phase noise figure drawn with its run's revision
# =============================================================================

import json
import sys
from pathlib import Path

import matplotlib.axes
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_phase_noise  # noqa: E402

NAMES = ("ring", "bias", "ring_bias", "pump", "filter", "quantization")


@pytest.fixture
def budget(tmp_path):
    frequency = np.logspace(4, 8, 41)
    q_frequency = np.arange(1, 400) * 250e6 / 1000
    data = {"frequency": frequency.tolist(),
            "spectra": {name: (1e-6 / frequency ** 2).tolist() for name in NAMES[:-1]},
            "quantization_frequency": q_frequency.tolist(),
            "quantization": (1e-20 * q_frequency).tolist(),
            "jitter_ps": {name: 1.0 + index for index, name in enumerate(NAMES)},
            "labels": {name: name.replace("_", " ") for name in NAMES},
            "corner": "tt", "rms_ps": 9.54}
    path = tmp_path / "phase_noise.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def titles(monkeypatch):
    seen = []
    original = matplotlib.axes.Axes.set_title

    def record(axis, label, *args, **kwargs):
        seen.append(label)
        return original(axis, label, *args, **kwargs)

    monkeypatch.setattr(matplotlib.axes.Axes, "set_title", record)
    return seen


def test_title_names_corner_revision_and_estimate(budget, tmp_path, titles):
    png = tmp_path / "phase_noise.png"
    assert plot_phase_noise.main([str(budget), str(png), "--revision", "abc1234"]) == 0
    assert png.stat().st_size > 0
    assert "at tt" in titles[0] and "abc1234" in titles[0] and "9.54 ps" in titles[0]
    assert "estimate" in titles[0] and "schematic" in titles[0]


def test_single_sideband_halves_the_density():
    assert plot_phase_noise.single_sideband([2e-10]) == pytest.approx([-100.0])


def test_smoothing_keeps_band_power():
    frequency = np.arange(1, 10001) * 1e4
    density = np.where(frequency == 5e7, 1e-8, 1e-14)
    centres, means = plot_phase_noise.smoothed(frequency, density)
    assert np.all(np.diff(centres) > 0)
    band = np.argmin(np.abs(centres - 5e7))
    assert means[band] > 1e-12


def test_missing_source_fails(budget, tmp_path):
    data = json.loads(budget.read_text())
    del data["spectra"]["pump"]
    budget.write_text(json.dumps(data))
    assert plot_phase_noise.main([str(budget), str(tmp_path / "x.png"), "--revision", "a"]) == 1
    with pytest.raises(SystemExit):
        plot_phase_noise.main([str(budget), str(tmp_path / "x.png"), "--revision", " "])
