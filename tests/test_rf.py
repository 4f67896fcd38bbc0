import math

import numpy as np
import pytest

from osalna import rf

K_BOLTZMANN = 1.380649e-23


def two_port(s11, s12, s21, s22, points=3):
    s = np.array([[s11, s12], [s21, s22]], dtype=complex)
    return np.repeat(s[None, :, :], points, axis=0)


# LEVELS

def test_levels():
    assert rf.db20(10.0) == pytest.approx(20.0)
    assert rf.db20(-0.5j) == pytest.approx(-6.0206, abs=1e-4)
    assert rf.db10(np.array([2.0, 100.0])) == pytest.approx([3.0103, 20.0], abs=1e-4)
    assert rf.dbm_from_vpeak(1.0) == pytest.approx(10.0)  # 10 mW
    assert rf.dbm_from_vpeak(math.sqrt(2) * 0.2236068, r=50.0) == pytest.approx(0.0, abs=1e-5)
    assert rf.dbm_from_vpeak(1.0, r=100.0) == pytest.approx(10.0 - 3.0103, abs=1e-4)


@pytest.mark.parametrize("function", [rf.db20, rf.db10, rf.dbm_from_vpeak])
def test_levels_reject_bad_input(function):
    for bad in ([], [1.0, math.nan], None):
        with pytest.raises(ValueError):
            function(bad)


# STABILITY

def test_matched_3db_attenuator():
    a = 1 / math.sqrt(2)
    s = two_port(0, a, a, 0)
    assert rf.rollett_k(s) == pytest.approx([1.25] * 3)  # (1 + a^4) / (2 a^2)
    assert rf.mu(s) == pytest.approx([2.0] * 3)  # 1 / a^2


def test_unilateral_amplifier():
    s = two_port(0.5, 0, 4.0, -0.25j)
    assert np.isinf(rf.rollett_k(s)).all()
    assert rf.mu(s) == pytest.approx([4.0] * 3)  # 1 / |S22|


def test_potentially_unstable():
    s = two_port(0.9, 0.1, 5.0, 0.9)
    # delta = 0.81 - 0.5 = 0.31
    assert rf.rollett_k(s) == pytest.approx([(1 - 0.81 - 0.81 + 0.31**2) / 1.0] * 3)
    assert rf.mu(s) == pytest.approx([0.19 / (abs(0.9 - 0.31 * 0.9) + 0.5)] * 3)
    assert (rf.rollett_k(s) < 1).all()


def test_stability_rejects_bad_shape_and_nan():
    with pytest.raises(ValueError):
        rf.rollett_k(np.zeros((3, 2, 3)))
    with pytest.raises(ValueError):
        rf.mu(np.zeros((0, 2, 2)))
    s = two_port(0.1, 0.1, 2, 0.1)
    s[1, 0, 0] = np.nan
    with pytest.raises(ValueError):
        rf.rollett_k(s)


# BANDS

FREQ = np.array([5.70, 5.725, 5.76, 5.80, 5.84, 5.875, 5.90]) * 1e9
BAND = (5.725e9, 5.875e9)


@pytest.mark.parametrize("position", [1, 3, 5])
@pytest.mark.parametrize("worst, other", [(-9.0, -20.0), (-20.0, -30.0)])
def test_worst_max_in_band(position, worst, other):
    values = np.full(FREQ.size, other)
    values[2] = other - 1.0
    values[position] = worst
    values[0] = values[-1] = 0.0  # out of band, larger than all
    assert rf.band_worst_max(FREQ, values, *BAND) == worst


@pytest.mark.parametrize("position", [1, 3, 5])
def test_worst_min_in_band(position):
    values = np.full(FREQ.size, 2.0)
    values[4] = 1.5
    values[position] = 1.1
    values[0] = values[-1] = 0.5
    assert rf.band_worst_min(FREQ, values, *BAND) == 1.1


def test_worst_of_two_unequal_values_both_orders():
    freq = np.array([1.0, 2.0])
    assert rf.band_worst_max(freq, [-10.0, -12.0], 1.0, 2.0) == -10.0
    assert rf.band_worst_max(freq, [-12.0, -10.0], 1.0, 2.0) == -10.0
    assert rf.band_worst_min(freq, [1.3, 1.1], 1.0, 2.0) == 1.1
    assert rf.band_worst_min(freq, [1.1, 1.3], 1.0, 2.0) == 1.1


def test_band_edges_inclusive_and_outside_excluded():
    values = np.arange(FREQ.size, dtype=float)
    assert list(rf.in_band(FREQ, values, *BAND)) == [1.0, 2.0, 3.0, 4.0, 5.0]
    just_outside = np.array([5.725e9 - 1.0, 5.8e9, 5.875e9 + 1.0])
    assert list(rf.in_band(just_outside, [9.0, 1.0, 9.0], *BAND)) == [1.0]


def test_band_failures():
    with pytest.raises(ValueError):
        rf.in_band(FREQ, np.zeros(FREQ.size), 6.0e9, 7.0e9)
    with pytest.raises(ValueError):
        rf.in_band(FREQ, np.zeros(FREQ.size - 1), *BAND)
    with pytest.raises(ValueError):
        rf.band_worst_max([], [], *BAND)
    with pytest.raises(ValueError):
        rf.band_worst_min(FREQ, np.where(FREQ == 5.8e9, np.nan, 1.0), *BAND)
    with pytest.raises(ValueError):
        rf.in_band(FREQ, np.zeros(FREQ.size), BAND[1], BAND[0])
    with pytest.raises(ValueError):
        rf.band_worst_max(FREQ, np.full(FREQ.size, 0.1j), *BAND)


def test_value_at():
    freq = np.array([1e9, 2e9, 4e9])
    values = np.array([10.0, 20.0, 0.0])
    assert rf.value_at(freq, values, 1.5e9) == pytest.approx(15.0)
    assert rf.value_at(freq, values, 3e9) == pytest.approx(10.0)
    assert rf.value_at(freq, values, 4e9) == pytest.approx(0.0)
    for outside in (0.99e9, 4.01e9):
        with pytest.raises(ValueError):
            rf.value_at(freq, values, outside)
    with pytest.raises(ValueError):
        rf.value_at(freq, values[:2], 1.5e9)


# NOISE FIGURE

def test_noiseless_circuit_is_0_db():
    assert rf.noise_figure_db(0.0, 3.0) == 0.0


def test_shunt_resistor_is_3_db():
    # 50 ohm shunt on a 50 ohm source at 290 K: gain 1/2, R's noise divided by Rs || R
    rs = r = 50.0
    gain = r / (rs + r)
    out_noise = 4 * K_BOLTZMANN * 290.0 * r * (rs / (rs + r)) ** 2
    assert rf.noise_figure_db(out_noise, gain) == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_scales_with_rs_and_t0():
    out_noise = 4 * K_BOLTZMANN * 290.0 * 50.0
    assert rf.noise_figure_db(out_noise, 1.0) == pytest.approx(3.0103, abs=1e-4)
    assert rf.noise_figure_db(out_noise, 1.0, rs=100.0) == pytest.approx(10 * math.log10(1.5), abs=1e-4)
    assert rf.noise_figure_db(out_noise, 1.0, t0=580.0) == pytest.approx(10 * math.log10(1.5), abs=1e-4)
    assert rf.noise_figure_db(np.array([0.0, out_noise]), np.array([2.0, 1.0])) == pytest.approx([0.0, 3.0103], abs=1e-4)


def test_noise_figure_failures():
    for noise, gain in (([], []), (math.nan, 1.0), (1e-18, 0.0), (-1e-18, 1.0), (np.ones(3), np.ones(2))):
        with pytest.raises(ValueError):
            rf.noise_figure_db(noise, gain)


# SPECTRUM AND IIP3

F_RES = 10e6
F1, F2 = 579 * F_RES, 580 * F_RES  # 5.79 and 5.80 GHz, 10 MHz apart


def time_points(periods=2, per_cycle=64, uniform=False, seed=1):
    """Transient-like time points: ngspice steps that vary by a factor of 2."""
    step = 1.0 / (F2 * per_cycle)
    count = int(periods / F_RES / step * 1.5) + 10
    rng = np.random.default_rng(seed)
    steps = np.full(count, step) if uniform else step * rng.uniform(0.5, 1.0, count)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= periods / F_RES + 0.3 / F_RES]


def cubic(v, a1, a3):
    return a1 * v + a3 * v**3


def test_spectrum_of_two_tones():
    t = time_points(uniform=True)
    v = 0.3 + 0.2 * np.cos(2 * np.pi * F1 * t) + 0.05 * np.sin(2 * np.pi * F2 * t + 0.4)
    freq, amp = rf.spectrum(t, v, F_RES)
    assert freq[1] - freq[0] == pytest.approx(F_RES / 2)
    assert rf.tone_amplitude(freq, amp, 0.0) == pytest.approx(0.3, rel=1e-3)
    assert rf.tone_amplitude(freq, amp, F1) == pytest.approx(0.2, rel=2e-3)
    assert rf.tone_amplitude(freq, amp, F2) == pytest.approx(0.05, rel=2e-3)
    assert rf.tone_amplitude(freq, amp, F1 + F_RES / 2) < 1e-4


@pytest.mark.parametrize("uniform", [True, False])
def test_iip3_of_cubic_matches_hand_value(uniform):
    a1, a3 = 5.0, -0.5
    amplitude_iip3 = math.sqrt(4 / 3 * abs(a1 / a3))
    x = 0.05
    amplitude = x * amplitude_iip3
    t = time_points(per_cycle=200, uniform=uniform)
    vin = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    vout = cubic(vin, a1, a3)
    pin = rf.dbm_from_vpeak(amplitude)

    iip3 = rf.iip3_from_two_tone(t, vout, F1, F2, pin)

    # the fundamental compresses by 1 - 3 x^2, which shifts the extrapolation
    exact = rf.dbm_from_vpeak(amplitude_iip3) + 10 * math.log10(1 - 3 * x**2)
    assert iip3 == pytest.approx(exact, abs=0.005)
    assert iip3 == pytest.approx(rf.dbm_from_vpeak(amplitude_iip3), abs=0.05)
    assert rf.iip3_from_two_tone(t, vout, F2, F1, pin) == pytest.approx(iip3, abs=1e-9)


@pytest.mark.parametrize("upper_side", [False, True])
def test_iip3_takes_the_worse_side(upper_side):
    t = time_points(per_cycle=100, uniform=True)
    tone_in = 0.01
    vout = tone_in * 10 * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    weak, strong = 1e-4, 1e-3
    im3_low, im3_high = (weak, strong) if upper_side else (strong, weak)
    vout += im3_low * np.cos(2 * np.pi * (2 * F1 - F2) * t)
    vout += im3_high * np.cos(2 * np.pi * (2 * F2 - F1) * t)
    pin = rf.dbm_from_vpeak(tone_in)
    expected = pin + 20 * math.log10(0.1 / strong) / 2
    assert rf.iip3_from_two_tone(t, vout, F1, F2, pin) == pytest.approx(expected, abs=0.01)


def simulator_points(stop, step, seed=2):
    """ngspice-like time points: a few growing start-up steps, then uniform steps, and a
    last short step onto stop."""
    rng = np.random.default_rng(seed)
    start_up = np.cumsum(step * np.sort(rng.uniform(0.01, 0.9, 6)))
    uniform = start_up[-1] + step * np.arange(1, int((stop - start_up[-1]) / step) + 1)
    t = np.concatenate([[0.0], start_up, uniform])
    return np.append(t[t < stop - 1e-6 * step], stop)


def test_uniform_steps_are_not_resampled():
    # 16 points a cycle of the upper tone, where cubic resampling between the simulated
    # points would leave spurs near the IM3 level
    a1, a3 = 5.0, -0.5
    amplitude_iip3 = math.sqrt(4 / 3 * abs(a1 / a3))
    x = 0.01
    amplitude = x * amplitude_iip3
    t = simulator_points(2.3 / F_RES, 1.0 / (F_RES * 9280))
    vout = cubic(amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t + 1.0)), a1, a3)
    pin = rf.dbm_from_vpeak(amplitude)
    exact = rf.dbm_from_vpeak(amplitude_iip3) + 10 * math.log10(1 - 3 * x**2)
    assert rf.iip3_from_two_tone(t, vout, F1, F2, pin, f_res=F_RES / 2) == pytest.approx(exact, abs=0.002)


def test_short_last_step_keeps_whole_periods():
    t = simulator_points(2 / F_RES, 1 / (F_RES * 1000))
    freq, amp = rf.spectrum(t, np.cos(2 * np.pi * 20 * F_RES * t), F_RES)
    assert freq[1] == pytest.approx(F_RES / 2)
    assert rf.tone_amplitude(freq, amp, 20 * F_RES) == pytest.approx(1.0, rel=1e-3)


def test_spectrum_of_an_odd_point_count():
    t = np.arange(1002) / (F_RES * 1001)
    v = 0.1 + 0.4 * np.cos(2 * np.pi * 300 * F_RES * t) + 0.2 * np.cos(2 * np.pi * 500 * F_RES * t)
    freq, amp = rf.spectrum(t, v, F_RES)
    assert amp.size == 501
    assert rf.tone_amplitude(freq, amp, 0.0) == pytest.approx(0.1, rel=1e-9)
    assert rf.tone_amplitude(freq, amp, 300 * F_RES) == pytest.approx(0.4, rel=1e-9)
    assert rf.tone_amplitude(freq, amp, 500 * F_RES) == pytest.approx(0.2, rel=1e-9)


def test_iip3_dbm():
    assert rf.iip3_dbm(-30.0, -14.0, -74.0) == pytest.approx(0.0)
    assert rf.iip3_dbm(-30.0, -74.0, -14.0) == pytest.approx(-60.0)


def test_spectrum_failures():
    t = time_points(periods=2)
    v = np.cos(2 * np.pi * F1 * t)
    short = t < 0.9 / F_RES
    with pytest.raises(ValueError):
        rf.spectrum(t[short], v[short], F_RES)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        rf.spectrum(t, bad, F_RES)
    with pytest.raises(ValueError):
        rf.spectrum([], [], F_RES)
    with pytest.raises(ValueError):
        rf.spectrum(t, v[:-1], F_RES)
    with pytest.raises(ValueError):
        rf.spectrum(t[::-1], v, F_RES)


def test_missing_tone_fails():
    t = time_points(periods=1, per_cycle=8, uniform=True)
    freq, amp = rf.spectrum(t, np.cos(2 * np.pi * F1 * t), F_RES)
    with pytest.raises(ValueError):
        rf.tone_amplitude(freq, amp, freq[-1] + F_RES)
    with pytest.raises(ValueError):
        rf.tone_amplitude([], [], F1)
    with pytest.raises(ValueError):
        rf.iip3_from_two_tone(t, np.cos(2 * np.pi * F1 * t), F1, F1 + 1200 * F_RES, 0.0, f_res=F_RES)


def test_incoherent_tones_fail():
    t = time_points(periods=2)
    with pytest.raises(ValueError):
        rf.iip3_from_two_tone(t, np.cos(2 * np.pi * F1 * t), 5.79e9, 5.81e9, -30.0)


# COMPRESSION

def test_p1db_of_cubic():
    a1, a3 = 5.0, -0.5
    amplitude_p1db = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(a1 / a3))
    amplitude = np.geomspace(0.01, 3.0, 400)
    fundamental = a1 * amplitude + 0.75 * a3 * amplitude**3
    pin = rf.dbm_from_vpeak(amplitude)
    pout = rf.dbm_from_vpeak(fundamental)
    assert rf.p1db_dbm(pin, pout) == pytest.approx(rf.dbm_from_vpeak(amplitude_p1db), abs=0.02)
    order = np.arange(pin.size)[::-1]
    assert rf.p1db_dbm(pin[order], pout[order]) == pytest.approx(rf.p1db_dbm(pin, pout))


def test_p1db_interpolates():
    pin = np.array([-30.0, -25.0, -20.0, -15.0, -10.0])
    pout = pin + np.array([15.0, 15.0, 15.0, 14.5, 13.5])
    assert rf.p1db_dbm(pin, pout) == pytest.approx(-12.5)


def test_p1db_failures():
    pin = np.linspace(-40, 0, 9)
    with pytest.raises(ValueError):
        rf.p1db_dbm(pin, pin + 15.0)
    with pytest.raises(ValueError):
        rf.p1db_dbm(pin, pin[:-1])
    with pytest.raises(ValueError):
        rf.p1db_dbm([], [])
    pout = pin + 15.0
    pout[3] = np.nan
    with pytest.raises(ValueError):
        rf.p1db_dbm(pin, pout)


# LEAST POINT AND REJECTION

def test_least_point():
    freq = np.array([3e9, 4e9, 5e9, 6e9])
    assert rf.least_point(freq, [2.6, 2.1, 2.3, 2.5]) == (2.1, 4e9)
    assert rf.least_point(freq, [2.6, 2.3, 2.1, 2.5]) == (2.1, 5e9)
    assert rf.least_point(freq[:2], [1.0, 2.0]) == (1.0, 3e9)
    assert rf.least_point(freq[:2], [2.0, 1.0]) == (1.0, 4e9)
    assert rf.least_point(freq[:3], [1.5, 1.5, 1.7]) == (1.5, 3e9)  # a tie keeps the lower frequency


def test_least_point_failures():
    freq = np.array([3e9, 4e9, 5e9])
    for values in ([], [1.0, math.nan, 2.0], [1.0, 2.0], [1j, 2.0, 3.0], np.ones((3, 2)), ["a", "b", "c"]):
        with pytest.raises(ValueError):
            rf.least_point(freq, values)


REJECTION_FREQ = np.array([0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 5.8]) * 1e9


@pytest.mark.parametrize("low_band", [[7.0, 1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0, 7.0], [1.0, 2.0, 7.0, 3.0, 0.0]])
def test_rejection_takes_the_greatest_s21_below_the_band(low_band):
    s21_db = np.array(low_band + [12.0, 15.0])  # 3 GHz is outside the low band and higher than all of it
    assert rf.rejection_db(REJECTION_FREQ, s21_db, 5.8e9, 0.5e9, 2.5e9) == pytest.approx(8.0)


def test_rejection_sign_and_interpolation():
    s21_db = np.array([-2.0, -1.0, -3.0, -4.0, -5.0, 0.0, 14.0])
    assert rf.rejection_db(REJECTION_FREQ, s21_db, 5.8e9, 0.5e9, 2.5e9) == pytest.approx(15.0)
    # 4.4 GHz lies halfway from 3 to 5.8 GHz, so S21 there is 7 dB
    assert rf.rejection_db(REJECTION_FREQ, s21_db, 4.4e9, 0.5e9, 2.5e9) == pytest.approx(8.0)
    gainless = np.array([10.0, 10.0, 10.0, 10.0, 10.0, 0.0, 4.0])
    assert rf.rejection_db(REJECTION_FREQ, gainless, 5.8e9, 0.5e9, 2.5e9) == pytest.approx(-6.0)


def test_rejection_failures():
    s21_db = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 15.0])
    with pytest.raises(ValueError):
        rf.rejection_db(REJECTION_FREQ, s21_db, 6.0e9, 0.5e9, 2.5e9)  # f0 beyond the sweep
    with pytest.raises(ValueError):
        rf.rejection_db(REJECTION_FREQ, s21_db, 5.8e9, 0.1e9, 0.4e9)  # no point in the band
    with pytest.raises(ValueError):
        rf.rejection_db(REJECTION_FREQ, s21_db, 5.8e9, 2.5e9, 0.5e9)  # band reversed
    with pytest.raises(ValueError):
        rf.rejection_db(REJECTION_FREQ, s21_db[:-1], 5.8e9, 0.5e9, 2.5e9)
    garbled = s21_db.copy()
    garbled[2] = math.nan
    with pytest.raises(ValueError):
        rf.rejection_db(REJECTION_FREQ, garbled, 5.8e9, 0.5e9, 2.5e9)
    with pytest.raises(ValueError):
        rf.rejection_db(REJECTION_FREQ, s21_db * (1 + 1j), 5.8e9, 0.5e9, 2.5e9)


# STAIRCASE

F0 = 5.8e9
DWELL = 15 / F0


def staircase(amplitudes, dwells=None, settle=0.0, step_fraction=1 / 40, seed=3):
    """A tone stepped to each amplitude at the end of each dwell, on varying time points.

    settle adds a decaying error at the start of each level, with that time constant.
    """
    dwells = np.full(len(amplitudes), DWELL) if dwells is None else np.asarray(dwells)
    ends = np.cumsum(dwells)
    step = step_fraction / F0
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.5, 1.0, int(ends[-1] / step * 2)))])
    t = np.append(t[t < ends[-1]], ends[-1])
    level = np.minimum(np.searchsorted(ends, t, side="right"), len(amplitudes) - 1)
    envelope = np.asarray(amplitudes)[level]
    if settle:
        starts = np.concatenate([[0.0], ends[:-1]])
        envelope = envelope * (1 - 0.5 * np.exp(-(t - starts[level]) / settle))
    return t, envelope * np.sin(2 * np.pi * F0 * t + 0.3)


def test_staircase_reads_every_level():
    amplitudes = [0.01, 0.02, 0.04, 0.03]
    dwells = np.full(4, DWELL)
    t, v = staircase(amplitudes)
    assert rf.staircase_tone(t, v, F0, dwells, 6) == pytest.approx(amplitudes, rel=1e-4)
    t, v = staircase(amplitudes[::-1])
    assert rf.staircase_tone(t, v, F0, dwells, 6) == pytest.approx(amplitudes[::-1], rel=1e-4)


def test_staircase_with_unequal_dwells():
    amplitudes = [0.01, 0.02, 0.04]
    for periods in ([8, 20, 12], [20, 8, 12]):
        dwells = np.array(periods) / F0
        t, v = staircase(amplitudes, dwells)
        assert rf.staircase_tone(t, v, F0, dwells, 6) == pytest.approx(amplitudes, rel=1e-4)
        # the same record read with the dwells in the other order lands across the steps
        assert rf.staircase_tone(t, v, F0, dwells[::-1], 6) != pytest.approx(amplitudes, rel=1e-2)


def test_staircase_leaves_out_the_start_of_each_level():
    amplitudes = [0.01, 0.1, 0.3]
    t, v = staircase(amplitudes, settle=0.8 / F0)
    # 9 periods after a time constant of 0.8 period: e^-11 of the error is left
    dwells = np.full(3, DWELL)
    assert rf.staircase_tone(t, v, F0, dwells, 6) == pytest.approx(amplitudes, rel=1e-3)
    whole = rf.staircase_tone(t, v, F0, dwells, 15)
    assert (whole < 0.99 * np.array(amplitudes)).all()


def test_staircase_p1db():
    # a cubic's fundamental at each level, read back through the staircase
    a1, a3 = 5.0, -0.5
    inputs = np.geomspace(0.02, 2.0, 12)
    t, v = staircase(a1 * inputs + 0.75 * a3 * inputs**3)
    pout = rf.dbm_from_vpeak(rf.staircase_tone(t, v, F0, np.full(inputs.size, DWELL), 6))
    direct = rf.dbm_from_vpeak(a1 * inputs + 0.75 * a3 * inputs**3)
    pin = rf.dbm_from_vpeak(inputs)
    assert rf.p1db_dbm(pin, pout) == pytest.approx(rf.p1db_dbm(pin, direct), abs=0.005)


def test_staircase_failures():
    t, v = staircase([0.01, 0.02, 0.04])
    dwells = np.full(3, DWELL)
    with pytest.raises(ValueError):
        rf.staircase_tone(t, v, F0, np.full(4, DWELL), 6)  # one level more than simulated
    with pytest.raises(ValueError):
        rf.staircase_tone(t, v, F0, dwells, 16)  # record longer than the dwell
    with pytest.raises(ValueError):
        rf.staircase_tone(t, v, F0, [DWELL, 5 / F0, DWELL], 6)  # one dwell shorter than the record
    with pytest.raises(ValueError):
        rf.staircase_tone(t[t > DWELL / 2], v[t > DWELL / 2], F0, dwells, 12)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        rf.staircase_tone(t, bad, F0, dwells, 6)
    with pytest.raises(ValueError):
        rf.staircase_tone(t, v[:-1], F0, dwells, 6)
    with pytest.raises(ValueError):
        rf.staircase_tone([], [], F0, dwells, 6)
    with pytest.raises(ValueError):
        rf.staircase_tone(t, v, F0, [], 6)
    for bad_argument in ((0.0, dwells, 6), (F0, -dwells, 6), (F0, dwells, 0), (F0, [DWELL, np.nan, DWELL], 6)):
        with pytest.raises(ValueError):
            rf.staircase_tone(t, v, *bad_argument)
