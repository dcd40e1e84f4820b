import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import noise_split
import waves
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TOTALS = ROOT / "tests" / "cases" / "datasheet" / "noise_totals.txt"


def test_blocks_and_their_shares():
    shares = noise_split.split(noise_split.read_totals(TOTALS))
    assert shares["cb_input"] == pytest.approx(0.36)
    assert shares["gain_stage"] == pytest.approx(0.36)
    assert shares["bias_net"] == pytest.approx(0.16)
    assert shares["photodiode"] == pytest.approx(0.04)
    assert shares["iref_source"] == pytest.approx(0.04)
    assert shares["out_driver"] == pytest.approx(0.04)


def test_order_of_the_lines_does_not_matter(tmp_path):
    reversed_file = tmp_path / "totals.txt"
    reversed_file.write_text("\n".join(reversed(TOTALS.read_text().splitlines())) + "\n")
    forward = noise_split.split(noise_split.read_totals(TOTALS))
    backward = noise_split.split(noise_split.read_totals(reversed_file))
    assert backward == pytest.approx(forward)


def test_unknown_device_fails(tmp_path):
    broken = tmp_path / "totals.txt"
    broken.write_text(TOTALS.read_text().replace("r.xpd.rsh", "r.xother.rsh"))
    with pytest.raises(MeasureError, match="no known block"):
        noise_split.split(noise_split.read_totals(broken))


def test_devices_that_miss_the_total_fail(tmp_path):
    broken = tmp_path / "totals.txt"
    broken.write_text(TOTALS.read_text().replace("onoise_total = 5.0e-03", "onoise_total = 6.0e-03"))
    with pytest.raises(MeasureError, match="add up"):
        noise_split.split(noise_split.read_totals(broken))


def test_garbled_line_fails(tmp_path):
    broken = tmp_path / "totals.txt"
    broken.write_text(TOTALS.read_text() + "onoise_total_r.xpd.rbond 1.0e-03\n")
    with pytest.raises(MeasureError, match="name = value"):
        noise_split.read_totals(broken)


def test_cli_scales_the_average(tmp_path):
    frequency = np.logspace(6, np.log10(8e9), 200)
    waves.write(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], [frequency, np.full(frequency.size, 20e-12)])
    done = subprocess.run([sys.executable, "measure/noise_split.py", str(tmp_path / "noise.txt"), str(TOTALS)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["in_avg_pa"]) == pytest.approx(20, rel=1e-3)
    assert float(figures["cb_input_in_pa"]) == pytest.approx(12, rel=1e-3)
    assert float(figures["cb_input_share_pct"]) == pytest.approx(36, rel=1e-3)
