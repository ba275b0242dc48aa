# =============================================================================
# test_plot_lock.py  Lock figure drawn with its run's revision
# =============================================================================

import sys
from pathlib import Path

import matplotlib.axes
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import plot_lock  # noqa: E402
from test_loopmeas import build_waves, exponential, mash_ratios, write_waves  # noqa: E402


@pytest.fixture
def wave(tmp_path):
    return write_waves(tmp_path / "loop_wave.txt", build_waves(mash_ratios(81), exponential()))


@pytest.fixture
def titles(monkeypatch):
    seen = []
    original = matplotlib.axes.Axes.set_title

    def record(axis, label, *args, **kwargs):
        seen.append(label)
        return original(axis, label, *args, **kwargs)

    monkeypatch.setattr(matplotlib.axes.Axes, "set_title", record)
    return seen


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_title_names_corner_and_revision(wave, tmp_path, titles, corner):
    png = tmp_path / "lock.png"
    assert plot_lock.main([str(wave), str(png), "--corner", corner, "--revision", "abc1234"]) == 0
    assert png.stat().st_size > 0
    assert titles == [f"Loop bench at {corner}, schematic, revision abc1234"]


@pytest.mark.parametrize("extra", [[], ["--revision", " "], ["--corner", " ", "--revision", "abc1234"],
                                   ["--revision", "abc1234"]])
def test_corner_and_revision_required(wave, tmp_path, extra):
    with pytest.raises(SystemExit):
        plot_lock.main([str(wave), str(tmp_path / "lock.png"), *extra])


def test_garbled_wave_fails(tmp_path):
    garbled = tmp_path / "loop_wave.txt"
    garbled.write_text("time v(ref)\n1e-9 oops\n")
    with pytest.raises(plot_lock.loopmeas.WaveformError):
        plot_lock.main([str(garbled), str(tmp_path / "lock.png"), "--corner", "tt",
                        "--revision", "abc1234"])
