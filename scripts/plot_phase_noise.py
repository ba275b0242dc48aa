#!/usr/bin/env python3
# =============================================================================
# plot_phase_noise.py  Phase noise by source of the jitter bench
# =============================================================================

import argparse
import json
import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SOURCES = ("ring", "bias", "ring_bias", "pump", "filter")


def single_sideband(density):
    """L(f) in dBc/Hz from a one-sided phase density, floored for drawing only."""
    return 10 * np.log10(np.maximum(np.asarray(density, dtype=float) / 2, 1e-30))


def smoothed(frequency, density, per_decade=20):
    """Mean of a periodogram in log-spaced bands, so that its spurs read as power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    edges = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]),
                        int(per_decade * math.log10(frequency[-1] / frequency[0])) + 1)
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if inside.any():
            centres.append(math.sqrt(low * high))
            means.append(np.mean(density[inside]))
    return np.array(centres), np.array(means)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the jitter bench's phase noise by source.")
    parser.add_argument("budget", help="phase_noise.json of a jitter bench run")
    parser.add_argument("png")
    parser.add_argument("--revision", required=True,
                        help="revision of the run that wrote the budget (git rev-parse --short)")
    args = parser.parse_args(argv)
    if not args.revision.strip():
        parser.error("the revision must not be empty")
    try:
        with open(args.budget) as handle:
            budget = json.load(handle)
        frequency = np.asarray(budget["frequency"], dtype=float)
        spectra = {name: budget["spectra"][name] for name in SOURCES}
        jitter = budget["jitter_ps"]
        labels = budget["labels"]
        corner = budget["corner"] or "unnamed corner"
        q_frequency, q_density = smoothed(budget["quantization_frequency"],
                                          budget["quantization"])
        total = budget["rms_ps"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"plot_phase_noise: cannot read {args.budget}: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in SOURCES:
        axis.semilogx(frequency, single_sideband(spectra[name]),
                      label=f"{labels[name]}, {jitter[name]:.2f} ps")
    axis.semilogx(q_frequency, single_sideband(q_density),
                  label=f"{labels['quantization']}, {jitter['quantization']:.2f} ps")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-180, -60)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {corner}, revision {args.revision}: "
                   f"{total:.2f} ps rms\nestimate from schematic sensitivities and "
                   f".noise, spread off", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.png)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
