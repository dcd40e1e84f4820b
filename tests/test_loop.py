import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

import loop
import waves
from waves import MeasureError

FREQUENCY = np.logspace(3, 12, 901)
COLUMNS = ["frequency", "v(tian_out)", "v(tian_in)", "i(vtian)"]


def poles(gain, *corners):
    """T(s) = gain / product of (1 + s / (2 pi corner))."""
    s = 2j * np.pi * FREQUENCY
    values = np.full_like(s, gain)
    for corner in corners:
        values /= 1 + s / (2 * np.pi * corner)
    return values


def synthesise(tmp_path, gain):
    """The probe's two runs for a loop gain, written as wrdata files.

    The returned side is a Thevenin source -A v(tian_in) behind 500 Ohm, and the
    injected side is 2 kOhm with 100 fF, so the loading is well away from ideal.
    """
    s = 2j * np.pi * FREQUENCY
    source = 500.0
    load = 1 / (1 / 2000.0 + s * 100e-15)
    forward = gain * (load + source) / load

    # voltage run: v(tian_in) = v(tian_out) + 1
    injected = 1 / (1 + forward + source / load)
    voltage = [FREQUENCY, injected - 1, injected, -injected / load]

    # current run: 1 A into the injected side, the probe at 0 V
    node = 1 / (1 / load + (forward + 1) / source)
    current = [FREQUENCY, node, node, node * (forward + 1) / source]

    paths = tmp_path / "loop_voltage.txt", tmp_path / "loop_current.txt"
    waves.write(paths[0], COLUMNS, voltage)
    waves.write(paths[1], COLUMNS, current)
    return paths


def test_two_poles(tmp_path):
    gain, first, second = 100.0, 10e6, 1e9
    frequency, found = loop.load(*synthesise(tmp_path, poles(gain, first, second)))
    assert np.allclose(found, poles(gain, first, second), rtol=1e-6)

    # |T| = 1: f^4 / (f1 f2)^2 + f^2 (1 / f1^2 + 1 / f2^2) + 1 - gain^2 = 0
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    assert unity == pytest.approx(0.7862e9, rel=1e-3)
    assert margin == pytest.approx(52.56, abs=0.01)

    figures = loop.measure(frequency, found)
    assert figures["gain_lf_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["lf_hz"] == 1e3
    assert figures["gain_crossings"] == 1
    assert figures["ugf_ghz"] == pytest.approx(unity / 1e9, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["phase_crossings"] == 0
    assert "gm_db" not in figures


def test_voltage_ratio_alone_is_not_the_loop_gain(tmp_path):
    paths = synthesise(tmp_path, poles(100.0, 10e6, 1e9))
    table = waves.read(paths[0])
    voltage_ratio = -table.complex("v(tian_out)") / table.complex("v(tian_in)")
    assert abs(voltage_ratio[0]) == pytest.approx(125.25, rel=1e-3)


def test_three_poles_gain_margin(tmp_path):
    # phase -180 degrees at sqrt(3) f0, where |T| = 4 / 8, so 6.02 dB of margin
    corner = 100e6
    frequency, found = loop.load(*synthesise(tmp_path, poles(4.0, corner, corner, corner)))
    figures = loop.measure(frequency, found)

    unity = corner * np.sqrt(4 ** (2 / 3) - 1)
    assert figures["gain_lf_db"] == pytest.approx(20 * np.log10(4), abs=0.01)
    assert figures["ugf_ghz"] == pytest.approx(unity / 1e9, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(unity / corner)), abs=0.3)
    assert figures["phase_crossings"] == 1
    assert figures["gm_db"] == pytest.approx(20 * np.log10(2), abs=0.05)


def test_inverted_loop_has_no_margin(tmp_path):
    frequency, found = loop.load(*synthesise(tmp_path, -poles(100.0, 10e6, 1e9)))
    figures = loop.measure(frequency, found)
    assert abs(figures["pm_deg"] - 52.56) > 90


def test_low_loop_gain_has_no_crossing(tmp_path):
    frequency, found = loop.load(*synthesise(tmp_path, poles(0.5, 10e6, 1e9)))
    figures = loop.measure(frequency, found)
    assert figures["gain_crossings"] == 0
    assert "ugf_ghz" not in figures and "pm_deg" not in figures


def test_missing_file_fails(tmp_path):
    paths = synthesise(tmp_path, poles(100.0, 10e6, 1e9))
    with pytest.raises(MeasureError, match="no such file"):
        loop.load(paths[0], tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    paths = synthesise(tmp_path, poles(100.0, 10e6, 1e9))
    lines = paths[1].read_text().splitlines()
    lines[20] = lines[20][:40]
    paths[1].write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="values for"):
        loop.load(*paths)


def test_other_frequencies_fail(tmp_path):
    paths = synthesise(tmp_path, poles(100.0, 10e6, 1e9))
    table = waves.read(paths[1])
    columns = [table.data[:, 0] * 1.01] + [table.complex(name) for name in COLUMNS[1:]]
    waves.write(paths[1], COLUMNS, columns)
    with pytest.raises(MeasureError, match="same frequencies"):
        loop.load(*paths)


def test_real_column_fails(tmp_path):
    paths = synthesise(tmp_path, poles(100.0, 10e6, 1e9))
    waves.write(paths[1], ["frequency", "i(vtian)"], [FREQUENCY, np.ones_like(FREQUENCY)])
    with pytest.raises(MeasureError, match="complex"):
        loop.load(*paths)


def test_cli(tmp_path):
    paths = synthesise(tmp_path, poles(100.0, 10e6, 1e9))
    done = subprocess.run([sys.executable, "measure/loop.py", *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["gain_lf_db", "lf_hz", "gain_crossings", "ugf_ghz", "pm_deg", "phase_crossings"]

    done = subprocess.run([sys.executable, "measure/loop.py", str(paths[0]), str(tmp_path / "absent.txt")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "no such file" in done.stderr
