#!/usr/bin/env python3
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osalna import spice, trim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SUPPLIES_V = (1.35, 1.5, 1.65)
BAND_GHZ = (5.725, 5.875)
SIZE = (6, 4)
DPI = 100


def style(corner):
    return dict(label=corner, linewidth=1)


def same_curves(runs, bench, name):
    """Corners whose tables agree, as (label, rows) in corner order.

    The iref and trim benches set their own supply and temperature, so corners that
    share a process give one curve and get one line.
    """
    groups = []
    for corner in CORNERS:
        rows = table(runs, bench, corner, name)
        for group in groups:
            if group[1].shape == rows.shape and np.allclose(group[1], rows, rtol=1e-9, atol=0):
                group[0].append(corner)
                break
        else:
            groups.append(([corner], rows))
    return [(" = ".join(corners), rows) for corners, rows in groups]


def table(runs, bench, corner, name):
    path = runs / "spec" / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"curves_plot.py: {path} is missing, so the curves run did not finish")
    return np.loadtxt(path, ndmin=2)


def finish(figure, title, output):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")


# NOISE FIGURE

def plot_nf(runs, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        rows = table(runs, "curves_noise", corner, "nf.txt")
        axis.plot(rows[:, 0] / 1e9, rows[:, 2], **style(corner))
    axis.axvspan(*BAND_GHZ, color="0.85")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB), 290 K source")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, f"NF after trim, core and buffer extracted, run {runs}", output)


# REFERENCE OVER TEMPERATURE

def plot_iref(runs, output):
    figure, axes = plt.subplots(1, len(SUPPLIES_V), figsize=SIZE, dpi=DPI, sharey=True)
    for label, rows in same_curves(runs, "curves_iref", "iref_temperature.txt"):
        for axis, supply in zip(axes, SUPPLIES_V):
            at = np.isclose(rows[:, 1], supply)
            axis.plot(rows[at, 0], rows[at, 4], marker=".", **style(label))
    for axis, supply in zip(axes, SUPPLIES_V):
        axis.set_title(f"{supply:g} V", fontsize=8)
        axis.set_xlabel("temperature (C)")
        axis.axhline(0, color="k", linewidth=0.6)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("iref against I0 x T/300.15 K (%)")
    axes[0].legend(fontsize=6)
    finish(figure, f"iref after trim, core and buffer extracted, run {runs}", output)


# TRIM TRANSFER

def plot_transfer(runs, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for label, rows in same_curves(runs, "curves_transfer", "trim_transfer.txt"):
        axis.plot(rows[:, 0], rows[:, 1] * 1e6, marker=".", **style(label))
    axis.axhline(trim.I0 * 1e6, color="k", linewidth=0.8, linestyle=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("replica current iref (uA), itest = iref/8")
    axis.set_xlim(0, trim.CODES - 1)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    finish(figure, f"trim transfer at 27 C and 1.5 V, core and buffer extracted, run {runs}", output)


# UNTRIMMED SPREAD

def untrimmed_samples(signoff_run):
    """untrimmed_pct of every mismatch sample of the sign-off iref row, by corner."""
    spread = {}
    for log in sorted((signoff_run / "spec" / "iref").glob("*_sample_*/command.log")):
        figures = spice.read_figures(log.read_text())
        if "untrimmed_pct" not in figures:
            continue
        corner = re.sub(r"_sample_\d+$", "", log.parent.name)
        spread.setdefault(corner, []).append(figures["untrimmed_pct"])
    return spread


def plot_untrimmed(signoff_run, output):
    spread = untrimmed_samples(signoff_run)
    if not spread:
        print(f"skipped {output}: no iref sample with untrimmed_pct under {signoff_run}/spec/iref")
        return
    # Readings inside these ends round to codes 0 to 31.
    low = (64 / (trim.FIXED_UNITS + trim.CODES - 0.5) - 1) * 100
    high = (64 / (trim.FIXED_UNITS - 0.5) - 1) * 100
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    corners = sorted(spread, key=lambda name: CORNERS.index(name) if name in CORNERS else len(CORNERS))
    values = [spread[corner] for corner in corners]
    bins = np.arange(np.floor(min(map(min, values))), np.ceil(max(map(max, values))) + 1.0, 1.0)
    axis.hist(values, bins=bins, stacked=True, label=[f"{c} ({len(v)})" for c, v in zip(corners, values)])
    for end in (low, high):
        axis.axvline(end, color="k", linewidth=0.8, linestyle=":")
    axis.set_xlabel("reference current at code 16 against I0, 27 C, 1.5 V (%)")
    axis.set_ylabel("samples")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    total = sum(len(v) for v in values)
    finish(figure, f"untrimmed, {total} samples, core and buffer extracted, run {signoff_run}", output)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: curves_plot.py CURVES_RUN SIGNOFF_RUN OUTPUT_FOLDER")
    runs, signoff_run, folder = (pathlib.Path(arg) for arg in argv[1:])
    plot_nf(runs, folder / "nf.png")
    plot_iref(runs, folder / "iref_temperature.png")
    plot_transfer(runs, folder / "trim_transfer.png")
    plot_untrimmed(signoff_run, folder / "untrimmed.png")


if __name__ == "__main__":
    main(sys.argv)
