"""Oscillation envelope and its settling"""

import numpy as np

from ._inputs import increasing, same_length, scalar, vector
from .oscillation import LEAST_PERIODS


def waveform(time, signal):
    time = increasing(vector(time, "time"), "time")
    signal = vector(signal, "signal")
    same_length(time, signal, "time", "signal")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    return time, signal


def window(time, signal, start, stop):
    """The samples from start to stop, which must lie inside the waveform."""
    time, signal = waveform(time, signal)
    start, stop = scalar(start, "window start"), scalar(stop, "window stop")
    if not stop > start:
        raise ValueError(f"window stop {stop:g} s is not after its start {start:g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:g} s to {stop:g} s is not inside the waveform's {time[0]:g} s to "
                         f"{time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start:g} s to {stop:g} s")
    return time[inside], signal[inside]


def peak_to_peak(time, signal, start, stop):
    _, part = window(time, signal, start, stop)
    return float(part.max() - part.min())


def time_mean(time, signal, start, stop):
    """Time-weighted mean, because the transient's steps are not equal."""
    part_time, part = window(time, signal, start, stop)
    area = np.sum((part[1:] + part[:-1]) * np.diff(part_time)) / 2
    return float(area / (part_time[-1] - part_time[0]))


def rising_crossings(time, signal, start=None):
    """Times where the signal rises through zero, interpolated between samples."""
    time, signal = waveform(time, signal)
    if start is not None:
        time, signal = window(time, signal, scalar(start, "start"), time[-1])
    below = signal[:-1] < 0
    rising = np.nonzero(below & (signal[1:] >= 0))[0]
    fraction = -signal[rising] / (signal[rising + 1] - signal[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def swing_envelope(time, signal, start=None):
    """(period start, period end, peak to peak) for each period between successive rising zero crossings."""
    time, signal = waveform(time, signal)
    crossings = rising_crossings(time, signal, start)
    if crossings.size < LEAST_PERIODS + 1:
        raise ValueError(f"{max(crossings.size - 1, 0)} whole periods in the waveform, fewer than {LEAST_PERIODS}")
    swings = []
    for first, last in zip(crossings[:-1], crossings[1:]):
        part = signal[(time >= first) & (time <= last)]
        swings.append(part.max() - part.min())
    return crossings[:-1], crossings[1:], np.array(swings)


def checked_envelope(periods, final):
    starts, ends, swings = (vector(values, name) for values, name in zip(periods, ("starts", "ends", "swings")))
    same_length(starts, swings, "period starts", "swings")
    same_length(ends, swings, "period ends", "swings")
    return starts, ends, swings, scalar(final, "final swing", positive=True)


def settle_time(periods, final, start, settled_by, band=0.05):
    """Time from start to the end of the last period whose swing lies outside final +/- band.

    The envelope must have settled by settled_by (the start of the window that gave the final swing),
    or else the final swing is no final value and the call fails.
    """
    starts, ends, swings, final = checked_envelope(periods, final)
    band = scalar(band, "band", positive=True)
    outside = np.nonzero(np.abs(swings / final - 1) > band)[0]
    settled_at = ends[outside[-1]] if outside.size else starts[0]
    if settled_at > settled_by:
        raise ValueError(f"the envelope left {final * (1 - band):.4g} to {final * (1 + band):.4g} until "
                         f"{settled_at * 1e6:.3f} us, after {settled_by * 1e6:.3f} us, so it never settled")
    return float(settled_at - scalar(start, "start"))


def overshoot_pct(periods, final):
    _, _, swings, final = checked_envelope(periods, final)
    return float((swings.max() / final - 1) * 100)


def ringing_pct(periods, final):
    """Greatest swing over final, less 1, in %, after the envelope first comes down to final from its peak."""
    _, _, swings, final = checked_envelope(periods, final)
    peak = int(np.argmax(swings))
    down = np.nonzero(swings[peak:] <= final)[0]
    if not down.size:
        raise ValueError("the envelope never came down to its final swing")
    later = swings[peak + down[0] + 1:]
    if not later.size:
        raise ValueError("the envelope came down to its final swing only in its last period")
    return float((later.max() / final - 1) * 100)
