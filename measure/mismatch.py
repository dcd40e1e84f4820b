"""Bandwidth and DC shift of one mismatch sample against the same corner without mismatch."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import response
import waves
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

MISMATCH_LIB = re.compile(r"^(\s*\.lib\s+.*\s)(['\"]?)(\w+?)_mismatch\2(\s*)$", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|^\s*undefined parameter|"
                   r"unable to open input file|cannot open|^too (few|many) parameters for subcircuit", re.IGNORECASE)
VOUT_DC = re.compile(r"^\s*vout_dc\s*=\s*(\S+)\s*$", re.IGNORECASE)


def plain_header(text):
    """The header with every .lib section ending in _mismatch replaced by the same section without it."""
    return "\n".join(MISMATCH_LIB.sub(r"\1\2\3\2\4", line) for line in text.split("\n"))


def deck_body(text):
    """The bench deck without its title line and its .end, ready to follow the header and cells."""
    lines = text.splitlines()
    if not lines or not any(line.strip() for line in lines[1:]):
        raise MeasureError("the bench deck is empty")
    lines = lines[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    return "\n".join(lines)


def environment():
    found = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
        found[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise MeasureError(f"{name}: no such file {found[name]}")
    return found


def spiceinit(pdk_root):
    folder = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    for name in OSDI:
        path = folder / f"{name}.osdi"
        if not path.is_file():
            raise MeasureError(f"no such model file {path}")
        lines.append(f"osdi '{path}'")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def simulate(folder, title, header, netlist, body, init):
    """Run one deck in its own folder. Returns the DC output in V and the .ac file."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ac.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(init)
    deck = folder / "deck.spice"
    # the header's parameters again at the end, where they win over a default in the body
    parameters = "\n".join(line for line in header.splitlines() if line.strip().lower().startswith(".param"))
    deck.write_text(f"{title}\n{header.rstrip()}\n{netlist.rstrip()}\n{body.rstrip()}\n{parameters}\n.end\n")

    # SPICE_USERINIT_DIR points at the same .spiceinit, so a caller's own setting can't take over.
    settings = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=settings)
    text = (folder / "run.log").read_text(errors="replace")

    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise MeasureError(f"ngspice in {folder}: {errors[0]} (see run.log)")
    if done.returncode != 0:
        raise MeasureError(f"ngspice in {folder} exited with {done.returncode} (see run.log)")

    levels = [match[1] for match in map(VOUT_DC.match, text.splitlines()) if match]
    if not levels:
        raise MeasureError(f"ngspice in {folder} printed no vout_dc")
    try:
        level = float(levels[-1])
    except ValueError:
        raise MeasureError(f"ngspice in {folder} printed vout_dc = {levels[-1]}") from None
    if not (folder / "ac.txt").is_file():
        raise MeasureError(f"ngspice in {folder} wrote no ac.txt")
    return level, folder / "ac.txt"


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
