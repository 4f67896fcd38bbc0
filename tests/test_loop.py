import numpy as np
import pytest

from osalna import loop


def two_pole(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def split(gain, driving, driven):
    """Tv and Ti of a loop whose break sees impedance driving on the x side and driven on the y side."""
    # T = gm * (zx || zy) for a transconductor that senses y and drives x
    zx, zy = driving, driven
    gm = gain * (1 / zx + 1 / zy)
    tv = gm * zx + zx / zy
    ti = gm * zy + zy / zx
    return tv, ti


def test_double_injection_recovers_known_loop():
    freq = np.logspace(3, 9, 61)
    gain = two_pole(freq, 100.0, 1e5, 1e8)
    zx = 1e3 / (1 + 1j * freq / 1e7)
    zy = 1e4 + 0 * freq
    tv, ti = split(gain, zx, zy)
    assert np.allclose(loop.double_injection(tv, ti), gain, rtol=1e-9)


def test_double_injection_is_not_either_injection_alone():
    gain = np.array([10.0])
    tv, ti = split(gain, np.array([1e3]), np.array([1e4]))
    assert abs(tv[0] - 11.1) < 1e-9 and abs(ti[0] - 120.0) < 1e-9
    assert abs(loop.double_injection(tv, ti)[0] - 10.0) < 1e-9


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(3, 10, 2001)
    gain = two_pole(freq, 1000.0, 1e4, 1e7)
    # |T| = 1 near x = f/1e7 with x^2 (1 + x^2) = 1, so x = 0.786 and the margin is about 52 degrees
    crossing = freq[np.argmin(abs(abs(gain) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e4)) - np.degrees(np.arctan(crossing / 1e7))
    assert loop.phase_margin_deg(freq, gain) == pytest.approx(expected, abs=0.2)
    assert 51 < expected < 53


def test_phase_margin_single_pole_is_ninety():
    freq = np.logspace(2, 9, 701)
    assert loop.phase_margin_deg(freq, two_pole(freq, 1e3, 1e3, 1e15)) == pytest.approx(90.0, abs=0.1)


def test_phase_margin_catches_sign():
    freq = np.logspace(3, 10, 2001)
    gain = two_pole(freq, 1000.0, 1e4, 1e7)
    assert loop.phase_margin_deg(freq, -gain) < 0


def test_phase_margin_takes_the_worst_crossing():
    freq = np.logspace(3, 10, 3001)
    gain = two_pole(freq, 1000.0, 1e4, 1e7)
    resonance = 1 + 30 / (1 + 1j * 10 * (freq / 3e7 - 3e7 / freq))
    bumped = gain * resonance
    assert loop.phase_margin_deg(freq, bumped) < loop.phase_margin_deg(freq, gain) - 5


@pytest.mark.parametrize("freq, gain", [
    ([], []),
    ([1.0, 2.0], [np.nan, 1.0]),
    ([1.0, 2.0], [0.5, 0.1]),
    ([1.0, 2.0], [10.0, 5.0]),
    ([2.0, 1.0], [10.0, 0.1]),
])
def test_phase_margin_refuses_bad_input(freq, gain):
    with pytest.raises(ValueError):
        loop.phase_margin_deg(np.array(freq), np.array(gain))


def test_double_injection_refuses_ragged_input():
    with pytest.raises(ValueError):
        loop.double_injection([1.0, 2.0], [1.0])
