#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from osalna import spice  # noqa: E402
from osalna.bench import PORT_NETS, emit, en_edges, main, trim_sample  # noqa: E402

STRESS_EN_EDGES_US = (8.0, 14.0)


def bench_stress(run):
    trim_sample(run)
    devices = spice.flatten_lv_devices(run.macro_text, "osalna", "xdut", port_nets={net: net for net in PORT_NETS})
    nodes = sorted({node for _, _, terminals in devices for node in terminals.values()} - {"0"})
    vectors = " ".join(f"v({node})" for node in nodes)
    (run.folder / "stress_saves.inc").write_text(f"save {vectors}\n")
    (run.folder / "stress_write.inc").write_text(f"wrdata stress.txt {vectors}\n")

    def worst_of(tag):
        wave = run.data("stress.txt", len(nodes) + 1)
        found = spice.max_terminal_voltage(devices, {node: wave[:, k + 1] for k, node in enumerate(nodes)})
        print(f"lv_max_{tag}_v = {found[0]:.4g}")
        return found + (tag,)

    # Power-up, then en low from 8 to 14 us
    (run.folder / "en_edges.inc").write_text(en_edges(STRESS_EN_EDGES_US) + "\n")
    found = []
    for code in (0, 16, 31):
        for held in (True, False):
            tag = f"stress_code{code}_{'held' if held else 'open'}"
            (run.folder / "stress.txt").unlink(missing_ok=True)
            run.deck("stress", tag=tag, rtest=1e-3 if held else 1e9, vtest=0.3, **run.bits(code))
            found.append(worst_of(tag))

    # Lasting power-down
    (run.folder / "stress.txt").unlink(missing_ok=True)
    run.deck("stress_off", rtest=1e9)
    found.append(worst_of("power_down"))

    worst = max(found, key=lambda item: item[0])
    emit("lv_max_v", worst[0])
    print(f"* worst lv device {worst[1]} between {worst[2][0]} and {worst[2][1]} in {worst[4]}")


if __name__ == "__main__":
    sys.exit(main(bench_stress))
