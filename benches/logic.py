#!/usr/bin/env python3
# =============================================================================
# logic.py  Reset test and self-checking logic bench in Icarus
# =============================================================================

# Both benches simulate the RTL in Icarus; the logic bench closes its loops around
# the loop model with the committed typical parameters (model/params_tt.svh). No
# transistor netlist is simulated, so $SIGNOFF_NETLIST and $SIGNOFF_HEADER are only
# checked to be readable when signoff sets them.

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
PARAMS = ROOT / "model" / "params_tt.svh"
MODEL = [ROOT / "model" / "mitrel_analog.sv"]

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
CASE = re.compile(r"^case (\w+) (pass|fail)\b")
TROUBLE = re.compile(r"^(ERROR|FATAL|Error|Fatal)\b")


class BenchError(Exception):
    pass


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tool(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{pathlib.Path(command[0]).name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n"
                         + (result.stderr or result.stdout)[-2000:])
    return result.stdout


def simulate(folder, top, sources, includes=(), plusargs=()):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [f"-I{path}" for path in includes]
    run_tool(command + [str(path) for path in sources], folder)
    output = run_tool(["vvp", "-n", str(image), *plusargs], folder)

    # an assertion of the model or the bench voids the run
    trouble = [line for line in output.splitlines() if TROUBLE.match(line)]
    if trouble:
        raise BenchError("simulation reported:\n" + "\n".join(trouble[:10]))
    return output


# =============================================================================
# Reading the benches' output
# =============================================================================

def count_unknown(output):
    """unknown_outputs printed by reset_tb, exactly once."""
    figures = [FIGURE.match(line) for line in output.splitlines()]
    figures = [match for match in figures if match and match[1] == "unknown_outputs"]
    if len(figures) != 1:
        raise BenchError(f"reset_tb printed {len(figures)} unknown_outputs lines, not one")
    return int(figures[0][2])


def tally(output):
    """Failures and cases from the case lines, which must agree with the bench's totals."""
    cases, stated = {}, {}
    for line in output.splitlines():
        if line.startswith("case "):
            match = CASE.match(line)
            if not match:
                raise BenchError(f"unreadable case line: {line}")
            if match[1] in cases:
                raise BenchError(f"case {match[1]} reported twice")
            cases[match[1]] = match[2]
        elif (match := FIGURE.match(line)):
            stated[match[1]] = int(match[2])
    failures = sum(result == "fail" for result in cases.values())
    if not cases or stated.get("cases") != len(cases) or stated.get("failures") != failures:
        raise BenchError(f"logic_tb totals {stated} disagree with {len(cases)} case lines")
    return failures, len(cases)


# =============================================================================
# Benches
# =============================================================================

def reset(folder):
    output = simulate(folder, "reset_tb", RTL + [ROOT / "benches" / "reset_tb.sv"])
    unknown = count_unknown(output)
    for line in output.splitlines():
        if line.startswith("unknown "):
            print(line)
    print(f"unknown_outputs = {unknown}")


def logic(folder, params):
    if not params.is_file():
        raise BenchError(f"missing parameter file {params}")
    shutil.copyfile(params, folder / "params.svh")
    output = simulate(folder, "logic_tb", MODEL + RTL + [ROOT / "benches" / "logic_tb.sv"],
                      includes=[folder], plusargs=[f"+out={folder}"])
    failures, cases = tally(output)
    for line in output.splitlines():
        if line.startswith("case ") or line.startswith("  "):
            print(line)
    print(f"failures = {failures}")
    print(f"cases = {cases}")


def main():
    parser = argparse.ArgumentParser(description="Mitrel logic benches in Icarus.")
    parser.add_argument("bench", choices=["reset", "logic"])
    parser.add_argument("--out", help="run folder when signoff does not give one")
    parser.add_argument("--params", default=str(PARAMS),
                        help="model parameters for the logic bench (default: the committed typical)")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.out
                          or ROOT / "build" / "logic" / args.bench).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_children()
    try:
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
            if os.environ.get(name) and not os.access(os.environ[name], os.R_OK):
                raise BenchError(f"{name} is not readable")
        if args.bench == "reset":
            reset(folder)
        else:
            logic(folder, pathlib.Path(args.params).resolve())
    except (BenchError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_children() - start:.1f}")
        return 1
    print(f"cpu_s = {cpu_children() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
