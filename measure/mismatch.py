"""Bandwidth and DC shift of one mismatch sample against the same corner without mismatch."""

import argparse
import re
import sys
from pathlib import Path

import decks
import response
import waves
from decks import deck_body, environment, spiceinit

MISMATCH_LIB = re.compile(r"^(\s*\.lib\s+.*\s)(['\"]?)(\w+?)_mismatch\2(\s*)$", re.IGNORECASE)


def plain_header(text):
    """The header with every .lib section ending in _mismatch replaced by the same section without it."""
    return "\n".join(MISMATCH_LIB.sub(r"\1\2\3\2\4", line) for line in text.split("\n"))


def simulate(folder, title, header, netlist, body, init):
    """Run one deck in its own folder. Returns the DC output in V and the .ac file."""
    text = decks.simulate(folder, title, header, netlist, body, init, outputs=("ac.txt",))
    return decks.echoed(text, "vout_dc", f"ngspice in {folder}"), folder / "ac.txt"


def measure(body_path):
    settings = environment()
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
    body = deck_body(Path(body_path).read_text())
    init = spiceinit(settings["PDK_ROOT"])
    work = Path(settings["SIGNOFF_DIR"])

    sample_dc, sample_ac = simulate(work / "sample", "* biessa mismatch sample", header, netlist, body, init)
    plain = plain_header(header)
    if plain == header:
        print("mismatch.py: note: the header loads no _mismatch section, so the sample is its own reference",
              file=sys.stderr)
        plain_dc = sample_dc
    else:
        plain_dc, _ = simulate(work / "plain", "* biessa mismatch-free reference", plain, netlist, body, init)

    frequency, transimpedance = response.load(sample_ac)
    return {"bw_ghz": response.bandwidth(frequency, transimpedance) / 1e9,
            "dc_shift_mv": 1000.0 * (sample_dc - plain_dc)}


def main():
    parser = argparse.ArgumentParser(description="Bandwidth and DC shift of one mismatch sample (a sign-off command).")
    parser.add_argument("body", help="bench body: circuit and a .control block that prints vout_dc and writes ac.txt")
    arguments = parser.parse_args()
    waves.show(measure(arguments.body))


if __name__ == "__main__":
    waves.run(main)
