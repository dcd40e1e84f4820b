"""Datasheet plots: transimpedance, group delay and the eye."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import eye  # noqa: E402
import response  # noqa: E402
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

SIZE = (8, 5)
DPI = 100


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_response(curves, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for label, (frequency, transimpedance) in curves:
        axes.semilogx(frequency, response.magnitude_db(transimpedance), label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Zt| (dBOhm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    return _save(figure, Path(folder) / "response.png")


def plot_group_delay(curves, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for label, (frequency, transimpedance) in curves:
        delay = response.group_delay(frequency, transimpedance)
        band = (frequency >= 100e6) & (frequency <= 10e9)
        if not band.any():
            raise MeasureError(f"{label}: no data between 100 MHz and 10 GHz")
        axes.semilogx(frequency[band], delay[band] * 1e12, label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Group delay (ps)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    return _save(figure, Path(folder) / "group_delay.png")


def plot_supply(curves, folder):
    """OUT against an ac source on VCC, one curve a corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for label, (frequency, level) in curves:
        axes.semilogx(frequency, level, label=label)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("OUT / VCC (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    return _save(figure, Path(folder) / "supply.png")


def plot_noise(curves, folder):
    """Input-referred noise current density against frequency, one curve a source."""
    figure, axes = plt.subplots(figsize=SIZE)
    for label, (frequency, density) in curves:
        axes.semilogx(frequency, np.asarray(density) * 1e12, label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/rtHz)")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    return _save(figure, Path(folder) / "noise.png")


def plot_eye(time, wave, result, folder, label):
    """The last whole period, each bit drawn two unit intervals wide with the best phase in the middle."""
    unit = result.unit
    points = 200
    span = np.linspace(0.0, 2.0, points)
    figure, axes = plt.subplots(figsize=SIZE)
    for index in range(len(result.bits)):
        begin = result.start + (index + result.phase - 1.0) * unit
        trace = np.interp(begin + span * unit, time, wave)
        axes.plot(span * unit * 1e12, trace * 1e3, color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.set_xlim(0, 2 * unit * 1e12)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("Output (mV)")
    axes.set_title(f"{label}: height {result.height_pct:.1f} %, jitter {result.jitter_ps:.1f} ps pp")
    axes.grid(True, alpha=0.3)
    return _save(figure, Path(folder) / "eye.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots as PNG files.")
    parser.add_argument("--ac", nargs=2, action="append", default=[], metavar=("FILE", "LABEL"),
                        help=".ac wrdata file and its label; repeat for more curves")
    parser.add_argument("--ac-column", default="v(out)", help="complex output vector of the .ac files")
    parser.add_argument("--tran", metavar="FILE", help="transient wrdata file for the eye")
    parser.add_argument("--label", default="eye", help="title of the eye plot")
    parser.add_argument("--out", required=True, help="output folder")
    eye.add_pattern_options(parser, required=False)
    arguments = parser.parse_args()
    if not arguments.ac and not arguments.tran:
        parser.error("give at least one --ac or --tran")
    if arguments.tran and (arguments.order is None or arguments.periods is None):
        parser.error("--tran needs --order and --periods")

    # read and measure every input before any file is written
    curves = [(label, response.load(path, arguments.ac_column)) for path, label in arguments.ac]
    for label, (frequency, transimpedance) in curves:
        response.delay_variation(frequency, transimpedance)
    if arguments.tran:
        time, wave = eye.load(arguments.tran, arguments.column)
        result = eye.measure(time, wave, arguments.order, arguments.rate, arguments.delay, arguments.periods,
                             arguments.polarity, arguments.rise)

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    if curves:
        print(plot_response(curves, folder))
        print(plot_group_delay(curves, folder))
    if arguments.tran:
        print(plot_eye(time, arguments.polarity * wave, result, folder, arguments.label))


if __name__ == "__main__":
    waves.run(main)
