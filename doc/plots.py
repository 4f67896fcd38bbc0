#!/usr/bin/env python3
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from osalna import rf, spice  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plots.py RF_RUN_FOLDER OUTPUT_PNG")
    runs, output = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    figure, (gain, match, back) = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
    for corner in CORNERS:
        table = spice.load_wrdata(runs / corner / "sp_wide.txt", 5, complex_values=True)
        freq = table[:, 0].real / 1e9
        gain.plot(freq, rf.db20(table[:, 2]), label=corner)
        match.plot(freq, rf.db20(table[:, 1]), label=corner)
        back.plot(freq, rf.db20(table[:, 4]), label=corner)
    gain.set_title("S21 (dB)")
    match.set_title("S11 (dB)")
    back.set_title("S22 (dB)")
    for axis in (gain, match, back):
        axis.axvspan(5.725, 5.875, color="0.85")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    gain.axhline(11, color="k", linewidth=0.8, linestyle="--")
    match.axhline(-8, color="k", linewidth=0.8, linestyle="--")
    match.legend(fontsize=7)
    figure.suptitle("osalna S-parameters after trim, core and buffer extracted, package paths in place", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
