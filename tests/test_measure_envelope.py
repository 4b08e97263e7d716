# Envelope, settling and swing tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import (oscillation_frequency, overshoot_pct, peak_to_peak, ringing_pct, rising_crossings,  # noqa: E402
                     settle_time, swing_envelope, time_mean)

FREQUENCY = 10e6
STEP_AT = 100e-9
FINAL = 0.175
TAU = 0.4e-6


def sine(amplitude, stop=8e-6, points_per_period=400, frequency=FREQUENCY):
    """A sine at the given frequency whose amplitude (peak to peak) is a function of time."""
    time = np.arange(0, stop, 1 / (frequency * points_per_period))
    return time, amplitude(time) / 2 * np.sin(2 * np.pi * frequency * (time - STEP_AT))


def stepped_decay(time):
    # nothing before the step, then three times the final swing decaying to it
    return np.where(time < STEP_AT, 0.0, FINAL * (1 + 2 * np.exp(-(time - STEP_AT) / TAU)))


def ringing(time):
    # an underdamped step: peak, a dip below the final swing and a second peak
    decay = np.exp(-(time - STEP_AT) / 0.6e-6) * np.cos(2 * np.pi * (time - STEP_AT) / 1.6e-6)
    return np.where(time < STEP_AT, 0.0, FINAL * (1 + 1.5 * decay))


def closed_loop_figures(time, signal):
    final = peak_to_peak(time, signal, time[-1] - 2e-6, time[-1])
    periods = swing_envelope(time, signal, start=STEP_AT)
    return final, periods


# a decaying step settles where 2 exp(-t / tau) falls to 5%, that is tau ln(40) after it
def test_settle_time_of_a_decaying_step():
    time, signal = sine(stepped_decay)
    final, periods = closed_loop_figures(time, signal)
    settle = settle_time(periods, final, STEP_AT, time[-1] - 2e-6)
    expected = TAU * np.log(40)
    print(f"final {final * 1e3:.2f} mVpp, settled in {settle * 1e6:.3f} us (expected {expected * 1e6:.3f} us), "
          f"overshoot {overshoot_pct(periods, final):.1f}%, ringing {ringing_pct(periods, final):.2f}%")
    assert final == pytest.approx(FINAL, rel=1e-3)
    assert settle == pytest.approx(expected, rel=0.04)

    # the first whole period starts one period after the step, its peak a quarter and its trough three quarters in
    first = (stepped_decay(STEP_AT + 1.25 / FREQUENCY) + stepped_decay(STEP_AT + 1.75 / FREQUENCY)) / 2
    assert overshoot_pct(periods, final) == pytest.approx((first / FINAL - 1) * 100, abs=0.5)
    assert abs(ringing_pct(periods, final)) < 0.5


# the second peak of a ringing envelope shows in ringing_pct, and the settling waits for it
def test_ringing_envelope():
    time, signal = sine(ringing)
    final, periods = closed_loop_figures(time, signal)
    ring = ringing_pct(periods, final)
    second_peak = 1.5 * np.exp(-1.6 / 0.6) * 100
    print(f"ringing {ring:.2f}% (second peak {second_peak:.2f}%), overshoot {overshoot_pct(periods, final):.1f}%")
    assert ring == pytest.approx(second_peak, abs=1.0)
    assert settle_time(periods, final, STEP_AT, time[-1] - 2e-6) > 1.6e-6


# the envelope is peak to peak, not peak, and the frequency is that of whole periods, not half periods
def test_swing_and_frequency_scale():
    time, signal = sine(lambda time: np.full_like(time, FINAL))
    _, _, swings = swing_envelope(time, signal)
    frequency = oscillation_frequency(time, signal, FINAL / 10, time[-1] - 3e-6, time[-1])
    print(f"swing {swings.mean() * 1e3:.2f} mVpp, frequency {frequency / 1e6:.5f} MHz")
    assert swings == pytest.approx(np.full_like(swings, FINAL), rel=1e-3)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-5)
    periods = np.diff(rising_crossings(time, signal))
    assert periods.size == 78 and periods == pytest.approx(np.full(78, 1 / FREQUENCY), rel=1e-4)

    # a halved swing and a slower sine are seen as such
    time, signal = sine(lambda time: np.full_like(time, FINAL / 2), frequency=FREQUENCY * 0.998)
    assert peak_to_peak(time, signal, 6e-6, time[-1]) == pytest.approx(FINAL / 2, rel=1e-3)
    shift = (FREQUENCY / oscillation_frequency(time, signal, FINAL / 20, 5e-6, time[-1]) - 1) * 100
    assert shift == pytest.approx(0.2, abs=0.005)


# an envelope still growing in the final window never settled, and says so
def test_unsettled_envelope_fails():
    time, signal = sine(lambda time: FINAL * (0.5 + time / 16e-6))
    final, periods = closed_loop_figures(time, signal)
    with pytest.raises(ValueError, match="never settled"):
        settle_time(periods, final, STEP_AT, time[-1] - 2e-6)
    with pytest.raises(ValueError, match="came down"):
        ringing_pct(periods, final)


def test_time_mean_weights_unequal_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    value = np.array([1.0, 1.0, 3.0, 1.0, 1.0])
    assert time_mean(time, value, 0.0, 3.0) == pytest.approx(1 + 0.2 / 3)


# missing, short, swapped and garbled inputs raise, never return a figure
@pytest.mark.parametrize("call, message", [
    (lambda time, signal: swing_envelope(None, signal), "time is missing"),
    (lambda time, signal: swing_envelope(time[:150], signal[:150]), "fewer than 3"),
    (lambda time, signal: swing_envelope(time, signal, start=7.7e-6), "fewer than 3"),
    (lambda time, signal: swing_envelope(signal, time), "strictly increasing"),
    (lambda time, signal: swing_envelope(time, signal[:-1]), "differ in length"),
    (lambda time, signal: swing_envelope(time, np.where(time > 1e-6, np.nan, signal)), "NaN"),
    (lambda time, signal: swing_envelope(time, np.zeros_like(signal)), "0 whole periods"),
    (lambda time, signal: peak_to_peak(time, signal, 7e-6, 9e-6), "not inside"),
    (lambda time, signal: peak_to_peak(time, signal, 7e-6, 6e-6), "not after"),
    (lambda time, signal: time_mean(time, list("garbled"), 0, 1e-6), "must be numeric"),
    (lambda time, signal: settle_time(swing_envelope(time, signal), 0.0, STEP_AT, 6e-6), "positive"),
])
def test_bad_inputs_fail(call, message):
    time, signal = sine(stepped_decay)
    with pytest.raises(ValueError, match=message):
        call(time, signal)
