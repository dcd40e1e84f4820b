import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

import decks
import model
import waves
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(6, np.log10(40e9), 401)


def bessel_pairs(corner):
    """(frequency, Q) of the two pole pairs of a fourth-order Bessel with its -3 dB point at corner."""
    _, poles, _ = signal.bessel(4, 2 * np.pi * corner, "low", analog=True, norm="mag", output="zpk")
    upper = [pole for pole in poles if pole.imag > 0]
    pairs = [(abs(pole) / (2 * np.pi), abs(pole) / (-2 * pole.real)) for pole in upper]
    return sorted(pairs, key=lambda pair: pair[1])


def test_bessel_pairs_are_the_reference():
    # the 7 GHz fourth-order Bessel: 10.0 GHz with Q 0.52 and 11.2 GHz with Q 0.81
    (low_f, low_q), (high_f, high_q) = bessel_pairs(7e9)
    assert (low_f / 1e9, low_q) == pytest.approx((10.0, 0.52), abs=0.02)
    assert (high_f / 1e9, high_q) == pytest.approx((11.2, 0.81), abs=0.05)


def test_bessel_returns_its_own_poles():
    (low_f, low_q), (high_f, high_q) = bessel_pairs(7e9)
    s = 2j * np.pi * FREQUENCY
    stage = 1200.0 * model.section(s, high_f, high_q)
    chain = 0.9 * model.section(s, low_f, low_q) * stage

    found = model.fit_transfer(FREQUENCY, stage)
    assert found["zt0"] == pytest.approx(1200.0, rel=1e-3)
    assert found["f_pair"] == pytest.approx(high_f, rel=0.01)
    assert found["q_pair"] == pytest.approx(high_q, rel=0.01)
    assert found["f_driver"] > 500e9
    assert found["delay"] < 0.1e-12

    pair = model.fit_input_pair(FREQUENCY, chain, found)
    assert pair["f_input_pair"] == pytest.approx(low_f, rel=0.01)
    assert pair["q_input_pair"] == pytest.approx(low_q, rel=0.01)


def test_transfer_with_driver_and_delay():
    known = {"zt0": 1360.0, "f_pair": 19e9, "q_pair": 0.75, "f_driver": 29e9, "delay": 7e-12}
    found = model.fit_transfer(FREQUENCY, model.transfer(FREQUENCY, **known))
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_inverting_transfer_keeps_its_sign():
    known = {"zt0": -800.0, "f_pair": 12e9, "q_pair": 0.6, "f_driver": 40e9, "delay": 3e-12}
    found = model.fit_transfer(FREQUENCY, model.transfer(FREQUENCY, **known))
    assert found["zt0"] == pytest.approx(-800.0, rel=0.01)


def test_input_impedance():
    known = {"r_in": 76.0, "l_in": 60e-12, "c_in": 27e-15}
    found = model.fit_input(FREQUENCY, model.input_impedance(FREQUENCY, **known))
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_swing():
    current = np.linspace(0, 1e-3, 101)
    output = 1.3 + model.soft_limit(1400.0 * current, 0.33, 8.0)
    found = model.fit_swing(current, output)
    assert found["swing"] == pytest.approx(0.33, rel=0.01)
    assert found["knee"] == pytest.approx(8.0, rel=0.02)


def test_swing_needs_the_limit():
    current = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError, match="before the output limits"):
        model.fit_swing(current, 1.3 + 1400.0 * current * 0.1)
    with pytest.raises(MeasureError, match="rise from zero"):
        model.fit_swing(current[::-1], 1.3 + model.soft_limit(1400.0 * current[::-1], 0.33, 8.0))


def shape(frequency, white, slope):
    return frequency, np.sqrt(white ** 2 + (slope * frequency) ** 2)


def test_noise_strengths():
    frequency = np.logspace(6, np.log10(8e9), 200)
    bench = shape(frequency, 4e-12, 0.0)

    # unit en rises with f behind the photodiode; unit in is white
    series = shape(frequency, 4e-12, 2e-21)
    shunt = shape(frequency, math.hypot(4e-12, 1e-12), 0.0)
    density = np.sqrt(4e-12 ** 2 + (14e-12) ** 2 + (1.5 * 2e-21 * frequency) ** 2)
    found = model.fit_noise(frequency, density, bench, {"en_white": series, "in_white": shunt})
    assert found["en_white"] == pytest.approx(1.5e-9, rel=1e-3)
    assert found["in_white"] == pytest.approx(14e-12, rel=1e-3)

    # in both orders of the sources
    found = model.fit_noise(frequency, density, bench, {"in_white": shunt, "en_white": series})
    assert found["en_white"] == pytest.approx(1.5e-9, rel=1e-3)


def low_frequency_case(in_lf, f_lf, in_lf2=0.0, f_lf2=1e8):
    """A spectrum of the bench, en_white, in_white and up to two low-frequency currents, with each unit shape."""
    frequency = np.logspace(6, np.log10(8e9), 340)
    bench = shape(frequency, 4e-12, 0.0)
    shapes = {"en_white": shape(frequency, 4e-12, 2e-21), "in_white": shape(frequency, math.hypot(4e-12, 1e-12), 0.0)}
    density = np.sqrt(4e-12 ** 2 + (14e-12) ** 2 + (1.5 * 2e-21 * frequency) ** 2
                      + in_lf ** 2 * model.lowpass(frequency, f_lf) + in_lf2 ** 2 * model.lowpass(frequency, f_lf2))
    return frequency, density, bench, shapes


def test_low_frequency_noise_is_recovered():
    # 10^7.4 Hz is one of the corners tried
    frequency, density, bench, shapes = low_frequency_case(42e-12, 10 ** 7.4)
    found = model.fit_noise(frequency, density, bench, shapes)
    assert found["in_lf"] == pytest.approx(42e-12, rel=1e-3)
    assert found["f_lf"] == pytest.approx(10 ** 7.4, rel=1e-6)
    assert found["en_white"] == pytest.approx(1.5e-9, rel=1e-3)
    assert found["in_white"] == pytest.approx(14e-12, rel=1e-3)

    # a corner between two tried ones lands within half a step of 4.7 %
    frequency, density, bench, shapes = low_frequency_case(42e-12, 33e6)
    found = model.fit_noise(frequency, density, bench, shapes)
    assert found["f_lf"] == pytest.approx(33e6, rel=0.024)
    assert found["in_lf"] == pytest.approx(42e-12, rel=0.02)
    assert found["in_white"] == pytest.approx(14e-12, rel=0.02)


def test_one_pole_keeps_one_term():
    frequency, density, bench, shapes = low_frequency_case(42e-12, 33e6)
    found = model.fit_noise(frequency, density, bench, shapes)
    assert found["in_lf2"] == 0.0
    assert found["f_lf2"] == found["f_lf"]


def test_two_poles_are_recovered():
    # 10^6.66 and 10^7.6 Hz, about 4.6 and 40 MHz, are corners tried
    frequency, density, bench, shapes = low_frequency_case(30e-12, 10 ** 6.66, 25e-12, 10 ** 7.6)
    found = model.fit_noise(frequency, density, bench, shapes)
    assert found["in_lf"] == pytest.approx(30e-12, rel=1e-3)
    assert found["f_lf"] == pytest.approx(10 ** 6.66, rel=1e-6)
    assert found["in_lf2"] == pytest.approx(25e-12, rel=1e-3)
    assert found["f_lf2"] == pytest.approx(10 ** 7.6, rel=1e-6)
    assert found["en_white"] == pytest.approx(1.5e-9, rel=1e-3)
    assert found["in_white"] == pytest.approx(14e-12, rel=1e-3)

    # corners off the grid land within a step, and the lower one always goes in in_lf
    frequency, density, bench, shapes = low_frequency_case(20e-12, 45e6, 35e-12, 4.2e6)
    found = model.fit_noise(frequency, density, bench, shapes)
    assert found["f_lf"] == pytest.approx(4.2e6, rel=0.05)
    assert found["f_lf2"] == pytest.approx(45e6, rel=0.05)
    assert found["in_lf"] == pytest.approx(35e-12, rel=0.05)
    assert found["in_lf2"] == pytest.approx(20e-12, rel=0.05)
    fitted = np.sqrt(4e-12 ** 2 + found["in_white"] ** 2 + (found["en_white"] / 1e-9 * 2e-21 * frequency) ** 2
                     + found["in_lf"] ** 2 * model.lowpass(frequency, found["f_lf"])
                     + found["in_lf2"] ** 2 * model.lowpass(frequency, found["f_lf2"]))
    assert model.density_miss(frequency, density, frequency, fitted) < 1.0


def test_two_poles_in_either_order():
    frequency, density, bench, shapes = low_frequency_case(30e-12, 5e6, 25e-12, 50e6)
    forward = model.fit_noise(frequency, density, bench, shapes)
    backward = model.fit_noise(frequency, density, bench, dict(reversed(list(shapes.items()))))
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward["in_lf2"] > 10e-12


def test_density_miss():
    frequency = np.logspace(6, 9, 61)
    transistors = np.full(frequency.size, 40e-12)
    fitted = transistors * np.where(frequency < 5e6, 1.08, 0.97)
    assert model.density_miss(frequency, transistors, frequency, fitted) == pytest.approx(8.0, rel=1e-6)

    # what lies past 100 MHz is not counted
    fitted = transistors * np.where(frequency > 2e8, 1.5, 1.0)
    assert model.density_miss(frequency, transistors, frequency, fitted) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError, match="do not cover"):
        model.density_miss(frequency, transistors, frequency[20:], fitted[20:])


def test_low_frequency_noise_in_either_order():
    frequency, density, bench, shapes = low_frequency_case(30e-12, 50e6)
    forward = model.fit_noise(frequency, density, bench, shapes)
    backward = model.fit_noise(frequency, density, bench, dict(reversed(list(shapes.items()))))
    assert forward == pytest.approx(backward, rel=1e-9)


def test_white_spectrum_has_no_low_frequency_noise():
    frequency, density, bench, shapes = low_frequency_case(0.0, 30e6)
    found = model.fit_noise(frequency, density, bench, shapes)
    assert found["in_lf"] < 0.1e-12
    assert found["in_white"] == pytest.approx(14e-12, rel=1e-3)


@pytest.mark.parametrize("poles", [1, 2])
@pytest.mark.parametrize("garble", ["nan", "short", "late", "backwards", "no_in_white", "one_corner"])
def test_garbled_noise_fails(garble, poles):
    frequency, density, bench, shapes = low_frequency_case(42e-12, 30e6, 30e-12 if poles == 2 else 0.0, 5e6)
    corners = model.LF_CORNERS
    if garble == "nan":
        density[100] = np.nan
    elif garble == "short":
        frequency, density = frequency[:5], density[:5]
    elif garble == "late":
        # a run that starts at 100 MHz leaves the low-frequency term unseen
        keep = frequency >= 1e8
        frequency, density = frequency[keep], density[keep]
        bench = (bench[0][keep], bench[1][keep])
        shapes = {name: (run[0][keep], run[1][keep]) for name, run in shapes.items()}
    elif garble == "backwards":
        frequency = frequency[::-1]
    elif garble == "one_corner":
        corners = model.LF_CORNERS[:1]
    else:
        shapes = {"en_white": shapes["en_white"]}
    with pytest.raises(MeasureError):
        model.fit_noise(frequency, density, bench, shapes, corners)


def test_density_at():
    frequency = np.logspace(6, 9, 31)
    density = 1e-11 / np.sqrt(frequency / 1e6)
    assert model.density_at(frequency, density, 10e6) == pytest.approx(1e-11 / math.sqrt(10), rel=1e-9)
    assert model.density_at(frequency, density, 12e6) == pytest.approx(1e-11 / math.sqrt(12), rel=1e-9)
    with pytest.raises(MeasureError):
        model.density_at(frequency, density, 0.5e6)


def test_noise_runs_must_share_frequencies():
    frequency = np.logspace(6, np.log10(8e9), 200)
    other = shape(frequency[:-1], 4e-12, 0.0)
    with pytest.raises(MeasureError, match="other frequencies"):
        model.fit_noise(frequency, np.full(frequency.size, 1e-11), shape(frequency, 4e-12, 0.0),
                        {"en_white": other})


def test_worst_error_in_both_orders():
    errors = {0.6e-9: (2.0, 7.1e9, 7.0e9), 0.8e-9: (4.5, 9.0e9, 9.4e9), 1.0e-9: (1.0, 9.5e9, 9.6e9)}
    assert model.worst_error(errors) == 4.5
    assert model.worst_error(dict(reversed(list(errors.items())))) == 4.5


@pytest.mark.parametrize("garble", ["nan", "short", "flat"])
def test_garbled_response_fails(garble):
    values = model.transfer(FREQUENCY, 1360.0, 19e9, 0.75, 29e9, 7e-12)
    if garble == "nan":
        values[np.argmin(np.abs(FREQUENCY - 5e9))] = np.nan
    elif garble == "short":
        values = values[:5]
        with pytest.raises(MeasureError):
            model.fit_transfer(FREQUENCY[:5], values)
        return
    else:
        values = np.zeros_like(values)
    with pytest.raises(MeasureError):
        model.fit_transfer(FREQUENCY, values)


def test_card_lists_every_parameter():
    text = model.card({"r_in": 76.0, "zt0": 1360.0}, "fitted at tt")
    assert text.splitlines() == ["* fitted at tt", ".model biessa_fit biessa", "+ r_in=76", "+ zt0=1360"]


def test_command_without_settings_fails(run_without_settings):
    done = run_without_settings("measure/model.py")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert done.stdout == ""


# the model itself, compiled and run against the equations above
PARAMETERS = {"vin_dc": 0.3, "r_in": 76.0, "l_in": 60e-12, "c_in": 27e-15, "zt0": 1360.0, "f_pair": 19e9,
              "q_pair": 0.75, "f_driver": 29e9, "delay": 7e-12, "vout_dc": 1.3, "swing": 0.33, "knee": 8.0,
              "r_out": 38.0, "i_supply": 15e-3, "en_white": 1.5e-9, "in_white": 14e-12, "in_lf": 40e-12,
              "f_lf": 30e6, "in_lf2": 25e-12, "f_lf2": 200e6}

DECK = """* biessa model against its equations
Nbiessa in out vcc 0 biessa_fit
Iin 0 in dc 0 ac 1
Rload out 0 1e9
Vcc vcc 0 2.5
.option reltol=1e-6 vntol=1e-9
.control
op
echo "supply = $&i(vcc)"
dc Iin 0 1m 10u
wrdata dc.txt v(in) v(out)
ac dec 20 1e7 40e9
wrdata ac.txt v(in) v(out)
noise v(out) Iin dec 20 1e7 1e10
setplot previous
wrdata noise.txt inoise_spectrum
.endc
"""


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the model cannot be tested")
    folder = tmp_path_factory.mktemp("model")
    built = subprocess.run(["openvaf", str(ROOT / "model/biessa.va"), "-o", str(folder / "biessa.osdi")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    (folder / ".spiceinit").write_text("set num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                                       f"osdi '{folder / 'biessa.osdi'}'\n")
    (folder / "deck.spice").write_text(DECK + model.card(PARAMETERS, "test card") + ".end\n")
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, done.stdout


def test_model_ac_follows_its_equations(model_run):
    folder, _ = model_run
    table = waves.read(folder / "ac.txt")
    frequency = table.axis("frequency")
    impedance = model.input_impedance(frequency, PARAMETERS["r_in"], PARAMETERS["l_in"], PARAMETERS["c_in"])
    core = impedance / (PARAMETERS["r_in"] + 2j * np.pi * frequency * PARAMETERS["l_in"])
    expected = model.transfer(frequency, *(PARAMETERS[name] for name in
                                          ("zt0", "f_pair", "q_pair", "f_driver", "delay"))) * core
    assert np.allclose(table.complex("v(in)"), impedance, rtol=1e-4)
    assert np.allclose(table.complex("v(out)"), expected, rtol=1e-4)


def test_model_levels_and_limit(model_run):
    folder, log = model_run
    table = waves.read(folder / "dc.txt")
    current = table.axis("i-sweep")
    core = (table.real("v(in)") - PARAMETERS["vin_dc"]) / PARAMETERS["r_in"]
    expected = PARAMETERS["vout_dc"] + model.soft_limit(PARAMETERS["zt0"] * core, PARAMETERS["swing"],
                                                        PARAMETERS["knee"])
    assert np.allclose(table.real("v(out)"), expected, atol=1e-6)
    assert np.allclose(core, current, rtol=1e-6)
    assert decks.echoed(log, "supply") == pytest.approx(-PARAMETERS["i_supply"], rel=1e-6)


def test_model_noise_into_an_open_input(model_run):
    # a current source at IN leaves en_white only c_in to drive
    folder, _ = model_run
    table = waves.read(folder / "noise.txt")
    frequency = table.axis("frequency")
    series = PARAMETERS["en_white"] * 2 * np.pi * frequency * PARAMETERS["c_in"]
    low = PARAMETERS["in_lf"] / np.sqrt(1 + (frequency / PARAMETERS["f_lf"]) ** 2)
    higher = PARAMETERS["in_lf2"] / np.sqrt(1 + (frequency / PARAMETERS["f_lf2"]) ** 2)
    expected = np.sqrt(PARAMETERS["in_white"] ** 2 + low ** 2 + higher ** 2 + series ** 2)
    assert np.allclose(table.real("inoise_spectrum"), expected, rtol=1e-3, atol=0)
