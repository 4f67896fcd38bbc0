import numpy as np
import pytest

from osalna import bias
from osalna.trim import I0


def test_target_is_ptat():
    assert bias.ptat_target(27.0) == pytest.approx(I0)
    assert bias.ptat_target(-40.0) == pytest.approx(I0 * 233.15 / 300.15)
    assert bias.ptat_target(85.0) / bias.ptat_target(-40.0) == pytest.approx(358.15 / 233.15)


def test_worst_error_on_a_known_grid():
    celsius = np.array([-40.0, 27.0, 85.0])
    current = bias.ptat_target(celsius) * np.array([1.01, 0.98, 1.03])
    error, index = bias.worst_error(celsius, current)
    assert error == pytest.approx(0.03) and index == 2


@pytest.mark.parametrize("scale, where", [
    ([0.95, 1.01, 1.02], 0),
    ([1.02, 1.01, 0.95], 2),
    ([1.01, 1.04, 0.99], 1),
    ([1.04, 0.97, 1.0], 0),
    ([0.97, 1.04, 1.0], 1),
])
def test_worst_error_picks_the_largest_in_either_sign_and_order(scale, where):
    celsius = np.array([-40.0, 27.0, 85.0])
    _, index = bias.worst_error(celsius, bias.ptat_target(celsius) * np.array(scale))
    assert index == where


def test_worst_error_uses_the_temperature_of_each_point():
    # a current fixed at I0 is 14.5% below target at 85 C, not 0%
    error, index = bias.worst_error([27.0, 85.0], [I0, I0])
    assert index == 1 and error == pytest.approx(1 - 300.15 / 358.15)


def test_settle_time_after_ramp():
    time = np.linspace(0, 40e-6, 4001)
    current = 1 - np.exp(-np.maximum(time - 1e-6, 0) / 2e-6)
    # within 5% once exp(-t/tau) < 0.05, that is 2 us x ln(20) after the ramp
    assert bias.settle_time(time, current, 1.0, 1e-6) == pytest.approx(2e-6 * np.log(20), abs=2e-8)


def test_settle_time_counts_the_last_excursion():
    time = np.linspace(0, 40e-6, 401)
    current = np.ones_like(time)
    current[time < 0.5e-6] = 0.0
    current[(time > 10e-6) & (time < 12e-6)] = 0.9
    assert bias.settle_time(time, current, 1.0, 1e-6) == pytest.approx(10.9e-6, abs=1e-9)


def test_settle_time_inside_band_from_the_start_reads_zero():
    time = np.linspace(0, 10e-6, 11)
    assert bias.settle_time(time, np.full(11, 1.02), 1.0, 1e-6) == 0.0


def test_settle_time_never_settled_reads_the_whole_window():
    time = np.linspace(0, 41e-6, 411)
    assert bias.settle_time(time, np.full(411, 0.5), 1.0, 1e-6) == pytest.approx(40e-6)


def test_settle_time_band_edge_and_sign():
    time = np.linspace(0, 10e-6, 11)
    low = np.full(11, 0.94)
    high = np.full(11, 1.04)
    assert bias.settle_time(time, low, 1.0, 1e-6) == pytest.approx(9e-6)
    assert bias.settle_time(time, high, 1.0, 1e-6) == 0.0


@pytest.mark.parametrize("time, current", [
    ([], []),
    ([0.0, 1e-6, 2e-6], [1.0, np.nan, 1.0]),
    ([0.0, 2e-6, 1e-6], [1.0, 1.0, 1.0]),
    ([0.0, 1e-6], [1.0, 1.0, 1.0]),
])
def test_settle_time_refuses_bad_input(time, current):
    with pytest.raises(ValueError):
        bias.settle_time(np.array(time), np.array(current), 1.0, 0.5e-6)


def test_worst_error_refuses_bad_input():
    with pytest.raises(ValueError):
        bias.worst_error([27.0], [])
    with pytest.raises(ValueError):
        bias.worst_error([27.0, 85.0], [I0, np.inf])


def test_fall_time_of_a_decay():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where(time < 1e-6, 1.0, np.exp(-np.maximum(time - 1e-6, 0) / 0.1e-6))
    # below 1% once exp(-t/tau) < 0.01, that is 0.1 us x ln(100) after the edge
    assert bias.fall_time(time, current, 1e-6, 0.01) == pytest.approx(0.1e-6 * np.log(100), abs=2e-9)


def test_fall_time_ignores_what_came_before_the_start():
    time = np.linspace(0, 10e-6, 101)
    current = np.zeros_like(time)
    current[time < 2e-6] = 1.0
    assert bias.fall_time(time, current, 3e-6, 0.01) == 0.0


def test_fall_time_counts_a_late_rebound():
    time = np.linspace(0, 10e-6, 101)
    current = np.zeros_like(time)
    current[(time > 5e-6) & (time < 6e-6)] = 1.0
    assert bias.fall_time(time, current, 1e-6, 0.01) == pytest.approx(4.9e-6, abs=1e-9)


def test_fall_time_never_off_reads_the_whole_window():
    time = np.linspace(0, 10e-6, 101)
    assert bias.fall_time(time, np.ones_like(time), 1e-6, 0.01) == pytest.approx(9e-6)


@pytest.mark.parametrize("time, current, start, level", [
    ([0.0, 1e-6], [1.0, 1.0, 1.0], 0.0, 0.01),
    ([0.0, 2e-6, 1e-6], [1.0, 1.0, 1.0], 0.0, 0.01),
    ([0.0, 1e-6, 2e-6], [1.0, np.nan, 1.0], 0.0, 0.01),
    ([0.0, 1e-6, 2e-6], [1.0, 1.0, 1.0], 5e-6, 0.01),
    ([0.0, 1e-6, 2e-6], [1.0, 1.0, 1.0], 0.0, 0.0),
])
def test_fall_time_refuses_bad_input(time, current, start, level):
    with pytest.raises(ValueError):
        bias.fall_time(np.array(time), np.array(current), start, level)
