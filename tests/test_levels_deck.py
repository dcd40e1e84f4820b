import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write(tmp_path, cells):
    template = tmp_path / "levels.spice"
    template.write_text("* template\n.control\nop\n* @levels vce@\n.endc\n.end\n")
    output = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, "measure/levels_deck.py", "-o", str(output), str(template),
                           str(CASES / "vce_top.spice"), str(cells)], capture_output=True, text=True, cwd=ROOT)
    return done, output


def test_every_transistor_and_the_diodes(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "vce_cells.spice").read_text().replace("XQ2 C2 IN", "XQ2 C2 C2"))
    done, output = write(tmp_path, cells)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert "let vce_xcore_xq1 = v(xdut.n) - v(xdut.xcore.e)" in text
    assert "let diode_xcore_xq2 = v(xdut.xcore.c2) - 0" in text
    assert "let vce_xqout = v(vcc) - v(out)" in text
    assert "print diode_xcore_xq2" in text


def test_missing_marker_fails(tmp_path):
    template = tmp_path / "levels.spice"
    template.write_text("* template\n.control\nop\n.endc\n.end\n")
    done = subprocess.run([sys.executable, "measure/levels_deck.py", "-o", str(tmp_path / "out.spice"),
                           str(template), str(CASES / "vce_top.spice"), str(CASES / "vce_cells.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "@levels vce@" in done.stderr
