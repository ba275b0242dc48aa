#!/usr/bin/env python3
# =============================================================================
# wireload.py  Row margins with every wire load doubled
# =============================================================================

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT          = pathlib.Path(__file__).resolve().parents[1]
CONFIG        = "signoff/mitrel.toml"
BASELINE      = "build/signoff/mitrel/spec/values.csv"
RUNS          = "build/wireload"
OUTPUT        = "doc/wireload.rst"
JOBS          = 4
WIRE_SCALE    = 2.0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE        = re.compile(r"([A-Za-z_]\w*)=([^=,\s]+)$")
MORE          = re.compile(r"(.*) and (\d+) more$")


class ReportError(Exception):
    pass


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    params: dict


def limit_margin(minimum, maximum, value):
    """Distance to the nearer limit, positive inside it."""
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    return min(margins)


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    corners: list = None
    temps: list = None
    stretch: bool = False

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}{unit}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}{unit}")
        return ", ".join(parts)

    def margin(self, value):
        return limit_margin(self.minimum, self.maximum, value)


@dataclasses.dataclass
class Config:
    corners: dict
    benches: dict
    rows: list

    def rows_of(self, bench):
        return [row for row in self.rows if row.bench == bench]

    def corners_of(self, row):
        return row.corners if row.corners else list(self.corners)

    def temps_of(self, row, corner):
        return row.temps if row.temps else [self.corners[corner].temp]


def read_tables(path, root, seen):
    path = root / path
    if path in seen:
        raise ReportError(f"{path} is included twice")
    seen.add(path)
    if not path.is_file():
        raise ReportError(f"missing configuration {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    tables = [table]
    include = table.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        tables += read_tables(name, root, seen)
    return tables


def load_config(path=CONFIG, root=ROOT):
    root = pathlib.Path(root)
    corners, benches, rows = {}, {}, []
    for table in read_tables(path, root, set()):
        for entry in table.get("corner", []):
            params = dict(entry.get("params", {}))
            corners[entry["name"]] = Corner(entry["name"], float(entry["vdd"]),
                                            float(entry["temp"]), params)
        for entry in table.get("bench", []):
            if entry["name"] in benches:
                raise ReportError(f"bench {entry['name']} is defined twice")
            benches[entry["name"]] = entry
        for entry in table.get("spec", []):
            rows.append(make_row(entry))
    if not corners:
        raise ReportError(f"{path} names no corner")
    for row in rows:
        unknown = set(row.corners or []) - set(corners)
        if unknown:
            raise ReportError(f"row {row.name} names unknown corner {sorted(unknown)[0]}")
    return Config(corners, benches, rows)


def make_row(entry):
    name = entry["name"]
    bench, dot, _ = entry["figure"].partition(".")
    if not dot:
        raise ReportError(f"row {name}: figure '{entry['figure']}' is not BENCH.NAME")
    at = dict(entry.get("at", {}))
    temps = at.pop("temp", None)
    if at:
        raise ReportError(f"row {name} sweeps {', '.join(at)}, which this report does not place")
    if temps is not None:
        temps = [float(temp) for temp in (temps if isinstance(temps, list) else [temps])]
    return Row(name=name, bench=bench, figure=entry["figure"],
               minimum=entry.get("min"), maximum=entry.get("max"), unit=entry.get("unit", ""),
               corners=entry.get("corners"), temps=temps, stretch=entry.get("stretch", False))


# -----------------------------------------------------------------------------
# Run results
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Value:
    row: str
    corner: str
    settings: dict
    value: float
    unit: str
    netlist: str


def parse_where(where, place):
    """'tt temp=-40 wire_scale=2.0' into the corner and its settings."""
    words = where.split()
    if not words:
        raise ReportError(f"{place}: empty place")
    settings = {}
    for word in words[1:]:
        name, equals, text = word.partition("=")
        try:
            if not equals or not name:
                raise ValueError
            settings[name] = float(text)
        except ValueError:
            raise ReportError(f"{place}: unreadable setting '{word}' in '{where}'") from None
    return words[0], settings


def read_values(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path}: header is not '{','.join(VALUES_HEADER)}'")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}:{number}"
        if len(fields) != len(VALUES_HEADER):
            raise ReportError(f"{place}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{place}: value '{text}' is not a number") from None
        if not math.isfinite(value) or not row:
            raise ReportError(f"{place}: unreadable line {','.join(fields)}")
        corner, settings = parse_where(where, place)
        values.append(Value(row, corner, settings, value, unit, netlist))
    return values


@dataclasses.dataclass
class Outcome:
    figures: dict = None
    hidden: int = 0
    reason: str = None


def parse_figures(text):
    """'a=1.5, b=0.2..0.4' into {a: (1.5, 1.5), b: (0.2, 0.4)} and the count of figures
    left off the line; None when the text is not such a list."""
    hidden = 0
    more = MORE.match(text.strip())
    if more:
        text, hidden = more.group(1), int(more.group(2))
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            return None
        low, dots, high = match.group(2).partition("..")
        try:
            figures[match.group(1)] = (float(low), float(high if dots else low))
        except ValueError:
            return None
    return figures, hidden


def read_sim_log(path, bench, corners):
    """Each run's figures or failure, from what signoff sim printed, keyed by its place."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    outcomes = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        head, _, rest = line.partition(": ")
        words = head.split()
        if len(words) < 2 or words[1] not in corners:
            continue
        where = " ".join(words[1:])
        parsed = parse_figures(rest)
        outcomes[where] = Outcome(reason=rest.strip()) if parsed is None else Outcome(*parsed)
    return outcomes


def last_words(path):
    lines = [line.strip() for line in pathlib.Path(path).read_text(errors="replace").splitlines()
             if line.strip()]
    return lines[-1] if lines else "no output"


# -----------------------------------------------------------------------------
# Runs at doubled wire load
# -----------------------------------------------------------------------------

def plan(config, benches=None, corners=None):
    """(bench, corner) pairs whose rows need a run, the longest benches first."""
    pairs = []
    for bench, entry in config.benches.items():
        rows = config.rows_of(bench)
        if not rows or "no_corners" in entry or (benches and bench not in benches):
            continue
        needed = {corner for row in rows for corner in config.corners_of(row)}
        for corner in config.corners:
            if corner in needed and (not corners or corner in corners):
                pairs.append((bench, corner))
    return sorted(pairs, key=lambda pair: -config.benches[pair[0]].get("minutes", 0))


def run_folder(runs, bench, corner):
    folder = pathlib.Path(runs) / f"{bench}_{corner}"
    return folder, folder.parent / f"{folder.name}.log"


def simulate(command, log):
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        try:
            return subprocess.run(command, cwd=ROOT, stdout=handle,
                                  stderr=subprocess.STDOUT).returncode
        except OSError as error:
            handle.write(f"{command[0]}: {error}\n")
            return 127


def revision(root=ROOT):
    """The short commit of the checkout that ran the benches, marked when its design or benches changed."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise ReportError(f"no git revision in {root}: {head.stderr.strip()}")
    changed = git("status", "--porcelain", "--untracked-files=no", "--",
                  "circuits", "benches", "signoff", "rtl", "model").stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def run_revisions(runs):
    """'abc1234' or 'abc1234 (40 runs) and def5678 (bench_corner)', from each run's .revision file."""
    made = {}
    for path in sorted(pathlib.Path(runs).glob("*.revision")):
        made.setdefault(path.read_text().strip(), []).append(path.stem)
    if not made:
        return "not recorded"
    if len(made) == 1:
        return next(iter(made))
    parts = []
    for name, folders in sorted(made.items(), key=lambda item: -len(item[1])):
        what = f"{len(folders)} runs" if len(folders) > 3 else ", ".join(folders)
        parts.append(f"{name} ({what})")
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def run_all(jobs, tasks):
    """Runs (label, command, log) tasks, jobs at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, command, log): label for label, command, log in tasks}
        for future in concurrent.futures.as_completed(futures):
            print(f"{futures[future]}: signoff sim exited with {future.result()}", flush=True)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Line:
    row: Row
    corner: str
    temp: float
    single: object = None       # float, or the words that stand in its place
    double: object = None
    note: str = ""


def baseline_values(config, values):
    table = {}
    for value in values:
        if value.corner not in config.corners:
            raise ReportError(f"baseline value of {value.row} at unknown corner {value.corner}")
        settings = dict(value.settings)
        if not math.isclose(settings.pop("wire_scale", 1.0), 1.0):
            raise ReportError(f"baseline value of {value.row} at {value.corner} is not at wire_scale 1")
        temp = settings.pop("temp", config.corners[value.corner].temp)
        if settings:
            raise ReportError(f"baseline value of {value.row} at {value.corner} "
                              f"carries {', '.join(settings)}")
        table[(value.row, value.corner, temp)] = value.value
    return table


@dataclasses.dataclass
class DoubledRun:
    values: dict = dataclasses.field(default_factory=dict)     # (row, temp): value
    failures: dict = dataclasses.field(default_factory=dict)   # temp: reason
    temps: set = dataclasses.field(default_factory=set)        # temperatures that ran
    status: str = None                                         # set when nothing ran
    reason: str = ""


def doubled_run(config, runs, bench, corner):
    folder, log = run_folder(runs, bench, corner)
    outcomes = read_sim_log(log, bench, config.corners)
    if outcomes is None:
        return DoubledRun(status="not run", reason=f"no {log.name} in {log.parent}")
    run = DoubledRun()
    csv_path = folder / "spec" / "values.csv"
    if csv_path.is_file():
        for value in read_values(csv_path):
            settings = dict(value.settings)
            if not math.isclose(settings.pop("wire_scale", 1.0), WIRE_SCALE):
                raise ReportError(f"{csv_path}: {value.row} is not at wire_scale {WIRE_SCALE:g}")
            temp = settings.pop("temp", config.corners[corner].temp)
            if value.corner != corner or settings:
                raise ReportError(f"{csv_path}: {value.row} at an unexpected place")
            run.values[(value.row, temp)] = value.value
    for where, outcome in outcomes.items():
        _, settings = parse_where(where, log)
        temp = settings.get("temp", config.corners[corner].temp)
        run.temps.add(temp)
        if outcome.reason is not None:
            run.failures[temp] = outcome.reason
    if not outcomes and not run.values:
        run.status, run.reason = "failed", last_words(log)
    return run


def build_lines(config, baseline, runs, benches=None, corners=None):
    results = {}
    lines = []
    for row in config.rows:
        entry = config.benches.get(row.bench)
        for corner in config.corners_of(row):
            for temp in config.temps_of(row, corner):
                line = Line(row, corner, temp)
                line.single = baseline.get((row.name, corner, temp), "missing")
                lines.append(line)
                if entry is None:
                    line.double, line.note = "not run", f"no bench {row.bench} in the configuration"
                elif "no_corners" in entry:
                    line.double, line.note = "not run", entry["no_corners"]
                elif (benches and row.bench not in benches) or (corners and corner not in corners):
                    line.double, line.note = "not run", "left out of this report's runs"
                else:
                    key = (row.bench, corner)
                    if key not in results:
                        results[key] = doubled_run(config, runs, row.bench, corner)
                    line.double, line.note = doubled_figure(results[key], row, temp)
    return lines


def doubled_figure(run, row, temp):
    if run.status:
        return run.status, run.reason
    if (row.name, temp) in run.values:
        return run.values[(row.name, temp)], ""
    if temp in run.failures:
        return "failed", run.failures[temp]
    if temp not in run.temps:
        return "missing", f"no run at {temp:g} °C"
    return "missing", f"the run gave no {row.figure}"


def number(value, signed=False):
    if isinstance(value, str):
        return value
    text = f"{value:+.4g}" if signed else f"{value:.4g}"
    return "+0" if signed and float(text) == 0 else text


def margins(line):
    single = line.row.margin(line.single) if not isinstance(line.single, str) else None
    double = line.row.margin(line.double) if not isinstance(line.double, str) else None
    change = double - single if single is not None and double is not None else None
    return single, double, change


def table_cells(line):
    single, double, change = margins(line)
    name = line.row.name + (" (stretch)" if line.row.stretch else "")
    return [name, line.corner, f"{line.temp:g}", line.row.limit(),
            number(line.single), "" if single is None else number(single, True),
            number(line.double), "" if double is None else number(double, True),
            "" if change is None else number(change, True), line.note]


def list_table(caption, header, rows):
    text = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            cell = str(cell).replace("\n", " ").strip()
            text.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell else
                        f"   {'*' if index == 0 else ' '} -")
    return "\n".join(text) + "\n"


def write_report(path, lines, baseline_path, runs, config_path,
                 runs_revision="not recorded", baseline_revision="not given"):
    counts = {"failed": 0, "missing": 0, "not run": 0}
    for line in lines:
        if isinstance(line.double, str):
            counts[line.double] = counts.get(line.double, 0) + 1
    eroded = [line for line in lines if margins(line)[2] is not None and margins(line)[2] < 0]
    header = ["Row", "Corner", "Temperature (°C)", "Limit", "Figure, 1x", "Margin, 1x",
              "Figure, 2x", "Margin, 2x", "Change of margin", "Note"]
    text = f""".. Generated by scripts/wireload.py from {runs} and {baseline_path}. Do not edit.

=====================================
Mitrel wire loads doubled
=====================================

1 Design
========

Every estimated wire load of Mitrel is a capacitor scaled by wire_scale. Each internal
net of a block carries 0.15 fF and each net between blocks 1 fF at wire_scale 1. No
analog block is drawn on ASAP7, so the benches are run again with wire_scale = 2 in
place of an extracted netlist. Every other setting of the corner is kept.

2 Method
========

Every bench of {config_path} that feeds a row is run at each corner its rows name,
and at the temperatures that a row lists, with
``signoff sim {config_path} BENCH --corner C --at wire_scale=2 --out {runs}/BENCH_C``.
The runs at wire_scale 2 were made on revision {runs_revision}, and the figures at
wire_scale 1 are those of the whole run in {baseline_path}, made on revision
{baseline_revision}. Transistor
figures are from schematic netlists with estimated wire loads, and those of the model
bench come from the loop model with its parameters measured on those netlists in the
same run. Benches that no corner bears on (RTL in Icarus) are not run again. The margin is the distance to the nearer limit, positive when the row is met, and
the change is the margin at wire_scale 2 less the margin at wire_scale 1.

3 Results
=========

The table gives one line for each row, corner and temperature. A run that failed is
written as failed with its reason, and a figure that no run gave as missing.
{len(lines)} lines are listed, {len(eroded)} lose margin, {counts['failed']} failed,
{counts['missing']} are missing and {counts['not run']} were not run at wire_scale 2.

"""
    text += list_table("Row margins at wire_scale 1 and 2", header,
                       [table_cells(line) for line in lines])
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return counts


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Row margins with every wire load doubled.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--baseline", default=BASELINE,
                        help="values.csv of a whole run at wire_scale 1")
    parser.add_argument("--runs", default=RUNS, help="folder of the wire_scale 2 runs")
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the runs already in --runs")
    parser.add_argument("--runs-only", action="store_true",
                        help="make the wire_scale 2 runs and write no report")
    parser.add_argument("--baseline-revision", default="not given",
                        help="revision of the whole run that wrote --baseline")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        for bench in args.bench or []:
            if bench not in config.benches:
                raise ReportError(f"no bench {bench} in {args.config}")
        if not args.runs_only:
            baseline = baseline_values(config, read_values(ROOT / args.baseline))
        runs = ROOT / args.runs
        if not args.report_only:
            runs.mkdir(parents=True, exist_ok=True)
            made_on = revision() + "\n"
            tasks = []
            for bench, corner in plan(config, args.bench, args.corner):
                folder, log = run_folder(ROOT / args.runs, bench, corner)
                log.with_suffix(".revision").write_text(made_on)
                command = [args.signoff, "sim", args.config, bench, "--corner", corner,
                           "--at", f"wire_scale={WIRE_SCALE:g}", "--out", str(folder)]
                tasks.append((f"{bench} {corner}", command, log))
            run_all(args.jobs, tasks)
        if args.runs_only:
            print(f"wireload: runs in {args.runs}, no report written")
            return 0
        runs_revision = run_revisions(runs)
        lines = build_lines(config, baseline, runs, args.bench, args.corner)
        counts = write_report(ROOT / args.out, lines, args.baseline, args.runs, args.config,
                              runs_revision, args.baseline_revision)
    except ReportError as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1
    print(f"wireload: wrote {args.out}, {len(lines)} lines, {counts['failed']} failed, "
          f"{counts['missing']} missing, {counts['not run']} not run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
