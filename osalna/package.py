import itertools

import numpy as np

from osalna import rf

# PACKAGE PATHS
# Each path's elements in benches/fixture.inc, as (instance, parameter altered, estimate's .param)
PATHS = {
    "vdd": (("lpkg_vdd", "inductance", "pkg_l_vdd"), ("rpkg_vdd", "resistance", "pkg_r_vdd")),
    "vss": (("lpkg_vss", "inductance", "pkg_l_vss"),),
    "vsse": (("lpkg_vsse", "inductance", "pkg_l_vsse"),),
    "vsso": (("lpkg_vsso", "inductance", "pkg_l_vsso"),),
}
BOX_FACTORS = (0.5, 2.0)
SWEEP_FACTORS = (0.5, 2**-0.5, 2**0.5, 2.0)


def _factor(value, path):
    try:
        factor = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"path {path} has no numeric factor: {value!r}") from None
    if not np.isfinite(factor) or factor <= 0:
        raise ValueError(f"path {path} has factor {factor}, which is not a positive number")
    return factor


def _checked_case(case):
    if set(case) != set(PATHS):
        raise ValueError(f"a case scales exactly the paths {sorted(PATHS)}, not {sorted(case)}")
    return {path: _factor(case[path], path) for path in PATHS}


# CASES

def box_corners(factors=BOX_FACTORS):
    """Every path at each factor, in every combination; vdd varies slowest."""
    low, high = (_factor(factor, "box") for factor in factors)
    if not low < 1 < high:
        raise ValueError(f"the box runs from below to above the estimate, not {low} to {high}")
    return [dict(zip(PATHS, combination)) for combination in itertools.product((low, high), repeat=len(PATHS))]


def path_sweep(factors=SWEEP_FACTORS):
    """Every path at the estimate first, then each path alone at each factor."""
    scales = [_factor(factor, "sweep") for factor in factors]
    if 1.0 in scales or len(set(scales)) != len(scales):
        raise ValueError(f"sweep factors {scales} repeat or hold the estimate itself")
    cases = [dict.fromkeys(PATHS, 1.0)]
    for path in PATHS:
        for scale in scales:
            cases.append({**dict.fromkeys(PATHS, 1.0), path: scale})
    return cases


def describe(case):
    """vdd high, vss low, vsse at estimate, ..."""
    case = _checked_case(case)
    words = {path: "high" if factor > 1 else "low" if factor < 1 else "at estimate" for path, factor in case.items()}
    return ", ".join(f"{path} {word}" for path, word in words.items())


def sweep_tag(case):
    """estimate, or the one path off its estimate and its factor, as vss_x0p71."""
    case = _checked_case(case)
    moved = [path for path, factor in case.items() if factor != 1.0]
    if not moved:
        return "estimate"
    if len(moved) > 1:
        raise ValueError(f"paths {moved} are all off their estimates, so the case is no single-path step")
    text = f"{round(case[moved[0]], 2):g}".replace(".", "p")
    return f"{moved[0]}_x{text}"


def alter_lines(case):
    """ngspice control lines that set every package element to its estimate times the case's factor.

    The estimates reach the control section as vectors through .csparam.
    """
    case = _checked_case(case)
    lines = []
    for path, elements in PATHS.items():
        for instance, parameter, estimate in elements:
            lines.append(f"let package_value = {case[path]!r}*{estimate}")
            lines.append(f"alter {instance} {parameter}=$&package_value")
    return lines


# LEAST K

def least_k(freq, cases):
    """Least Rollett K over every case and frequency, as (k, case index, frequency).

    cases holds one S-parameter array of shape (n, 2, 2) per case, all on the grid freq.
    The first case and the lowest frequency win a tie.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size == 0 or not np.isfinite(freq).all():
        raise ValueError("freq must be a non-empty, finite, one-dimensional grid")
    if len(cases) == 0:
        raise ValueError("no case to judge")
    k = []
    for index, s in enumerate(cases):
        values = rf.rollett_k(s)
        if values.shape != freq.shape:
            raise ValueError(f"case {index} has {values.shape[0]} points, the grid {freq.size}")
        if np.isnan(values).any():
            raise ValueError(f"case {index} gives an undefined K")
        k.append(values)
    k = np.array(k)
    case, point = np.unravel_index(int(np.argmin(k)), k.shape)
    return float(k[case, point]), int(case), float(freq[point])
