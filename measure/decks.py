"""Running bench decks in ngspice behind signoff's header and netlist, for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
KIT_OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|^\s*undefined parameter|"
                   r"unable to open input file|cannot open|^too (few|many) parameters for subcircuit|"
                   r"unknown model type|could not find a valid modelname|unable to find definition of model",
                   re.IGNORECASE)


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


def spiceinit(pdk_root, models=()):
    """ngspice's start-up lines: one thread, the kit's OSDI models and any of our own."""
    folder = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    paths = [folder / f"{name}.osdi" for name in KIT_OSDI] + [Path(model) for model in models]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"no such model file {path}")
        lines.append(f"osdi '{path.resolve()}'")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def simulate(folder, title, header, netlist, body, init, outputs, tail=""):
    """Run one deck in its own folder and return its log. Every file in outputs must be written."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (*outputs, "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(init)
    deck = folder / "deck.spice"
    # the header's parameters again at the end, where they win over a default in the body
    parameters = "\n".join(line for line in header.splitlines() if line.strip().lower().startswith(".param"))
    deck.write_text(f"{title}\n{header.rstrip()}\n{netlist.rstrip()}\n{body.rstrip()}\n{parameters}\n"
                    f"{tail.rstrip()}\n.end\n")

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
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"ngspice in {folder} wrote no {name}")
    return text


def echoed(text, name, folder="ngspice"):
    """The last 'name = number' line that a deck echoed."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    values = [match[1] for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise MeasureError(f"{folder} printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise MeasureError(f"{folder} printed {name} = {values[-1]}") from None
