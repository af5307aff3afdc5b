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
    return result.returncode, figures


# one 130 uS point on a 100 uS floor: mean 103 uS, deviation 27/103
def test_known_bump(tmp_path):
    code, figures = run_post(tmp_path, "gm_bump.dat")
    assert code == 0
    assert figures["gm_mean_us"] == pytest.approx(103.0, abs=1e-3)
    assert figures["deviation_pct"] == pytest.approx(26.2136, abs=1e-3)


# a low end point outweighs a high one at the other end, and the reverse
@pytest.mark.parametrize("case, deviation", [
    ("gm_low_first.dat", 29.0323),
    ("gm_low_last.dat", 29.0323),
    ("gm_high_first.dat", 27.6786),
    ("gm_high_last.dat", 27.6786),
])
def test_worst_at_either_end(tmp_path, case, deviation):
    code, figures = run_post(tmp_path, case)
    assert code == 0
    assert figures["deviation_pct"] == pytest.approx(deviation, abs=1e-3)


def test_full_span_passes(tmp_path):
    code, figures = run_post(tmp_path, "gm_short.dat", supply=2.475)
    assert code == 0
    assert figures["deviation_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("case, supply", [
    (None, None),
    ("gm_empty.dat", None),
    ("gm_garbled.dat", None),
    ("gm_one_column.dat", None),
    ("gm_nan.dat", None),
    ("gm_negative.dat", None),
    ("gm_short.dat", 3.3),
])
def test_bad_input_fails_without_figures(tmp_path, case, supply):
    code, figures = run_post(tmp_path, case, supply)
    assert code != 0
    assert figures == {}
