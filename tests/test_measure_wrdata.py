# wrdata reader tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import f3db, read_wrdata  # noqa: E402


def test_ac_file_reads_complex_and_gives_rc_corner():
    freq, vectors = read_wrdata(CASES / "wrdata_ac.txt", ["out", "in"])
    corner = f3db(freq, vectors["out"] / vectors["in"])
    expected = 1 / (2 * np.pi * 1e3 * 1e-9)
    print(f"{freq.size} ac points, RC corner {corner:.5g} Hz (expected {expected:.5g})")
    assert freq[0] == 1e3 and freq.size == 81
    assert vectors["out"][0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j, abs=1e-9)
    assert np.all(vectors["in"] == 1.0)
    assert corner == pytest.approx(expected, rel=5e-3)


def test_tran_file_reads_real():
    time, vectors = read_wrdata(CASES / "wrdata_tran.txt", 2)
    assert time[0] == 0.0 and time[-1] == pytest.approx(5e-6)
    assert vectors[0].dtype == float and vectors[1][-1] == 1.0
    assert vectors[0][-1] == pytest.approx(1 - np.exp(-4.0), abs=2e-3)


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "not a row of numbers"),
    ("wrdata_short.txt", "columns where earlier rows have"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, ["out", "in"])


def test_wrong_vector_count_fails():
    with pytest.raises(ValueError, match="do not fit"):
        read_wrdata(CASES / "wrdata_ac.txt", ["out"])


def test_misaligned_scale_and_order_fail(tmp_path):
    lines = (CASES / "wrdata_tran.txt").read_text().splitlines()
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(ValueError, match="increasing"):
        read_wrdata(swapped, 2)
    shifted = tmp_path / "shifted.txt"
    fields = lines[3].split()
    fields[2] = "9.9e-3"
    shifted.write_text("\n".join(lines[:3] + ["  ".join(fields)] + lines[4:]) + "\n")
    with pytest.raises(ValueError, match="scale column"):
        read_wrdata(shifted, 2)


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        read_wrdata(tmp_path / "absent.txt", 1)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(empty, 1)
    nan = tmp_path / "nan.txt"
    nan.write_text("0 1\n1 nan\n")
    with pytest.raises(ValueError, match="NaN"):
        read_wrdata(nan, 1)
    with pytest.raises(ValueError, match="missing"):
        read_wrdata(None, 1)
    with pytest.raises(ValueError, match="at least one"):
        read_wrdata(CASES / "wrdata_tran.txt", [])


# a time point that prints like the one before it is dropped on request; a falling scale still fails
def test_repeated_time_point(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text("0.0 0.0 0.0 1.0\n1e-9 0.5 1e-9 1.0\n1e-9 0.5 1e-9 1.0\n2e-9 1.0 2e-9 0.0\n")
    with pytest.raises(ValueError, match="strictly increasing"):
        read_wrdata(path, ["vx", "done"])
    time, data = read_wrdata(path, ["vx", "done"], drop_repeated=True)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(data["vx"]) == [0.0, 0.5, 1.0] and list(data["done"]) == [1.0, 1.0, 0.0]
    path.write_text("0.0 0.0 0.0 1.0\n2e-9 0.5 2e-9 1.0\n1e-9 1.0 1e-9 0.0\n")
    with pytest.raises(ValueError, match="strictly increasing"):
        read_wrdata(path, ["vx", "done"], drop_repeated=True)
