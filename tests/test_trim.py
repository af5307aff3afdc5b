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
    currents, runs, chosen = trim.read_log(CASES / "trim_even.log")
    assert currents[0] == pytest.approx(8e-6)
    assert currents[8] == pytest.approx(10e-6)
    assert currents[15] == pytest.approx(11.75e-6)
    assert runs == [("first", 8, 337215.0, 374096.0), ("confirm", 11, 360000.0, 374500.0)]
    assert chosen == 11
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
    ("trim_no_confirm.log", "procedure's runs"),
    ("trim_bad_bandwidth.log", "bad bandwidth"),
    ("trim_out_of_range.log", "out of range"),
])
def test_bad_logs_fail(case, reason):
    with pytest.raises(trim.TrimError, match=reason):
        trim.read_log(CASES / case)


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


STEP = 1 + trim.GAIN_PER_CODE


@pytest.mark.parametrize("steps_weak, code", [
    (0, 8), (3, 11), (-2.4, 6), (2.6, 11), (30, 15), (-30, 0),
])
def test_first_code(tmp_path, steps_weak, code):
    ratio = trim.TARGET_RATIO / STEP ** steps_weak
    assert run_choice(tmp_path, [f"let trim_ratio = {ratio:.9f}",
                                 *trim.first_code("trim_ratio")]) == code


@pytest.mark.parametrize("start, steps_strong, code", [
    (10, 0.7, 9), (10, -0.7, 11), (10, 0.3, 10), (10, -0.3, 10), (15, -0.8, 15), (0, 0.8, 0),
])
def test_confirmed_code(tmp_path, start, steps_strong, code):
    ratio = trim.TARGET_RATIO * STEP ** steps_strong
    assert run_choice(tmp_path, [f"let trim_code = {start}", f"let trim_ratio = {ratio:.9f}",
                                 *trim.confirmed_code("trim_ratio")]) == code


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
                       "dac_step_min_pct": 2.3251, "dac_step_max_pct": 2.6118}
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
    assert rows["tt"]["trimmed_pct"][0] == pytest.approx(6.4083)


def test_report_lists_a_failed_seed(tmp_path):
    samples = trim.collect(run_folder(tmp_path, [("tt", 1, "good"), ("tt", 2, "failed")]))
    text = trim.report(samples, "signoff sim ...", "extracted core")
    assert "| tt | 2 | 102 | 7.96 | 7.96 | 0 | 6.41 | 6.41 | 0 | 2.325 | 2.612 |" in text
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
