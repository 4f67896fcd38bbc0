#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from osalna import bias  # noqa: E402
from osalna.bench import check_draw, emit, main, rising, trim_sample  # noqa: E402

RAMPS_US = (1.0, 100.0)
SETTLE_WINDOW_US = 40.0


def bench_startup(run):
    trim_sample(run)
    settle, q1_settle = [], []
    power = None
    for ramp in RAMPS_US:
        stop = ramp + SETTLE_WINDOW_US
        tag = f"startup_{ramp:g}us"
        figures = run.deck("startup", tag=tag, tramp=f"{ramp}u", tstop=f"{stop}u")
        check_draw(run, figures, f"draw_drift_{ramp:g}us_ramp_ppm")
        wave = rising(run.data("startup.txt", 4))
        time, iref, supply, iq1 = wave[:, 0], wave[:, 1], -wave[:, 2], wave[:, 3]
        target = float(bias.ptat_target(run.temp))
        settle.append(bias.settle_time(time, iref, target, ramp * 1e-6) * 1e6)
        emit(f"t_settle_{ramp:g}us_ramp_us", settle[-1])

        # Q1 to 2% of its final current, the wake-up bench's measure
        q1_settle.append(bias.settle_time(time, iq1, float(iq1[-1]), ramp * 1e-6, band=0.02) * 1e6)
        emit(f"q1_settle_{ramp:g}us_ramp_us", q1_settle[-1])
        if ramp == RAMPS_US[0]:
            tail = time > time[-1] - 2e-6
            power = run.vdd * float(np.mean(supply[tail])) * 1e3
    emit("t_settle_us", max(settle))
    emit("q1_settle_us", max(q1_settle))
    emit("p_mw", power)


if __name__ == "__main__":
    sys.exit(main(bench_startup))
