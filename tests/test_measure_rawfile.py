# ASCII raw file reader tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.rawfile import last_point  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ramp_small.raw"


def test_last_point_of_a_ramp():
    point = last_point(CASE)
    print(point)
    assert point["v(v-sweep)"] == ("voltage", pytest.approx(1.2))
    assert point["v(x1.out)"] == ("voltage", pytest.approx(0.85))
    assert point["i(vdd)"] == ("current", pytest.approx(-3e-6))
    assert point["v(n.x1.nsg13_lv_nmos#gp)"][1] == pytest.approx(0.5)
    assert len(point) == 4


def test_broken_files_fail(tmp_path):
    good = CASE.read_text()
    cases = {
        "no variables": good.replace("Variables:\n", "Vars:\n"),
        "complex": good.replace("Flags: real", "Flags: complex"),
        "count": good.replace("No. Variables: 4", "No. Variables: four"),
        "short": good.rsplit("-3.000000000000000e-06", 1)[0],
        "renumbered": good.replace(" 2\t1.2", " 7\t1.2"),
        "not a number": good.replace("8.500000000000000e-01", "8.5x"),
        "nan": good.replace("8.500000000000000e-01", "nan"),
        "no values line": good.replace("Values:\n", ""),
    }
    for name, text in cases.items():
        print(f"raw file {name}")
        assert text != good
        path = tmp_path / f"{name.replace(' ', '_')}.raw"
        path.write_text(text)
        with pytest.raises(ValueError):
            last_point(path)
    with pytest.raises(ValueError, match="does not exist"):
        last_point(tmp_path / "absent.raw")
    with pytest.raises(ValueError, match="missing"):
        last_point(None)
