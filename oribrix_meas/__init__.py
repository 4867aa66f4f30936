import numpy as np


class MeasError(Exception):
    pass


def real_values(name, values, minimum=1):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise MeasError(f"{name} is complex, a real vector is expected")
    try:
        array = np.atleast_1d(array.astype(float))
    except (TypeError, ValueError):
        raise MeasError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise MeasError(f"{name} has {array.size} points, at least {minimum} are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasError(f"{name} is not finite at index {bad[0]} ({array[bad[0]]})")
    return array
