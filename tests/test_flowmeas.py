# =============================================================================
# test_flowmeas.py  Route and corner reports of the logic flow
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flowmeas  # noqa: E402
from flowmeas import ReportError  # noqa: E402

SLOW = (CASES / "flow_timing_slow.log").read_text()
FAST = (CASES / "flow_timing_fast.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_slow_corner_in_ns_and_mw():
    report = flowmeas.corner_report(SLOW, "slow")
    assert report["setup_slack_ns"] == pytest.approx(0.492336)
    assert report["hold_slack_ns"] == pytest.approx(0.063076)
    assert report["unrouted_nets"] == 0
    assert report["area_um2"] == pytest.approx(1534)
    assert report["power_mw"] == pytest.approx(0.2936297)


def test_negative_slack_keeps_its_sign():
    report = flowmeas.corner_report(FAST, "fast")
    assert report["hold_slack_ns"] == pytest.approx(-0.00425)
    assert report["setup_slack_ns"] == pytest.approx(1.2105)


def test_time_unit_in_ns_is_not_scaled():
    report = flowmeas.corner_report(SLOW.replace(" time 1ps", " time 1ns"), "slow")
    assert report["setup_slack_ns"] == pytest.approx(492.336)


def test_time_unit_of_ten_ps():
    report = flowmeas.corner_report(SLOW.replace(" time 1ps", " time 10ps"), "slow")
    assert report["setup_slack_ns"] == pytest.approx(4.92336)


def test_last_router_count_is_taken():
    assert flowmeas.route_violations(ROUTE) == 3
    rising = ROUTE.replace("= 412.", "= 0.").replace("= 3.", "= 412.")
    assert flowmeas.route_violations(rising) == 412


def test_figures_of_both_corners():
    result = flowmeas.figures(ROUTE, {"slow": SLOW, "fast": FAST})
    assert result["route_violations"] == 3 + 2
    assert result["setup_slack_slow_ns"] == pytest.approx(0.492336)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.063076)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.2105)
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.00425)
    assert result["power_slow_mw"] == pytest.approx(0.2936297)
    assert result["power_fast_mw"] == pytest.approx(0.4236297)


def test_unrouted_nets_worst_of_either_order():
    swapped_slow = SLOW.replace("unrouted nets 0", "unrouted nets 5")
    swapped_fast = FAST.replace("unrouted nets 2", "unrouted nets 1")
    assert flowmeas.figures(ROUTE, {"slow": SLOW, "fast": FAST})["route_violations"] == 5
    assert flowmeas.figures(ROUTE, {"slow": swapped_slow, "fast": swapped_fast})["route_violations"] == 8


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("worst slack min 63.076\n", ""),
    ("worst slack max 492.336", "worst slack max INF"),
    ("worst slack max 492.336", "worst slack max 49x.3"),
    ("worst slack min 63.076\n", "worst slack min 63.076\nworst slack min 12.0\n"),
    (" time 1ps", " time 1 parsec"),
    ("unrouted nets 0", "unrouted nets"),
    ("Design area 1534 um^2", "Design area"),
    ("Total                2.2", "Totl                2.2"),
    ("Power (Watts)", "Power"),
    ("corner slow", "corner fast"),
])
def test_garbled_corner_report_fails(old, new):
    assert old in SLOW
    with pytest.raises(ReportError):
        flowmeas.corner_report(SLOW.replace(old, new), "slow")


def test_router_without_completion_fails():
    with pytest.raises(ReportError):
        flowmeas.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""))


def test_router_without_count_fails():
    lines = [line for line in ROUTE.splitlines() if "DRT-0199" not in line]
    with pytest.raises(ReportError):
        flowmeas.route_violations("\n".join(lines))


def test_command_line_prints_figures_and_fails_on_missing_file(tmp_path):
    script = ROOT / "scripts" / "flowmeas.py"
    good = subprocess.run([sys.executable, script, CASES / "flow_route.log",
                           f"slow={CASES / 'flow_timing_slow.log'}",
                           f"fast={CASES / 'flow_timing_fast.log'}"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "setup_slack_slow_ns = 0.492336" in good.stdout
    assert "route_violations = 5" in good.stdout

    missing = subprocess.run([sys.executable, script, CASES / "flow_route.log",
                              f"slow={tmp_path / 'none.log'}"], capture_output=True, text=True)
    assert missing.returncode != 0
