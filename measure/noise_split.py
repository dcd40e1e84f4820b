"""Input-referred noise by block, from the integrated output noise of every device."""

import argparse
import math
from pathlib import Path

import noise
import waves
from waves import MeasureError

# instance path below the testbench, and the block it belongs to
BLOCKS = [
    ("xdut.xcore.xinput.", "cb_input"),
    ("xdut.xcore.xgain.", "gain_stage"),
    ("xdut.xdriver.", "out_driver"),
    ("xdut.xbias.", "bias_net"),
    ("xdut.xcvcc", "decoupling"),
    ("xpd.", "photodiode"),
    ("xla.", "la_load"),
]
# the testbench's own devices, which carry no instance path
BENCH_DEVICES = {"riref": "iref_source"}
PREFIX = "onoise_total_"
AGREEMENT = 0.01


def read_totals(path):
    """name -> value for every 'name = value' line of an ngspice print."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    totals = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        if not equals or not name.strip():
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(number_value) or number_value < 0:
            raise MeasureError(f"{path}:{number}: {name.strip()} is {value.strip()}")
        name = name.strip().lower()
        if name in totals:
            raise MeasureError(f"{path}:{number}: {name} appears twice")
        totals[name] = number_value
    if not totals:
        raise MeasureError(f"{path}: empty file")
    return totals


def devices(totals):
    """name -> integrated output noise (V rms) of every device, without its per-source parts.

    ngspice lists a device's total and then each of its noise sources as the
    device's name, an underscore and the source, so a name that extends another
    with an underscore is a part and is left out.
    """
    names = [name[len(PREFIX):] for name in totals if name.startswith(PREFIX)]
    if not names:
        raise MeasureError(f"no {PREFIX}* figures: the noise analysis needs a summary interval")
    wholes = set(names)
    found = {}
    for name in names:
        if any(name.startswith(other + "_") for other in wholes if other != name):
            continue
        found[name] = totals[PREFIX + name]
    return found


def block_of(device):
    """The block of a device named like q.xdut.xcore.xinput.xqcb.qnpn13g2, or of the testbench's riref."""
    if device in BENCH_DEVICES:
        return BENCH_DEVICES[device]
    kind, dot, path = device.partition(".")
    if not dot:
        raise MeasureError(f"device {device} belongs to no known block")
    for prefix, block in BLOCKS:
        if path.startswith(prefix):
            return block
    raise MeasureError(f"device {device} belongs to no known block")


def split(totals):
    """block -> share of the integrated output noise power, checked against onoise_total."""
    if "onoise_total" not in totals:
        raise MeasureError("no onoise_total figure")
    whole = totals["onoise_total"] ** 2
    if whole <= 0:
        raise MeasureError("onoise_total is zero")
    power = {block: 0.0 for _, block in BLOCKS}
    power.update({block: 0.0 for block in BENCH_DEVICES.values()})
    for device, value in devices(totals).items():
        power[block_of(device)] += value ** 2
    summed = sum(power.values())
    if abs(summed / whole - 1) > AGREEMENT:
        raise MeasureError(f"the devices add up to {math.sqrt(summed):.4g} V rms, onoise_total is "
                           f"{math.sqrt(whole):.4g} V rms")
    return {block: value / summed for block, value in power.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectrum", help="wrdata file with inoise_spectrum, 1 MHz to past 7 GHz")
    parser.add_argument("totals", help="ngspice print of the integrated noise plot")
    arguments = parser.parse_args()

    frequency, density = noise.load(arguments.spectrum, "inoise_spectrum")
    average = noise.average_density(frequency, density) * 1e12
    shares = split(read_totals(arguments.totals))

    # Each block gets the average times the square root of its share of the output
    # power, so the blocks add up in quadrature to the average.
    figures = {"in_avg_pa": average}
    for block, share in shares.items():
        figures[f"{block}_share_pct"] = 100 * share
    for block, share in shares.items():
        figures[f"{block}_in_pa"] = average * math.sqrt(share)
    waves.show(figures)


if __name__ == "__main__":
    waves.run(main)
