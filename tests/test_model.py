"""Fit and comparison code of the model bench, and the compiled model itself."""
import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

FREQUENCY = np.logspace(-1, np.log10(300e6), 190)


def stages(frequency, gain, pole1, pole2, lead):
    s = 2j * np.pi * frequency
    return gain * (1 + s * lead) / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def lead_lag(frequency, pole, zero):
    s = 2j * np.pi * frequency
    return (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))


# rational fits

@pytest.mark.parametrize("lead", [1.5e-9, -2.5e-9])
def test_stage_fit_recovers_gain_poles_and_zero(lead):
    response = stages(FREQUENCY, 1.2e9, 45.0, 17e6, lead)
    fitted = model.fit_stages(FREQUENCY, response)
    assert fitted["gain"] == pytest.approx(1.2e9, rel=1e-4)
    assert fitted["pole1"] == pytest.approx(45.0, rel=1e-3)
    assert fitted["unity"] == pytest.approx(1.2e9 * 45.0, rel=1e-3)
    assert fitted["pole2"] == pytest.approx(17e6, rel=1e-3)
    assert fitted["lead"] == pytest.approx(lead, rel=1e-2)
    assert fitted["error"] < 1e-4


# far below the band a pole on either side reads the same there, so only gain times pole counts
@pytest.mark.parametrize("side", [1, -1])
def test_stage_fit_takes_a_pole_below_the_band_as_an_integrator(side):
    s = 2j * np.pi * FREQUENCY
    response = side * 3e9 / ((1 + side * s / (2 * np.pi * 2.0)) * (1 + s / (2 * np.pi * 17e6)))
    fitted = model.fit_stages(FREQUENCY, response)
    assert fitted["unity"] == pytest.approx(6e9, rel=1e-3)
    assert fitted["pole2"] == pytest.approx(17e6, rel=1e-3)


# a slightly negative summing-node conductance: negative DC gain, first pole in the
# right half plane, the same integrator above it
def test_stage_fit_takes_an_inverted_dc_gain_with_its_integrator():
    s = 2j * np.pi * FREQUENCY
    response = -2e9 / ((1 - s / (2 * np.pi * 300.0)) * (1 + s / (2 * np.pi * 17e6)))
    fitted = model.fit_stages(FREQUENCY, response)
    assert fitted["pole1"] == pytest.approx(-300.0, rel=1e-3)
    assert fitted["unity"] == pytest.approx(6e11, rel=1e-3)
    assert fitted["pole2"] == pytest.approx(17e6, rel=1e-3)


def test_stage_fit_refuses_an_integrator_of_the_wrong_sign():
    s = 2j * np.pi * FREQUENCY
    response = -3e9 / ((1 + s / (2 * np.pi * 2.0)) * (1 + s / (2 * np.pi * 17e6)))
    with pytest.raises(model.ModelError, match="right half plane"):
        model.fit_stages(FREQUENCY, response)


def test_stage_fit_refuses_a_right_half_plane_pole_in_the_band():
    s = 2j * np.pi * FREQUENCY
    response = 1e9 / ((1 - s / (2 * np.pi * 2e3)) * (1 + s / (2 * np.pi * 10e6)))
    with pytest.raises(model.ModelError, match="right half plane"):
        model.fit_stages(FREQUENCY, response)


def test_stage_fit_refuses_a_right_half_plane_pole():
    s = 2j * np.pi * FREQUENCY
    response = 1e9 / ((1 + s / (2 * np.pi * 50)) * (1 - s / (2 * np.pi * 10e6)))
    with pytest.raises(model.ModelError, match="right half plane"):
        model.fit_stages(FREQUENCY, response)


def test_shifter_fit_recovers_both_sections_in_order():
    response = 129e-6 * lead_lag(FREQUENCY, 16e6, 55e6) * lead_lag(FREQUENCY, 1.7e6, 2.0e6)
    fitted = model.fit_shifter(FREQUENCY, response)
    assert fitted["pole1"] == pytest.approx(1.7e6, rel=1e-3)
    assert fitted["zero1"] == pytest.approx(2.0e6, rel=1e-3)
    assert fitted["pole2"] == pytest.approx(16e6, rel=1e-3)
    assert fitted["zero2"] == pytest.approx(55e6, rel=1e-3)


def test_shifter_fit_refuses_complex_poles():
    s = 2j * np.pi * FREQUENCY
    omega = 2 * np.pi * 5e6
    resonance = omega ** 2 / (s ** 2 + 0.2 * omega * s + omega ** 2)
    with pytest.raises(model.ModelError, match="complex"):
        model.fit_shifter(FREQUENCY, 1e-4 * resonance * (1 + s / (2 * np.pi * 30e6)) ** 2)


# knots

def test_knots_land_on_the_bends_of_a_piecewise_linear_table():
    positions = np.round(np.arange(0.1, 3.21, 0.05), 3)
    bends = [0.1, 0.6, 0.9, 2.0, 3.2]
    table = np.interp(positions, bends, [0.0, 0.0, 130e-6, 140e-6, 150e-6])
    chosen = model.choose_knots(positions, [(table, 150e-6)], len(bends))
    assert [positions[index] for index in chosen] == pytest.approx(bends)


@pytest.mark.parametrize("order", [1, -1])
def test_knots_follow_the_table_that_misses_most(order):
    positions = np.linspace(0, 3, 31)
    small = np.interp(positions, [0, 0.5, 3], [0, 1, 1])
    large = np.interp(positions, [0, 2.0, 3], [0, 4, 4])
    tables = [(small, 1.0), (large, 1.0)][::order]
    chosen = model.choose_knots(positions, tables, 3)
    assert positions[chosen[1]] == pytest.approx(2.0)


# a gain scattered far above the limit picks no knot, so the knots land on the gm bend
def test_gain_above_the_limit_leaves_the_knots_to_gm():
    positions = np.linspace(0.1, 3.2, 32)
    gm_n = np.interp(positions, [0.1, 0.8, 1.0, 3.2], [0.0, 0.0, 130e-6, 130e-6])
    gm_p = 130e-6 - gm_n
    flat = np.ones(32)
    scattered = np.where(np.arange(32) % 2, 1e6, 5e8)
    tables = model.knot_tables(gm_n, gm_p, scattered, 17e6 * flat, 3e-12 * flat, 1e-9 * flat)
    knots = sorted(model.choose_knots(positions, tables, 4))
    assert [positions[index] for index in knots[1:3]] == pytest.approx([0.8, 1.0], abs=0.06)
    low_gain = np.where(np.arange(32) % 2, 1e2, 5e3)
    tables = model.knot_tables(gm_n, gm_p, low_gain, 17e6 * flat, 3e-12 * flat, 1e-9 * flat)
    assert sorted(model.choose_knots(positions, tables, 4)) != knots


def test_knots_refuse_too_few_points_and_falling_positions():
    with pytest.raises(model.ModelError):
        model.choose_knots([0, 1, 2], [([0, 1, 2], 1.0)], 4)
    with pytest.raises(model.ModelError):
        model.choose_knots([0, 2, 1, 3], [([0, 1, 2, 3], 1.0)], 3)


# comparison and spread

def points(values, start=0.1):
    return [(start + 0.1 * index, value, 60.0) for index, value in enumerate(values)]


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_the_worst_point_either_way(order):
    transistors = [6.0] * 24
    model_values = [6.0] * 24
    model_values[3] = 6.3       # 5 % above
    model_values[17] = 5.52     # 8 % below
    picked = model.compare(points(model_values[::order]), points(transistors))
    assert picked[0] == pytest.approx(8.0, rel=1e-6)
    index = 17 if order == 1 else 24 - 1 - 17
    assert picked[1] == pytest.approx(0.1 + 0.1 * index)


def test_compare_refuses_unequal_or_shifted_points():
    with pytest.raises(model.ModelError):
        model.compare(points([6.0] * 24), points([6.0] * 23))
    with pytest.raises(model.ModelError):
        model.compare(points([6.0] * 24), points([6.0] * 24, start=0.15))
    with pytest.raises(model.ModelError):
        model.compare(points([6.0] * 5), points([6.0] * 5))


def test_spread_is_peak_to_peak_over_the_mean():
    assert model.spread([4.0, 5.0, 6.0, 5.0]) == pytest.approx(40.0)
    assert model.spread([6.0, 5.0, 5.0, 4.0]) == pytest.approx(40.0)
    assert model.spread([5.0, 5.0, 8.0, 6.0]) == pytest.approx(50.0)
    with pytest.raises(model.ModelError):
        model.spread([5.0])
    with pytest.raises(model.ModelError):
        model.spread([5.0, -1.0])


# distortion

def tone(harmonics, periods=10, samples=2000):
    phase = 2 * np.pi * periods * np.arange(periods * samples) / (periods * samples)
    signal = 1.65 + 1.4 * np.sin(phase)
    for order, amplitude in harmonics.items():
        signal += amplitude * np.sin(order * phase + 0.3)
    return signal


def test_thd_of_known_harmonics():
    expected = 20 * math.log10(math.hypot(0.014, 0.0014) / 1.4)
    assert model.thd_db(tone({2: 0.014, 3: 0.0014}), 10) == pytest.approx(expected, abs=0.01)
    louder = model.thd_db(tone({2: 0.028}), 10) - model.thd_db(tone({2: 0.014}), 10)
    assert louder == pytest.approx(6.02, abs=0.01)


def test_thd_refuses_a_short_or_broken_record():
    with pytest.raises(model.ModelError):
        model.thd_db(tone({})[:100], 10)
    broken = tone({2: 0.01})
    broken[500] = np.nan
    with pytest.raises(model.ModelError):
        model.thd_db(broken, 10)


# files

def test_points_are_read_from_a_loop_log():
    read = model.read_points(CASES / "model_loop.log")
    assert read == [(0.1, 5.25, 66.7), (0.2, 5.5, 66.5)]


def test_a_split_point_line_fails():
    with pytest.raises(model.ModelError, match="unparsed"):
        model.read_points(CASES / "model_loop_garbled.log")


def test_loop_bench_prints_what_the_parser_reads():
    text = (ROOT / "benches" / "loop.sp").read_text()
    assert ('echo "point: vcm $&vcm V, dc gain $&dc_gain dB, ugf $&ugf_mhz MHz, '
            'margin $&margin deg"') in text


@pytest.mark.parametrize("supply", [3.0, 3.3, 3.6])
def test_common_mode_points_match_the_loop_bench(supply):
    values = model.common_mode_points(supply)
    assert len(values) == math.floor((supply - 1.4) / 0.05 + 1e-6) + 13
    assert values[0] == pytest.approx(0.1)
    assert values[-1] == pytest.approx(supply - 0.1)
    assert np.all(np.diff(values) > 0.04)


@pytest.mark.parametrize("case", ["model_garbled.dat", "model_headless.dat",
                                  "model_short_row.dat", "model_missing.dat"])
def test_bad_tables_fail(case):
    with pytest.raises(model.ModelError):
        model.read_table(CASES / case, ["vdiff", "in_n"], True)


def test_loop_deck_needs_one_include_and_one_device(tmp_path, monkeypatch):
    deck = model.loop_deck(tmp_path, "loop.sp", "* title", ["header.spice"],
                           "ndut in sense out en pd vdd 0 fit")
    text = deck.read_text()
    assert "ndut in sense out en pd vdd 0 fit" in text
    assert "xdut" not in text.replace("xdut.", "")
    assert ".include spice/clutchbuffer.spice" not in text
    assert "cwell_" not in text

    stripped = tmp_path / "stripped.sp"
    stripped.write_text((ROOT / "benches" / "loop.sp").read_text().replace("xdut ", "xother "))
    monkeypatch.setattr(model, "LOOP_DECK", stripped)
    with pytest.raises(model.ModelError):
        model.loop_deck(tmp_path, "loop.sp", "* title", [], "ndut")


# the compiled model

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "clutchbuffer.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "clutchbuffer.va"), "-o", str(target)],
                   check=True, capture_output=True)
    return target


def operating_point(folder, osdi, enable, power_down, level):
    deck = folder / "modes.sp"
    deck.write_text(f"""* model modes
.model fit clutchbuffer supply_active=344e-6 supply_standby=20e-6 supply_off=0.2e-6
ndut in out out en pd vdd 0 fit
vdd vdd 0 3.3
ven en 0 {enable}
vpd pd 0 {power_down}
vin src 0 {level}
rin src in 1k
rload out mid 10k
vmid mid 0 1.65
.control
pre_osdi {osdi}
op
print v(out) i(vdd)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in ("v(out)", "i(vdd)"):
            values[parts[0]] = float(parts[1])
    assert set(values) == {"v(out)", "i(vdd)"}, result.stdout
    return values["v(out)"], -values["i(vdd)"]


@pytest.mark.parametrize("level", [0.3, 2.9])
def test_model_follows_when_active(compiled, tmp_path, level):
    output, current = operating_point(tmp_path, compiled, 3.3, 0, level)
    assert output == pytest.approx(level, abs=1e-3)
    load = (level - 1.65) / 10e3
    assert current == pytest.approx(344e-6 + max(load, 0), rel=1e-3)


@pytest.mark.parametrize("enable, power_down, supply", [(0, 0, 20e-6), (3.3, 3.3, 0.2e-6),
                                                         (0, 3.3, 0.2e-6)])
def test_model_output_is_off_unless_active(compiled, tmp_path, enable, power_down, supply):
    output, current = operating_point(tmp_path, compiled, enable, power_down, 0.3)
    assert output == pytest.approx(1.65, abs=1e-3)
    assert current == pytest.approx(supply, rel=1e-3)


def open_loop_gain(folder, osdi, code, level):
    """|V(OUT)/(V(IN) - V(SENSE))| at 100 kHz, the follower closed at DC through 1 GH."""
    deck = folder / f"trim_{code}.sp"
    deck.write_text(f"""* model trim law
.model fit clutchbuffer trim_code={code}
ndut in sense out en pd vdd 0 fit
vdd vdd 0 3.3
ven en 0 3.3
vpd pd 0 0
vin src 0 {level} ac 1
rin src in 1k
rload out mid 10k
vmid mid 0 1.65
lclose out sense 1g
csense sense 0 1
.control
pre_osdi {osdi}
ac lin 1 100k 100k
let gain = mag(v(out) / (v(in) - v(sense)))
print gain
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.strip().startswith("gain")]
    assert len(values) == 1, result.stdout
    return values[0]


# Four codes up lift the p-pair's gm by 4 x 1.57 %, and the n-pair's not at all.
@pytest.mark.parametrize("level, ratio", [(0.3, 1 + 4 * 0.0157), (2.9, 1.0)])
def test_trim_code_scales_the_p_pair_alone(compiled, tmp_path, level, ratio):
    middle = open_loop_gain(tmp_path, compiled, 8, level)
    trimmed = open_loop_gain(tmp_path, compiled, 12, level)
    assert trimmed / middle == pytest.approx(ratio, rel=1e-3)


def test_trim_code_below_middle_lowers_the_p_pair(compiled, tmp_path):
    middle = open_loop_gain(tmp_path, compiled, 8, 0.3)
    assert open_loop_gain(tmp_path, compiled, 0, 0.3) / middle == pytest.approx(
        1 - 8 * 0.0157, rel=1e-3)


# mode currents

def test_mode_currents_are_read_from_the_modes_log():
    currents = model.mode_currents(CASES / "model_modes.log")
    assert currents == {"standby": pytest.approx(22.1149e-6), "off": pytest.approx(0.684074e-9)}


@pytest.mark.parametrize("case", ["model_modes_missing.log", "model_modes_negative.log",
                                  "model_loop_garbled.log"])
def test_a_missing_or_negative_mode_current_fails(case):
    with pytest.raises(model.ModelError):
        model.mode_currents(CASES / case)


# block runs

def block(loop_gain):
    frequency = np.array([0.1, 1.0])
    ones = np.ones(2, dtype=complex)
    return frequency, {"vdiff": ones * 1e-3, "v(out)": ones * 1e-3 * loop_gain}


@pytest.mark.parametrize("loop_gain, valid", [(1e5, True), (-123.0, True), (0.35e-4, False),
                                              (5.0, False)])
def test_a_block_run_off_the_follower_is_refused(loop_gain, valid):
    assert model.block_valid(block(loop_gain)) is valid


def test_block_netlist_wires_the_top_level(tmp_path):
    spec = importlib.util.spec_from_file_location("gm_tests", ROOT / "tests" / "test_gm.py")
    gm_tests = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gm_tests)
    copy = tmp_path / "blocks.sp"
    copy.write_text(model.BLOCK_NETLIST)
    top = gm_tests.netlist_cards(ROOT / "spice" / "clutchbuffer.spice", inside_subcircuit=True)
    deck = gm_tests.netlist_cards(copy, inside_subcircuit=False)
    instances = {card for card in deck if card[0].startswith("x")}
    wires = {card for card in deck if card[0].startswith("cw_")}
    assert instances | wires == top


def test_block_deck_takes_its_solver(tmp_path):
    points = [(0, 0.1), (3, 1.65)]
    for solver in ("sparse", "klu"):
        deck = model.write_block_deck(tmp_path, "header.spice", "cells.spice", 3.3, points,
                                      name=f"deck_{solver}", sweep=False, solver=solver)
        text = Path(deck).read_text()
        assert f"option numdgt=8 {solver}\n" in text
        assert f"pivrel={'0.1' if solver == 'sparse' else '1e-2'}\n" in text
        assert "alter vin dc = 1.650000" in text and "wrdata block_3.dat" in text
        assert "dc vin" not in text
    with pytest.raises(model.ModelError, match="no solver"):
        model.write_block_deck(tmp_path, "header.spice", "cells.spice", 3.3, points,
                               solver="nosolver")


def test_retries_run_the_same_point_first_then_either_side():
    assert model.RETRIES[0] == (0.0, "klu")
    assert sorted(nudge for nudge, _ in model.RETRIES[1:]) == [-0.005, 0.005]
