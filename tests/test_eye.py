import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

import eye
import prbs
import waves
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RATE = 10e9
UNIT = 1 / RATE
DELAY = 1e-9
HIGH = 100e-6
GAIN = 1000.0

# a linear edge whose 20-80 % time is 25 ps lasts 25 / 0.6 ps
EDGE = 25e-12 / 0.6
STEP = 0.25e-12


def source(levels, delay=DELAY, shifts=None):
    """NRZ current with linear edges centred on the bit boundaries, on a 0.25 ps grid."""
    shifts = np.zeros(len(levels)) if shifts is None else shifts
    times, values = [0.0], [levels[0] if delay == 0 else 0.0]
    previous = values[0]
    for index, level in enumerate(levels):
        if level != previous:
            middle = delay + index * UNIT + shifts[index]
            times += [middle - EDGE / 2, middle + EDGE / 2]
            values += [previous, level]
            previous = level
    end = delay + len(levels) * UNIT + 0.2e-9
    time = np.arange(0.0, end, STEP)
    return time, np.interp(time, times, values)


def bessel(corner):
    numerator, denominator = signal.bessel(4, 2 * np.pi * corner, "low", analog=True, norm="mag")
    return numerator * GAIN, denominator


def filtered(order, periods, corner):
    bits = np.tile(prbs.sequence(order), periods)
    time, current = source(bits * HIGH)
    _, output, _ = signal.lsim(bessel(corner), current, time)
    return time, output


def expected_eye(time, output, order, periods, corner):
    """Eye of the last period, sampled at every phase from the Bessel's own low-frequency delay on."""
    _, denominator = bessel(corner)
    delay = denominator[-2] / denominator[-1]
    bits = prbs.sequence(order)
    first = DELAY + (periods - 1) * len(bits) * UNIT + delay
    phases = np.linspace(0, 1, 1001)[:-1]
    moments = first + (np.arange(len(bits))[None, :] + phases[:, None]) * UNIT
    samples = np.interp(moments, time, output)
    heights = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    height = 100 * heights.max() / (GAIN * HIGH)

    # crossings of the mid level over the same period
    window = (time >= first) & (time <= first + len(bits) * UNIT)
    above = output[window] > GAIN * HIGH / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    t, v = time[window], output[window] - GAIN * HIGH / 2
    crossing = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    folded = np.mod((crossing - first) / UNIT + 0.5, 1.0)
    return height, (folded.max() - folded.min()) * UNIT * 1e12


@pytest.mark.parametrize("order, corner", [(7, 7e9), (5, 7e9), (7, 4e9), (5, 4e9)])
def test_bessel_eye(order, corner):
    periods = 2
    time, output = filtered(order, periods, corner)
    height, jitter = expected_eye(time, output, order, periods, corner)
    found = eye.measure(time, output, order, RATE, DELAY, periods)

    # a 7 GHz Bessel leaves a wide eye, a 4 GHz one a clearly closed one
    assert (height > 85) if corner > 5e9 else (40 < height < 80)
    assert found.height_pct == pytest.approx(height, abs=0.3)
    assert found.jitter_ps == pytest.approx(jitter, abs=0.3)

    # a 4 GHz channel is still in its 0.8 % overshoot 2.5 bits into a PRBS5 run
    assert found.swing_mv == pytest.approx(GAIN * HIGH * 1e3, rel=1e-3 if corner > 5e9 else 4e-3)


@pytest.mark.parametrize("corners", [(7e9, 4e9), (4e9, 7e9)])
def test_two_channels_in_either_order(corners):
    found = []
    for corner in corners:
        time, output = filtered(5, 2, corner)
        found.append(eye.measure(time, output, 5, RATE, DELAY, 2).height_pct)
    assert (found[0] > found[1]) == (corners[0] > corners[1])


def test_inverted_output_is_refused():
    time, output = filtered(7, 2, 7e9)
    with pytest.raises(MeasureError, match="polarity"):
        eye.measure(time, -output, 7, RATE, DELAY, 2)

    # told the polarity, it reads the same eye
    straight = eye.measure(time, output, 7, RATE, DELAY, 2)
    inverted = eye.measure(time, 2.5 - output, 7, RATE, DELAY, 2, polarity=-1)
    assert inverted.height_pct == pytest.approx(straight.height_pct, abs=1e-6)
    assert inverted.jitter_ps == pytest.approx(straight.jitter_ps, abs=1e-6)


def test_channel_delay():
    time, output = filtered(7, 2, 7e9)
    _, denominator = bessel(7e9)
    delay = denominator[-2] / denominator[-1]
    assert delay == pytest.approx(48e-12, abs=1e-12)
    assert eye.measure(time, output, 7, RATE, DELAY, 2).delay == pytest.approx(delay, abs=2e-12)

    # a start given one bit late leaves the output ahead of its input
    with pytest.raises(MeasureError, match="delay"):
        eye.measure(time, output, 7, RATE, DELAY + UNIT, 2)


def distorted(order, marks, shifts_ps):
    """Two periods of a plain NRZ 30 ps late, with chosen bits of the last period set to other levels or moved."""
    bits = np.tile(prbs.sequence(order), 2).astype(float)
    length = len(bits) // 2
    levels = bits.copy()
    shifts = np.zeros(len(bits))
    for index, level in marks.items():
        levels[length + index] = level
    for index, shift in shifts_ps.items():
        shifts[length + index] = shift * 1e-12
    return source(levels * GAIN * HIGH, delay=DELAY + 30e-12, shifts=shifts)


def one_and_zero(order):
    bits = prbs.sequence(order)

    # isolated bits, so a changed level leaves the longest runs alone
    isolated_one = next(i for i in range(1, len(bits) - 1) if bits[i] == 1 and bits[i - 1] == bits[i + 1] == 0)
    isolated_zero = next(i for i in range(1, len(bits) - 1) if bits[i] == 0 and bits[i - 1] == bits[i + 1] == 1)
    late_one = max(i for i in range(1, len(bits) - 1) if bits[i] == 1 and bits[i - 1] == bits[i + 1] == 0)
    return isolated_one, late_one, isolated_zero


@pytest.mark.parametrize("low_first", [True, False])
def test_lowest_one_and_highest_zero_set_the_height(low_first):
    first, last, zero = one_and_zero(7)
    weak, weaker = (0.8, 0.7) if low_first else (0.7, 0.8)
    time, wave = distorted(7, {first: weak, last: weaker, zero: 0.1}, {})
    found = eye.measure(time, wave, 7, RATE, DELAY, 2)
    assert found.height_pct == pytest.approx(60.0, abs=0.2)


@pytest.mark.parametrize("shifts", [(6.0, -3.0), (-3.0, 6.0)])
def test_jitter_is_the_whole_crossing_spread(shifts):
    bits = prbs.sequence(7)
    edges = [i for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
    time, wave = distorted(7, {}, {edges[3]: shifts[0], edges[-3]: shifts[1]})
    found = eye.measure(time, wave, 7, RATE, DELAY, 2)
    assert found.jitter_ps == pytest.approx(9.0, abs=0.1)
    assert found.height_pct == pytest.approx(100.0, abs=0.1)


def test_cli(tmp_path):
    time, output = filtered(5, 2, 7e9)
    height, jitter = expected_eye(time, output, 5, 2, 7e9)
    waves.write(tmp_path / "tran.txt", ["time", "v(out)"], [time[::4], output[::4] + 1.2])
    done = subprocess.run([sys.executable, "measure/eye.py", str(tmp_path / "tran.txt"), "--order", "5",
                           "--periods", "2", "--rate", "10e9", "--delay", "1e-9"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["height_pct"]) == pytest.approx(height, abs=0.3)
    assert float(figures["jitter_ps"]) == pytest.approx(jitter, abs=0.3)

    done = subprocess.run([sys.executable, "measure/eye.py", str(tmp_path / "tran.txt"), "--order", "5",
                           "--periods", "2", "--polarity", "-1"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "polarity" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("name", ["missing.txt", "garbled_ac.txt", "backwards_tran.txt", "no_header_tran.txt"])
def test_cli_refuses_bad_files(name):
    done = subprocess.run([sys.executable, "measure/eye.py", str(CASES / name), "--order", "5", "--periods", "2"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "error" in done.stderr and done.stdout == ""


def test_short_record_is_refused():
    time, output = filtered(5, 2, 7e9)
    with pytest.raises(MeasureError, match="does not cover"):
        eye.measure(time, output, 5, RATE, DELAY, 3)


@pytest.mark.parametrize("log, passes", [("converged.log", True), ("transient_op.log", False)])
def test_cli_reads_the_log_first(tmp_path, log, passes):
    time, output = filtered(5, 2, 7e9)
    waves.write(tmp_path / "tran.txt", ["time", "vdiff"], [time[::4], output[::4]])
    done = subprocess.run([sys.executable, "measure/eye.py", str(tmp_path / "tran.txt"), "--order", "5",
                           "--periods", "2", "--column", "vdiff", "--log", str(CASES / "oplog" / log)],
                          capture_output=True, text=True, cwd=ROOT)
    assert (done.returncode == 0) == passes, done.stderr
    if not passes:
        assert "did not converge" in done.stderr and done.stdout == ""
