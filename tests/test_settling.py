import numpy as np
import pytest

import settling
import waves
from waves import MeasureError

TIME = np.linspace(0, 2e-6, 20001)
STEP = 0.5e-6


def first_order(tau, height=-2e-3, level=1.1):
    after = np.clip(TIME - STEP, 0, None)
    return level + height * (1 - np.exp(-after / tau))


def second_order(frequency, damping, height=-2e-3, level=1.1):
    after = np.clip(TIME - STEP, 0, None)
    omega = 2 * np.pi * frequency
    damped = omega * np.sqrt(1 - damping ** 2)
    shape = np.exp(-damping * omega * after) * (np.cos(damped * after)
                                                + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * after))
    return level + height * (1 - shape)


def test_first_order():
    figures = settling.measure(TIME, first_order(20e-9), STEP, TIME[-1])
    assert figures["settle_ns"] == pytest.approx(20 * np.log(100), rel=0.005)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(-2.0, rel=1e-4)


def test_second_order_overshoot():
    damping = 0.3
    figures = settling.measure(TIME, second_order(20e6, damping), STEP, TIME[-1])
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    assert expected == pytest.approx(37.2, abs=0.1)
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.05)

    # last exit from the band, found on the same grid by brute force
    error = np.abs((second_order(20e6, damping) - (1.1 - 2e-3)) / -2e-3)
    last = TIME[np.nonzero(error > 0.01)[0][-1]] - STEP
    assert figures["settle_ns"] == pytest.approx(last * 1e9, abs=0.2)


def test_unsettled_record_fails():
    with pytest.raises(MeasureError, match="last tenth"):
        settling.measure(TIME, first_order(400e-9), STEP, TIME[-1])


def test_step_outside_the_record_fails():
    with pytest.raises(MeasureError, match="inside"):
        settling.measure(TIME, first_order(20e-9), 3e-6, 4e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        settling.load(tmp_path / "absent.txt", "v(vbcb)")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    waves.write(path, ["time", "v(vbcb)"], [TIME, first_order(20e-9)])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        settling.load(path, "v(vbcb)")
