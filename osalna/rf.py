import numpy as np

from osalna.checks import checked as _checked, finite as _finite

BOLTZMANN = 1.380649e-23  # J/K


def _scalar(value, name):
    array = _finite(value, name)
    if array.size != 1:
        raise ValueError(f"{name} must be a single number")
    return float(np.real(array.reshape(())))


def _frequency_axis(freq, values):
    freq = _finite(freq, "freq").astype(float)
    values = _checked(values, "values")
    if freq.ndim != 1:
        raise ValueError("freq must be one-dimensional")
    if values.ndim == 0 or values.shape[0] != freq.shape[0]:
        raise ValueError(f"values of shape {values.shape} do not match {freq.size} frequencies")
    return freq, values


def _scalar_or_array(result):
    return float(result) if np.ndim(result) == 0 else result


# LEVELS

def db20(x):
    """|x| in dB."""
    magnitude = np.abs(_checked(x, "x"))
    with np.errstate(divide="ignore"):
        return _scalar_or_array(20.0 * np.log10(magnitude))


def db10(p):
    """Power ratio in dB."""
    power = _checked(p, "p")
    if np.iscomplexobj(power) or (power < 0).any():
        raise ValueError("power must be real and non-negative")
    with np.errstate(divide="ignore"):
        return _scalar_or_array(10.0 * np.log10(power))


def dbm_from_vpeak(v, r=50.0):
    """Power of a sine of peak amplitude v into r, in dBm."""
    amplitude = np.abs(_checked(v, "v"))
    resistance = _scalar(r, "r")
    if resistance <= 0:
        raise ValueError("r must be positive")
    with np.errstate(divide="ignore"):
        return _scalar_or_array(10.0 * np.log10(amplitude**2 / (2.0 * resistance) / 1e-3))


# STABILITY

def _two_port(s):
    s = _finite(s, "s")
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"s must have shape (n, 2, 2), not {s.shape}")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    return s11, s12, s21, s22, s11 * s22 - s12 * s21


def rollett_k(s):
    """Rollett K per frequency; infinite for a unilateral two-port."""
    s11, s12, s21, s22, delta = _two_port(s)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / (2 * np.abs(s12 * s21))


def mu(s):
    """Edwards-Sinsky mu per frequency (input side)."""
    s11, s12, s21, s22, delta = _two_port(s)
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / denominator


# BANDS

def in_band(freq, values, fmin, fmax):
    """Values at fmin <= f <= fmax."""
    freq, values = _frequency_axis(freq, values)
    low, high = _scalar(fmin, "fmin"), _scalar(fmax, "fmax")
    if low > high:
        raise ValueError(f"band {low:g} to {high:g} is reversed")
    inside = (freq >= low) & (freq <= high)
    if not inside.any():
        raise ValueError(f"no point between {low:g} and {high:g}")
    return values[inside]


def _real_band(freq, values, fmin, fmax):
    band = in_band(freq, values, fmin, fmax)
    if np.iscomplexobj(band):
        raise ValueError("a worst case needs real values, so take dB or magnitude first")
    return band


def band_worst_max(freq, values, fmin, fmax):
    """Largest value in the band (S11 in dB)."""
    return float(np.max(_real_band(freq, values, fmin, fmax)))


def band_worst_min(freq, values, fmin, fmax):
    """Smallest value in the band (K, mu)."""
    return float(np.min(_real_band(freq, values, fmin, fmax)))


def least_point(freq, values):
    """Smallest value over the whole sweep and its frequency; the lower frequency wins a tie."""
    freq, values = _frequency_axis(freq, values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be one-dimensional and not empty")
    if np.iscomplexobj(values):
        raise ValueError("a least value needs real values, so take dB or magnitude first")
    index = int(np.argmin(values))
    return float(values[index]), float(freq[index])


def rejection_db(freq, s21_db, f0, fmin, fmax):
    """S21 at f0 less the greatest S21 from fmin to fmax, in dB."""
    return value_at(freq, s21_db, f0) - band_worst_max(freq, s21_db, fmin, fmax)


def value_at(freq, values, f0):
    """Linear interpolation at f0 inside the swept range."""
    freq, values = _frequency_axis(freq, values)
    if values.ndim != 1:
        raise ValueError("values must be one-dimensional")
    target = _scalar(f0, "f0")
    if freq.size > 1 and not (np.diff(freq) > 0).all():
        raise ValueError("freq must be strictly increasing")
    if target < freq[0] or target > freq[-1]:
        raise ValueError(f"{target:g} is outside {freq[0]:g} to {freq[-1]:g}")
    result = np.interp(target, freq, values)
    return complex(result) if np.iscomplexobj(result) else float(result)


# NOISE

def noise_figure_db(out_noise_v2, gain, rs=50.0, t0=290.0):
    """NF against a source at t0 from the output noise of a circuit with a noiseless source resistor."""
    noise = _finite(out_noise_v2, "out_noise_v2")
    transfer = np.abs(_finite(gain, "gain"))
    resistance, temperature = _scalar(rs, "rs"), _scalar(t0, "t0")
    if np.iscomplexobj(noise) or (noise < 0).any():
        raise ValueError("out_noise_v2 must be real and non-negative")
    if noise.shape != transfer.shape and transfer.size != 1 and noise.size != 1:
        raise ValueError(f"out_noise_v2 {noise.shape} and gain {transfer.shape} do not match")
    if (transfer == 0).any():
        raise ValueError("gain is zero")
    if resistance <= 0 or temperature <= 0:
        raise ValueError("rs and t0 must be positive")
    source_noise = 4 * BOLTZMANN * temperature * resistance * transfer**2
    return _scalar_or_array(10.0 * np.log10(1.0 + noise / source_noise))


# SPECTRUM

def _cubic_resample(grid, time, signal):
    """Piecewise cubic Hermite interpolation with three-point slopes.

    Linear interpolation leaves spurs near -75 dBc at 200 points a cycle, close to the IM3
    level of a good LNA, so the slopes are taken from the parabola through each point's
    neighbours instead.
    """
    step = np.diff(time)
    secant = np.diff(signal) / step
    slope = np.empty_like(signal)
    slope[0], slope[-1] = secant[0], secant[-1]
    slope[1:-1] = (step[1:] * secant[:-1] + step[:-1] * secant[1:]) / (step[:-1] + step[1:])

    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    h = step[index]
    u = (grid - time[index]) / h
    h00 = (1 + 2 * u) * (1 - u) ** 2
    h10 = u * (1 - u) ** 2
    h01 = u**2 * (3 - 2 * u)
    h11 = u**2 * (u - 1)
    return (h00 * signal[index] + h10 * h * slope[index]
            + h01 * signal[index + 1] + h11 * h * slope[index + 1])


def _waveform(t, v):
    time = _finite(t, "t").astype(float)
    signal = _finite(v, "v")
    if np.iscomplexobj(signal):
        raise ValueError("v must be real")
    signal = signal.astype(float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise ValueError(f"t {time.shape} and v {signal.shape} do not match")
    if time.size < 2 or not (np.diff(time) > 0).all():
        raise ValueError("t must hold at least two strictly increasing points")
    return time, signal


def _record_spectrum(time, signal, start, length, points=None):
    """Peak amplitude per bin of the record from start to start + length.

    points defaults to the record's length over its median step. Where the simulator
    stepped uniformly and the record starts on one of its points, the grid then falls
    on the simulated points themselves and the resampling adds no error.
    """
    inside = (time >= start - 1e-9 * length) & (time <= start + length * (1 + 1e-9))
    if points is None:
        steps = np.diff(time[inside])
        if steps.size == 0:
            raise ValueError("too few points for a spectrum")
        points = int(round(length / float(np.median(steps))))
    points = int(points)
    if points < 4:
        raise ValueError("too few points for a spectrum")

    # uniform grid without its end point, so the record repeats exactly
    grid = start + np.arange(points) * (length / points)
    samples = _cubic_resample(grid, time, signal)

    amplitude = np.abs(np.fft.rfft(samples)) / points
    amplitude[1:] *= 2.0
    if points % 2 == 0:
        amplitude[-1] /= 2.0
    freq = np.arange(amplitude.size) / length
    return freq, amplitude


def spectrum(t, v, f_res, points=None):
    """Peak amplitude per bin of the last whole periods of f_res, resampled onto a uniform grid.

    The record is coherent, so no window is applied. points sets the grid size and defaults
    to the record's length over its median step.
    """
    time, signal = _waveform(t, v)
    resolution = _scalar(f_res, "f_res")
    if resolution <= 0:
        raise ValueError("f_res must be positive")

    period = 1.0 / resolution
    periods = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods < 1:
        raise ValueError(f"record of {time[-1] - time[0]:g} s is shorter than one period of {resolution:g} Hz")
    length = periods * period

    # A last step shorter than the others is ngspice landing on tstop off its own grid.
    # Where the record keeps its length without it, it ends on the point before.
    steps = np.diff(time)
    if (steps.size > 1 and steps[-1] < (1 - 1e-3) * np.median(steps)
            and time[-2] - time[0] >= length * (1 - 1e-9)):
        time, signal = time[:-1], signal[:-1]
    start = max(time[-1] - length, time[0])
    return _record_spectrum(time, signal, start, length, points)


def tone_amplitude(freq, amp, f):
    """Amplitude in the bin nearest f."""
    freq, amp = _frequency_axis(freq, amp)
    target = _scalar(f, "f")
    if freq.size < 2:
        raise ValueError("a spectrum needs at least two bins")
    half_bin = 0.5 * (freq[1] - freq[0])
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > half_bin * (1 + 1e-9):
        raise ValueError(f"no bin within half a bin of {target:g} Hz")
    return float(np.abs(amp[index]))


# LINEARITY

def iip3_dbm(pin_dbm_per_tone, p_fund_dbm, p_im3_dbm):
    """IIP3 from one input level."""
    pin = _finite(pin_dbm_per_tone, "pin_dbm_per_tone")
    fundamental = _finite(p_fund_dbm, "p_fund_dbm")
    im3 = _checked(p_im3_dbm, "p_im3_dbm")
    return _scalar_or_array(pin + (fundamental - im3) / 2.0)


def iip3_from_two_tone(t, vout, f1, f2, pin_dbm, rl=50.0, f_res=None):
    """IIP3 in dBm from a two-tone transient, the worse of the lower and upper IM3 sides."""
    low, high = sorted((_scalar(f1, "f1"), _scalar(f2, "f2")))
    if low <= 0 or high == low:
        raise ValueError("the two tones must be positive and distinct")
    spacing = high - low
    resolution = spacing if f_res is None else _scalar(f_res, "f_res")
    for tone in (low, high):
        multiple = tone / resolution
        if abs(multiple - round(multiple)) > 1e-6 * max(1.0, multiple):
            raise ValueError(f"tone {tone:g} Hz is not a multiple of {resolution:g} Hz, so the record is not coherent")

    freq, amp = spectrum(t, vout, resolution)
    pin = _scalar(pin_dbm, "pin_dbm")

    def power(f):
        return dbm_from_vpeak(tone_amplitude(freq, amp, f), rl)

    lower = iip3_dbm(pin, power(low), power(2 * low - high))
    upper = iip3_dbm(pin, power(high), power(2 * high - low))
    return min(lower, upper)


def p1db_dbm(pin_dbm, pout_dbm, small_signal_points=3):
    """Input 1 dB compression point of a power sweep.

    The small-signal gain is the mean gain of the lowest-power points; the crossing of
    1 dB below it is interpolated linearly in input power.
    """
    pin = _finite(pin_dbm, "pin_dbm").astype(float)
    pout = _finite(pout_dbm, "pout_dbm").astype(float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise ValueError(f"pin {pin.shape} and pout {pout.shape} do not match")
    if pin.size <= small_signal_points:
        raise ValueError(f"a sweep needs more than {small_signal_points} points")

    order = np.argsort(pin, kind="stable")
    pin, pout = pin[order], pout[order]
    if not (np.diff(pin) > 0).all():
        raise ValueError("input powers repeat")

    gain = pout - pin
    drop = np.mean(gain[:small_signal_points]) - gain
    compressed = np.nonzero(drop >= 1.0)[0]
    compressed = compressed[compressed >= small_signal_points]
    if compressed.size == 0:
        raise ValueError("the sweep never compresses by 1 dB")

    index = int(compressed[0])
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def staircase_tone(t, v, f, dwells, record_periods):
    """Peak amplitude at f of each level of a tone that steps from one level to the next.

    Level k is held for dwells[k] seconds, the first from t = 0, and is read over its
    last record_periods periods of f, so the start of every level is left out.
    """
    time, signal = _waveform(t, v)
    tone = _scalar(f, "f")
    holds = _finite(dwells, "dwells").astype(float).reshape(-1)
    periods = int(record_periods)
    if tone <= 0 or periods < 1 or (holds <= 0).any():
        raise ValueError("f, dwells and record_periods must be positive")
    length = periods / tone
    if (holds < length * (1 - 1e-9)).any():
        raise ValueError(f"a record of {periods} periods is longer than the shortest dwell of {holds.min():g} s")
    ends = np.cumsum(holds)
    if time[0] > ends[0] - length or time[-1] < ends[-1] * (1 - 1e-9):
        raise ValueError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not {holds.size} levels "
                         f"to {ends[-1]:g} s")

    amplitudes = []
    for end in ends:
        _, amplitude = _record_spectrum(time, signal, end - length, length)
        amplitudes.append(amplitude[periods])
    return np.array(amplitudes)
