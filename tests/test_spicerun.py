"""ngspice runs, trouble lines and wrdata tables of benches/spicerun.py."""
import shutil
from pathlib import Path

import numpy as np
import pytest

import spicerun

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# the divider of spicerun_divider.sp: 10 kohm over 20 kohm, 1 nF at the output
RATIO = 2 / 3
SOURCE_RESISTANCE = 10e3 * 20e3 / 30e3
CAPACITANCE = 1e-9


class BenchError(Exception):
    pass


@pytest.fixture
def folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to test the runs")
    for deck in CASES.glob("spicerun_*.sp"):
        shutil.copy(deck, tmp_path)
    return tmp_path


def response(frequency):
    return RATIO / (1 + 2j * np.pi * frequency * SOURCE_RESISTANCE * CAPACITANCE)


# runs through ngspice

def test_divider_sweep_reads_back(folder):
    log = spicerun.run(folder, folder / "spicerun_divider.sp")
    assert log == folder / "spicerun_divider.log"
    assert (folder / "spicerun_divider.err").exists()

    sweep, columns = spicerun.read_table(folder / "sweep.dat", ["v(out)", "i(vin)"])
    assert sweep == pytest.approx([0.5 * step for step in range(7)], abs=1e-12)
    assert columns["v(out)"] == pytest.approx(RATIO * sweep, rel=1e-9, abs=1e-15)
    # the source's current flows out of its positive node
    assert columns["i(vin)"] == pytest.approx(-sweep / 30e3, rel=1e-9, abs=1e-15)


def test_divider_response_reads_back_as_complex(folder):
    spicerun.run(folder, folder / "spicerun_divider.sp")
    frequency, columns = spicerun.read_table(folder / "response.dat", ["v(out)"], True)
    assert frequency == pytest.approx([1e3, 2e3, 3e3])
    assert columns["v(out)"] == pytest.approx(response(frequency), rel=1e-9)
    assert np.all(columns["v(out)"].imag < 0)


def test_a_scale_set_in_the_deck_is_a_header(folder):
    spicerun.run(folder, folder / "spicerun_divider.sp")
    step, columns = spicerun.read_table(folder / "scaled.dat", ["v(out)"], True)
    assert step == pytest.approx([1.0, 2.0, 3.0])
    assert columns["v(out)"] == pytest.approx(response(step * 1e3), rel=1e-9)
    with pytest.raises(spicerun.SpiceError, match="no wrdata header"):
        spicerun.read_table(folder / "scaled.dat", ["v(out)"], True, scales=("frequency",))


def test_a_trouble_line_stops_the_run(folder):
    with pytest.raises(BenchError) as raised:
        spicerun.run(folder, folder / "spicerun_trouble.sp", BenchError)
    assert str(raised.value) == ("ngspice reported in spicerun_trouble.err: "
                                 "Error: no such vector nowhere")


def test_a_tolerated_trouble_line_is_returned(folder):
    log, found = spicerun.run(folder, folder / "spicerun_trouble.sp", tolerate=True)
    assert log == folder / "spicerun_trouble.log"
    assert found == ["spicerun_trouble.err: Error: no such vector nowhere"]
    # the run went on, and its one operating point is too short for a table
    with pytest.raises(spicerun.SpiceError, match="holds 1 points"):
        spicerun.read_table(folder / "point.dat", ["v(out)"])


def test_a_clean_run_tolerated_has_no_trouble(folder):
    log, found = spicerun.run(folder, folder / "spicerun_divider.sp", tolerate=True)
    assert log.exists() and found == []


def test_a_failed_run_names_its_exit_log_and_errors(folder):
    with pytest.raises(BenchError) as raised:
        spicerun.run(folder, folder / "spicerun_no_include.sp", BenchError, tolerate=True)
    assert str(raised.value) == (f"ngspice exited with 1, see "
                                 f"{folder / 'spicerun_no_include.log'} and "
                                 f"{folder / 'spicerun_no_include.err'}")


def test_stderr_can_join_the_log(folder):
    log = folder / "joined.log"
    spicerun.ngspice(folder, "spicerun_trouble.sp", log)
    assert spicerun.trouble_lines(log) == ["Error: no such vector nowhere"]


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "spicerun_divider.sp", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spicerun.SpiceError, match="cannot run ngspice"):
        spicerun.run(tmp_path, tmp_path / "spicerun_divider.sp")


# trouble lines

def test_trouble_lines_of_each_file_in_order():
    log, errors = CASES / "spicerun_trouble.log", CASES / "spicerun_trouble.err"
    step = ("spicerun_trouble.log: doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, "
            "timestep = 1.25e-21: trouble with node \"out\"")
    vector = "spicerun_trouble.err: Error: no such vector nowhere"
    assert spicerun.trouble([log, errors]) == [step, vector]
    assert spicerun.trouble([errors, log]) == [vector, step]


def test_warnings_and_notes_are_no_trouble():
    for line in ["Warning: singular matrix:  check node xdut.xinput_core.rep_b",
                 "Note: Starting dynamic gmin stepping",
                 "Note: Simulation executed from .control section"]:
        assert not spicerun.TROUBLE.search(line)
    for line in ["ERROR: fatal error in ngspice, exit(1)",
                 "Transient op failed: no convergence",
                 "frobnicate: no such command available in ngspice",
                 "Error: too few parameters for subcircuit type \"summing\""]:
        assert spicerun.TROUBLE.search(line)


def test_trouble_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        spicerun.trouble([tmp_path / "none.log"])


# tables

def test_a_table_reads_its_columns():
    sweep, columns = spicerun.read_table(CASES / "spicerun_sweep.dat", ["v(out)", "i(vin)"])
    assert list(sweep) == [0.0, 0.5, 1.0]
    assert list(columns["v(out)"]) == [0.0, 0.3333333333333, 0.6666666666667]
    assert list(columns["i(vin)"]) == [0.0, -1.666666666667e-05, -3.333333333333e-05]


@pytest.mark.parametrize("case, complex_values, message", [
    ("spicerun_missing.dat", False, "cannot read"),
    ("spicerun_empty.dat", False, "no wrdata header"),
    ("spicerun_headless.dat", False, "no wrdata header"),
    ("spicerun_stamped.dat", False, "line 2: not a number"),
    ("spicerun_wide_row.dat", False, "line 3: 4 fields, expected 3"),
    ("spicerun_garbled.dat", False, "line 4: not a number"),
    ("spicerun_nan.dat", False, "line 3: not finite"),
    ("spicerun_one_row.dat", False, "holds 1 points"),
    ("spicerun_sweep.dat", True, "line 2: 3 fields, expected 5"),
])
def test_a_bad_table_fails(case, complex_values, message):
    with pytest.raises(BenchError, match=message):
        spicerun.read_table(CASES / case, ["v(out)", "i(vin)"], complex_values, BenchError)


def test_rows_under_a_comment_keep_their_line_numbers(tmp_path):
    rows = spicerun.read_rows(CASES / "spicerun_stamped.dat", 3, comments=True,
                              scales=("frequency",))
    assert rows == [[1e3, 0.6654989845854, -0.02787635627927],
                    [2e3, 0.6620203527205, -0.05546128737690]]
    broken = tmp_path / "broken.dat"
    lines = (CASES / "spicerun_stamped.dat").read_text().splitlines()
    broken.write_text("\n".join(lines[:3] + [lines[3].replace("e+03", "e+0x")]) + "\n")
    with pytest.raises(spicerun.SpiceError, match="line 4: not a number"):
        spicerun.read_rows(broken, 3, comments=True)


def test_a_scale_outside_the_named_ones_fails():
    with pytest.raises(spicerun.SpiceError, match="no wrdata header"):
        spicerun.read_table(CASES / "spicerun_sweep.dat", ["v(out)", "i(vin)"],
                            scales=("frequency", "time"))


def test_a_headerless_row_is_parsed_or_refused():
    assert spicerun.parse_row("file", 7, ["1.5", "-2e-3"]) == [1.5, -2e-3]
    with pytest.raises(BenchError, match="file line 7: not a number"):
        spicerun.parse_row("file", 7, ["1.5", "x"], BenchError)
    with pytest.raises(BenchError, match="file line 7: not finite"):
        spicerun.parse_row("file", 7, ["inf", "1"], BenchError)


# the command bench's environment

def signoff_variables(tmp_path, supply="3.3"):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
            "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": supply}


def test_environment_is_read(tmp_path, monkeypatch):
    for name, value in signoff_variables(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    folder, header, cells, supply = spicerun.signoff_environment()
    assert folder == tmp_path
    assert header == tmp_path.resolve() / "header.spice"
    assert cells == tmp_path.resolve() / "cells.spice"
    assert supply == 3.3


@pytest.mark.parametrize("missing, supply, reason", [
    ("SIGNOFF_HEADER", "3.3", "SIGNOFF_HEADER is not set"),
    (None, "three", "not a number"),
    (None, "33", "SIGNOFF_VDD is 33 V"),
])
def test_a_bad_environment_fails(tmp_path, monkeypatch, missing, supply, reason):
    for name, value in signoff_variables(tmp_path, supply).items():
        monkeypatch.setenv(name, value)
    if missing:
        monkeypatch.delenv(missing)
    with pytest.raises(spicerun.SpiceError, match=reason):
        spicerun.signoff_environment()
