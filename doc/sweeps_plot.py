#!/usr/bin/env python3
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osalna import spice  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def figures(folder):
    log = folder / "command.log"
    if not log.exists():
        raise SystemExit(f"sweeps_plot.py: {log} is missing")
    return spice.read_figures(log.read_text())


def by_level(values, quantity, unit):
    """{input dBm: value} from names such as gain_m37p5dbm_db."""
    pattern = re.compile(rf"^{quantity}_(m?)(\d+(?:p\d+)?)dbm_{unit}$")
    points = {}
    for name, value in values.items():
        match = pattern.match(name)
        if match:
            level = float(match.group(2).replace("p", "."))
            points[-level if match.group(1) else level] = value
    if not points:
        raise SystemExit(f"sweeps_plot.py: no {quantity} figures in the linearity log")
    return sorted(points), [points[level] for level in sorted(points)]


def by_factor(values, quantity, unit):
    factors = sorted(int(name.split("_x")[1].split("_")[0]) for name in values
                     if re.match(rf"^{quantity}_x\d+_{unit}$", name))
    if not factors:
        raise SystemExit(f"sweeps_plot.py: no {quantity} figures in the base-current log")
    return factors, [values[f"{quantity}_x{factor}_{unit}"] for factor in factors]


def plot_linearity(folder, output):
    values = figures(folder / "linearity" / "tt")
    figure, (power, intercept) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    power.plot(*by_level(values, "pout", "dbm"), marker=".", label="output power (dBm)")
    power.plot(*by_level(values, "gain", "db"), marker=".", label="gain (dB)")
    if "p1db_dbm" in values:
        power.plot(values["p1db_dbm"], values["op1db_dbm"], "kx", markersize=8)
        power.annotate(f"P1dB {values['p1db_dbm']:.1f} dBm", (values["p1db_dbm"], values["op1db_dbm"]),
                       textcoords="offset points", xytext=(-90, 6), fontsize=7)
    power.legend(fontsize=7)
    # A level whose two-tone run failed is left as a gap, not bridged by the line.
    levels, _ = by_level(values, "pout", "dbm")
    iip3 = dict(zip(*by_level(values, "iip3", "dbm")))
    intercept.plot(levels, [iip3.get(level, float("nan")) for level in levels], marker=".", color="C2")
    intercept.axhline(-10, color="k", linewidth=0.8, linestyle="--")
    intercept.set_ylabel("IIP3 (dBm)")
    intercept.set_xlabel("input power (dBm), each tone for IIP3")
    for axis in (power, intercept):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("osalna linearity at tt after trim, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def plot_base_current(folder, output):
    figure, (current, gain) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        values = figures(folder / "base_current" / corner)
        current.plot(*by_factor(values, "current_shift", "pct"), marker=".", label=corner)
        gain.plot(*by_factor(values, "s21_shift", "db"), marker=".", label=corner)
    current.set_title("Q1's current shift (%)", fontsize=9)
    gain.set_title("S21 shift at 5.8 GHz (dB)", fontsize=9)
    for axis in (current, gain):
        axis.set_xlabel("base-current factor")
        axis.grid(True, linewidth=0.3)
    gain.legend(fontsize=7)
    figure.suptitle("osalna base-current tolerance after trim, core and buffer extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: sweeps_plot.py LINEARITY_RUNS BASE_CURRENT_RUNS OUTPUT_FOLDER")
    linearity, base_current, output = (pathlib.Path(arg) for arg in argv[1:])
    plot_linearity(linearity, output / "linearity.png")
    plot_base_current(base_current, output / "base_current.png")


if __name__ == "__main__":
    main(sys.argv)
