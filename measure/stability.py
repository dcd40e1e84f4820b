"""doc/stability.md from the loop and follower-step runs that signoff sim left behind."""

import argparse
from pathlib import Path

import waves
from datasheet import Run, netlist_words, table
from waves import MeasureError

TOP_GHZ = 300
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "hbt_slow_hot")
FOLLOWERS = [("VBCB", "bcb_"), ("VTAIL", "tail_")]

INTRO = """\
# Biessa loop stability

The overshoot and ringing rows judge the closed loop from IN to OUT. Here the two
feedback loops of the IP are opened and their loop gain is read directly, and the two
bias followers are kicked with a load step. Every figure comes from a `signoff sim` run
on the schematic netlists at the corners of signoff/biessa.toml. These benches are
listed there, but no row reads them, so `make test` and CI never run them.

## Gain-stage loop

The shunt-feedback stage closes its loop from IN through Q1, the cascode Q2 and the
load Rl to OUT, through the follower Q3 to F, and back through Rf and Cf to IN. The
probe is placed at F, between the follower's emitter (with Rfe) and Rf, Cf, in a copy of
gain_stage that make writes from build/netlists/gain_stage.spice. The stage sits in the
whole chain as in biessa: cb_input ahead of it with the photodiode on IN through the
0.8 nH bondwire, out_driver and the LA input behind it, and bias_net on its bias nets
(benches/loop_gain.spice).

"""

BIAS_INTRO = """\
## Bias reference loop

IREF is held by the shunt Qr3. A rise of IREF raises C2 through Rr2, and Qr3 then sinks
more of the reference current. Rr1, Qr1 and Qr2 act on C2 in the opposite sense, so both
paths meet at Qr3's base. The probe is placed between C2 and that base, in a copy of
bias_net that make writes from build/netlists/bias_net.spice, with the core and the
driver on its outputs (benches/loop_bias.spice).

"""

FOLLOWER_INTRO = """\
## Bias followers

Qfb drives VBCB into Cbcb and Rfb, and Qft drives VTAIL into Ctail and Rft, both from the
node T. Each output gets a step of 5 uA more load current with 1 ns edges, VBCB's at
0.5 us and VTAIL's at 2.5 us, once VBCB has settled (benches/follower_step.spice). The
settling time runs from the start of the step until the output stays within 1 % of the
step from its final level, and the overshoot is the excursion past that level in percent
of the step (measure/settling.py).

"""

METHOD = f"""\
## How the loops are opened

Each loop is opened at one point by a Tian probe: a 0 V source in series, from the
returned side (tian_out) to the injected side (tian_in), and a 0 A current source into
the injected side. Neither carries DC, so the operating point is the closed circuit's.
Two .ac runs from 1 kHz to {TOP_GHZ} GHz follow, the first with 1 V on the source and
the second with 1 A on the current source. From the first, the voltage return ratio is
Tv = -v(tian_out)/v(tian_in); from the second, with i the probe's current, the current
return ratio is Ti = i/(1 - i). The loop gain is Middlebrook's combination

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which equals Tian's result and holds for any loading at the break point
(measure/loop.py). The phase margin is 180 degrees plus the phase of T where |T| falls
through 1 (the least over all such crossings), and the gain margin is -20 log |T| where
the phase falls through -180 degrees (the least over all of them).

Between about 1 MHz and 300 MHz, |T| of either loop moves by 0.2 to 1 dB as the
devices' self-heating stops following the signal. ngspice's .ac gives that thermal
feedback the wrong sign (see doc/failures.rst), so the figure at 1 kHz can be off by
about as much. The step lies a decade or more below every unity-gain frequency, so the
margins do not depend on it.

"""


def loop_rows(runs):
    rows = []
    for corner, run in runs:
        figures = run.figures
        if figures.get("gain_crossings", 0) > 0:
            unity, margin = f"{run['ugf_ghz']:.2f}", f"{run['pm_deg']:.1f}"
        else:
            unity, margin = "none (|T| < 1)", "none"
        if run["phase_crossings"] > 0:
            gain_margin = f"{run['gm_db']:.1f}"
        else:
            gain_margin = f"none (phase stays above -180 deg to {TOP_GHZ} GHz)"
        rows.append([corner, f"{run['gain_lf_db']:.1f}", unity, margin, gain_margin])
    return table(["Corner", "Loop gain at 1 kHz (dB)", "Unity-gain frequency (GHz)",
                  "Phase margin (deg)", "Gain margin (dB)"], rows)


def follower_rows(runs):
    header = ["Corner"]
    for name, _ in FOLLOWERS:
        header += [f"{name} step (mV)", f"{name} settling to 1 % (ns)", f"{name} overshoot (%)"]
    rows = []
    for corner, run in runs:
        row = [corner]
        for _, prefix in FOLLOWERS:
            row += [f"{run[prefix + 'step_mv']:.2f}", f"{run[prefix + 'settle_ns']:.1f}",
                    f"{run[prefix + 'overshoot_pct']:.2f}"]
        rows.append(row)
    return table(header, rows)


def schematic_only(bench, corner, run):
    others = {cell: kind for cell, kind in run.netlists.items() if kind != "schematic"}
    if others:
        raise MeasureError(f"{bench} at {corner}: not a schematic run ({others})")


def command(folder):
    path = Path(str(folder).rstrip("/") + ".cmd")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the run's command is unknown")
    return path.read_text().strip()


def document(runs):
    """runs: bench -> [(corner, folder)] in corner order."""
    loaded = {}
    for bench, pairs in runs.items():
        corners = [corner for corner, _ in pairs]
        if corners != list(CORNERS):
            raise MeasureError(f"{bench}: runs at {', '.join(corners) or 'no corner'}, "
                               f"{', '.join(CORNERS)} were expected")
        loaded[bench] = [(corner, Run(folder, bench)) for corner, folder in pairs]
        for corner, run in loaded[bench]:
            schematic_only(bench, corner, run)

    lines = ["Generated by `make stability` (measure/stability.py) from signoff sim runs on the "
             "schematic netlists. Do not edit by hand.", "", INTRO.rstrip("\n"), ""]
    lines += loop_rows(loaded["loop_gain"]) + ["", BIAS_INTRO.rstrip("\n"), ""]
    lines += loop_rows(loaded["loop_bias"]) + ["", FOLLOWER_INTRO.rstrip("\n"), ""]
    lines += follower_rows(loaded["follower_step"]) + ["", METHOD.rstrip("\n"), ""]

    lines += ["## Runs", "", "Each run is one command, started from the project's root. The probed "
              "copies of gain_stage and bias_net, and cb_input beside the former, come from the "
              "schematic netlists under build/netlists.", ""]
    for bench, pairs in runs.items():
        for (corner, folder), (_, run) in zip(pairs, loaded[bench]):
            lines.append(f"- {bench} at {corner}: `{command(folder)}` ({netlist_words(run.netlists)})")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write doc/stability.md from signoff sim run folders.")
    parser.add_argument("--doc", required=True, help="the Markdown file to write")
    for bench in ("loop_gain", "loop_bias", "follower_step"):
        parser.add_argument(f"--{bench}", nargs=2, action="append", default=[], metavar=("CORNER", "FOLDER"),
                            help=f"a signoff sim --out folder of the {bench} bench")
    arguments = parser.parse_args()
    runs = {bench: [tuple(pair) for pair in getattr(arguments, bench)]
            for bench in ("loop_gain", "loop_bias", "follower_step")}
    Path(arguments.doc).write_text(document(runs))


if __name__ == "__main__":
    waves.run(main)
