import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]

import response
import waves
from waves import MeasureError

FREQUENCY = np.logspace(6, 11, 501)


def bessel(corner, gain=1000.0):
    numerator, denominator = signal.bessel(4, 2 * np.pi * corner, "low", analog=True, norm="mag")
    return numerator * gain, denominator


def evaluate(system, frequency=FREQUENCY):
    _, values = signal.freqs(*system, worN=2 * np.pi * frequency)
    return values


def exact_group_delay(system, frequency):
    """-d(phase)/d(omega) of b/a, from the polynomials: Re(a'/a - b'/b) at s = j omega."""
    numerator, denominator = system
    s = 2j * np.pi * frequency
    return np.real(np.polyval(np.polyder(denominator), s) / np.polyval(denominator, s)
                   - np.polyval(np.polyder(numerator), s) / np.polyval(numerator, s))


def write_ac(path, frequency, values):
    waves.write(path, ["frequency", "v(out)"], [frequency, values])
    return path


def test_bessel(tmp_path):
    system = bessel(7e9)
    path = write_ac(tmp_path / "ac.txt", FREQUENCY, evaluate(system))
    figures = response.measure(*response.load(path))

    band = np.logspace(np.log10(100e6), np.log10(5e9), 20001)
    delay = exact_group_delay(system, band)
    expected_spread = (delay.max() - delay.min()) * 1e12

    # a Bessel's delay is flat: about 48 ps, and 0.084 ps of spread up to 5 GHz
    assert 0.07 < expected_spread < 0.10

    assert figures["zt_dbohm"] == pytest.approx(60.0, abs=0.01)
    assert figures["bw_ghz"] == pytest.approx(7.0, rel=0.01)
    assert figures["gd_var_ps"] == pytest.approx(expected_spread, rel=0.02)
    assert figures["peaking_db"] == 0.0


def test_bessel_group_delay_against_exact():
    system = bessel(7e9)
    found = response.group_delay(FREQUENCY, evaluate(system))
    band = (FREQUENCY >= 100e6) & (FREQUENCY <= 10e9)
    assert np.allclose(found[band], exact_group_delay(system, FREQUENCY[band]), rtol=1e-3)


def test_peaked_second_order():
    corner, quality = 2 * np.pi * 5e9, 1.5
    system = ([1000.0 * corner ** 2], [1.0, corner / quality, corner ** 2])
    values = evaluate(system)
    at_reference = abs(evaluate(system, np.array([100e6]))[0])
    peak = 1000.0 * quality / np.sqrt(1 - 1 / (4 * quality ** 2))
    expected = 20 * np.log10(peak / at_reference)
    assert expected > 3

    assert response.peaking(FREQUENCY, values) == pytest.approx(expected, abs=0.01)

    # -3 dB point of the same response, solved on a fine grid
    fine = np.logspace(9, 11, 200001)
    level = 20 * np.log10(np.abs(evaluate(system, fine)) / at_reference)
    expected_bandwidth = fine[np.argmax(level < -3)]
    assert response.bandwidth(FREQUENCY, values) == pytest.approx(expected_bandwidth, rel=0.002)

    # a peaked response has a real group-delay spread
    band = np.logspace(np.log10(100e6), np.log10(5e9), 20001)
    delay = exact_group_delay(system, band)
    expected_spread = (delay.max() - delay.min()) * 1e12
    assert expected_spread > 10
    found = response.delay_variation(FREQUENCY, values) * 1e12
    assert found == pytest.approx(expected_spread, rel=0.01)


@pytest.mark.parametrize("corners", [(5e9, 7e9), (7e9, 5e9)])
def test_two_bandwidths(corners, tmp_path):
    found = []
    for index, corner in enumerate(corners):
        path = write_ac(tmp_path / f"ac{index}.txt", FREQUENCY, evaluate(bessel(corner)))
        found.append(response.measure(*response.load(path), ["bw_ghz"])["bw_ghz"])
    assert found == pytest.approx([corner / 1e9 for corner in corners], rel=0.01)


def bumps(heights_db, centres, corner=8e9):
    """Flat 60 dBOhm with Gaussian bumps on log frequency, and a steep roll-off at corner."""
    return 1000.0 * 10 ** (bumps_level(heights_db, centres, FREQUENCY, corner) / 20)


def bumps_level(heights_db, centres, frequency, corner=8e9):
    level = np.zeros_like(frequency)
    for height, centre in zip(heights_db, centres):
        level += height * np.exp(-(np.log10(frequency / centre) / 0.05) ** 2)
    return level - 60 * np.log10(1 + (frequency / corner) ** 4)


@pytest.mark.parametrize("heights", [(2.0, 4.0), (4.0, 2.0)])
def test_highest_peak_wins_in_either_order(heights):
    # roll-off far out, so neither bump loses height to it
    values = bumps(heights, (1e9, 3e9), corner=40e9).astype(complex)
    fine = np.logspace(8.5, 10, 300001)
    expected = bumps_level(heights, (1e9, 3e9), fine, corner=40e9).max()
    assert expected == pytest.approx(4.0, abs=0.002)
    assert response.peaking(FREQUENCY, values) == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("dip", [-4.0, -2.0])
def test_first_crossing_is_the_bandwidth(dip):
    values = bumps((dip,), (2e9,)).astype(complex)
    found = response.bandwidth(FREQUENCY, values) / 1e9

    # a 4 dB dip at 2 GHz crosses first, a 2 dB one leaves the roll-off, -3 dB at 8 GHz * (10^0.05 - 1)^0.25
    fine = np.logspace(9, 10, 400001)
    level = bumps_level((dip,), (2e9,), fine)
    expected = fine[np.argmax(level <= -3)] / 1e9
    if dip < -3:
        assert 1.5 < expected < 2.0
    else:
        assert expected == pytest.approx(8 * (10 ** 0.05 - 1) ** 0.25, rel=1e-4)
    assert found == pytest.approx(expected, rel=0.002)


def test_no_crossing_fails(tmp_path):
    short = FREQUENCY[FREQUENCY <= 5e9]
    path = write_ac(tmp_path / "ac.txt", short, evaluate(bessel(7e9), short))
    with pytest.raises(MeasureError, match="never falls"):
        response.bandwidth(*response.load(path))


def test_data_must_cover_the_reference(tmp_path):
    high = FREQUENCY[FREQUENCY > 200e6]
    with pytest.raises(MeasureError, match="outside"):
        response.transimpedance_db(high, evaluate(bessel(7e9), high))


def test_cli_prints_chosen_figures(tmp_path):
    path = write_ac(tmp_path / "ac.txt", FREQUENCY, evaluate(bessel(7e9)))
    done = subprocess.run([sys.executable, "measure/response.py", str(path), "--figures", "gd_var_ps,peaking_db"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["gd_var_ps", "peaking_db"]
    assert float(lines[1].split(" = ")[1]) == 0.0

    done = subprocess.run([sys.executable, "measure/response.py", str(path), "--figures", "gain_db"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0


def test_cli_fails_on_a_real_column(tmp_path):
    path = tmp_path / "mag.txt"
    waves.write(path, ["frequency", "v(out)"], [FREQUENCY, np.abs(evaluate(bessel(7e9)))])
    done = subprocess.run([sys.executable, "measure/response.py", str(path)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "complex" in done.stderr


def band_pass(low, high=7e9, gain=1000.0):
    """A first-order high-pass at low in front of the Bessel low-pass at high."""
    numerator, denominator = bessel(high, gain)
    return np.polymul(numerator, [1, 0]), np.polymul(denominator, [1, 2 * np.pi * low])


@pytest.mark.parametrize("low", [300e3, 2e6])
def test_lower_corner_of_a_high_pass(low):
    frequency = np.logspace(2, 10, 801)
    values = evaluate(band_pass(low), frequency)
    assert response.lower_corner(frequency, values) == pytest.approx(low, rel=0.01)
    assert response.bandwidth(frequency, values) == pytest.approx(7e9, rel=0.01)


def test_lower_corner_takes_the_highest_dip_below_the_reference():
    frequency = np.logspace(2, 10, 801)
    values = evaluate(band_pass(300e3), frequency)
    # a notch of 6 dB around 10 MHz comes first on the way down
    values = values * np.where((frequency > 8e6) & (frequency < 12e6), 0.5, 1.0)
    assert 8e6 < response.lower_corner(frequency, values) < 12e6


def test_no_lower_corner_fails():
    frequency = np.logspace(6, 10, 401)
    with pytest.raises(MeasureError, match="never falls"):
        response.lower_corner(frequency, evaluate(bessel(7e9), frequency))


def test_cli_default_leaves_the_lower_corner_out(tmp_path):
    path = write_ac(tmp_path / "ac.txt", FREQUENCY, evaluate(bessel(7e9)))
    done = subprocess.run([sys.executable, "measure/response.py", str(path)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "hp_khz" not in done.stdout
