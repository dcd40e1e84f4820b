"""Write doc/crossings.rst from the crossing runs that `make crossings` left behind."""

import argparse
import math
import re
import shlex
import tomllib
from pathlib import Path

import overload
import waves
from waves import MeasureError, run

LOGS = ("run.log", "post.log")
ERROR = re.compile(r"\berror\b|timestep too small|singular|abort|not converge|no convergence", re.IGNORECASE)

# the rows judged at the crossings
ROWS = ("zt_100mhz", "bw", "gd_var", "noise", "overshoot", "ringing", "startup", "power", "vce_max")

# A bench that no row reads names the row that each of its figures stands for.
STANDS_FOR = {
    "startup_vce": {"settle_ns": "startup", "ramp_vce_max_v": "vce_max"},
}

UNITS = {"lbond": (1e-9, "nH"), "ramp": (1e-6, "us"), "vdd": (1, "V"), "temp": (1, "C"),
         "cpad_extra": (1e-15, "fF"), "burst": (1e-6, "uA")}

# the pad cost table's figures
PAD_FIGURES = (("ac.bw_ghz", "bandwidth", "GHz"), ("noise.in_avg_pa", "noise", "pA/rtHz"))

TITLE = "Crossing runs"


class Command:
    """One `signoff sim` command line, as make ran it."""

    def __init__(self, text):
        self.text = " ".join(text.split())
        words = shlex.split(self.text)
        if len(words) < 4 or words[:2] != ["signoff", "sim"]:
            raise MeasureError(f"not a signoff sim command: {self.text}")
        self.config, self.benches, self.corner, self.at, self.out = None, [], None, {}, None
        index = 2
        while index < len(words):
            word = words[index]
            if word in ("--corner", "--at", "--out", "-j"):
                if index + 1 == len(words):
                    raise MeasureError(f"{word} without a value: {self.text}")
                value = words[index + 1]
                if word == "--corner":
                    self.corner = value
                elif word == "--out":
                    self.out = value
                elif word == "--at":
                    name, _, values = value.partition("=")
                    try:
                        self.at[name] = [float(each) for each in values.split(",")]
                    except ValueError:
                        raise MeasureError(f"--at {value} is not NAME=NUMBERS: {self.text}") from None
                index += 2
            elif word.startswith("-"):
                raise MeasureError(f"unknown option {word}: {self.text}")
            else:
                if self.config is None:
                    self.config = word
                else:
                    self.benches.append(word)
                index += 1
        if not self.benches or self.corner is None or "," in self.corner or self.out is None:
            raise MeasureError(f"a crossing run needs a config, benches, one --corner and --out: {self.text}")

    def points(self):
        """Every combination of the --at values, as lists of (name, value)."""
        combinations = [[]]
        for name, values in self.at.items():
            combinations = [each + [(name, value)] for each in combinations for value in values]
        return combinations


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def configuration(path, root):
    """Corners and rows of a configuration and the files it includes."""
    corners, rows = {}, {}
    pending = [Path(path)]
    while pending:
        data = read_toml(root / pending.pop())
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = row
        included = data.get("include", [])
        pending += [Path(each) for each in ([included] if isinstance(included, str) else included)]
    return corners, rows


def corner_words(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    words += [f"{part} {corner[part]}" for part in ("res", "cap", "hbt") if part in corner]
    return ", ".join(words)


def point_words(point):
    words = []
    for name, value in point:
        scale, unit = UNITS.get(name, (1, ""))
        words.append(f"{name} {value / scale:g} {unit}".rstrip())
    return ", ".join(words)


def limit_words(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return f"at most {row['max']:g} {unit}"


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def judged(bench, rows):
    """(figure, row) pairs that a bench's run is read against."""
    if bench in STANDS_FOR:
        return [(figure, rows[row]) for figure, row in STANDS_FOR[bench].items()]
    pairs = [(row["figure"].split(".", 1)[1], row) for name, row in rows.items()
             if name in ROWS and row["figure"].split(".", 1)[0] == bench]
    if not pairs:
        raise MeasureError(f"no row of {', '.join(ROWS)} reads bench {bench}")
    return pairs


def run_folder(spec, corner, point):
    """The run folder of one corner and --at point, matched by the numbers in its name."""
    if not spec.is_dir():
        return None
    for folder in sorted(path for path in spec.iterdir() if path.is_dir()):
        name = folder.name
        if name != corner and not name.startswith(corner + "_"):
            continue
        found = dict(re.findall(r"_([a-z]\w*?)_([-+0-9.e]+)(?=_|$)", name[len(corner):]))
        if set(found) != {each for each, _ in point}:
            continue
        try:
            if all(math.isclose(float(found[each]), value, rel_tol=1e-9) for each, value in point):
                return folder
        except ValueError:
            continue
    return None


def read_figures(folder):
    """name -> value of every 'name = number' line in a run's logs; nan stays nan."""
    return waves.log_figures(folder, LOGS, finite=False)


def failure_reason(folder, log_lines, figure):
    """Why a run gave no figure, from its ngspice log, else from signoff's output."""
    if folder is not None:
        path = folder / LOGS[0]
        if not path.is_file():
            return f"no {LOGS[0]} in {folder}"
        for line in path.read_text(errors="replace").splitlines():
            if ERROR.search(line):
                return line.strip()
    for line in log_lines:
        if "not measured" in line or ERROR.search(line):
            return line.strip()
    if folder is None:
        return "the run left no folder"
    return f"no figure {figure} in the run's log"


class Result:
    def __init__(self, case, corner, settings, figure, row, value=None, reason=None, point=()):
        self.case, self.corner, self.settings, self.figure, self.row = case, corner, settings, figure, row
        self.value, self.reason, self.point = value, reason, dict(point)

    @property
    def status(self):
        if self.value is None:
            return "failed"
        return "met" if meets(self.row, self.value) else "missed"


def read_command(folder, corners):
    """The command of one crossing run and the lines of signoff's output."""
    folder = Path(folder)
    record = {suffix: folder.parent / f"{folder.name}.{suffix}" for suffix in ("cmd", "log")}
    for path in record.values():
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    command = Command(record["cmd"].read_text())
    if Path(command.out) != folder and not folder.match(command.out):
        raise MeasureError(f"{record['cmd']}: --out {command.out}, but the run is {folder}")
    if command.corner not in corners:
        raise MeasureError(f"{record['cmd']}: corner {command.corner} is not in {command.config}")
    return command, record["log"].read_text(errors="replace").splitlines()


def read_run(case, folder, corners, rows):
    """The command of one crossing run and a Result for each figure that it should give."""
    folder = Path(folder)
    command, log_lines = read_command(folder, corners)

    results = []
    for bench in command.benches:
        for point in command.points():
            settings = corner_words(corners[command.corner])
            if point:
                settings += f"; {point_words(point)}"
            settings = f"{command.corner} ({settings})"
            found = run_folder(folder / "spec" / bench, command.corner, point)
            figures = read_figures(found) if found is not None else {}
            for figure, row in judged(bench, rows):
                value = figures.get(figure)
                label = f"{bench}.{figure}"
                if value is None:
                    reason = failure_reason(found, log_lines, figure)
                elif not math.isfinite(value):
                    value, reason = None, f"{figure} = {value}"
                else:
                    reason = None
                results.append(Result(case, command.corner, settings, label, row, value, reason, point))
    return command, results


def read_overload(folder, corners, names):
    """The command of one overload run and an overload.Point for each burst."""
    folder = Path(folder)
    command, log_lines = read_command(folder, corners)
    if command.benches != ["overload"] or "burst" not in command.at:
        raise MeasureError(f"{folder}: an overload run is the overload bench with --at burst=...")
    corner = corners[command.corner]
    points = []
    for point in command.points():
        settings = dict(point)
        found = run_folder(folder / "spec" / "overload", command.corner, point)
        figures = read_figures(found) if found is not None else {}
        each = overload.Point(command.corner, settings.get("vdd", corner["vdd"]), settings.get("temp", corner["temp"]),
                              settings["burst"])
        wanted = ("vce_max_v", "vce_device", "recovery_ns")
        missing = [name for name in wanted if name not in figures or not math.isfinite(figures[name])]
        if missing:
            each.reason = failure_reason(found, log_lines, missing[0])
        else:
            each.vce = figures["vce_max_v"]
            each.device = overload.device(names, figures["vce_device"])
            each.recovery_ns = figures["recovery_ns"]
        points.append(each)
    return command, points


def number(value):
    return f"{value:.4g}"


def table(results):
    header = ["Case", "Corner settings", "Figure", "Row", "Value", "Limit", "Result"]
    lines = []
    for result in results:
        value = number(result.value) if result.value is not None else ""
        status = result.status
        if result.reason:
            status += f": {result.reason}"
        elif result.row.get("corners") and result.corner not in result.row["corners"]:
            status += f" (the row holds at {', '.join(result.row['corners'])} only)"
        elif result.row["name"] == "startup" and result.value < 0:
            status += " (in the band before the ramp's end)"
        lines.append([result.case, result.settings, result.figure, result.row["name"], value,
                      limit_words(result.row), status])
    return grid(header, lines)


def grid(header, lines):
    """An RST grid table."""
    widths = [max(len(str(each[column])) for each in [header, *lines]) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    def row(cells, fill=" "):
        return "|" + "|".join(f"{fill}{str(cell):<{width}}{fill}" for cell, width in zip(cells, widths)) + "|"
    out = [rule, row(header), rule.replace("-", "=")]
    for each in lines:
        out += [row(each), rule]
    return out


def pad_capacitance(path):
    """drawn_ff, standard_ff and extra_ff, as measure/pad.py printed them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = waves.log_figures(path.parent, [path.name])
    for name in ("drawn_ff", "standard_ff", "extra_ff"):
        if name not in figures:
            raise MeasureError(f"{path}: no {name}")
    return figures


def pad_table(results):
    """Bandwidth and noise of each corner and bondwire, with the drawn pad and with the extra pad capacitance."""
    values = {}
    for result in results:
        if "cpad_extra" not in result.point or result.figure not in {each[0] for each in PAD_FIGURES}:
            continue
        place = (result.corner, result.point.get("lbond"))
        pad = "drawn" if result.point["cpad_extra"] == 0 else "standard"
        values.setdefault(place, {})[(result.figure, pad)] = result.value
    if not values:
        return []
    header = ["Corner", "lbond"]
    for _, name, unit in PAD_FIGURES:
        header += [f"{name}, drawn pad ({unit})", f"{name}, 60 um pad ({unit})", f"{name} change"]
    lines = []
    for (corner, lbond), found in values.items():
        line = [corner, f"{lbond / 1e-9:g} nH" if lbond is not None else ""]
        for figure, _, unit in PAD_FIGURES:
            drawn, standard = found.get((figure, "drawn")), found.get((figure, "standard"))
            line += [number(drawn) if drawn is not None else "failed",
                     number(standard) if standard is not None else "failed"]
            if drawn is None or standard is None:
                line.append("")
            else:
                line.append(f"{standard - drawn:+.3g} {unit} ({(standard - drawn) / drawn * 100:+.2g} %)")
        lines.append(line)
    return grid(header, lines)


def pad_section(capacitance, results):
    lines = [
        "Standard bond pad",
        "-----------------",
        "",
        "The IN pad of biessa_core is 46 um of TopMetal2 with a 32 um passivation opening, near the",
        "kit's smallest recommended pad, and the specification's figures assume it. A ball bond",
        "usually needs a 50 to 60 um opening. layout/pad60.tcl reads the drawn pad from",
        "layout/biessa_core.tcl and draws it alone, and beside it a pad with a 60 um opening in the",
        "same construction (TopMetal2 with the same border around the opening, the via stack to",
        "Metal1 outside it). Magic extracts both, capacitance only. The drawn pad carries",
        f"{capacitance['drawn_ff']:.3g} fF and the 60 um pad {capacitance['standard_ff']:.3g} fF, "
        f"so the standard pad adds {capacitance['extra_ff']:.3g} fF at IN.",
        "",
        "The standard-pad runs put that capacitance from IN to ground (cpad_extra of the ac and",
        "noise benches) on top of the extracted core, beside the same runs with the drawn pad",
        "alone. Their figures are also read against the rows in the results above, whose limits",
        "stay as they are. The noise is the input-referred average to 7 GHz of the noise row.",
        "",
    ]
    return lines + pad_table(results) + [""]


def overload_table(points):
    header = ["Corner", "Supply", "Temperature", "Burst (uA pp)", "Highest Vce (V)", "Device", "Recovery (ns)"]
    lines = []
    for each in sorted(points, key=lambda each: each.key):
        line = [each.corner, f"{each.vdd:g} V", f"{each.temp:g} C", f"{each.burst * 1e6:g}"]
        if each.vce is None:
            line += ["failed", "", ""]
        else:
            line += [f"{each.vce:.3f}", each.device, f"{each.recovery_ns:.3g}"]
        lines.append(line)
    return grid(header, lines)


def condition_words(condition):
    corner, vdd, temp = condition
    return f"{corner}, {vdd:g} V, {temp:g} C"


def overload_section(points):
    limit = overload.VCE_LIMIT
    bursts = sorted({each.burst for each in points})
    lines = [
        "Overload",
        "--------",
        "",
        "The specification's largest input is 300 uA peak, and vce_max holds there. The overload",
        "runs go past it with one period of a 127-bit PRBS at "
        + ", ".join(f"{each * 1e6:g}" for each in bursts) + " uA pp, from",
        f"1 ns to {overload.BURST_END * 1e9:g} ns, followed by two periods of the 100 uA pattern "
        "(benches/overload.spice).",
        "Each corner runs at its own supply and at 2.75 V. The highest Vce is that of any npn13G2",
        "over the whole run, through the probes that measure/vce_deck.py adds to every device",
        "(build/benches/overload.spice). The recovery time is counted from the burst's last bit",
        f"until OUT stays within {overload.TOLERANCE * 100:g} % of the 100 uA pattern's swing of "
        f"OUT one period ({overload.PERIOD * 1e9:g} ns) later.",
        "That later period still carries the burst's thermal tail, so the recovery time is not the",
        "return to an output that never saw the burst, which these runs do not measure. It",
        "includes the chain's own delay.",
        "",
    ]
    lines += overload_table(points) + [""]

    found = overload.measured(points)
    failed = [each for each in points if each.vce is None]
    if not found:
        return lines + ["No overload run gave figures, so the absolute maximum input is not known.", ""]
    try:
        maximum = overload.absolute_maximum(points, limit)
    except MeasureError as error:
        return lines + [f"The absolute maximum input is not known: {error}.", ""]
    if maximum.how == "interpolated":
        text = (f"The absolute maximum input is {maximum.burst * 1e6:.0f} uA pp, where a Vce first reaches "
                f"{limit:g} V at {condition_words(maximum.condition)}, interpolated linearly between the runs "
                "of that corner and supply. It is the lowest such input over the corners and supplies above.")
    elif maximum.how == "below":
        text = (f"At {condition_words(maximum.condition)} a Vce already reaches {limit:g} V with the smallest "
                f"burst, so the absolute maximum input is below {maximum.burst * 1e6:.0f} uA pp.")
    else:
        text = (f"No Vce reaches {limit:g} V up to {maximum.burst * 1e6:.0f} uA pp, so the absolute maximum "
                "input is above it.")
    lines += [text]
    if maximum.failed:
        lines += ["A failed run comes before any crossing at " + "; ".join(condition_words(each) for each in maximum.failed)
                  + ", which is left out of it."]
    highest = overload.worst(points, "vce")
    slowest = overload.worst(points, "recovery_ns")
    lines += [
        f"The highest Vce of all is {highest.vce:.3f} V on {highest.device} at {highest.burst * 1e6:g} uA pp "
        f"and {condition_words(highest.condition)}.",
        f"The longest recovery is {slowest.recovery_ns:.3g} ns, at {slowest.burst * 1e6:g} uA pp and "
        f"{condition_words(slowest.condition)}.",
        "",
    ]
    if failed:
        lines += ["These overload runs failed:", ""]
        lines += [f"- {each.burst * 1e6:g} uA pp at {condition_words(each.condition)}: {each.reason}" for each in failed]
        lines.append("")
    return lines


def netlist_kinds(folders):
    kinds = set()
    for folder in folders:
        if (Path(folder) / "netlists").is_dir():
            kinds.update(f"{cell} {kind}" for cell, kind in waves.netlist_kinds(folder).items())
    return sorted(kinds)


def document(cases, commands, results, kinds, generator, capacitance=None, overload_points=()):
    missed = [each for each in results if each.status != "met"]
    lines = [
        f".. Generated by `{generator}` (measure/crossings.py); do not edit.",
        "",
        TITLE,
        "=" * len(TITLE),
        "",
        "The specification's corners are those of signoff/biessa.limits.toml, and every row is",
        "signed off there. These runs go further, to crossings of process, supply and temperature",
        "and of the passives against the transistors, and read each figure against the row that",
        "reads it at the specification's corners. They are defined in",
        "signoff/crossings/biessa_crossings.toml, which includes signoff/biessa.toml, so",
        "`make test` and CI never run them. They are simulated on these netlists:",
        (", ".join(kinds) if kinds else "none found") + ".",
        "",
        "The ac and step benches run at lbond 0.6 and 1.0 nH, the start-up bench at its default",
        "of 0.8 nH. The slow-ramp case ramps VCC and IREF over 10 us in place of 20 ns with the",
        "start-up bench carrying a Vce probe on every npn13G2 (build/benches/startup_vce.spice).",
        "Its settling time is counted from the end of the ramp, and its Vce is the highest of",
        "any npn13G2 from the start of the ramp to the end of the run, read against vce_max.",
        "A start-up run that has not settled by its end reads as its whole length, so it misses,",
        "and a negative settling time means that OUT was already within 5 mV of its final level",
        "before the ramp ended and stayed there. The power row is specified at tt and 2.5 V only,",
        "so a power figure beyond its limit at a crossing is listed as missed and marked so.",
        "",
        "Runs",
        "----",
        "",
        "Each run is one `signoff sim` command, started from the project's root:",
        "",
    ]
    for case, command in zip(cases, commands):
        lines += [f"- case {case}: ``{command.text}``"]
    lines += [
        "",
        "Results",
        "-------",
        "",
        f"{len(results)} figures, {sum(each.status == 'met' for each in results)} met, "
        f"{sum(each.status == 'missed' for each in results)} missed, "
        f"{sum(each.status == 'failed' for each in results)} failed.",
        "",
    ]
    lines += table(results)
    lines.append("")
    if capacitance is not None:
        lines += [""] + pad_section(capacitance, results)
    if overload_points:
        lines += [""] + overload_section(overload_points)
    return "\n".join(lines), missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="the crossings configuration")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("CASE", "FOLDER"),
                        help="a case label and its signoff sim --out folder, beside FOLDER.cmd and FOLDER.log")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--doc", required=True, help="the file to write")
    parser.add_argument("--generator", default="make crossings")
    parser.add_argument("--pad-capacitance", help="measure/pad.py's figures of the drawn and the 60 um pad")
    parser.add_argument("--overload", action="append", default=[], metavar="FOLDER",
                        help="an overload run's --out folder, beside FOLDER.cmd and FOLDER.log")
    parser.add_argument("--overload-deck", help="the overload deck that lists its npn13G2")
    arguments = parser.parse_args()

    root = Path(arguments.root)
    corners, rows = configuration(arguments.config, root)
    for name in ROWS:
        if name not in rows:
            raise MeasureError(f"{arguments.config}: no row {name}")
    cases, commands, results = [], [], []
    for case, folder in arguments.run:
        command, found = read_run(case, folder, corners, rows)
        cases.append(case)
        commands.append(command)
        results += found
    capacitance = pad_capacitance(arguments.pad_capacitance) if arguments.pad_capacitance else None
    points = []
    if arguments.overload:
        if not arguments.overload_deck:
            raise MeasureError("--overload needs --overload-deck")
        names = overload.device_names(arguments.overload_deck)
        for folder in arguments.overload:
            command, found = read_overload(folder, corners, names)
            cases.append("overload")
            commands.append(command)
            points += found
    folders = [folder for _, folder in arguments.run] + arguments.overload
    text, missed = document(cases, commands, results, netlist_kinds(folders), arguments.generator,
                            capacitance, points)
    Path(arguments.doc).write_text(text)
    for each in missed:
        print(f"{each.status}: case {each.case}, {each.settings}, {each.figure}"
              + (f" = {number(each.value)}" if each.value is not None else "")
              + (f" ({each.reason})" if each.reason else ""))
    for each in points:
        if each.vce is None:
            print(f"failed: overload {each.corner}, {each.vdd:g} V, {each.burst * 1e6:g} uA pp ({each.reason})")
    print(f"{arguments.doc}: {len(results)} figures, {len(missed)} not met")


if __name__ == "__main__":
    run(main)
