# =============================================================================
# test_plot_tuning.py  Bank reader of the tuning plot
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_tuning  # noqa: E402

HEADER = "# coarse band f_bottom_ghz f_top_ghz"


def bank_text(skip=None):
    lines = [HEADER]
    for coarse in range(4):
        for band in range(32):
            if (coarse, band) == skip:
                continue
            bottom = 1.5 * 1.5 ** coarse * (1 + 0.017 * band)
            lines.append(f"{coarse} {band} {bottom:.6f} {bottom * 1.12:.6f}")
    return "\n".join(lines) + "\n"


def replaced(coarse, band, line):
    lines = bank_text().splitlines()
    index = 1 + coarse * 32 + band
    lines[index] = line
    return "\n".join(lines) + "\n"


def test_known_bank(tmp_path):
    path = tmp_path / "vco_bank.txt"
    path.write_text(bank_text())
    bank = plot_tuning.read_bank(path)
    assert len(bank) == 128
    assert bank[(0, 0)] == (1.5, 1.68)
    assert bank[(3, 31)][0] == pytest.approx(1.5 * 3.375 * 1.527, abs=1e-6)
    assert bank[(2, 5)][1] > bank[(2, 5)][0]


def test_plot_is_written(tmp_path):
    path = tmp_path / "vco_bank.txt"
    path.write_text(bank_text())
    png = tmp_path / "tuning.png"
    assert plot_tuning.main([str(path), str(png), "--revision", "abc1234",
                             "--command", "signoff run signoff/mitrel.toml"]) == 0
    assert png.stat().st_size > 0


@pytest.mark.parametrize("text, message", [
    (bank_text(skip=(1, 7)), "1 settings missing, first coarse 1 band 7"),
    (replaced(0, 3, "0 2 1.6 1.8"), "coarse 0 band 2 given twice"),
    (replaced(2, 4, "2 4 x 4.1"), "unparsed line"),
    (replaced(2, 4, "2 4 3.9"), "unparsed line"),
    (replaced(3, 9, "3 9 nan 6.1"), "coarse 3 band 9 has no frequency"),
    (replaced(3, 9, "3 9 5.8 -6.1"), "coarse 3 band 9 has no frequency"),
    (replaced(1, 1, "1 40 2.3 2.6"), "no setting coarse 1 band 40"),
    (bank_text().replace(HEADER, "# coarse band f_top_ghz f_bottom_ghz"), "first line"),
    ("", "first line"),
])
def test_garbled_bank(tmp_path, text, message):
    path = tmp_path / "vco_bank.txt"
    path.write_text(text)
    with pytest.raises(plot_tuning.TuningError, match=message):
        plot_tuning.read_bank(path)


def test_missing_bank(tmp_path, capsys):
    assert plot_tuning.main([str(tmp_path / "none.txt"), str(tmp_path / "x.png"),
                             "--revision", "abc1234", "--command", "signoff run"]) == 1
    assert "no bank file" in capsys.readouterr().err
