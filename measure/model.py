"""Fit of the Verilog-A model to the transistors at one corner, and its bandwidth against theirs."""

import argparse
import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

import decks
import noise
import response
import waves
from waves import MeasureError

ROOT = decks.ROOT
MODEL_OSDI = ROOT / "build/model/biessa.osdi"
BENCHES = ROOT / "benches"
CARD = "biessa_fit"

BONDWIRES = (0.6e-9, 0.8e-9, 1.0e-9)
NOMINAL_WIRE = 0.8e-9
FIT_BAND = (1e8, 20e9)
NOISE_BAND = (1e6, noise.TOP)
NOISE_CHECK = 10e6

# unit strengths of the two white noise sources for the shape runs
NOISE_UNITS = {"en_white": 1e-9, "in_white": 1e-12}
# every noise source of the model at zero
SILENT = {"en_white": 0.0, "in_white": 0.0, "in_lf": 0.0, "in_lf2": 0.0}

# corners tried for the low-frequency noise, 50 a decade
LF_CORNERS = np.logspace(5, 9.5, 226)
ONE_TERM_MISS = 0.01
LF_BAND = (1e6, 100e6)


def section(s, frequency, q):
    """Second-order low-pass section with unit gain at DC."""
    w = 2 * np.pi * frequency
    return w * w / (s * s + s * w / q + w * w)


def transfer(frequency, zt0, f_pair, q_pair, f_driver, delay):
    """OUT over the current into the core, as the model builds it."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (zt0 * section(s, f_pair, q_pair) / (1 + s / (2 * np.pi * f_driver))
            * (1 - s * delay / 2) / (1 + s * delay / 2))


def input_impedance(frequency, r_in, l_in, c_in):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = r_in + s * l_in
    return series / (1 + s * c_in * series)


def _band(frequency, values, band):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    if not np.all(np.isfinite(values[inside])):
        raise MeasureError("the response is not finite at some frequency")
    if np.any(values[inside] == 0):
        raise MeasureError("the response is zero at some frequency")
    return frequency[inside], values[inside]


def start_corner(frequency, values):
    """First frequency 3 dB under the first point, or the last frequency: a fit's starting guess."""
    level = response.magnitude_db(values)
    below = np.nonzero(level < level[0] - 3)[0]
    return frequency[below[0]] if below.size else frequency[-1]


def _log_fit(model, frequency, measured, start, lower, upper, what):
    """Least squares on the log of model over measured, magnitude and phase alike."""
    def residual(scaled):
        ratio = np.log(model(frequency, scaled) / measured)
        return np.concatenate((ratio.real, ratio.imag))

    found = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not found.success:
        raise MeasureError(f"the fit of {what} did not converge: {found.message}")
    worst = float(np.max(np.abs(residual(found.x))))
    if worst > 0.5:
        raise MeasureError(f"the fit of {what} misses the data by {worst:.2f} nepers or radians")
    return found.x


def fit_input(frequency, impedance):
    """r_in, l_in and c_in of (r_in + s*l_in) || c_in from the impedance into IN."""
    frequency, impedance = _band(frequency, impedance, FIT_BAND)
    resistance = float(abs(impedance[0]))

    # fitted in ohm, pH and fF
    def model(f, p):
        return input_impedance(f, p[0], p[1] * 1e-12, p[2] * 1e-15)

    r_in, l_in, c_in = _log_fit(model, frequency, impedance, [resistance, 10.0, 10.0],
                                [0.1, 0.0, 0.0], [1e5, 1e5, 1e4], "the input impedance")
    return {"r_in": r_in, "l_in": l_in * 1e-12, "c_in": c_in * 1e-15}


def fit_transfer(frequency, response_values):
    """zt0, f_pair, q_pair, f_driver and delay from OUT over the current into IN."""
    frequency, response_values = _band(frequency, response_values, FIT_BAND)
    gain = float(abs(response_values[0]))
    if response_values[0].real < 0:
        gain = -gain
    corner = start_corner(frequency, response_values)

    # fitted in ohm, GHz and ps
    def model(f, p):
        return transfer(f, p[0], p[1] * 1e9, p[2], p[3] * 1e9, p[4] * 1e-12)

    lower_gain, upper_gain = sorted((gain * 0.5, gain * 2))
    zt0, f_pair, q_pair, f_driver, delay = _log_fit(
        model, frequency, response_values, [gain, 1.5 * corner / 1e9, 0.7, 3 * corner / 1e9, 5.0],
        [lower_gain, 0.1, 0.2, 0.1, 0.0], [upper_gain, 1e3, 5.0, 1e4, 200.0], "the transimpedance")
    return {"zt0": zt0, "f_pair": f_pair * 1e9, "q_pair": q_pair, "f_driver": f_driver * 1e9,
            "delay": delay * 1e-12}


def fit_input_pair(frequency, chain, transfer_parameters):
    """Frequency and Q of the pole pair that the bondwire, photodiode and IN add to the transfer."""
    frequency, chain = _band(frequency, chain, FIT_BAND)
    rest = transfer(frequency, **transfer_parameters)
    ratio = chain / rest
    gain = float(abs(ratio[0]))
    corner = start_corner(frequency, ratio)

    def model(f, p):
        return p[0] * section(2j * np.pi * f, p[1] * 1e9, p[2])

    _, f_pair, q_pair = _log_fit(model, frequency, ratio, [gain, corner / 1e9, 0.6],
                                 [gain * 0.5, 0.1, 0.1], [gain * 2, 1e3, 5.0], "the input pole pair")
    return {"f_input_pair": f_pair * 1e9, "q_input_pair": q_pair}


def soft_limit(x, swing, knee):
    return x / (1 + np.abs(x / swing) ** knee) ** (1 / knee)


def fit_swing(current, output):
    """swing and knee of the output's limit, from a DC sweep of the input current."""
    current = np.asarray(current, dtype=float)
    rise = np.asarray(output, dtype=float) - output[0]
    if current[0] != 0 or np.any(np.diff(current) <= 0):
        raise MeasureError("the DC sweep must rise from zero input current")
    slope = rise[1] / current[1]
    top = float(np.max(np.abs(rise)))
    if top <= 0 or slope == 0:
        raise MeasureError("the output does not move with the input current")
    if abs(rise[-1] - rise[-2]) > 0.05 * abs(slope * (current[-1] - current[-2])):
        raise MeasureError("the DC sweep ends before the output limits")

    def residual(p):
        return soft_limit(p[0] * current, p[1], p[2]) - rise

    found = least_squares(residual, [slope, top, 4.0], bounds=([-np.inf, top * 0.5, 1.0], [np.inf, top * 2, 50.0]))
    if not found.success:
        raise MeasureError(f"the fit of the output swing did not converge: {found.message}")
    worst = float(np.max(np.abs(residual(found.x))))
    if worst > 0.05 * top:
        raise MeasureError(f"the fit of the output swing misses the sweep by {worst * 1000:.1f} mV")
    return {"swing": float(found.x[1]), "knee": float(found.x[2])}


def lowpass(frequency, corner):
    """Power of a first-order low-pass, 1 / (1 + (f / corner)^2)."""
    return 1 / (1 + (np.asarray(frequency, dtype=float) / corner) ** 2)


def fit_noise(frequency, density, bench, shapes, corners=LF_CORNERS):
    """Noise source strengths whose shapes, added as powers to the bench's own, best match the density.

    bench is the input-referred density of the model chain with every source off, and
    each shape that of one source at its unit strength, bench noise included. The
    low-frequency currents in_lf and in_lf2 enter IN like in_white, so their shapes are
    in_white's times a low-pass, with f_lf below f_lf2 taken from the grid of corners.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise MeasureError("the noise run has a different number of frequencies and densities")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("the noise run is not finite at some frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise run's frequencies do not rise")
    inside = (frequency >= NOISE_BAND[0] * (1 - 1e-9)) & (frequency <= NOISE_BAND[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than 10 noise points in the fitted band")
    if frequency[0] > NOISE_BAND[0] * (1 + 1e-6) or frequency[-1] < NOISE_BAND[1] * (1 - noise.REACH):
        raise MeasureError(f"the noise run ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz) does not cover "
                           f"{NOISE_BAND[0]:.4g} to {NOISE_BAND[1]:.4g} Hz")
    power = density[inside] ** 2
    if np.any(power <= 0):
        raise MeasureError("the noise density is zero in the fitted band")

    def own(name, run):
        run_frequency, run_density = run
        if len(run_frequency) != len(frequency) or np.any(np.abs(run_frequency / frequency - 1) > 1e-6):
            raise MeasureError(f"the {name} noise run has other frequencies than the transistors' run")
        return np.asarray(run_density, dtype=float)[inside] ** 2

    floor = own("bench", bench)
    names = list(shapes)
    columns = [(own(name, shapes[name]) - floor) / power for name in names]
    if "in_white" not in names:
        raise MeasureError("the low-frequency noise needs the in_white shape")
    corners = np.asarray(corners, dtype=float)
    if corners.size < 2:
        raise MeasureError("fewer than two corners to try for the low-frequency noise")
    shunt = columns[names.index("in_white")]
    target = 1 - floor / power
    low = [shunt * lowpass(frequency[inside], corner) for corner in corners]

    # one term at every corner, then two at every pair of corners
    def solve(indices):
        matrix = np.array(columns + [low[index] for index in indices]).T
        weights, _ = nnls(matrix, target)
        miss = matrix @ weights - target
        return float(np.linalg.norm(miss)), float(np.max(np.abs(miss))), weights

    def strengths(weights, low_corners):
        """The white sources by name, then in_lf and in_lf2 with their corners; a missing second term is zero."""
        found = {name: float(NOISE_UNITS[name] * math.sqrt(weight)) for name, weight in zip(names, weights)}
        terms = [float(NOISE_UNITS["in_white"] * math.sqrt(weight)) for weight in weights[len(names):]]
        first, second = (terms + [0.0])[:2]
        found.update(in_lf=first, f_lf=float(low_corners[0]), in_lf2=second, f_lf2=float(low_corners[-1]))
        return found

    single = min((solve((index,)) + (index,) for index in range(corners.size)), key=lambda found: found[0])
    _, worst, weights, index = single
    found = strengths(weights, corners[[index]])

    # A spectrum that one term follows within 1 % of its power keeps one term, because
    # two would split it between the corners either side of its own.
    if worst <= ONE_TERM_MISS:
        return found
    pairs = ((first, second) for first in range(corners.size) for second in range(first + 1, corners.size))
    best = None
    for pair in pairs:
        miss, _, weights = solve(pair)
        if best is None or miss < best[0]:
            best = (miss, pair, weights)
    _, pair, weights = best
    return strengths(weights, corners[list(pair)])


def density_at(frequency, density, at):
    """Noise density at one frequency, on the power law through the points either side."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the noise run ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz) does not reach "
                           f"{at:.4g} Hz")
    index = min(max(int(np.searchsorted(frequency, at)) - 1, 0), frequency.size - 2)
    return math.sqrt(noise.power_at(at, frequency[index], frequency[index + 1], power[index], power[index + 1]))


def density_miss(frequency, density, model_frequency, model_density, band=LF_BAND):
    """Largest difference in percent between the model's density and the transistors' within band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    model_frequency = np.asarray(model_frequency, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not np.any(inside) or model_frequency[0] > band[0] * (1 + 1e-9) or model_frequency[-1] < band[1]:
        raise MeasureError(f"the noise runs do not cover {band[0]:.4g} to {band[1]:.4g} Hz")
    model_at = np.exp(np.interp(np.log(frequency[inside]), np.log(model_frequency), np.log(model_density)))
    return float(np.max(np.abs(model_at / density[inside] - 1)) * 100)


def worst_error(errors):
    """Largest bandwidth error in percent, of (error, model, transistors) by bondwire."""
    if not errors:
        raise MeasureError("no bandwidth was compared")
    return max(error for error, _, _ in errors.values())


def card(parameters, title):
    lines = [f"* {title}", f".model {CARD} biessa"]
    lines += [f"+ {name}={value:.8g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def wire_name(wire):
    return f"{wire * 1e9:.1f}nH".replace(".", "p")


class Runs:
    """The transistor and model decks of one corner, each in its own folder under SIGNOFF_DIR."""

    def __init__(self):
        settings = decks.environment()
        self.header = Path(settings["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
        self.work = Path(settings["SIGNOFF_DIR"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "this corner")
        if not MODEL_OSDI.is_file():
            raise MeasureError(f"no compiled model {MODEL_OSDI} (make model)")
        self.kit = decks.spiceinit(settings["PDK_ROOT"])
        self.with_model = decks.spiceinit(settings["PDK_ROOT"], [MODEL_OSDI])

    def transistors(self, name, bench, outputs, tail=""):
        body = decks.deck_body((BENCHES / bench).read_text())
        return decks.simulate(self.work / name, f"* biessa {name}", self.header, self.netlist, body, self.kit,
                              outputs, tail)

    def model(self, name, parameters, wire, bench="model_chain.spice", outputs=("ac.txt", "noise.txt"), extra=""):
        """Run the model card in a bench deck; extra goes ahead of the card at the deck's end."""
        body = decks.deck_body((BENCHES / bench).read_text())
        tail = f".param lbond={wire:g}\n{extra}" + card(parameters, f"fitted at {self.corner}")
        decks.simulate(self.work / name, f"* biessa model {name}", self.header, "", body, self.with_model,
                       outputs, tail)
        return self.work / name


def fit(runs):
    """The model's parameters at this corner from the transistor blocks, written as the card biessa_fit.lib.

    Returns the parameters and the transistor chain's input-referred noise (frequency, density).
    """
    # transistors: the blocks from a current into IN, then the chain's noise
    log = runs.transistors("blocks", "model_blocks.spice", ("blocks.txt", "transfer.txt", "output.txt"))
    where = f"ngspice in {runs.work / 'blocks'}"
    levels = {"vin_dc": decks.echoed(log, "vin_dc", where), "vout_dc": decks.echoed(log, "vout_dc", where),
              "i_supply": -decks.echoed(log, "i_supply", where)}
    blocks = waves.read(runs.work / "blocks/blocks.txt")
    frequency = blocks.axis("frequency")
    sweep = waves.read(runs.work / "blocks/transfer.txt")
    output = waves.read(runs.work / "blocks/output.txt")
    runs.transistors("chain_noise", "noise.spice", ("noise.txt",), f".param lbond={NOMINAL_WIRE:g}")
    noise_frequency, chain_noise = noise.load(runs.work / "chain_noise/noise.txt", "inoise_spectrum")

    # fit
    parameters = dict(vin_dc=levels["vin_dc"])
    parameters.update(fit_input(frequency, blocks.complex("v(in)")))
    parameters.update(fit_transfer(frequency, blocks.complex("v(out)")))
    parameters.update(vout_dc=levels["vout_dc"])
    parameters.update(fit_swing(sweep.axis("i-sweep"), sweep.real("v(out)")))
    parameters.update(r_out=float(abs(output.complex("v(out)")[0])), i_supply=levels["i_supply"])

    folder = runs.model("shape_bench", {**parameters, **SILENT}, NOMINAL_WIRE)
    bench = noise.load(folder / "noise.txt", "inoise_spectrum")
    shapes = {}
    for source, unit in NOISE_UNITS.items():
        strengths = {**SILENT, source: unit}
        folder = runs.model(f"shape_{source}", {**parameters, **strengths}, NOMINAL_WIRE)
        shapes[source] = noise.load(folder / "noise.txt", "inoise_spectrum")
    parameters.update(fit_noise(noise_frequency, chain_noise, bench, shapes))
    (runs.work / f"{CARD}.lib").write_text(card(parameters, f"{CARD}, written by measure/model.py at {runs.corner}"))
    return parameters, (noise_frequency, chain_noise)


def measure():
    runs = Runs()
    parameters, (noise_frequency, chain_noise) = fit(runs)
    transfer_parameters = {name: parameters[name] for name in ("zt0", "f_pair", "q_pair", "f_driver", "delay")}

    # the transistor chain at each bondwire
    chain = {}
    for wire in BONDWIRES:
        name = f"chain_{wire_name(wire)}"
        runs.transistors(name, "ac.spice", ("ac.txt",), f".param lbond={wire:g}")
        chain[wire] = response.load(runs.work / name / "ac.txt")

    # model against transistors
    errors = {}
    for wire in BONDWIRES:
        folder = runs.model(f"model_{wire_name(wire)}", parameters, wire)
        model_bw = response.bandwidth(*response.load(folder / "ac.txt"))
        chain_bw = response.bandwidth(*chain[wire])
        errors[wire] = (abs(model_bw - chain_bw) / chain_bw * 100, model_bw, chain_bw)
        if wire == NOMINAL_WIRE:
            model_spectrum = noise.load(folder / "noise.txt", "inoise_spectrum")
    pair = fit_input_pair(*chain[NOMINAL_WIRE], transfer_parameters)

    _, model_bw, chain_bw = errors[NOMINAL_WIRE]
    return {
        "bw_err_pct": worst_error(errors),
        "bw_model_ghz": model_bw / 1e9,
        "bw_transistors_ghz": chain_bw / 1e9,
        "noise_model_pa": noise.average_density(*model_spectrum) * 1e12,
        "noise_transistors_pa": noise.average_density(noise_frequency, chain_noise) * 1e12,
        "noise_10mhz_model_pa": density_at(*model_spectrum, NOISE_CHECK) * 1e12,
        "noise_10mhz_transistors_pa": density_at(noise_frequency, chain_noise, NOISE_CHECK) * 1e12,
        "lf_miss_pct": density_miss(noise_frequency, chain_noise, *model_spectrum),
        "f_input_pair_ghz": pair["f_input_pair"] / 1e9,
        "q_input_pair": pair["q_input_pair"],
        "zt0_ohm": parameters["zt0"],
        "f_pair_ghz": parameters["f_pair"] / 1e9,
        "q_pair": parameters["q_pair"],
        "f_driver_ghz": parameters["f_driver"] / 1e9,
        "delay_ps": parameters["delay"] * 1e12,
        "r_in_ohm": parameters["r_in"],
        "l_in_ph": parameters["l_in"] * 1e12,
        "c_in_ff": parameters["c_in"] * 1e15,
        "vin_dc_v": parameters["vin_dc"],
        "vout_dc_v": parameters["vout_dc"],
        "swing_v": parameters["swing"],
        "knee": parameters["knee"],
        "r_out_ohm": parameters["r_out"],
        "i_supply_ma": parameters["i_supply"] * 1e3,
        "en_white_nv": parameters["en_white"] * 1e9,
        "in_white_pa": parameters["in_white"] * 1e12,
        "in_lf_pa": parameters["in_lf"] * 1e12,
        "f_lf_mhz": parameters["f_lf"] / 1e6,
        "in_lf2_pa": parameters["in_lf2"] * 1e12,
        "f_lf2_mhz": parameters["f_lf2"] / 1e6,
    }


def main():
    argparse.ArgumentParser(description="Fit the Verilog-A model at signoff's corner from block runs, and print "
                                        "its bandwidth error against the transistors (a sign-off command).").parse_args()
    waves.show(measure())


if __name__ == "__main__":
    waves.run(main)
