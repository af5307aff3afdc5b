"""Measurement code of the shift-tracking bench."""
import importlib.util
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "tracking.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("tracking", SCRIPT)
tracking = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tracking)

spec = importlib.util.spec_from_file_location("cases", CASES / "make_tracking_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def run_post(tmp_path, case=None, supply=cases.SUPPLY):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "tracking.dat")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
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
    generator = tmp_path / "make_tracking_cases.py"
    shutil.copy(CASES / "make_tracking_cases.py", generator)
    subprocess.run([sys.executable, str(generator)], check=True)
    made = sorted(path.name for path in tmp_path.glob("tracking_*.dat"))
    assert made == sorted(path.name for path in CASES.glob("tracking_*.dat"))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# edges at 0.575 V (n) and 0.3875 V (p, gate 0.8875 V), midpoints at 0.6 V and 0.35 V
def test_known_ramps(tmp_path):
    code, figures, error = run_post(tmp_path, "tracking_ramps.dat")
    assert code == 0, error
    expected = {
        "n_edge_v": 0.575, "p_edge_v": 0.3875, "p_edge_gate_v": 0.8875, "x_v": 0.3125,
        "shift_v": 0.5, "x_replica_v": 0.35, "error_mv": 187.5, "replica_error_mv": 37.5,
        "shifter_error_mv": 150.0, "error_mid_mv": 250.0, "ratio_effective": 0.8,
        "r_r_v": 0.25, "follower_mismatch_mv": 300.0, "buffer_offset_mv": -100.0,
        "width_n_mv": 160.0, "width_p_mv": 240.0, "tail_n_vds_mv": 57.5,
        "tail_p_vsd_mv": 50.0, "gmid_n_plateau": 10.0, "gmid_p_plateau": 12.0,
        "gmid_n_edge": 10.0, "gmid_p_edge": 12.0, "gmid_n_low": 10.0, "gmid_p_low": 12.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name
    record = json.loads((tmp_path / "tracking.json").read_text())
    assert record["where"]["corner"] == "tt"
    assert record["figures"]["error_mv"] == pytest.approx(187.5, abs=1e-6)


def test_known_flatness(tmp_path):
    settings = cases.settings()
    tail_n = [cases.ramp(value, 0.5, 0.7) for value in settings]
    tail_p = [cases.PLATEAU - cases.ramp(value, 0.2, 0.5) for value in settings]
    total = [5 * current_n + 6 * current_p for current_n, current_p in zip(tail_n, tail_p)]
    mean = sum(total) / len(total)
    deviation = max(abs(value - mean) for value in total) / mean * 100
    estimate = [100e-6 * math.sqrt(current_n / cases.PLATEAU)
                + 120e-6 * math.sqrt(current_p / cases.PLATEAU)
                for current_n, current_p in zip(tail_n, tail_p)]
    mean_estimate = sum(estimate) / len(estimate)
    deviation_estimate = max(abs(value - mean_estimate)
                             for value in estimate) / mean_estimate * 100
    code, figures, _ = run_post(tmp_path, "tracking_ramps.dat")
    assert code == 0
    assert figures["gm_mean_us"] == pytest.approx(mean * 1e6, abs=1e-3)
    assert figures["deviation_pct"] == pytest.approx(deviation, abs=1e-3)
    assert figures["squarelaw_deviation_pct"] == pytest.approx(deviation_estimate, abs=1e-3)
    # 120 uS below 0.2 V, nothing at 0.5 V where both tails are off
    assert figures["bump_pct"] == pytest.approx((120e-6 - mean) / mean * 100, abs=1e-3)
    assert figures["bump_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dip_pct"] == pytest.approx(-100.0, abs=1e-3)
    assert figures["dip_v"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("case, supply", [
    ("tracking_n_outside.dat", cases.SUPPLY),
    ("tracking_short_row.dat", cases.SUPPLY),
    ("tracking_nan.dat", cases.SUPPLY),
    ("tracking_negative.dat", cases.SUPPLY),
    ("tracking_unmoved.dat", cases.SUPPLY),
    ("tracking_span.dat", cases.SUPPLY),
    ("tracking_ramps.dat", None),
    (None, cases.SUPPLY),
])
def test_bad_input_fails(tmp_path, case, supply):
    code, figures, error = run_post(tmp_path, case, supply)
    assert code != 0
    assert not figures
    assert error.startswith("tracking.py:")


# report over runs

def result(folder, name, corner, vdd, error_mv, replica_error_mv):
    figures = {figure: 1.0 for figure in tracking.TABLE_FIGURES}
    figures.update(error_mv=error_mv, replica_error_mv=replica_error_mv,
                   shifter_error_mv=error_mv - replica_error_mv)
    run = folder / "spec" / "tracking" / name
    run.mkdir(parents=True)
    (run / "tracking.json").write_text(json.dumps({
        "where": {"corner": corner, "process": corner, "vdd": str(vdd), "temp": "27"},
        "figures": figures}))


def summary_row(text, figure):
    row = next(line for line in text.splitlines() if line.startswith(f"| {figure} |"))
    return [cell.strip() for cell in row.strip("|").split("|")]


# the larger magnitude is negative in one order and positive in the other
@pytest.mark.parametrize("first, second, worst, where", [
    (-9.0, 4.0, "-9.0 mV", "ss_cold, 3.0 V"),
    (4.0, -9.0, "-9.0 mV", "ss_cold, 3.6 V"),
    (3.0, 7.5, "+7.5 mV", "ss_cold, 3.6 V"),
    (7.5, 3.0, "+7.5 mV", "ss_cold, 3.0 V"),
])
def test_report_picks_the_largest_error(tmp_path, first, second, worst, where):
    result(tmp_path, "ss_cold_vdd_3.0", "ss_cold", 3.0, first, 1.0)
    result(tmp_path, "ss_cold_vdd_3.6", "ss_cold", 3.6, second, 1.0)
    text = tracking.report(tracking.read_results(tmp_path, 2), "run", "schematic")
    assert summary_row(text, "error")[1:4] == [worst, where, f"{abs(first - second):.1f} mV"]


def test_report_orders_corners(tmp_path):
    result(tmp_path, "fs_vdd_3.0", "fs", 3.0, 1.0, 0.0)
    result(tmp_path, "tt_vdd_3.6", "tt", 3.6, 2.0, 0.0)
    result(tmp_path, "tt_vdd_3.0", "tt", 3.0, 3.0, 0.0)
    rows = tracking.read_results(tmp_path, 3)
    assert [(row["corner"], row["vdd"]) for row in rows] == [("tt", 3.0), ("tt", 3.6),
                                                             ("fs", 3.0)]


def test_report_needs_every_run(tmp_path):
    result(tmp_path, "tt_vdd_3.0", "tt", 3.0, 1.0, 0.0)
    with pytest.raises(tracking.TrackingError):
        tracking.read_results(tmp_path, 2)


def test_report_rejects_a_missing_figure(tmp_path):
    result(tmp_path, "tt_vdd_3.0", "tt", 3.0, 1.0, 0.0)
    path = tmp_path / "spec" / "tracking" / "tt_vdd_3.0" / "tracking.json"
    record = json.loads(path.read_text())
    del record["figures"]["x_v"]
    path.write_text(json.dumps(record))
    with pytest.raises(tracking.TrackingError):
        tracking.read_results(tmp_path, 1)
