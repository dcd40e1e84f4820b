"""1023-bit PRBS eye records of the fitted model at one corner, and the page that gathers every corner."""

import argparse
import json
import math
import os
import re
import shutil
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.special import erfc, log_ndtr  # noqa: E402

import eye  # noqa: E402
import model  # noqa: E402
import noise  # noqa: E402
import prbs  # noqa: E402
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

ORDER = 10
PERIODS = 2
RATE = 10e9
HIGH = 100e-6
DELAY = 1e-9
RISE = 25e-12
WIRE = 0.8e-9
PATTERN = "prbs10_100u"

NOISE_STEP = 5e-12
NOISE_BAND = (1e6, 40e9)

# Q of a BER of 1e-12
Q_TARGET = 7.03

RESULT = "records.json"
FAILURE = "failure.txt"
PLOT = "eye_noisy.png"
DOC_PLOT = "eye_model_1023.png"


# noise and error rate
def held_sigma(density, step):
    """Standard deviation of a Gaussian held for step seconds whose one-sided density is density per rtHz."""
    if density < 0 or step <= 0:
        raise MeasureError("a noise density must not be negative and a hold step must be positive")
    return density / math.sqrt(2 * step)


def band_rms(frequency, density, low, high):
    """Root of the integral of density^2 from low to high, as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum needs at least two rising frequencies")
    if not np.all(np.isfinite(power)):
        raise MeasureError("the noise spectrum is not finite")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the noise data ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz) do not cover "
                           f"{low:.4g} to {high:.4g} Hz")

    # the band's own end points, then the grid between them
    points = [low] + [f for f in frequency if low < f < high] + [high]
    values = []
    for f in points:
        index = min(max(int(np.searchsorted(frequency, f)) - 1, 0), frequency.size - 2)
        values.append(noise.power_at(f, frequency[index], frequency[index + 1], power[index], power[index + 1]))
    total = sum(noise._segment_power(points[i], points[i + 1], values[i], values[i + 1])
                for i in range(len(points) - 1))
    return math.sqrt(total)


def q_factor(eye_height, sigma):
    if not sigma > 0:
        raise MeasureError("the rms output noise must be positive")
    return eye_height / 2 / sigma


def bit_error_rate(q):
    return 0.5 * erfc(q / math.sqrt(2))


def log10_bit_error_rate(q):
    """log10 of 0.5 erfc(Q / sqrt 2), which stays finite where the rate itself underflows."""
    return float(log_ndtr(-q) / math.log(10))


def sensitivity(eye_height, sigma, current=HIGH, q=Q_TARGET):
    """Peak-to-peak photocurrent whose eye is 2 q sigma high, the eye scaled linearly from the run at current."""
    if not eye_height > 0:
        raise MeasureError("the eye is closed, so no sensitivity can be scaled from it")
    if not sigma > 0:
        raise MeasureError("the rms output noise must be positive")
    return current * 2 * q * sigma / eye_height


def centre_spread(result, quiet, noisy):
    """(rms of noisy less noiseless, noisy inner eye height) at the noiseless eye's centre, in V."""
    moments = result.start + (np.arange(len(result.bits)) + result.phase) * result.unit
    for time, _ in (quiet, noisy):
        if time[0] > moments[0] or time[-1] < moments[-1]:
            raise MeasureError("a transient does not cover the measured period")
    calm = np.interp(moments, *quiet)
    sampled = np.interp(moments, *noisy)
    ones = result.bits == 1
    height = sampled[ones].min() - sampled[~ones].max()
    return float(np.std(sampled - calm, ddof=1)), float(height)


# one corner, as a signoff command
def load_wave(path, column="v(out)"):
    """time and column of a transient, keeping the last of the rows that share a time.

    ngspice writes a time point again after a step is cut at the noise sources'
    breakpoints, so repeats are dropped here. A time that goes back still fails.
    """
    table = waves.read(path)
    if table.names[0] != "time":
        raise MeasureError(f"{path}: the first column is {table.names[0]}, time was expected")
    time, wave = table.data[:, 0], table.real(column)
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes back at data row {int(np.argmax(step < 0)) + 2}")
    keep = np.append(step > 0, True)
    return time[keep], wave[keep]


def header_seed(header):
    found = re.findall(r"^\s*\.option\b.*\bseed\s*=\s*(\d+)", header, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise MeasureError("the header sets no .option seed, so the noise would not repeat")
    return int(found[-1])


def plot_eye(time, wave, result, path, title):
    """The measured period of the noisy run, each bit drawn two unit intervals wide around the eye centre."""
    unit = result.unit
    span = np.linspace(0.0, 2.0, 200)
    begin = result.start + (np.arange(len(result.bits))[:, None] + result.phase - 1.0) * unit
    traces = np.interp(begin + span[None, :] * unit, time, wave)
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(span * unit * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.15)
    axes.set_xlim(0, 2 * unit * 1e12)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("OUT (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def record():
    runs = model.Runs()
    seed = header_seed(runs.header)
    parameters, _ = model.fit(runs)

    # output noise from .noise, with the model's sources and without them
    silent = {**parameters, **model.SILENT}
    spectra = {}
    for name, card in (("noise", parameters), ("noise_bench", silent)):
        folder = runs.model(name, card, WIRE, "records_noise.spice", ("noise.txt",))
        spectra[name] = noise.load(folder / "noise.txt", "onoise_spectrum")
    total = band_rms(*spectra["noise"], *NOISE_BAND)
    bench = band_rms(*spectra["noise_bench"], *NOISE_BAND)
    own = math.sqrt(max(total ** 2 - bench ** 2, 0.0))

    # the pattern, noiseless and then with the model's noise as held Gaussian sources
    pattern = runs.work / f"{PATTERN}.spice"
    prbs.write_include(pattern, PATTERN, ORDER, PERIODS, RATE, 0.0, HIGH, DELAY, RISE,
                       f"--order {ORDER} --high {HIGH:g} --periods {PERIODS} --name {PATTERN} -o {pattern.name}")
    sigma_en = held_sigma(parameters["en_white"], NOISE_STEP)
    sigma_in = held_sigma(parameters["in_white"], NOISE_STEP)
    sigma_lf = held_sigma(parameters["in_lf"], NOISE_STEP)
    sigma_lf2 = held_sigma(parameters["in_lf2"], NOISE_STEP)
    transients = {}
    for name, (en, current, low, higher) in (("eye", (0.0, 0.0, 0.0, 0.0)),
                                             ("eye_noisy", (sigma_en, sigma_in, sigma_lf, sigma_lf2))):
        extra = (f".include '{pattern}'\n"
                 f".param noise_step={NOISE_STEP:g} sigma_en={en:.8g} sigma_in={current:.8g} "
                 f"sigma_lf={low:.8g} f_lf={parameters['f_lf']:.8g} "
                 f"sigma_lf2={higher:.8g} f_lf2={parameters['f_lf2']:.8g}\n")
        folder = runs.model(name, parameters, WIRE, "records_eye.spice", ("eye.txt",), extra)
        transients[name] = load_wave(folder / "eye.txt")
    result = eye.measure(*transients["eye"], ORDER, RATE, DELAY, PERIODS, rise=RISE)
    spread, noisy_height = centre_spread(result, transients["eye"], transients["eye_noisy"])

    height = result.height_pct / 100 * result.swing_mv * 1e-3
    q = q_factor(height, total)
    figures = {
        "eye_height_pct": result.height_pct,
        "eye_height_mv": height * 1e3,
        "jitter_ps": result.jitter_ps,
        "swing_mv": result.swing_mv,
        "onoise_rms_mv": total * 1e3,
        "onoise_bench_rms_mv": bench * 1e3,
        "onoise_model_rms_mv": own * 1e3,
        "tran_noise_rms_mv": spread * 1e3,
        "noisy_eye_height_mv": noisy_height * 1e3,
        "q": q,
        "log10_ber": log10_bit_error_rate(q),
        "en_white_nv": parameters["en_white"] * 1e9,
        "in_white_pa": parameters["in_white"] * 1e12,
        "in_lf_pa": parameters["in_lf"] * 1e12,
        "f_lf_mhz": parameters["f_lf"] / 1e6,
        "in_lf2_pa": parameters["in_lf2"] * 1e12,
        "f_lf2_mhz": parameters["f_lf2"] / 1e6,
    }
    if height > 0:
        figures["sensitivity_ua"] = sensitivity(height, total) * 1e6

    title = (f"Model fitted at {runs.corner}, 1023-bit PRBS, 100 uA, noise estimate\n"
             f"noiseless eye {height * 1e3:.0f} mV ({result.height_pct:.1f} %), "
             f"noisy run {spread * 1e3:.2f} mV rms at the centre")
    plot_eye(*transients["eye_noisy"], result, runs.work / PLOT, title)

    (runs.work / RESULT).write_text(json.dumps({
        "corner": runs.corner, "folder": str(runs.work), "seed": seed, "noise_step": NOISE_STEP,
        "sigma_en": sigma_en, "sigma_in": sigma_in, "sigma_lf": sigma_lf,
        "sigma_lf2": sigma_lf2,
        "figures": figures}, indent=1) + "\n")
    return figures


# the page
TABLE_FIGURES = ("eye_height_pct", "eye_height_mv", "jitter_ps", "onoise_rms_mv", "onoise_model_rms_mv",
                 "tran_noise_rms_mv", "q", "log10_ber")


def load_record(corner, folder):
    """(figures, run folder, None) of a corner's run, or (None, run folder, reason) when it failed."""
    work = Path(folder) / "spec/records" / corner
    result, failure = work / RESULT, work / FAILURE
    if result.is_file():
        try:
            data = json.loads(result.read_text())
            figures = {name: float(value) for name, value in data["figures"].items()}
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise MeasureError(f"{result}: not a record ({error})") from None
        if data.get("corner") != corner:
            raise MeasureError(f"{result}: a record of {data.get('corner')}, {corner} was expected")
        missing = [name for name in TABLE_FIGURES if name not in figures]
        if missing:
            raise MeasureError(f"{result}: no {', '.join(missing)}")
        return figures, work, None
    if failure.is_file():
        return None, work, failure.read_text().strip() or "failed without a message"
    log = Path(folder).with_suffix(".log")
    reason = f"no {RESULT} in {work}"
    if log.is_file():
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        if lines:
            reason += f" ({'; '.join(lines[-2:])}, see {log})"
    return None, work, reason


def ber_text(log10_ber):
    exponent = math.floor(log10_ber)
    mantissa = 10 ** (log10_ber - exponent)
    return f"{mantissa:.1f}e{exponent}"


def page(records):
    lines = [
        "Generated by `make records` with measure/records.py from the run folders under build/records. "
        "Do not edit.",
        "",
        "# Eye records on the model",
        "",
        "Every figure on this page comes from the Verilog-A model (model/biessa.va), not from transistors. "
        "At each corner we fit the model from that corner's block runs on the extracted core "
        "(measure/model.py, which leaves the card biessa_fit.lib in the run folder). The fitted model then "
        "plays two periods of a 1023-bit PRBS (x^10 + x^7 + 1) at 10 Gb/s, 0 to 100 uA with 25 ps edges "
        "(20-80 %). The current comes through the bench photodiode and a 0.8 nH bondwire, OUT drives the "
        "limiting amplifier's load, and the eye is measured on the second period.",
        "",
        "## Noise estimate",
        "",
        "The noise figures are estimates. ngspice's devices are silent in transient, so the output noise "
        "is integrated from a .noise run of the fitted model between 1 MHz and 40 GHz. That total holds "
        "the bench's own resistors too (photodiode shunt, bondwire loss and the load), as do the "
        "transistor runs that the model is fitted to. The model's share is the total less a run with "
        "en_white, in_white, in_lf and in_lf2 at zero, taken in power.",
        "",
        "For the noisy transient, en_white is placed as a voltage source between the bondwire and IN, "
        "and in_white, in_lf and in_lf2 as currents into IN. Each is a Gaussian from trrandom, held for 5 ps, with "
        "sigma = density / sqrt(2 x 5 ps) and the header's fixed seed, so a rerun repeats exactly. The "
        "draws of in_lf and in_lf2 pass a 1 kOhm RC each, with its corner at f_lf or f_lf2, before they "
        "drive IN, which gives the model's low-frequency shape. The figure is the rms of the noisy run less the noiseless one, "
        "sampled at the eye centre of every bit of the measured period. It should land near the model's "
        "share from .noise. It is not exact, because the source of en_white sits at the pin here but "
        "behind c_in inside the model, and 1023 samples leave about 2 % of scatter. The low-frequency "
        "part wanders over tens of bits, so the period holds far fewer independent draws of it, but it "
        "is a small part of the output noise power.",
        "",
        "## Error rate and sensitivity",
        "",
        "Q is half the noiseless inner eye height over the total rms output noise from .noise, and "
        "BER = 0.5 erfc(Q / sqrt 2). The sensitivity is the peak-to-peak photocurrent at which the eye "
        "would be 2 x 7.03 sigma high (a BER of 1e-12). It is a linear scaling of the eye from the "
        "100 uA run, with the noise held at its 100 uA value.",
        "",
        "## Records",
        "",
        "| Corner | Eye height (%) | Eye height (mV) | Jitter (ps pp) | Output noise estimate, .noise (mV rms) "
        "| Model's share, .noise estimate (mV rms) | Noisy transient estimate (mV rms) | Q | BER estimate "
        "| Sensitivity estimate (uA pp) | Model run folder |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    failed = []
    for corner, (figures, work, reason) in records.items():
        if figures is None:
            failed.append((corner, work, reason))
            lines.append(f"| {corner} | failed | | | | | | | | | {work} |")
            continue
        sense = figures.get("sensitivity_ua")
        lines.append(
            f"| {corner} | {figures['eye_height_pct']:.2f} | {figures['eye_height_mv']:.1f} "
            f"| {figures['jitter_ps']:.2f} | {figures['onoise_rms_mv']:.2f} | {figures['onoise_model_rms_mv']:.2f} "
            f"| {figures['tran_noise_rms_mv']:.2f} | {figures['q']:.1f} | {ber_text(figures['log10_ber'])} "
            f"| {'closed eye' if sense is None else f'{sense:.1f}'} | {work} |")
    lines.append("")
    if failed:
        lines += ["## Failed corners", "",
                  "These corners have no record. Each reason is the one that the run gave.", "",
                  "| Corner | Reason | Run folder |", "|---|---|---|"]
        lines += [f"| {corner} | {reason.replace('|', '/')} | {work} |" for corner, work, reason in failed]
        lines.append("")
    lines += [f"![1023-bit eye on the model at tt, with the noise estimate](plots/{DOC_PLOT})", "",
              "The plot shows the noisy run at tt (model, noise estimate), from the run folder in the table.", ""]
    return "\n".join(lines)


def write_doc(runs, doc):
    records = {corner: load_record(corner, folder) for corner, folder in runs}
    if "tt" not in records:
        raise MeasureError("the page needs the tt corner for its plot")
    doc = Path(doc)
    (doc / "plots").mkdir(parents=True, exist_ok=True)
    figures, work, _ = records["tt"]
    if figures is not None:
        plot = work / PLOT
        if not plot.is_file():
            raise MeasureError(f"no {plot}")
        shutil.copyfile(plot, doc / "plots" / DOC_PLOT)
    (doc / "records.md").write_text(page(records))
    failed = [corner for corner, (figures, _, _) in records.items() if figures is None]
    if failed:
        raise MeasureError(f"{doc / 'records.md'} written, but no record at {', '.join(failed)}")


def main():
    parser = argparse.ArgumentParser(description="Without options, record the model's 1023-bit eye at signoff's "
                                                 "corner (a signoff command). With --doc, gather the runs into "
                                                 "DOC/records.md.")
    parser.add_argument("--doc", help="folder of records.md and plots/")
    parser.add_argument("--run", nargs=2, action="append", default=[], metavar=("CORNER", "FOLDER"),
                        help="a corner and the --out folder of its signoff sim run; repeat for each corner")
    arguments = parser.parse_args()
    if arguments.doc:
        if not arguments.run:
            parser.error("--doc needs at least one --run")
        write_doc(arguments.run, arguments.doc)
        return
    if arguments.run:
        parser.error("--run goes with --doc")

    try:
        figures = record()
    except (MeasureError, OSError) as error:
        work = Path(os.environ.get("SIGNOFF_DIR", ""))
        if work.name and work.is_dir():
            (work / FAILURE).write_text(f"{error}\n")
        raise
    waves.show(figures)


if __name__ == "__main__":
    waves.run(main)
