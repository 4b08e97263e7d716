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


def test_parallel_fingers_become_copies_of_one_finger(tmp_path):
    result, target = merge(CASE, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    merged = devices(target)
    assert len(merged) == 2
    nmos = next(fields for fields in merged if fields[5] == "sg13_lv_nmos")
    values = parameters(nmos)
    assert nmos[1:5] == ["a", "g", "b", "vss"]
    assert values["w"] == "2u" and values["l"] == "0.5u" and values["m"] == "2"
    assert values["pre_layout"] == "0" and "ng" not in values
    pmos = parameters(next(fields for fields in merged if fields[5] == "sg13_lv_pmos"))
    assert pmos["m"] == "1" and pmos["w"] == "4u"


def test_junctions_follow_their_net(tmp_path):
    # X1 has a and b exchanged, so its as and ps belong to net a; each copy takes the mean
    _, target = merge(CASE, tmp_path)
    nmos = parameters(next(fields for fields in devices(target) if fields[5] == "sg13_lv_nmos"))
    assert float(nmos["ad"]) == pytest.approx(3e-12)
    assert float(nmos["pd"]) == pytest.approx(7e-6)
    assert float(nmos["as"]) == pytest.approx(2.5e-12)
    assert float(nmos["ps"]) == pytest.approx(7e-6)


def test_dummies_are_dropped(tmp_path):
    result, target = merge(CASE, tmp_path)
    assert "1 dummies dropped" in result.stdout
    assert not any(fields[0] == "X3" for fields in devices(target))


def test_fingers_of_other_parameters_stay_apart(tmp_path):
    # a finger with its own ng, or without pre_layout=0, is another device
    source = tmp_path / "apart.spice"
    source.write_text(CASE.read_text().replace("w=2u l=0.5u pre_layout=0\nX1", "w=2u l=0.5u ng=2 pre_layout=0\nX1")
                      .replace("ad=3p pd=8u as=5p ps=10u w=2u l=0.5u pre_layout=0",
                               "ad=3p pd=8u as=5p ps=10u w=2u l=0.5u"))
    result, target = merge(source, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    nmos = [parameters(fields) for fields in devices(target) if fields[5] == "sg13_lv_nmos"]
    assert sorted((values.get("ng", "-"), values.get("pre_layout", "-"), values["m"]) for values in nmos) == [
        ("-", "-", "1"), ("2", "0", "1")]


def test_a_finger_with_m_fails(tmp_path):
    source = tmp_path / "copies.spice"
    source.write_text(CASE.read_text().replace("w=4u l=1u pre_layout=0", "w=4u l=1u m=2 pre_layout=0"))
    result, _ = merge(source, tmp_path)
    assert result.returncode != 0
    assert "m=" in result.stdout + result.stderr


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
