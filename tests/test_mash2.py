# =============================================================================
# test_mash2.py  Runs the mash2 self-check in Icarus
# =============================================================================

import pathlib
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_mash2():
    with tempfile.TemporaryDirectory() as folder:
        image = pathlib.Path(folder) / "test_mash2.vvp"
        subprocess.run(
            ["iverilog", "-g2012", "-o", str(image),
             str(ROOT / "rtl" / "mash2.sv"), str(ROOT / "tests" / "test_mash2.sv")],
            check=True)
        run = subprocess.run(["vvp", "-n", str(image)],
                             capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0
    assert "PASS" in run.stdout.splitlines()
