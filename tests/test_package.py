import math
import pathlib
import re

import numpy as np
import pytest

from osalna import package

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQ = np.array([1e9, 5e9, 9e9])


def attenuator(*gains):
    """Matched reciprocal two-ports, one a point, with K = (1 + a^4) / (2 a^2)."""
    s = np.zeros((len(gains), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = gains
    return s


A_2125, A_125, A_10223 = 0.5, 1 / math.sqrt(2), 0.9  # K of 2.125, 1.25 and 1.02227


# CASES

def test_box_has_sixteen_distinct_corners_with_vdd_slowest():
    cases = package.box_corners()
    assert len(cases) == 16
    assert len({tuple(case.values()) for case in cases}) == 16
    assert all(set(case) == {"vdd", "vss", "vsse", "vsso"} for case in cases)
    assert all(set(case.values()) <= {0.5, 2.0} for case in cases)
    assert cases[0] == dict.fromkeys(package.PATHS, 0.5)
    assert cases[-1] == dict.fromkeys(package.PATHS, 2.0)
    assert cases[1] == {"vdd": 0.5, "vss": 0.5, "vsse": 0.5, "vsso": 2.0}
    assert cases[7]["vdd"] == 0.5 and cases[8]["vdd"] == 2.0
    # vss high with every other ground low is in the box
    assert {"vdd": 0.5, "vss": 2.0, "vsse": 0.5, "vsso": 0.5} in cases


@pytest.mark.parametrize("factors", [(2.0, 0.5), (0.5, 1.0), (1.0, 2.0), ("half", 2.0), (0.5, math.nan), (0.5,)])
def test_box_rejects_bad_factors(factors):
    with pytest.raises(ValueError):
        package.box_corners(factors)


def test_sweep_moves_one_path_at_a_time():
    cases = package.path_sweep()
    assert len(cases) == 17
    assert cases[0] == dict.fromkeys(package.PATHS, 1.0)
    steps = set()
    for case in cases[1:]:
        moved = [path for path, factor in case.items() if factor != 1.0]
        assert len(moved) == 1
        steps.add((moved[0], round(case[moved[0]], 4)))
    assert steps == {(path, factor) for path in package.PATHS for factor in (0.5, 0.7071, 1.4142, 2.0)}


@pytest.mark.parametrize("factors", [(0.5, 1.0, 2.0), (0.5, 0.5, 2.0), (0.5, -2.0), ("twice",)])
def test_sweep_rejects_bad_factors(factors):
    with pytest.raises(ValueError):
        package.path_sweep(factors)


def test_describe_names_high_and_low_paths():
    case = {"vdd": 2.0, "vss": 0.5, "vsse": 1.0, "vsso": 2.0}
    assert package.describe(case) == "vdd high, vss low, vsse at estimate, vsso high"
    assert package.describe({"vsso": 0.5, "vsse": 2.0, "vss": 2.0, "vdd": 0.5}) == \
        "vdd low, vss high, vsse high, vsso low"


@pytest.mark.parametrize("case", [
    {"vdd": 2.0, "vss": 0.5, "vsse": 1.0},
    {"vdd": 2.0, "vss": 0.5, "vsse": 1.0, "vsso": 2.0, "vio": 1.0},
    {"vdd": "high", "vss": 0.5, "vsse": 1.0, "vsso": 2.0},
    {"vdd": 0.0, "vss": 0.5, "vsse": 1.0, "vsso": 2.0},
    {"vdd": None, "vss": 0.5, "vsse": 1.0, "vsso": 2.0},
])
def test_garbled_case_fails(case):
    for function in (package.describe, package.sweep_tag, package.alter_lines):
        with pytest.raises(ValueError):
            function(case)


def test_sweep_tags():
    estimate = dict.fromkeys(package.PATHS, 1.0)
    assert package.sweep_tag(estimate) == "estimate"
    assert package.sweep_tag({**estimate, "vss": 2**-0.5}) == "vss_x0p71"
    assert package.sweep_tag({**estimate, "vsso": 2**0.5}) == "vsso_x1p41"
    assert package.sweep_tag({**estimate, "vdd": 2.0}) == "vdd_x2"
    assert package.sweep_tag({**estimate, "vsse": 0.5}) == "vsse_x0p5"
    with pytest.raises(ValueError):
        package.sweep_tag({**estimate, "vss": 2.0, "vsse": 0.5})


def test_alter_lines_scale_every_element_of_its_path():
    lines = package.alter_lines({"vdd": 2.0, "vss": 0.5, "vsse": 0.5, "vsso": 2.0})
    assert lines == [
        "let package_value = 2.0*pkg_l_vdd", "alter lpkg_vdd inductance=$&package_value",
        "let package_value = 2.0*pkg_r_vdd", "alter rpkg_vdd resistance=$&package_value",
        "let package_value = 0.5*pkg_l_vss", "alter lpkg_vss inductance=$&package_value",
        "let package_value = 0.5*pkg_l_vsse", "alter lpkg_vsse inductance=$&package_value",
        "let package_value = 2.0*pkg_l_vsso", "alter lpkg_vsso inductance=$&package_value",
    ]


def test_paths_match_the_fixture_and_the_package_deck():
    fixture = (ROOT / "benches/fixture.inc").read_text()
    deck = (ROOT / "benches/package.sp").read_text()
    for elements in package.PATHS.values():
        for instance, parameter, estimate in elements:
            assert re.search(rf"^\.param\s+{estimate}=\S+", fixture, re.MULTILINE), estimate
            assert re.search(rf"^{instance}\s+\S+\s+\S+\s+\{{{estimate}\}}\s*$", fixture, re.MULTILINE), instance
            assert parameter == {"l": "inductance", "r": "resistance"}[instance[0]]
            assert re.search(rf"^\.csparam\s+{estimate}=\{{{estimate}\}}\s*$", deck, re.MULTILINE), estimate


# LEAST K

def test_least_k_known_answer():
    k, case, at = package.least_k(FREQ, [attenuator(A_125, A_2125, A_2125)])
    assert (k, case, at) == (pytest.approx(1.25), 0, 1e9)


def test_least_k_of_unequal_cases_in_both_orders():
    wide = attenuator(A_2125, A_125, A_2125)
    narrow = attenuator(A_2125, A_2125, A_10223)
    expected = (1 + 0.9**4) / (2 * 0.9**2)
    k, case, at = package.least_k(FREQ, [wide, narrow])
    assert (k, case, at) == (pytest.approx(expected), 1, 9e9)
    k, case, at = package.least_k(FREQ, [narrow, wide])
    assert (k, case, at) == (pytest.approx(expected), 0, 9e9)


def test_least_k_below_one_and_unilateral_cases():
    unstable = attenuator(A_2125, A_2125, A_2125)
    unstable[1] = [[0.9, 0.1], [5.0, 0.9]]  # K = (1 - 0.81 - 0.81 + 0.31^2) / 1
    unilateral = np.zeros((3, 2, 2), dtype=complex)
    unilateral[:, 1, 0] = 4.0
    k, case, at = package.least_k(FREQ, [unilateral, unstable])
    assert (k, case, at) == (pytest.approx(-0.5239), 1, 5e9)


def test_least_k_tie_goes_to_the_first_case_and_lowest_frequency():
    same = attenuator(A_125, A_125, A_125)
    assert package.least_k(FREQ, [same, same.copy()])[1:] == (0, 1e9)


def test_least_k_failures():
    good = attenuator(A_125, A_125, A_125)
    garbled = good.copy()
    garbled[1, 0, 0] = np.nan
    zero = np.zeros((3, 2, 2), dtype=complex)
    zero[:, 0, 0] = 1.0  # a lossless input and no transmission either way, so K is 0/0
    for freq, cases in (
        (FREQ, []),
        (FREQ, [good, good[:2]]),
        (FREQ, [good, garbled]),
        (FREQ, [good, zero]),
        (FREQ, [np.zeros((3, 2, 3))]),
        (np.array([1e9, np.nan, 9e9]), [good]),
        (np.array([]), [good]),
    ):
        with pytest.raises(ValueError):
            package.least_k(freq, cases)
