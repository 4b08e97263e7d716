# Worst-case pick tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import worst  # noqa: E402


@pytest.mark.parametrize("values", [[1.5, -4.0, 3.0], [3.0, -4.0, 1.5]])
def test_sequence_both_orders(values):
    assert worst(values, "max") == (values.index(3.0), 3.0)
    assert worst(values, "min") == (1, -4.0)
    assert worst(values, "abs") == (1, -4.0)
    assert worst(list(reversed(values)), "abs") == (1, -4.0)


@pytest.mark.parametrize("values, expected", [
    ({"tt": 2.0, "ss": -6.5, "ff": 5.0}, ("ss", -6.5)),
    ({"ff": 5.0, "ss": -6.5, "tt": 2.0}, ("ss", -6.5)),
    ({"tt": -2.0, "ss": 6.5, "ff": -5.0}, ("ss", 6.5)),
])
def test_mapping_abs(values, expected):
    assert worst(values, "abs") == expected


def test_numpy_input():
    assert worst(np.array([0.1, 0.3, 0.2]), "max") == (1, 0.3)


@pytest.mark.parametrize("values, sense, message", [
    ([1.0, 2.0], "largest", "sense"),
    (None, "max", "missing"),
    ([], "max", "empty"),
    ([1.0, float("nan")], "max", "not finite"),
    ([1.0, "2"], "max", "not a number"),
    ("12", "max", "string"),
])
def test_bad_inputs_fail(values, sense, message):
    with pytest.raises(ValueError, match=message):
        worst(values, sense)
