import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "shifter.py"
CASES = ROOT / "tests" / "cases"

# lag against the first point, 100 kHz, which a 10 MHz pole already turns by 0.57 deg
POLE_LAG = math.degrees(math.atan(0.8) - math.atan(0.01))
POLE_RATIO = 1 / math.sqrt(1.25)


def run_post(tmp_path, case=None):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "shifter.dat")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


def test_cases_match_their_generator(tmp_path):
    generator = tmp_path / "make_shifter_cases.py"
    shutil.copy(CASES / "make_shifter_cases.py", generator)
    subprocess.run([sys.executable, str(generator)], check=True)
    made = sorted(path.name for path in tmp_path.glob("shifter_*.dat"))
    assert made == sorted(path.name for path in CASES.glob("shifter_*.dat"))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# a 10 MHz pole on one path and a divider that steps down to 0.8 on the other, both ways round
@pytest.mark.parametrize("case, pole, divider", [
    ("shifter_pole.dat", "pins", "follower"),
    ("shifter_swapped.dat", "follower", "pins"),
])
def test_known_pole_and_divider(tmp_path, case, pole, divider):
    code, figures, errors = run_post(tmp_path, case)
    assert code == 0
    assert figures[f"f3db_{pole}_mhz"] == pytest.approx(10.0, rel=2e-3)
    assert figures[f"lag_8mhz_{pole}_deg"] == pytest.approx(POLE_LAG, abs=0.1)
    assert figures[f"ratio_5mhz_{pole}"] == pytest.approx(POLE_RATIO, abs=2e-3)
    assert figures[f"floor_{divider}"] == pytest.approx(0.8, abs=2e-3)
    assert figures[f"floor_{divider}"] < figures[f"ratio_5mhz_{divider}"] < 0.85
    assert f"f3db_{divider}_mhz" not in figures
    assert f"the {divider} transfer stays above -3 dB" in errors


def test_lead_reads_as_negative_lag(tmp_path):
    code, figures, _ = run_post(tmp_path, "shifter_lead.dat")
    assert code == 0
    assert figures["lag_8mhz_pins_deg"] == pytest.approx(-POLE_LAG, abs=0.1)
    assert figures["ratio_5mhz_pins"] == pytest.approx(math.sqrt(1.25), abs=2e-3)


@pytest.mark.parametrize("case, reason", [
    (None, "cannot read"),
    ("shifter_empty.dat", "holds 0 points"),
    ("shifter_garbled.dat", "line 5: not a number"),
    ("shifter_four_columns.dat", "line 5: expected 5 fields"),
    ("shifter_nan.dat", "not finite"),
    ("shifter_repeat.dat", "does not rise"),
    ("shifter_short.dat", "misses the band"),
])
def test_bad_input_fails_without_figures(tmp_path, case, reason):
    code, figures, errors = run_post(tmp_path, case)
    assert code != 0
    assert figures == {}
    assert reason in errors
