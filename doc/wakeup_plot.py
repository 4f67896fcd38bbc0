#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osalna import spice  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
EN_FALL_US = 2.0
EN_RISE_US = 12.0


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: wakeup_plot.py WAKEUP_RUN_FOLDER OUTPUT_PNG")
    runs, output = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    figure, (current, supply) = plt.subplots(1, 2, figsize=(10, 3.2), dpi=80)
    for corner in CORNERS:
        table = spice.load_wrdata(runs / corner / "wakeup.txt", 3)
        time, iq1, drawn = table[:, 0] * 1e6, table[:, 1], -table[:, 2]
        before = iq1[time < EN_FALL_US - 0.1][-1]
        current.plot(time - EN_RISE_US, iq1 / before, label=corner)
        supply.semilogy(time, abs(drawn) * 1e3, label=corner)

    # WAKE-UP
    current.set_xlim(-0.5, 6.0)
    current.set_ylim(-0.05, 2.6)
    current.axhspan(0.98, 1.02, color="0.85")
    current.axvline(5.0, color="k", linewidth=0.8, linestyle="--")
    current.set_title("Q1's current over its value before en fell")
    current.set_xlabel("time from en rising (us)")

    # SUPPLY
    supply.axvspan(EN_FALL_US, EN_RISE_US, color="0.9")
    supply.set_title("supply current (mA), en low in the grey span")
    supply.set_xlabel("time (us)")
    for axis in (current, supply):
        axis.grid(True, linewidth=0.3)
    current.legend(fontsize=7)
    figure.suptitle("osalna wake-up after trim, core and buffer extracted, package paths in place", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
