import math

import numpy as np
import pytest

import highpass
import waves
from waves import MeasureError

TIME = np.linspace(0, 12e-6, 6001)
STEP = 101e-9
AMPLITUDE = 0.5e-6


def loop_step(corner, gain=80e3, thermal=0.4, level=0.01):
    """A first-order high-pass step whose gain rises by thermal within 5 ns of the step."""
    after = np.clip(TIME - STEP, 0, None)
    rise = 1 + thermal * (1 - np.exp(-after / 5e-9))
    decay = np.exp(-after * 2 * np.pi * corner)
    return level + np.where(TIME > STEP, AMPLITUDE * gain / (1 + thermal) * rise * decay, 0)


@pytest.mark.parametrize("corner", [50e3, 300e3, 1e6])
def test_first_order_corner(corner):
    figures = highpass.measure(TIME, loop_step(corner), STEP, AMPLITUDE)
    assert figures["hp_khz"] == pytest.approx(corner / 1e3, rel=0.01)
    assert figures["zt_lf_dbohm"] == pytest.approx(20 * math.log10(80e3), abs=0.05)


def test_inverted_output():
    figures = highpass.measure(TIME, -loop_step(300e3), STEP, AMPLITUDE)
    assert figures["hp_khz"] == pytest.approx(300, rel=0.01)


def test_no_decay_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        highpass.measure(TIME, loop_step(1e3), STEP, AMPLITUDE)


def test_no_response_fails():
    with pytest.raises(MeasureError, match="no response"):
        highpass.measure(TIME, np.full_like(TIME, 0.2), STEP, AMPLITUDE)


def test_step_outside_record_fails():
    with pytest.raises(MeasureError, match="must lie inside"):
        highpass.measure(TIME, loop_step(300e3), 12e-6, AMPLITUDE)


def test_file_round_trip(tmp_path):
    path = tmp_path / "hp.txt"
    waves.write(path, ["time", "vdiff"], [TIME, loop_step(200e3)])
    time, values = highpass.load(path, "vdiff")
    assert highpass.measure(time, values, STEP, AMPLITUDE)["hp_khz"] == pytest.approx(200, rel=0.01)
