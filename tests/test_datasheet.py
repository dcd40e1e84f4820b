import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datasheet
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"


def copy(tmp_path, name):
    shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path / name


def test_level_table_from_two_conditions():
    runs = [datasheet.Run(CASES / "cold", "levels"), datasheet.Run(CASES / "hot", "levels")]
    lines = datasheet.level_tables(["cold-low", "hot-high"], runs)
    assert "| node | level | cold-low, 2.25 V, -40 C (V) | hot-high, 2.75 V, 125 C (V) |" in lines
    assert "| CB emitter (IN side of RQ) | PTAT current x RE | 0.205 | 0.376 |" in lines
    assert "| N, gain_stage OUT | 2 Vbe - surplus x Rf | 1.765 | 1.591 |" in lines
    assert "| VCC current (mA) | 11.93 | 19.56 |" in lines
    assert "| lowest | 0.314 (`xbias.xqfb`) | 0.418 (`xcore.xinput.xqcb`) |" in lines
    assert "| highest | 0.687 (`xcore.xinput.xqcb`) | 0.919 (`xbias.xqfb`) |" in lines
    assert "| `xbias.xqsu` | 0.001 | 0.003 |" in lines


def test_picks_do_not_depend_on_the_printed_order(tmp_path):
    folder = copy(tmp_path, "cold")
    log = folder / "spec" / "levels" / "tt_cold" / "run.log"
    log.write_text("\n".join(reversed(log.read_text().splitlines())) + "\n")
    forward = datasheet.Run(CASES / "cold", "levels")
    backward = datasheet.Run(folder, "levels")
    names = datasheet.vce_names([forward], "vce_")
    assert datasheet.extremes(forward, names) == datasheet.extremes(backward, names[::-1])
    assert datasheet.extremes(backward, names)[0] == (0.314, "xbias.xqfb")


def test_equal_values_pick_the_same_device(tmp_path):
    folder = copy(tmp_path, "cold")
    log = folder / "spec" / "levels" / "tt_cold" / "run.log"
    log.write_text(log.read_text().replace("vce_xcore_xgain_xq1 = 4.87", "vce_xcore_xgain_xq1 = 3.14"))
    run = datasheet.Run(folder, "levels")
    names = datasheet.vce_names([run], "vce_")
    assert datasheet.extremes(run, names)[0] == datasheet.extremes(run, names[::-1])[0] == (0.314, "xbias.xqfb")


def test_noise_rows_and_total():
    rows = datasheet.noise_rows(datasheet.Run(CASES / "noise", "noise_split"))
    assert rows[0] == ("cb_input", 64, 16)
    assert rows[-1] == ("total", 100, 20)


def test_missing_figure_fails(tmp_path):
    folder = copy(tmp_path, "hot")
    log = folder / "spec" / "levels" / "tt_hot" / "run.log"
    log.write_text(log.read_text().replace("n_v = 1.5910000000e+00\n", ""))
    runs = [datasheet.Run(CASES / "cold", "levels"), datasheet.Run(folder, "levels")]
    with pytest.raises(MeasureError, match="no figure n_v"):
        datasheet.level_tables(["cold-low", "hot-high"], runs)


@pytest.mark.parametrize("line", ["x_v = 8.9e-01x", "x_v = nan"])
def test_garbled_figure_fails(tmp_path, line):
    folder = copy(tmp_path, "cold")
    log = folder / "spec" / "levels" / "tt_cold" / "run.log"
    log.write_text(log.read_text().replace("x_v = 8.9200000000e-01", line))
    with pytest.raises(MeasureError, match="x_v"):
        datasheet.Run(folder, "levels")


def test_devices_that_differ_between_runs_fail(tmp_path):
    folder = copy(tmp_path, "hot")
    log = folder / "spec" / "levels" / "tt_hot" / "run.log"
    log.write_text(log.read_text().replace("vce_xbias_xqfb", "vce_xbias_xqft"))
    runs = [datasheet.Run(CASES / "cold", "levels"), datasheet.Run(folder, "levels")]
    with pytest.raises(MeasureError, match="differ"):
        datasheet.level_tables(["cold-low", "hot-high"], runs)


def test_shares_that_do_not_add_up_fail(tmp_path):
    folder = copy(tmp_path, "noise")
    log = folder / "spec" / "noise_split" / "tt" / "post.log"
    log.write_text(log.read_text().replace("gain_stage_share_pct = 16", "gain_stage_share_pct = 26"))
    with pytest.raises(MeasureError, match="add up"):
        datasheet.noise_rows(datasheet.Run(folder, "noise_split"))


def test_two_runs_in_one_folder_fail(tmp_path):
    folder = copy(tmp_path, "cold")
    shutil.copytree(folder / "spec" / "levels" / "tt_cold", folder / "spec" / "levels" / "tt_again")
    with pytest.raises(MeasureError, match="2 runs"):
        datasheet.Run(folder, "levels")


def test_cli_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, "measure/datasheet.py", "--doc", str(tmp_path),
                           "--levels", "cold-low", str(CASES / "cold"), "--ac", "0.8 nH", str(tmp_path / "none"),
                           "--spread", "tt", str(CASES / "spread" / "tt"), "--spread", "hot",
                           str(CASES / "spread" / "hot"), "--tail", "tt", str(CASES / "tail"),
                           "--psrr", "tt", str(CASES / "supply"),
                           "--eye", str(tmp_path / "none"), "--noise", str(CASES / "noise"),
                           "--signoff", str(CASES / "signoff"), "--stability", str(tmp_path / "none"),
                           "--records", str(tmp_path / "none")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "no such folder" in done.stderr
    assert not (tmp_path / "datasheet.md").exists()


def test_spread_table_against_the_reference():
    runs = [datasheet.Run(CASES / "spread" / name, "ac") for name in ("tt", "hot")]
    lines = datasheet.spread_table(["tt", "T=125C"], runs)
    assert "| tt | 61.70 | 9.80 | 15.1 | 0.02 | +0.00 |" in lines
    assert "| T=125C | 61.20 | 8.30 | 16.4 | 0.00 | -1.50 |" in lines


def test_spread_without_a_second_condition_fails():
    runs = [datasheet.Run(CASES / "spread" / "tt", "ac")]
    with pytest.raises(MeasureError, match="at least one other"):
        datasheet.spread_table(["tt"], runs)


def test_tail_table_one_column_a_corner():
    runs = [datasheet.Run(CASES / "tail", "thermal_tail")]
    lines = datasheet.tail_table(["tt"], runs)
    assert "| figure | tt |" in lines
    assert "| Drift 50 ns after the step (%) | 2.42 |" in lines


def test_tail_without_a_drift_fails(tmp_path):
    folder = copy(tmp_path, "tail")
    log = folder / "spec" / "thermal_tail" / "tt" / "run.log"
    log.write_text(log.read_text().replace("drift_10ns_pct", "drift_ten_pct"))
    with pytest.raises(MeasureError, match="no figure drift_10ns_pct"):
        datasheet.tail_table(["tt"], [datasheet.Run(folder, "thermal_tail")])


def test_supply_table_finds_the_highest_point():
    run = datasheet.Run(CASES / "supply", "psrr")
    ramp = datasheet.Run(CASES / "supply", "startup")
    lines = datasheet.supply_table(["tt"], [run], [ramp], [datasheet.supply_curve(run)])
    assert "| tt | -1.25 | 20 | -2.25 | -3.00 | -9.50 | 2.123 | 1.726 |" in lines


def test_supply_table_without_the_ramp_figure_fails(tmp_path):
    folder = copy(tmp_path, "supply")
    log = folder / "spec" / "startup" / "tt" / "run.log"
    log.write_text(log.read_text().replace("n_peak_v", "n_top_v"))
    with pytest.raises(MeasureError, match="no figure n_peak_v"):
        run = datasheet.Run(folder, "psrr")
        datasheet.supply_table(["tt"], [run], [datasheet.Run(folder, "startup")], [datasheet.supply_curve(run)])


def test_garbled_supply_curve_fails(tmp_path):
    folder = copy(tmp_path, "supply")
    curve = folder / "spec" / "psrr" / "tt" / "psrr.txt"
    curve.write_text(curve.read_text().replace("-1.80000000e+00", "x1.8"))
    with pytest.raises(MeasureError):
        run = datasheet.Run(folder, "psrr")
        datasheet.supply_table(["tt"], [run], [datasheet.Run(folder, "startup")], [datasheet.supply_curve(run)])


def test_extracted_netlist_is_named_so(tmp_path):
    folder = copy(tmp_path, "tail")
    (folder / "netlists" / "biessa_core.schematic.spice").unlink()
    (folder / "netlists" / "biessa_core.spice").write_text("* biessa_core, extracted by Magic\n.subckt biessa_core\n.ends\n")
    run = datasheet.Run(folder, "thermal_tail")
    assert datasheet.source(run).endswith("(bias_net schematic, biessa_core extracted, out_driver schematic)")


def test_netlist_of_unknown_kind_fails(tmp_path):
    folder = copy(tmp_path, "tail")
    (folder / "netlists" / "biessa_core.spice").write_text(".subckt biessa_core\n.ends\n")
    with pytest.raises(MeasureError, match="kind is unknown"):
        datasheet.Run(folder, "thermal_tail")


# the sign-off run's values over corners

SIGNOFF = CASES / "signoff"


def test_values_by_corner_with_worst_and_margin():
    signoff = datasheet.Signoff(SIGNOFF, ROOT / "signoff/biessa.toml")
    assert signoff.corners == ["tt", "ss_hot"]
    assert signoff.netlists["biessa_core"] == "extracted"
    rows = {name: signoff.rows[name] for name in ("zt_100mhz", "bw", "mm_dc")}
    pairs = [(where, value) for row, where, value in signoff.values if row == "bw"]
    assert datasheet.worst(rows["bw"], pairs) == ("ss_hot lbond=1e-09", 5.8)
    assert datasheet.worst(rows["bw"], pairs[::-1]) == ("ss_hot lbond=1e-09", 5.8)
    assert datasheet.margin(rows["bw"], 5.8) == pytest.approx(-0.2)
    assert datasheet.margin(rows["zt_100mhz"], 59.5) == pytest.approx(1.5)

    # within 250 mV either way: the sample furthest from zero
    pairs = [(where, value) for row, where, value in signoff.values if row == "mm_dc"]
    assert datasheet.worst(rows["mm_dc"], pairs)[1] == -120
    assert datasheet.worst(rows["mm_dc"], pairs[::-1])[1] == -120


def test_corner_table_needs_every_row():
    signoff = datasheet.Signoff(SIGNOFF, ROOT / "signoff/biessa.toml")
    with pytest.raises(MeasureError, match="no values of row gd_var"):
        datasheet.corner_table(signoff)


def test_corner_table_marks_a_miss(monkeypatch):
    monkeypatch.setattr(datasheet, "CORNER_ROWS", [("zt_100mhz", 2), ("bw", 2)])
    lines = datasheet.corner_table(datasheet.Signoff(SIGNOFF, ROOT / "signoff/biessa.toml"))
    assert "| zt_100mhz | at least 58 dBOhm | 62.00 | 59.50 | 59.50 | ss_hot | 1.50 dBOhm |" in lines
    assert "| bw | at least 6 GHz | 8.90 | 5.80 | 5.80 (missed) | ss_hot lbond=1e-09 | -0.20 GHz |" in lines


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nbw,tt,8.9\n", "header"),
    ("row,where,value,unit,netlist\nbw,tt,8.9x,GHz,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nbw,tt,8.9,GHz\n", "4 fields"),
    ("row,where,value,unit,netlist\n", "no values"),
])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(MeasureError, match=message):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_template_markers_and_sections_must_match():
    assert datasheet.fill("# title\n{{a}}\ntext", {"a": ["one", "two"]}) == "# title\none\ntwo\ntext\n"
    with pytest.raises(MeasureError, match="section b"):
        datasheet.fill("{{a}}\n{{b}}", {"a": []})
    with pytest.raises(MeasureError, match="no place for b"):
        datasheet.fill("{{a}}", {"a": [], "b": []})


def test_records_section_keeps_a_failed_corner(tmp_path):
    shutil.copytree(ROOT / "tests" / "cases" / "records" / "good", tmp_path / "tt")
    shutil.copytree(ROOT / "tests" / "cases" / "records" / "failed", tmp_path / "ss_hot")
    lines = datasheet.records_section(tmp_path, ["tt", "ss_hot"])
    rows = [line for line in lines if line.startswith("| tt") or line.startswith("| ss_hot")]
    assert len(rows) == 2
    assert not rows[0].startswith("| tt | failed")
    assert rows[1].startswith("| ss_hot | failed: ")


def test_low_frequency_miss():
    frequency = np.logspace(6, 9, 301)
    transistors = np.full(frequency.size, 20e-12)
    model = transistors * np.where(frequency < 3e6, 1.12, 0.95)
    curves = [("transistors", (frequency, transistors)), ("model", (frequency, model))]
    assert datasheet.low_frequency_miss(curves) == pytest.approx(12.0, rel=1e-6)

    # 10 % off only above the band does not count
    model = transistors * np.where(frequency > 2e8, 1.1, 1.0)
    assert datasheet.low_frequency_miss([curves[0], ("model", (frequency, model))]) == pytest.approx(0.0, abs=1e-9)

    short = [curves[0], ("model", (frequency[100:], model[100:]))]
    with pytest.raises(MeasureError):
        datasheet.low_frequency_miss(short)
