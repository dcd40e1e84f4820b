"""Lower corner of a closed high-pass loop from a small input step in a transient."""

import argparse
import math

import numpy as np

import response
import waves
from waves import MeasureError

# the stages' self-heating settles in about 5 ns, well inside this
SETTLE = 50e-9


def load(path, column):
    table = waves.read(path)
    return table.axis("time"), table.real(column)


def measure(time, values, step, amplitude, settle=SETTLE):
    """Lower corner and low-frequency gain from the response to an input step.

    The loop's decay is read from settle seconds after the step, once the stages'
    thermal gain has settled: tau is its 1/e time from there, and the corner is
    1/(2 pi tau). The level before the step is the mean of the second half of the
    record ahead of it. The gain is the decay's own start, extrapolated back to the
    step, over the input step.
    """
    start = step + settle
    if not time[0] < step < start < time[-1]:
        raise MeasureError(f"the step at {step:.4g} s and the decay from {start:.4g} s must lie inside "
                           f"the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    if amplitude == 0:
        raise MeasureError("the input step is zero")
    ahead = (time >= (time[0] + step) / 2) & (time <= step)
    if np.count_nonzero(ahead) < 2:
        raise MeasureError("fewer than two points ahead of the step")
    deviation = values - float(values[ahead].mean())

    level = float(np.interp(start, time, deviation))
    if abs(level) <= 1e-9 * float(np.abs(values).max()):
        raise MeasureError(f"no response {settle * 1e9:g} ns after the step")
    share = deviation / level
    after = np.nonzero(time > start)[0]
    under = after[share[after] <= 1 / math.e]
    if under.size == 0:
        raise MeasureError(f"the response does not fall to 1/e of its level at {start * 1e9:g} ns "
                           f"by the end of the record ({time[-1] * 1e6:.4g} us)")
    index = under[0]
    fraction = (share[index - 1] - 1 / math.e) / (share[index - 1] - share[index])
    crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
    tau = crossing - start
    gain = abs(level) * math.exp(settle / tau) / abs(amplitude)
    return {"hp_khz": 1 / (2 * math.pi * tau) / 1e3, "zt_lf_dbohm": 20 * math.log10(gain)}


def main():
    parser = argparse.ArgumentParser(description="Lower corner of a closed loop from a small step in a transient, "
                                                 "and optionally the .ac figure beside it.")
    parser.add_argument("file", help="wrdata file with time and the output")
    parser.add_argument("--column", required=True, help="the output vector")
    parser.add_argument("--step", type=float, required=True, help="time of the input step, s")
    parser.add_argument("--amplitude", type=float, required=True, help="height of the input step, A")
    parser.add_argument("--ac", help="wrdata file of the same output in .ac, for hp_ac_khz")
    arguments = parser.parse_args()

    time, values = load(arguments.file, arguments.column)
    figures = measure(time, values, arguments.step, arguments.amplitude)
    if arguments.ac:
        frequency, transfer = response.load(arguments.ac, arguments.column)
        figures["hp_ac_khz"] = response.lower_corner(frequency, transfer) / 1e3
    waves.show(figures)


if __name__ == "__main__":
    waves.run(main)
