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
    parser.add_argument("--model", help="the loop-only model's div.txt "
                                        "(default: model/div.txt beside the wave, if there)")
    parser.add_argument("--corner", required=True, help="corner of the run (tt, ss, ff)")
    parser.add_argument("--revision", required=True,
                        help="revision of the run that wrote the wave (git rev-parse --short)")
    parser.add_argument("--title")
    args = parser.parse_args(argv)
    if not args.revision.strip():
        parser.error("the revision must not be empty")
    if not args.corner.strip():
        parser.error("the corner must not be empty")

    waves = loopmeas.read_wrdata(args.wave)
    time = next(iter(waves.values()))
    threshold = args.vdd / 2
    ref_edges = loopmeas.rising_edges(time, loopmeas.pick_column(waves, "v(ref)"), threshold)
    div_edges = loopmeas.rising_edges(time, loopmeas.pick_column(waves, "v(div_clk)"), threshold)
    errors, _ = loopmeas.phase_errors(div_edges, ref_edges, 1 / args.fref)
    ref_times, corrected, ratios = loopmeas.corrected_phase(waves, args.vdd, args.ratio,
                                                            args.fref)
    settle, _ = loopmeas.settle_time(ref_times, corrected, args.band)

    # The corrected error is drawn about the mean quantization offset, so that it
    # settles at the static phase offset rather than where the offset starts.
    offset = loopmeas.quantization_offset(ratios, args.ratio, args.fref)
    corrected = corrected + np.mean(offset)
    final = loopmeas.static_phase(corrected - np.mean(offset), offset)
    running = np.convolve(corrected, np.ones(4) / 4, mode="valid")

    model_file = Path(args.model) if args.model else Path(args.wave).parent / "model" / "div.txt"
    model = None
    if args.model or model_file.exists():
        model, _ = loopmeas.model_corrected(model_file, args.ratio, args.fref)
        model = model[:len(corrected)]

    # phase error against time
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(ref_times * 1e9, errors * 1e12, ".", color="0.7", markersize=3,
              label="div - ref")
    axis.plot(ref_times * 1e9, corrected * 1e12, ".-", linewidth=0.8,
              markersize=3, label="less quantization offset, about its mean")
    axis.plot(ref_times[3:] * 1e9, running * 1e12, linewidth=1.6,
              label="4-cycle mean")
    if model is not None:
        # each response is drawn from its own final value, as step_error_pct compares them
        shift = np.mean(corrected[-loopmeas.TAIL:]) - np.mean(model[-loopmeas.TAIL:])
        axis.plot(ref_times[:len(model)] * 1e9, (model + shift) * 1e12, "--",
                  color="black", linewidth=1.0, label="model, same final value")
    axis.axhspan((final - args.band) * 1e12, (final + args.band) * 1e12,
                 color="tab:green", alpha=0.15,
                 label=f"static phase {final * 1e12:.1f} ps ± {args.band * 1e12:.0f} ps")
    if settle is not None:
        axis.axvline(settle * 1e9, color="tab:red", linestyle="--",
                     label=f"settled at {settle * 1e9:.0f} ns")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase error (ps)")
    corner = args.corner.strip()
    title = args.title or (f"Loop bench at {corner}, schematic" if model is None else
                           f"Loop bench at {corner}, schematic and loop-only model")
    title = f"{title}, revision {args.revision.strip()}"
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
