#!/usr/bin/env python3
# =============================================================================
# plot_tuning.py  Tuning curves of the vco bench as a PNG
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

COARSE_STEPS = 4
BANDS        = 32
HEADER       = ["coarse", "band", "f_bottom_ghz", "f_top_ghz"]
WINDOW_EDGE  = 0.20
OUT_LOW_GHZ  = 3.4
OUT_HIGH_GHZ = 5.0


class TuningError(Exception):
    pass


def read_bank(path):
    """Frequencies at both ends of the control window, by coarse and band."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TuningError(f"{path}: no bank file") from None
    if not lines or lines[0].lstrip("# ").split() != HEADER:
        raise TuningError(f"{path}: the first line is not '# {' '.join(HEADER)}'")

    bank = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(HEADER):
            raise TuningError(f"{path}:{number}: unparsed line {line!r}")
        try:
            coarse, band = int(words[0]), int(words[1])
            bottom, top = float(words[2]), float(words[3])
        except ValueError:
            raise TuningError(f"{path}:{number}: unparsed line {line!r}") from None
        if not (0 <= coarse < COARSE_STEPS and 0 <= band < BANDS):
            raise TuningError(f"{path}:{number}: no setting coarse {coarse} band {band}")
        if not all(math.isfinite(value) and value > 0 for value in (bottom, top)):
            raise TuningError(f"{path}:{number}: coarse {coarse} band {band} has no frequency")
        if (coarse, band) in bank:
            raise TuningError(f"{path}:{number}: coarse {coarse} band {band} given twice")
        bank[(coarse, band)] = (bottom, top)

    missing = [(coarse, band) for coarse in range(COARSE_STEPS) for band in range(BANDS)
               if (coarse, band) not in bank]
    if missing:
        raise TuningError(f"{path}: {len(missing)} settings missing, first coarse "
                          f"{missing[0][0]} band {missing[0][1]}")
    return bank


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the vco bench's tuning curves.")
    parser.add_argument("bank", help="vco_bank.txt of one vco bench run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=0.70)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--revision", required=True,
                        help="revision of the run that wrote the bank (git rev-parse --short)")
    parser.add_argument("--command", required=True,
                        help="the signoff command of that run, for the title")
    args = parser.parse_args(argv)
    if not args.revision.strip() or not args.command.strip():
        parser.error("the revision and the command must not be empty")

    try:
        bank = read_bank(args.bank)
    except TuningError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1

    # both window ends of every setting
    ends = [WINDOW_EDGE, args.vdd - WINDOW_EDGE]
    colours = plt.get_cmap("viridis")(
        [index / (COARSE_STEPS - 1) * 0.85 for index in range(COARSE_STEPS)])
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for coarse in range(COARSE_STEPS):
        for band in range(BANDS):
            axis.plot(ends, bank[(coarse, band)], color=colours[coarse], linewidth=0.6,
                      label=f"coarse {coarse}" if band == 0 else None)

    # output range
    for limit in (OUT_LOW_GHZ, OUT_HIGH_GHZ):
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axis.text(ends[1] + 0.015, limit, f"{limit:g} GHz", fontsize=7, va="bottom", ha="right")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("Output frequency (GHz)")
    axis.set_xlim(ends[0] - 0.02, ends[1] + 0.02)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8, title="bands 0 to 31", title_fontsize=8)
    axis.set_title(f"Tuning curves, {args.corner}, {args.temp:g} °C, vco bench on the "
                   f"schematic, revision {args.revision}\n{args.command}", fontsize=8)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
