"""Oscillation frequency through a hysteresis"""

import numpy as np

from ._inputs import increasing, same_length, scalar, vector

# fewest whole periods that a frequency is taken from
LEAST_PERIODS = 3


def schmitt_crossings(time, signal, hysteresis, start=None, stop=None):
    """Times where the signal rises through zero after it was last below -hysteresis.

    A step of the clocked comparator kicks X by a few mV, so a plain zero crossing can count one edge twice
    while X passes through zero. Each counted crossing is interpolated between the samples around zero.
    """
    time = increasing(vector(time, "time"), "time")
    signal = vector(signal, "signal")
    same_length(time, signal, "time", "signal")
    hysteresis = scalar(hysteresis, "hysteresis", positive=True)
    inside = np.ones(time.size, dtype=bool)
    if start is not None:
        inside &= time >= scalar(start, "start")
    if stop is not None:
        inside &= time <= scalar(stop, "stop")
    time, signal = time[inside], signal[inside]
    if time.size < 2:
        raise ValueError("fewer than two samples in the window")

    crossings = []
    armed = False
    for index in range(1, time.size):
        if signal[index - 1] < -hysteresis:
            armed = True
        if armed and signal[index - 1] < 0 <= signal[index]:
            fraction = -signal[index - 1] / (signal[index] - signal[index - 1])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(crossings)


def oscillation_frequency(time, signal, hysteresis, start, stop):
    """Frequency from the counted rising crossings between start and stop, over whole periods."""
    crossings = schmitt_crossings(time, signal, hysteresis, start, stop)
    if crossings.size < LEAST_PERIODS + 1:
        raise ValueError(f"{max(crossings.size - 1, 0)} whole periods from {start:g} s to {stop:g} s, "
                         f"fewer than {LEAST_PERIODS}")
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))
