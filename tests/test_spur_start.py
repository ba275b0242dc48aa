# =============================================================================
# test_spur_start.py  Ring start lines on the spur decks without the ring
# =============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import spur  # noqa: E402

LINES = [".ic v(vdd)=0.7 v(xbias.ampm)=0.395 v(xbias.enb)=1e-07 v(xbias.ns)=0.1047",
         ".ic v(xbias.vbp)=0.2858 v(ib_vco)=0.2901",
         ".ic v(xvco.bias_gate)=0.2901"]


def test_ring_nodes_are_dropped_and_the_rest_kept_in_order():
    lines = spur.bias_only(LINES)
    items = [item for line in lines for item in line.split()[1:]]
    assert items == ["v(vdd)=0.7", "v(xbias.ampm)=0.395", "v(xbias.enb)=1e-07",
                     "v(xbias.ns)=0.1047", "v(xbias.vbp)=0.2858", "v(ib_vco)=0.2901"]
    assert all(line.startswith(".ic ") for line in lines)
    assert [len(line.split()) - 1 for line in lines] == [4, 2]


def test_another_ring_path_is_dropped_too():
    lines = spur.bias_only([".ic v(xcore.xvco.bias_gate)=0.29 v(vdd)=0.7"], vco="xcore.xvco")
    assert lines == [".ic v(vdd)=0.7"]


@pytest.mark.parametrize("deck", ["spur_search.sp", "spur_run.sp"])
def test_largest_lead_comes_after_the_wake(deck):
    text = (ROOT / "benches" / deck).read_text()
    wake = re.search(r"^Vwake\s+\S+\s+0\s+pwl\(0 0 ([\d.]+)n", text, re.M)
    assert wake, f"no wake source in {deck}"
    assert spur.REF_START - spur.LAG_LIMIT >= float(wake[1]) * 1e-9 - 1e-15
