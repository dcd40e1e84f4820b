"""Checks an ngspice log for an operating point that did not converge."""

from pathlib import Path

from waves import MeasureError

# Once gmin and source stepping both fail, ngspice gives up on the .op, or
# starts the transient from its own transient op without saying so loudly.
FAILURES = (
    "source stepping failed",
    "Transient op started",
    "Transient op failed",
    "simulation(s) aborted",
)
CONVERGED = "No. of Data Rows"


def check(path):
    """Raise MeasureError unless the log shows every .op converged and some analysis wrote data."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no ngspice log")
    text = path.read_text(errors="replace")
    for line_number, line in enumerate(text.splitlines(), 1):
        for failure in FAILURES:
            if failure in line:
                raise MeasureError(f"{path}:{line_number}: the operating point did not converge ({line.strip()})")
    if CONVERGED not in text:
        raise MeasureError(f"{path}: the log holds no finished analysis")
