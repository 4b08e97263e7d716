"""Harmonic distortion from a transient"""

from collections import namedtuple

import numpy as np

from ._inputs import increasing, same_length, scalar, vector

Harmonics = namedtuple("Harmonics", "thd_dbc fundamental amplitudes")


def _whole_periods(t, v, f0, periods, samples_per_period):
    t = increasing(vector(t, "time"), "time")
    v = vector(v, "signal")
    same_length(t, v, "time", "signal")
    f0 = scalar(f0, "f0", positive=True)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"periods must be a positive integer, got {periods!r}")
    if isinstance(samples_per_period, bool) or not isinstance(samples_per_period, (int, np.integer)) \
            or samples_per_period < 8:
        raise ValueError(f"samples_per_period must be an integer of at least 8, got {samples_per_period!r}")
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-12 * span:
        raise ValueError(
            f"{periods} periods of {f0:g} Hz need {span:.4g} s, the signal lasts {t[-1] - t[0]:.4g} s")

    # resample the last whole periods onto a uniform grid, end point excluded
    count = int(periods) * int(samples_per_period)
    grid = max(start, t[0]) + np.arange(count) * (span / count)
    return np.interp(grid, t, v), int(periods)


def harmonics(t, v, f0, periods, harmonic_count=10, samples_per_period=256):
    """Peak amplitudes of harmonics 1..harmonic_count from an unwindowed FFT of whole periods."""
    samples, periods = _whole_periods(t, v, f0, periods, samples_per_period)
    if isinstance(harmonic_count, bool) or not isinstance(harmonic_count, (int, np.integer)) \
            or harmonic_count < 2:
        raise ValueError(f"harmonic_count must be an integer of at least 2, got {harmonic_count!r}")
    spectrum = np.fft.rfft(samples) * (2.0 / samples.size)
    orders = np.arange(1, harmonic_count + 1)
    orders = orders[orders * periods < samples.size // 2]
    return np.abs(spectrum[orders * periods])


def thd_dbc(t, v, f0, periods, harmonic_count=10, samples_per_period=256):
    """THD of harmonics 2..harmonic_count against the fundamental, with its amplitude."""
    amplitudes = harmonics(t, v, f0, periods, harmonic_count, samples_per_period)
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise ValueError(f"no fundamental at {f0:g} Hz")
    ratio = np.sum(amplitudes[1:] ** 2) / fundamental ** 2
    thd = 10.0 * np.log10(ratio) if ratio > 0 else -np.inf
    return Harmonics(float(thd), float(fundamental), amplitudes)


def fundamental(t, v, f0, periods, samples_per_period=256):
    return float(harmonics(t, v, f0, periods, 2, samples_per_period)[0])


def gain_db(t, v_in, v_out, f0, periods, samples_per_period=256):
    """Gain at f0 from the fundamental amplitudes of input and output."""
    amplitude_in = fundamental(t, v_in, f0, periods, samples_per_period)
    amplitude_out = fundamental(t, v_out, f0, periods, samples_per_period)
    if amplitude_in <= 0 or amplitude_out <= 0:
        raise ValueError("gain needs a fundamental on both input and output")
    return float(20.0 * np.log10(amplitude_out / amplitude_in))


Intermodulation = namedtuple("Intermodulation", "im3_dbc tone_low tone_high product_low product_high")


def _order(frequency, base, name):
    frequency = scalar(frequency, name, positive=True)
    order = frequency / base
    if abs(order - round(order)) > 1e-6 * order:
        raise ValueError(f"{name} {frequency:g} Hz is not a whole multiple of the base {base:g} Hz")
    return int(round(order))


def intermodulation(t, v, f_low, f_high, base, periods, samples_per_period=256):
    """Third-order intermodulation of two equal tones: the larger product at 2 f_low - f_high or
    2 f_high - f_low against the mean tone, from an unwindowed FFT of whole periods of the base."""
    base = scalar(base, "base", positive=True)
    low = _order(f_low, base, "f_low")
    high = _order(f_high, base, "f_high")
    if high <= low:
        raise ValueError(f"f_high must lie above f_low, got {f_high:g} and {f_low:g} Hz")
    if 2 * low - high < 1:
        raise ValueError("the lower product 2 f_low - f_high must lie above zero")
    orders = [low, high, 2 * low - high, 2 * high - low]
    amplitudes = harmonics(t, v, base, periods, max(orders), samples_per_period)
    if amplitudes.size < max(orders):
        raise ValueError(f"{samples_per_period} samples a base period cannot resolve {max(orders) * base:g} Hz")
    tone_low, tone_high, product_low, product_high = (float(amplitudes[order - 1]) for order in orders)
    if tone_low <= 0 or tone_high <= 0:
        raise ValueError("no tone found at f_low or f_high")
    product = max(product_low, product_high)
    im3 = 20.0 * np.log10(product / ((tone_low + tone_high) / 2)) if product > 0 else -np.inf
    return Intermodulation(float(im3), tone_low, tone_high, product_low, product_high)
