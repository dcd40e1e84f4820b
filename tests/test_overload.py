import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import crossings
import overload
import pad
import waves
from overload import Point
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "overload"
CONFIG = "tests/cases/crossings/config.toml"
RUNS = ("overload_tt", "overload_high_supply_hbt_slow_hot")


# a 100 uA pattern of 130 mV swing that repeats every period, with a decaying
# offset from the burst's end
def wave(offset=0.05, decay=1e-9, end=overload.BURST_END, period=overload.PERIOD):
    time = np.arange(0, end + 2 * period + 0.2e-9, 0.5e-12)
    out = 1.3 + 0.065 * np.sin(2 * np.pi * time / (period / 127))
    after = time >= end
    out[after] += offset * np.exp(-(time[after] - end) / decay)
    return time, out


def test_recovery_known_answer():
    time, out = wave()
    seconds, swing = overload.recovery(time, out)
    assert swing == pytest.approx(0.130, rel=1e-3)
    # 50 mV falls to 5 % of 130 mV after ln(50 / 6.5) ns
    assert seconds == pytest.approx(np.log(50 / 6.5) * 1e-9, abs=3e-12)


def test_a_clean_pattern_recovers_at_once():
    time, out = wave(offset=0)
    assert overload.recovery(time, out)[0] == 0


def test_a_slow_recovery_fails():
    time, out = wave(decay=20e-9)
    with pytest.raises(MeasureError, match="still outside"):
        overload.recovery(time, out)


def test_a_short_record_fails():
    time, out = wave()
    keep = time < 30e-9
    with pytest.raises(MeasureError, match="does not cover"):
        overload.recovery(time[keep], out[keep])


def test_the_post_script_prints_its_figures(tmp_path):
    time, out = wave()
    waves.write(tmp_path / "overload.txt", ["time", "v(out)"], [time, out])
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "overload.py"), str(tmp_path / "overload.txt")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["recovery_ns"]) == pytest.approx(np.log(50 / 6.5), abs=3e-3)
    assert float(figures["swing_mv"]) == pytest.approx(130, rel=1e-3)


def test_a_garbled_wave_fails(tmp_path):
    path = tmp_path / "overload.txt"
    path.write_text(" time v(out)\n 0 1.3\n 1e-12 1.3.1\n 2e-12 1.3\n")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "overload.py"), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def points():
    return [
        Point("tt", 2.5, 27, 400e-6, 1.41, "q3", 0.21),
        Point("tt", 2.5, 27, 600e-6, 1.52, "q3", 0.23),
        Point("tt", 2.5, 27, 1000e-6, 1.70, "q3", 0.26),
        Point("ss_hot", 2.75, 125, 400e-6, 1.30, "q1", 0.31),
        Point("ss_hot", 2.75, 125, 600e-6, 1.45, "q3", 0.35),
        Point("ss_hot", 2.75, 125, 1000e-6, 1.70, "q3", 0.26),
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_do_not_depend_on_order(order):
    found = points()[::order]
    highest = overload.worst(found, "vce")
    # 1.70 V twice: the tie goes to ss_hot, first by name
    assert (highest.corner, highest.burst) == ("ss_hot", 1000e-6)
    slowest = overload.worst(found, "recovery_ns")
    assert (slowest.corner, slowest.recovery_ns) == ("ss_hot", 0.35)


@pytest.mark.parametrize("order", [1, -1])
def test_absolute_maximum_is_the_lowest_crossing(order):
    maximum = overload.absolute_maximum(points()[::order])
    # tt: 400 + 200 x 0.09 / 0.11 uA; ss_hot crosses at 600 + 400 x 0.05 / 0.25 = 680 uA
    assert maximum.burst == pytest.approx((400 + 200 * 0.09 / 0.11) * 1e-6)
    assert maximum.how == "interpolated"
    assert maximum.condition == ("tt", 2.5, 27)
    assert maximum.failed == []


def test_a_crossing_below_the_smallest_burst_is_flagged():
    found = [Point("ff_cold", 2.75, -40, burst, vce, "q3", 0.2)
             for burst, vce in ((400e-6, 1.51), (600e-6, 1.57), (1000e-6, 1.75))]
    assert overload.first_crossing(found) == (400e-6, "below")


def test_no_crossing_is_above_the_largest_burst():
    found = [Point("tt", 2.5, 27, burst, 1.3, "q3", 0.2) for burst in (400e-6, 600e-6)]
    maximum = overload.absolute_maximum(found)
    assert (maximum.burst, maximum.how) == (600e-6, "above")


def test_a_condition_with_a_failed_run_is_left_out():
    found = points()
    found[1].vce = None
    maximum = overload.absolute_maximum(found)
    assert maximum.condition == ("ss_hot", 2.75, 125)
    assert maximum.burst == pytest.approx(680e-6)
    assert maximum.failed == [("tt", 2.5, 27)]


def test_a_failed_run_above_the_crossing_leaves_it_standing():
    found = points()
    found[2].vce = None
    maximum = overload.absolute_maximum(found)
    assert maximum.condition == ("tt", 2.5, 27)
    assert maximum.burst == pytest.approx((400 + 200 * 0.09 / 0.11) * 1e-6)
    assert maximum.failed == []


def test_every_crossing_hidden_by_failed_runs_fails():
    found = points()
    found[0].vce = found[3].vce = None
    with pytest.raises(MeasureError, match="no overload condition"):
        overload.absolute_maximum(found)


def test_a_burst_run_twice_fails():
    found = points()[:3] + [Point("tt", 2.5, 27, 600e-6, 1.5, "q3", 0.2)]
    with pytest.raises(MeasureError, match="twice"):
        overload.absolute_maximum(found)


def test_device_names_come_from_the_deck():
    names = overload.device_names(CASES / "deck.spice")
    assert names == {0: "xdut.xcore.xinput_xqcb", 1: "xdut.xcore.xgain_xq1", 2: "xdut.xcore.xgain_xq3"}
    assert overload.device(names, 2.0) == "xdut.xcore.xgain_xq3"
    for index in (3, 1.5, float("nan")):
        with pytest.raises(MeasureError, match="no npn13G2"):
            overload.device(names, index)


def test_a_deck_without_a_listing_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* no probes\n.end\n")
    with pytest.raises(MeasureError, match="no npn13G2 listing"):
        overload.device_names(deck)


def read(folder=CASES / "runs", run="overload_high_supply_hbt_slow_hot"):
    corners, _ = crossings.configuration(CONFIG, ROOT)
    return crossings.read_overload(folder / run, corners, overload.device_names(CASES / "deck.spice"))


def copy(tmp_path):
    shutil.copytree(CASES / "runs", tmp_path / "runs")
    return tmp_path / "runs"


def test_runs_are_read_with_their_supply_and_devices():
    command, found = read()
    assert command.at == {"vdd": [2.75], "burst": [400e-6, 600e-6, 1000e-6]}
    assert [(each.vdd, each.temp, each.burst, each.vce, each.device) for each in found] == [
        (2.75, 125, 400e-6, 1.30, "xdut.xcore.xgain_xq1"),
        (2.75, 125, 600e-6, 1.45, "xdut.xcore.xgain_xq3"),
        (2.75, 125, 1000e-6, 1.60, "xdut.xcore.xgain_xq3"),
    ]
    _, found = read(run="overload_tt")
    assert {(each.vdd, each.temp) for each in found} == {(2.5, 27)}


def test_a_missing_figure_fails_that_burst(tmp_path):
    runs = copy(tmp_path)
    (runs / "overload_tt" / "spec" / "overload" / "tt_burst_0.0006" / "post.log").unlink()
    _, found = read(runs, "overload_tt")
    assert [each.vce is None for each in found] == [False, True, False]
    assert "recovery_ns" in found[1].reason


def test_a_garbled_figure_fails(tmp_path):
    runs = copy(tmp_path)
    log = runs / "overload_tt" / "spec" / "overload" / "tt_burst_0.0004" / "run.log"
    log.write_text(log.read_text().replace("1.41", "1.4.1"))
    with pytest.raises(MeasureError, match="not a number"):
        read(runs, "overload_tt")


def test_a_run_of_another_bench_fails(tmp_path):
    runs = copy(tmp_path)
    (runs / "overload_tt.cmd").write_text(
        "signoff sim tests/cases/crossings/config.toml ac --corner tt --at burst=400e-6 --out runs/overload_tt\n")
    with pytest.raises(MeasureError, match="overload bench"):
        read(runs, "overload_tt")


def test_the_document_holds_the_pad_and_overload_tables(tmp_path):
    doc = tmp_path / "crossings.rst"
    runs = CASES.parent / "crossings" / "runs"
    arguments = [sys.executable, str(ROOT / "measure" / "crossings.py"), "--config", CONFIG, "--doc", str(doc),
                 "--root", str(ROOT), "--run", "hbt-slow", str(runs / "response"),
                 "--pad-capacitance", str(CASES / "capacitance.txt"), "--overload-deck", str(CASES / "deck.spice")]
    for run in RUNS:
        arguments += ["--overload", str(CASES / "runs" / run)]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    assert "so the standard pad adds 14.4 fF at IN" in text
    assert "``signoff sim tests/cases/crossings/config.toml overload --corner tt --at burst=400e-6" in text
    assert "The absolute maximum input is 564 uA pp, where a Vce first reaches 1.5 V at tt, 2.5 V, 27 C" in text
    assert "| hbt_slow_hot | 2.75 V | 125 C       | 400           | 1.300           | xdut.xcore.xgain_xq1 |" in text
    assert "The longest recovery is 0.42 ns, at 1000 uA pp and hbt_slow_hot, 2.75 V, 125 C." in text


def test_the_document_lists_a_failed_overload_run(tmp_path):
    runs = copy(tmp_path)
    log = runs / "overload_tt" / "spec" / "overload" / "tt_burst_0.001" / "run.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.37e-08\n")
    doc = tmp_path / "crossings.rst"
    arguments = [sys.executable, str(ROOT / "measure" / "crossings.py"), "--config", CONFIG, "--doc", str(doc),
                 "--root", str(ROOT), "--run", "hbt-slow", str(CASES.parent / "crossings" / "runs" / "response"),
                 "--overload-deck", str(CASES / "deck.spice"), "--overload", str(runs / "overload_tt")]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    assert "| tt     | 2.5 V  | 27 C        | 1000          | failed          |" in text
    assert "- 1000 uA pp at tt, 2.5 V, 27 C: doAnalyses: TRAN:  Timestep too small; time = 1.37e-08" in text
    assert "The absolute maximum input is 564 uA pp" in text
    assert "failed: overload tt, 2.5 V, 1000 uA pp" in result.stdout


def test_the_pad_capacitance_is_summed_on_in():
    assert pad.capacitance(CASES / "pad_drawn.spice") == pytest.approx(16.5445e-15)
    assert pad.capacitance(CASES / "pad60.spice") == pytest.approx(30.3989e-15)


@pytest.mark.parametrize("name, message", [("pad_garbled.spice", "not a capacitance"),
                                           ("missing.spice", "no such file")])
def test_a_garbled_pad_netlist_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        pad.capacitance(CASES / name)


def test_a_pad_netlist_without_in_fails(tmp_path):
    path = tmp_path / "pad.spice"
    path.write_text("C0 PAD sub 10f\n")
    with pytest.raises(MeasureError, match="no capacitance on IN"):
        pad.capacitance(path)
