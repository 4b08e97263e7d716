"""Worst-case pick across corners"""

import numpy as np

SENSES = ("max", "min", "abs")


def worst(values, sense):
    """Return (key, value) of the worst entry.

    sense is "max" (largest), "min" (smallest) or "abs" (largest magnitude,
    for errors of either sign). A mapping gives its own keys, a sequence its
    indices. Ties go to the first entry.
    """
    if sense not in SENSES:
        raise ValueError(f"sense must be one of {', '.join(SENSES)}, got {sense!r}")
    if values is None:
        raise ValueError("values are missing")
    if isinstance(values, dict):
        keys, items = list(values.keys()), list(values.values())
    elif isinstance(values, (str, bytes)):
        raise ValueError("values must be numbers, got a string")
    else:
        items = list(values)
        keys = list(range(len(items)))
    if not items:
        raise ValueError("values are empty")
    for key, item in zip(keys, items):
        if isinstance(item, bool) or not isinstance(item, (int, float, np.integer, np.floating)):
            raise ValueError(f"value {key!r} is not a number: {item!r}")
        if not np.isfinite(item):
            raise ValueError(f"value {key!r} is not finite: {item!r}")
    numbers = np.array(items, dtype=float)
    if sense == "max":
        index = int(np.argmax(numbers))
    elif sense == "min":
        index = int(np.argmin(numbers))
    else:
        index = int(np.argmax(np.abs(numbers)))
    return keys[index], float(numbers[index])
