"""Finger merging of layout/merge_fingers.py on a small extracted netlist."""
import subprocess
import sys
from pathlib import Path

import pytest

import merge_fingers

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(word.split("=") for word in words[6:])
            found[(*words[1:6], params["l"])] = params
    return found


@pytest.fixture
def merged():
    text, fingers, count = merge_fingers.merge(CASE.read_text())
    assert (fingers, count) == (5, 3)
    return text


def test_mirrored_fingers_become_one_device(merged):
    first = devices(merged)[("OUT", "IN", "VSS", "VSS", "sg13_hv_nmos", "1u")]
    assert first["l"] == "1u" and first["ng"] == "2"
    assert float(first["w"]) == pytest.approx(20e-6)
    # X1's source sits on OUT, so its 3.4p joins the drain side and its 1.7p the source
    assert float(first["ad"]) == pytest.approx(6.8e-12)
    assert float(first["as"]) == pytest.approx(5.1e-12)
    assert float(first["pd"]) == pytest.approx(41.36e-6)
    assert float(first["ps"]) == pytest.approx(31.36e-6)
    assert first["pre_layout"] == "0"


def test_other_length_or_gate_stays_apart(merged):
    found = devices(merged)
    assert len(found) == 3
    assert found[("OUT", "BIAS", "VDD", "VDD", "sg13_hv_pmos", "1u")]["ng"] == "1"
    lengths = sorted(params["l"] for key, params in found.items() if key[1] == "IN")
    assert lengths == ["1u", "2u"]


def test_shorted_dummy_is_dropped(merged):
    assert all("VSS VSS VSS VSS" not in line for line in merged.splitlines())


def test_other_cards_are_copied(merged):
    lines = merged.splitlines()
    assert "X5 OUT BIAS VSS rppd l=10u w=0.5u" in lines
    assert "Cw0 OUT VSS 12.5f" in lines
    assert "Cw1 IN OUT 0.8f" in lines
    assert lines[1].startswith(".subckt fold") and lines[-1] == ".ends fold"


def test_merged_text_merges_again_to_itself(merged):
    again, fingers, count = merge_fingers.merge(merged)
    assert (fingers, count) == (3, 3)
    assert devices(again) == devices(merged)


def test_missing_width_fails():
    text = CASE.read_text().replace("w=10u l=2u", "l=2u")
    with pytest.raises(merge_fingers.NetlistError, match="no w"):
        merge_fingers.merge(text)


def test_garbled_number_fails():
    text = CASE.read_text().replace("ad=1.7p", "ad=1.7q7")
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge(text)


def test_netlist_without_a_subcircuit_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("."))
    with pytest.raises(merge_fingers.NetlistError, match="one subcircuit"):
        merge_fingers.merge(text)


def test_netlist_without_devices_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no kit MOS"):
        merge_fingers.merge(".subckt empty A\nCw0 A 0 1f\n.ends empty\n")


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), *arguments],
                          capture_output=True, text=True)


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "fold.spice"
    result = run(str(CASE), str(target))
    assert result.returncode == 0
    assert len(devices(target.read_text())) == 3


def test_command_fails_on_a_missing_netlist(tmp_path):
    target = tmp_path / "fold.spice"
    assert run(str(tmp_path / "absent.spice"), str(target)).returncode == 1
    assert not target.exists()
    assert run(str(CASE)).returncode == 2
