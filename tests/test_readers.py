import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

import eye
import noise
import response
import waves
from waves import MeasureError


def test_reads_real_and_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    frequency = np.array([1e6, 2e6, 4e6])
    waves.write(path, ["frequency", "v(out)", "i(vdd)"], [frequency, np.array([1 + 1j, 2, 3 - 1j]), np.ones(3)])
    table = waves.read(path)
    assert np.allclose(table.axis(), frequency)
    assert np.allclose(table.complex("V(OUT)"), [1 + 1j, 2, 3 - 1j])
    assert np.allclose(table.real("i(vdd)"), 1)
    with pytest.raises(MeasureError, match="complex"):
        table.real("v(out)")
    with pytest.raises(MeasureError, match="single column"):
        table.complex("i(vdd)")
    with pytest.raises(MeasureError, match="no column"):
        table.real("v(in)")


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("garbled_ac.txt", "not a number"),
    ("nan_noise.txt", "non-finite"),
    ("short_row_noise.txt", "values for 3 columns"),
    ("no_header_tran.txt", "header"),
])
def test_bad_files_are_refused(name, message):
    with pytest.raises(MeasureError, match=message):
        waves.read(CASES / name)


def test_backwards_axis_is_refused():
    with pytest.raises(MeasureError, match="not increasing"):
        waves.read(CASES / "backwards_tran.txt").axis()


@pytest.mark.parametrize("load, garbled", [
    (lambda path: response.load(path), "garbled_ac.txt"),
    (lambda path: noise.load(path, "inoise_spectrum"), "nan_noise.txt"),
    (lambda path: eye.load(path), "backwards_tran.txt"),
])
def test_every_loader_refuses_missing_and_garbled(load, garbled):
    with pytest.raises(MeasureError):
        load(CASES / "missing.txt")
    with pytest.raises(MeasureError):
        load(CASES / garbled)


@pytest.mark.parametrize("script, arguments", [
    ("response.py", []),
    ("noise.py", []),
    ("eye.py", ["--order", "7", "--periods", "3"]),
])
def test_every_cli_fails_on_missing_and_garbled(script, arguments):
    for name in ("missing.txt", "garbled_ac.txt", "empty.txt"):
        done = subprocess.run([sys.executable, str(ROOT / "measure" / script), str(CASES / name), *arguments],
                              capture_output=True, text=True, cwd=ROOT)
        assert done.returncode != 0
        assert "error" in done.stderr
        assert done.stdout == ""


def test_figures_must_be_finite(capsys):
    with pytest.raises(MeasureError, match="finite"):
        waves.show({"bw_ghz": 7.0, "zt_dbohm": float("nan")})
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("load, axis", [
    (lambda path: response.load(path), "time"),
    (lambda path: noise.load(path, "inoise_spectrum"), "time"),
    (lambda path: eye.load(path), "frequency"),
])
def test_wrong_kind_of_file_is_refused(load, axis, tmp_path):
    # a sound file of the other analysis must fail on its axis name
    path = tmp_path / "other.txt"
    waves.write(path, [axis, "v(out)", "inoise_spectrum"], [np.array([1e6, 2e6, 4e6]), np.ones(3) + 1j, np.ones(3)])
    with pytest.raises(MeasureError, match="was expected"):
        load(path)
