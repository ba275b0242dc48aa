# =============================================================================
# test_flowcpu.py  CPU of the logic flow's steps and router passes
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGS = ROOT / "tests" / "cases" / "flow_cpu"
sys.path.insert(0, str(ROOT / "scripts"))

import flowcpu  # noqa: E402
from flowcpu import ReportError  # noqa: E402

ROUTE = (LOGS / "5_2_route.log").read_text()
GRT = (LOGS / "5_1_grt.log").read_text()


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_step_cpu_adds_user_and_system():
    assert flowcpu.step_cpu(GRT) == pytest.approx(288.49)


def test_groups_sum_their_steps_and_skip_unfinished_logs():
    groups = flowcpu.stage_cpu(LOGS)
    assert groups["synthesis"] == pytest.approx(2.21 + 19.72)
    assert groups["detailed_route"] == pytest.approx(2379.93)
    assert groups["finishing"] == pytest.approx(15.05 + 27.93)


def test_pin_access_takes_the_line_after_its_end():
    assert flowcpu.pin_access_cpu(GRT) == 267


def test_router_passes_in_order_with_hours():
    passes = flowcpu.router_passes(ROUTE)
    assert passes == [(0, "optimization", 968, 1437), (1, "optimization", 882, 174),
                      (2, "guides tiles", 3601, 0)]


def test_table_names_every_pass():
    lines = flowcpu.table(LOGS)
    assert lines[-1].split()[-1] == "0"
    assert sum("router pass" in line for line in lines) == 3


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

def test_log_without_cpu_line_is_refused():
    with pytest.raises(ReportError):
        flowcpu.step_cpu("Elapsed time: 0:01.00[h:]min:sec.\n")


def test_pass_without_count_is_refused():
    cut = ROUTE.replace("[INFO DRT-0199]   Number of violations = 174.\n", "")
    with pytest.raises(ReportError):
        flowcpu.router_passes(cut)


def test_route_without_passes_is_refused():
    with pytest.raises(ReportError):
        flowcpu.router_passes("[INFO DRT-0198] Complete detail routing.\n")


def test_unfinished_pin_access_is_refused():
    with pytest.raises(ReportError):
        flowcpu.pin_access_cpu(GRT.replace("Complete pin access", "Start pin access"))


def test_missing_group_is_refused(tmp_path):
    for path in LOGS.glob("*.log"):
        if not path.name.startswith("4_"):
            shutil.copy(path, tmp_path)
    with pytest.raises(ReportError):
        flowcpu.stage_cpu(tmp_path)


def test_command_line_fails_on_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flowcpu.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "flowcpu:" in result.stderr
