"""Netlist patching and result reading of the R_S/R_R sweep."""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("rs_sweep", ROOT / "benches" / "rs_sweep.py")
rs_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rs_sweep)


def core(name="rs_core.spice"):
    return (CASES / name).read_text()


def test_mirror_ratio_is_shifter_over_pass():
    assert rs_sweep.mirror_ratio(core()) == pytest.approx(8.0)


def test_patch_moves_only_the_shifter_units():
    patched = rs_sweep.patch(core(), 120e-6)
    lengths = {name: length for _, name, _, length in rs_sweep.resistors(patched)}
    assert lengths == pytest.approx({"XRSP1": 120e-6, "XRSP2": 120e-6, "XRSM1": 120e-6,
                                     "XRSM2": 120e-6, "XRR": 400e-6, "XRB": 100e-6})


# k R_S/R_R is 8 x 100/2 / 400 = 1 by length, so the lengths follow the targets
def test_plan_scales_from_the_product():
    lengths, product, count = rs_sweep.plan(core(), targets=(0.9, 1.1))
    assert (lengths, product, count) == ([90.0, 100.0, 110.0], 100.0, 2)


@pytest.mark.parametrize("name", ["rs_core_lopsided.spice", "rs_core_no_replica.spice",
                                  "rs_core_pass_length.spice"])
def test_broken_core_fails(name):
    with pytest.raises(rs_sweep.SweepError):
        rs_sweep.plan(core(name))


def test_no_core_fails():
    with pytest.raises(rs_sweep.SweepError):
        rs_sweep.plan(core().replace("input_core", "other_core"))


def point(length, deviations, r_s=30.0, r_r=240.0):
    resistance = {corner: {"r_s_kohm": r_s, "r_r_kohm": r_r} for corner in rs_sweep.CORNERS}
    keys = [f"{corner} {supply:.1f}" for corner in rs_sweep.CORNERS
            for supply in rs_sweep.SUPPLIES]
    return {"length_um": length, "resistance": resistance,
            "deviation": dict(zip(keys, deviations)), "gm_mean_us": {}}


def test_ratio_uses_the_model_resistances():
    assert rs_sweep.ratio(point(474, [0] * 6, r_s=30.6, r_r=240.0), 8.0) == pytest.approx(1.02)


@pytest.mark.parametrize("first, second, best", [(4.0, 9.0, 100), (9.0, 4.0, 110)])
def test_optimum_in_both_orders(first, second, best):
    points = [point(100, [first] * 6), point(110, [second] * 6)]
    assert rs_sweep.optimum(points, "tt 3.0")["length_um"] == best


def test_table_marks_product_and_best():
    record = {"k": 8.0, "units": 8, "product_length_um": 110.0, "command": "run",
              "points": [point(100, [4.0, 6.0, 5, 5, 5, 5], r_s=29.0),
                         point(110, [7.0, 5.0, 5, 5, 5, 5], r_s=31.0)]}
    text = rs_sweep.table(record)
    assert "| 110.00* |" in text
    assert "| tt, 3.0 V | 0.9667 | 4.00 | 7.00 |" in text
    assert "| tt, 3.6 V | 1.0333 | 5.00 | 5.00 |" in text


def test_results_without_a_deviation_fail(tmp_path):
    broken = point(100, [1] * 6)
    del broken["deviation"]["ff_hot 3.6"]
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"k": 8, "units": 8, "product_length_um": 100,
                                "command": "run", "points": [broken] * 3}))
    with pytest.raises(rs_sweep.SweepError):
        rs_sweep.read_results(path)


def runs(folder, logs):
    for name, text in logs.items():
        run = folder / "spec" / "gm" / name
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)


def test_collect_reads_every_run(tmp_path):
    runs(tmp_path, {"tt_vdd_3.0": "deviation_pct = 5.5\n", "ss_cold_vdd_3.6": "deviation_pct = 7\n"})
    found = rs_sweep.collect(tmp_path, "gm", "post.log", "deviation_pct")
    assert found == {("tt", 3.0): {"deviation_pct": 5.5},
                     ("ss_cold", 3.6): {"deviation_pct": 7.0}}


@pytest.mark.parametrize("logs", [
    {"tt_vdd_3.0": "gm_mean_us = 130\n"},
    {"tt_vdd_3.0": "deviation_pct = five\n"},
    {"tt_at_3.0": "deviation_pct = 5\n"},
    {},
])
def test_collect_fails_on_a_bad_run(tmp_path, logs):
    runs(tmp_path, logs)
    (tmp_path / "spec" / "gm").mkdir(parents=True, exist_ok=True)
    with pytest.raises(rs_sweep.SweepError):
        rs_sweep.collect(tmp_path, "gm", "post.log", "deviation_pct")


def test_collect_enters_a_failed_simulation(tmp_path):
    runs(tmp_path, {"tt_vdd_3.0": "deviation_pct = 5.5\n"})
    failed = tmp_path / "spec" / "gm" / "tt_vdd_3.6"
    failed.mkdir()
    (failed / "run.log").write_text("Note: gmin stepping\nError: Transient op failed\n")
    failures = {}
    found = rs_sweep.collect(tmp_path, "gm", "post.log", "deviation_pct", failures)
    assert found == {("tt", 3.0): {"deviation_pct": 5.5}}
    assert failures == {("tt", 3.6): "Error: Transient op failed"}


def test_table_shows_a_failed_run():
    failed = point(110, [7.0, None, 5, 5, 5, 5], r_s=31.0)
    failed["failed"] = {"tt 3.6": "Error: Transient op failed"}
    record = {"k": 8.0, "units": 8, "product_length_um": 100.0, "command": "run",
              "points": [point(100, [4.0, 6.0, 5, 5, 5, 5], r_s=29.0), failed]}
    text = rs_sweep.table(record)
    assert "| 7.00 | failed | 5.00 |" in text
    assert "| tt, 3.6 V | 0.9667 | 6.00 | 6.00 |" in text
    assert "- R_S units at 110.00 um, tt, 3.6 V: Error: Transient op failed" in text
