#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from osalna import bias, trim  # noqa: E402
from osalna.bench import SimulationError, check_draw, emit, main, trim_sample  # noqa: E402

IREF_PINS_V = (0.3, 0.4, 0.5, 0.6)
IREF_SUPPLIES_V = (1.35, 1.5, 1.65)
IREF_TEMPS_C = (-40.0, 27.0, 85.0)


def bench_iref(run):
    trim_sample(run)
    figures = run.deck("iref")
    check_draw(run, figures)

    code16 = run.data("code16.txt", 3).real
    pins = {round(row[0], 2): row for row in code16}
    if set(pins) != set(IREF_PINS_V):
        raise SimulationError(f"the pin sweep gave {sorted(pins)}, expected {IREF_PINS_V}")
    held = pins[0.4]
    emit("itest_over_iref", held[1] / held[2])
    emit("untrimmed_pct", (trim.TEST_RATIO * held[1] / trim.I0 - 1) * 100)
    codes = {trim.trim_code(pins[pin][1]).code for pin in (0.3, 0.4, 0.6)}
    print(f"pin_code_spread = {max(codes) - min(codes)}")

    grid = iref_grid(run.data("grid.txt", 2).real)
    error, index = bias.worst_error(grid[:, 1], grid[:, 2])
    emit("err_pct", error * 100)
    worst = grid[index]
    print(f"err_worst_vdd = {worst[0]:.3g}")
    print(f"err_worst_temp = {worst[1]:.3g}")


def iref_grid(sweep):
    """(supply, temperature, iref) rows from one supply sweep at each temperature in turn."""
    rows = len(IREF_SUPPLIES_V) * len(IREF_TEMPS_C)
    if sweep.shape != (rows, 2):
        raise SimulationError(f"the supply and temperature sweep gave {sweep.shape[0]} points, expected {rows}")
    temps = np.repeat(IREF_TEMPS_C, len(IREF_SUPPLIES_V))
    if not np.allclose(sweep[:, 0], np.tile(IREF_SUPPLIES_V, len(IREF_TEMPS_C))):
        raise SimulationError(f"the supply sweep ran {sweep[:, 0]}, not {IREF_SUPPLIES_V} at each temperature")
    return np.column_stack([sweep[:, 0], temps, sweep[:, 1]])


if __name__ == "__main__":
    sys.exit(main(bench_iref))
