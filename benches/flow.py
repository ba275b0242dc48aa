#!/usr/bin/env python3
# =============================================================================
# flow.py  Stock ORFS asap7 flow of mitrel_ctrl
# =============================================================================

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flowcpu  # noqa: E402
from flowmeas import ReportError, figures  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "mitrel_ctrl.sdc"
REPORT = ROOT / "scripts" / "flowreport.tcl"
STAGE = pathlib.Path("asap7") / "mitrel_ctrl" / "base"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


class BenchError(Exception):
    pass


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tool(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, env=env)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text()[-3000:]
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return pathlib.Path(log).read_text()


def orfs(flow_home, work, cores, *targets, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"MITREL_ROOT={ROOT}", f"NUM_CORES={cores}", *targets]
    return run_tool(command, log)


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"missing or empty {path}")
    return path


# =============================================================================
# Flow and corner timing
# =============================================================================

def libraries(flow_home, work, folder):
    """Liberty lists of the two corners, as config.mk resolves them."""
    output = orfs(flow_home, work, 1, *(f"print-{name}" for name in CORNERS.values()),
                  log=folder / "libraries.log")
    lists = {}
    for corner, name in CORNERS.items():
        match = re.search(rf"^{name}: (.+)$", output, re.MULTILINE)
        if not match:
            raise BenchError(f"make printed no {name}")
        lists[corner] = [need(pathlib.Path(path)) for path in match[1].split()]
    return lists


def run_flow(flow_home, folder, cores):
    work = folder / "orfs"
    results, logs = work / "results" / STAGE, work / "logs" / STAGE
    orfs(flow_home, work, cores, str(logs / "6_report.log"), log=folder / "orfs.log")

    route_log = need(logs / "5_2_route.log").read_text()
    odb, spef = need(results / "6_final.odb"), need(results / "6_final.spef")

    reports = {}
    for corner, files in libraries(flow_home, work, folder).items():
        env = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBS=" ".join(map(str, files)),
                   FLOW_ODB=str(odb), FLOW_SPEF=str(spef), FLOW_SDC=str(SDC))
        reports[corner] = run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT)],
                                   folder / f"timing_{corner}.log", env=env)
    return figures(route_log, reports) | step_figures(logs, folder)


# =============================================================================
# Step CPU
# =============================================================================

def step_figures(logs, folder):
    """CPU of the flow's step groups, pin access and router passes."""
    (folder / "flow_cpu.txt").write_text("\n".join(flowcpu.table(logs)) + "\n")
    result = {f"cpu_s_{group}": cpu for group, cpu in flowcpu.stage_cpu(logs).items()}
    result["cpu_s_pin_access"] = flowcpu.pin_access_cpu(need(logs / "5_1_grt.log").read_text())
    passes = flowcpu.router_passes(need(logs / "5_2_route.log").read_text())
    result["router_passes"] = len(passes)
    result["first_pass_violations"] = passes[0][3]
    result["cpu_s_first_two_passes"] = sum(cpu for _, _, cpu, _ in passes[:2])
    return result


def main():
    parser = argparse.ArgumentParser(description="Mitrel logic through the stock ORFS flow.")
    parser.add_argument("--out", help="run folder when signoff does not give one")
    parser.add_argument("--cores", type=int, default=1, help="NUM_CORES of the flow (default 1)")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.out
                          or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_children()
    try:
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
            if os.environ.get(name) and not os.access(os.environ[name], os.R_OK):
                raise BenchError(f"{name} is not readable")
        flow_home = pathlib.Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise BenchError(f"FLOW_HOME ({flow_home}) holds no ORFS Makefile")
        result = run_flow(flow_home, folder, args.cores)
    except (BenchError, ReportError, flowcpu.ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_children() - start:.1f}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_children() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
