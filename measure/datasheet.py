"""Datasheet tables and plots from the runs that signoff sim left behind."""

import argparse
import csv
import shlex
import tomllib
from pathlib import Path

import numpy as np

import crossings
import eye
import model
import noise
import plots
import records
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


# the rows of the corner table, in order, and the digits of each
CORNER_ROWS = [
    ("zt_100mhz", 2), ("bw", 2), ("gd_var", 1), ("noise", 1), ("pattern", 1), ("eye_typical", 1),
    ("overshoot", 2), ("ringing", 2), ("startup", 0), ("power", 1), ("vce_max", 3), ("vce_noiref", 3),
    ("vce_iref_late", 3), ("vce_ramp", 3), ("mm_bw", 2), ("mm_dc", 0), ("model_bw", 2),
]
VALUES = ("row", "where", "value", "unit", "netlist")

# what a row's limit is held against, where the limit alone does not say
LIMIT_REFERENCES = {"mm_dc": "against the same corner without mismatch"}

# the ideal 7 GHz fourth-order Bessel (Adeyemi, Table 4.1), lower Q first
BESSEL = [(10.0, 0.52), (11.2, 0.81)]

# model figure, label, digits
MODEL = [
    ("bw_transistors_ghz", "-3 dB bandwidth at 0.8 nH, transistors (GHz)", 2),
    ("bw_model_ghz", "-3 dB bandwidth at 0.8 nH, model (GHz)", 2),
    ("bw_err_pct", "largest bandwidth error at 0.6, 0.8 and 1.0 nH (%)", 2),
    ("noise_transistors_pa", "input-referred noise to 7 GHz at 0.8 nH, transistors (pA/rtHz)", 1),
    ("noise_model_pa", "input-referred noise to 7 GHz at 0.8 nH, model (pA/rtHz)", 1),
    ("noise_10mhz_transistors_pa", "input-referred noise at 10 MHz and 0.8 nH, transistors (pA/rtHz)", 1),
    ("noise_10mhz_model_pa", "input-referred noise at 10 MHz and 0.8 nH, model (pA/rtHz)", 1),
    ("lf_miss_pct", "largest noise density miss from 1 to 100 MHz at 0.8 nH, model against transistors (%)", 1),
    ("vin_dc_v", "vin_dc, IN dark level (V)", 3),
    ("r_in_ohm", "r_in (Ohm)", 1),
    ("l_in_ph", "l_in (pH)", 0),
    ("c_in_ff", "c_in (fF)", 1),
    ("zt0_ohm", "zt0 (Ohm)", 0),
    ("f_pair_ghz", "f_pair (GHz)", 2),
    ("q_pair", "q_pair", 3),
    ("f_driver_ghz", "f_driver (GHz)", 1),
    ("delay_ps", "delay (ps)", 2),
    ("vout_dc_v", "vout_dc, OUT dark level (V)", 3),
    ("swing_v", "swing (V)", 3),
    ("knee", "knee", 2),
    ("r_out_ohm", "r_out (Ohm)", 1),
    ("i_supply_ma", "i_supply (mA)", 2),
    ("en_white_nv", "en_white (nV/rtHz)", 3),
    ("in_white_pa", "in_white (pA/rtHz)", 2),
    ("in_lf_pa", "in_lf (pA/rtHz)", 1),
    ("f_lf_mhz", "f_lf (MHz)", 1),
    ("in_lf2_pa", "in_lf2 (pA/rtHz)", 1),
    ("f_lf2_mhz", "f_lf2 (MHz)", 1),
    ("f_input_pair_ghz", "bondwire pair at 0.8 nH, frequency (GHz)", 2),
    ("q_input_pair", "bondwire pair at 0.8 nH, Q", 3),
]

STABILITY_BENCHES = ("loop_gain", "loop_bias", "follower_step")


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


def netlist_words(netlists):
    """Each cell with its netlist's kind, as 'bias_net schematic, biessa_core extracted'."""
    return ", ".join(f"{cell} {kind}" for cell, kind in sorted(netlists.items()))


def source(run):
    """Where a table's figures come from: the run folder and each cell's netlist."""
    return f"`{run.folder}` ({netlist_words(run.netlists)})"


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


def supply_curve(run):
    """Frequency and OUT / VCC in dB from the psrr bench's wrdata file."""
    table = waves.read(run.file("psrr.txt"))
    frequency = table.axis("frequency")
    return frequency, table.real("out_db")


def supply_table(labels, runs, ramps, curves):
    """The psrr figures of each corner, with the highest point found on its curve."""
    lines = ["## Supply rejection", "",
             "An ac source on VCC with a dark input, 1 MHz to 5 GHz (psrr bench). The design aims at "
             "0 dB or less, so that supply ripple never reaches OUT amplified, and doc/failures.rst "
             "says where that stands. The last two columns "
             "come from the startup bench at the same corner: N, the gain stage's output, at its "
             "highest in the 20 ns supply ramp and where it settles.", ""]
    rows = []
    for label, run, ramp, (frequency, level) in zip(labels, runs, ramps, curves):
        worst = int(level.argmax())
        rows.append([label, number(run["supply_out_max_db"], 2), f"{frequency[worst] / 1e6:.0f}",
                     number(run["supply_out_at_mhz"], 2), number(run["supply_out_at_100mhz"], 2),
                     number(run["supply_n_max_db"], 2), number(ramp["n_peak_v"], 3), number(ramp["n_end_v"], 3)])
    lines += table(["corner", "OUT/VCC, highest (dB)", "at (MHz)", "at 1 MHz (dB)", "at 100 MHz (dB)",
                    "N/VCC, highest (dB)", "N in the ramp, highest (V)", "N settled (V)"], rows)
    lines += run_list([f"{label} psrr" for label in labels], runs)
    lines += [f"- {label} startup: {source(ramp)}" for label, ramp in zip(labels, ramps)]
    lines += ["", "![supply rejection](plots/supply.png)"]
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


# the sign-off run: every row over corners, and the model at each corner

class Signoff:
    """The folder of `signoff run`: values.csv of every row, and the model's run at each corner."""

    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.netlists = waves.netlist_kinds(self.folder)
        self.values = read_values(self.folder / "spec" / "values.csv")
        _, self.rows = crossings.configuration(Path(config), Path("."))
        self.corners = []
        for row, where, _ in self.values:
            corner = where.split()[0]
            if corner not in self.corners:
                self.corners.append(corner)

    def model(self, corner):
        folder = self.folder / "spec" / "model" / corner
        figures = waves.log_figures(folder, ("command.log",)) if folder.is_dir() else {}
        if not figures:
            raise MeasureError(f"{folder}: no model figures")
        return folder, figures


def read_values(path):
    """(row, where, value) of signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (run signoff run first)")
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or tuple(records[0]) != VALUES:
        raise MeasureError(f"{path}: the header is not {','.join(VALUES)}")
    values = []
    for line, record in enumerate(records[1:], 2):
        if len(record) != len(VALUES):
            raise MeasureError(f"{path}:{line}: {len(record)} fields for {len(VALUES)}")
        try:
            value = float(record[2])
        except ValueError:
            raise MeasureError(f"{path}:{line}: not a number '{record[2]}'") from None
        values.append((record[0], record[1], value))
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def margin(row, value):
    """Distance to the nearest bound of the row, negative when the value misses it."""
    bounds = []
    if "min" in row:
        bounds.append(value - row["min"])
    if "max" in row:
        bounds.append(row["max"] - value)
    if not bounds:
        raise MeasureError(f"row {row['name']} has no bound")
    return min(bounds)


def worst(row, pairs):
    """(where, value) of the pair closest to missing, ties going to the first."""
    if not pairs:
        raise MeasureError(f"row {row['name']}: no values")
    return min(pairs, key=lambda pair: margin(row, pair[1]))


def corner_table(signoff):
    lines = ["## Performance over corners", "",
             "Each cell is the worst value of the row at that corner, over the bondwires, supplies, "
             "temperatures or mismatch samples that the row runs there. A dash marks a corner at which "
             "the row is not run. The margin is the distance of the worst value from its limit.", ""]
    header = ["row", "limit"] + signoff.corners + ["worst", "where", "margin"]
    rows = []
    for name, digits in CORNER_ROWS:
        if name not in signoff.rows:
            raise MeasureError(f"no row {name} in the configuration")
        row = signoff.rows[name]
        pairs = [(where, value) for each, where, value in signoff.values if each == name]
        if not pairs:
            raise MeasureError(f"{signoff.folder}: no values of row {name}")
        cells = []
        for corner in signoff.corners:
            here = [pair for pair in pairs if pair[0].split()[0] == corner]
            cells.append(number(worst(row, here)[1], digits) if here else "-")
        where, value = worst(row, pairs)
        state = "" if margin(row, value) >= 0 else " (missed)"
        unit = row.get("unit", "")
        limit = " ".join(filter(None, [crossings.limit_words(row), LIMIT_REFERENCES.get(name)]))
        rows.append([name, limit] + cells
                    + [number(value, digits) + state, where, f"{number(margin(row, value), digits)} {unit}"])
    lines += table(header, rows)
    lines += ["", f"Run: `signoff run signoff/biessa.toml`, folder `{signoff.folder}` ("
              + netlist_words(signoff.netlists) + ")"]
    return lines


def pole_table(signoff):
    folder, figures = signoff.model("tt")
    fitted = sorted([("bondwire, photodiode and IN", figures["f_input_pair_ghz"], figures["q_input_pair"]),
                     ("shunt-feedback stage", figures["f_pair_ghz"], figures["q_pair"])], key=lambda pair: pair[2])
    lines = ["## Pole pairs at tt", "",
             "The model's fit at tt splits the response into the pair that the bondwire and the photodiode "
             "form with the input resistance, the shunt-feedback stage's own pair, the driver's pole and a "
             "small excess delay. The ideal 7 GHz fourth-order Bessel's pairs (Adeyemi, Table 4.1) are "
             "set beside them by Q, the lower Q with the lower.", ""]
    rows = [[label, number(frequency, 2), number(q, 3), number(ideal[0], 1), number(ideal[1], 2)]
            for (label, frequency, q), ideal in zip(fitted, BESSEL)]
    lines += table(["pole pair", "fitted (GHz)", "fitted Q", "Bessel (GHz)", "Bessel Q"], rows)
    lines += ["", f"The driver's pole is at {figures['f_driver_ghz']:.1f} GHz and the excess delay is "
              f"{figures['delay_ps']:.1f} ps. The built pairs are faster than the ideal Bessel's, so that "
              "the slow corners still keep the 6 GHz limit.", "",
              f"Run: the model testbench at tt in `signoff run signoff/biessa.toml`, folder `{folder}` "
              f"(transistor runs with {netlist_words(signoff.netlists)})"]
    return lines


def model_table(signoff):
    folders, runs = zip(*(signoff.model(corner) for corner in signoff.corners))
    lines = ["## The model", "",
             "model/biessa.va is a Verilog-A model of the whole IP, written as ddt state nodes and compiled "
             "by OpenVAF (`make model` writes build/model/biessa.osdi). IN presents "
             "(r_in + s l_in) || c_in at the level vin_dc, and the current into r_in drives",
             "",
             "    OUT = vout_dc + limit(Zt(s) i), Zt(s) = zt0 w^2 / (s^2 + s w / q_pair + w^2) "
             "/ (1 + s / wd) (1 - s delay / 2) / (1 + s delay / 2)",
             "",
             "with w = 2 pi f_pair and wd = 2 pi f_driver. The limit is x / (1 + |x / swing|^knee)^(1 / knee), "
             "and OUT is driven through r_out. The bondwire pair is not inside the model, since the "
             "bench's bondwire and photodiode form it with the input.",
             "",
             "The input noise is a series voltage en_white and three shunt currents at IN. en_white and the "
             "white current in_white give white noise plus the part that rises with frequency behind the "
             "photodiode's capacitance. The other two currents carry the bias network's noise. The bandgap "
             "(Rr3, Qr1, Qr2 and Rr2) reaches OUT through the bias followers, which low-pass it, so the "
             "transistors' noise rises below about 100 MHz. One pole cannot follow that rise, which falls "
             "slowly from 1 to 10 MHz and steeply from 30 to 100 MHz, so the model gives it two terms, "
             "in_lf^2 / (1 + (f / f_lf)^2) + in_lf2^2 / (1 + (f / f_lf2)^2). Each is built as white noise "
             "on its own internal node with one pole, f_lf below f_lf2.",
             "",
             "The model testbench (`measure/model.py`, the bench model of signoff/biessa.toml) fits every "
             "parameter at each corner from transistor runs at that corner: a current driven into IN "
             "gives the input impedance and the transfer to OUT (.ac), and the output's swing (a DC "
             "sweep to 1 mA). The chain's own .noise from 1 MHz to 7 GHz gives the four noise sources, "
             "with f_lf and f_lf2 taken from every pair on a grid of 50 corners a decade. A spectrum that "
             "one term already matches within 1 % of its power keeps one term, with in_lf2 at zero and "
             "f_lf2 equal to f_lf. It then runs the model "
             "with the bench photodiode at 0.6, 0.8 and 1.0 nH and compares its bandwidth with the "
             "transistors'. The row model_bw allows 10 %. Each run leaves the fitted card in "
             "biessa_fit.lib, which an instance uses as",
             "",
             "    .model biessa_fit biessa (... the card ...)",
             "    Nbiessa in out vcc 0 biessa_fit",
             "",
             "with `osdi build/model/biessa.osdi` in the simulator's .spiceinit.", ""]
    rows = [[label] + [number(run[figure], digits) if figure in run else "-" for run in runs]
            for figure, label, digits in MODEL]
    for figure, _, _ in MODEL:
        if any(figure not in run for run in runs):
            raise MeasureError(f"the model run printed no {figure}")
    lines += table(["figure"] + signoff.corners, rows)
    lines += ["", "Runs: the model testbench in `signoff run signoff/biessa.toml`, folders "
              + ", ".join(f"`{folder}`" for folder in folders) + f" (transistor runs with {netlist_words(signoff.netlists)})"]
    return lines


def noise_curves(signoff):
    folder, _ = signoff.model("tt")
    return [("transistors", noise.load(folder / "chain_noise" / "noise.txt", "inoise_spectrum")),
            ("model", noise.load(folder / "model_0p8nH" / "noise.txt", "inoise_spectrum"))], folder


def low_frequency_miss(curves, band=model.LF_BAND):
    """Largest difference in percent between the model's density and the transistors' within band."""
    (_, transistors), (_, fitted) = curves
    return model.density_miss(*transistors, *fitted, band)


def noise_spectrum_text(curves, folder, figures):
    (_, (frequency, density)), _ = curves
    return ["", "The spectrum below is the input-referred noise at tt with 0.8 nH, from the transistors' own "
            ".noise run and from .noise on the model fitted at tt, both of the model testbench in "
            f"`signoff run signoff/biessa.toml` (folder `{folder}`). Below a few hundred MHz the transistors' "
            f"noise rises, to {density[0] * 1e12:.0f} pA/rtHz at {frequency[0] / 1e6:g} MHz, and the "
            "model's two low-frequency currents follow it. At 10 MHz the model gives "
            f"{figures['noise_10mhz_model_pa']:.1f} pA/rtHz against the transistors' "
            f"{figures['noise_10mhz_transistors_pa']:.1f} pA/rtHz, and from 1 to 100 MHz the two differ by "
            f"at most {low_frequency_miss(curves):.1f} %. Averaged to 7 GHz the model gives "
            f"{figures['noise_model_pa']:.1f} pA/rtHz against the transistors' "
            f"{figures['noise_transistors_pa']:.1f} pA/rtHz.", "", "![noise](plots/noise.png)"]


# stability, from the runs of make stability

def stability_table(folder, corners):
    folder = Path(folder)
    runs = {}
    for bench in STABILITY_BENCHES:
        for corner in corners:
            path = folder / f"{bench}_{corner}"
            command = Path(f"{path}.cmd")
            if not command.is_file():
                raise MeasureError(f"{command}: no such file, so the run's command is unknown")
            runs[bench, corner] = (Run(path, bench), command.read_text().strip())
    lines = ["## Stability", "",
             "The overshoot and ringing rows judge the closed loop. Here the shunt-feedback stage's "
             "loop and the bias reference's shunt loop are opened by a Tian probe, and the VBCB and "
             "VTAIL followers get a 5 uA step of load current each. These runs are on the schematic and "
             "outside CI. doc/stability.md says where each loop is opened.", ""]
    rows = []
    for corner in corners:
        row = [corner]
        for bench in ("loop_gain", "loop_bias"):
            run, _ = runs[bench, corner]
            row += [number(run["ugf_ghz"], 2) if run["gain_crossings"] > 0 else "none",
                    number(run["pm_deg"], 1) if run["gain_crossings"] > 0 else "none",
                    number(run["gm_db"], 1) if run["phase_crossings"] > 0 else "none"]
        run, _ = runs["follower_step", corner]
        row += [number(run["bcb_settle_ns"], 0), number(run["tail_settle_ns"], 0)]
        rows.append(row)
    lines += table(["corner", "gain loop UGF (GHz)", "gain loop PM (deg)", "gain loop GM (dB)",
                    "bias loop UGF (GHz)", "bias loop PM (deg)", "bias loop GM (dB)",
                    "VBCB settling to 1 % (ns)", "VTAIL settling to 1 % (ns)"], rows)
    lines += ["", "Runs (`make stability`):", ""]
    lines += [f"- `{command}` ({netlist_words(run.netlists)})" for (run, command) in runs.values()]
    return lines


# the model's 1023-bit records, from the runs of make records

def records_section(folder, corners):
    lines = ["## Sensitivity and the 1023-bit eye on the model", "",
             "The model fitted at each corner plays two periods of a 1023-bit PRBS at 10 Gb/s, 0 to 100 uA, "
             "through the bench photodiode and a 0.8 nH bondwire. Every figure here comes from the model, "
             "and the noise figures are estimates from .noise, because ngspice's devices are silent in "
             "transient. Q is half the noiseless inner eye over the rms output noise (1 MHz to 40 GHz), and "
             "the sensitivity is the peak-to-peak photocurrent at which the eye would be 2 x 7.03 times the "
             "rms noise high (a BER of 1e-12), scaled linearly from the 100 uA run. doc/records.md explains "
             "how the noise enters the transient.", ""]
    rows, folders = [], []
    for corner in corners:
        figures, work, reason = records.load_record(corner, Path(folder) / corner)
        folders.append(f"`{work}`")
        if figures is None:
            rows.append([corner, f"failed: {reason}", "", "", "", "", ""])
            continue
        sense = figures.get("sensitivity_ua")
        rows.append([corner, number(figures["eye_height_mv"], 1), number(figures["jitter_ps"], 2),
                     number(figures["onoise_rms_mv"], 2), number(figures["q"], 1),
                     records.ber_text(figures["log10_ber"]), "closed eye" if sense is None else number(sense, 1)])
    lines += table(["corner", "inner eye (mV)", "crossing jitter (ps pp)", "output noise estimate (mV rms)", "Q",
                    "BER estimate", "sensitivity at 1e-12 (uA pp)"], rows)
    lines += ["", "Runs (`make records`, the model bench records of signoff/biessa.toml): " + ", ".join(folders),
              "", f"![1023-bit eye on the model](plots/{records.DOC_PLOT})"]
    return lines


def fill(template, sections):
    """The template with each line {{name}} replaced by its section; every marker and section must match."""
    used, lines = set(), []
    for line in template.splitlines():
        key = line.strip()
        if key.startswith("{{") and key.endswith("}}"):
            name = key[2:-2].strip()
            if name not in sections:
                raise MeasureError(f"the template asks for a section {name} that was not made")
            used.add(name)
            lines += sections[name]
        else:
            lines.append(line)
    unused = set(sections) - used
    if unused:
        raise MeasureError(f"the template has no place for {', '.join(sorted(unused))}")
    return "\n".join(lines) + "\n"


def make_plots(ac_labels, ac_runs, eye_run, options, noise_curves_, folder):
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
            plots.plot_noise(noise_curves_, folder),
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
    parser.add_argument("--psrr", nargs=2, action="append", default=[], metavar=("CORNER", "FOLDER"),
                        help="a corner's name and its signoff sim folder of the psrr and startup benches")
    parser.add_argument("--eye", required=True, metavar="FOLDER", help="signoff sim folder of the eye bench")
    parser.add_argument("--noise", required=True, metavar="FOLDER",
                        help="signoff sim folder of the noise_split bench")
    parser.add_argument("--signoff", required=True, metavar="FOLDER", help="the folder of signoff run")
    parser.add_argument("--stability", required=True, metavar="FOLDER", help="the run folders of make stability")
    parser.add_argument("--records", required=True, metavar="FOLDER", help="the run folders of make records")
    parser.add_argument("--config", default="signoff/biessa.toml", help="configuration that holds the eye post")
    parser.add_argument("--template", default="doc/datasheet.in.md", help="the datasheet's text with its markers")
    parser.add_argument("--doc", required=True, help="folder for datasheet.md and plots/")
    parser.add_argument("--command", default="make sim", help="the command named in the generated file")
    arguments = parser.parse_args()
    if not arguments.levels or not arguments.ac or len(arguments.spread) < 2 or not arguments.tail \
            or not arguments.psrr:
        parser.error("give --levels, --ac, --tail and --psrr, and at least two --spread")

    # every input is read before anything is written
    level_labels = [label for label, _ in arguments.levels]
    level_runs = [Run(folder, "levels") for _, folder in arguments.levels]
    ac_labels = [label for label, _ in arguments.ac]
    ac_runs = [Run(folder, "ac") for _, folder in arguments.ac]
    spread_labels = [label for label, _ in arguments.spread]
    spread_runs = [Run(folder, "ac") for _, folder in arguments.spread]
    tail_labels = [label for label, _ in arguments.tail]
    tail_runs = [Run(folder, "thermal_tail") for _, folder in arguments.tail]
    supply_labels = [label for label, _ in arguments.psrr]
    supply_runs = [Run(folder, "psrr") for _, folder in arguments.psrr]
    ramp_runs = [Run(folder, "startup") for _, folder in arguments.psrr]
    supply_curves = [supply_curve(run) for run in supply_runs]
    eye_run = Run(arguments.eye, "eye")
    noise_run = Run(arguments.noise, "noise_split")
    options = eye_options(arguments.config)
    signoff = Signoff(arguments.signoff, arguments.config)
    template = Path(arguments.template).read_text()
    curves, model_folder = noise_curves(signoff)

    sections = {
        "corners": corner_table(signoff),
        "response": response_table(ac_labels, ac_runs),
        "spread": spread_table(spread_labels, spread_runs),
        "poles": pole_table(signoff),
        "model": model_table(signoff),
        "noise": noise_table(noise_run) + noise_spectrum_text(curves, model_folder, signoff.model("tt")[1]),
        "records": records_section(arguments.records, signoff.corners),
        "eye": eye_table(eye_run, options) + ["", "![eye](plots/eye.png)"],
        "tail": tail_table(tail_labels, tail_runs),
        "stability": stability_table(arguments.stability, signoff.corners),
        "levels": level_tables(level_labels, level_runs),
        "supply": supply_table(supply_labels, supply_runs, ramp_runs, supply_curves),
    }

    doc = Path(arguments.doc)
    written = make_plots(ac_labels, ac_runs, eye_run, options, curves, doc / "plots")
    written.append(plots.plot_supply(list(zip(supply_labels, supply_curves)), doc / "plots"))
    sections["plots"] = ["## Response and group delay", "",
                         "Transimpedance and group delay at tt from the ac runs of the response table.", "",
                         "![response](plots/response.png)", "", "![group delay](plots/group_delay.png)"]
    generated = (f"Generated by `{arguments.command}` (measure/datasheet.py) from {arguments.template} "
                 "and the runs that each table names. Do not edit by hand.")
    (doc / "datasheet.md").write_text(generated + "\n\n" + fill(template, sections))
    for path in [doc / "datasheet.md", *written]:
        print(path)


if __name__ == "__main__":
    waves.run(main)
