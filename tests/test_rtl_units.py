# =============================================================================
# test_rtl_units.py  Icarus self-checks of the logic modules
# =============================================================================

import pathlib
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))

BENCHES = ["regs", "serial_multiply", "band_search", "cp_trim", "lock_detect", "track", "spread_profile", "standby"]


def simulate(bench):
    with tempfile.TemporaryDirectory() as folder:
        image = pathlib.Path(folder) / f"{bench}.vvp"
        build = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tests" / "rtl"), "-s", f"{bench}_tb", "-o", str(image),
             *map(str, RTL), str(ROOT / "tests" / "rtl" / f"{bench}_tb.sv")],
            capture_output=True, text=True)
        assert build.returncode == 0, build.stderr
        return subprocess.run(["vvp", "-n", str(image)],
                              capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("bench", BENCHES)
def test_module(bench):
    run = simulate(bench)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "PASS" in run.stdout.splitlines()


def test_logic_fault_applies():
    path = ROOT / "tests" / "faults" / "lock_window_reset.patch"
    assert path.read_text().lower().startswith("deliberate test bug")
    check = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(path)],
                           cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr
