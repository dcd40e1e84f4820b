"""Transimpedance, bandwidth, group delay and peaking from an .ac wrdata file."""

import argparse
import math

import numpy as np

import waves
from waves import MeasureError

REFERENCE = 100e6
DELAY_TOP = 5e9
FIGURES = ("zt_dbohm", "bw_ghz", "gd_var_ps", "peaking_db", "hp_khz")
# the lower corner only where the sweep reaches below a high-pass
DEFAULT_FIGURES = FIGURES[:4]


def load(path, column="v(out)"):
    """(frequency, complex transimpedance) of a wrdata file."""
    table = waves.read(path)
    frequency = table.axis("frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies must be positive")
    return frequency, table.complex(column)


def magnitude_db(response):
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("the response is zero at some frequency")
    return 20 * np.log10(magnitude)


def group_delay(frequency, response):
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * frequency)


def transimpedance_db(frequency, response):
    return waves.interp_log(REFERENCE, frequency, magnitude_db(response))


def _three_db_point(frequency, response, upwards):
    """First frequency, going away from REFERENCE, at which the magnitude is 3 dB below its REFERENCE value."""
    level = magnitude_db(response)
    target = transimpedance_db(frequency, response) - 3.0

    # start the search at REFERENCE itself
    side = frequency > REFERENCE if upwards else frequency < REFERENCE
    order = slice(None) if upwards else slice(None, None, -1)
    points = np.concatenate(([REFERENCE], frequency[side][order]))
    values = np.concatenate(([target + 3.0], level[side][order]))
    under = np.nonzero(values <= target)[0]
    if under.size == 0:
        end = f"up to {frequency[-1] / 1e9:.4g} GHz" if upwards else f"down to {frequency[0]:.4g} Hz"
        raise MeasureError(f"the magnitude never falls 3 dB below its {REFERENCE / 1e6:g} MHz value {end}")
    index = under[0]
    left, right = np.log(points[index - 1]), np.log(points[index])
    share = (values[index - 1] - target) / (values[index - 1] - values[index])
    return math.exp(left + share * (right - left))


def bandwidth(frequency, response):
    """First frequency above REFERENCE at which the magnitude is 3 dB below its REFERENCE value."""
    return _three_db_point(frequency, response, upwards=True)


def lower_corner(frequency, response):
    """First frequency below REFERENCE, searching down, at which the magnitude is 3 dB below its REFERENCE value."""
    return _three_db_point(frequency, response, upwards=False)


def delay_variation(frequency, response):
    """max - min of the group delay from REFERENCE to DELAY_TOP."""
    if frequency[-1] < DELAY_TOP * (1 - 1e-9):
        raise MeasureError(f"the data stop at {frequency[-1] / 1e9:.4g} GHz, below {DELAY_TOP / 1e9:g} GHz")
    delay = group_delay(frequency, response)
    inside = (frequency > REFERENCE) & (frequency < DELAY_TOP)
    ends = [waves.interp_log(REFERENCE, frequency, delay), waves.interp_log(DELAY_TOP, frequency, delay)]
    band = np.concatenate((ends, delay[inside]))
    return float(band.max() - band.min())


def peaking(frequency, response):
    """Highest magnitude above REFERENCE, in dB over the REFERENCE value, or 0 when none is higher."""
    level = magnitude_db(response)
    reference = transimpedance_db(frequency, response)
    above = np.nonzero(frequency > REFERENCE)[0]
    if above.size == 0:
        raise MeasureError(f"no data above {REFERENCE / 1e6:g} MHz")
    index = above[np.argmax(level[above])]
    highest = level[index]

    # A parabola through the top three points (on log frequency) finds a peak between them.
    if above[0] < index < len(frequency) - 1:
        x = np.log(frequency[index - 1:index + 2])
        y = level[index - 1:index + 2]
        a, b, c = np.polyfit(x - x[1], y, 2)
        if a < 0:
            highest = max(highest, c - b * b / (4 * a))
    return max(0.0, float(highest - reference))


def measure(frequency, response, figures=DEFAULT_FIGURES):
    makers = {
        "zt_dbohm": lambda: transimpedance_db(frequency, response),
        "bw_ghz": lambda: bandwidth(frequency, response) / 1e9,
        "gd_var_ps": lambda: delay_variation(frequency, response) * 1e12,
        "peaking_db": lambda: peaking(frequency, response),
        "hp_khz": lambda: lower_corner(frequency, response) / 1e3,
    }
    return {name: makers[name]() for name in figures}


def main():
    parser = argparse.ArgumentParser(description="Figures of a transimpedance from an .ac wrdata file "
                                                 "(1 A AC at the input, so |v(out)| is in Ohm).")
    parser.add_argument("file", help="wrdata file with frequency and the complex output")
    parser.add_argument("--column", default="v(out)", help="output vector (default v(out))")
    parser.add_argument("--figures", default=",".join(DEFAULT_FIGURES),
                        help=f"comma-separated figures to print, of {','.join(FIGURES)}")
    arguments = parser.parse_args()

    figures = [name.strip() for name in arguments.figures.split(",") if name.strip()]
    unknown = [name for name in figures if name not in FIGURES]
    if unknown or not figures:
        parser.error(f"unknown figure {','.join(unknown)}; choose from {','.join(FIGURES)}")
    waves.show(measure(*load(arguments.file, arguments.column), figures))


if __name__ == "__main__":
    waves.run(main)
