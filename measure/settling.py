"""Settling time and overshoot of a step in a transient wrdata file."""

import argparse

import numpy as np

import waves
from waves import MeasureError

BAND = 0.01


def load(path, column):
    table = waves.read(path)
    return table.axis("time"), table.real(column)


def _mean(time, values, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points {what} ({start:.4g} to {stop:.4g} s)")
    return float(values[inside].mean())


def measure(time, values, step, end, before=None, band=BAND):
    """Settling time to band of the step and overshoot in percent, for a step at time step.

    The level before the step is the mean over the before seconds ahead of it, and
    the final level the mean over the last tenth of the span up to end.
    """
    if not time[0] < step < end <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"the step at {step:.4g} s and the end at {end:.4g} s must lie inside "
                           f"the data ({time[0]:.4g} to {time[-1]:.4g} s) in that order")
    before = (step - time[0]) / 2 if before is None else before
    initial = _mean(time, values, step - before, step, "before the step")
    span = end - step
    final = _mean(time, values, end - span / 10, end, "at the end")
    height = final - initial
    if height == 0:
        raise MeasureError("the step leaves the level unchanged")

    after = (time > step) & (time <= end)
    error = (values[after] - final) / height
    times = time[after]

    # The final level is only known once the record has stopped moving, so the
    # last tenth must stay within half the band.
    tail = error[times >= end - span / 10]
    if tail.max() - tail.min() > band / 2:
        raise MeasureError(f"still moving by more than {50 * band:g} % of the step in the last tenth of the span")
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        settling = 0.0
    else:
        last = outside[-1]
        # interpolate where the error comes back inside the band
        inner, outer = abs(error[last + 1]), abs(error[last])
        share = (outer - band) / (outer - inner)
        settling = times[last] + share * (times[last + 1] - times[last]) - step
    overshoot = max(0.0, float(error.max())) * 100
    return {"settle_ns": settling * 1e9, "overshoot_pct": overshoot, "step_mv": height * 1e3}


def main():
    parser = argparse.ArgumentParser(description="Settling time to 1 % and overshoot of a step in a transient.")
    parser.add_argument("file", help="wrdata file with time and the stepped node")
    parser.add_argument("--column", required=True, help="the stepped node, v(name)")
    parser.add_argument("--step", type=float, required=True, help="time of the step, s")
    parser.add_argument("--end", type=float, required=True, help="end of the span judged, s")
    parser.add_argument("--prefix", default="", help="put before every figure's name")
    arguments = parser.parse_args()
    time, values = load(arguments.file, arguments.column)
    figures = measure(time, values, arguments.step, arguments.end)
    waves.show({arguments.prefix + name: value for name, value in figures.items()})


if __name__ == "__main__":
    waves.run(main)
