"""Frequency-response and noise figures"""

import numpy as np

from ._inputs import increasing, same_length, scalar, vector

# Half power, so an exact Butterworth response crosses at its own f0.
F3DB_DROP_DB = 10.0 * np.log10(2.0)


def response_db(freq, response):
    """Return (freq, gain in dB). A complex response is a phasor, a real one is already in dB."""
    freq = increasing(vector(freq, "frequency"), "frequency")
    if freq[0] <= 0:
        raise ValueError(f"frequency must be positive, got {freq[0]}")
    response = vector(response, "response", allow_complex=True)
    same_length(freq, response, "frequency", "response")
    if np.iscomplexobj(response):
        magnitude = np.abs(response)
        if np.any(magnitude == 0):
            raise ValueError("complex response has a zero point, so its gain in dB is undefined")
        return freq, 20.0 * np.log10(magnitude)
    return freq, response


def dc_gain_db(freq, response):
    _, gain = response_db(freq, response)
    return float(gain[0])


def _first_drop(gain, target):
    below = np.nonzero(gain < target)[0]
    return int(below[0]) if below.size else None


def f3db(freq, response):
    """Frequency where the gain first falls 3 dB below its value at the lowest frequency."""
    freq, gain = response_db(freq, response)
    if freq.size < 2:
        raise ValueError("f3db needs at least two frequency points")
    target = gain[0] - F3DB_DROP_DB
    index = _first_drop(gain, target)
    if index is None:
        raise ValueError(
            f"gain never falls {F3DB_DROP_DB:.2f} dB below {gain[0]:.2f} dB up to {freq[-1]:.4g} Hz")

    # interpolate linearly in log frequency between the bracketing points
    lower, upper = index - 1, index
    fraction = (gain[lower] - target) / (gain[lower] - gain[upper])
    log_f = np.log10(freq[lower]) + fraction * (np.log10(freq[upper]) - np.log10(freq[lower]))
    return float(10.0 ** log_f)


def f0_and_q(freq, response):
    """f0 where the phase has turned 90 degrees from DC, and Q = |H(f0)| / |H(0)|.

    For a second-order low-pass the phase turns exactly 90 degrees at f0, where the gain is Q times
    the DC gain, so both come from one complex response with no fit.
    """
    freq = increasing(vector(freq, "frequency"), "frequency")
    if freq[0] <= 0:
        raise ValueError(f"frequency must be positive, got {freq[0]}")
    response = vector(response, "response", allow_complex=True)
    same_length(freq, response, "frequency", "response")
    if not np.iscomplexobj(response):
        raise ValueError("f0 and Q need the complex response, not its gain in dB")
    if np.any(response == 0):
        raise ValueError("the response has a zero point")
    # count the turn from the DC phase, 0 or 180 degrees, not from the lowest point's small lag
    phase = np.unwrap(np.angle(response))
    turned = np.pi * np.round(phase[0] / np.pi) - phase
    beyond = np.nonzero(turned >= np.pi / 2)[0]
    if not beyond.size or beyond[0] == 0:
        raise ValueError(f"the phase never turns 90 degrees up to {freq[-1]:.4g} Hz")

    # interpolate in log frequency between the bracketing points
    upper = int(beyond[0])
    lower = upper - 1
    fraction = (np.pi / 2 - turned[lower]) / (turned[upper] - turned[lower])
    log_f0 = np.log10(freq[lower]) + fraction * (np.log10(freq[upper]) - np.log10(freq[lower]))
    magnitude = np.interp(log_f0, np.log10(freq), np.abs(response))
    return float(10.0 ** log_f0), float(magnitude / np.abs(response[0]))


def peaking_db(freq, response):
    """Highest passband gain above the low-frequency gain, 0 for a monotonic response."""
    freq, gain = response_db(freq, response)
    index = _first_drop(gain, gain[0] - F3DB_DROP_DB)
    passband = gain if index is None else gain[:index]
    return float(max(0.0, np.max(passband) - gain[0]))


def noise_uvrms(freq, v_per_rthz, f_lo=10e3, f_hi=10e6):
    """Integrate an onoise spectrum (V/sqrt(Hz)) over f_lo..f_hi and return uVrms."""
    freq = increasing(vector(freq, "frequency"), "frequency")
    density = vector(v_per_rthz, "noise density")
    same_length(freq, density, "frequency", "noise density")
    if np.any(density < 0):
        raise ValueError("noise density must not be negative")
    f_lo = scalar(f_lo, "f_lo", positive=True)
    f_hi = scalar(f_hi, "f_hi", positive=True)
    if f_hi <= f_lo:
        raise ValueError(f"f_hi ({f_hi:g}) must be above f_lo ({f_lo:g})")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise ValueError(
            f"band {f_lo:g}..{f_hi:g} Hz is not covered by the spectrum ({freq[0]:g}..{freq[-1]:g} Hz)")

    # trapezoid on the points inside the band plus interpolated end points
    power = density ** 2
    inside = (freq > f_lo) & (freq < f_hi)
    band_freq = np.concatenate(([f_lo], freq[inside], [f_hi]))
    band_power = np.concatenate(([np.interp(f_lo, freq, power)], power[inside], [np.interp(f_hi, freq, power)]))
    total = np.sum(0.5 * (band_power[1:] + band_power[:-1]) * np.diff(band_freq))
    return float(np.sqrt(total) * 1e6)
