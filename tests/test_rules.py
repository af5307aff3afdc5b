import math
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, TOPMETAL2 = (8, 0), (134, 0)


PORTS = ("IN", "VSS")


def draw(path, shapes, child_shapes=(), labels=PORTS):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("input_core")
    for number, label in enumerate(labels):
        top.shapes(layout.layer(8, 25)).insert(db.Text(label, db.Trans(number * 100, 0)))
    for cell, boxes in ((top, shapes), (layout.create_cell("device"), child_shapes)):
        for layer, box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        top.insert(db.CellInstArray(layout.cell("device").cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def netlist(folder, text=".subckt input_core IN\n+ VSS\n.ends input_core\n"):
    path = folder / "input_core.spice"
    path.write_text(text)
    return path


def run_rules(*arguments, cell="input_core"):
    command = [os.environ["PYTHON_EXE"], str(SCRIPT), cell, *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = int(value)
    return result.returncode, figures


def figures_of(tmp_path, shapes, child_shapes=()):
    code, figures = run_rules(draw(tmp_path / "core.gds", shapes, child_shapes), netlist(tmp_path))
    assert code == 0
    return figures


# N+ 0.5 um wide, so its far edge lies 0.5 um beyond the gap
def n_active_and_tie(gap, tie_in_nwell=False):
    tie = (0.5 + gap, 0, 1.5 + gap, 2)
    shapes = [(ACTIV, (0, 0, 0.5, 2)), (ACTIV, tie), (PSD, tie)]
    if tie_in_nwell:
        shapes.append((NWELL, (gap - 1, -2, gap + 4, 4)))
    return shapes


@pytest.mark.parametrize("gap, violations", [(19, 0), (21, 1)])
def test_tie_distance(tmp_path, gap, violations):
    assert figures_of(tmp_path, n_active_and_tie(gap))["lu_b_violations"] == violations


# Off the axes the reach must stay round: a square reach passes the tie at 21 um
# and 45 deg, an octagon fails the one at 19.7 um and 22.5 deg.
@pytest.mark.parametrize("distance, angle, violations", [(19.7, 22.5, 0), (21, 45, 1)])
def test_tie_distance_off_the_axes(tmp_path, distance, angle, violations):
    x = round(0.1 + distance * math.cos(math.radians(angle)), 3)
    y = round(0.1 + distance * math.sin(math.radians(angle)), 3)
    tie = (x, y, x + 0.1, y + 0.1)
    shapes = [(ACTIV, (0, 0, 0.1, 0.1)), (ACTIV, tie), (PSD, tie)]
    assert figures_of(tmp_path, shapes)["lu_b_violations"] == violations


def test_tie_read_from_a_subcell(tmp_path):
    shapes = n_active_and_tie(19)
    figures = figures_of(tmp_path, shapes[:1], child_shapes=shapes[1:])
    assert figures["lu_b_violations"] == 0


def test_p_active_in_nwell_is_no_tie(tmp_path):
    assert figures_of(tmp_path, n_active_and_tie(10, tie_in_nwell=True))["lu_b_violations"] == 1


def test_every_part_of_n_active_counts(tmp_path):
    shapes = [(ACTIV, (0, 0, 30, 1)), (ACTIV, (-2, 0, -1, 1)), (PSD, (-2, 0, -1, 1))]
    assert figures_of(tmp_path, shapes)["lu_b_violations"] == 1


def test_n_active_in_nwell_needs_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))]
    assert figures_of(tmp_path, shapes)["lu_b_violations"] == 0


# a wide line, and a neighbour at the given space over the given run, left or right of it
def pair(layer, width, space, run, neighbour_width, wide_first):
    wide = (layer, (0, 0, width, run))
    x = width + space if wide_first else -space - neighbour_width
    neighbour = (layer, (x, 0, x + neighbour_width, run))
    return [wide, neighbour] if wide_first else [neighbour, wide]


SPACINGS = [
    # layer, line width, least space, run, neighbour width
    (METAL1, 0.31, 0.22, 2, 0.2),
    (METAL1, 0.31, 0.22, 2, 0.5),
    ((10, 0), 0.4, 0.24, 2, 1.0),
    ((10, 0), 0.4, 0.24, 2, 0.2),
    ((30, 0), 0.4, 0.24, 2, 0.2),
    ((50, 0), 0.4, 0.24, 2, 0.2),
    ((67, 0), 0.4, 0.24, 2, 0.2),
    (METAL1, 10.5, 0.6, 11, 0.2),
    ((67, 0), 10.5, 0.6, 11, 0.2),
    (TOPMETAL2, 5.5, 5.0, 51, 2.0),
]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("layer, width, space, run, neighbour", SPACINGS)
def test_wide_spacing(tmp_path, layer, width, space, run, neighbour, wide_first):
    under = pair(layer, width, space - 0.01, run, neighbour, wide_first)
    over = pair(layer, width, space + 0.01, run, neighbour, wide_first)
    assert figures_of(tmp_path, under)["metal_spacing_violations"] == 1
    assert figures_of(tmp_path, over)["metal_spacing_violations"] == 0


@pytest.mark.parametrize("case", [
    pair(METAL1, 0.3, 0.19, 5, 0.2, True),       # line not wider than 0.3 um
    pair(METAL1, 0.31, 0.21, 1, 0.2, True),      # run not above 1 um
    pair(METAL1, 10.5, 0.59, 10, 0.2, True),     # run not above 10 um
    pair(TOPMETAL2, 5.5, 4.9, 50, 2.0, True),    # run not above 50 um
])
def test_rule_leaves_alone(tmp_path, case):
    assert figures_of(tmp_path, case)["metal_spacing_violations"] == 0


def test_neighbours_on_both_sides_count_twice(tmp_path):
    shapes = pair(METAL1, 0.5, 0.2, 2, 0.2, True) + [(METAL1, (-0.4, 0, -0.2, 2))]
    assert figures_of(tmp_path, shapes)["metal_spacing_violations"] == 2


def test_missing_layout_fails(tmp_path):
    assert run_rules(tmp_path / "absent.gds", netlist(tmp_path)) == (1, {})


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    assert run_rules(path, netlist(tmp_path)) == (1, {})


def test_missing_netlist_fails(tmp_path):
    path = draw(tmp_path / "core.gds", n_active_and_tie(19))
    assert run_rules(path, tmp_path / "absent.spice") == (1, {})
    assert run_rules(path) == (2, {})


def test_netlist_of_another_cell_fails(tmp_path):
    path = draw(tmp_path / "core.gds", n_active_and_tie(19))
    assert run_rules(path, netlist(tmp_path, ".subckt summing IN VSS\n.ends\n")) == (1, {})


# VSS has no label
def test_unlabelled_port_fails(tmp_path):
    layout = draw(tmp_path / "core.gds", n_active_and_tie(19), labels=("IN",))
    assert run_rules(layout, netlist(tmp_path)) == (1, {})


# the cell named on the command line, not the first top cell, is judged
def test_other_cell_named_fails(tmp_path):
    path = draw(tmp_path / "core.gds", n_active_and_tie(19))
    assert run_rules(path, netlist(tmp_path), cell="summing") == (1, {})


def test_layout_without_the_core_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "other.gds"))
    assert run_rules(tmp_path / "other.gds", netlist(tmp_path)) == (1, {})


def test_empty_core_fails(tmp_path):
    assert run_rules(draw(tmp_path / "empty.gds", [], labels=()), netlist(tmp_path)) == (1, {})


def test_missing_klayout_module_fails(tmp_path):
    path = draw(tmp_path / "core.gds", n_active_and_tie(19))
    result = subprocess.run([os.environ["PYTHON_EXE"], "-S", str(SCRIPT), "input_core", str(path),
                             str(netlist(tmp_path))],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "klayout module is missing" in result.stderr
