import sys

import bias_helper
import lna_array
import ptat_ref
import trim_dac
from draw import Drawing

# FLOORPLAN
# Lower-left corners of the four device groups, in um. The cascode pair sits on the
# right edge, where the coils and the buffer are; the trim pins leave on the left.
BIAS = (0.0, 0.0)
LNA = (184.0, 0.0)
DAC = (0.0, 140.0)
PTAT = (152.0, 223.9)
RIGHT = 240.0
BOTTOM = -8.0
TOP = 284.5

# Metal4 verticals in the channel between the bias block and the cascode pair
CHANNEL = {"iref": 160.0, "base": 166.0, "b1": 169.0}
VSS_TRUNK = (172.0, 176.0)
VDD_RISER = (146.5, 148.5)
VBN_RISER = 161.5

# Metal2 verticals from the reference's power-down ports, beside the vdd riser
POWER_DOWN = {"pdcb": 140.0, "en": 144.0}
EN_Y = 136.5                        # en's run from the left edge, between the bias block and the DAC


def placed(pins, origin):
    """Pins of a block placed at origin, in the core's coordinates."""
    x, y = origin
    return {name: (layer, (box[0] + x, box[1] + y, box[2] + x, box[3] + y))
            for name, (layer, box) in pins.items()}


def draw(d):
    core = d.cell("osalna_core")
    blocks = {}
    for name, module, origin in (("bias", bias_helper, BIAS), ("lna", lna_array, LNA),
                                 ("dac", trim_dac, DAC), ("ptat", ptat_ref, PTAT)):
        cell, pins = module.draw(d)
        d.place(core, cell, *origin)
        blocks[name] = placed(pins, origin)
    bias, lna, dac, ptat = (blocks[name] for name in ("bias", "lna", "dac", "ptat"))

    # VPG
    # The DAC's vpg rail runs the height of its right edge, so the reference's pin
    # meets it straight across.
    left = dac["vpg"][1][0]
    _, (x0, y0, x1, y1) = ptat["vpg"]
    d.box(core, "m3", left, y0, x1, y1)

    # VDD
    # The DAC's and the reference's top rails form the core's vdd rail; the bias
    # block's pull-up rises to it between them.
    d.box(core, "m4", dac["vdd"][1][2], ptat["vdd"][1][1], ptat["vdd"][1][0], dac["vdd"][1][3])
    _, (x0, y0, x1, y1) = bias["vdd"]
    d.box(core, "m3", x0, y0, x1, y1 + 2.0)
    d.via(core, VDD_RISER[0], y1, VDD_RISER[1], y1 + 2.0, "m3", "m4")
    d.box(core, "m4", VDD_RISER[0], y1, VDD_RISER[1], ptat["vdd"][1][3])

    # VSS
    # One Metal4 rail under the core, a trunk up the channel to the reference's rail,
    # and the bias block's capacitor plane up to the DAC's rail.
    d.box(core, "m4", 0.0, BOTTOM, RIGHT, BOTTOM + 4.0)
    _, (x0, y0, x1, y1) = bias["vss_2"]
    d.box(core, "m3", x0, BOTTOM, x1, y1)
    d.via(core, x0, BOTTOM, x1, BOTTOM + 4.0, "m3", "m4")
    d.box(core, "m4", VSS_TRUNK[0], BOTTOM, VSS_TRUNK[1], ptat["vss"][1][3])
    _, (x0, y0, x1, y1) = lna["vss"]
    d.box(core, "m3", VSS_TRUNK[0], y0, x1, y1)
    d.via(core, VSS_TRUNK[0], y0, VSS_TRUNK[1], y1, "m3", "m4")
    _, (x0, y0, x1, y1) = bias["vss_3"]
    d.box(core, "m4", x0, y0, x1, dac["vss"][1][3])

    # IREF
    # From the bias block's top up to the DAC's output, reached on Metal3 from below
    # since the DAC's vss rail covers it on Metal4; and across the channel to the replica.
    _, (x0, y0, x1, y1) = bias["iref"]
    d.box(core, "m4", x0, y1, x1, y1 + 2.5)
    d.via(core, x0, y1 + 1.5, x1, y1 + 2.5, "m3", "m4")
    _, (u0, v0, u1, v1) = dac["iref"]
    d.box(core, "m3", u0, y1 + 1.5, x1, y1 + 2.5)
    d.box(core, "m3", u0, y1 + 1.5, u1, v1)
    channel(d, core, "iref", bias["iref_2"], lna["iref"], bias_layer="m4")

    # BIAS TO THE CASCODE PAIR
    channel(d, core, "base", bias["base"], lna["base"])
    channel(d, core, "b1", bias["b1"], lna["b1_2"])

    # VBN
    # Out over the cascode pair to the core's right edge, where the buffer's sink is.
    _, (x0, y0, x1, y1) = bias["vbn"]
    d.box(core, "m4", x0, y0, VBN_RISER + 1.0, y1)
    d.box(core, "m4", VBN_RISER, y0, VBN_RISER + 1.0, 120.0)
    d.via(core, VBN_RISER, 119.0, VBN_RISER + 1.0, 120.0, "m3", "m4")
    d.box(core, "m3", VBN_RISER, 119.0, RIGHT, 120.0)

    # POWER-DOWN
    # Each port of the reference leaves its left edge on Metal3 and turns down on
    # Metal2. The lower a port, the nearer the reference it turns, so no two cross.
    for net in ("pd", "pdb"):
        _, (u0, v0, u1, v1) = bias[net]
        _, (x0, y0, x1, y1) = ptat[net]
        d.box(core, "m3", u0, y0, x1, y1)
        d.via(core, u0, y0, u1, y1, "m2", "m3")
        d.box(core, "m2", u0, v0, u1, y1)

    # pdcb to the DAC's pdb
    x = POWER_DOWN["pdcb"]
    _, (u0, v0, u1, v1) = dac["pdb"]
    _, (x0, y0, x1, y1) = ptat["pdcb"]
    d.box(core, "m3", x, y0, x1, y1)
    d.via(core, x, y0, x + 0.4, y1, "m2", "m3")
    d.box(core, "m2", x, v0, x + 0.4, y1)
    d.box(core, "m2", u0, v0, x + 0.4, v1)

    # en from the core's left edge
    x = POWER_DOWN["en"]
    _, (x0, y0, x1, y1) = ptat["en"]
    d.box(core, "m3", x, y0, x1, y1)
    d.via(core, x, y0, x + 0.4, y1, "m2", "m3")
    d.box(core, "m2", x, EN_Y - 0.2, x + 0.4, y1)
    d.box(core, "m2", 0.0, EN_Y - 0.2, x + 0.4, EN_Y + 0.2)
    d.via(core, 0.0, EN_Y - 0.6, 1.2, EN_Y + 0.6, "m2", "m3")

    # PORTS
    ports = {
        "b1": lna["b1"], "e1": lna["e1"], "c2": lna["c2"], "vddl": lna["vddl"],
        "vbn": ("m3", (RIGHT - 2.0, 119.0, RIGHT, 120.0)),
        "itest": dac["itest"],
        "en": ("m3", (0.0, EN_Y - 0.6, 1.2, EN_Y + 0.6)),
        "vdd": ("m4", (VDD_RISER[0] - 10.0, dac["vdd"][1][1], VDD_RISER[1] + 10.0, dac["vdd"][1][3])),
        "vss": ("m4", (0.0, BOTTOM, 20.0, BOTTOM + 4.0)),
    }
    ports.update({f"trim{bit}": dac[f"trim{bit}"] for bit in range(5)})
    for name, (layer, box) in ports.items():
        d.pin(core, layer, *box, name)
    return core


def channel(d, core, net, bias_pin, lna_pin, bias_layer="m3"):
    """Bias block pin to cascode-pair pin: across on Metal3, up or down the channel on Metal4."""
    x = CHANNEL[net]
    _, (x0, y0, x1, y1) = bias_pin
    d.box(core, bias_layer, x0, y0, x + 1.0, y1)
    if bias_layer == "m3":
        d.via(core, x, y0, x + 1.0, y1, "m3", "m4")
    _, (u0, v0, u1, v1) = lna_pin
    d.box(core, "m4", x, min(y0, v0), x + 1.0, max(y1, v1))
    d.via(core, x, v0, x + 1.0, v1, "m3", "m4")
    d.box(core, "m3", x, v0, u1, v1)


if __name__ == "__main__":
    drawing = Drawing()
    drawing.write(draw(drawing), sys.argv[1] if len(sys.argv) > 1 else "build/gds/osalna_core.gds")
