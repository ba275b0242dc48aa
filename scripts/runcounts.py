#!/usr/bin/env python3
# =============================================================================
# runcounts.py  Time points and Newton iterations from ngspice logs
# =============================================================================

import pathlib
import re

COUNTS = {"timepoints": re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.M),
          "iterations": re.compile(r"^Transient iterations\s*=\s*(\d+)", re.M)}


def log_counts(text):
    """Transient time points and iterations of one log, or None without rusage."""
    found = {key: [int(value) for value in pattern.findall(text)]
             for key, pattern in COUNTS.items()}
    if not found["timepoints"] or len(found["timepoints"]) != len(found["iterations"]):
        return None
    return {key: values[-1] for key, values in found.items()}


def folder_counts(folder):
    """Sums over the deck logs under folder that report their counts, and the logs that do not."""
    total = {"timepoints": 0, "iterations": 0, "counted": 0, "uncounted": 0}
    for path in sorted(pathlib.Path(folder).rglob("*.log")):
        if not path.with_suffix(".sp").exists():
            continue
        counts = log_counts(path.read_text(errors="replace"))
        if counts is None:
            total["uncounted"] += 1
            continue
        total["timepoints"] += counts["timepoints"]
        total["iterations"] += counts["iterations"]
        total["counted"] += 1
    return total


def print_counts(folder):
    for key, value in folder_counts(folder).items():
        print(f"{key if key in COUNTS else key + '_logs'} = {value}")
