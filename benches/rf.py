#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from osalna import bias, rf  # noqa: E402
from osalna.bench import BAND_HZ, F0_HZ, check_draw, emit, main, trim_sample, two_port  # noqa: E402

REJECTION_BAND_HZ = (0.5e9, 2.5e9)


def bench_rf(run):
    trim_sample(run)
    figures = run.deck("rf")
    check_draw(run, figures)
    iq1 = figures["q1_ma"] * 1e-3
    emit("q1_ma", iq1 * 1e3)
    emit("q1_err_pct", abs(iq1 / (4 * float(bias.ptat_target(run.temp))) - 1) * 100)
    emit("q1_over_replica", figures["q1_over_replica"])
    emit("supply_ma", figures["supply_ma"])

    wide = two_port(run.data("sp_wide.txt", 5, complex_values=True))
    band = two_port(run.data("sp_band.txt", 5, complex_values=True))
    freq, s = wide
    emit("s21_db", float(rf.value_at(freq, rf.db20(s[:, 1, 0]), F0_HZ)))
    emit("rejection_db", rf.rejection_db(freq, rf.db20(s[:, 1, 0]), F0_HZ, *REJECTION_BAND_HZ))
    emit("s11_band_db", float(rf.band_worst_max(band[0], rf.db20(band[1][:, 0, 0]), *BAND_HZ)))
    emit("s22_db", float(rf.value_at(freq, rf.db20(s[:, 1, 1]), F0_HZ)))
    emit("s12_db", float(rf.value_at(freq, rf.db20(s[:, 0, 1]), F0_HZ)))
    emit("k_min", float(np.min(rf.rollett_k(s))))
    emit("mu_min", float(np.min(rf.mu(s))))

    check_draw(run, run.deck("rf_noise"), "noise_draw_drift_ppm")
    gain = run.data("gain.txt", 2)
    noise = run.data("noise.txt", 2)
    nf = rf.noise_figure_db(noise[:, 1] ** 2, gain[:, 1])
    emit("nf_db", float(np.interp(F0_HZ, noise[:, 0], nf)))


if __name__ == "__main__":
    sys.exit(main(bench_rf))
