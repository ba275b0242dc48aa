# =============================================================================
# test_runcounts.py  Solver counts summed from deck logs
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import runcounts  # noqa: E402

RUSAGE = """Total iterations = 17842
Transient iterations = 17357
Circuit Equations = 368
Transient timepoints = 8083
Accepted timepoints = 8083
Transient iterations for the last time point = 0
"""


def test_one_log():
    assert runcounts.log_counts(RUSAGE) == {"timepoints": 8083, "iterations": 17357}


def test_log_without_rusage():
    assert runcounts.log_counts("Note: Simulation executed from .control section\n") is None


def test_folder_sums_deck_logs_only(tmp_path):
    for name in ("ripple", "search"):
        (tmp_path / f"{name}.sp").write_text("* deck\n")
        (tmp_path / f"{name}.log").write_text(RUSAGE)
    (tmp_path / "tune.sp").write_text("* deck\n")
    (tmp_path / "tune.log").write_text("no counts here\n")
    (tmp_path / "command.log").write_text(RUSAGE)
    total = runcounts.folder_counts(tmp_path)
    assert total == {"timepoints": 16166, "iterations": 34714, "counted": 2, "uncounted": 1}


def test_printed_names(tmp_path, capsys):
    (tmp_path / "a.sp").write_text("* deck\n")
    (tmp_path / "a.log").write_text(RUSAGE)
    runcounts.print_counts(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["timepoints = 8083", "iterations = 17357", "counted_logs = 1",
                     "uncounted_logs = 0"]
