from draw import Drawing

STRAP = 0.6        # source and drain bus width on Metal2
PAD = 0.29         # Metal1 landing under a Via1
PD_TRACK = (149.5, 149.9)       # Metal2 down the right edge from the reference
PDB_TRACK = (151.0, 151.4)


# MOS ROWS

def mos(d, parent, name, x, y, **params):
    """Place a MOS PCell at (x, y) and return its strips and gates in parent coordinates.

    The PCell's Metal1 strips alternate source, drain, source from the left.
    """
    cell = d.pcell(name, **params)
    d.place(parent, cell, x, y)
    strips = sorted({(s.bbox().left, s.bbox().right) for s in cell.shapes(d.index["m1"]).each()})
    gates = sorted({(s.bbox().left, s.bbox().right) for s in cell.shapes(d.index["poly"]).each()})
    width = float(params["w"].rstrip("u")) / int(params["ng"])
    return {
        "strips": [(x + left / 1000, x + right / 1000) for left, right in strips],
        "gates": [(x + left / 1000, x + right / 1000) for left, right in gates],
        "y": y, "w": width,
    }


def gate_bar(d, cell, device):
    """Poly bar over the finger ends with a Metal1 bar on it; returns the Metal1 bar."""
    top = device["y"] + device["w"]
    left, right = device["gates"][0][0], device["gates"][-1][1]
    d.box(cell, "poly", left, top + 0.18, right, top + 0.62)
    d.contacts(cell, left + 0.07, top + 0.32, right - 0.07, top + 0.48)
    d.box(cell, "m1", left, top + 0.27, right, top + 0.53)
    return (left, top + 0.27, right, top + 0.53)


def strap(d, cell, strips, y0):
    """Metal2 bus at height y0 joining the given Metal1 strips, each through its own via."""
    for left, right in strips:
        middle = (left + right) / 2
        d.box(cell, "m1", middle - PAD / 2, y0, middle + PAD / 2, y0 + STRAP)
        d.via(cell, middle - PAD / 2, y0, middle + PAD / 2, y0 + STRAP, "m1", "m2")
    x0, x1 = strips[0][0] - 0.1, strips[-1][1] + 0.1
    d.box(cell, "m2", x0, y0, x1, y0 + STRAP)
    return (x0, y0, x1, y0 + STRAP)


def well(d, cell, x0, y0, x1, y1, tap_x, tap_y):
    """One NWell over a device group, with an ntap1 whose Metal1 is returned."""
    d.box(cell, "nwell", x0, y0, x1, y1)
    d.place(cell, d.pcell("ntap1", w="1u", l="1u"), tap_x, tap_y)
    return (tap_x + 0.14, tap_y + 0.09, tap_x + 0.64, tap_y + 0.69)


def resistor(d, cell, x, y, length, width=1.0):
    """A straight rppd with its heads' Metal1 boxes (bottom, top)."""
    d.place(cell, d.pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b="0"), x, y)
    return ((x + 0.02, y - 0.43, x + width - 0.02, y - 0.13),
            (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43))


def link(d, cell, layer, a, b, width):
    """An L of two wires between the centres of boxes a and b on one layer, horizontal first."""
    ax, ay = (a[0] + a[2]) / 2, (a[1] + a[3]) / 2
    bx, by = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
    h = width / 2
    d.box(cell, layer, min(ax, bx) - h, ay - h, max(ax, bx) + h, ay + h)
    d.box(cell, layer, bx - h, min(ay, by) - h, bx + h, max(ay, by) + h)


# GROUP

def head_via(d, cell, head, bottom, top, down=0.0):
    """A Metal1 pad under a resistor head, grown by down below it, with vias up to top."""
    x0, y0, x1, y1 = head
    pad = (x0 + 0.18, y0 - down - 0.2, x1 - 0.18, y0 - down + 0.4)
    d.box(cell, "m1", x0 + 0.18, pad[1], x1 - 0.18, y1)
    d.via(cell, *pad, bottom, top)
    return pad


def draw(d):
    cell = d.cell("bias_helper_block")
    pins = {}
    x0 = 116.0
    right = x0 + 43.0
    track = {"helper": x0 + 27.0, "drain": x0 + 29.0, "vdd": x0 + 31.0}

    # HELPER GATE CAPACITOR
    # 17.5 pF from iref (top plates) to vss (bottom plates), the loop's dominant pole,
    # as four MIMs on one Metal5 plane with their top plates bridged
    for column_x in (0.6, 56.4):
        for row_y in (0.6, 56.4):
            d.place(cell, d.pcell("cmim", w="54u", l="54u"), column_x, row_y)
    d.box(cell, "m5", 0.0, 0.0, 111.0, 111.0)
    for bridge in ((54.0, 20.0, 57.0, 34.0), (54.0, 76.0, 57.0, 90.0),
                   (20.0, 54.0, 34.0, 57.0), (76.0, 54.0, 90.0, 57.0)):
        d.box(cell, "tm1", *bridge)
    d.box(cell, "tm1", 100.0, 84.0, x0 - 1.5, 86.5)
    d.via(cell, 112.0, 84.0, x0 - 1.5, 86.5, "m1", "tm1")
    d.box(cell, "m4", 112.0, 84.0, 113.0, 133.0)
    pins["iref"] = ("m4", (112.0, 132.0, 113.0, 133.0))
    d.box(cell, "m4", 112.0, 85.0, right, 86.0)
    pins["iref_2"] = ("m4", (right - 1.0, 85.0, right, 86.0))
    d.via(cell, 1.0, 1.0, 4.0, 4.0, "m3", "m5")
    d.box(cell, "m3", 0.0, 1.0, 1.0, 4.0)
    pins["vss"] = ("m3", (0.0, 1.0, 4.0, 4.0))

    # RESISTORS
    # Vertical strips at 3 um pitch; the distribution resistors start at one height.
    # xrc is drawn beside the cascode pair's decoupling.
    column = [x0 + 3.0 * k for k in range(10)]
    base_y = 8.0
    rp1 = [resistor(d, cell, column[k], base_y, 16.0) for k in range(4)]    # 64 um in four
    rp2 = [resistor(d, cell, column[4 + k], base_y, 19.0) for k in range(2)]  # 38 um in two
    rb = resistor(d, cell, column[6], base_y, 9.45)
    rr = resistor(d, cell, column[7], base_y, 38.3)
    rn = resistor(d, cell, column[8], base_y, 9.45)
    chain = rp1 + rp2
    for k in range(5):
        end = 1 if k % 2 == 0 else 0                                    # tops, then bottoms, alternately
        a, b = chain[k][end], chain[k + 1][end]
        d.box(cell, "m1", a[0], a[1], b[2], a[3])

    # MOS ROWS
    cascode = mos(d, cell, "pmosHV", x0, 50.0, w="100u", l="0.45u", ng="10")
    pull_a = mos(d, cell, "pmos", x0, 66.0, w="50u", l="0.5u", ng="10")
    reference = mos(d, cell, "pmos", x0 + 10.8, 66.0, w="10u", l="0.5u", ng="2")
    pull_b = mos(d, cell, "pmos", x0 + 14.0, 66.0, w="50u", l="0.5u", ng="10")
    helper = mos(d, cell, "pmos", x0, 78.0, w="80u", l="0.13u", ng="16")

    # CASCODE ROW
    # xmc1: drain on helper, gate on cascode, source and bulk on drain
    gate = gate_bar(d, cell, cascode)
    d.box(cell, "m1", gate[0], gate[1], x0 + 11.2, gate[3])
    d.via(cell, x0 + 10.6, 60.1, x0 + 11.2, 60.7, "m1", "m3")
    source = strap(d, cell, cascode["strips"][0::2], cascode["y"] + 1.0)
    drain = strap(d, cell, cascode["strips"][1::2], cascode["y"] + 8.4)
    tap = well(d, cell, x0 - 0.62, 49.38, x0 + 11.4, 60.62, x0 + 10.0, source[1] - 0.09)
    d.via(cell, tap[0], source[1], tap[2], source[3], "m1", "m2")
    d.box(cell, "m2", source[0], source[1], track["drain"] + 0.6, source[3])
    d.via(cell, track["drain"], source[1], track["drain"] + 0.6, source[3], "m2", "m3")
    d.box(cell, "m2", drain[0], drain[1], track["helper"] + 0.6, drain[3])
    d.via(cell, track["helper"], drain[1], track["helper"] + 0.6, drain[3], "m2", "m3")

    # PULL-UP ROW
    # xmp1 in two halves about its reference xmp0, sources on vdd
    gate = gate_bar(d, cell, {"gates": pull_a["gates"] + pull_b["gates"], "y": 66.0, "w": 5.0})
    d.box(cell, "m1", x0 - 1.2, gate[1], gate[2], gate[3])
    d.via(cell, x0 - 1.2, 71.2, x0 - 0.6, 71.8, "m1", "m3")
    diode = reference["strips"][1]
    d.box(cell, "m1", diode[0], 70.9, diode[1], gate[1] + 0.1)
    sources = pull_a["strips"][0::2] + reference["strips"][0::2] + pull_b["strips"][0::2]
    supply = strap(d, cell, sources, 66.5)
    drains = strap(d, cell, pull_a["strips"][1::2] + pull_b["strips"][1::2], 69.9)
    tap = well(d, cell, x0 - 2.6, 65.69, x0 + 25.0, 71.31, x0 + 23.8, supply[1] - 0.09)
    d.via(cell, tap[0], supply[1], tap[2], supply[3], "m1", "m2")
    tap = well(d, cell, x0 - 2.6, 65.69, x0 + 25.0, 71.31, x0 - 2.2, supply[1] - 0.09)
    d.via(cell, tap[0], supply[1], tap[2], supply[3], "m1", "m2")
    d.box(cell, "m2", tap[0], supply[1], supply[2], supply[3])
    d.box(cell, "m2", supply[0], supply[1], track["vdd"] + 0.6, supply[3])
    d.via(cell, track["vdd"], supply[1], track["vdd"] + 0.6, supply[3], "m2", "m3")
    d.box(cell, "m2", drains[0], drains[1], track["drain"] + 0.6, drains[3])
    d.via(cell, track["drain"], drains[1], track["drain"] + 0.6, drains[3], "m2", "m3")
    d.box(cell, "m3", track["drain"], source[1], track["drain"] + 0.6, drains[3])

    # HELPER ROW
    # xmh: source and bulk on helper, drain on vss, gate on iref
    gate = gate_bar(d, cell, helper)
    d.box(cell, "m1", x0 - 2.0, gate[1], gate[0], gate[3])
    d.box(cell, "m1", x0 - 2.0, gate[1], x0 - 1.5, 84.2)
    source = strap(d, cell, helper["strips"][0::2], 78.5)
    drain = strap(d, cell, helper["strips"][1::2], 81.9)
    tap = well(d, cell, x0 - 0.31, 77.69, x0 + 10.8, 81.31, x0 + 9.5, source[1] - 0.09)
    d.via(cell, tap[0], source[1], tap[2], source[3], "m1", "m2")
    d.box(cell, "m2", source[0], source[1], track["helper"] + 0.6, source[3])
    d.via(cell, track["helper"], source[1], track["helper"] + 0.6, source[3], "m2", "m3")
    d.box(cell, "m2", 106.8, drain[1], drain[2], drain[3])
    d.via(cell, 106.8, drain[1] - 0.2, 108.2, drain[3] + 0.2, "m2", "m5")

    # HELPER NODE
    tops = [head_via(d, cell, r[1], "m1", "m2", down=-0.6) for r in (rb, rr, rn)]
    for pad in tops:
        d.box(cell, "m2", pad[0], pad[1], track["helper"] + 0.6, pad[3])
        d.via(cell, track["helper"], pad[1], track["helper"] + 0.6, pad[3], "m2", "m3")
    d.box(cell, "m3", track["helper"], tops[0][1], track["helper"] + 0.6, source[3])

    # VDD
    d.box(cell, "m3", track["vdd"], supply[1], track["vdd"] + 1.0, 133.0)
    pins["vdd"] = ("m3", (track["vdd"], 132.0, track["vdd"] + 1.0, 133.0))

    # CHAIN ENDS
    # gate at the first strip's foot, cascode between the fourth and fifth, vss at the last
    pad = head_via(d, cell, rp1[0][0], "m1", "m3", down=0.4)
    d.box(cell, "m3", x0 - 1.2, pad[1], x0 - 0.6, 71.8)
    d.box(cell, "m1", x0 - 1.2, pad[1], pad[2], pad[3])
    d.via(cell, x0 - 1.2, pad[1], x0 - 0.6, pad[3], "m1", "m3")
    link_bar = (rp1[3][0][0], rp1[3][0][1], rp2[0][0][2], rp1[3][0][3])
    d.via(cell, x0 + 10.6, link_bar[1] - 0.2, x0 + 11.2, link_bar[3] + 0.1, "m1", "m3")
    d.box(cell, "m3", x0 + 10.6, link_bar[1] - 0.2, x0 + 11.2, 60.7)
    foot = rp2[1][0]
    cut = x0 + 11.0                 # xrps, drain on the chain's foot
    d.place(cell, d.pcell("nmosHV", w="4u", l="0.45u", ng="1"), cut, 1.5)
    d.box(cell, "m1", cut + 0.9, 5.5, cut + 1.06, 6.1)
    d.box(cell, "m1", cut + 0.9, 5.7, foot[2] - 0.18, 6.1)
    d.box(cell, "m1", foot[0] + 0.18, 5.7, foot[2] - 0.18, foot[3])
    d.box(cell, "m1", cut + 0.07, 5.5, cut + 0.23, 6.57)
    d.via(cell, cut - 0.05, 5.97, cut + 0.35, 6.57, "m1", "m2")
    d.box(cell, "m2", 104.0, 5.97, cut + 0.35, 6.57)
    d.via(cell, 104.0, 5.57, 107.0, 6.97, "m2", "m5")
    d.place(cell, d.pcell("ptap1", w="1u", l="1u"), cut - 2.2, 2.5)
    d.box(cell, "m1", cut - 1.28, 2.8, cut + 0.23, 3.2)

    # xrps gate, pdb from the block's top
    d.box(cell, "poly", cut + 0.34, 0.8, cut + 0.79, 1.5)
    d.box(cell, "cont", cut + 0.485, 0.9, cut + 0.645, 1.06)
    d.box(cell, "m1", cut - 0.4, 0.75, cut + 0.8, 1.2)
    d.via(cell, cut - 0.4, 0.75, cut + 0.05, 1.2, "m1", "m2")
    d.box(cell, "m2", cut - 0.4, 0.75, PDB_TRACK[1], 1.15)
    d.box(cell, "m2", PDB_TRACK[0], 0.75, PDB_TRACK[1], 133.0)
    pins["pdb"] = ("m2", (PDB_TRACK[0], 132.6, PDB_TRACK[1], 133.0))

    # IREF CLAMP
    # xicl, drain on the iref stack below it, source to the capacitor's vss plane
    clamp = x0 - 2.4
    d.place(cell, d.pcell("nmosHV", w="2u", l="0.45u", ng="1"), clamp, 87.5)
    d.box(cell, "m1", clamp + 0.9, 86.0, clamp + 1.06, 87.5)
    d.box(cell, "m1", 109.6, 88.0, clamp + 0.23, 88.5)
    d.via(cell, 109.6, 87.5, 111.0, 89.5, "m1", "m5")
    d.place(cell, d.pcell("ptap1", w="1u", l="1u"), 109.8, 90.2)
    d.box(cell, "m1", 109.88, 89.5, 110.72, 90.3)
    d.box(cell, "poly", clamp + 0.34, 89.68, clamp + 0.79, 90.3)
    d.box(cell, "cont", clamp + 0.485, 89.98, clamp + 0.645, 90.14)
    d.box(cell, "m1", clamp + 0.3, 89.9, clamp + 0.8, 91.5)
    d.via(cell, clamp + 0.3, 90.7, clamp + 0.8, 91.5, "m1", "m2")
    d.box(cell, "m2", clamp + 0.3, 91.1, PD_TRACK[1], 91.5)
    d.box(cell, "m2", PD_TRACK[0], 91.1, PD_TRACK[1], 133.0)
    pins["pd"] = ("m2", (PD_TRACK[0], 132.6, PD_TRACK[1], 133.0))

    # RIGHT-EDGE PINS
    # b1, base and vbn leave the distribution resistors' feet; b1 and base drop on
    # Metal3 to their own heights and run out along them.
    for name, resistor_heads, height in (("b1", rb, 0.5), ("base", rr, 2.5)):
        pad = head_via(d, cell, resistor_heads[0], "m1", "m3", down=1.4)
        d.box(cell, "m3", pad[0], height, pad[2], pad[3])
        d.box(cell, "m3", pad[0], height, right, height + 1.0)
        pins[name] = ("m3", (right - 1.0, height, right, height + 1.0))
    pad = head_via(d, cell, rn[0], "m1", "m3", down=1.4)
    d.box(cell, "m3", pad[0], pad[1], pad[2], 94.8)
    d.via(cell, pad[0], 93.3, pad[2], 94.8, "m3", "m5")
    d.box(cell, "m5", pad[0], 93.3, pad[2], 109.0)
    d.box(cell, "m5", pad[0], 108.0, right - 7.0, 109.0)
    d.via(cell, right - 8.0, 108.0, right - 7.0, 109.0, "m4", "m5")
    d.box(cell, "m4", right - 8.0, 108.0, right, 109.0)
    pins["vbn"] = ("m4", (right - 1.0, 108.0, right, 109.0))
    d.via(cell, 100.0, 0.0, 104.0, 3.0, "m3", "m5")
    pins["vss_2"] = ("m3", (100.0, 0.0, 104.0, 1.0))
    d.via(cell, 20.0, 106.0, 30.0, 110.0, "m4", "m5")
    d.box(cell, "m4", 20.0, 106.0, 30.0, 133.0)
    pins["vss_3"] = ("m4", (20.0, 130.0, 30.0, 133.0))
    return cell, pins


if __name__ == "__main__":
    Drawing().write_group(draw, "bias_helper")
