#!/usr/bin/env python3
# =============================================================================
# trim_range.py  Loop bandwidth against TRIM_TARGET in the model
# =============================================================================

import argparse
import concurrent.futures
import csv
import dataclasses
import importlib.util
import json
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402
import modelfit  # noqa: E402
import modelmeas  # noqa: E402
from wireload import ReportError, load_config, revision  # noqa: E402

_spec = importlib.util.spec_from_file_location("modelbench", ROOT / "benches" / "model.py")
modelbench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(modelbench)

CONFIG     = "signoff/mitrel.toml"
RUNS       = "build/trim_range"
CORNERS    = ("tt", "ss", "ff")
START      = 16384
STOP       = 65535
STEP       = 4096
RESOLUTION = 64
ROUNDING   = 256

BANDWIDTH_ROWS = ("bandwidth_low", "bandwidth_high")
BOUNDS         = re.compile(r"(localparam\s+logic\s+\[15:0\]\s+TRIM_TARGET_(LOWEST|HIGHEST)\s*=\s*)16'd\d+")
FIGURE         = re.compile(r"^(\w+) = (-?[\d.eE+-]+)\s*$")

# figures of the whole model run printed for each end of the range
END_FIGURES = ("bw_min_mhz", "bw_max_mhz", "peaking_db", "relock_us", "ssc_jitter_ps",
               "ssc_dev_min_pct", "ssc_dev_max_pct", "ramp_cal_failures", "ramp_lock_losses",
               "ramp_fine_min", "ramp_fine_max", "drift_bw_min_mhz", "drift_bw_max_mhz",
               "drift_peaking_db")


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Ratio:
    ratio: float
    code: int = None
    cause: int = 0
    bandwidth: float = None
    peaking: float = None


@dataclasses.dataclass
class Point:
    corner: str
    target: int
    ratios: list

    def calibrated(self):
        return all(item.cause == 0 and item.code is not None for item in self.ratios)

    def bandwidths(self):
        if not self.calibrated():
            return None
        values = [item.bandwidth for item in self.ratios]
        return min(values), max(values)

    def calibrates(self, low, high):
        spread = self.bandwidths()
        return spread is not None and spread[0] >= low and spread[1] <= high

    def verdict(self, low, high):
        causes = sorted({item.cause for item in self.ratios if item.cause})
        if causes:
            return "cause " + ", ".join(str(cause) for cause in causes)
        least, most = self.bandwidths()
        if least < low:
            return "bandwidth low"
        if most > high:
            return "bandwidth high"
        return "calibrates"


def bandwidth_limits(config):
    rows = {row.name: row for row in config.rows}
    missing = [name for name in BANDWIDTH_ROWS if name not in rows]
    if missing:
        raise ReportError(f"no row {missing[0]} in the configuration")
    low, high = rows["bandwidth_low"].minimum, rows["bandwidth_high"].maximum
    if low is None or high is None:
        raise ReportError("the bandwidth rows give no lower and upper limit")
    return low, high


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def register_bounds(rtl=ROOT / "rtl"):
    """TRIM_TARGET_LOWEST and TRIM_TARGET_HIGHEST of the register port."""
    found = {match[2]: int(match[0].rsplit("'d", 1)[1])
             for match in BOUNDS.finditer((pathlib.Path(rtl) / "regs.sv").read_text())}
    if sorted(found) != ["HIGHEST", "LOWEST"]:
        raise ReportError(f"{rtl}/regs.sv does not hold TRIM_TARGET_LOWEST and TRIM_TARGET_HIGHEST")
    return found["LOWEST"], found["HIGHEST"]


def open_rtl(folder, rtl=ROOT / "rtl"):
    """A copy of rtl/ whose register port takes every TRIM_TARGET from 1 to 65535.

    The sweep must run targets that the port refuses, because the range that it
    finds is what sets the port's bounds."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(rtl, folder)
    path = folder / "regs.sv"
    text = path.read_text()
    values = {"LOWEST": "16'd1", "HIGHEST": "16'd65535"}
    found = [match[2] for match in BOUNDS.finditer(text)]
    if sorted(found) != ["HIGHEST", "LOWEST"]:
        raise ReportError(f"{rtl / 'regs.sv'} does not hold TRIM_TARGET_LOWEST and "
                          f"TRIM_TARGET_HIGHEST once each")
    path.write_text(BOUNDS.sub(lambda match: match[1] + values[match[2]], text))
    return folder


def load_point(path, corner, target):
    data = json.loads(pathlib.Path(path).read_text())
    if data.get("corner") != corner or data.get("target") != target:
        raise ReportError(f"{path} holds another point")
    return Point(corner, target, [Ratio(**item) for item in data["ratios"]])


def save_point(path, point):
    pathlib.Path(path).write_text(json.dumps(
        {"corner": point.corner, "target": point.target,
         "ratios": [dataclasses.asdict(item) for item in point.ratios]}, indent=1) + "\n")


def run_point(folder, params, rtl, corner, target):
    """Cold-start pairs at every ratio of the model bench at one TRIM_TARGET."""
    ratios, before = [], children_cpu()
    for ratio in modelbench.RATIOS:
        base = pathlib.Path(folder) / f"target_{target}" / modelbench.ratio_label(ratio)
        item = Ratio(ratio)
        plusargs = {"ratio": ratio, "trim_target": target}
        try:
            still = model_run.run(base / "still", "cold", params, {**plusargs, "step_ps": 0}, rtl)
            step = model_run.run(base / "step", "cold", params,
                                 {**plusargs, "step_ps": modelbench.STEP_PS}, rtl)
        except model_run.CalibrationFailed as error:
            item.cause = error.cause
            ratios.append(item)
            continue
        except model_run.ModelError as error:
            raise ReportError(f"{corner}, TRIM_TARGET {target}, N = {ratio:g}: {error}")
        try:
            response = modelmeas.bandwidth(base / "still", base / "step")
        except modelmeas.MeasureError as error:
            raise ReportError(f"{corner}, TRIM_TARGET {target}, N = {ratio:g}: {error}")
        item.code = int(still["summary"]["trim"])
        item.bandwidth = float(response["bandwidth_hz"]) / 1e6
        item.peaking = float(response["peaking_db"])
        ratios.append(item)

        # the records are large and read once
        for run in (base / "still", base / "step"):
            for name in ("ref.txt", "div.txt"):
                (run / name).unlink(missing_ok=True)
    found = Point(corner, target, ratios)
    (pathlib.Path(folder) / f"target_{target}").mkdir(parents=True, exist_ok=True)
    save_point(pathlib.Path(folder) / f"target_{target}" / "point.json", found)
    return found, children_cpu() - before


def grid(start=START, stop=STOP, step=STEP):
    targets = list(range(start, stop + 1, step))
    if targets[-1] != stop:
        targets.append(stop)
    return targets


def search_range(evaluate, targets, resolution=RESOLUTION):
    """Lowest and highest target that calibrates, to within resolution.

    evaluate(target) returns True where the target calibrates. The grid must show
    one run of calibrating targets, whose edges are then bisected."""
    passing = [index for index, target in enumerate(targets) if evaluate(target)]
    if not passing:
        raise ReportError("no target of the grid calibrates")
    if passing != list(range(passing[0], passing[-1] + 1)):
        raise ReportError("the calibrating targets of the grid are not one interval")

    def edge(good, bad):
        while abs(good - bad) > resolution:
            middle = (good + bad) // 2
            if evaluate(middle):
                good = middle
            else:
                bad = middle
        return good

    first, last = passing[0], passing[-1]
    low = targets[first] if first == 0 else edge(targets[first], targets[first - 1])
    high = targets[last] if last == len(targets) - 1 else edge(targets[last], targets[last + 1])
    return low, high


def legal_bounds(ranges, rounding=ROUNDING):
    """The range that calibrates at every corner, rounded inward to a multiple of rounding."""
    low = max(low for low, _ in ranges.values())
    high = min(high for _, high in ranges.values())
    low = -(-low // rounding) * rounding
    high = high // rounding * rounding
    if low > high:
        raise ReportError("no TRIM_TARGET calibrates at every corner")
    return low, high


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def bench_cpu(log):
    """CPU time that the model bench printed in its own log."""
    values = [float(match[2]) for match in map(FIGURE.match, log.splitlines())
              if match and match[1] == "cpu_s"]
    if len(values) != 1:
        raise ReportError(f"the model bench printed {len(values)} cpu_s figures, not one")
    return values[0]


def measure(corner, out, config, signoff, reuse):
    """The model bench at the corner through signoff sim; its folder and CPU time."""
    bench = out / corner / "spec" / "model" / corner
    if not (reuse and (bench / "measurements.json").is_file()):
        with open(out / f"model_{corner}.log", "w") as stream:
            subprocess.run([signoff, "sim", config, "model", "--corner", corner,
                            "--out", str(out / corner)], cwd=ROOT, stdout=stream,
                           stderr=subprocess.STDOUT, check=False)
    for name in ("measurements.json", "command.log"):
        if not (bench / name).is_file():
            raise ReportError(f"{corner}: the model bench left no {name} in {bench}")
    return bench, bench_cpu((bench / "command.log").read_text(errors="replace"))


def sweep_corner(corner, out, config, signoff, reuse, limits, targets, resolution, command):
    bench, measure_cpu = measure(corner, out, config, signoff, reuse)
    folder = out / f"sweep_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    params = modelfit.fit(modelfit.load_measurements(bench / "measurements.json"))
    if not (reuse and (folder / "params.svh").is_file()):
        modelfit.write_params(params, folder / "params.svh", command, corner)
    rtl = open_rtl(folder / "rtl")

    points, cpu = {}, [0.0]

    def evaluate(target):
        saved = folder / f"target_{target}" / "point.json"
        if target not in points and reuse and saved.is_file():
            points[target] = load_point(saved, corner, target)
        if target not in points:
            points[target], seconds = run_point(folder, folder / "params.svh", rtl, corner, target)
            cpu[0] += seconds
        return points[target].calibrates(*limits)

    low, high = search_range(evaluate, targets, resolution)
    return {"corner": corner, "low": low, "high": high, "points": points,
            "measure_cpu_s": measure_cpu, "sweep_cpu_s": cpu[0], "params": folder / "params.svh"}


def check_ends(corner, params, bounds, out):
    """Every scenario of the model bench at both ends of the legal range, on rtl/ itself."""
    figures, cpu = {}, 0.0
    for target in bounds:
        found, seconds, problems = modelbench.run_model(out / f"ends_{corner}" / str(target),
                                                        params, target)
        cpu += seconds
        if problems:
            raise ReportError(f"{corner}, TRIM_TARGET {target}: " + "; ".join(problems))
        figures[target] = {name: found.get(name) for name in END_FIGURES}
    return figures, cpu


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def write_points(path, results, limits, command):
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by {command}\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "target", "ratio", "code", "cause", "bandwidth_mhz",
                         "peaking_db", "verdict"])
        for result in results:
            for target in sorted(result["points"]):
                point = result["points"][target]
                for item in point.ratios:
                    writer.writerow([point.corner, target, f"{item.ratio:g}",
                                     "" if item.code is None else item.code, item.cause,
                                     "" if item.bandwidth is None else f"{item.bandwidth:.4f}",
                                     "" if item.peaking is None else f"{item.peaking:.3f}",
                                     point.verdict(*limits)])


def cell(point, limits):
    if point is None:
        return ""
    spread = point.bandwidths()
    if spread is None:
        return point.verdict(*limits)
    codes = sorted({item.code for item in point.ratios})
    code = f"{codes[0]}" if len(codes) == 1 else f"{codes[0]}-{codes[-1]}"
    return f"{spread[0]:.2f}-{spread[1]:.2f} ({code})"


def rst_table(header, rows):
    widths = [max(len(str(line[k])) for line in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def join(words):
        return "  ".join(f"{str(word):<{width}}" for word, width in zip(words, widths)).rstrip()
    return "\n".join([rule, join(header), rule] + [join(line) for line in rows] + [rule])


def report(results, limits, bounds, targets):
    corners = [result["corner"] for result in results]
    rows = [[result["corner"], result["low"], result["high"],
             cell(result["points"][result["low"]], limits),
             cell(result["points"][result["high"]], limits)] for result in results]
    lines = ["Range per corner", "",
             rst_table(["Corner", "Lowest", "Highest", "At lowest (MHz, code)",
                        "At highest (MHz, code)"], rows), ""]
    table = []
    for target in targets:
        table.append([target] + [cell(result["points"].get(target), limits) for result in results])
    lines += ["Bandwidth against TRIM_TARGET", "",
              rst_table(["TRIM_TARGET"] + corners, table), ""]
    lines += [f"legal_lowest = {bounds[0]}", f"legal_highest = {bounds[1]}"]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Model bandwidth against TRIM_TARGET at each corner.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--out", default=RUNS)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--start", type=int, default=START)
    parser.add_argument("--stop", type=int, default=STOP)
    parser.add_argument("--step", type=int, default=STEP)
    parser.add_argument("--resolution", type=int, default=RESOLUTION)
    parser.add_argument("--reuse", action="store_true",
                        help="take the measurements and sweep points of an earlier run in --out")
    parser.add_argument("--ends", action="store_true",
                        help="run every model scenario at both ends of the legal range")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args()

    command = "python3 scripts/trim_range.py " + " ".join(sys.argv[1:])
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corners = [corner for corner in args.corners.split(",") if corner]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        limits = bandwidth_limits(load_config(args.config))
        targets = grid(args.start, args.stop, args.step)
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(sweep_corner, corner, out, args.config, args.signoff, args.reuse,
                                limits, targets, args.resolution, command) for corner in corners]
            results = [job.result() for job in jobs]
        ranges = {result["corner"]: (result["low"], result["high"]) for result in results}
        bounds = legal_bounds(ranges)
        register = register_bounds()
        inside = max(low for low, _ in ranges.values()) <= register[0] \
            and register[1] <= min(high for _, high in ranges.values())
        write_points(out / "trim_range.csv", results, limits, command)
        print(f"revision = {revision()}")
        print(report(results, limits, bounds, targets))
        print(f"register_lowest = {register[0]}")
        print(f"register_highest = {register[1]}")
        print(f"register_inside = {int(inside)}")
        for result in results:
            print(f"measure_cpu_s_{result['corner']} = {result['measure_cpu_s']:.1f}")
            print(f"sweep_cpu_s_{result['corner']} = {result['sweep_cpu_s']:.1f}")
        sys.stdout.flush()

        # The ends run on rtl/ itself, which would keep the reset value after a refused write.
        ends, ends_cpu = {}, 0.0
        if args.ends:
            if not inside:
                raise ReportError(f"the register's bounds {register[0]} and {register[1]} are not "
                                  f"inside the range that calibrates at every corner")
            with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
                jobs = {result["corner"]: pool.submit(check_ends, result["corner"], result["params"],
                                                      register, out) for result in results}
                for corner, job in jobs.items():
                    ends[corner], seconds = job.result()
                    ends_cpu += seconds
            for corner, figures in ends.items():
                for target, values in figures.items():
                    for name, value in values.items():
                        print(f"end_{corner}_{target}_{name} = {value}")
            print(f"ends_cpu_s = {ends_cpu:.1f}")
        (out / "trim_range.json").write_text(json.dumps(
            {"revision": revision(), "command": command, "limits_mhz": limits,
             "bounds": bounds, "register": register, "ranges": ranges,
             "ends": {corner: {str(t): v for t, v in f.items()} for corner, f in ends.items()}},
            indent=1) + "\n")
    except ReportError as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1
    finally:
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"cpu_s = {end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
