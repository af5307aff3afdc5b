import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_cases_match_their_generator(tmp_path):
    generator = tmp_path / "make_trim_cases.py"
    shutil.copy(CASES / "make_trim_cases.py", generator)
    subprocess.run([sys.executable, str(generator)], check=True)
    made = sorted(path.name for path in tmp_path.glob("trim_*.log"))
    assert made == sorted(path.name for path in CASES.glob("trim_*.log"))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# log reading

def test_known_log():
    currents, profiles, chosen = trim.read_log(CASES / "trim_even.log")
    assert currents[0] == pytest.approx(8e-6)
    assert currents[8] == pytest.approx(10e-6)
    assert currents[15] == pytest.approx(11.75e-6)
    assert profiles == [(8, [0.3, 0.4, 0.5], [337215.0, 380000.0, 374096.0]),
                        (4, [0.3, 0.4, 0.5], [331000.0, 350000.0, 373000.0]),
                        (6, [0.3, 0.4, 0.5], [334100.0, 365000.0, 373500.0])]
    assert chosen == 6
    steps = trim.dac_steps(currents)
    assert len(steps) == 15
    assert steps == pytest.approx([2.5] * 15)


# the smallest and largest step at either end of the code range
@pytest.mark.parametrize("case, smallest, largest", [
    ("trim_low_first.log", 0.5, 4.5),
    ("trim_low_last.log", 0.5, 4.5),
])
def test_worst_steps_in_both_orders(case, smallest, largest):
    steps = trim.dac_steps(trim.read_log(CASES / case)[0])
    assert min(steps) == pytest.approx(smallest)
    assert max(steps) == pytest.approx(largest)


# legs of 2 and 4 units swapped: code 3 to 4 falls by 3 units, 7.5 % of 10 uA
def test_swapped_legs_step_down():
    steps = trim.dac_steps(trim.read_log(CASES / "trim_swapped.log")[0])
    assert min(steps) == pytest.approx(-7.5)
    assert steps[3] == pytest.approx(-7.5)
    assert steps[11] == pytest.approx(-7.5)


@pytest.mark.parametrize("case, reason", [
    ("trim_missing_code.log", "15 of 16 codes"),
    ("trim_repeated_code.log", "again"),
    ("trim_zero_current.log", "not positive"),
    ("trim_garbled.log", "unparsed line"),
    ("trim_no_chosen.log", "chosen code"),
    ("trim_two_chosen.log", "second chosen code"),
    ("trim_no_confirm.log", "three profiles"),
    ("trim_bad_bandwidth.log", "bad bandwidth"),
    ("trim_out_of_range.log", "neither"),
    ("trim_not_confirmed.log", "neither"),
    ("trim_code_inside.log", "code changes inside"),
    ("trim_levels_differ.log", "share their levels"),
    ("trim_wrong_order.log", "first two profiles"),
])
def test_bad_logs_fail(case, reason):
    with pytest.raises(trim.TrimError, match=reason):
        trim.read_log(CASES / case)


def test_dac_log():
    currents, profiles, chosen = trim.read_log(CASES / "trim_dac.log", procedure=False)
    assert currents[8] == pytest.approx(10e-6)
    assert profiles == [] and chosen is None
    with pytest.raises(trim.TrimError, match="three profiles"):
        trim.read_log(CASES / "trim_dac.log")
    with pytest.raises(trim.TrimError, match="procedure lines"):
        trim.read_log(CASES / "trim_even.log", procedure=False)


FAILED_TRY = ["trim.err: Error: The operating point could not be simulated successfully.",
              "trim.err: ac simulation(s) aborted"]


def test_retried_points():
    assert trim.read_log(CASES / "trim_retry_once.log")[2] == 6
    assert trim.retried_points(CASES / "trim_even.log", []) == []
    assert trim.retried_points(CASES / "trim_retry_once.log", FAILED_TRY) == [1.25]
    assert trim.retried_points(CASES / "trim_retry_twice.log", FAILED_TRY * 2) == [1.25, 2.95]
    # a gm sweep whose first point was retried
    sweep = [FAILED_TRY[0], "trim.err: dc simulation(s) aborted"]
    assert trim.retried_points(CASES / "trim_retry_once.log", sweep) == [1.25]


@pytest.mark.parametrize("case, found, reason", [
    ("trim_even.log", FAILED_TRY, "for 0 retried"),
    ("trim_retry_once.log", [], "0 failed operating points"),
    ("trim_retry_once.log", FAILED_TRY * 2, "2 failed operating points"),
    ("trim_retry_once.log", FAILED_TRY[:1], "0 aborted"),
    ("trim_retry_twice.log", FAILED_TRY, "for 2 retried"),
    ("trim_retry_once.log", FAILED_TRY + ["trim.err: Error: no such vector x"], "no such"),
    ("trim_retry_garbled.log", [], "unparsed"),
])
def test_retries_that_do_not_add_up_fail(case, found, reason):
    with pytest.raises(trim.TrimError, match=reason):
        trim.retried_points(CASES / case, found)


def test_fallback_to_the_middle_code_is_read():
    assert trim.read_log(CASES / "trim_fallback.log")[2] == 8


# the spread of a profile, with its worst point low or high and first or last
@pytest.mark.parametrize("bandwidths, spread", [
    ([90.0, 100.0, 110.0], 10.0),
    ([80.0, 100.0, 105.0], 15 / 95 * 100),
    ([105.0, 100.0, 80.0], 15 / 95 * 100),
    ([95.0, 100.0, 120.0], 15 / 105 * 100),
    ([120.0, 100.0, 95.0], 15 / 105 * 100),
])
def test_profile_spread(bandwidths, spread):
    assert trim.profile_spread(bandwidths) == pytest.approx(spread)


# 4 % more bandwidth at the lowest level over four codes: 0.985 % a code
def test_gain_step():
    profiles = [(8, [0.3, 0.4], [104.0, 50.0]), (4, [0.3, 0.4], [100.0, 60.0])]
    assert trim.gain_step(profiles) == pytest.approx((1.04 ** 0.25 - 1) * 100)
    profiles = [(8, [0.3, 0.4], [100.0, 50.0]), (4, [0.3, 0.4], [104.0, 60.0])]
    assert trim.gain_step(profiles) == pytest.approx(((1 / 1.04) ** 0.25 - 1) * 100)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        trim.read_log(tmp_path / "trim.log")


# the code on the pins

def evaluate(lines, variable, code):
    """Runs the control lines that set_code writes, in Python, and returns the level that
    each vtrim source is altered to, as a fraction of the supply."""
    values = {variable: code, "supply": 1.0, "floor": math.floor}
    levels = {}
    for line in lines:
        words = line.split()
        if words[0] == "let":
            values[words[1]] = eval(line.split("=", 1)[1], {}, values)
        elif words[0] == "alter":
            levels[words[1]] = values["trim_level"]
    return levels


@pytest.mark.parametrize("code", range(16))
def test_code_drives_its_pins(code):
    levels = evaluate(trim.set_code("trim_index"), "trim_index", code)
    assert levels == {f"vtrim{bit}": float((code >> bit) & 1) for bit in range(4)}


# the code choice as ngspice computes it

def run_choice(tmp_path, lines):
    deck = tmp_path / "choice.sp"
    deck.write_text("\n".join(["* code choice", "r1 a 0 1k", "v1 a 0 1", ".control",
                               "op", *lines, "echo \"trim: code $&trim_code\"", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    codes = [line.split()[-1] for line in result.stdout.splitlines()
             if line.startswith("trim: code")]
    assert len(codes) == 1, result.stdout
    return int(codes[0])


def vectors(base, probe):
    return [f"let trim_base = vector({len(base)}) * 0", f"let trim_probe = vector({len(base)}) * 0",
            *(f"let trim_base[{index}] = {value}" for index, value in enumerate(base)),
            *(f"let trim_probe[{index}] = {value}" for index, value in enumerate(probe))]


# A bump or a dip at the middle level that the probe code moves by 2 a code (1 a code in the
# clipped cases). The profile is flat at 3 and at 11, and would be at -22 and at 38.
@pytest.mark.parametrize("base, probe, code", [
    ([100, 110, 100], [100, 102, 100], 3),
    ([100, 94, 100], [100, 86, 100], 11),
    ([100, 130, 100], [100, 126, 100], 0),
    ([100, 70, 100], [100, 66, 100], 15),
    ([100, 100, 100], [96, 96, 96], 8),
])
def test_choice(tmp_path, base, probe, code):
    assert run_choice(tmp_path, [*vectors(base, probe), *trim.choice("base", "probe")]) == code


# the confirming profile against the untrimmed one's 6.45 % spread
@pytest.mark.parametrize("chosen, code", [
    ([100, 103, 100], 3), ([100, 112, 100], 8), ([100, 90, 100], 8), ([100, 97, 100], 3),
])
def test_confirmed(tmp_path, chosen, code):
    lines = [*vectors([100, 110, 100], [100, 102, 100]), "let trim_chosen = vector(3) * 0",
             *(f"let trim_chosen[{index}] = {value}" for index, value in enumerate(chosen)),
             "let trim_code = 3", *trim.confirmed("base", "chosen")]
    assert run_choice(tmp_path, lines) == code


# the deck

def test_gm_deck_is_taken_apart():
    netlist, body = trim.split_gm_deck(trim.GM_DECK.read_text())
    text = "\n".join(netlist)
    for bit in range(4):
        assert f"vtrim{bit} trim{bit}_src 0 0" in text
        assert f"rtrim{bit} trim{bit}_src trim{bit} 1k" in text
    assert "vam_dac ibp_core ibp_dac 0" in text
    assert f".param gm_step = {trim.GM_STEP}" in text
    assert ".param gm_step = 0.025" not in text
    reference = [line for line in netlist if line.startswith("xreference")]
    assert len(reference) == 1 and " ibp_dac " in reference[0] and " ibp_core " not in reference[0]
    assert sum("{curve}" in line for line in body) == 1
    assert sum(line.strip() == 'echo "trim: retry at Vin = $&vcm V"' for line in body) == 1


def test_dac_deck_runs_no_procedure(tmp_path):
    deck = trim.write_deck(tmp_path, "header.spice", "cells.spice", 3.3, procedure=False)
    assert deck.name == "trim_dac.sp"
    lines = deck.read_text().splitlines()
    assert not [line for line in lines if line.split()[:1] in (["ac"], ["dc"], ["wrdata"])]
    assert sum(line.strip() == "op" for line in lines) == 1
    full = trim.write_deck(tmp_path, "header.spice", "cells.spice", 3.3).read_text()
    # each profile's AC run and its retry, and a retry for each gm sweep and its AC runs
    assert full.count("ac dec 50 10k 3meg") == 6
    assert full.count("option pivrel=0.1") == 7
    assert full.count("if length(v(in)) < total") == 2
    assert "while trim_index < 28" in full


def test_gm_deck_without_its_sense_resistor_fails():
    text = "\n".join(line for line in trim.GM_DECK.read_text().splitlines()
                     if not line.startswith("rsense"))
    with pytest.raises(trim.TrimError, match="no longer has"):
        trim.split_gm_deck(text)


def test_script_needs_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not set" in result.stderr


# records of many seeds

def run_folder(tmp_path, samples):
    """A signoff sim folder with one sample folder per (corner, seed, case)."""
    for corner, seed, case in samples:
        folder = tmp_path / "spec" / "trim" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"trim_sample_{case}.log", folder / "command.log")
        (folder / "header.spice").write_text(f"* {corner} sample {seed}\n"
                                             f".option seed={seed + 100} klu\n")
    return tmp_path


def test_seeds_are_collected_with_their_failures(tmp_path):
    samples = trim.collect(run_folder(tmp_path, [("tt", 1, "good"), ("tt", 2, "failed")]))
    assert [(corner, seed) for corner, seed, _, _ in samples] == [("tt", 101), ("tt", 102)]
    figures = samples[0][2]
    assert figures.pop("currents") == pytest.approx([8 + 0.25 * code for code in range(16)])
    assert figures == {"code": 10, "untrimmed_pct": 7.9599, "trimmed_pct": 6.4083,
                       "dac_step_min_pct": 2.3251, "dac_step_max_pct": 2.6118,
                       "gain_step_pct": 1.7}
    assert samples[1][2] is None
    assert "no convergence" in samples[1][3]


# the worse seed first and last, at each of two corners
@pytest.mark.parametrize("order", [("good", "worse"), ("worse", "good")])
def test_summary_takes_the_worst_seed_either_way(tmp_path, order):
    samples = trim.collect(run_folder(tmp_path, [("ss_cold", 1, order[0]),
                                                 ("ss_cold", 2, order[1]), ("tt", 1, "good")]))
    rows = trim.summary(samples)
    cold = rows["ss_cold"]
    assert cold["untrimmed_pct"] == (pytest.approx(12.5), pytest.approx((12.5 + 7.9599) / 2), 1)
    assert cold["trimmed_pct"] == (pytest.approx(9.5), pytest.approx((9.5 + 6.4083) / 2), 0)
    assert cold["dac_step_min_pct"] == pytest.approx(2.1)
    assert cold["dac_step_max_pct"] == pytest.approx(2.9)
    assert cold["codes"] == [6, 10]
    assert cold["currents"][8] == pytest.approx(8 + 8 * 0.3)
    assert cold["currents"][15] == pytest.approx(8 + 15 * 0.3)
    assert cold["gain_step_pct"] == pytest.approx(1.5)
    assert rows["tt"]["trimmed_pct"][0] == pytest.approx(6.4083)


def test_report_lists_a_failed_seed(tmp_path):
    samples = trim.collect(run_folder(tmp_path, [("tt", 1, "good"), ("tt", 2, "failed")]))
    text = trim.report(samples, "signoff sim ...", "extracted core")
    assert "| tt | 2 | 102 | 7.96 | 7.96 | 0 | 6.41 | 6.41 | 0 | 2.325 | 2.612 | 1.700 |" in text
    assert "| tt | 102 | failed: trim.py: ngspice reported" in text
    assert "| 8 | 10.000 | 2.50 |" in text
    assert "| 15 | 11.750 |  |" in text


@pytest.mark.parametrize("case", ["partial", "garbled", "no_currents"])
def test_incomplete_figures_fail(tmp_path, case):
    with pytest.raises(trim.TrimError):
        trim.collect(run_folder(tmp_path, [("tt", 1, case)]))


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="does not exist"):
        trim.collect(tmp_path)
    (tmp_path / "spec" / "trim").mkdir(parents=True)
    with pytest.raises(trim.TrimError, match="no samples"):
        trim.collect(tmp_path)
