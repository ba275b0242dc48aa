#!/usr/bin/env python3
# =============================================================================
# model_run.py  Compile and run one loop model scenario
# =============================================================================

import argparse
import hashlib
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"

SCENARIOS = ("cold", "spread", "standby", "ramp", "drift", "loop")

# files each scenario must leave behind
OUTPUTS = {
    "cold":    ("summary.txt", "ref.txt", "div.txt", "events.txt"),
    "spread":  ("summary.txt", "ref.txt", "events.txt"),
    "standby": ("summary.txt", "ref.txt", "events.txt"),
    "ramp":    ("summary.txt", "steps.txt", "events.txt"),
    "drift":   ("summary.txt", "ref.txt", "div.txt", "events.txt"),
    "loop":    ("summary.txt", "div.txt"),
}

# simulated time limits (us), generous against the scenarios' own length
STOP_US = {"cold": 2000, "spread": 2500, "standby": 2500, "drift": 5000, "loop": 0}

FAIL_CAUSES = {1: "target above range", 2: "target below range", 3: "trim code below 16",
               4: "trim code above 63", 5: "no lock"}

FAILURE = re.compile(r"^(FATAL|ERROR|.*\berror\b|.*\bsorry\b)", re.I | re.M)

# compiled models of this process, by top, sources and parameters
COMPILED = {}


class ModelError(Exception):
    pass


class CalibrationFailed(ModelError):
    def __init__(self, scenario, cause):
        super().__init__(f"calibration failed in the {scenario} run: cause {cause} "
                         f"({FAIL_CAUSES.get(cause, 'unknown')})")
        self.cause = cause


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sources(scenario, rtl):
    if scenario == "loop":
        return [MODEL / "mitrel_analog.sv", MODEL / "mitrel_loop.sv", pathlib.Path(rtl) / "mash2.sv"]
    rtl_files = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not any(path.name == "mitrel_ctrl.sv" for path in rtl_files):
        raise ModelError(f"no mitrel_ctrl.sv in {rtl}")
    return [MODEL / "mitrel_analog.sv", MODEL / "mitrel_model.sv", *rtl_files]


def read_summary(path):
    summary = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        try:
            summary[name] = float(value)
        except ValueError:
            summary[name] = value
    return summary


def compile_model(folder, scenario, rtl):
    """Compile the scenario's top with folder's params.svh, or reuse the same compile.

    Every scenario of a corner runs the same sources with the same parameters,
    so the first compile serves the rest. A changed source or parameter file
    gives a new compile."""
    top = "mitrel_loop" if scenario == "loop" else "mitrel_model"
    files = [pathlib.Path(path).resolve() for path in sources(scenario, rtl)]
    digest = hashlib.sha256(top.encode())
    for path in [folder / "params.svh", *files]:
        digest.update(str(path.name).encode())
        digest.update(path.read_bytes())
    key = digest.hexdigest()
    if key in COMPILED and COMPILED[key].is_file():
        (folder / "compile.log").write_text(f"compiled model reused: {COMPILED[key]}\n")
        return COMPILED[key]

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(folder / "model.vvp"),
         *map(str, files)],
        cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or FAILURE.search(compiled.stdout + compiled.stderr):
        raise ModelError(f"model does not compile (see {folder / 'compile.log'}):\n"
                         + (compiled.stdout + compiled.stderr)[-2000:])
    COMPILED[key] = folder / "model.vvp"
    return COMPILED[key]


def ramp_limit(plusargs):
    legs = 4 if "ramp_b" in plusargs else 2
    return 1000 + legs * 1000 * float(plusargs.get("ramp_ms", 2.0)) + 500


def run(folder, scenario, params, plusargs=None, rtl=RTL):
    """Compile and run one scenario in folder; returns summary, output files and CPU time."""
    if scenario not in SCENARIOS:
        raise ModelError(f"unknown scenario {scenario}")
    plusargs = dict(plusargs or {})
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = pathlib.Path(params)
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")
    shutil.copyfile(params, folder / "params.svh")
    for name in set(OUTPUTS[scenario]) | {"div.txt", "ref.txt", "steps.txt", "events.txt"}:
        (folder / name).unlink(missing_ok=True)

    cpu_start = children_cpu()
    model = compile_model(folder, scenario, rtl)

    if scenario != "loop":
        plusargs["scenario"] = scenario
        stop = ramp_limit(plusargs) if scenario == "ramp" else STOP_US[scenario]
        plusargs.setdefault("stop_us", stop)
    plusargs["out"] = "."
    arguments = [f"+{name}" if value is True else f"+{name}={value}"
                 for name, value in plusargs.items()]
    simulated = subprocess.run(["vvp", "-n", str(model), *arguments], cwd=folder,
                               capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / "model.log").write_text(log)
    cpu = children_cpu() - cpu_start
    if simulated.returncode != 0 or FAILURE.search(log):
        raise ModelError(f"model run failed (exit {simulated.returncode}, see "
                         f"{folder / 'model.log'}):\n" + log[-2000:])

    files = {}
    for name in OUTPUTS[scenario]:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise ModelError(f"the {scenario} run wrote no {name}")
        files[name] = path
    summary = read_summary(files["summary.txt"])
    if summary.get("assertions") != 0.0:
        raise ModelError(f"the {scenario} run did not report a clean finish")
    cause = int(summary.get("fail_cause", 0))
    if cause:
        raise CalibrationFailed(scenario, cause)
    return {"summary": summary, "files": files, "cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description="run one loop model scenario")
    parser.add_argument("folder")
    parser.add_argument("scenario", choices=SCENARIOS)
    parser.add_argument("params", help="parameter include (.svh)")
    parser.add_argument("plusargs", nargs="*", help="+name=value or +name")
    parser.add_argument("--rtl", default=str(RTL))
    args = parser.parse_args()

    plusargs = {}
    for item in args.plusargs:
        if not item.startswith("+"):
            parser.error(f"plusarg {item} does not start with +")
        name, _, value = item[1:].partition("=")
        plusargs[name] = value if value else True
    try:
        result = run(args.folder, args.scenario, args.params, plusargs, args.rtl)
    except ModelError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    for name, value in result["summary"].items():
        print(f"{name} = {value}")
    print(f"cpu_s = {result['cpu_s']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
