# Finger merging tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers_extracted.spice"


def merge(source, tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return result, target


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_parallel_fingers_become_one_device(tmp_path):
    result, target = merge(CASE, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    merged = devices(target)
    assert len(merged) == 2
    nmos = next(fields for fields in merged if fields[5] == "sg13_lv_nmos")
    values = parameters(nmos)
    assert nmos[1:5] == ["a", "g", "b", "vss"]
    assert float(values["w"]) == pytest.approx(4e-6)
    assert values["ng"] == "2"
    assert values["l"] == "0.5u"


def test_junctions_follow_their_net(tmp_path):
    # X1 has a and b exchanged, so its as and ps belong to net a
    _, target = merge(CASE, tmp_path)
    nmos = parameters(next(fields for fields in devices(target) if fields[5] == "sg13_lv_nmos"))
    assert float(nmos["ad"]) == pytest.approx(6e-12)
    assert float(nmos["pd"]) == pytest.approx(14e-6)
    assert float(nmos["as"]) == pytest.approx(5e-12)
    assert float(nmos["ps"]) == pytest.approx(14e-6)


def test_other_elements_are_kept(tmp_path):
    _, target = merge(CASE, tmp_path)
    text = target.read_text()
    assert "C0 a vss 1.5f" in text
    assert ".subckt cell a b g vdd vss" in text and ".ends cell" in text


def test_missing_file_fails(tmp_path):
    result, _ = merge(tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert "does not exist" in result.stdout + result.stderr


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("w=2u l=0.5u pre_layout=0\nX1", "w=2q l=0.5u pre_layout=0\nX1"))
    result, _ = merge(garbled, tmp_path)
    assert result.returncode != 0
