#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from osalna import extract, model, spice  # noqa: E402
from osalna.bench import (PORT_NETS, ROOT, SimulationError, check_draw, emit, main, trim_sample,  # noqa: E402
                          two_port)

MODEL_OSDI = ROOT / "build/model/hbt_ss.osdi"
MODEL_GROUPS = {"q1": 16, "q2": 8, "q4": 8, "q5": 16}
MODEL_BLOCKS = ("osalna", "osalna_core", "lna_stage", "bias_dist", "ef_buffer")


def model_groups(run):
    """Q1, Q2, Q4 and Q5 as (instance paths, terminal nodes of the first) from the macro's netlist.

    Q1 is every npn13G2 in the core with its base on b1, Q2 every one with its emitter
    on Q1's collector, Q4 every one in the buffer with its base on c2, and Q5 (the sink)
    every one there with its base on vbn.
    """
    devices = spice.flatten_devices(run.macro_text, "osalna", "xdut", {net: net for net in PORT_NETS},
                                    model_prefix="npn13g2", terminals=("c", "b", "e", "s"))
    core = [device for device in devices if device[0].startswith("xdut.xcore.")]
    q1 = [device for device in core if device[2]["b"] == "xdut.b1"]
    collectors = {device[2]["c"] for device in q1}
    if len(collectors) != 1:
        raise SimulationError(f"Q1's instances sit on {len(collectors)} collector nets")
    q2 = [device for device in core if device[2]["e"] in collectors]
    q4 = [device for device in devices if device[0].startswith("xdut.xbuf.") and device[2]["b"] == "xdut.c2"]
    q5 = [device for device in devices if device[0].startswith("xdut.xbuf.") and device[2]["b"] == "xdut.vbn"]
    groups = {"q1": q1, "q2": q2, "q4": q4, "q5": q5}
    for name, count in MODEL_GROUPS.items():
        if len(groups[name]) != count:
            raise SimulationError(f"found {len(groups[name])} {name} instances, expected {count}")
        if len({tuple(sorted(device[2].items())) for device in groups[name]}) != 1:
            raise SimulationError(f"the {name} instances do not share their nets")
    return {name: ([device[0] for device in group], group[0][2]) for name, group in groups.items()}


def node_vector(node):
    return "0" if node == "0" else f"v({node})"


def write_model_probes(run, groups):
    lines = []
    for name, (paths, terminals) in groups.items():
        for current in ("ic", "ib"):
            lines.append(f"let {name}_{current} = " + " + ".join(f"@q.{path}.qnpn13g2[{current}]" for path in paths))
        for terminal, node in terminals.items():
            lines.append(f"let {name}_v{terminal} = {node_vector(node)}")
        for key in ("ic", "ib", "vc", "vb", "ve", "vs"):
            lines.append(f'echo "{name}_{key} = $&{name}_{key}"')
    (run.folder / "model_probes.inc").write_text("\n".join(lines) + "\n")


def bench_model(run):
    """hbt_ss from lone-device two-ports at the trimmed bias, in the macro's passive network."""
    trim_sample(run)
    groups = model_groups(run)
    write_model_probes(run, groups)
    figures = run.deck("model_op")
    check_draw(run, figures)
    transistor_s21 = model.s21_db(run.folder, "transistor_sp.txt")
    emit("s21_db", transistor_s21)
    check_draw(run, run.deck("rf_noise"), "noise_draw_drift_ppm")
    transistor_nf = model.nf_db(run.folder)
    emit("nf_db", transistor_nf)

    # LONE DEVICES
    cards = {}
    for name, count in MODEL_GROUPS.items():
        bias = {f"device_v{terminal}": figures[f"{name}_v{terminal}"] for terminal in "cbes"}
        lone = run.deck("device", tag=f"device_{name}", **bias)
        ic, ib = figures[f"{name}_ic"], figures[f"{name}_ib"]
        emit(f"{name}_bias_ratio", count * lone["device_ic"] / ic)
        table = run.data("device_sp.txt", 5, complex_values=True)
        freq, s = two_port(table)
        touchstone = run.folder / f"{name}.s2p"
        extract.write_two_port(touchstone, freq, s)
        parameters = extract.extract(extract.read_two_port(touchstone)).scaled(count)
        for key, value in parameters.as_dict().items():
            print(f"{name}_{key} = {value:.5g}")
        cards[name] = (parameters, ib, ic)

    # MODEL NETWORK
    blocks = {block: (ROOT / "cells" / f"{block}.spice").read_text() for block in MODEL_BLOCKS}
    caps = model.extracted_capacitors(run.netlist_text) if run.extracted else []
    buffer_caps = model.extracted_capacitors(run.netlist_text, "ef_buffer")
    print(f"model_core_caps = {len(caps)}")
    print(f"model_buffer_caps = {len(buffer_caps)}")
    netlist = run.folder / "model_network.spice"
    netlist.write_text(model.network(blocks, caps, buffer_caps))
    run.write_spiceinit([MODEL_OSDI])
    values = model.card_parameters(cards)
    levels = ["cells/coils.spice"]
    run.deck("model_sp", netlist=netlist, levels=levels, **values)
    run.deck("model_noise", netlist=netlist, levels=levels, **values)
    model_s21 = model.s21_db(run.folder)
    model_nf = model.nf_db(run.folder)
    emit("model_s21_db", model_s21)
    emit("model_nf_db", model_nf)
    emit("s21_err_db", abs(model_s21 - transistor_s21))
    emit("nf_err_db", abs(model_nf - transistor_nf))


if __name__ == "__main__":
    sys.exit(main(bench_model))
