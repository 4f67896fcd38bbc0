import pathlib

import pytest

from osalna import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = {name: (ROOT / "cells" / f"{name}.spice").read_text()
          for name in ("osalna", "osalna_core", "lna_stage", "bias_dist", "ef_buffer")}


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in "nxcC"}


def test_network_puts_the_model_on_the_transistors_nets():
    text = model.network(BLOCKS)
    found = instances(text)
    assert found["nq1"] == ["xlna_c1", "b1", "e1", "q1"]
    assert found["nq2"] == ["c2", "vcas", "xlna_c1", "q2"]
    assert found["nq4"] == ["vdd", "c2", "emitter", "q4"]
    assert found["nq5"] == ["emitter", "vbn", "vsso", "q5"]
    assert "npn13g2" not in text.lower()
    assert found["xrb"][:2] == ["vss", "b1"]  # RB's far end on the helper, returned to vss
    assert found["xcbe"][:2] == ["b1", "e1"]
    assert "osalna_core_model" in " ".join(found["xcore"])


def test_extracted_caps_keep_signal_nets_and_return_others_to_vss():
    caps = [("cw1", "b1", "xbias_base", 3e-15), ("cw2", "e1", "xlna_c1", 4e-15), ("cw3", "iref", "vss", 9e-15),
            ("cw4", "c2", "vcas", 2e-15)]
    found = instances(model.network(BLOCKS, caps))
    assert found["cw1"] == ["b1", "vss", "3e-15"]
    assert found["cw2"] == ["e1", "xlna_c1", "4e-15"]
    assert found["cw4"] == ["c2", "vcas", "2e-15"]
    assert "cw3" not in found


def test_extracted_capacitors_reads_and_rejects():
    netlist = ".subckt osalna_core b1 e1\nCw0 b1 e1 1.5e-14\nX1 a b c d npn13g2 nx=1\n.ends\n"
    assert model.extracted_capacitors(netlist) == [("Cw0", "b1", "e1", 1.5e-14)]
    assert model.extracted_capacitors(".subckt other a\n.ends\n") == []
    with pytest.raises(model.ModelError, match="not a number"):
        model.extracted_capacitors(".subckt osalna_core b1 e1\nCw0 b1 e1 many\n.ends\n")
    with pytest.raises(model.ModelError, match="not understood"):
        model.extracted_capacitors(".subckt osalna_core b1 e1\nCw0 b1 e1\n.ends\n")


def test_buffer_caps_keep_c2_and_the_emitter():
    caps = [("cw0", "c2", "emitter", 12e-15), ("cw1", "emitter", "net_6_133", 2e-16), ("cw2", "vbn", "vsso", 3e-14),
            ("cw3", "c2", "vddl", 7e-15)]
    found = instances(model.network(BLOCKS, buffer_caps=caps))
    assert found["cw0"] == ["c2", "emitter", "1.2e-14"]
    assert found["cw1"] == ["emitter", "vss", "2e-16"]
    assert found["cw3"] == ["c2", "vddl", "7e-15"]
    assert "cw2" not in found
