import numpy as np


def checked(values, name):
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} is not numeric")
    if np.isnan(array).any():
        raise ValueError(f"{name} contains NaN")
    return array


def finite(values, name):
    array = checked(values, name)
    if not np.isfinite(array).all():
        raise ValueError(f"{name} is not finite")
    return array
