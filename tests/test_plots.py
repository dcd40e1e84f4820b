import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

import waves
from test_eye import filtered

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PNG = b"\x89PNG\r\n\x1a\n"


def write_inputs(folder):
    numerator, denominator = signal.bessel(4, 2 * np.pi * 7e9, "low", analog=True, norm="mag")
    frequency = np.logspace(6, 11, 501)
    _, values = signal.freqs(numerator * 1000.0, denominator, worN=2 * np.pi * frequency)
    waves.write(folder / "ac.txt", ["frequency", "v(out)"], [frequency, values])
    time, output = filtered(5, 2, 7e9)
    waves.write(folder / "tran.txt", ["time", "v(out)"], [time[::4], output[::4]])


def plots(*arguments):
    return subprocess.run([sys.executable, "measure/plots.py", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT)


def test_writes_the_three_plots(tmp_path):
    write_inputs(tmp_path)
    out = tmp_path / "plots"
    done = plots("--ac", tmp_path / "ac.txt", "tt", "--ac", tmp_path / "ac.txt", "again",
                 "--tran", tmp_path / "tran.txt", "--order", 5, "--periods", 2, "--out", out)
    assert done.returncode == 0, done.stderr
    for name in ("response.png", "group_delay.png", "eye.png"):
        assert (out / name).read_bytes()[:8] == PNG
        assert (out / name).stat().st_size > 5000


@pytest.mark.parametrize("bad", ["missing.txt", "garbled_ac.txt", "empty.txt"])
def test_no_plot_from_bad_input(tmp_path, bad):
    write_inputs(tmp_path)
    out = tmp_path / "plots"
    done = plots("--ac", tmp_path / "ac.txt", "tt", "--ac", CASES / bad, "bad", "--out", out)
    assert done.returncode != 0 and "error" in done.stderr
    done = plots("--ac", tmp_path / "ac.txt", "tt", "--tran", CASES / bad, "--order", 5, "--periods", 2,
                 "--out", out)
    assert done.returncode != 0 and "error" in done.stderr
    assert not out.exists()


def test_inverted_eye_is_refused(tmp_path):
    write_inputs(tmp_path)
    out = tmp_path / "plots"
    done = plots("--tran", tmp_path / "tran.txt", "--order", 5, "--periods", 2, "--polarity", -1, "--out", out)
    assert done.returncode != 0 and "polarity" in done.stderr
    assert not out.exists()
