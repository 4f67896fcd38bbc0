#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from osalna import bench, bias, rf, trim  # noqa: E402

NF_POINTS = 121
NF_RANGE_HZ = (3e9, 9e9)
CURVE_TEMPS_C = (-40.0, -20.0, 0.0, 27.0, 50.0, 70.0, 85.0)
CURVE_SUPPLIES_V = (1.35, 1.5, 1.65)


def write_table(folder, name, columns, rows, formats):
    np.savetxt(folder / name, rows, fmt=formats, header=" ".join(columns))


# BENCHES

def bench_noise(sim):
    bench.trim_sample(sim)
    figures = sim.deck("curves_noise")
    bench.check_draw(sim, figures)

    gain = sim.data("gain_wide.txt", 2)
    noise = sim.data("noise_wide.txt", 2)
    freq = gain[:, 0]
    if gain.shape != (NF_POINTS, 2) or noise.shape != gain.shape or not np.allclose(noise[:, 0], freq):
        raise bench.SimulationError(f"the ac and noise sweeps gave {gain.shape[0]} and {noise.shape[0]} points, "
                                    f"expected {NF_POINTS} on one grid")
    if not np.allclose([freq[0], freq[-1]], NF_RANGE_HZ):
        raise bench.SimulationError(f"the noise sweep ran {freq[0]:g} to {freq[-1]:g} Hz, not {NF_RANGE_HZ}")
    on_grid = np.isclose(freq, bench.F0_HZ, rtol=0, atol=1e3)
    if not on_grid.any():
        raise bench.SimulationError(f"{bench.F0_HZ:g} Hz is not on the noise grid")
    nf = rf.noise_figure_db(noise[:, 1] ** 2, gain[:, 1])
    write_table(sim.folder, "nf.txt", ["freq_hz", "gain", "nf_db"],
                np.column_stack([freq, gain[:, 1], nf]), ["%.6e", "%.6e", "%.4f"])

    at_f0 = int(np.argmax(on_grid))
    bench.emit("nf_db", float(nf[at_f0]))
    bench.emit("nf_band_worst_db", rf.band_worst_max(freq, nf, *bench.BAND_HZ))
    least, at = rf.least_point(freq, nf)
    bench.emit("nf_least_db", least)
    bench.emit("nf_least_ghz", at / 1e9)
    bench.emit("nf_3ghz_db", float(nf[0]))
    bench.emit("nf_9ghz_db", float(nf[-1]))


def bench_iref(sim):
    bench.trim_sample(sim)
    figures = sim.deck("curves_iref")
    bench.check_draw(sim, figures)

    sweep = sim.data("temperature.txt", 2).real
    rows = len(CURVE_TEMPS_C) * len(CURVE_SUPPLIES_V)
    if sweep.shape != (rows, 2):
        raise bench.SimulationError(f"the supply and temperature sweep gave {sweep.shape[0]} points, expected {rows}")
    if not np.allclose(sweep[:, 0], np.tile(CURVE_SUPPLIES_V, len(CURVE_TEMPS_C))):
        raise bench.SimulationError(f"the supply sweep ran {sweep[:, 0]}, not {CURVE_SUPPLIES_V} at each temperature")
    temps = np.repeat(CURVE_TEMPS_C, len(CURVE_SUPPLIES_V))
    iref = sweep[:, 1]
    target = bias.ptat_target(temps)
    error_pct = (iref / target - 1) * 100
    write_table(sim.folder, "iref_temperature.txt", ["temp_c", "vdd_v", "iref_a", "target_a", "error_pct"],
                np.column_stack([temps, sweep[:, 0], iref, target, error_pct]),
                ["%.1f", "%.3f", "%.6e", "%.6e", "%.4f"])

    worst, index = bias.worst_error(temps, iref)
    bench.emit("err_pct", worst * 100)
    print(f"err_worst_vdd = {sweep[index, 0]:.3g}")
    print(f"err_worst_temp = {temps[index]:.3g}")
    bench.emit("err_high_pct", float(np.max(error_pct)))
    bench.emit("err_low_pct", float(np.min(error_pct)))


def bench_transfer(sim):
    bench.trim_sample(sim)
    figures = sim.deck("curves_transfer")
    bench.check_draw(sim, figures)

    table = sim.data("transfer.txt", 3).real
    if table.shape != (trim.CODES, 3) or not np.allclose(table[:, 0], 1.5):
        raise bench.SimulationError(f"the code sweep gave {table.shape[0]} points at {np.unique(table[:, 0])} V, "
                                    f"expected {trim.CODES} at 1.5 V")
    codes = np.arange(trim.CODES)
    iref, itest = table[:, 1], table[:, 2]

    # The code 16 row repeats the trim reading, which also proves the rows are in code order.
    drift = abs(itest[trim.TEST_CODE] / sim.reading - 1)
    bench.emit("code16_drift_ppm", drift * 1e6)
    if drift > 1e-3:
        raise bench.SimulationError(f"itest at code 16 read {itest[trim.TEST_CODE]}, the trim read {sim.reading}")

    proportional = iref[trim.TEST_CODE] * (trim.FIXED_UNITS + codes) / (trim.FIXED_UNITS + trim.TEST_CODE)
    write_table(sim.folder, "trim_transfer.txt", ["code", "iref_a", "itest_a", "iref_over_i0"],
                np.column_stack([codes, iref, itest, iref / trim.I0]), ["%d", "%.6e", "%.6e", "%.5f"])

    steps = np.diff(iref)
    lsb = (iref[-1] - iref[0]) / (trim.CODES - 1)
    bench.emit("iref_code0_ua", iref[0] * 1e6)
    bench.emit("iref_code31_ua", iref[-1] * 1e6)
    bench.emit("iref_trimmed_ua", iref[sim.code] * 1e6)
    bench.emit("trimmed_err_pct", (iref[sim.code] / trim.I0 - 1) * 100)
    bench.emit("itest_over_iref", float(np.mean(itest / iref)))
    bench.emit("lsb_ua", lsb * 1e6)
    bench.emit("dnl_worst_lsb", float(np.max(np.abs(steps / lsb - 1))))
    bench.emit("proportional_err_pct", float(np.max(np.abs(iref / proportional - 1))) * 100)
    print(f"monotonic = {int(bool(np.all(steps > 0)))}")


BENCH = {
    "noise": bench_noise,
    "iref": bench_iref,
    "transfer": bench_transfer,
}


if __name__ == "__main__":
    sys.exit(bench.dispatch(BENCH, sys.argv, "curves.py"))
