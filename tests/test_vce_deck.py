import subprocess
import sys
from pathlib import Path

import pytest

import vce_deck
from waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_every_transistor_with_its_own_nets():
    circuits = vce_deck.subcircuits([CASES / "vce_top.spice", CASES / "vce_cells.spice"])
    nets = {"IN": "in", "OUT": "out", "IREF": "iref", "VCC": "vcc", "GND": "0"}
    found = vce_deck.transistors(circuits, "biessa", nets, "xdut")
    assert found == [("xdut.xcore.xq1", "xdut.n", "xdut.xcore.e"),
                     ("xdut.xcore.xq2", "xdut.xcore.c2", "0"),
                     ("xdut.xqout", "vcc", "out")]


def test_written_deck(tmp_path):
    output = tmp_path / "vce.spice"
    done = subprocess.run([sys.executable, "measure/vce_deck.py", "-o", str(output), str(CASES / "vce_template.spice"),
                           str(CASES / "vce_top.spice"), str(CASES / "vce_cells.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "devices = 3" in done.stdout
    text = output.read_text()
    assert "set vce_count = 3" in text
    assert "let vce_max[1] = vecmax((v(xdut.xcore.c2) - 0) * vce_window)" in text
    assert "let vce_max[2] = vecmax((v(vcc) - v(out)) * vce_window)" in text
    assert "v(0)" not in text


def test_port_count_mismatch_fails(tmp_path):
    broken = tmp_path / "top.spice"
    broken.write_text((CASES / "vce_top.spice").read_text().replace("Xcore IN N VCC GND core", "Xcore IN N VCC core"))
    circuits = vce_deck.subcircuits([broken, CASES / "vce_cells.spice"])
    with pytest.raises(MeasureError, match="ports of core"):
        vce_deck.transistors(circuits, "biessa", {}, "xdut")


def test_twice_defined_cell_fails():
    with pytest.raises(MeasureError, match="defined twice"):
        vce_deck.subcircuits([CASES / "vce_cells.spice", CASES / "vce_cells.spice"])


def test_template_without_markers_fails(tmp_path):
    output = tmp_path / "vce.spice"
    done = subprocess.run([sys.executable, "measure/vce_deck.py", "-o", str(output), str(CASES / "vce_top.spice"),
                           str(CASES / "vce_top.spice"), str(CASES / "vce_cells.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert not output.exists()


def test_extracted_core_is_probed_by_its_flat_net_names():
    circuits = vce_deck.subcircuits([CASES / "vce_top.spice", CASES / "vce_cells_extracted.spice"])
    nets = {"IN": "in", "OUT": "out", "IREF": "iref", "VCC": "vcc", "GND": "0"}
    found = vce_deck.transistors(circuits, "biessa", nets, "xdut")
    assert found == [("xdut.xcore.xinput_xq1", "xdut.n", "xdut.xcore.xinput_e"),
                     ("xdut.xcore.xinput_xq2", "xdut.xcore.xinput_c2", "0"),
                     ("xdut.xqout", "vcc", "out")]


def test_other_top_and_chain(tmp_path):
    output = tmp_path / "vce.spice"
    done = subprocess.run([sys.executable, "measure/vce_deck.py", "-o", str(output),
                           str(CASES / "vce_template_chain.spice"), str(CASES / "vce_top_other.spice"),
                           str(CASES / "vce_cells.spice"), "--subckt", "biessa_other",
                           "--chain", "benches/other_chain.spice"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    text = output.read_text().splitlines()
    assert ".include benches/other_chain.spice" in text
    assert ".include benches/chain.spice" not in text
    assert "set vce_count = 3" in text


def test_other_top_missing_fails():
    with pytest.raises(MeasureError, match="no .subckt biessa_other"):
        vce_deck.ip_transistors(CASES / "vce_top.spice", [CASES / "vce_cells.spice"], "xdut", "biessa_other")


def test_chain_without_its_line_fails(tmp_path):
    output = tmp_path / "vce.spice"
    done = subprocess.run([sys.executable, "measure/vce_deck.py", "-o", str(output), str(CASES / "vce_template.spice"),
                           str(CASES / "vce_top.spice"), str(CASES / "vce_cells.spice"),
                           "--chain", "benches/other_chain.spice"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "--chain replaces" in done.stderr
    assert not output.exists()
