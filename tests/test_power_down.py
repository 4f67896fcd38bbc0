import numpy as np
import pytest

from osalna import bench


def points(line):
    """(time, level) pairs of an alter line on en's control source."""
    assert line.startswith("alter @ven_ctl[pwl] = [ ") and line.endswith(" ]")
    values = [float(word) for word in line[len("alter @ven_ctl[pwl] = [ "):-2].split()]
    return np.array(values).reshape(-1, 2)


def test_one_pulse_low_has_10_ns_edges():
    pwl = points(bench.en_edges([2.0, 12.0]))
    expected = [[0, 1], [2e-6, 1], [2.01e-6, 0], [12e-6, 0], [12.01e-6, 1]]
    assert pwl == pytest.approx(np.array(expected))


def test_levels_alternate_and_end_where_the_last_edge_leaves():
    pwl = points(bench.en_edges([1.0, 2.0, 3.0]))
    assert pwl[0].tolist() == [0, 1]
    assert pwl[-1, 1] == 0
    edges = pwl[1:].reshape(-1, 2, 2)
    for before, after in edges:
        assert after[0] - before[0] == pytest.approx(bench.EN_EDGE_US * 1e-6)
        assert after[1] == 1 - before[1]


def test_start_low():
    pwl = points(bench.en_edges([5.0], start_high=False))
    assert pwl[:, 1].tolist() == [0, 0, 1]


def test_times_rise():
    pwl = points(bench.en_edges([2.0, 12.0, 13.0, 14.0]))
    assert np.all(np.diff(pwl[:, 0]) > 0)


def test_rising_drops_repeated_times_only():
    wave = np.array([[0.0, 1.0], [1e-6, 2.0], [1e-6, 3.0], [1e-6, 4.0], [2e-6, 5.0]])
    kept = bench.rising(wave)
    assert kept[:, 0].tolist() == [0.0, 1e-6, 2e-6]
    assert kept[:, 1].tolist() == [1.0, 2.0, 5.0]
