import importlib.util
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# follower curve: the largest error is the negative one
def test_follower_error_known_answer():
    curve = plots.read_columns(CASES / "datasheet_follower.dat", plots.FOLLOWER_COLUMNS)
    assert curve["v-sweep"] == [0.1, 0.125, 0.15]
    assert plots.largest_error(curve) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("case, reason", [
    ("datasheet_missing.dat", "cannot read"),
    ("datasheet_follower_header.dat", "expected v-sweep v(out) signed_error_mv"),
    ("datasheet_follower_garbled.dat", "line 3: '1.00000x0000e-01' is not a number"),
    ("datasheet_follower_field.dat", "line 3: 2 fields"),
    ("datasheet_follower_nan.dat", "not finite"),
    ("datasheet_follower_repeat.dat", "does not rise"),
    ("datasheet_follower_short.dat", "holds 1 points"),
])
def test_bad_curve_fails(case, reason):
    with pytest.raises(plots.RunError, match=reason.replace("(", r"\(").replace(")", r"\)")):
        plots.read_columns(CASES / case, plots.FOLLOWER_COLUMNS)


# the lowest point of each column at either end of the sweep
@pytest.mark.parametrize("case", ["datasheet_loop_rising.log", "datasheet_loop_falling.log"])
def test_loop_worst_in_both_orders(case):
    points = plots.read_loop_points(CASES / case)
    assert len(points) == 3
    assert plots.loop_worst(points) == pytest.approx((62.5, 4.5, 58.25))


@pytest.mark.parametrize("case, reason", [
    ("datasheet_loop_garbled.log", "garbled line"),
    ("datasheet_loop_count.log", "3 points, the bench counted 4"),
    ("datasheet_loop_crossing.log", "no unity-gain crossing"),
    ("datasheet_loop_repeat.log", "vcm does not rise"),
    ("datasheet_missing.log", "cannot read"),
])
def test_bad_loop_log_fails(case, reason):
    with pytest.raises(plots.RunError, match=reason):
        plots.read_loop_points(CASES / case)


def test_settling_known_answer():
    settled = plots.read_settling(CASES / "datasheet_wakeup.log")
    assert settled == {"xen_low.out": 0.669151, "xpd_low.out": 0.643815,
                       "xen_high.out": 0.711159, "xpd_high.out": 0.675909}


@pytest.mark.parametrize("case, reason", [
    ("datasheet_wakeup_missing.log", "expected xen_low.out"),
    ("datasheet_wakeup_garbled.log", "'0.71l159' is not a number"),
])
def test_bad_wakeup_log_fails(case, reason):
    with pytest.raises(plots.RunError, match=reason):
        plots.read_settling(CASES / case)


def test_wakeup_excursions_beside_settling():
    path = CASES / "datasheet_wakeup_excursion.log"
    assert plots.read_excursion(path) == {"xen_low.out": 28.8772, "xpd_low.out": 29.1873,
                                          "xen_high.out": 11.0414, "xpd_high.out": 15.7997}
    assert plots.read_settling(path)["xpd_high.out"] == 0.870408


@pytest.mark.parametrize("case, reason", [
    ("datasheet_wakeup_excursion_missing.log", "excursions for .*expected"),
    ("datasheet_wakeup_excursion_garbled.log", "garbled line"),
    ("datasheet_wakeup_excursion_number.log", "'29.18x3' is not a number"),
    ("datasheet_wakeup.log", "excursions for no case"),
])
def test_bad_excursion_log_fails(case, reason):
    with pytest.raises(plots.RunError, match=reason):
        plots.read_excursion(CASES / case)


def test_powerdown_cases_and_figures():
    path = CASES / "datasheet_powerdown.log"
    cases = plots.read_powerdown_cases(path)
    assert cases[6] == (21.25, 0.0015)
    assert cases[2] == (0.0375, 0.0005)
    assert plots.read_figures(path, ("ivdd_ua", "iout_ua")) == {"ivdd_ua": 0.0375,
                                                                "iout_ua": 0.0015}


@pytest.mark.parametrize("case, call, reason", [
    ("datasheet_powerdown_missing.log", "cases", "expected 1 to 6"),
    ("datasheet_powerdown_twice.log", "figures", "printed as 0.0375 and 0.05"),
    ("datasheet_wakeup.log", "figures", "no ivdd_ua, iout_ua"),
])
def test_bad_powerdown_log_fails(case, call, reason):
    with pytest.raises(plots.RunError, match=reason):
        if call == "cases":
            plots.read_powerdown_cases(CASES / case)
        else:
            plots.read_figures(CASES / case, ("ivdd_ua", "iout_ua"))


# halfway in log frequency, which a linear reading would put at 2.4 and 12.2
def test_interpolation_is_logarithmic():
    frequencies, values = [10.0, 100.0, 1000.0], [0.0, 10.0, 30.0]
    assert plots.at_frequency(frequencies, values, 10 ** 1.5) == pytest.approx(5.0)
    assert plots.at_frequency(frequencies, values, 10 ** 2.5) == pytest.approx(20.0)
    assert plots.at_frequency(frequencies, values, 1000.0) == pytest.approx(30.0)
    with pytest.raises(plots.RunError, match="outside"):
        plots.at_frequency(frequencies, values, 2000.0)


@pytest.mark.parametrize("by_corner", [
    {"tt": 1.5, "ss_cold": 2.5, "ff_hot": 0.5},
    {"ff_hot": 0.5, "ss_cold": 2.5, "tt": 1.5},
])
def test_worst_in_both_orders(by_corner):
    assert plots.worst(by_corner, highest=True) == ("ss_cold", 2.5)
    assert plots.worst(by_corner, highest=False) == ("ff_hot", 0.5)


def test_worst_of_nothing_fails():
    with pytest.raises(plots.RunError):
        plots.worst({}, highest=True)


def noise_tree(tmp_path, log):
    folder = plots.run_folder(tmp_path, "noise", "tt")
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_noise.dat", folder / "noise.dat")
    shutil.copy(CASES / log, folder / "run.log")
    return tmp_path


def test_noise_known_answer(tmp_path):
    density, figures = plots.noise_run(noise_tree(tmp_path, "datasheet_noise.log"))
    assert figures["output_uv_middle"] == pytest.approx(290.028)
    middle = plots.at_frequency(density["frequency"], density["density_middle_nv"], 1e3)
    assert middle == pytest.approx(200.0)


@pytest.mark.parametrize("log", ["datasheet_noise_silent.log", "datasheet_noise_double.log"])
def test_noise_fails_when_the_resistor_check_does(tmp_path, log):
    with pytest.raises(plots.RunError, match="cannot be trusted"):
        plots.noise_run(noise_tree(tmp_path, log))


def test_missing_runs_fail(tmp_path, capsys):
    assert plots.main([str(tmp_path), str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


# every datasheet run names a bench of its configuration and a corner of the lock
def test_runs_name_real_benches_and_corners():
    datasheet = tomllib.loads((ROOT / "benches" / "datasheet.toml").read_text())
    buffer = tomllib.loads((ROOT / "signoff" / "clutchbuffer.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "clutchbuffer.limits.toml").read_text())
    benches = {bench["name"] for bench in datasheet["bench"] + buffer["bench"]}
    corners = {corner["name"] for corner in limits["corner"]}
    for bench, run_corners in plots.RUNS:
        assert bench in benches
        assert set(run_corners) <= corners
