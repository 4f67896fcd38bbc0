#!/usr/bin/env python3
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from osalna import rf  # noqa: E402
from osalna.bench import F0_HZ, check_draw, emit, main, source_emf, trim_sample  # noqa: E402


def bench_iip3(run):
    trim_sample(run)
    # Tones 100 MHz apart on a 50 MHz grid give a coherent record of 20 ns. IIP3 has
    # settled 2 ns after the operating point, so the record starts there.
    spacing = 100e6
    f1, f2 = F0_HZ - spacing / 2, F0_HZ + spacing / 2
    pin = -30.0
    amp = source_emf(pin)
    resolution = spacing / 2
    figures = run.deck("iip3", tag="two_tone", amp1=amp, amp2=amp, f1=f1, f2=f2,
                       tstop=f"{2 + 1e9 / resolution:g}n")
    check_draw(run, figures)
    wave = run.data("output.txt", 2)
    emit("iip3_dbm", rf.iip3_from_two_tone(wave[:, 0], wave[:, 1], f1, f2, pin, f_res=resolution))

    # P1dB from one run in which the tone steps up 5 dB a level, each level read over its
    # last 6 periods, so the sweep costs one operating point instead of one a level. The
    # three small-signal levels settle within 9 periods. Near compression the drive shifts
    # the bias for far longer than any record, so P1dB depends on how long a level is held.
    # 20 periods reads the P1dB of a 10 ns tone from the operating point. The sweep stops
    # at -10 dBm because the trapezoidal rule stopped at -5 dBm at ss_hot.
    levels = np.arange(-35.0, -5.0, 5.0)
    dwells = np.where(np.arange(levels.size) < 3, 10, 20) / F0_HZ
    write_staircase(run.folder / "staircase.inc", levels, dwells)
    # ngspice rounds $&tstop to six digits, so the run stops on the next 10 ps past the last level.
    figures = run.deck("compression", tstop=f"{math.ceil(dwells.sum() * 1e11) / 100:g}n")
    check_draw(run, figures, "staircase_draw_drift_ppm")
    wave = run.data("staircase.txt", 2)
    amplitude = rf.staircase_tone(wave[:, 0], wave[:, 1], F0_HZ, dwells, record_periods=6)
    emit("p1db_dbm", rf.p1db_dbm(levels, rf.dbm_from_vpeak(amplitude)))


def write_staircase(path, levels_dbm, dwells):
    """One sine source in series for each level, each adding the rise to its level.

    Every dwell is a whole number of periods, so every source starts at a zero crossing
    in phase with the others and the tone steps in amplitude without a jump.
    """
    if len(dwells) != len(levels_dbm):
        raise ValueError(f"{len(levels_dbm)} levels and {len(dwells)} dwells")
    periods = np.asarray(dwells, dtype=float) * F0_HZ
    if (np.abs(periods - np.round(periods)) > 1e-6).any() or (np.round(periods) < 1).any():
        raise ValueError(f"dwells of {periods} periods of {F0_HZ:g} Hz are not all whole")
    starts = np.concatenate([[0.0], np.cumsum(dwells)[:-1]])
    emf = [source_emf(level) for level in levels_dbm]
    nodes = ["0"] + [f"stair{index}" for index in range(1, len(emf))] + ["source"]
    lines = ["* STAIRCASE"]
    for index, peak in enumerate(emf):
        rise = peak - (emf[index - 1] if index else 0.0)
        lines.append(f"vstair{index} {nodes[index + 1]} {nodes[index]} dc 0 "
                     f"sin(0 {rise:.9g} {F0_HZ:.9g} {starts[index]:.9g})")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main(bench_iip3))
