# =============================================================================
# test_ringstart.py  Operating point parsing and .ic lines of the ring start
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ringstart  # noqa: E402
from ringstart import StartError, ic_lines, parse_op  # noqa: E402

PRINTED = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ib_cp = 3.8592984582e-01
ib_vco = 2.9155467588e-01
n.xbias.nn1#di = 8.2191677977e-09
vdd#branch = -1.2345e-04
xbias.vbn = 3.6994000000e-01
xbias.vbp = 2.8575200000e-01
xbias.xamp.tail = 1.2000000000e-01
xvco.bias_gate = 2.9155400000e-01
xvco.nbias = 1.3e-07
"""


def test_parse_keeps_nodes_and_drops_device_internals():
    values = parse_op(PRINTED)
    assert values["xbias.vbn"] == pytest.approx(0.36994)
    assert values["xvco.bias_gate"] == pytest.approx(0.291554)
    assert not any("#" in name for name in values)
    assert "temp" not in values


@pytest.mark.parametrize("text", ["", "DC solution failed -\n", "xbias.vbn = nan\n",
                                  "xbias.vbn = 3.6e-01x\n"])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(StartError):
        parse_op(text)


def test_lines_at_the_top_of_the_vco_bench():
    lines = ic_lines(parse_op(PRINTED), 0.7)
    assert all(line.startswith(".ic ") for line in lines)
    text = " ".join(lines)
    assert "v(vdd)=0.7 " in text
    assert "v(xbias.vbn)=0.36994" in text
    assert "v(xbias.xamp.tail)=0.12" in text
    assert "v(ib_vco)=0.291555" in text
    assert text.endswith("v(xvco.bias_gate)=0.291554")
    assert "nbias" not in text and "ib_cp" not in text


def test_lines_inside_mitrel_core():
    text = " ".join(ic_lines(parse_op(PRINTED), 0.7, bias="xcore.xbias", vco="xcore.xvco"))
    assert "v(xcore.xbias.vbp)=0.285752" in text
    assert "v(xcore.ib_vco)=0.291555" in text
    assert "v(xcore.xvco.bias_gate)=0.291554" in text
    assert "v(xbias." not in text and " v(ib_vco)" not in text


def test_lines_are_short():
    lines = ic_lines(parse_op(PRINTED), 0.7)
    assert max(line.count("v(") for line in lines) == ringstart.ENTRIES


@pytest.mark.parametrize("drop", ["xvco.bias_gate", "ib_vco"])
def test_lines_need_the_filter_and_its_feed(drop):
    values = parse_op(PRINTED)
    del values[drop]
    with pytest.raises(StartError):
        ic_lines(values, 0.7)


def test_lines_need_the_bias_cell():
    values = {name: value for name, value in parse_op(PRINTED).items()
              if not name.startswith("xbias.")}
    with pytest.raises(StartError):
        ic_lines(values, 0.7)


def test_lines_refuse_a_node_outside_the_supply():
    values = parse_op(PRINTED)
    values["xvco.bias_gate"] = -0.7
    with pytest.raises(StartError):
        ic_lines(values, 0.7)
