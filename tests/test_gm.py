import importlib.util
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


def load_module():
    spec = importlib.util.spec_from_file_location("gm_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gm_bench = load_module()


def test_cases_match_their_generator(tmp_path):
    generator = tmp_path / "make_gm_cases.py"
    shutil.copy(CASES / "make_gm_cases.py", generator)
    subprocess.run([sys.executable, str(generator)], check=True)
    made = sorted(path.name for path in tmp_path.glob("gm_*.dat"))
    kept = sorted(path.name for path in CASES.glob("gm_*.dat"))
    assert made == kept
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# 10 kHz: one 130 uS point on a 100 uS floor, mean 103 uS, deviation 27/103
# 5 MHz: one 50 uS point, mean 95 uS, deviation 45/95; SENSE 2 mV above IN once
def test_known_bump(tmp_path):
    code, figures, _ = run_post(tmp_path, "gm_bump.dat", supply=0.225)
    assert code == 0
    assert figures["gm_mean_us"] == pytest.approx(103.0, abs=1e-3)
    assert figures["deviation_pct"] == pytest.approx(26.2136, abs=1e-3)
    assert figures["gm_5mhz_mean_us"] == pytest.approx(95.0, abs=1e-3)
    assert figures["deviation_5mhz_pct"] == pytest.approx(47.3684, abs=1e-3)
    assert figures["pin_error_mv"] == pytest.approx(2.0, abs=1e-3)


# one seed's curve from the bench itself: the figures that the run printed, and the ends
# of the sweep on both rails although the seed's offset holds the pins 4.5 mV apart
def test_seeded_run(tmp_path):
    code, figures, _ = run_post(tmp_path, "seeded_gm_ss_cold.dat", supply=3.0)
    assert code == 0
    assert figures["deviation_pct"] == pytest.approx(15.7592, abs=1e-3)
    assert figures["gm_mean_us"] == pytest.approx(123.4390, abs=1e-3)
    assert figures["deviation_5mhz_pct"] == pytest.approx(10.8249, abs=1e-3)
    assert figures["gm_5mhz_mean_us"] == pytest.approx(117.1886, abs=1e-3)
    assert figures["pin_error_mv"] == pytest.approx(4.4692, abs=1e-3)
    deviation, mean = gm_bench.dc_flatness(CASES / "seeded_gm_ss_cold.dat", 3.0)
    assert deviation == pytest.approx(15.7592, abs=1e-3)
    assert mean == pytest.approx(123.4390, abs=1e-3)


def test_dc_flatness_of_the_bump():
    deviation, mean = gm_bench.dc_flatness(CASES / "gm_bump.dat", 0.225)
    assert deviation == pytest.approx(26.2136, abs=1e-3)
    assert mean == pytest.approx(103.0, abs=1e-3)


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


# pins 12 mV apart either way inside the sweep: an offset, not a lost loop
def test_offset_inside_the_sweep_passes(tmp_path):
    code, figures, _ = run_post(tmp_path, "gm_loop_held.dat", supply=0.25)
    assert code == 0
    assert figures["deviation_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pin_error_mv"] == pytest.approx(12.0, abs=1e-3)


BAD_CASES = [
    (None, 3.3, "cannot read"),
    ("gm_empty.dat", 3.3, "holds 0 points"),
    ("gm_garbled.dat", 0.05, "line 3: not a number"),
    ("gm_four_columns.dat", 0.05, "line 3: expected 5 fields"),
    ("gm_six_columns.dat", 0.05, "line 3: expected 5 fields"),
    ("gm_nan.dat", 0.05, "line 3: not finite"),
    ("gm_infinite.dat", 0.05, "line 3: not finite"),
    ("gm_missing.dat", 0.1, "line 5, Vin = 0.0750 V: no AC result"),
    ("gm_missing_high.dat", 0.1, "line 5, Vin = 0.0750 V: no AC result"),
    ("gm_negative.dat", 0.1, "line 4, Vin = 0.0500 V: gm at 10 kHz is -100 uS, not positive"),
    ("gm_negative_high.dat", 0.1, "line 4, Vin = 0.0500 V: |gm| at 5 MHz is -100 uS"),
    ("gm_loop_lost_low.dat", 0.25, "line 7, Vin = 0.1250 V: the pins are 18.000 mV apart"),
    ("gm_loop_lost_high.dat", 0.25, "line 8, Vin = 0.1500 V: the pins are -18.000 mV apart"),
    ("gm_repeat.dat", 0.05, "does not rise"),
    ("gm_short.dat", 3.3, "common mode"),
    ("gm_apart_low.dat", 3.3, "common mode"),
    ("gm_apart_high.dat", 3.3, "common mode"),
]


@pytest.mark.parametrize("case, supply, reason", BAD_CASES + [
    ("gm_span.dat", None, "SIGNOFF_VDD"),
    ("gm_span.dat", "3.3x", "gm.py: could not convert"),
])
def test_bad_input_fails_without_figures(tmp_path, case, supply, reason):
    code, figures, errors = run_post(tmp_path, case, supply)
    assert code != 0
    assert figures == {}
    assert reason in errors


@pytest.mark.parametrize("case, supply, reason", BAD_CASES + [
    ("gm_span.dat", "3.3x", "supply '3.3x' is not a number"),
    ("gm_span.dat", 0, "not a positive voltage"),
])
def test_dc_flatness_refuses_bad_input(tmp_path, case, supply, reason):
    path = tmp_path / "gm.dat" if case is None else CASES / case
    with pytest.raises(gm_bench.CurveError) as caught:
        gm_bench.dc_flatness(path, supply)
    assert reason in str(caught.value)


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
    assert len(top) == 26
    assert instances | wires == top


# The trim bench copies this deck and replaces these lines by their text.
def test_deck_keeps_the_lines_that_the_trim_bench_replaces():
    lines = (ROOT / "benches" / "gm.sp").read_text().splitlines()
    assert lines.count(".param gm_step = 0.025") == 1
    assert lines.count(".csparam step = {gm_step}") == 1
    for line in ("rtrim3 vdd trim3 1k", "rtrim2 trim2 0 1k", "rtrim1 trim1 0 1k",
                 "rtrim0 trim0 0 1k"):
        assert lines.count(line) == 1, line
