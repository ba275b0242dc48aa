# =============================================================================
# test_rtl_bench.py  Output reading of the logic bench and reset test
# =============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logicbench", ROOT / "benches" / "logic.py")
logicbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logicbench)


def read(name):
    return (CASES / name).read_text()


def test_tally_known_answer():
    assert logicbench.tally(read("two_of_three.txt")) == (1, 3)


def test_tally_all_pass():
    assert logicbench.tally(read("all_pass.txt")) == (0, 2)


@pytest.mark.parametrize("name", ["totals_disagree.txt", "no_totals.txt", "twice.txt",
                                  "garbled_case.txt", "empty.txt"])
def test_tally_refuses(name):
    with pytest.raises(logicbench.BenchError):
        logicbench.tally(read(name))


def test_unknown_known_answer():
    assert logicbench.count_unknown("check x: 2 unknown\nunknown_outputs = 2\n") == 2
    assert logicbench.count_unknown("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = 1\nunknown_outputs = 0\n",
                                  "unknown_outputs = many\n"])
def test_unknown_refuses(text):
    with pytest.raises(logicbench.BenchError):
        logicbench.count_unknown(text)
