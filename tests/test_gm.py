import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "gm.py"
CASES = ROOT / "tests" / "cases"


def run_post(tmp_path, case=None, supply=None):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "gm.dat")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_VDD", None)
    if supply is not None:
        environment["SIGNOFF_VDD"] = str(supply)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


def test_cases_match_their_generator(tmp_path):
    generator = tmp_path / "make_gm_cases.py"
    shutil.copy(CASES / "make_gm_cases.py", generator)
    subprocess.run([sys.executable, str(generator)], check=True)
    made = sorted(path.name for path in tmp_path.glob("gm_*.dat"))
    assert made == sorted(path.name for path in CASES.glob("gm_*.dat"))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# DC: one 130 uS point on a 100 uS floor, mean 103 uS, deviation 27/103
# 5 MHz: one 50 uS point, mean 95 uS, deviation 45/95; SENSE 2 mV above IN once
# The sweeps' offset current makes a one-sweep reading 79 uS, not 100 uS.
def test_known_bump(tmp_path):
    code, figures, _ = run_post(tmp_path, "gm_bump.dat", supply=0.225)
    assert code == 0
    assert figures["gm_mean_us"] == pytest.approx(103.0, abs=1e-3)
    assert figures["deviation_pct"] == pytest.approx(26.2136, abs=1e-3)
    assert figures["gm_5mhz_mean_us"] == pytest.approx(95.0, abs=1e-3)
    assert figures["deviation_5mhz_pct"] == pytest.approx(47.3684, abs=1e-3)
    assert figures["pin_error_mv"] == pytest.approx(2.0, abs=1e-3)


# A low end point outweighs a high one at the other end, and the reverse, in each
# column, with the two columns' worst points at opposite ends.
@pytest.mark.parametrize("case, deviation, deviation_5mhz, pin_error", [
    ("gm_low_first.dat", 29.0323, 27.6786, 4.0),
    ("gm_low_last.dat", 29.0323, 27.6786, 4.0),
    ("gm_high_first.dat", 27.6786, 29.0323, 0.0),
    ("gm_high_last.dat", 27.6786, 29.0323, 0.0),
])
def test_worst_at_either_end(tmp_path, case, deviation, deviation_5mhz, pin_error):
    code, figures, _ = run_post(tmp_path, case, supply=0.25)
    assert code == 0
    assert figures["deviation_pct"] == pytest.approx(deviation, abs=1e-3)
    assert figures["deviation_5mhz_pct"] == pytest.approx(deviation_5mhz, abs=1e-3)
    assert figures["pin_error_mv"] == pytest.approx(pin_error, abs=1e-3)


# pins 8 mV apart at each rail, so their common mode lies 4 mV inside it
def test_full_span_passes(tmp_path):
    code, figures, _ = run_post(tmp_path, "gm_span.dat", supply=3.3)
    assert code == 0
    assert figures["deviation_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pin_error_mv"] == pytest.approx(8.0, abs=1e-3)


def test_short_sweep_passes_at_its_own_supply(tmp_path):
    code, _, _ = run_post(tmp_path, "gm_short.dat", supply=2.475)
    assert code == 0


@pytest.mark.parametrize("case, supply, reason", [
    (None, 3.3, "cannot read"),
    ("gm_span.dat", None, "SIGNOFF_VDD"),
    ("gm_empty.dat", 3.3, "holds 0 points"),
    ("gm_garbled.dat", 0.05, "line 3: not a number"),
    ("gm_seven_columns.dat", 0.05, "line 3: expected 8 fields"),
    ("gm_nan.dat", 0.05, "not finite"),
    ("gm_unmoved.dat", 0.05, "line 3: the current step left"),
    ("gm_negative.dat", 0.05, "not positive"),
    ("gm_repeat.dat", 0.05, "does not rise"),
    ("gm_short.dat", 3.3, "common mode"),
    ("gm_apart_low.dat", 3.3, "common mode"),
    ("gm_apart_high.dat", 3.3, "common mode"),
])
def test_bad_input_fails_without_figures(tmp_path, case, supply, reason):
    code, figures, errors = run_post(tmp_path, case, supply)
    assert code != 0
    assert figures == {}
    assert reason in errors


# The deck copies the top level to put ammeters at the core's drain ports, so its
# instances and wire loads must stay those of spice/clutchbuffer.spice.
def netlist_cards(path, inside_subcircuit):
    cards = set()
    inside = not inside_subcircuit
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xc":
            nodes = ["0" if word == "vss" else word.removeprefix("fold_") for word in words]
            cards.add(tuple(nodes))
    return cards


def test_deck_wires_the_top_level():
    top = netlist_cards(ROOT / "spice" / "clutchbuffer.spice", inside_subcircuit=True)
    deck = netlist_cards(ROOT / "benches" / "gm.sp", inside_subcircuit=False)
    instances = {card for card in deck if card[0].startswith("x")}
    wires = {card for card in deck if card[0].startswith("cw_")}
    assert len(top) == 24
    assert instances | wires == top
