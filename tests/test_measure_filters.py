# Frequency-response and noise measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import dc_gain_db, f0_and_q, f3db, noise_uvrms, peaking_db, worst  # noqa: E402


def second_order(freq, f0, q, gain=1.0):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1.0)


def log_grid(start=1e4, stop=1e9, per_decade=200):
    return np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)


@pytest.mark.parametrize("f0", [10e6, 5e6])
def test_f3db_butterworth(f0):
    freq = log_grid()
    found = f3db(freq, second_order(freq, f0, 1 / np.sqrt(2)))
    print(f"f3db of Butterworth at {f0:g} Hz: {found:.6g} Hz")
    assert found == pytest.approx(f0, rel=1e-3)


def test_f3db_accepts_db_and_gain_offset():
    freq = log_grid()
    response_db = 20 * np.log10(np.abs(second_order(freq, 10e6, 1 / np.sqrt(2), gain=0.5)))
    assert dc_gain_db(freq, response_db) == pytest.approx(-6.0206, abs=1e-3)
    assert f3db(freq, response_db) == pytest.approx(10e6, rel=1e-3)


def test_f3db_coarse_grid_interpolates_in_log_frequency():
    # a single-pole response sampled at 20 points per decade, off the corner
    freq = np.logspace(3.02, 9.02, 121)
    found = f3db(freq, 1 / (1 + 1j * freq / 1e6))
    print(f"f3db of one pole at 1 MHz on a coarse grid: {found:.6g} Hz")
    assert found == pytest.approx(1e6, rel=0.005)


def test_f3db_never_crossed_fails():
    freq = log_grid(stop=1e6)
    with pytest.raises(ValueError, match="never falls"):
        f3db(freq, second_order(freq, 10e6, 0.707))


def test_peaking_q1_and_butterworth():
    freq = log_grid(per_decade=2000)
    expected = 20 * np.log10(1 / np.sqrt(1 - 1 / 4))
    peak_q1 = peaking_db(freq, second_order(freq, 10e6, 1.0))
    peak_bw = peaking_db(freq, second_order(freq, 10e6, 1 / np.sqrt(2)))
    print(f"peaking Q = 1: {peak_q1:.4f} dB (expected {expected:.4f}), Butterworth: {peak_bw:.4f} dB")
    assert expected == pytest.approx(1.249, abs=1e-3)
    assert peak_q1 == pytest.approx(expected, abs=5e-3)
    assert peak_bw == 0.0


def test_noise_flat_density():
    freq = np.logspace(3, 8, 501)
    found = noise_uvrms(freq, np.full(freq.size, 10e-9))
    expected = 10e-9 * np.sqrt(9.99e6) * 1e6
    print(f"noise of 10 nV/rtHz over 10 kHz..10 MHz: {found:.4f} uV (expected {expected:.4f})")
    assert expected == pytest.approx(31.61, abs=0.01)
    assert found == pytest.approx(expected, rel=1e-9)


def test_noise_sloped_density_end_points():
    # density squared rises linearly in f, which the trapezoid integrates exactly
    freq = np.linspace(0, 20e6, 7)[1:]
    density = np.sqrt(1e-24 * freq)
    found = noise_uvrms(freq, density, f_lo=5e6, f_hi=15e6)
    expected = np.sqrt(1e-24 * (15e6 ** 2 - 5e6 ** 2) / 2) * 1e6
    assert found == pytest.approx(expected, rel=1e-9)


def test_noise_band_outside_spectrum_fails():
    freq = np.logspace(5, 8, 31)
    with pytest.raises(ValueError, match="not covered"):
        noise_uvrms(freq, np.full(freq.size, 1e-9))


@pytest.mark.parametrize("function", [f3db, peaking_db, dc_gain_db, noise_uvrms])
@pytest.mark.parametrize("freq, values, message", [
    (None, [1.0, 2.0], "missing"),
    ([], [], "empty"),
    ([1e3, 2e3, np.nan], [1.0, 0.5, 0.1], "NaN"),
    ([1e3, 3e3, 2e3], [1.0, 0.5, 0.1], "increasing"),
    ([1e3, 2e3, 3e3], [1.0, 0.5], "differ in length"),
    ([[1e3, 2e3], [3e3, 4e3]], [1.0, 0.5], "one-dimensional"),
    (["a", "b"], [1.0, 0.5], "numeric"),
])
def test_bad_inputs_fail(function, freq, values, message):
    with pytest.raises(ValueError, match=message):
        function(freq, values)


@pytest.mark.parametrize("q, gain", [(0.707, 0.96), (0.78, -0.96)])
def test_f0_and_q_of_known_responses(q, gain):
    freq = log_grid()
    f0, found = f0_and_q(freq, second_order(freq, 10e6, q, gain=gain))
    print(f"Q {q}: f0 {f0:.6g} Hz, Q {found:.5f}")
    assert f0 == pytest.approx(10e6, rel=1e-3)
    assert found == pytest.approx(q, rel=2e-3)


def test_f0_and_q_read_a_lagging_pole_as_a_lower_f0_and_a_higher_q():
    # an extra real pole at 100 MHz turns the phase 90 degrees early, where the gain is still higher
    freq = log_grid()
    plain = f0_and_q(freq, second_order(freq, 10e6, 0.707))
    lagged = f0_and_q(freq, second_order(freq, 10e6, 0.707) / (1 + 1j * freq / 100e6))
    print(f"plain {plain}, lagged {lagged}")
    assert lagged[0] < plain[0] * 0.97
    assert lagged[1] > plain[1] * 1.03


@pytest.mark.parametrize("order", [(0.76, 0.70), (0.70, 0.76)])
def test_worst_q_error_in_both_orders(order):
    freq = log_grid()
    errors = [f0_and_q(freq, second_order(freq, 10e6, q))[1] / 0.707 - 1 for q in order]
    key, value = worst(errors, "abs")
    assert order[key] == 0.76
    assert value == pytest.approx(0.76 / 0.707 - 1, rel=2e-2)


@pytest.mark.parametrize("garbled", ["gain in dB", "never turns", "short", "zero", "nan"])
def test_f0_and_q_refuse_garbled_input(garbled):
    freq = log_grid(stop=1e8)
    response = second_order(freq, 10e6, 0.707)
    if garbled == "gain in dB":
        response = 20 * np.log10(np.abs(response))
    elif garbled == "never turns":
        freq = log_grid(stop=3e6)
        response = second_order(freq, 10e6, 0.707)
    elif garbled == "short":
        response = response[:-3]
    elif garbled == "zero":
        response[10] = 0
    else:
        response[5] = np.nan
    with pytest.raises(ValueError):
        f0_and_q(freq, response)
