"""Average input-referred noise current from an ngspice .noise wrdata file."""

import argparse
import math

import numpy as np

import response
import waves
from waves import MeasureError

TOP = 7e9
REACH = 0.005


def load(path, column):
    table = waves.read(path)
    frequency = table.axis("frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies must be positive")
    density = table.real(column)
    if np.any(density < 0):
        raise MeasureError(f"{path}: negative noise density in {column}")
    return frequency, density


def input_referred(frequency, output_density, zt_frequency, zt_response):
    """Output noise divided by |Zt| at each frequency, with |Zt| interpolated on log-log axes."""
    if frequency[0] < zt_frequency[0] * (1 - 1e-9) or frequency[-1] > zt_frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the transimpedance ({zt_frequency[0]:.4g} to {zt_frequency[-1]:.4g} Hz) does not "
                           f"cover the noise data ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    level = response.magnitude_db(zt_response)
    gain = 10 ** (np.interp(np.log(frequency), np.log(zt_frequency), level) / 20)
    return output_density / gain


def _segment_power(f1, f2, p1, p2):
    """Integral of a power law through (f1, p1) and (f2, p2), falling back to a trapezoid at zero."""
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * math.log(f2 / f1)
    return p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def power_at(frequency, f1, f2, p1, p2):
    """Power at frequency on the power law through (f1, p1) and (f2, p2), or on the line where one is zero."""
    if p1 > 0 and p2 > 0:
        return p1 * (frequency / f1) ** (math.log(p2 / p1) / math.log(f2 / f1))
    return p1 + (p2 - p1) * (frequency - f1) / (f2 - f1)


def average_density(frequency, density, top=TOP):
    """sqrt of the mean of density^2 from 0 to top, the density taken flat below the first point.

    The spectrum is integrated as a power law between points, which is exact for
    white, 1/f and f^2 segments on a log sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency[-1] < top * (1 - REACH):
        raise MeasureError(f"the noise data stop at {frequency[-1] / 1e9:.4g} GHz, short of {top / 1e9:g} GHz "
                           "(a dec sweep ends on its last grid point, so sweep past it)")
    if frequency[0] >= top:
        raise MeasureError(f"the noise data start above {top / 1e9:g} GHz")

    # cut the data at top, or hold the last density up to it
    if frequency[-1] > top:
        inside = np.nonzero(frequency < top)[0]
        last = inside[-1]
        at_top = power_at(top, frequency[last], frequency[last + 1], power[last], power[last + 1])
        frequency = np.append(frequency[:last + 1], top)
        power = np.append(power[:last + 1], at_top)
    elif frequency[-1] < top:
        frequency = np.append(frequency, top)
        power = np.append(power, power[-1])

    total = power[0] * frequency[0]
    for index in range(len(frequency) - 1):
        total += _segment_power(frequency[index], frequency[index + 1], power[index], power[index + 1])
    return math.sqrt(total / top)


def main():
    parser = argparse.ArgumentParser(description="Input-referred noise current averaged from 0 to 7 GHz.")
    parser.add_argument("file", help="wrdata file of the noise spectra")
    parser.add_argument("--column", default=None,
                        help="spectrum to read (default inoise_spectrum, or onoise_spectrum with --ac)")
    parser.add_argument("--ac", metavar="AC_FILE",
                        help="divide the output noise by |Zt| from this .ac wrdata file instead")
    parser.add_argument("--ac-column", default="v(out)", help="complex output vector in AC_FILE")
    arguments = parser.parse_args()

    if arguments.ac:
        frequency, output = load(arguments.file, arguments.column or "onoise_spectrum")
        density = input_referred(frequency, output, *response.load(arguments.ac, arguments.ac_column))
    else:
        frequency, density = load(arguments.file, arguments.column or "inoise_spectrum")
    waves.show({"in_avg_pa": average_density(frequency, density) * 1e12})


if __name__ == "__main__":
    waves.run(main)
