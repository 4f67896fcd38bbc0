#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from osalna import package, rf  # noqa: E402
from osalna.bench import F0_HZ, emit, main, package_runs, trim_sample, write_package_table  # noqa: E402


def bench_package_sweep(run):
    trim_sample(run)
    cases = package.path_sweep()
    freq, spectra = package_runs(run, cases, "package_sweep")
    write_package_table(run, "package_sweep.txt", cases, freq, spectra)
    for case, s in zip(cases, spectra):
        tag = package.sweep_tag(case)
        emit(f"k_{tag}", package.least_k(freq, [s])[0])
        emit(f"s21_{tag}_db", rf.value_at(freq, rf.db20(s[:, 1, 0]), F0_HZ))


if __name__ == "__main__":
    sys.exit(main(bench_package_sweep))
