import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import eye
import prbs
import records
import waves
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(5, 11, 601)


def test_held_sigma():
    # 10 nV/rtHz held for 5 ps: 10e-9 / sqrt(1e-11)
    assert records.held_sigma(10e-9, 5e-12) == pytest.approx(3.1623e-3, rel=1e-4)
    assert records.held_sigma(14e-12, 5e-12) == pytest.approx(4.4272e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        records.held_sigma(1e-9, 0)


def test_rms_of_white_and_rising_spectra():
    white = np.full(FREQUENCY.size, 2e-9)
    assert records.band_rms(FREQUENCY, white, 1e6, 40e9) == pytest.approx(2e-9 * math.sqrt(40e9 - 1e6), rel=1e-9)

    # density a*f gives a^2 (f2^3 - f1^3) / 3
    rising = 1e-19 * FREQUENCY
    expected = 1e-19 * math.sqrt((40e9 ** 3 - 1e6 ** 3) / 3)
    assert records.band_rms(FREQUENCY, rising, 1e6, 40e9) == pytest.approx(expected, rel=1e-9)


def test_rms_of_a_single_pole():
    density = 3e-9 / np.sqrt(1 + (FREQUENCY / 5e9) ** 2)
    expected = 3e-9 * math.sqrt(5e9 * (math.atan(40e9 / 5e9) - math.atan(1e6 / 5e9)))
    assert records.band_rms(FREQUENCY, density, 1e6, 40e9) == pytest.approx(expected, rel=2e-3)

    # a band twice as wide in white noise is sqrt 2 louder, not 2
    white = np.full(FREQUENCY.size, 1e-9)
    ratio = records.band_rms(FREQUENCY, white, 1e6, 40e9) / records.band_rms(FREQUENCY, white, 1e6, 20e9)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("garble", ["starts_late", "ends_early", "nan", "backwards"])
def test_rms_of_a_garbled_spectrum_fails(garble):
    frequency, density = FREQUENCY.copy(), np.full(FREQUENCY.size, 1e-9)
    if garble == "starts_late":
        frequency = np.logspace(7, 11, 401)
        density = density[:401]
    elif garble == "ends_early":
        frequency = np.logspace(5, np.log10(30e9), 601)
    elif garble == "nan":
        density[300] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasureError):
        records.band_rms(frequency, density, 1e6, 40e9)


def test_q_and_ber():
    assert records.q_factor(140e-3, 10e-3) == pytest.approx(7.0)
    assert records.bit_error_rate(7.0) == pytest.approx(1.2798e-12, rel=1e-3)
    assert records.bit_error_rate(records.Q_TARGET) == pytest.approx(1.03e-12, rel=0.01)
    assert records.log10_bit_error_rate(7.0) == pytest.approx(math.log10(1.2798e-12), abs=1e-3)

    # far past the point where the rate itself underflows
    assert records.bit_error_rate(40.0) == 0.0
    assert records.log10_bit_error_rate(40.0) == pytest.approx(-349.4, abs=0.1)
    with pytest.raises(MeasureError):
        records.q_factor(0.1, 0.0)


def test_sensitivity_scales_the_eye():
    # a 126 mV eye at 100 uA over 3 mV rms: 100 uA x 2 x 7.03 x 3 / 126
    assert records.sensitivity(126e-3, 3e-3) == pytest.approx(33.476e-6, rel=1e-4)
    assert records.sensitivity(63e-3, 3e-3) == pytest.approx(2 * records.sensitivity(126e-3, 3e-3))
    with pytest.raises(MeasureError, match="closed"):
        records.sensitivity(-1e-3, 3e-3)


def test_centre_spread():
    bits = prbs.sequence(7)
    unit = 100e-12
    start = 1e-9
    result = eye.Eye(height_pct=100.0, jitter_ps=0.0, swing_mv=100.0, delay=0.0, phase=0.5, unit=unit,
                     start=start, bits=bits)
    time = start + np.arange(-10, len(bits) * 10 + 10) * unit / 10
    quiet = 0.1 * np.interp(time, start + (np.arange(len(bits)) + 0.5) * unit, bits)

    # one seeded draw per bit, held over the whole bit
    draws = np.random.default_rng(7).normal(0, 2e-3, len(bits))
    index = np.clip(np.floor((time - start) / unit).astype(int), 0, len(bits) - 1)
    noisy = quiet + draws[index]
    spread, height = records.centre_spread(result, (time, quiet), (time, noisy))
    assert spread == pytest.approx(np.std(draws, ddof=1), rel=1e-9)
    centre = 0.1 * bits + draws
    assert height == pytest.approx(centre[bits == 1].min() - centre[bits == 0].max(), rel=1e-9)

    # a noisy run that stops early fails
    short = time < start + 50 * unit
    with pytest.raises(MeasureError):
        records.centre_spread(result, (time, quiet), (time[short], noisy[short]))


def test_repeated_times_are_dropped():
    time, wave = records.load_wave(CASES / "repeated_tran.txt")
    assert list(time) == pytest.approx([0, 1e-12, 2e-12, 3e-12])
    assert wave[2] == pytest.approx(2.0000002e-3)


@pytest.mark.parametrize("name", ["backwards_tran.txt", "no_header_tran.txt", "empty.txt", "missing.txt"])
def test_garbled_transient_fails(name):
    with pytest.raises(MeasureError):
        records.load_wave(CASES / name)


def test_header_seed():
    assert records.header_seed("* tt\n.option seed=1 method=gear reltol=1e-4\n.temp 27\n") == 1
    with pytest.raises(MeasureError, match="seed"):
        records.header_seed("* tt\n.option method=gear\n")


def test_records_are_read():
    figures, work, reason = records.load_record("tt", CASES / "records/good")
    assert reason is None
    assert figures["eye_height_mv"] == 126.0
    assert work == CASES / "records/good/spec/records/tt"

    figures, _, reason = records.load_record("ss_hot", CASES / "records/failed")
    assert figures is None
    assert "did not converge" in reason


def test_missing_record_names_the_log(tmp_path):
    (tmp_path / "ff_cold").mkdir()
    (tmp_path / "ff_cold.log").write_text("records ff_cold: the command of bench records exited with 1\n"
                                          "signoff sim exited 1\n")
    figures, _, reason = records.load_record("ff_cold", tmp_path / "ff_cold")
    assert figures is None
    assert "no records.json" in reason and "exited with 1" in reason


@pytest.mark.parametrize("case", ["garbled", "short"])
def test_garbled_record_fails(case):
    with pytest.raises(MeasureError):
        records.load_record("tt", CASES / "records" / case)


def test_record_of_another_corner_fails(tmp_path):
    shutil.copytree(CASES / "records/good/spec/records/tt", tmp_path / "spec/records/ss_cold")
    with pytest.raises(MeasureError, match="ss_cold"):
        records.load_record("ss_cold", tmp_path)


def test_page_keeps_failed_corners(tmp_path):
    good = tmp_path / "tt"
    shutil.copytree(CASES / "records/good", good)
    (good / "spec/records/tt" / records.PLOT).write_bytes(b"png")
    doc = tmp_path / "doc"
    with pytest.raises(MeasureError, match="ss_hot"):
        records.write_doc([("tt", good), ("ss_hot", CASES / "records/failed")], doc)

    lines = (doc / "records.md").read_text().splitlines()
    assert lines[0].startswith("Generated by `make records` with measure/records.py")
    rows = [line for line in lines if line.startswith("| tt ") or line.startswith("| ss_hot ")]
    assert rows[0].startswith("| tt | 99.50 | 126.0 | 1.50 | 3.00 | 2.94 | 2.90 | 21.0 | 1.0e-98 | 33.5 |")
    assert rows[1].startswith("| ss_hot | failed |")
    assert any("did not converge" in line for line in rows[2:])
    assert (doc / "plots" / records.DOC_PLOT).read_bytes() == b"png"


def test_page_without_tt_fails(tmp_path):
    with pytest.raises(MeasureError, match="tt"):
        records.write_doc([("ss_hot", CASES / "records/failed")], tmp_path)


def test_command_without_settings_fails(tmp_path, run_without_settings):
    done = run_without_settings("measure/records.py")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert done.stdout == ""
    assert "SIGNOFF_HEADER" in (tmp_path / records.FAILURE).read_text()


# the noise sources of benches/records_eye.spice, drawn by ngspice
SOURCES = """* records noise sources
.option seed={seed}
.param noise_step=5p sigma_en={sigma_en} sigma_in={sigma_in} sigma_lf={sigma_lf} f_lf=1g
+ sigma_lf2={sigma_lf2} f_lf2=1g
Ven wire in dc 0 trrandom(2 {{noise_step}} 0 {{sigma_en}})
Rwire wire 0 1
Rin in 0 1e9
Vshunt shunt 0 dc 0 trrandom(2 {{noise_step}} 0 {{sigma_in}})
Gshunt load 0 shunt 0 1
Rload load 0 1
Vlf lf_drive 0 dc 0 trrandom(2 {{noise_step}} 0 {{sigma_lf}})
Rlf lf_drive lf 1k
Clf lf 0 {{1 / (2 * 3.14159265 * 1k * f_lf)}}
Glf low 0 lf 0 1
Rlow low 0 1
Vlf2 lf2_drive 0 dc 0 trrandom(2 {{noise_step}} 0 {{sigma_lf2}})
Rlf2 lf2_drive lf2 1k
Clf2 lf2 0 {{1 / (2 * 3.14159265 * 1k * f_lf2)}}
Glf2 higher 0 lf2 0 1
Rhigher higher 0 1
.control
tran 1p 20n 0 1p
wrdata sources.txt v(in) v(load) v(lf_drive) v(low) v(lf2_drive) v(higher)
.endc
.end
"""


def draw(folder, seed, sigma_en, sigma_in, sigma_lf, sigma_lf2):
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset wr_singlescale\nset wr_vecnames\n")
    (folder / "deck.spice").write_text(SOURCES.format(seed=seed, sigma_en=sigma_en, sigma_in=sigma_in,
                                                      sigma_lf=sigma_lf, sigma_lf2=sigma_lf2))
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout + done.stderr
    table = waves.read(folder / "sources.txt")
    time = table.data[:, 0]
    middles = (np.arange(4000) + 0.5) * 5e-12
    return ([np.interp(middles, time, table.real(name)) for name in
             ("v(in)", "v(load)", "v(lf_drive)", "v(low)", "v(lf2_drive)", "v(higher)")],
            (folder / "sources.txt").read_bytes())


def test_seeded_sources(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the noise sources cannot be tested")
    sigma_en = records.held_sigma(1.5e-9, 5e-12)
    sigma_in = records.held_sigma(14e-12, 5e-12)
    sigma_lf = records.held_sigma(40e-12, 5e-12)
    sigma_lf2 = records.held_sigma(25e-12, 5e-12)
    (voltage, current, drive, low, drive2, higher), first = draw(tmp_path / "first", 1, sigma_en, sigma_in,
                                                                  sigma_lf, sigma_lf2)

    # every source keeps drawing, at its own sigma (4000 draws, so within 6 %), and apart
    assert np.std(voltage) == pytest.approx(sigma_en, rel=0.06)
    assert np.std(current) == pytest.approx(sigma_in, rel=0.06)
    assert np.std(drive) == pytest.approx(sigma_lf, rel=0.06)
    assert np.std(drive2) == pytest.approx(sigma_lf2, rel=0.06)
    for one, other in ((voltage, current), (voltage, drive), (current, drive), (voltage, drive2),
                       (current, drive2), (drive, drive2)):
        assert abs(np.corrcoef(one, other)[0, 1]) < 0.1

    # 40 pA/rtHz through the RC's 1 GHz pole is 40 pA x sqrt(pi / 2 x 1 GHz) rms; about 125 time
    # constants in the run leave some 10 % of scatter
    assert np.std(low) == pytest.approx(40e-12 * math.sqrt(math.pi / 2 * 1e9), rel=0.2)
    assert np.std(higher) == pytest.approx(25e-12 * math.sqrt(math.pi / 2 * 1e9), rel=0.2)

    # the same seed repeats exactly, another one does not
    assert draw(tmp_path / "again", 1, sigma_en, sigma_in, sigma_lf, sigma_lf2)[1] == first
    (other, *_), _ = draw(tmp_path / "other", 2, sigma_en, sigma_in, sigma_lf, sigma_lf2)
    assert not np.allclose(other, voltage)
