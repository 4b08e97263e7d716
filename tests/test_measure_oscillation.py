"""Tests of the oscillation frequency through a hysteresis"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402


def kicked_sine(frequency=12.25e6, swing=0.17, kick=0.004, stop=13.4e-6, step=0.05e-9):
    # a sine with a short kick at every 5 ns clock edge, as the comparator gives X
    time = np.arange(0, stop, step)
    signal = swing / 2 * np.sin(2 * np.pi * frequency * time)
    edges = (time % 5e-9) < 0.1e-9
    signal[edges] += np.where(np.sin(2 * np.pi * frequency * time[edges]) > 0, -kick, kick)
    return time, signal


# the hysteresis counts one crossing an edge, where a plain zero crossing counts the kicks too
def test_kicked_sine_gives_its_frequency():
    time, signal = kicked_sine()
    plain = measure.rising_crossings(time, signal, 5e-6)
    counted = measure.schmitt_crossings(time, signal, 0.017, 5e-6, 13.4e-6)
    assert plain.size > counted.size
    assert measure.oscillation_frequency(time, signal, 0.017, 5e-6, 13.4e-6) == pytest.approx(12.25e6, rel=1e-4)


# a halved or doubled frequency is seen, and so is a window that changes the answer
@pytest.mark.parametrize("frequency", [6.125e6, 24.5e6, 8.03e6])
def test_other_frequencies(frequency):
    time, signal = kicked_sine(frequency=frequency)
    assert measure.oscillation_frequency(time, signal, 0.017, 5e-6, 13.4e-6) == pytest.approx(frequency, rel=2e-4)


# an inverted signal gives the same frequency, since only whole periods count
def test_inverted_signal():
    time, signal = kicked_sine(frequency=10.37e6)
    assert measure.oscillation_frequency(time, -signal, 0.017, 5e-6, 13.4e-6) == pytest.approx(10.37e6, rel=2e-4)


# a dead oscillation inside the hysteresis, a short window and garbled inputs fail
def test_failures():
    time, signal = kicked_sine(swing=0.002, kick=0.0)
    with pytest.raises(ValueError, match="whole periods"):
        measure.oscillation_frequency(time, signal, 0.017, 5e-6, 13.4e-6)
    time, signal = kicked_sine()
    with pytest.raises(ValueError, match="whole periods"):
        measure.oscillation_frequency(time, signal, 0.017, 5e-6, 5.2e-6)
    with pytest.raises(ValueError):
        measure.oscillation_frequency(time, signal[:-1], 0.017, 5e-6, 13.4e-6)
    with pytest.raises(ValueError):
        measure.oscillation_frequency(time[::-1], signal, 0.017, 5e-6, 13.4e-6)
    with pytest.raises(ValueError):
        measure.oscillation_frequency(time, signal, -0.01, 5e-6, 13.4e-6)
    with pytest.raises(ValueError):
        measure.oscillation_frequency(time, np.full(time.size, np.nan), 0.017, 5e-6, 13.4e-6)
