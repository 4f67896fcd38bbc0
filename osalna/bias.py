import numpy as np

from osalna.checks import finite
from osalna.trim import I0

T_REFERENCE = 300.15


def ptat_target(celsius, current_at_reference=I0):
    """I0 x T/300.15 K at a temperature in degrees Celsius."""
    return current_at_reference * (np.asarray(celsius, dtype=float) + 273.15) / T_REFERENCE


def worst_error(celsius, current):
    """Largest |I/(I0 T/300.15 K) - 1| over a grid, and the index where it falls."""
    celsius = _finite(celsius, "celsius")
    current = _finite(current, "current")
    if celsius.shape != current.shape:
        raise ValueError(f"celsius has {celsius.size} points and current {current.size}")
    errors = np.abs(current / ptat_target(celsius) - 1)
    index = int(np.argmax(errors))
    return float(errors[index]), index


def settle_time(time, current, target, ramp_end, band=0.05):
    """Time from ramp_end until the current stays within band of target.

    A current still outside the band at the last point reads the whole stretch from
    ramp_end to the end of the record, which is then only a lower bound. A current that
    is inside the band from ramp_end on reads 0.
    """
    time = _finite(time, "time")
    current = _finite(current, "current")
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal arrays of two points or more")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if not time[0] <= ramp_end < time[-1]:
        raise ValueError("the ramp must end inside the record")
    if target <= 0 or band <= 0:
        raise ValueError("target and band must be positive")
    outside = time[np.abs(current / target - 1) > band]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time[-1]:
        return float(time[-1] - ramp_end)
    return float(max(0.0, outside[-1] - ramp_end))


def fall_time(time, current, start, level):
    """Time from start until the current stays below level.

    A current still above level at the last point reads the whole stretch from start
    to the end of the record, which is then only a lower bound.
    """
    time = _finite(time, "time")
    current = _finite(current, "current")
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal arrays of two points or more")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if not time[0] <= start < time[-1]:
        raise ValueError("the start must lie inside the record")
    if level <= 0:
        raise ValueError("level must be positive")
    above = time[(current > level) & (time >= start)]
    if above.size == 0:
        return 0.0
    if above[-1] == time[-1]:
        return float(time[-1] - start)
    return float(above[-1] - start)


def _finite(values, name):
    return finite(values, name).astype(float)
