#!/usr/bin/env python3
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from osalna import bench, rf  # noqa: E402

LEVELS_DBM = np.arange(-40.0, 0.0 + 1e-9, 2.5)
SPACING_HZ = 100e6
TWO_TONE_RESOLUTION_HZ = 50e6
TONE_RESOLUTION_HZ = 200e6
PARALLEL_RUNS = 3  # ngspice runs at once, one worker's share of the machine
FACTORS = range(1, 11)


def level_name(level):
    """-37.5 dBm as m37p5, so figure names hold no minus sign or dot."""
    text = f"{abs(level):g}".replace(".", "p")
    return f"m{text}" if level < 0 else text


# LINEARITY

def two_tone(context, level):
    f1, f2 = bench.F0_HZ - SPACING_HZ / 2, bench.F0_HZ + SPACING_HZ / 2
    amplitude = bench.source_emf(level)
    tag = f"two_tone_{level_name(level)}dbm"
    figures = context.deck("iip3", tag=tag, replace={"output.txt": f"{tag}.txt"},
                           amp1=amplitude, amp2=amplitude, f1=f1, f2=f2,
                           tstop=f"{10 + 1e9 / TWO_TONE_RESOLUTION_HZ:g}n")
    wave = context.data(f"{tag}.txt", 2)
    time, output = wave[:, 0], wave[:, 1]
    iip3 = rf.iip3_from_two_tone(time, output, f1, f2, level, f_res=TWO_TONE_RESOLUTION_HZ)
    freq, spectrum = rf.spectrum(time, output, TWO_TONE_RESOLUTION_HZ)
    im3 = max(rf.dbm_from_vpeak(rf.tone_amplitude(freq, spectrum, tone)) for tone in (2 * f1 - f2, 2 * f2 - f1))
    return figures, {"im3": im3, "iip3": iip3}


def single_tone(context, level):
    # 5 ns to settle from the operating point, then a 5 ns record on a 200 MHz grid
    tag = f"tone_{level_name(level)}dbm"
    figures = context.deck("iip3", tag=tag, replace={"output.txt": f"{tag}.txt"},
                           amp1=bench.source_emf(level), amp2=0, f1=bench.F0_HZ, f2=bench.F0_HZ, tstop="10n")
    wave = context.data(f"{tag}.txt", 2)
    freq, spectrum = rf.spectrum(wave[:, 0], wave[:, 1], TONE_RESOLUTION_HZ)
    pout = rf.dbm_from_vpeak(rf.tone_amplitude(freq, spectrum, bench.F0_HZ))
    return figures, {"pout": pout}


def bench_linearity(context, *chosen):
    levels = np.array(sorted(float(level) for level in chosen)) if chosen else LEVELS_DBM
    bench.trim_sample(context)

    # The two-tone runs are the longest, so they are queued first.
    jobs = [(two_tone, level) for level in levels] + [(single_tone, level) for level in levels]
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {pool.submit(job, context, level): (job.__name__, level) for job, level in jobs}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except (bench.SimulationError, ValueError, KeyError, OSError) as failure:
                failures.append(f"{key[0]} at {key[1]:g} dBm: {failure}")

    tones = []
    for level in levels:
        name = level_name(level)
        for job in ("single_tone", "two_tone"):
            if (job, level) not in results:
                continue
            figures, values = results.pop((job, level))
            try:
                bench.check_draw(context, figures, f"draw_drift_{job}_{name}dbm_ppm")
            except bench.SimulationError as failure:
                failures.append(f"{job} at {level:g} dBm: {failure}")
                continue
            if job == "single_tone":
                bench.emit(f"pout_{name}dbm_dbm", values["pout"])
                bench.emit(f"gain_{name}dbm_db", values["pout"] - level)
                tones.append((level, values["pout"]))
            else:
                bench.emit(f"im3_{name}dbm_dbm", values["im3"])
                bench.emit(f"iip3_{name}dbm_dbm", values["iip3"])

    # P1DB
    # A missing level would move the crossing, so P1dB is only given from the whole sweep.
    if len(tones) == len(levels) > 3:
        inputs, pout = (np.array(column) for column in zip(*tones))
        p1db = rf.p1db_dbm(inputs, pout)
        bench.emit("gain_small_signal_db", float(np.mean(pout[:3] - inputs[:3])))
        bench.emit("p1db_dbm", p1db)
        bench.emit("op1db_dbm", float(np.interp(p1db, inputs, pout)))

    if failures:
        raise bench.SimulationError("; ".join(failures))


# BASE CURRENT

def bench_base_current(context):
    bench.trim_sample(context)
    ibei = bench.corner_ibei(context)
    print(f"ibei_corner = {ibei:g}")

    q1, _ = bench.core_transistors(context.netlist_text, context.extracted)
    vectors = [f"@q.xdut.xcore.{path}.qnpn13g2[ib]" for path in q1]
    (context.folder / "base_probes.inc").write_text(f"let ibq1 = {' + '.join(vectors)}\n")

    figures = context.deck("base_current", ibei_corner=ibei)
    bench.check_draw(context, figures)
    current, s21, beta = ({factor: figures[f"{name}_x{factor}"] for factor in FACTORS}
                          for name in ("iq1", "s21_db", "beta"))
    for factor in FACTORS:
        bench.emit(f"iq1_x{factor}_ma", current[factor] * 1e3)
        bench.emit(f"beta_x{factor}", beta[factor])
        bench.emit(f"s21_x{factor}_db", s21[factor])
        bench.emit(f"current_shift_x{factor}_pct", (current[factor] / current[1] - 1) * 100)
        bench.emit(f"s21_shift_x{factor}_db", s21[factor] - s21[1])

    # A vbic_ibei that did not reach the models would pass as a perfect result.
    if beta[1] / beta[FACTORS[-1]] < FACTORS[-1] / 2:
        raise bench.SimulationError(f"Q1's beta fell only from {beta[1]:.4g} to {beta[FACTORS[-1]]:.4g}")


BENCH = {
    "base_current": bench_base_current,
    "linearity": bench_linearity,
}


if __name__ == "__main__":
    sys.exit(bench.dispatch(BENCH, sys.argv, "sweeps.py", extra=("linearity",)))
