# =============================================================================
# test_model_refusal.py  Model stops on a refused register write
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_run  # noqa: E402

PARAMS = ROOT / "model" / "params_tt.svh"


def test_refused_trim_target_stops_the_run(tmp_path):
    with pytest.raises(model_run.ModelError, match="refused the value 8000"):
        model_run.run(tmp_path, "cold", PARAMS, {"trim_target": 8000})
