"""The committed schematics are exactly what their device tables give."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "xschem" / "tables").glob("*.txt"))


def test_every_cell_has_a_table():
    assert CELLS == ["control", "input_core", "output_stage", "reference", "summing"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_table(cell, tmp_path):
    out = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "generate.py"),
                    str(ROOT / "xschem" / "tables" / f"{cell}.txt"), str(out)], check=True)
    assert out.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()


def test_unconnected_pin_fails(tmp_path):
    table = tmp_path / "broken.txt"
    table.write_text("port A in\nM1 nmos 0 0 D=A G=A S=VSS w=1u l=1u ng=1 m=1\n")
    result = subprocess.run([sys.executable, str(ROOT / "xschem" / "generate.py"), str(table),
                             str(tmp_path / "broken.sch")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unconnected" in result.stderr
