"""Inner eye height and crossing jitter of a noiseless PRBS transient."""

import argparse
from dataclasses import dataclass

import numpy as np

import oplog
import prbs
import waves
from waves import MeasureError

PHASES = 128
SEARCH = 1e-9


@dataclass
class Eye:
    height_pct: float
    jitter_ps: float
    swing_mv: float
    delay: float
    phase: float
    unit: float
    start: float
    bits: np.ndarray


def load(path, column="v(out)"):
    table = waves.read(path)
    return table.axis("time"), table.real(column)


def channel_delay(time, wave, ideal, window_start, window_end, unit):
    """(lag in [0, SEARCH], sign of the correlation) that best lines the output up with the ideal wave."""
    step = unit / PHASES
    count = int(round((window_end - window_start) / step))
    lags = int(np.floor(SEARCH / step + 1e-9))
    grid = window_start + np.arange(count) * step
    output = np.interp(grid, time, wave)
    output = output - output.mean()

    # ideal wave from window_start - SEARCH on, so each lag is one slice
    early = window_start - lags * step + np.arange(count + lags) * step
    reference = ideal(early)
    scores = np.empty(lags + 1)
    for lag in range(lags + 1):
        piece = reference[lags - lag:lags - lag + count]
        scores[lag] = np.dot(output, piece - piece.mean())
    best = int(np.argmax(np.abs(scores)))
    if best == 0 or best == lags:
        raise MeasureError(f"no channel delay found between 0 and {SEARCH * 1e9:g} ns after the input "
                           "(check --delay and --rate)")

    # a weak best match means the pattern, rate or start is not the one played
    strength = abs(scores[best]) / (np.linalg.norm(output) * np.linalg.norm(reference - reference.mean()) + 1e-300)
    strength *= np.sqrt((count + lags) / count)
    if strength < 0.5:
        raise MeasureError(f"the output matches the rebuilt pattern poorly (correlation {strength:.2f}); "
                           "check --order, --rate and --delay")
    return best * step, np.sign(scores[best])


def crossings(time, wave, level, start, end):
    """Times at which the wave crosses level between start and end, linearly interpolated."""
    inside = (time >= start) & (time <= end)
    t = time[inside]
    above = wave[inside] - level
    high = above >= 0
    index = np.nonzero(high[:-1] != high[1:])[0]
    return t[index] - above[index] * (t[index + 1] - t[index]) / (above[index + 1] - above[index])


def folded_spread(phases):
    """Peak-to-peak spread of phases on a circle of one unit interval."""
    ordered = np.sort(np.mod(phases, 1.0))
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))
    return 1.0 - gaps.max()


def best_phase(heights, tolerance):
    """Index of the highest eye, at the middle of the widest run of phases that tie for it."""
    tied = heights >= heights.max() - tolerance
    if tied.all():
        return len(heights) // 2
    start = int(np.argmin(tied))
    rolled = np.roll(tied, -start)
    best_length, best_middle, length = 0, 0, 0
    for index, flag in enumerate(rolled):
        length = length + 1 if flag else 0
        if length > best_length:
            best_length, best_middle = length, index - (length - 1) // 2
    return (best_middle + start) % len(heights)


def measure(time, wave, order, rate, delay, periods, polarity=1, rise=25e-12):
    if polarity not in (1, -1):
        raise MeasureError("polarity must be +1 or -1")
    if periods < 2:
        raise MeasureError("at least two periods are needed, the first ones settle")
    unit = 1.0 / rate
    bits = prbs.sequence(order)
    length = len(bits)
    wave = polarity * np.asarray(wave, dtype=float)
    time = np.asarray(time, dtype=float)

    # correlate over the last whole period
    window_start = delay + (periods - 1) * length * unit
    window_end = delay + periods * length * unit
    if time[0] > window_start or time[-1] < window_end:
        raise MeasureError(f"the record ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns) does not cover the last "
                           f"period ({window_start * 1e9:.4g} to {window_end * 1e9:.4g} ns)")
    played = prbs.pattern(order, periods)

    def ideal(t):
        return prbs.nrz(t, played, rate, 0.0, 1.0, delay, rise)

    # An inverted output would still give an eye of sorts, so it is refused here.
    lag, sign = channel_delay(time, wave, ideal, window_start, window_end, unit)
    if sign <= 0:
        wanted = "rise" if polarity > 0 else "fall"
        raise MeasureError(f"the output does not follow the pattern with the given polarity: "
                           f"expected it to {wanted} with the input current (--polarity {polarity})")
    start = window_start + lag
    if time[-1] < start + length * unit * (1 - 1e-9):
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.4g} ns, the delayed last period at "
                           f"{(start + length * unit) * 1e9:.4g} ns")

    # sample every bit at every phase
    phase = np.arange(PHASES) / PHASES
    moments = start + (np.arange(length)[None, :] + phase[:, None]) * unit
    samples = np.interp(moments, time, wave)
    ones = bits == 1
    heights = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    best = best_phase(heights, 1e-9 * np.ptp(samples))

    # Settled levels are taken in the middle of the longest runs, because the run's
    # last bit already sees the next edge through a slow channel.
    levels = []
    for value in (1, 0):
        run_length, last = prbs.longest_run(bits, value)
        levels.append(samples[best, (last - run_length // 2) % length])
    high, low = levels
    swing = high - low
    if swing <= 1e-12 * max(1.0, np.abs(wave).max()):
        raise MeasureError("the settled level after the longest run of ones is not above the one after "
                           "the longest run of zeros")

    found = crossings(time, wave, (high + low) / 2, start, start + length * unit)
    if found.size == 0:
        raise MeasureError("the output never crosses its mid level")
    jitter = folded_spread((found - start) / unit) * unit

    return Eye(height_pct=100.0 * heights[best] / swing, jitter_ps=jitter * 1e12, swing_mv=swing * 1e3,
               delay=lag, phase=phase[best], unit=unit, start=start, bits=bits)


def add_pattern_options(parser, required=True):
    parser.add_argument("--column", default="v(out)", help="output vector (default v(out))")
    parser.add_argument("--order", type=int, required=required, help="PRBS order that was played")
    parser.add_argument("--rate", type=float, default=10e9, help="bit rate in b/s")
    parser.add_argument("--delay", type=float, default=1e-9, help="start of the first bit in s")
    parser.add_argument("--periods", type=int, required=required, help="pattern periods played")
    parser.add_argument("--rise", type=float, default=25e-12, help="20-80 %% edge time of the source in s")
    parser.add_argument("--polarity", type=int, default=1, choices=(1, -1), help="expected output polarity")


def main():
    parser = argparse.ArgumentParser(description="Inner eye height and jitter of a noiseless PRBS transient.")
    parser.add_argument("file", help="wrdata file with time and the output voltage")
    parser.add_argument("--log", help="ngspice log whose operating points must have converged")
    add_pattern_options(parser)
    arguments = parser.parse_args()

    if arguments.log:
        oplog.check(arguments.log)
    time, wave = load(arguments.file, arguments.column)
    eye = measure(time, wave, arguments.order, arguments.rate, arguments.delay, arguments.periods,
                  arguments.polarity, arguments.rise)
    waves.show({"height_pct": eye.height_pct, "jitter_ps": eye.jitter_ps, "swing_mv": eye.swing_mv})


if __name__ == "__main__":
    waves.run(main)
