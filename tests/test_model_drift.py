# =============================================================================
# test_model_drift.py  Model pump and presets follow the temperature
# =============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_run  # noqa: E402
import modelmeas  # noqa: E402

PARAMS = ROOT / "model" / "params_tt.svh"
DRIFT  = {"ratio": 20.0, "temp": 25, "ramp_a": 125, "ramp_ms": 0.1}


def scaled_params(folder, factor):
    """params_tt.svh with the pump table at 125 C multiplied by factor."""
    text = PARAMS.read_text()
    found = re.search(r"(?m)^real P_ICP \[0:191\] = '\{(.*)\};$", text)
    values = [float(word) for word in found[1].split(",")]
    values[128:] = [value * factor for value in values[128:]]
    body = ", ".join(f"{value:.10g}" for value in values)
    path = Path(folder) / "params_scaled.svh"
    path.write_text(text.replace(found[0], f"real P_ICP [0:191] = '{{{body}}};"))
    return path


def drift_bandwidth(folder, params):
    folders = []
    for step in (0, 20):
        result = model_run.run(Path(folder) / f"step_{step}", "drift", params,
                               {**DRIFT, "step_ps": step})
        assert result["summary"]["temp_end"] == pytest.approx(125.0)
        assert result["summary"]["lock_losses"] == 0
        folders.append(result["files"]["summary.txt"].parent)
    return modelmeas.bandwidth(*folders)["bandwidth_hz"]


def test_drift_bandwidth_follows_the_pump_table_of_the_end_temperature(tmp_path):
    plain = drift_bandwidth(tmp_path / "plain", PARAMS)
    doubled = drift_bandwidth(tmp_path / "doubled", scaled_params(tmp_path, 2.0))
    assert 3e6 < plain < 8e6
    # the bandwidth grows with the pump current, a little less than in proportion
    assert 1.5 < doubled / plain < 2.1
