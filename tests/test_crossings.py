import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import crossings
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = "tests/cases/crossings/config.toml"


def copy(tmp_path):
    shutil.copytree(CASES / "runs", tmp_path / "runs")
    return tmp_path / "runs"


def configuration():
    return crossings.configuration(CONFIG, ROOT)


def response(folder=CASES / "runs"):
    corners, rows = configuration()
    return crossings.read_run("hbt-slow", folder / "response", corners, rows)


def by_point(results):
    return {(each.settings.split("; ")[-1].rstrip(")"), each.figure): each for each in results}


def test_corners_and_rows_come_through_the_include():
    corners, rows = configuration()
    assert set(corners) == {"tt", "hbt_slow_hot"}
    assert rows["gd_var"]["max"] == 20


def test_every_figure_is_read_against_its_row():
    command, results = response()
    assert command.benches == ["ac", "step"]
    assert command.at == {"lbond": [0.6e-9, 1.0e-9]}
    found = by_point(results)
    assert len(results) == 10
    assert found[("lbond 0.6 nH", "ac.gd_var_ps")].status == "missed"
    assert found[("lbond 0.6 nH", "ac.bw_ghz")].status == "missed"
    assert found[("lbond 1 nH", "ac.bw_ghz")].status == "met"
    assert found[("lbond 0.6 nH", "step.overshoot_pct")].value == pytest.approx(0.072072072)
    assert results[0].settings.startswith("hbt_slow_hot (ss, 2.25 V, 125 C, res bcs, cap bcs, hbt wcs; lbond")


def test_stretch_rows_are_left_out():
    _, results = response()
    assert all(each.row["name"] != "bw_stretch" for each in results)


def test_a_run_that_stopped_is_failed_with_its_reason():
    _, results = response()
    found = by_point(results)
    for figure in ("step.overshoot_pct", "step.ringing_pct"):
        stopped = found[("lbond 1 nH", figure)]
        assert stopped.status == "failed"
        assert "Timestep too small" in stopped.reason


def test_a_missing_run_folder_is_failed(tmp_path):
    runs = copy(tmp_path)
    shutil.rmtree(runs / "response" / "spec" / "ac" / "hbt_slow_hot_lbond_1e-09")
    _, results = response(runs)
    missing = by_point(results)[("lbond 1 nH", "ac.zt_dbohm")]
    assert missing.status == "failed"
    assert missing.reason == "the run left no folder"


def test_a_figure_beyond_a_row_held_at_fewer_corners_is_marked():
    corners, rows = configuration()
    _, results = crossings.read_run("hbt-slow", CASES / "runs" / "startup", corners, rows)
    assert sorted((each.figure, each.status) for each in results) == [
        ("startup.power_mw", "missed"), ("startup.settle_ns", "met")]
    lines = "\n".join(crossings.table(results))
    assert "missed (the row holds at tt only)" in lines


def test_a_nan_figure_is_failed(tmp_path):
    runs = copy(tmp_path)
    log = runs / "response" / "spec" / "ac" / "hbt_slow_hot_lbond_1e-09" / "post.log"
    log.write_text(log.read_text().replace("bw_ghz = 6.4", "bw_ghz = nan"))
    _, results = response(runs)
    assert by_point(results)[("lbond 1 nH", "ac.bw_ghz")].status == "failed"


def test_the_slow_ramp_figures_stand_for_their_rows():
    corners, rows = configuration()
    command, results = crossings.read_run("slow-ramp", CASES / "runs" / "ramp", corners, rows)
    assert [(each.figure, each.row["name"], each.status) for each in results] == [
        ("startup_vce.settle_ns", "startup", "met"),
        ("startup_vce.ramp_vce_max_v", "vce_max", "met"),
    ]
    assert results[0].value == pytest.approx(-33.528)
    assert "ramp 10 us" in results[0].settings


@pytest.mark.parametrize("name", ["response.cmd", "response.log"])
def test_a_missing_record_fails(tmp_path, name):
    runs = copy(tmp_path)
    (runs / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        response(runs)


@pytest.mark.parametrize("text, message", [
    ("ngspice -b run.sp", "not a signoff sim command"),
    ("signoff sim tests/cases/crossings/config.toml ac --corner tt,hbt_slow_hot --out runs/response", "one --corner"),
    ("signoff sim tests/cases/crossings/config.toml ac --corner hbt_slow_hot --at lbond=small --out runs/response",
     "NAME=NUMBERS"),
    ("signoff sim tests/cases/crossings/config.toml ac --corner nowhere --out runs/response", "not in"),
    ("signoff sim tests/cases/crossings/config.toml ac --corner hbt_slow_hot --out runs/other", "but the run is"),
])
def test_a_garbled_command_fails(tmp_path, text, message):
    runs = copy(tmp_path)
    (runs / "response.cmd").write_text(text + "\n")
    with pytest.raises(MeasureError, match=message):
        response(runs)


def test_a_garbled_figure_fails(tmp_path):
    runs = copy(tmp_path)
    log = runs / "response" / "spec" / "ac" / "hbt_slow_hot_lbond_6e-10" / "post.log"
    log.write_text(log.read_text().replace("bw_ghz = 5.5", "bw_ghz = 5.5.1"))
    with pytest.raises(MeasureError, match="not a number"):
        response(runs)


def test_a_garbled_configuration_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[corner]\nname = 'x'\n")
    with pytest.raises(MeasureError, match="config.toml"):
        crossings.configuration(config, tmp_path)


def test_the_document_names_its_generator_and_every_command(tmp_path):
    doc = tmp_path / "crossings.rst"
    result = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "crossings.py"), "--config", CONFIG, "--doc", str(doc),
         "--root", str(ROOT),
         "--run", "hbt-slow", str(CASES / "runs" / "response"), "--run", "slow-ramp", str(CASES / "runs" / "ramp")],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    assert text.startswith(".. Generated by `make crossings` (measure/crossings.py)")
    assert "``signoff sim tests/cases/crossings/config.toml ac step --corner hbt_slow_hot" in text
    assert "``signoff sim tests/cases/crossings/config.toml startup_vce --corner tt --at ramp=10e-6" in text
    assert "12 figures, 8 met, 2 missed, 2 failed." in text
    assert "biessa_core schematic" in text
    assert "failed: doAnalyses: TRAN:  Timestep too small" in text
    assert "met (in the band before the ramp's end)" in text


def test_the_command_line_fails_without_its_runs(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "crossings.py"), "--config", CONFIG, "--doc",
         str(tmp_path / "crossings.rst"), "--run", "hbt-slow", str(tmp_path / "missing")],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert not (tmp_path / "crossings.rst").exists()
