#!/usr/bin/env python3
# =============================================================================
# crossings.py  Block benches at the corner crossings
# =============================================================================

import argparse
import dataclasses
import math
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from wireload import (CONFIG, JOBS, ROOT, ReportError, last_words, list_table, load_config,  # noqa: E402
                      number, parse_where, read_sim_log, read_tables, read_values, revision,
                      run_all)

RUNS     = "build/crossings"
OUTPUT   = "doc/crossings.rst"
PASSIVES = "signoff/crossings.toml"
BENCHES  = ("bias", "clock_gate", "divider", "pfd", "pump", "preset", "monitor", "vco")

PASSIVE_PARAMS = ("res_scale", "cap_scale")

# The ring's own bench takes over from vco_bands once it is in the configuration.
STANDINS = {"vco": "vco_bands"}


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Crossing:
    name: str
    corner: str
    settings: dict
    words: str
    devices: str
    passive: bool = False       # runs through the passive-crossing configuration


def corner_processes(path, root=ROOT):
    """Device process of every corner of a configuration and its includes."""
    return {entry["name"]: entry.get("process")
            for table in read_tables(path, pathlib.Path(root), set())
            for entry in table.get("corner", [])}


def load_passives(config, path, root=ROOT):
    """The passive-crossing configuration, which must hold the main one unchanged."""
    passives = load_config(path, root)
    for name, corner in config.corners.items():
        if passives.corners.get(name) != corner:
            raise ReportError(f"{path} does not hold corner {name} as the main configuration has it")
    if passives.benches != config.benches or passives.rows != config.rows:
        raise ReportError(f"{path} changes the benches or rows of the main configuration")
    return passives, corner_processes(path, root)


def passive_corner(config, processes, name, devices, others):
    """A corner with the process, supply and temperature of devices and the passives of others."""
    corner = config.corners.get(name)
    if corner is None:
        raise ReportError(f"no corner {name} for the passive crossing")
    want = {"vdd": devices.vdd, "temp": devices.temp,
            **devices.params, **{key: others.params[key] for key in PASSIVE_PARAMS}}
    have = {"vdd": corner.vdd, "temp": corner.temp, **corner.params}
    if processes.get(name) != processes.get(devices.name) or set(have) != set(want) or \
            not all(math.isclose(have[key], want[key], abs_tol=1e-9) for key in want):
        raise ReportError(f"corner {name} is not {devices.name} devices with {others.name} passives")
    return corner


def crossings(config, processes):
    """Each crossing from the slow and fast corners of the configuration.

    signoff sim refuses --at res_scale or cap_scale for a deck that leaves them to
    its cells, so the passive crossings are corners of their own in a configuration
    that holds the main one.
    """
    if "ss" not in config.corners or "ff" not in config.corners:
        raise ReportError("the configuration has no ss and ff corners to cross")
    slow, fast = config.corners["ss"], config.corners["ff"]
    for corner in (slow, fast):
        if any(name not in corner.params for name in PASSIVE_PARAMS):
            raise ReportError(f"corner {corner.name} sets no res_scale or cap_scale")
    slow_fast = passive_corner(config, processes, "slow_fast_passives", slow, fast)
    fast_slow = passive_corner(config, processes, "fast_slow_passives", fast, slow)
    return [
        Crossing("slow_cold", "ss", {"temp": fast.temp},
                 "ss devices and passives at the slow supply and the cold end", "ss"),
        Crossing("fast_hot_low", "ff", {"vdd": slow.vdd, "temp": slow.temp},
                 "ff devices and passives at the slow supply and the hot end", "ff"),
        Crossing("slow_fast_passives", slow_fast.name, {"temp": slow_fast.temp},
                 "ss devices with ff passives at the slow corner's supply and temperature",
                 "ss", passive=True),
        Crossing("fast_slow_passives", fast_slow.name, {"temp": fast_slow.temp},
                 "ff devices with ss passives at the fast corner's supply and temperature",
                 "ff", passive=True),
    ]


def effective(config, corner, settings):
    base = config.corners[corner]
    return {"vdd": base.vdd, "temp": base.temp, **base.params, **settings}


def matches(config, crossing, corner, settings):
    if corner != crossing.corner:
        return False
    have = effective(config, corner, settings)
    want = effective(config, crossing.corner, crossing.settings)
    return set(have) == set(want) and all(math.isclose(have[key], want[key], abs_tol=1e-9)
                                          for key in want)


def benches(config, names=None):
    chosen = []
    for name in names or BENCHES:
        if name not in config.benches and name in STANDINS:
            name = STANDINS[name]
        if name not in config.benches:
            raise ReportError(f"no bench {name} in the configuration")
        chosen.append(name)
    return chosen


def run_folder(runs, bench, crossing):
    folder = pathlib.Path(runs) / f"{bench}_{crossing.name}"
    return folder, folder.parent / f"{folder.name}.log"


def run_revisions(runs, bench_names, crossing_list):
    """'abc1234', or each revision with the runs it made, from the runs' .revision files."""
    made = {}
    for bench in bench_names:
        for crossing in crossing_list:
            _, log = run_folder(runs, bench, crossing)
            record = log.with_suffix(".revision")
            name = record.read_text().strip() if record.is_file() else "not recorded"
            made.setdefault(name, []).append(f"{bench} {crossing.name}")
    if len(made) == 1:
        return next(iter(made))
    return "; ".join(f"{name} ({', '.join(labels)})" for name, labels in sorted(made.items()))


def command(signoff, config_path, bench, crossing, folder):
    words = [signoff, "sim", config_path, bench, "--corner", crossing.corner]
    for name, value in crossing.settings.items():
        words += ["--at", f"{name}={value:g}"]
    return words + ["--out", str(folder)]


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    figures: dict = dataclasses.field(default_factory=dict)   # name: (low, high)
    judged: dict = dataclasses.field(default_factory=dict)    # row: value signoff judged
    hidden: int = 0                                           # figures left off the list
    status: str = None                                        # failed or not run
    reason: str = ""


def read_result(config, runs, bench, crossing):
    folder, log = run_folder(runs, bench, crossing)
    outcomes = read_sim_log(log, bench, config.corners)
    if outcomes is None:
        return Result(status="not run", reason=f"no {log.name} in {log.parent}")
    found = []
    for where, outcome in outcomes.items():
        corner, settings = parse_where(where, log)
        if not matches(config, crossing, corner, settings):
            raise ReportError(f"{log}: a run at {where}, not at the crossing {crossing.name}")
        found.append(outcome)
    if not found:
        return Result(status="failed", reason=last_words(log))
    if len(found) > 1:
        raise ReportError(f"{log}: {len(found)} runs where one was asked for")
    if found[0].reason is not None:
        return Result(status="failed", reason=found[0].reason)
    result = Result(figures=found[0].figures, hidden=found[0].hidden)
    csv_path = folder / "spec" / "values.csv"
    if csv_path.is_file():
        for value in read_values(csv_path):
            result.judged[value.row] = value.value
    return result


def worst(row, figure, judged):
    """The value a row is held to: signoff's own, else the end of the range nearer the limit."""
    if row.name in judged:
        return judged[row.name]
    low, high = figure
    return low if row.margin(low) <= row.margin(high) else high


def cell(row, figure, result):
    if result.status:
        return result.status
    if figure not in result.figures:
        if row and row.name in result.judged:
            low = high = result.judged[row.name]
        else:
            return "not listed" if result.hidden else "missing"
    else:
        low, high = result.figures[figure]
    text = number(low) if low == high else f"{number(low)} to {number(high)}"
    if row is None:
        return text
    value = worst(row, (low, high), result.judged)
    verdict = "met" if row.margin(value) >= 0 else "missed"
    return f"{text}, {verdict}"


def bench_table(config, bench, crossing_list, results):
    entries = [(row.figure.partition(".")[2], row) for row in config.rows_of(bench)]
    for result in results:
        named = {figure for figure, _ in entries}
        entries += [(figure, None) for figure in result.figures if figure not in named]
    lines = [[figure, row.name if row else "", row.limit() if row else ""]
             + [cell(row, figure, result) for result in results] for figure, row in entries]
    header = ["Figure", "Row", "Limit"] + [crossing.name for crossing in crossing_list]
    return list_table(f"{bench} at the crossings", header, lines)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def setting_cells(config, crossing):
    values = effective(config, crossing.corner, crossing.settings)
    return [crossing.name, crossing.devices, f"{values['vdd']:g}", f"{values['temp']:g}",
            f"{values['res_scale']:g}", f"{values['cap_scale']:g}", crossing.words]


def write_report(path, config, crossing_list, bench_names, runs, config_path, passives_path):
    failed = 0
    text = f""".. Generated by scripts/crossings.py from the runs in {runs}. Do not edit.

=====================================
Mitrel blocks at the corner crossings
=====================================

1 Crossings
===========

The corners of Mitrel pair slow devices with slow passives, a low supply and the hot
end, and fast devices with fast passives, a high supply and the cold end. The
specification's ranges also allow the crossings listed below, at which each block's
shortest bench is run once outside CI. Passives are carried by res_scale and cap_scale.

"""
    text += list_table("Crossings", ["Crossing", "Devices", "Supply (V)", "Temperature (°C)",
                                     "res_scale", "cap_scale", "Description"],
                       [setting_cells(config, crossing) for crossing in crossing_list])
    text += f"""
Each run is ``signoff sim {config_path} BENCH --corner C --at NAME=VALUE --out
{runs}/BENCH_CROSSING``, with one ``--at`` for each setting of the crossing. signoff
refuses res_scale and cap_scale as settings for a deck that leaves them to its cells, so
the passive crossings are corners of their own in {passives_path}, which includes
{config_path} unchanged, and run with ``--corner CROSSING`` through it. The
temperature is always given, because a row's own list of temperatures would otherwise
add runs. Every figure is from schematic netlists with estimated wire loads at wire_scale 1.
The runs were made on revision {run_revisions(ROOT / runs, bench_names, crossing_list)}.

2 Results
=========

Each table gives every figure that a bench printed at each crossing. Where a row names
the figure, its limit is given and the figure is marked met or missed against it. A
figure printed as a range was printed more than once in the run. A run that failed is
marked failed in every line, and its reason follows the table.
"""
    for index, bench in enumerate(bench_names, start=1):
        results = [read_result(config, ROOT / runs, bench, crossing) for crossing in crossing_list]
        title = f"2.{index} {bench}"
        text += f"\n{title}\n{'-' * len(title)}\n\n"
        text += f"The figures of the {bench} bench are given below.\n\n"
        text += bench_table(config, bench, crossing_list, results)
        notes = []
        for crossing, result in zip(crossing_list, results):
            if result.status:
                notes.append(f"* {crossing.name} {result.status}. {result.reason}")
            elif result.hidden:
                notes.append(f"* {crossing.name} printed {result.hidden} more figures than "
                             f"signoff sim lists, which are marked not listed or left out. "
                             f"They stand in the run's own log.")
        failed += sum(1 for result in results if result.status == "failed")
        if notes:
            text += "\n" + "\n".join(notes) + "\n"
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return failed


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at the corner crossings.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--passives", default=PASSIVES,
                        help="configuration holding --config and the passive crossings' corners")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the runs already in --runs")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    try:
        config, processes = load_passives(load_config(args.config), args.passives)
        crossing_list = crossings(config, processes)
        if args.crossing:
            unknown = set(args.crossing) - {crossing.name for crossing in crossing_list}
            if unknown:
                raise ReportError(f"no crossing {sorted(unknown)[0]}")
            crossing_list = [crossing for crossing in crossing_list
                             if crossing.name in args.crossing]
        bench_names = benches(config, args.bench)
        if not args.report_only:
            made_on = revision() + "\n"
            tasks = []
            for bench in bench_names:
                for crossing in crossing_list:
                    folder, log = run_folder(ROOT / args.runs, bench, crossing)
                    log.parent.mkdir(parents=True, exist_ok=True)
                    log.with_suffix(".revision").write_text(made_on)
                    through = args.passives if crossing.passive else args.config
                    tasks.append((f"{bench} {crossing.name}",
                                  command(args.signoff, through, bench, crossing, folder), log))
            run_all(args.jobs, tasks)
        failed = write_report(ROOT / args.out, config, crossing_list, bench_names,
                              args.runs, args.config, args.passives)
    except ReportError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {args.out}, {failed} runs failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
