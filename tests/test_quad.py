# =============================================================================
# test_quad.py  Time steps of the quadrature bench
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import quad  # noqa: E402


def test_every_run_takes_50_steps_a_cycle():
    assert 1 / (quad.FVCO * quad.STEP) >= 50
    assert 1 / (quad.FVCO_FAST * quad.STEP_FAST) >= 50
