import numpy as np

from osalna.checks import finite


def double_injection(tv, ti):
    """Loop gain T from the voltage loop gain Tv and the current loop gain Ti.

    Tv = -v(x)/v(y) with the series source driving, Ti = i(x)/i(y) with the shunt source
    driving, where x is the side that drives the break and y the side that it drives.
    The closed loop goes as 1/(1 + T), so a negative-feedback loop has T > 0 at DC.
    """
    tv = _complex_array(tv, "tv")
    ti = _complex_array(ti, "ti")
    if tv.shape != ti.shape:
        raise ValueError(f"tv has {tv.size} points and ti {ti.size}")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin_deg(freq, gain):
    """Least phase margin over every unity crossing of |T|, in degrees.

    The phase is unwrapped from DC, where a negative-feedback loop sits near 0 degrees,
    and the margin at a crossing is 180 degrees plus that phase.
    """
    freq = np.asarray(freq, dtype=float)
    gain = _complex_array(gain, "gain")
    if freq.shape != gain.shape or freq.size < 2:
        raise ValueError("freq and gain must be equal arrays of two points or more")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below 1 at the lowest frequency, so it has no crossing to judge")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 90:
        # positive feedback at DC: count the phase from -180 so that the margin comes out negative
        phase -= 360
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1) | (magnitude[:-1] <= 1) & (magnitude[1:] > 1))[0]
    if crossings.size == 0:
        raise ValueError("the loop gain never falls to 1 within the sweep")
    margins = []
    for k in crossings:
        low, high = np.log(magnitude[k]), np.log(magnitude[k + 1])
        share = low / (low - high)
        margins.append(180.0 + phase[k] + share * (phase[k + 1] - phase[k]))
    return float(min(margins))


def _complex_array(values, name):
    return finite(values, name).astype(complex)
