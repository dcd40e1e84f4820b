"""Datasheet tables and plots from the runs that signoff sim left behind."""

import argparse
import shlex
import tomllib
from pathlib import Path

import eye
import plots
import response
import waves
from waves import MeasureError

LOGS = ("run.log", "post.log")
SHARE_TOLERANCE = 0.5

# node, how it is set, figure
LEVELS = [
    ("CB emitter (IN side of RQ)", "PTAT current x RE", "cb_emitter_v"),
    ("gain_stage IN (X), the CE base", "1 Vbe", "x_v"),
    ("follower emitter (F), Rf", "1 Vbe - surplus x Rf", "follower_v"),
    ("N, gain_stage OUT", "2 Vbe - surplus x Rf", "n_v"),
    ("VTOP", "min(VCC, about 3 Vbe)", "vtop_v"),
    ("pair emitter, N side (E1)", "N - Vbe", "pair_signal_v"),
    ("pair emitter, VREF side (E2)", "VREF - Vbe", "pair_reference_v"),
    ("driver collector, N side (D1)", "VCC - tail/2 x Rc", "collector_signal_v"),
    ("driver collector, VREF side (D2)", "VCC - tail/2 x Rc", "collector_reference_v"),
    ("OUT", "collector - Vbe", "out_v"),
]
BIAS = [
    ("VBCB", "vbcb_v"),
    ("VBCAS", "vbcas_v"),
    ("VCOR", "vcor_v"),
    ("VREF", "vref_v"),
    ("VTAIL", "vtail_v"),
    ("IN pad", "in_v"),
]
NOISE_BLOCKS = [
    ("cb_input", "cb_input"),
    ("gain_stage", "gain_stage"),
    ("out_driver", "out_driver"),
    ("bias_net", "bias_net"),
    ("supply decoupling", "decoupling"),
    ("bench photodiode (Rsh) and bondwire (Rbond)", "photodiode"),
    ("bench LA input follower", "la_load"),
    ("bench IREF source (1 MOhm)", "iref_source"),
]
RESPONSE = [
    ("Transimpedance at 100 MHz", "zt_dbohm", "dBOhm", 2),
    ("-3 dB bandwidth", "bw_ghz", "GHz", 2),
    ("Group-delay variation, 100 MHz to 5 GHz", "gd_var_ps", "ps", 1),
    ("Peaking", "peaking_db", "dB", 2),
]
TAIL = [
    ("Step at 0.5 ns", "tail_step_mv", "mV", 1),
    ("Drift 1 ns after the step", "drift_1ns_pct", "%", 2),
    ("Drift 10 ns after the step", "drift_10ns_pct", "%", 2),
    ("Drift 50 ns after the step", "drift_50ns_pct", "%", 2),
    ("Drift 100 ns after the step", "drift_100ns_pct", "%", 2),
]
EYE = [
    ("Inner eye height", "height_pct", "%", 1),
    ("Crossing jitter, peak to peak", "jitter_ps", "ps", 2),
    ("Settled swing", "swing_mv", "mV", 1),
]


class Run:
    """One run folder of signoff sim and the figures that it printed."""

    def __init__(self, folder, bench):
        self.folder, self.netlists = one_run(folder, bench)
        self.figures = read_figures(self.folder)

    def __getitem__(self, name):
        if name not in self.figures:
            raise MeasureError(f"{self.folder}: no figure {name}")
        return self.figures[name]

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        return path


def one_run(folder, bench):
    """The single run folder of bench below a signoff sim output folder, and cell -> netlist kind."""
    folder = Path(folder)
    spec = folder / "spec" / bench
    if not spec.is_dir():
        raise MeasureError(f"{spec}: no such folder (was signoff sim run with --out {folder}?)")
    runs = sorted(path for path in spec.iterdir() if path.is_dir())
    if len(runs) != 1:
        raise MeasureError(f"{spec}: {len(runs)} runs, exactly one was expected")
    return runs[0], waves.netlist_kinds(folder)


def read_figures(folder):
    """name -> value of every 'name = number' line in the run's logs."""
    folder = Path(folder)
    if not (folder / LOGS[0]).is_file():
        raise MeasureError(f"{folder / LOGS[0]}: no such file")
    figures = waves.log_figures(folder, LOGS)
    if not figures:
        raise MeasureError(f"{folder}: the run printed no figures")
    return figures


def kinds(run):
    """schematic, extracted or the like, of the run's netlists."""
    return sorted(set(run.netlists.values()))


def source(run):
    """Where a table's figures come from: the run folder and each cell's netlist."""
    cells = ", ".join(f"{cell} {kind}" for cell, kind in sorted(run.netlists.items()))
    return f"`{run.folder}` ({cells})"


def run_list(titles, runs):
    """The closing 'Runs:' list of a table, one line a column or row."""
    return ["", "Runs:", ""] + [f"- {title}: {source(run)}" for title, run in zip(titles, runs)]


def number(value, digits):
    return f"{value:.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


# conditions

def condition_names(labels, runs):
    """Column titles from each run's own printed supply and temperature."""
    if len(set(labels)) != len(labels):
        raise MeasureError("two level columns share a name")
    names, seen = [], set()
    for label, run in zip(labels, runs):
        supply, temperature = run["vdd_v"], run["temp_c"]
        key = (round(supply, 3), round(temperature, 1))
        if key in seen:
            raise MeasureError(f"{run.folder}: {supply:g} V and {temperature:g} C appear twice")
        seen.add(key)
        names.append(f"{label}, {supply:g} V, {temperature:g} C")
    return names


def vce_names(runs, prefix):
    """The figures that start with prefix, in the order that the first run printed them, the same in every run."""
    names = [name for name in runs[0].figures if name.startswith(prefix)]
    for run in runs[1:]:
        other = [name for name in run.figures if name.startswith(prefix)]
        if sorted(other) != sorted(names):
            raise MeasureError(f"{run.folder}: its {prefix} figures differ from those of {runs[0].folder}")
    return names


def device(name):
    return name.split("_", 1)[1].replace("_", ".")


def extremes(run, names):
    """(lowest, highest) as (value, device), ties going to the name that sorts first."""
    low = min(names, key=lambda name: (run[name], name))
    high = min(names, key=lambda name: (-run[name], name))
    return (run[low], device(low)), (run[high], device(high))


def level_tables(labels, runs):
    titles = condition_names(labels, runs)
    lines = ["## DC levels", "",
             "Dark input, IREF 100 uA, typical models, with the photodiode shunt returned to the run's "
             "own level of IN.", ""]
    rows = [[node, level] + [number(run[figure], 3) for run in runs] for node, level, figure in LEVELS]
    lines += table(["node", "level"] + [f"{title} (V)" for title in titles], rows)

    lines += ["", "### Bias outputs and supply current", ""]
    rows = [[node] + [number(run[figure], 3) for run in runs] for node, figure in BIAS]
    rows.append(["VCC current (mA)"] + [number(run["supply_ma"], 2) for run in runs])
    lines += table(["output (V)"] + titles, rows)

    names = vce_names(runs, "vce_")
    if not names:
        raise MeasureError(f"{runs[0].folder}: no vce_ figures")
    lines += ["", "### Vce of every npn13G2 of the IP", ""]
    rows = [[f"`{device(name)}`"] + [number(run[name], 3) for run in runs] for name in names]
    picks = [extremes(run, names) for run in runs]
    rows.append(["lowest"] + [f"{low[0]:.3f} (`{low[1]}`)" for low, _ in picks])
    rows.append(["highest"] + [f"{high[0]:.3f} (`{high[1]}`)" for _, high in picks])
    lines += table(["device (V)"] + titles, rows)

    diodes = vce_names(runs, "diode_")
    if diodes:
        lines += ["", "Diode-connected devices have Vce equal to Vbe and cannot saturate, so they are left "
                  "out of the lowest and highest above. A Vce near zero marks a device that is off "
                  "in normal operation.", ""]
        rows = [[f"`{device(name)}`"] + [number(run[name], 3) for run in runs] for name in diodes]
        lines += table(["diode-connected device (V)"] + titles, rows)

    lines += run_list(titles, runs)
    return lines


# noise

def noise_rows(run):
    """(label, share in %, input-referred pA/rtHz) of every block, then the total."""
    known = {figure for _, figure in NOISE_BLOCKS}
    printed = {name[:-len("_share_pct")] for name in run.figures if name.endswith("_share_pct")}
    if printed - known:
        raise MeasureError(f"{run.folder}: blocks {', '.join(sorted(printed - known))} have no row in the table")
    rows = [(label, run[f"{figure}_share_pct"], run[f"{figure}_in_pa"]) for label, figure in NOISE_BLOCKS]
    total = sum(share for _, share, _ in rows)
    if abs(total - 100) > SHARE_TOLERANCE:
        raise MeasureError(f"{run.folder}: the block shares add up to {total:.3g} %")
    rows.append(("total", total, run["in_avg_pa"]))
    return rows


def noise_table(run):
    lines = ["## Input-referred noise by block", "",
             "ngspice's noise analysis at tt with 0.8 nH gives the output noise of every device integrated "
             "from 1 MHz to 7 GHz. The devices are summed in power by block, and each block's share of "
             "the output noise power is applied to the input-referred average (in_avg_pa, 0 to 7 GHz), "
             "so a block's figure is the average times the square root of its share. This is an "
             "approximation, because the transimpedance weights the frequencies differently for "
             "each block's spectrum. The blocks add up in quadrature.", ""]
    rows = [[label, number(share, 1), number(density, 2)] for label, share, density in noise_rows(run)]
    rows[-1] = [f"**{cell}**" for cell in rows[-1]]
    lines += table(["block", "share of output noise power (%)", "input-referred (pA/rtHz)"], rows)
    lines += ["", f"Run: {source(run)}"]
    return lines


# response and eye

def response_table(labels, runs):
    lines = ["## Small-signal response at tt", ""]
    rows = [[f"{label} ({unit})"] + [number(run[figure], digits) for run in runs]
            for label, figure, unit, digits in RESPONSE]
    lines += table(["figure"] + [f"Lbond {label}" for label in labels], rows)
    lines += run_list([f"Lbond {label}" for label in labels], runs)
    return lines


def spread_table(labels, runs):
    """Response at each condition against the first, which is the reference."""
    if len(runs) < 2:
        raise MeasureError("the spread needs the reference and at least one other condition")
    if len(set(labels)) != len(labels):
        raise MeasureError("two spread rows share a name")
    reference = runs[0]["bw_ghz"]
    lines = ["## What moves the bandwidth", "",
             f"One condition at a time is moved away from {labels[0]}, with the ac bench. A process row "
             "takes that corner's transistors, resistors and capacitors together at 2.5 V and 27 C.", ""]
    rows = [[label] + [number(run[figure], digits) for _, figure, _, digits in RESPONSE]
            + [f"{run['bw_ghz'] - reference:+.2f}"] for label, run in zip(labels, runs)]
    lines += table(["condition"] + [f"{label} ({unit})" for label, _, unit, _ in RESPONSE]
                   + ["bandwidth change (GHz)"], rows)
    lines += run_list(labels, runs)
    return lines


def tail_table(labels, runs):
    lines = ["## Thermal tail", "",
             "A 100 uA photocurrent step is held for 100 ns at 0.8 nH in a transient, which keeps the sign "
             "of the npn13G2 self-heating that ngspice's .ac gets wrong. Each drift is the output's move "
             "after the value 0.5 ns after the step, as a share of the step, so a positive drift means "
             "the output keeps growing in the step's own direction.", ""]
    rows = [[f"{label} ({unit})"] + [number(run[figure], digits) for run in runs]
            for label, figure, unit, digits in TAIL]
    lines += table(["figure"] + labels, rows)
    lines += run_list(labels, runs)
    return lines


def eye_options(config):
    """The eye bench's post options from the configuration, read with eye.py's own parser."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    found = [bench for bench in benches if bench.get("name") == "eye"]
    if len(found) != 1 or "post" not in found[0]:
        raise MeasureError(f"{config}: no single eye bench with a post command")
    words = shlex.split(found[0]["post"])
    files = [index for index, word in enumerate(words) if word.endswith("eye.txt")]
    if len(files) != 1:
        raise MeasureError(f"{config}: the eye post names no single eye.txt")
    parser = argparse.ArgumentParser(prog="eye post", add_help=False)
    eye.add_pattern_options(parser)
    try:
        return parser.parse_args(words[files[0] + 1:])
    except SystemExit:
        raise MeasureError(f"{config}: the eye post's options cannot be read") from None


def eye_table(run, options):
    lines = ["## Eye at tt", "",
             f"PRBS{options.order}, 0/100 uA at {options.rate / 1e9:g} Gb/s, {options.periods} periods, "
             "measured on the last one.", ""]
    rows = [[f"{label} ({unit})", number(run[figure], digits)] for label, figure, unit, digits in EYE]
    lines += table(["figure", "tt, 0.8 nH"], rows)
    lines += ["", f"Run: {source(run)}"]
    return lines


def make_plots(ac_labels, ac_runs, eye_run, options, folder):
    """Read and measure every input before a plot is written."""
    curves = [(f"Lbond {label}", response.load(run.file("ac.txt"), "v(out)")) for label, run in
              zip(ac_labels, ac_runs)]
    for _, (frequency, transimpedance) in curves:
        response.delay_variation(frequency, transimpedance)
    time, wave = eye.load(eye_run.file("eye.txt"), options.column)
    result = eye.measure(time, wave, options.order, options.rate, options.delay, options.periods,
                         options.polarity, options.rise)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [plots.plot_response(curves, folder), plots.plot_group_delay(curves, folder),
            plots.plot_eye(time, options.polarity * wave, result, folder, f"tt, 0.8 nH, PRBS{options.order}")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", nargs=2, action="append", default=[], metavar=("NAME", "FOLDER"),
                        help="a condition's name and its signoff sim folder of the levels bench")
    parser.add_argument("--ac", nargs=2, action="append", default=[], metavar=("LABEL", "FOLDER"),
                        help="a bondwire's label and its signoff sim folder of the ac bench")
    parser.add_argument("--spread", nargs=2, action="append", default=[], metavar=("LABEL", "FOLDER"),
                        help="a condition's label and its signoff sim folder of the ac bench, the reference first")
    parser.add_argument("--tail", nargs=2, action="append", default=[], metavar=("CORNER", "FOLDER"),
                        help="a corner's name and its signoff sim folder of the thermal_tail bench")
    parser.add_argument("--eye", required=True, metavar="FOLDER", help="signoff sim folder of the eye bench")
    parser.add_argument("--noise", required=True, metavar="FOLDER",
                        help="signoff sim folder of the noise_split bench")
    parser.add_argument("--config", default="signoff/biessa.toml", help="configuration that holds the eye post")
    parser.add_argument("--doc", required=True, help="folder for datasheet_tables.md and plots/")
    parser.add_argument("--command", default="make sim", help="the command named in the generated file")
    arguments = parser.parse_args()
    if not arguments.levels or not arguments.ac:
        parser.error("give at least one --levels and one --ac")

    # every input is read before anything is written
    level_labels = [label for label, _ in arguments.levels]
    level_runs = [Run(folder, "levels") for _, folder in arguments.levels]
    ac_labels = [label for label, _ in arguments.ac]
    ac_runs = [Run(folder, "ac") for _, folder in arguments.ac]
    spread_labels = [label for label, _ in arguments.spread]
    spread_runs = [Run(folder, "ac") for _, folder in arguments.spread]
    tail_labels = [label for label, _ in arguments.tail]
    tail_runs = [Run(folder, "thermal_tail") for _, folder in arguments.tail]
    eye_run = Run(arguments.eye, "eye")
    noise_run = Run(arguments.noise, "noise_split")
    options = eye_options(arguments.config)

    every_run = level_runs + ac_runs + spread_runs + tail_runs + [eye_run, noise_run]
    netlists = " and ".join(sorted({kind for run in every_run for kind in kinds(run)}))
    lines = [f"Generated by `{arguments.command}` (measure/datasheet.py) from signoff sim runs on the "
             f"{netlists} netlists. Do not edit by hand.", "", "# Biessa datasheet tables", ""]
    lines += response_table(ac_labels, ac_runs) + [""]
    if spread_runs:
        lines += spread_table(spread_labels, spread_runs) + [""]
    if tail_runs:
        lines += tail_table(tail_labels, tail_runs) + [""]
    lines += eye_table(eye_run, options) + [""]
    lines += noise_table(noise_run) + [""]
    lines += level_tables(level_labels, level_runs) + [""]

    doc = Path(arguments.doc)
    written = make_plots(ac_labels, ac_runs, eye_run, options, doc / "plots")
    lines += ["## Plots", "",
              f"Transimpedance and group delay from the ac runs above, and the eye from the eye run, "
              f"all on the {netlists} netlists.", ""]
    lines += [f"![{path.stem}](plots/{path.name})" for path in written]
    (doc / "datasheet_tables.md").write_text("\n".join(lines) + "\n")
    for path in [doc / "datasheet_tables.md", *written]:
        print(path)


if __name__ == "__main__":
    waves.run(main)
