"""Capacitance of the IN pad alone, from Magic's extraction of the drawn pad and a larger one."""

import argparse
from pathlib import Path

from waves import MeasureError, run, show

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower()
    scale = 1.0
    if text and text[-1] in UNITS:
        scale, text = UNITS[text[-1]], text[:-1]
    try:
        return float(text) * scale
    except ValueError:
        raise MeasureError(f"{text} is not a capacitance") from None


def capacitance(path, node="IN"):
    """Total capacitance on node in an ext2spice netlist, in farads."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    total, found = 0.0, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise MeasureError(f"{path}:{number}: a capacitor needs two nodes and a value")
        if node in words[1:3]:
            total += value(words[3])
            found = True
    if not found:
        raise MeasureError(f"{path}: no capacitance on {node}")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("drawn", help="ext2spice netlist of the pad drawn with the core")
    parser.add_argument("standard", help="ext2spice netlist of the pad with a 60 um opening")
    arguments = parser.parse_args()

    drawn = capacitance(arguments.drawn)
    standard = capacitance(arguments.standard)
    if standard <= drawn:
        raise MeasureError(f"the larger pad has {standard * 1e15:.3g} fF, no more than the drawn {drawn * 1e15:.3g} fF")
    show({"drawn_ff": drawn * 1e15, "standard_ff": standard * 1e15, "extra_ff": (standard - drawn) * 1e15})


if __name__ == "__main__":
    run(main)
