#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from osalna import bias  # noqa: E402
from osalna.bench import (EN_EDGE_US, EN_FALL_US, EN_LOW_US, EN_WAKE_WINDOW_US, check_draw, emit,  # noqa: E402
                          en_edges, main, rising, trim_sample)

OFF_WINDOW_US = 1.0


def bench_wakeup(run):
    trim_sample(run)
    fall, rise = EN_FALL_US, EN_FALL_US + EN_LOW_US
    stop = rise + EN_WAKE_WINDOW_US
    (run.folder / "en_edges.inc").write_text(en_edges([fall, rise]) + "\n")
    figures = run.deck("wakeup", tstop=f"{stop}u")
    check_draw(run, figures)
    wave = rising(run.data("wakeup.txt", 3))
    time, iq1, supply = wave[:, 0], wave[:, 1], -wave[:, 2]
    before = float(np.interp((fall - 0.1) * 1e-6, time, iq1))
    off = (time > (rise - OFF_WINDOW_US) * 1e-6) & (time < rise * 1e-6)
    emit("q1_before_ma", before * 1e3)
    emit("off_current_ua", float(np.mean(supply[off])) * 1e6)
    emit("off_current_drift_ua", float(supply[off][-1] - supply[off][0]) * 1e6)
    low = time < rise * 1e-6
    emit("turnoff_us", bias.fall_time(time[low], iq1[low], (fall + EN_EDGE_US / 2) * 1e-6, 0.01 * before) * 1e6)
    emit("wakeup_us", bias.settle_time(time, iq1, before, (rise + EN_EDGE_US / 2) * 1e-6, band=0.02) * 1e6)
    emit("q1_after_pct", abs(iq1[-1] / before - 1) * 100)
    emit("off_current_lasting_ua", run.deck("off_op")["off_op_ua"])


if __name__ == "__main__":
    sys.exit(main(bench_wakeup))
