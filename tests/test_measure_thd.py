# Harmonic distortion measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import fundamental, gain_db, thd_dbc  # noqa: E402

F0 = 1e6


def uneven_time(periods, points_per_period=400, seed=3):
    # jitter the steps the way a transient solver would
    rng = np.random.default_rng(seed)
    steps = (1 / F0 / points_per_period) * rng.uniform(0.5, 1.5, periods * points_per_period)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * (periods / F0) / t[-1]


def test_thd_power_sum_of_two_harmonics():
    t = uneven_time(12)
    amplitude = 0.1
    second = amplitude * 10 ** (-40 / 20)
    third = amplitude * 10 ** (-46 / 20)
    v = (0.85 + amplitude * np.sin(2 * np.pi * F0 * t)
         + second * np.sin(2 * np.pi * 2 * F0 * t + 0.4)
         + third * np.sin(2 * np.pi * 3 * F0 * t - 1.1))
    result = thd_dbc(t, v, F0, 8)
    expected = 10 * np.log10(10 ** (-40 / 10) + 10 ** (-46 / 10))
    print(f"thd {result.thd_dbc:.3f} dBc (expected {expected:.3f}), fundamental {result.fundamental:.5f} V")
    assert expected == pytest.approx(-39.03, abs=0.01)
    assert result.thd_dbc == pytest.approx(expected, abs=0.05)
    assert result.fundamental == pytest.approx(amplitude, rel=1e-3)
    assert result.amplitudes[1] == pytest.approx(second, rel=0.01)
    assert result.amplitudes[2] == pytest.approx(third, rel=0.01)


def test_thd_uses_last_whole_periods():
    # a start-up transient in the first periods must not reach the result
    t = uneven_time(10)
    v = 0.2 * np.sin(2 * np.pi * F0 * t) + np.where(t < 3 / F0, 0.05 * np.sin(2 * np.pi * 2 * F0 * t), 0.0)
    assert thd_dbc(t, v, F0, 6).thd_dbc < -70
    assert thd_dbc(t, v, F0, 10).thd_dbc > -45


def test_gain_and_fundamental():
    t = uneven_time(6)
    v_in = 0.1 * np.sin(2 * np.pi * F0 * t)
    v_out = 0.05 * np.sin(2 * np.pi * F0 * t - 0.3)
    assert fundamental(t, v_out, F0, 4) == pytest.approx(0.05, rel=1e-3)
    assert gain_db(t, v_in, v_out, F0, 4) == pytest.approx(-6.0206, abs=0.01)
    assert gain_db(t, v_out, v_in, F0, 4) == pytest.approx(6.0206, abs=0.01)


def test_too_few_periods_fails():
    t = uneven_time(3)
    with pytest.raises(ValueError, match="periods"):
        thd_dbc(t, np.sin(2 * np.pi * F0 * t), F0, 5)


@pytest.mark.parametrize("t, v, f0, periods, message", [
    (None, [0.0, 1.0], F0, 1, "missing"),
    ([], [], F0, 1, "empty"),
    ([0.0, 2e-6, 1e-6], [0.0, 1.0, 0.0], F0, 1, "increasing"),
    ([0.0, 1e-6, 2e-6], [0.0, np.inf, 0.0], F0, 1, "infinite"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0], F0, 1, "differ in length"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 0.0], -F0, 1, "positive"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 0.0], F0, 1.5, "integer"),
    ([0.0, 1e-6, 2e-6], [0.0, 1.0, 0.0], F0, 0, "integer"),
])
def test_bad_inputs_fail(t, v, f0, periods, message):
    with pytest.raises(ValueError, match=message):
        thd_dbc(t, v, f0, periods)
