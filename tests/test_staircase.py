import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import iip3  # noqa: E402
from osalna.bench import source_emf  # noqa: E402

F0 = 5.8e9
DWELL = 15 / F0


def source_voltage(text, t):
    """EMF between node source and ground of the generated sine sources at times t."""
    total = np.zeros_like(t)
    nodes = {}
    for line in text.splitlines():
        match = re.match(r"(v\S+) (\S+) (\S+) dc 0 sin\(0 (\S+) (\S+) (\S+)\)$", line)
        if not match:
            continue
        name, plus, minus, amplitude, freq, delay = match.groups()
        nodes[plus] = minus
        delay = float(delay)
        total += np.where(t >= delay, float(amplitude) * np.sin(2 * np.pi * float(freq) * (t - delay)), 0.0)
    # the chain must run from node source down to ground
    node, hops = "source", 0
    while node != "0":
        node, hops = nodes[node], hops + 1
    return total, hops


def test_staircase_steps_through_each_level(tmp_path):
    levels = np.array([-35.0, -20.0, -25.0, -10.0])
    periods = np.array([10, 20, 15, 10])
    path = tmp_path / "staircase.inc"
    iip3.write_staircase(path, levels, periods / F0)
    # at a crest of the tone inside each level
    t = (np.concatenate([[0], np.cumsum(periods)[:-1]]) + 5.25) / F0
    emf, hops = source_voltage(path.read_text(), t)
    assert hops == levels.size
    assert emf == pytest.approx([source_emf(level) for level in levels], rel=1e-6)


def test_staircase_is_continuous(tmp_path):
    levels = np.array([-30.0, -15.0, -5.0])
    path = tmp_path / "staircase.inc"
    iip3.write_staircase(path, levels, np.full(levels.size, DWELL))
    step = 1 / (F0 * 400)
    t = np.arange(0, levels.size * DWELL, step)
    emf, _ = source_voltage(path.read_text(), t)
    largest = source_emf(levels.max())
    assert np.abs(np.diff(emf)).max() < 2 * math.pi / 400 * largest * 1.01


def test_staircase_needs_whole_periods(tmp_path):
    with pytest.raises(ValueError):
        iip3.write_staircase(tmp_path / "staircase.inc", np.array([-30.0, -20.0]), np.array([15, 15.5]) / F0)
    with pytest.raises(ValueError):
        iip3.write_staircase(tmp_path / "staircase.inc", np.array([-30.0, -20.0]), np.array([15]) / F0)

