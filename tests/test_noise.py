import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

import noise
import waves
from waves import MeasureError

WHITE = 10e-12


def sweep(stop=7e9, per_decade=20):
    """A log sweep from 1 MHz that ends exactly at stop."""
    count = int(np.ceil(np.log10(stop / 1e6) * per_decade)) + 1
    return np.logspace(6, np.log10(stop), count)


def bessel_zt(frequency):
    numerator, denominator = signal.bessel(4, 2 * np.pi * 7e9, "low", analog=True, norm="mag")
    _, values = signal.freqs(numerator * 1000.0, denominator, worN=2 * np.pi * frequency)
    return values


def test_white_noise_through_bessel_comes_back():
    frequency = sweep()
    zt_frequency = np.logspace(6, 10, 401)
    zt = bessel_zt(zt_frequency)
    output = WHITE * np.abs(bessel_zt(frequency))

    density = noise.input_referred(frequency, output, zt_frequency, zt)
    assert noise.average_density(frequency, density) == pytest.approx(WHITE, rel=0.01)

    # Integrating the output and dividing by Zt at 100 MHz reads about 0.90 of the truth.
    fine = np.linspace(0, 7e9, 70001)
    output_power = integrate.trapezoid((WHITE * np.abs(bessel_zt(fine))) ** 2, fine)
    naive = np.sqrt(output_power / 7e9) / abs(bessel_zt(np.array([100e6]))[0])
    assert naive / WHITE == pytest.approx(0.90, abs=0.02)
    assert abs(noise.average_density(frequency, density) - naive) > 0.05 * WHITE


def test_cli_with_ac_file(tmp_path):
    frequency = sweep()
    waves.write(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"],
                [frequency, WHITE * np.abs(bessel_zt(frequency))])
    zt_frequency = np.logspace(6, 10, 401)
    waves.write(tmp_path / "ac.txt", ["frequency", "v(out)"], [zt_frequency, bessel_zt(zt_frequency)])
    done = subprocess.run([sys.executable, "measure/noise.py", str(tmp_path / "noise.txt"),
                           "--ac", str(tmp_path / "ac.txt")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "in_avg_pa"
    assert float(value) == pytest.approx(10.0, rel=0.01)


def test_rising_density():
    # density a*f averages to a*T/sqrt(3) over 0 to T
    frequency = sweep(per_decade=10)
    slope = 1e-21
    expected = slope * 7e9 / np.sqrt(3)
    assert noise.average_density(frequency, slope * frequency) == pytest.approx(expected, rel=1e-6)


def test_density_below_first_point_is_flat():
    frequency = np.logspace(9, np.log10(7e9), 30)
    assert noise.average_density(frequency, np.full(30, WHITE)) == pytest.approx(WHITE, rel=1e-9)


def test_data_above_seven_gigahertz_are_left_out():
    # the sweep's last point is 7 GHz plus a rounding error, and belongs to the band
    frequency = np.concatenate((sweep(), [8e9, 1e10]))
    density = np.where(frequency <= 7e9 * (1 + 1e-12), WHITE, 100 * WHITE)
    assert noise.average_density(frequency, density) == pytest.approx(WHITE, rel=1e-9)


def test_seven_gigahertz_between_two_points():
    # density a*f from 1 MHz to 10 GHz, cut between the points at 6.31 and 10 GHz
    frequency = np.logspace(6, 10, 41)
    slope = 1e-21
    expected = slope * 7e9 / np.sqrt(3)
    assert noise.average_density(frequency, slope * frequency) == pytest.approx(expected, rel=1e-6)


def test_cli_reads_the_input_referred_spectrum(tmp_path):
    # the output noise over Zt(100 MHz) would read about 9 pA/rtHz here
    frequency = sweep()
    waves.write(tmp_path / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                [frequency, np.full(len(frequency), WHITE), WHITE * np.abs(bessel_zt(frequency))])
    done = subprocess.run([sys.executable, "measure/noise.py", str(tmp_path / "noise.txt")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "in_avg_pa = 10"


def test_reach():
    assert noise.average_density(sweep(6.97e9), np.full(len(sweep(6.97e9)), WHITE)) == pytest.approx(WHITE)
    for stop in (6.918e9, 5e9):
        with pytest.raises(MeasureError, match="short of"):
            noise.average_density(sweep(stop), np.full(len(sweep(stop)), WHITE))


def test_cli_fails_on_short_and_nan(tmp_path):
    frequency = sweep(5e9)
    waves.write(tmp_path / "short.txt", ["frequency", "inoise_spectrum"], [frequency, np.full(len(frequency), WHITE)])
    for path in (tmp_path / "short.txt", CASES / "nan_noise.txt", CASES / "missing.txt"):
        done = subprocess.run([sys.executable, "measure/noise.py", str(path)], capture_output=True, text=True, cwd=ROOT)
        assert done.returncode != 0
        assert "error" in done.stderr


def test_transimpedance_must_cover_the_noise():
    frequency = sweep()
    zt_frequency = np.logspace(6, 9, 31)
    with pytest.raises(MeasureError, match="cover"):
        noise.input_referred(frequency, np.ones(len(frequency)), zt_frequency, bessel_zt(zt_frequency))
