#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from osalna import spice  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUTPUT = ROOT / "build/touchstone"
RUN = OUTPUT / "run"
SIMULATION = ["signoff", "sim", "signoff/osalna.toml", "rf", "--corner", ",".join(CORNERS),
              "--samples", "0", "-j", "3", "--out", str(RUN.relative_to(ROOT))]


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def commit():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "cells", "benches",
                              "layout", "osalna", "signoff"], capture_output=True, text=True, check=True).stdout
    return f"{head} with uncommitted changes" if changed.strip() else head


def corner_conditions(folder):
    header = (folder / "header.spice").read_text()
    temp = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd=(\S+)", header, re.MULTILINE)
    if not (temp and vdd):
        raise SystemExit(f"touchstone.py: no .temp or vdd in {folder / 'header.spice'}")
    return float(vdd.group(1)), float(temp.group(1))


def convert(folder, corner, source):
    figures = spice.read_figures((folder / "command.log").read_text())
    if "s21_db" not in figures or "trim_code" not in figures:
        raise SystemExit(f"touchstone.py: the rf run in {folder} printed no S21 or trim code, so it failed")
    table = spice.load_wrdata(folder / "sp_wide.txt", 5, complex_values=True)
    freq = table[:, 0].real
    if not (np.diff(freq) > 0).all():
        raise SystemExit(f"touchstone.py: the frequencies in {folder / 'sp_wide.txt'} do not rise")
    vdd, temp = corner_conditions(folder)

    # Touchstone 1 orders a two-port row S11 S21 S12 S22, as the rf deck writes them.
    pairs = np.column_stack([table[:, 1:].real, table[:, 1:].imag])[:, [0, 4, 1, 5, 2, 6, 3, 7]]
    lines = [
        f"! osalna S-parameters after trim, corner {corner} ({vdd:g} V, {temp:g} C), "
        f"trim code {int(figures['trim_code'])}",
        f"! run {shown(folder)}",
        f"! {source}",
        "! core extracted with capacitance only, buffer, coils and passives from their schematics",
        "! ports at the rfin and rfout pins, package estimates of the supply and ground paths in place",
        f"! points {len(freq)}",
        "# Hz S RI R 50",
    ]
    lines += [f"{f:.6e} " + " ".join(f"{value: .9e}" for value in row) for f, row in zip(freq, pairs)]
    path = OUTPUT / f"osalna_{corner}.s2p"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {shown(path)} ({len(freq)} points, S21 at 5.8 GHz {figures['s21_db']:.2f} dB)")


def main(argv):
    if len(argv) > 2:
        raise SystemExit("usage: touchstone.py [RF_RUN_FOLDER]")
    if len(argv) == 2:
        runs = pathlib.Path(argv[1]).resolve()
        source = "converted from an existing run, commit not recorded"
    else:
        source = f"commit {commit()}"
        done = subprocess.run(SIMULATION, cwd=ROOT)
        if done.returncode != 0:
            print(f"touchstone.py: {' '.join(SIMULATION)} exited with {done.returncode}", file=sys.stderr)
            return 1
        runs = RUN / "spec/rf"
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        folder = runs / corner
        if not (folder / "sp_wide.txt").is_file():
            raise SystemExit(f"touchstone.py: {folder / 'sp_wide.txt'} is missing")
        convert(folder, corner, source)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
