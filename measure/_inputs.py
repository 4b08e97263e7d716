"""Input checks shared by the measurements"""

import numpy as np


def vector(values, name, allow_complex=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except Exception as error:
        raise ValueError(f"{name} cannot be read as numbers: {error}") from None
    if array.dtype == object or array.dtype.kind not in "biufc":
        raise ValueError(f"{name} must be numeric, got {array.dtype}")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.dtype.kind == "c":
        if not allow_complex:
            raise ValueError(f"{name} must be real")
        array = array.astype(complex)
    else:
        array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def scalar(value, name, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def increasing(array, name):
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


def same_length(first, second, first_name, second_name):
    if first.size != second.size:
        raise ValueError(
            f"{first_name} and {second_name} differ in length ({first.size} and {second.size})")
