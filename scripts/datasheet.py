#!/usr/bin/env python3
# =============================================================================
# datasheet.py  Results tables of a whole sign-off run
# =============================================================================

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

from wireload import limit_margin

ROOT          = pathlib.Path(__file__).resolve().parents[1]
CONFIG        = "signoff/mitrel.toml"
LIMITS        = "signoff/mitrel.limits.toml"
REPORT        = "build/signoff/mitrel/report.json"
OUTPUT        = "doc/datasheet_results.rst"
CROSSINGS     = "doc/crossings.rst"
WIRELOAD      = "doc/wireload.rst"
MARGINS       = "doc/datasheet_margins.rst"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUSES      = ("pass", "fail")
SETTING       = re.compile(r"([A-Za-z_]\w*)=(\S+)$")
NOT_MEASURED  = re.compile(r"stretch row (\w+), not measured: (.*)$")
CPU_LINE      = re.compile(r"cpu_s = ([-+0-9.eE]+)\s*$")
CROSSING_RUN  = re.compile(r"The runs were made on revision (\w+)\.")
WIRELOAD_RUN  = re.compile(r"The runs at wire_scale 2 were made on (revision .+?), and the figures "
                           r"at wire_scale 1 are those of the whole run in \S+, made on revision "
                           r"(\w+)\.")
WIRELOAD_HEADER = ["Row", "Corner", "Temperature (°C)", "Limit", "Figure, 1x", "Margin, 1x",
                   "Figure, 2x", "Margin, 2x", "Change of margin", "Note"]

# Where a figure comes from, by bench or by figure. The model bench runs the
# loop model with parameters it measures on the schematic at the same corner.
SOURCE_BY_FIGURE = {"loop.step_error_pct": "model against schematic"}
SOURCE_BY_BENCH  = {"model": "model"}
SOURCE_BY_NETLIST = {"schematic": "schematic", "extracted": "extracted layout",
                     "layout": "extracted layout"}
CONFIGURED_BENCH = {"logic": "RTL", "reset": "RTL"}

UNITS = {"us": "µs", "uV": "µV"}


class DatasheetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Configuration and limits
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    source_file: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    corners: list = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def specification(self):
        return self.source_file == LIMITS

    def limit(self):
        unit = f" {UNITS.get(self.unit, self.unit)}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        if self.minimum is not None:
            return f"≥ {number(self.minimum)}{unit}"
        return f"≤ {number(self.maximum)}{unit}"

    def margin(self, value):
        return limit_margin(self.minimum, self.maximum, value)


@dataclasses.dataclass
class Config:
    corners: list
    benches: dict
    rows: list


def read_toml(root, relative):
    path = root / relative
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{relative}: no such configuration file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{relative}: {error}") from None


def read_config(root, relative=CONFIG):
    corners, benches, rows = [], {}, []
    seen = set()

    def visit(name):
        if name in seen:
            return
        seen.add(name)
        data = read_toml(root, name)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(include)
        for corner in data.get("corner", []):
            corners.append(corner["name"])
        for bench in data.get("bench", []):
            benches[bench["name"]] = "command" if "command" in bench else "deck"
        for entry in data.get("spec", []):
            if "min" not in entry and "max" not in entry:
                raise DatasheetError(f"row {entry.get('name')} in {name} has no limit")
            rows.append(Row(name=entry["name"], figure=entry["figure"], source_file=name,
                            minimum=entry.get("min"), maximum=entry.get("max"),
                            unit=entry.get("unit", ""), corners=entry.get("corners"),
                            stretch=entry.get("stretch", False)))

    visit(relative)
    if not corners:
        raise DatasheetError(f"{relative} names no corner")
    if LIMITS not in seen:
        raise DatasheetError(f"{relative} does not include {LIMITS}")
    return Config(corners, benches, rows)


# -----------------------------------------------------------------------------
# Report and values
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Figure:
    corner: str
    where: str
    value: float
    netlist: str


@dataclasses.dataclass
class Run:
    name: str
    version: str
    verdict: str
    items: dict
    notes: list
    seconds: dict
    inputs: dict
    values: dict
    cpu: list


def read_report(path):
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no report") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    for key in ("version", "name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    spec = report["checks"].get("spec")
    if spec is None:
        raise DatasheetError(f"{path}: no spec check, so the run was not whole")
    items = {}
    for item in spec.get("items", []):
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise DatasheetError(f"{path}: unparsed spec item {item!r}") from None
        if status not in STATUSES:
            raise DatasheetError(f"{path}: row {name} has an unknown status {status!r}")
        if status == "fail" and item.get("pending"):
            status = "pending"
        items[name] = (status, text)
    if not items:
        raise DatasheetError(f"{path}: the spec check has no items")
    seconds = {}
    for check, body in report["checks"].items():
        if not isinstance(body, dict) or "seconds" not in body:
            raise DatasheetError(f"{path}: check {check} gives no time")
        seconds[check] = float(body["seconds"])
    folder = path.parent / "spec"
    return Run(name=report["name"], version=report["version"], verdict=report["verdict"],
               items=items, notes=list(spec.get("notes", [])), seconds=seconds,
               inputs=dict(report.get("inputs", {})),
               values=read_values(folder / "values.csv"), cpu=read_cpu(folder))


def read_values(path):
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no values") from None
    values = {}
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
        for line_number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{line_number}: unparsed line {line}")
            row, where, value, _, netlist = line
            words = where.split()
            if not words or not all(SETTING.match(word) for word in words[1:]):
                raise DatasheetError(f"{path}:{line_number}: row {row} has an unparsed place "
                                     f"{where!r}")
            try:
                value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{line_number}: row {row} has an unparsed figure "
                                     f"{value!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line_number}: row {row} has figure {value}")
            values.setdefault(row, []).append(Figure(words[0], where, value, netlist))
    return values


def read_cpu(folder):
    """CPU seconds that each command bench run printed last, by bench and run."""
    runs = []
    for log in sorted(pathlib.Path(folder).glob("*/*/command.log")):
        seconds = None
        for line in log.read_text().splitlines():
            match = CPU_LINE.match(line)
            if match:
                seconds = float(match.group(1))
        if seconds is None:
            raise DatasheetError(f"{log}: the bench printed no cpu_s")
        runs.append((log.parent.parent.name, log.parent.name, seconds))
    return runs


def check_revision(root, revision, inputs):
    """Every tracked input of the run equals its file at the revision."""
    compared = 0
    for name, digest in sorted(inputs.items()):
        shown = subprocess.run(["git", "-C", str(root), "show", f"{revision}:{name}"],
                               capture_output=True)
        if shown.returncode != 0:
            continue
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            raise DatasheetError(f"the run's {name} differs from revision {revision}")
        compared += 1
    if compared == 0:
        raise DatasheetError(f"no input of the run is tracked at revision {revision}")
    return compared


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.4g}"


def source(row, figures):
    if row.figure in SOURCE_BY_FIGURE:
        return SOURCE_BY_FIGURE[row.figure]
    if row.bench in SOURCE_BY_BENCH:
        return SOURCE_BY_BENCH[row.bench]
    kinds = set()
    for figure in figures:
        if figure.netlist == "configured" and row.bench in CONFIGURED_BENCH:
            kinds.add(CONFIGURED_BENCH[row.bench])
        elif figure.netlist in SOURCE_BY_NETLIST:
            kinds.add(SOURCE_BY_NETLIST[figure.netlist])
        else:
            raise DatasheetError(f"row {row.name}: unknown netlist {figure.netlist!r}")
    return ", ".join(sorted(kinds))


def where_run(row, figures):
    temps = sorted({float(setting.split("=")[1])
                    for figure in figures for setting in figure.where.split()[1:]
                    if setting.startswith("temp=")})
    if not temps:
        return row.bench
    return f"{row.bench} at {', '.join(f'{temp:g}' for temp in temps)} °C"


@dataclasses.dataclass
class Line:
    row: Row
    cells: dict
    margin: str
    source: str
    run: str
    status: str


def table_line(row, config, run):
    corners = row.corners or config.corners
    figures = run.values.get(row.name, [])

    for figure in figures:
        if figure.corner not in config.corners:
            raise DatasheetError(f"row {row.name}: unknown corner {figure.corner!r}")

    if row.stretch:
        if not figures:
            reasons = [match.group(2) for match in map(NOT_MEASURED.match, run.notes)
                       if match and match.group(1) == row.name]
            if not reasons:
                raise DatasheetError(f"stretch row {row.name} has no figure and no note")
            return Line(row, {}, "", "", row.bench, f"stretch, not measured ({reasons[0]})")
        status = "stretch"
    else:
        if row.name not in run.items:
            raise DatasheetError(f"row {row.name} is not in the report")
        state, text = run.items[row.name]
        if state != "pass":
            status = "pending" if state == "pending" else "failed"
            if not figures:
                return Line(row, {}, "", "", row.bench, f"{status}, no figure ({text})")
        else:
            status = "met"

    cells, margins = {}, []
    for corner in corners:
        here = [figure for figure in figures if figure.corner == corner]
        if not here:
            if status == "met" or row.stretch:
                raise DatasheetError(f"row {row.name} has no figure at {corner}")
            cells[corner] = "no figure"
            continue
        worst = min(here, key=lambda figure: row.margin(figure.value))
        margin = row.margin(worst.value)
        margins.append(margin)
        cells[corner] = number(worst.value) + (" (missed)" if margin < 0 else "")
    if row.stretch:
        status = "stretch, met" if min(margins) >= 0 else "stretch, missed"
    return Line(row, cells, signed(min(margins)) if margins else "",
                source(row, figures), where_run(row, figures), status)


def build_lines(config, run):
    lines = [table_line(row, config, run) for row in config.rows]
    known = {row.name for row in config.rows}
    for name in run.values:
        if name not in known:
            raise DatasheetError(f"row {name} of the values is not in the configuration")
    return lines


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def columns(config):
    return ["Row", "Limit"] + config.corners + ["Least margin", "Source", "Run", "Status"]


def cells(line, config):
    return ([line.row.name, line.row.limit()]
            + [line.cells.get(corner, "") for corner in config.corners]
            + [line.margin, line.source, line.run, line.status])


def escape_rst(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(title, header, body):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for entries in [header] + body:
        for index, entry in enumerate(entries):
            prefix = "   * - " if index == 0 else "     - "
            text.append((prefix + escape_rst(entry)).rstrip())
    return "\n".join(text) + "\n"


def markdown_table(header, body):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for entries in body:
        text.append("| " + " | ".join(entry.replace("|", "\\|") for entry in entries) + " |")
    return "\n".join(text) + "\n"


def cpu_rows(run):
    rows = []
    for bench, place, seconds in run.cpu:
        place = re.sub(r"_temp_(-?[0-9.]+)$",
                       lambda match: f", {float(match.group(1)):g} °C", place)
        rows.append([bench, place, f"{seconds:.0f}"])
    return rows


def summary(run, revision):
    failed = sorted(name for name, (state, _) in run.items.items() if state != "pass")
    passed = len(run.items) - len(failed)
    text = (f"The figures below come from the whole run of revision {revision} "
            f"(signoff {run.version}, ``signoff run signoff/mitrel.toml``), whose verdict "
            f"was SIGNOFF {run.verdict}. The spec check met {passed} of {len(run.items)} items.")
    if failed:
        listed = ", ".join(failed[:-1]) + " and " + failed[-1] if len(failed) > 1 else failed[0]
        text += f" The items that failed are {listed}."
    return text


def write_rst(config, run, lines, revision, report, wall):
    specification = [cells(line, config) for line in lines if line.row.specification]
    project = [cells(line, config) for line in lines if not line.row.specification]
    header = columns(config)
    checks = [[check, f"{seconds:.0f}"] for check, seconds in run.seconds.items()]
    decks = sorted(name for name, kind in config.benches.items() if kind == "deck")
    cpu_text = ("The CPU time that each command bench printed in the same run is given below, "
                "one line for each corner and temperature.")
    if decks:
        cpu_text += f" The deck benches ({', '.join(decks)}) print none."

    parts = [
        f".. Generated by scripts/datasheet.py from {report} of revision {revision}. "
        "Do not edit.",
        "",
        "4.1 Rows of the specification",
        "------------------------------",
        "",
        summary(run, revision) + " Each corner's cell is the worst figure over the "
        "temperatures that the row names, and the margin is the distance to the nearer "
        "limit over every corner, positive when the row is met. A row on the pending list "
        "that failed is marked pending.",
        "",
        "The rows of the specification are listed below.",
        "",
        list_table("Rows of the specification", header, specification),
        "4.2 Project rows",
        "----------------",
        "",
        "The project's own rows, from the same run, are listed below.",
        "",
        list_table("Project rows", header, project),
        "4.3 CPU and wall time",
        "---------------------",
        "",
        cpu_text,
        "",
        list_table("CPU time of each bench run", ["Bench", "Run", "CPU time (s)"],
                   cpu_rows(run)),
        f"The command benches printed {sum(seconds for _, _, seconds in run.cpu):.0f} s of "
        f"CPU together ({sum(seconds for _, _, seconds in run.cpu) / 60:.1f} core-minutes).",
        "",
        "The wall time of each check of the run, as signoff reports it, is given below.",
        "",
        list_table("Wall time of each check", ["Check", "Wall time (s)"], checks),
    ]
    if wall:
        parts.append(f"The whole CI run took {wall['wall']:.0f} s of wall time and "
                     f"{(wall['user'] + wall['system']) / 60:.1f} core-minutes of CPU "
                     f"({wall['user']:.0f} s user and {wall['system']:.0f} s system, "
                     "installs and faults included, measured with ``/usr/bin/time``).\n")
    else:
        parts.append("The wall time of the whole CI run was not given with the report.\n")
    return "\n".join(parts)


# -----------------------------------------------------------------------------
# Crossings and doubled wire loads
# -----------------------------------------------------------------------------

def read_list_tables(path):
    """Every list-table of a generated document, by title, as lists of entries."""
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such document") from None
    tables, rows = {}, None
    for line_number, line in enumerate(text.splitlines(), start=1):
        if line.startswith(".. list-table::"):
            rows = tables.setdefault(line.split("::", 1)[1].strip(), [])
        elif line.startswith("   * -"):
            if rows is None:
                raise DatasheetError(f"{path}:{line_number}: table line outside a table")
            rows.append([line[6:].strip()])
        elif line.startswith("     -"):
            if not rows:
                raise DatasheetError(f"{path}:{line_number}: table entry outside a table row")
            rows[-1].append(line[6:].strip())
        elif line.startswith("      "):
            raise DatasheetError(f"{path}:{line_number}: unparsed continued entry")
        elif line and not line.startswith("   :"):
            rows = None
    return tables, " ".join(text.split())


def crossing_lines(path):
    tables, text = read_list_tables(path)
    match = CROSSING_RUN.search(text)
    if not match:
        raise DatasheetError(f"{path}: the revision of the runs is not given")
    if "Crossings" not in tables:
        raise DatasheetError(f"{path}: no table of crossings")
    crossings = [row[0] for row in tables["Crossings"][1:]]
    lines, quiet = [], []
    for title, rows in tables.items():
        if not title.endswith(" at the crossings"):
            continue
        bench = title.rsplit(" at the crossings", 1)[0]
        header = rows[0]
        if header != ["Figure", "Row", "Limit"] + crossings:
            raise DatasheetError(f"{path}: table {title} has columns {header}")
        judged = [row for row in rows[1:] if row[1]]
        if not judged:
            quiet.append(bench)
        for row in judged:
            if len(row) != len(header):
                raise DatasheetError(f"{path}: row {row[1]} of {title} has {len(row)} entries")
            lines.append([row[1], bench, row[2]] + row[3:])
    if not lines:
        raise DatasheetError(f"{path}: no row figure at any crossing")
    return match.group(1), crossings, lines, quiet


def wireload_lines(path):
    tables, text = read_list_tables(path)
    match = WIRELOAD_RUN.search(text)
    if not match:
        raise DatasheetError(f"{path}: the revisions of the runs are not given")
    table = tables.get("Row margins at wire_scale 1 and 2")
    if not table or table[0] != WIRELOAD_HEADER:
        raise DatasheetError(f"{path}: no table of row margins")

    rows = {}
    for entries in table[1:]:
        if len(entries) != len(WIRELOAD_HEADER):
            raise DatasheetError(f"{path}: row {entries[0]} has {len(entries)} entries")
        rows.setdefault(entries[0], []).append(dict(zip(WIRELOAD_HEADER, entries)))

    lines = []
    for name, places in rows.items():
        try:
            single = [float(place["Margin, 1x"]) for place in places if place["Margin, 1x"]]
            judged = [(float(place["Margin, 2x"]), float(place["Change of margin"]), place)
                      for place in places if place["Margin, 2x"]]
        except ValueError:
            raise DatasheetError(f"{path}: row {name} has an unparsed margin") from None
        if not judged:
            note = places[0]["Note"] or places[0]["Figure, 2x"]
            lines.append([name, places[0]["Limit"], "", "", "", f"not run at 2x ({note})"])
            continue
        loss = min(judged, key=lambda entry: entry[1])
        where = f"{loss[2]['Corner']}, {loss[2]['Temperature (°C)']} °C"
        left = len(places) - len(judged)
        note = f"{left} of {len(places)} lines without a margin at 2x" if left else ""
        lines.append([name, places[0]["Limit"], signed(min(single)) if single else "",
                      signed(min(entry[0] for entry in judged)),
                      f"{signed(loss[1])} at {where}" if loss[1] < 0 else "none", note])
    return match.group(1), match.group(2), lines


def write_margins(root, crossings_path, wireload_path):
    revision, crossings, crossing_rows, quiet = crossing_lines(root / crossings_path)
    doubled, baseline, wire_rows = wireload_lines(root / wireload_path)
    method = (f"The crossing runs were made on revision {revision} and are recorded in "
              f"{crossings_path}. Each is a run of a block's shortest bench on schematic "
              "netlists at wire_scale 1. A figure marked failed comes from a run that stopped, "
              "whose reason is given there.")
    if quiet:
        method += f" The {' and '.join(quiet)} benches print no figure that a row reads."
    text = [
        f".. Generated by scripts/datasheet.py from {crossings_path} and {wireload_path}. "
        "Do not edit.",
        "",
        method,
        "",
        "The row figures at each crossing are listed below.",
        "",
        list_table("Rows at the corner crossings", ["Row", "Bench", "Limit"] + crossings,
                   crossing_rows),
        f"The doubled wire-load runs (wire_scale 2) were made on {doubled}, and are compared "
        f"with the whole run of revision {baseline} at wire_scale 1 in {wireload_path}. The "
        "margin is the distance to the nearer limit, positive when the row is met, and the "
        "least over every corner and temperature that the row names is given. The largest "
        "loss is the most negative change of margin at one corner and temperature.",
        "",
        "The margins with single and doubled wire loads are listed below.",
        "",
        list_table("Row margins with doubled wire loads",
                   ["Row", "Limit", "Least margin, 1x", "Least margin, 2x", "Largest loss",
                    "Note"], wire_rows),
    ]
    return "\n".join(text)


def read_time(path):
    """Wall, user and system seconds from the output of /usr/bin/time -v."""
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no time log") from None
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("User time (seconds):"):
            found["user"] = float(line.split(":")[1])
        elif line.startswith("System time (seconds):"):
            found["system"] = float(line.split(":")[1])
        elif line.startswith("Elapsed (wall clock) time"):
            clock = line.rsplit(" ", 1)[1].split(":")
            try:
                parts = [float(part) for part in clock]
            except ValueError:
                raise DatasheetError(f"{path}: unparsed wall time {line!r}") from None
            found["wall"] = sum(part * 60 ** index for index, part in enumerate(reversed(parts)))
    for key in ("wall", "user", "system"):
        if key not in found:
            raise DatasheetError(f"{path}: no {key} time")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's generated tables.")
    parser.add_argument("--root", default=str(ROOT))
    commands = parser.add_subparsers(dest="command", required=True)

    results = commands.add_parser("results", help="rows and CPU time of a whole run")
    results.add_argument("--report", default=REPORT)
    results.add_argument("--config", default=CONFIG)
    results.add_argument("--revision", required=True,
                         help="revision of the whole run (git rev-parse --short)")
    results.add_argument("--time", help="output of /usr/bin/time -v around the whole CI run")
    results.add_argument("--out", default=OUTPUT)
    results.add_argument("--markdown", action="store_true",
                         help="print the two row tables as Markdown as well")

    margins = commands.add_parser("margins", help="crossings and doubled wire loads")
    margins.add_argument("--crossings", default=CROSSINGS)
    margins.add_argument("--wireload", default=WIRELOAD)
    margins.add_argument("--out", default=MARGINS)
    args = parser.parse_args(argv)

    root = pathlib.Path(args.root)
    try:
        if args.command == "margins":
            (root / args.out).write_text(write_margins(root, args.crossings, args.wireload))
            return 0
        config = read_config(root, args.config)
        run = read_report(root / args.report)
        check_revision(root, args.revision, run.inputs)
        wall = read_time(args.time) if args.time else None
        lines = build_lines(config, run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    text = write_rst(config, run, lines, args.revision, args.report, wall)
    (root / args.out).write_text(text)
    if args.markdown:
        header = columns(config)
        for title, wanted in (("Rows of the specification", True), ("Project rows", False)):
            body = [cells(line, config) for line in lines if line.row.specification == wanted]
            print(f"{title}, revision {args.revision}\n")
            print(markdown_table(header, body))
    return 0


if __name__ == "__main__":
    sys.exit(main())
