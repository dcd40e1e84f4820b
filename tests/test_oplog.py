from pathlib import Path

import pytest

import oplog
from waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "oplog"


@pytest.mark.parametrize("name", ["converged.log", "gmin_failed_source_passed.log"])
def test_converged_logs_pass(name):
    oplog.check(CASES / name)


def test_transient_op_fails():
    with pytest.raises(MeasureError, match="did not converge"):
        oplog.check(CASES / "transient_op.log")


def test_log_without_data_fails():
    with pytest.raises(MeasureError, match="no finished analysis"):
        oplog.check(CASES / "no_data.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no ngspice log"):
        oplog.check(tmp_path / "run.log")


def test_empty_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(MeasureError):
        oplog.check(tmp_path / "run.log")
