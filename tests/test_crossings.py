# =============================================================================
# test_crossings.py  Tests of the corner-crossing report
# =============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import wireload  # noqa: E402
from wireload import ReportError  # noqa: E402

CASES    = ROOT / "tests" / "cases"
CONFIG   = "tests/cases/wireload_config.toml"
PASSIVES = "tests/cases/crossings_config.toml"


@pytest.fixture
def config():
    return crossings.load_passives(wireload.load_config(CONFIG), PASSIVES)[0]


@pytest.fixture
def processes():
    return crossings.corner_processes(PASSIVES)


@pytest.fixture
def named(config, processes):
    return {crossing.name: crossing for crossing in crossings.crossings(config, processes)}


@pytest.fixture
def runs(tmp_path):
    for name in ("slow_cold", "fast_hot_low", "slow_fast_passives"):
        shutil.copy(CASES / f"crossings_block_{name}.log", tmp_path / f"block_{name}.log")
    folder = tmp_path / "block_slow_cold" / "spec"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "crossings_block_slow_cold.csv", folder / "values.csv")
    return tmp_path


# -----------------------------------------------------------------------------
# Crossings and their commands
# -----------------------------------------------------------------------------

def test_crossings_take_the_other_corner_settings(config, named):
    assert named["slow_cold"].corner == "ss"
    assert crossings.effective(config, "ss", named["slow_cold"].settings) == {
        "vdd": 0.665, "temp": -40.0, "res_scale": 1.2, "cap_scale": 1.15, "wire_scale": 1.0}
    assert crossings.effective(config, "ff", named["fast_hot_low"].settings) == {
        "vdd": 0.665, "temp": 125.0, "res_scale": 0.8, "cap_scale": 0.85, "wire_scale": 1.0}
    slow_fast, fast_slow = named["slow_fast_passives"], named["fast_slow_passives"]
    assert (slow_fast.corner, slow_fast.devices, slow_fast.passive) == ("slow_fast_passives", "ss", True)
    assert crossings.effective(config, slow_fast.corner, slow_fast.settings) == {
        "vdd": 0.665, "temp": 125.0, "res_scale": 0.8, "cap_scale": 0.85, "wire_scale": 1.0}
    assert (fast_slow.corner, fast_slow.devices) == ("fast_slow_passives", "ff")
    assert crossings.effective(config, fast_slow.corner, fast_slow.settings) == {
        "vdd": 0.735, "temp": -40.0, "res_scale": 1.2, "cap_scale": 1.15, "wire_scale": 1.0}
    assert not named["slow_cold"].passive and not named["fast_hot_low"].passive


def test_command_gives_one_at_a_setting(named, tmp_path):
    words = crossings.command("signoff", CONFIG, "block", named["fast_hot_low"], tmp_path / "x")
    assert words[:6] == ["signoff", "sim", CONFIG, "block", "--corner", "ff"]
    assert words[6:10] == ["--at", "vdd=0.665", "--at", "temp=125"]
    assert words[10:] == ["--out", str(tmp_path / "x")]
    words = crossings.command("signoff", PASSIVES, "block", named["slow_fast_passives"], tmp_path / "x")
    assert words[2:] == [PASSIVES, "block", "--corner", "slow_fast_passives", "--at", "temp=125",
                         "--out", str(tmp_path / "x")]


def test_passive_corners_must_cross_the_passives(config, processes):
    corner = config.corners["slow_fast_passives"]
    corner.params["cap_scale"] = 1.15
    with pytest.raises(ReportError, match="slow_fast_passives is not ss devices with ff passives"):
        crossings.crossings(config, processes)
    corner.params["cap_scale"] = 0.85
    corner.temp = -40.0
    with pytest.raises(ReportError, match="is not ss devices"):
        crossings.crossings(config, processes)
    corner.temp = 125.0
    with pytest.raises(ReportError, match="is not ss devices"):
        crossings.crossings(config, processes | {"slow_fast_passives": "ff"})
    del config.corners["fast_slow_passives"]
    with pytest.raises(ReportError, match="no corner fast_slow_passives"):
        crossings.crossings(config, processes)


def test_passive_configuration_must_hold_the_main_one(tmp_path):
    main = wireload.load_config(CONFIG)
    with pytest.raises(ReportError, match="missing configuration"):
        crossings.load_passives(main, "tests/cases/nothing_here.toml")
    main.corners["ss"].vdd = 0.6
    with pytest.raises(ReportError, match="does not hold corner ss"):
        crossings.load_passives(main, PASSIVES)
    main = wireload.load_config(CONFIG)
    main.rows.pop()
    with pytest.raises(ReportError, match="changes the benches or rows"):
        crossings.load_passives(main, PASSIVES)


def test_standin_bench_until_the_ring_bench_exists(config):
    config.benches["vco_bands"] = {"name": "vco_bands"}
    assert crossings.benches(config, ["vco"]) == ["vco_bands"]
    config.benches["vco"] = {"name": "vco"}
    assert crossings.benches(config, ["vco"]) == ["vco"]
    with pytest.raises(ReportError, match="no bench"):
        crossings.benches(config, ["pump"])


# -----------------------------------------------------------------------------
# Results against the limits
# -----------------------------------------------------------------------------

def test_figures_are_judged_against_their_rows(config, named, runs):
    rows = {row.name: row for row in config.rows}
    result = crossings.read_result(config, runs, "block", named["slow_cold"])
    assert result.status is None
    assert crossings.cell(rows["gain"], "gain_db", result) == "49.2, missed"
    assert crossings.cell(rows["delay"], "delay_ns", result) == "1.7, met"
    assert crossings.cell(None, "cpu_s", result) == "2.5"
    assert crossings.cell(rows["band"], "band_mhz", result) == "4.5 to 6.3, missed"


def test_worst_end_of_a_range_in_both_orders(config):
    band = next(row for row in config.rows if row.name == "band")
    assert crossings.worst(band, (4.5, 6.3), {}) == 6.3
    assert crossings.worst(band, (3.5, 5.5), {}) == 3.5
    assert crossings.worst(band, (3.5, 5.5), {"band": 5.0}) == 5.0


def test_failed_and_absent_runs(config, named, runs):
    rows = {row.name: row for row in config.rows}
    failed = crossings.read_result(config, runs, "block", named["fast_hot_low"])
    assert failed.status == "failed"
    assert "no convergence" in failed.reason
    assert crossings.cell(rows["gain"], "gain_db", failed) == "failed"
    absent = crossings.read_result(config, runs, "block", named["fast_slow_passives"])
    assert absent.status == "not run"
    assert crossings.cell(rows["gain"], "gain_db", absent) == "not run"


def test_missing_figure(config, named, runs):
    rows = {row.name: row for row in config.rows}
    log = runs / "block_slow_cold.log"
    log.write_text(log.read_text().replace(", delay_ns=1.7", ""))
    result = crossings.read_result(config, runs, "block", named["slow_cold"])
    assert crossings.cell(rows["delay"], "delay_ns", result) == "1.7, met"
    values = runs / "block_slow_cold" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("delay,")))
    result = crossings.read_result(config, runs, "block", named["slow_cold"])
    assert crossings.cell(rows["delay"], "delay_ns", result) == "missing"


def test_figures_left_off_the_list(config, named, runs):
    rows = {row.name: row for row in config.rows}
    log = runs / "block_slow_cold.log"
    log.write_text(log.read_text().replace(", delay_ns=1.7, cpu_s=2.5", " and 2 more"))
    result = crossings.read_result(config, runs, "block", named["slow_cold"])
    assert result.status is None and result.hidden == 2
    assert crossings.cell(rows["delay"], "delay_ns", result) == "1.7, met"
    assert crossings.cell(None, "cpu_s", result) == "not listed"


def test_report_lists_every_figure_and_the_reason(config, runs, tmp_path):
    out = tmp_path / "crossings.rst"
    crossing_list = crossings.crossings(config, crossings.corner_processes(PASSIVES))
    failed = crossings.write_report(out, config, crossing_list, ["block"], runs, CONFIG, PASSIVES)
    text = out.read_text()
    assert failed == 1
    assert text.splitlines()[0].startswith(".. Generated by scripts/crossings.py")
    assert "* fast_hot_low failed. ngspice failed: no convergence" in text
    assert "* fast_slow_passives not run." in text
    assert "     - 2.4, missed\n" in text and "     - 51.3, met\n" in text
    assert "made on revision not recorded." in text
    for figure in ("gain_db", "band_mhz", "delay_ns", "cpu_s"):
        assert f"   * - {figure}\n" in text


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_garbled_values_fail(config, named, runs):
    shutil.copy(CASES / "crossings_garbled.csv", runs / "block_slow_cold" / "spec" / "values.csv")
    with pytest.raises(ReportError, match="not a number"):
        crossings.read_result(config, runs, "block", named["slow_cold"])


def test_run_at_the_wrong_place_fails(config, named, runs):
    (runs / "block_fast_slow_passives.log").write_text(
        "block fast_slow_passives temp=125.0: gain_db=52\n")
    with pytest.raises(ReportError, match="not at the crossing"):
        crossings.read_result(config, runs, "block", named["fast_slow_passives"])
    (runs / "block_fast_slow_passives.log").write_text(
        "block ff cap_scale=1.15 res_scale=1.2 temp=-40.0: gain_db=52\n")
    with pytest.raises(ReportError, match="not at the crossing"):
        crossings.read_result(config, runs, "block", named["fast_slow_passives"])


def test_revisions_of_the_runs(named, runs):
    crossing_list = [named["slow_cold"], named["fast_hot_low"]]
    assert crossings.run_revisions(runs, ["block"], crossing_list) == "not recorded"
    (runs / "block_slow_cold.revision").write_text("abc1234\n")
    (runs / "block_fast_hot_low.revision").write_text("abc1234\n")
    assert crossings.run_revisions(runs, ["block"], crossing_list) == "abc1234"
    (runs / "block_fast_hot_low.revision").write_text("def5678\n")
    assert crossings.run_revisions(runs, ["block"], crossing_list) == \
        "abc1234 (block slow_cold); def5678 (block fast_hot_low)"
