"""Measurement code of the replica loop bench."""
import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "replica.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("replica", SCRIPT)
replica = importlib.util.module_from_spec(spec)
spec.loader.exec_module(replica)

# the synthetic loop of tests/cases/make_replica_cases.py
LOOP_GAIN = 1000.0
POLE_1 = 1e4


def two_pole_margin(gain, pole_1, pole_2):
    """Closed form: |T| = 1 at x^2 = f^2 solving (1 + x^2/p1^2)(1 + x^2/p2^2) = K^2."""
    a, b = 1 / pole_1 ** 2, 1 / pole_2 ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    crossing = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossing / pole_1) + math.atan(crossing / pole_2))
    return margin, crossing


def place(folder, index, case, current_case=None):
    shutil.copy(CASES / f"replica_{case}_voltage.dat", folder / f"voltage_{index}.dat")
    shutil.copy(CASES / f"replica_{current_case or case}_current.dat",
                folder / f"current_{index}.dat")


def test_cases_match_their_generator(tmp_path):
    generator = tmp_path / "make_replica_cases.py"
    shutil.copy(CASES / "make_replica_cases.py", generator)
    subprocess.run([sys.executable, str(generator)], check=True)
    for made in tmp_path.glob("replica_*.dat"):
        assert made.read_text() == (CASES / made.name).read_text(), made.name


@pytest.mark.parametrize("case, pole_2", [("low", 8e6), ("high", 25e6)])
def test_known_two_pole_margin(tmp_path, case, pole_2):
    place(tmp_path, 0, case)
    frequency, drive, load, branch = replica.read_point(tmp_path, 0)
    gain = replica.loop_gain(drive, load, branch)
    margin, crossing, dc_gain = replica.phase_margin(frequency, gain)
    expected, expected_crossing = two_pole_margin(LOOP_GAIN, POLE_1, pole_2)
    assert margin == pytest.approx(expected, abs=0.1)
    assert crossing == pytest.approx(expected_crossing, rel=0.005)
    assert dc_gain == pytest.approx(60.0, abs=0.01)
    # a loop gain off by 2, or the voltage run read alone, would miss by degrees
    assert abs(two_pole_margin(2 * LOOP_GAIN, POLE_1, pole_2)[0] - expected) > 2
    assert abs(two_pole_margin(LOOP_GAIN / 2, POLE_1, pole_2)[0] - expected) > 2
    tv_only = [-d / l for d, l in zip(drive, load)]
    assert abs(replica.phase_margin(frequency, tv_only)[0] - expected) > 2


def test_margins_of_the_two_cases():
    # the two known answers, so that the cases stay apart from each other
    assert two_pole_margin(LOOP_GAIN, POLE_1, 8e6)[0] == pytest.approx(47.47, abs=0.01)
    assert two_pole_margin(LOOP_GAIN, POLE_1, 25e6)[0] == pytest.approx(69.53, abs=0.01)


@pytest.mark.parametrize("order", [["low", "high"], ["high", "low"], ["high", "low", "high"]])
def test_worst_point_in_any_order(tmp_path, order):
    points = [0.1 + 0.5 * index for index in range(len(order))]
    for index, case in enumerate(order):
        place(tmp_path, index, case)
    results, worst = replica.worst_point(tmp_path, points)
    low = two_pole_margin(LOOP_GAIN, POLE_1, 8e6)[0]
    high = two_pole_margin(LOOP_GAIN, POLE_1, 25e6)[0]
    assert [result[0] for result in results] == pytest.approx(
        [low if case == "low" else high for case in order], abs=0.1)
    assert worst[0] == pytest.approx(low, abs=0.1)
    assert worst[3] == points[order.index("low")]


def test_swapped_sides_fail(tmp_path):
    # drive and load columns exchanged: the loop gain no longer reaches 0 dB
    place(tmp_path, 0, "low")
    frequency, drive, load, branch = replica.read_point(tmp_path, 0)
    with pytest.raises(replica.ReplicaError):
        replica.phase_margin(frequency, replica.loop_gain(load, drive, branch))


@pytest.mark.parametrize("voltage, current", [
    ("positive", "positive"),   # positive feedback
    ("weak", "weak"),           # never above 0 dB
    ("low", "nan"),
    ("low", "short"),
    ("low", "garbled"),
    ("low", "headless"),
    ("low", "shifted"),         # the two runs on different sweeps
    ("low", None),              # current run missing
])
def test_bad_point_fails(tmp_path, voltage, current):
    shutil.copy(CASES / f"replica_{voltage}_voltage.dat", tmp_path / "voltage_0.dat")
    if current:
        shutil.copy(CASES / f"replica_{current}_current.dat", tmp_path / "current_0.dat")
    with pytest.raises(replica.ReplicaError):
        replica.worst_point(tmp_path, [0.1])


def test_one_bad_point_of_several_fails(tmp_path):
    place(tmp_path, 0, "high")
    place(tmp_path, 1, "low", "nan")
    with pytest.raises(replica.ReplicaError):
        replica.worst_point(tmp_path, [0.1, 1.65])


# the split

def cell_lines(text, cell="input_core"):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell}"))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:end + 1]


def devices(text, cell="input_core"):
    return {found[0]: found[1] for found in map(replica.parse_mos, cell_lines(text, cell)) if found}


def check_split(text, split, moved):
    before, after = devices(text), devices(split["netlist"])
    assert sorted(split["moved"]) == sorted(moved)
    assert before.keys() == after.keys()
    for name in before:
        if name in moved:
            drain, gate, source, bulk = before[name]
            assert gate == "VSHIFT"
            assert after[name] == [drain, "VSHIFT_LOOP", source, bulk]
        else:
            assert after[name] == before[name]
    body = cell_lines(split["netlist"])
    assert "vreplica_probe VSHIFT_LOOP VSHIFT dc 0 ac 0" in body
    assert "ireplica_probe 0 VSHIFT_LOOP dc 0 ac 0" in body
    assert split["netlist"].count("VSHIFT_LOOP") == len(moved) + 2


def test_split_schematic():
    text = (CASES / "replica_schematic.spice").read_text()
    split = replica.split_loop(text, replica.BREAKS["vshift"])
    check_split(text, split, ["XMPASS"])
    # the shifter sources keep their gates on the driven side
    assert sorted(split["kept"]) == ["XMSM", "XMSP"]
    assert sorted(split["drivers"]) == ["XMA2", "XMA4", "XMCS"]


def test_split_extracted():
    text = (CASES / "replica_extracted.spice").read_text()
    split = replica.split_loop(text, replica.BREAKS["vshift"])
    # both fingers of the pass device, one with drain and source swapped
    check_split(text, split, ["X0", "X1"])
    assert sorted(split["kept"]) == ["M2", "X3", "X4"]
    assert sorted(split["drivers"]) == ["X11", "X5", "X6"]
    # the other cell and the wire capacitance are untouched
    assert cell_lines(split["netlist"], "summing") == cell_lines(text, "summing")
    assert "C1 REP_B VSHIFT 0.34f" in split["netlist"]


def test_split_extracted_at_the_amplifier():
    text = (CASES / "replica_extracted.spice").read_text()
    split = replica.split_loop(text, replica.BREAKS["rep_b"])
    assert sorted(split["moved"]) == ["X8", "X9"]
    after = devices(split["netlist"])
    assert after["X8"] == ["OTA_D", "REP_B_LOOP", "OTA_T", "VSS"]
    assert after["X9"] == ["OTA_T", "REP_B_LOOP", "OTA_D", "VSS"]
    assert devices(split["netlist"], "summing")["X0"][1] == "REP_B"


@pytest.mark.parametrize("case", [
    "replica_garbled.spice", "replica_no_cell.spice", "replica_no_pass.spice",
    "replica_no_driver.spice", "replica_taken.spice", "replica_two_cores.spice",
])
def test_bad_netlist_fails(case):
    with pytest.raises(replica.ReplicaError):
        replica.split_loop((CASES / case).read_text(), replica.BREAKS["vshift"])


# the whole script

def run_script(tmp_path, netlist=None, header=None, supply="3.3"):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    if header:
        environment["SIGNOFF_HEADER"] = str(header)
    if supply:
        environment["SIGNOFF_VDD"] = supply
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("netlist, supply", [
    (None, "3.3"),
    ("replica_schematic.spice", None),
    ("replica_schematic.spice", "three"),
    ("replica_garbled.spice", "3.3"),
    ("missing.spice", "3.3"),
])
def test_script_fails_before_simulating(tmp_path, netlist, supply):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    result = run_script(tmp_path, netlist and CASES / netlist, header, supply)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout
    assert not (tmp_path / "replica.sp").exists()


def test_script_fails_when_ngspice_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    # the core alone: the top level's other cells are missing, so ngspice cannot run
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    result = run_script(tmp_path, CASES / "replica_schematic.spice", header)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout
    assert (tmp_path / "replica.sp").exists()
