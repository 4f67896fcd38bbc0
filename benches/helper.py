#!/usr/bin/env python3
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from osalna import loop, rf  # noqa: E402
from osalna.bench import (CORE, SimulationError, check_draw, device_paths, emit, main,  # noqa: E402
                          subckt_body, trim_sample)

HELPER_FINGERS = 16


def bench_helper(run):
    trim_sample(run)
    probed = run.folder / "cells_probed.spice"
    text, where = insert_loop_probe(run.netlist_text, run.extracted)
    probed.write_text(text)
    figures = run.deck("helper", netlist=probed, replace={"BREAK.": where})
    check_draw(run, figures)
    voltage = run.data("tian_voltage.txt", 2, complex_values=True)
    current = run.data("tian_current.txt", 2, complex_values=True)
    gain = loop.double_injection(voltage[:, 1], current[:, 1])
    emit("dc_loop_gain_db", float(rf.db20(gain[0])))
    emit("pm_deg", loop.phase_margin_deg(voltage[:, 0].real, gain))


def insert_loop_probe(netlist, extracted):
    """Break the replica loop at the helper's gate with a voltage and a current probe.

    In the schematic the helper is one device in bias_dist. In the extracted core every
    finger is a device of its own, so the probe goes in front of every finger's gate.
    Returns the probed netlist and the path of the subcircuit that holds the probe.
    """
    subckt, where = (CORE, "xdut.xcore.") if extracted else ("bias_dist", "xdut.xcore.xbias.")
    text = subckt_body(netlist, subckt)
    helpers = device_paths(netlist, subckt, "sg13_lv_pmos", terminal=1, node="iref")
    expected = HELPER_FINGERS if extracted else 1
    if len(helpers) != expected:
        raise SimulationError(f"expected {expected} lv PMOS with the gate on iref in {subckt}, found {helpers}")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in helpers:
            fields[2] = "tian_gate"
            line = " ".join(fields)
        if line.lower().startswith(".ends"):
            out += ["vtian iref tian_gate dc 0 ac 1", "itian 0 tian_gate dc 0 ac 0"]
        out.append(line)
    return netlist.replace(text, "\n".join(out)), where


if __name__ == "__main__":
    sys.exit(main(bench_helper))
