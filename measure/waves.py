"""Reading ngspice wrdata files and printing figures, shared by the measure scripts."""

import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    """One wrdata file written with wr_singlescale and wr_vecnames.

    A real vector is one column. A complex vector is two adjacent columns of the
    same name (real, imaginary).
    """

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data

    def axis(self, name=None):
        if name is not None and self.names[0] != name:
            raise MeasureError(f"{self.path}: the first column is {self.names[0]}, {name} was expected")
        values = self.data[:, 0]
        steps = np.diff(values)
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 2
            raise MeasureError(f"{self.path}: {self.names[0]} is not increasing at data row {row}")
        return values

    def _columns(self, name):
        wanted = name.lower()
        found = [index for index, each in enumerate(self.names) if each == wanted]
        if not found or found == [0]:
            raise MeasureError(f"{self.path}: no column {name} (has {' '.join(self.names[1:])})")
        if len(found) > 2 or (len(found) == 2 and found[1] != found[0] + 1):
            raise MeasureError(f"{self.path}: column {name} appears more than once")
        return found

    def real(self, name):
        found = self._columns(name)
        if len(found) != 1:
            raise MeasureError(f"{self.path}: {name} is complex, a real vector was expected")
        return self.data[:, found[0]]

    def complex(self, name):
        found = self._columns(name)
        if len(found) != 2:
            raise MeasureError(f"{self.path}: {name} is a single column, a complex (.ac) vector was expected")
        return self.data[:, found[0]] + 1j * self.data[:, found[1]]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, words) for number, words in enumerate(lines, 1) if words]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # The header must hold names only, so a file written without wr_vecnames is refused.
    names = [word.lower() for word in lines[0][1]]
    if any(_is_number(word) for word in names):
        raise MeasureError(f"{path}: first line is not a header of vector names (set wr_vecnames)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in '{' '.join(words)}'")
        rows.append(values)
    return Table(path, names, np.array(rows))


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def interp_log(x, frequency, values):
    """Linear interpolation of values on a log frequency axis."""
    if x < frequency[0] * (1 - 1e-9) or x > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{x:.4g} Hz lies outside the data ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return float(np.interp(np.log(x), np.log(frequency), values))


def show(figures):
    """Print figures as 'name = number', refusing any that are not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Run a CLI's main, turning any measurement or file error into a message and exit code 1."""
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        sys.exit(1)


def write(path, names, columns):
    """Write columns in the wrdata layout, a complex column as its real and imaginary parts."""
    header, data = [], []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            data += [column.real, column.imag]
        else:
            header.append(name)
            data.append(column)
    lines = [" " + " ".join(f"{name:<15}" for name in header)]
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in np.column_stack(data)]
    Path(path).write_text("\n".join(lines) + "\n")


def title_line(path):
    with open(path, errors="replace") as file:
        return file.readline()


def netlist_kinds(folder):
    """cell -> schematic, extracted or the like, from the netlists/ folder of a signoff run.

    signoff names a schematic CELL.schematic.spice and an extraction CELL.spice,
    so a name without a kind is taken as extracted only when its title says so.
    """
    kinds = {}
    for path in sorted((Path(folder) / "netlists").glob("*.spice")):
        parts = path.name.split(".")
        if len(parts) == 3:
            kinds[parts[0]] = parts[1]
        elif len(parts) == 2 and "extracted" in title_line(path).lower():
            kinds[parts[0]] = "extracted"
        else:
            raise MeasureError(f"{path}: the netlist's kind is unknown")
    if not kinds:
        raise MeasureError(f"{Path(folder) / 'netlists'}: no netlists, so the run's source is unknown")
    return kinds


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def log_figures(folder, logs, finite=True):
    """name -> value of every 'name = number' line in the logs of a run folder that exist.

    With finite, a nan or inf figure is an error; otherwise it is kept for the
    caller to judge.
    """
    figures = {}
    for log in logs:
        path = Path(folder) / log
        if not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is not a number: {text}") from None
            if finite and not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {text}")
            if name in figures:
                raise MeasureError(f"{path}:{number}: {name} is printed twice")
            figures[name] = value
    return figures
