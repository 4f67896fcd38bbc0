#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from osalna import package  # noqa: E402
from osalna.bench import emit, main, package_runs, trim_sample, write_package_table  # noqa: E402


def bench_package(run):
    trim_sample(run)
    cases = package.box_corners()
    freq, spectra = package_runs(run, cases, "package_box")
    write_package_table(run, "package_box.txt", cases, freq, spectra)
    k, index, at = package.least_k(freq, spectra)
    emit("k_package", k)
    emit("k_package_ghz", at / 1e9)
    for path, factor in cases[index].items():
        print(f"k_package_{path} = {factor:g}")
    print(f"* least K with {package.describe(cases[index])}, at {at / 1e9:.4g} GHz")


if __name__ == "__main__":
    sys.exit(main(bench_package))
