#!/usr/bin/env python3
# =============================================================================
# plot_lock.py  Lock transient of the loop bench as a PNG
# =============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the loop bench's lock transient.")
    parser.add_argument("wave")
    parser.add_argument("png")
    parser.add_argument("--vdd",   type=float, default=0.7)
    parser.add_argument("--ratio", type=float, default=19.37)
    parser.add_argument("--fref",  type=float, default=250e6)
    parser.add_argument("--band",  type=float, default=20e-12)
    parser.add_argument("--title", default="Loop bench, typical corner, transistors")
    args = parser.parse_args(argv)

    waves = loopmeas.read_wrdata(args.wave)
    time = next(iter(waves.values()))
    threshold = args.vdd / 2
    pick = lambda name: loopmeas.pick_column(waves, name)

    ref_edges = loopmeas.rising_edges(time, pick("v(ref)"), threshold)
    div_edges = loopmeas.rising_edges(time, pick("v(div_clk)"), threshold)
    m_bits = [pick(f"v(m{bit})") for bit in (2, 1, 0)]
    s_bits = [pick(f"v(s{bit})") for bit in (1, 0)]
    ratios = loopmeas.divided_ratios(time, div_edges, m_bits, s_bits, threshold)

    errors, ref_times = loopmeas.phase_errors(div_edges, ref_edges, 1 / args.fref)
    corrected = errors - loopmeas.quantization_offset(ratios, args.ratio, args.fref)
    settle, final = loopmeas.settle_time(ref_times, corrected, args.band)
    running = np.convolve(corrected, np.ones(4) / 4, mode="valid")

    # phase error against time
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(ref_times * 1e9, errors * 1e12, ".", color="0.7", markersize=3,
              label="div - ref")
    axis.plot(ref_times * 1e9, corrected * 1e12, ".-", linewidth=0.8,
              markersize=3, label="less quantization offset")
    axis.plot(ref_times[3:] * 1e9, running * 1e12, linewidth=1.6,
              label="4-cycle mean")
    axis.axhspan((final - args.band) * 1e12, (final + args.band) * 1e12,
                 color="tab:green", alpha=0.15, label="final ± 20 ps")
    if settle is not None:
        axis.axvline(settle * 1e9, color="tab:red", linestyle="--",
                     label=f"settled at {settle * 1e9:.0f} ns")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
