"""Loop gain, unity-gain frequency and margins from the two .ac runs of a Tian probe."""

import argparse
import math

import numpy as np

import waves
from waves import MeasureError


def load(voltage_path, current_path, returned="v(tian_out)", injected="v(tian_in)", probe="i(vtian)"):
    """(frequency, loop gain) of the voltage-injection and current-injection wrdata files.

    The probe's voltage source runs from the returned side to the injected side
    (+ on the injected side), and the current run puts 1 A AC into the injected side.
    """
    voltage = waves.read(voltage_path)
    current = waves.read(current_path)
    frequency = voltage.axis("frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"{voltage_path}: frequencies must be positive")
    other = current.axis("frequency")
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9):
        raise MeasureError(f"{voltage_path} and {current_path} are not on the same frequencies")
    return frequency, loop_gain(voltage.complex(returned), voltage.complex(injected), current.complex(probe))


def loop_gain(returned, injected, probe):
    """Middlebrook's combination of the voltage and current return ratios, equal to Tian's.

    probe is the current into the probe's + terminal in the current run, so the
    current that the returned side sends on is -probe and the injected side takes 1 - probe.
    """
    if np.any(injected == 0) or np.any(probe == 1):
        raise MeasureError("a return ratio is undefined (zero at the injected side)")
    voltage_ratio = -returned / injected
    current_ratio = probe / (1 - probe)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the return ratios cancel, so the loop gain is undefined")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_deg(gain):
    """Unwrapped phase in degrees, starting in (-180, 180] at the lowest frequency."""
    return np.degrees(np.unwrap(np.angle(gain)))


def _crossings(frequency, values, level):
    """Frequencies at which values pass downwards through level, on a log frequency axis."""
    found = []
    for index in np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]:
        share = (values[index] - level) / (values[index] - values[index + 1])
        left, right = np.log(frequency[index]), np.log(frequency[index + 1])
        found.append(math.exp(left + share * (right - left)))
    return found


def measure(frequency, gain):
    """Figures of a loop gain. ugf_ghz is the first 0 dB crossing, pm_deg the least margin
    over all of them, and gm_db the least margin over all -180 degree crossings."""
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the loop gain is zero or not finite at some frequency")
    level = 20 * np.log10(np.abs(gain))
    phase = phase_deg(gain)
    figures = {"gain_lf_db": float(level[0]), "lf_hz": float(frequency[0])}

    unity = _crossings(frequency, level, 0.0)
    figures["gain_crossings"] = len(unity)
    if unity:
        figures["ugf_ghz"] = unity[0] / 1e9
        figures["pm_deg"] = min(180 + waves.interp_log(each, frequency, phase) for each in unity)

    # the phase is followed down through every multiple of -180 degrees
    turns = [_crossings(frequency, phase, -180.0 - 360.0 * turn) for turn in range(4)]
    inverted = [each for group in turns for each in group]
    figures["phase_crossings"] = len(inverted)
    if inverted:
        figures["gm_db"] = min(-waves.interp_log(each, frequency, level) for each in inverted)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Loop-gain figures of a Tian probe from its two .ac runs.")
    parser.add_argument("voltage", help="wrdata file of the voltage-injection run")
    parser.add_argument("current", help="wrdata file of the current-injection run (1 A AC)")
    parser.add_argument("--returned", default="v(tian_out)", help="node on the returned side")
    parser.add_argument("--injected", default="v(tian_in)", help="node on the injected side")
    parser.add_argument("--probe", default="i(vtian)", help="current of the probe's voltage source")
    arguments = parser.parse_args()
    waves.show(measure(*load(arguments.voltage, arguments.current,
                             arguments.returned, arguments.injected, arguments.probe)))


if __name__ == "__main__":
    waves.run(main)
