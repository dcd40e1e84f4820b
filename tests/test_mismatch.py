import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import mismatch
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_plain_header_drops_every_mismatch_section():
    text = (CASES / "mismatch_header.spice").read_text()
    plain = mismatch.plain_header(text).splitlines()
    lines = text.splitlines()
    assert len(plain) == len(lines)
    for before, after in zip(lines, plain):
        if before.startswith(".lib") and before.endswith("_mismatch"):
            assert after == before.removesuffix("_mismatch")
        else:
            assert after == before
    assert "cornerHBT.lib hbt_wcs" in "\n".join(plain)
    assert "_mismatch" not in "\n".join(plain)


@pytest.mark.parametrize("line, expected", [
    (".lib /kit/cornerMOSlv.lib mos_ss_mismatch", ".lib /kit/cornerMOSlv.lib mos_ss"),
    (".LIB '/kit/cornerRES.lib' 'res_wcs_mismatch'  ", ".LIB '/kit/cornerRES.lib' 'res_wcs'  "),
    (".lib /kit/sg13g2_hbt_mod_mismatch.lib hbt_typ", ".lib /kit/sg13g2_hbt_mod_mismatch.lib hbt_typ"),
    (".include /kit/sg13g2_moslv_mismatch.lib", ".include /kit/sg13g2_moslv_mismatch.lib"),
    ("* .lib cornerHBT.lib hbt_wcs_mismatch", "* .lib cornerHBT.lib hbt_wcs_mismatch"),
])
def test_plain_header_lines(line, expected):
    assert mismatch.plain_header(line) == expected


def test_deck_body_drops_title_and_end():
    body = mismatch.deck_body((CASES / "mismatch_rc_titled_body.spice").read_text())
    assert body.splitlines()[0] == "I1 0 out dc 1m ac 1"
    assert body.splitlines()[-1] == ".endc"
    with pytest.raises(MeasureError, match="empty"):
        mismatch.deck_body("* title only\n\n")


def run(tmp_path, header, body, netlist="mismatch_rc_netlist.spice", drop=()):
    settings = dict(os.environ, SIGNOFF_HEADER=str(CASES / header), SIGNOFF_NETLIST=str(CASES / netlist),
                    SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="rc", SIGNOFF_VDD="2.25", SIGNOFF_TEMP="27",
                    SIGNOFF_SEED="1")
    settings.setdefault("PDK_ROOT", "/opt/pdk")
    for name in drop:
        settings.pop(name)
    done = subprocess.run([sys.executable, "measure/mismatch.py", str(CASES / body)], capture_output=True,
                          text=True, cwd=ROOT, env=settings)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {name: float(value) for name, value in figures.items()}


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the mismatch command cannot be tested")


@pytest.mark.parametrize("header, resistance, shift", [
    ("mismatch_rc_header.spice", 1100.0, 100.0),
    ("mismatch_rc_header_low.spice", 900.0, -100.0),
])
def test_rc_sample_against_plain(tmp_path, header, resistance, shift):
    need_ngspice()
    done, figures = run(tmp_path, header, "mismatch_rc_body.spice")
    assert done.returncode == 0, done.stderr
    assert set(figures) == {"bw_ghz", "dc_shift_mv"}

    # 1 mA into the load, and the sample's own RC corner
    assert figures["dc_shift_mv"] == pytest.approx(shift, abs=0.01)
    assert figures["bw_ghz"] == pytest.approx(1 / (2 * math.pi * resistance * 20e-15) / 1e9, rel=0.005)
    assert (tmp_path / "plain" / "deck.spice").is_file()
    assert "res_wcs_mismatch" not in (tmp_path / "plain" / "deck.spice").read_text()
    assert "set num_threads=1" in (tmp_path / "sample" / ".spiceinit").read_text()


def test_header_parameter_wins_over_body_default(tmp_path):
    need_ngspice()
    done, figures = run(tmp_path, "mismatch_rc_param_header.spice", "mismatch_rc_param_body.spice",
                        netlist="mismatch_rc_param_netlist.spice")
    assert done.returncode == 0, done.stderr
    assert figures["bw_ghz"] == pytest.approx(1 / (2 * math.pi * 1100.0 * 20e-15) / 1e9, rel=0.005)


def test_titled_body(tmp_path):
    need_ngspice()
    done, figures = run(tmp_path, "mismatch_rc_header.spice", "mismatch_rc_titled_body.spice")
    assert done.returncode == 0, done.stderr
    assert figures["dc_shift_mv"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("body, message", [
    ("mismatch_broken_body.spice", "ngspice"),
    ("mismatch_silent_body.spice", "vout_dc"),
    ("missing_body.spice", "missing_body"),
])
def test_failures_exit_nonzero(tmp_path, body, message):
    need_ngspice()
    done, figures = run(tmp_path, "mismatch_rc_header.spice", body)
    assert done.returncode != 0
    assert message in done.stderr
    assert figures == {}


def test_missing_setting_exits_nonzero(tmp_path):
    done, figures = run(tmp_path, "mismatch_rc_header.spice", "mismatch_rc_body.spice", drop=["SIGNOFF_HEADER"])
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert figures == {}
