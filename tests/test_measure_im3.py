# Two-tone intermodulation measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import intermodulation  # noqa: E402

BASE = 100e3
F_LOW = 2.0e6
F_HIGH = 2.2e6


def two_tone(low_dbc, high_dbc, periods=3, points=20000, seed=5):
    # uneven steps, as a transient solver gives them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t *= (periods / BASE) / t[-1]
    amplitude = 0.1
    v = (0.85 + amplitude * np.sin(2 * np.pi * F_LOW * t) + amplitude * np.sin(2 * np.pi * F_HIGH * t + 0.3)
         + amplitude * 10 ** (low_dbc / 20) * np.sin(2 * np.pi * (2 * F_LOW - F_HIGH) * t + 1.0)
         + amplitude * 10 ** (high_dbc / 20) * np.sin(2 * np.pi * (2 * F_HIGH - F_LOW) * t - 0.7))
    return t, v


def test_im3_of_a_known_signal():
    t, v = two_tone(-50, -62)
    result = intermodulation(t, v, F_LOW, F_HIGH, BASE, 2)
    print(f"im3 {result.im3_dbc:.3f} dBc, tones {result.tone_low:.5f} {result.tone_high:.5f} V")
    assert result.im3_dbc == pytest.approx(-50, abs=0.1)
    assert result.tone_low == pytest.approx(0.1, rel=1e-3)
    assert result.tone_high == pytest.approx(0.1, rel=1e-3)
    assert 20 * np.log10(result.product_high / 0.1) == pytest.approx(-62, abs=0.2)


@pytest.mark.parametrize("low_dbc, high_dbc", [(-44, -58), (-58, -44)])
def test_im3_takes_the_larger_product_in_both_orders(low_dbc, high_dbc):
    t, v = two_tone(low_dbc, high_dbc)
    result = intermodulation(t, v, F_LOW, F_HIGH, BASE, 2)
    print(f"products {low_dbc} and {high_dbc} dBc give {result.im3_dbc:.3f} dBc")
    assert result.im3_dbc == pytest.approx(-44, abs=0.1)


def test_im3_of_a_clean_pair_is_far_down():
    t, v = two_tone(-200, -200)
    # the resampling of uneven steps leaves a floor near -110 dBc
    assert intermodulation(t, v, F_LOW, F_HIGH, BASE, 2).im3_dbc < -100


@pytest.mark.parametrize("f_low, f_high, base, periods", [
    (2.05e6, 2.2e6, BASE, 2),     # a tone off the base grid
    (2.2e6, 2.0e6, BASE, 2),      # tones in the wrong order
    (2.0e6, 4.2e6, BASE, 2),      # lower product below zero
    (2.0e6, 2.2e6, BASE, 5),      # more periods than the signal holds
    (2.0e6, 2.2e6, -BASE, 2),     # negative base
])
def test_im3_refuses_bad_arguments(f_low, f_high, base, periods):
    t, v = two_tone(-50, -50)
    with pytest.raises(ValueError):
        intermodulation(t, v, f_low, f_high, base, periods)


def test_im3_refuses_garbled_signal():
    t, v = two_tone(-50, -50)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(ValueError):
        intermodulation(t, v, F_LOW, F_HIGH, BASE, 2)
    with pytest.raises(ValueError):
        intermodulation(t[:-5], v, F_LOW, F_HIGH, BASE, 2)
