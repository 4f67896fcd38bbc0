from draw import Drawing

CBE_WIDTH = 18.0
CBE_LENGTH = 18.0
CC_SIZE = 50.0
RC_LENGTH = 1.9

# ARRAY
# Rows from the bottom. The replica row sits at the centroid of Q1's rows, so a
# linear gradient from the cascode rows above reaches it as it reaches Q1.
ROWS = ["q1", "q1", "qr", "q1", "q1", "q2", "q2"]
COLUMNS = 4
PITCH_X = 6.7    # npn13G2 rings abutted
PITCH_Y = 8.15   # npn13G2 height plus a ptap1 strip
LEFT = 6.6       # array's pSD edge, past the pins and the vss trunk
BOTTOM = 0.03    # lowest ptap1 strip

# Bus rows on Metal3 and strap slots on Metal4, relative to a device's centre.
BASE_BUS = (-3.75, -2.0)
EMITTER_BUS = (-1.7, 1.6)
COLLECTOR_BUS = (1.9, 4.0)
SLOT_BASE = (-3.05, -1.35)

# C1 AND E1
# Capacitance from c1 to e1 closes a Colpitts loop around Q1 with the emitter coil.
# Q1's emitter rows therefore run on Metal2 and c1 rises on Metal5 column straps,
# which meet the rows only where they cross them, three levels up, and each row
# necks there. The straps sit off the device centres, so none runs over an emitter.
INPUT_EMITTER_BUS = (-0.785, 0.785)   # Metal2
E1_NECK = (-0.5, 0.5)
COLLECTOR_LANDING = (2.5, 3.35)
C1_STRAP = 0.5    # half width
C1_OFFSET = 2.0   # towards the middle of a column pair


def draw(d):
    cell = d.cell("lna_array_block")
    npn = d.fixed("npn13G2")
    centres_x = [LEFT + 3.35 + PITCH_X * i for i in range(COLUMNS)]
    centres_y = [BOTTOM + 1.02 + 3.33 + PITCH_Y * r for r in range(len(ROWS))]
    right = centres_x[-1] + 3.35
    bus_left, bus_right = centres_x[0] - 3.0, centres_x[-1] + 3.0
    q1_rows = [r for r, kind in enumerate(ROWS) if kind == "q1"]
    q2_rows = [r for r, kind in enumerate(ROWS) if kind == "q2"]
    straps = [x + (C1_OFFSET if column % 2 == 0 else -C1_OFFSET) for column, x in enumerate(centres_x)]

    # CAPACITOR PLACES
    cbe_x, cbe_y = right + 2.2, centres_y[0] - 1.1
    width = cbe_x + CBE_WIDTH + 1.4
    cc_x = 3.6
    cc_y = centres_y[-1] + 4.8 + 3.27

    # DEVICES
    for r, kind in enumerate(ROWS):
        y = centres_y[r]
        for x, strap in zip(centres_x, straps):
            d.place(cell, npn, x, y)
            d.box(cell, "m1", x - 0.975, y - 2.5, x + 0.975, y - 1.02)
            d.via(cell, x - 0.975, y - 2.5, x + 0.975, y - 1.3, "m1", "m2")
            d.box(cell, "m2", x - 0.975, y + BASE_BUS[0], x + 0.975, y - 1.3)
            d.via(cell, x - 0.975, y + BASE_BUS[0], x + 0.975, y + BASE_BUS[1], "m2", "m3")
            if kind == "q1":
                # A thin Metal1 riser at the collector's outer end keeps the landing
                # away from the emitter.
                sign = 1 if strap > x else -1
                landing = y + COLLECTOR_LANDING[0], y + COLLECTOR_LANDING[1]
                d.box(cell, "m1", x + sign * 0.6, y + 1.01, x + sign * 0.975, landing[1])
                d.box(cell, "m1", x + sign * 0.6, landing[0], strap, landing[1])
                d.via(cell, strap - C1_STRAP, landing[0], strap + C1_STRAP, landing[1], "m1", "m5")
                continue
            if kind == "q2":
                d.via(cell, x - 0.925, y - 0.785, x + 0.925, y + 0.77, "m2", "m5")
            else:
                d.via(cell, x - 0.925, y - 0.785, x + 0.925, y + 0.77, "m2", "m3")
            d.box(cell, "m1", x - 0.925, y + 1.01, x + 0.925, y + 2.6)
            d.via(cell, x - 0.925, y + 1.3, x + 0.925, y + 2.6, "m1", "m2")
            d.box(cell, "m2", x - 0.925, y + 1.3, x + 0.925, y + COLLECTOR_BUS[1])
            d.via(cell, x - 0.925, y + COLLECTOR_BUS[0], x + 0.925, y + COLLECTOR_BUS[1], "m2", "m3")

    # ROW BUSES
    for r, kind in enumerate(ROWS):
        y = centres_y[r]
        d.box(cell, "m3", bus_left, y + BASE_BUS[0], bus_right, y + BASE_BUS[1])
        if kind != "q1":
            d.box(cell, "m3", bus_left, y + COLLECTOR_BUS[0], bus_right, y + COLLECTOR_BUS[1])
        if kind == "qr":
            d.box(cell, "m3", bus_left, y + EMITTER_BUS[0], bus_right, y + EMITTER_BUS[1])
        if kind == "q2":
            d.box(cell, "m5", centres_x[0] - 0.925, y - 0.785, centres_x[-1] + 0.925, y + 0.77)  # c1

    # Q1 EMITTER ROWS
    # Each row runs on Metal2 to the emitter plane at the right. The lowest lies
    # below every strap.
    for r in q1_rows:
        y = centres_y[r]
        start = centres_x[0] - 0.925
        for strap in straps if r > q1_rows[0] else []:
            neck = strap - C1_STRAP - 0.3, strap + C1_STRAP + 0.3
            d.box(cell, "m2", start, y + INPUT_EMITTER_BUS[0], neck[0], y + INPUT_EMITTER_BUS[1])
            d.box(cell, "m2", neck[0], y + E1_NECK[0], neck[1], y + E1_NECK[1])
            start = neck[1]
        d.box(cell, "m2", start, y + INPUT_EMITTER_BUS[0], width - 3.0, y + INPUT_EMITTER_BUS[1])

    # C1 STRAPS
    low = centres_y[q1_rows[0]] + COLLECTOR_LANDING[0]
    high = centres_y[q2_rows[-1]] + 0.77
    for x in straps:
        d.box(cell, "m5", x - C1_STRAP, low, x + C1_STRAP, high)

    # BASE STRAPS
    # Odd columns are mirrored, so b1 and vcas straps sit on the far side of a
    # device from its c1 strap.
    def slot_of(column):
        return SLOT_BASE if column % 2 == 0 else (-SLOT_BASE[1], -SLOT_BASE[0])

    low = centres_y[q1_rows[0]] + BASE_BUS[0]
    high = centres_y[q1_rows[-1]] + BASE_BUS[1]
    for column, x in enumerate(centres_x):
        start, end = slot_of(column)
        d.box(cell, "m4", x + start, low, x + end, high)
        for r in q1_rows + q2_rows:
            d.via(cell, x + start, centres_y[r] + BASE_BUS[0], x + end, centres_y[r] + BASE_BUS[1], "m3", "m4")

    # SUBSTRATE TIES
    strips = d.substrate_ties(cell, LEFT, right, centres_y[0] - 4.35, PITCH_Y, len(ROWS) + 1)
    top = strips[-1] + 1.0

    # VSS TRUNK
    trunk = (LEFT - 3.6, LEFT - 0.1)
    d.box(cell, "m4", trunk[0], 0.5, trunk[1], cc_y + 8.0)
    replica = centres_y[ROWS.index("qr")]
    # ring ties clear of the Metal3 that leaves for the left pins
    for low, high in [(centres_y[0] - 2.4, centres_y[0] + 1.6),
                      (centres_y[3] - 3.9, centres_y[3] + 2.6),
                      (centres_y[4] - 3.0, centres_y[4] + 2.0),
                      (centres_y[6] - 3.3, centres_y[6] + 2.7)]:
        d.via(cell, LEFT - 0.94, low, LEFT - 0.1, high, "m1", "m4")
    d.box(cell, "m3", 0.0, replica + EMITTER_BUS[0], bus_left, replica + EMITTER_BUS[1])
    d.via(cell, LEFT - 0.94, replica + EMITTER_BUS[0] + 0.2, LEFT - 0.1, replica + EMITTER_BUS[1] - 0.2, "m1", "m3")
    d.via(cell, trunk[0], replica + EMITTER_BUS[0], trunk[1], replica + EMITTER_BUS[1], "m3", "m4")

    # LEFT PINS
    pins = {"vss": ("m3", (0.0, replica + EMITTER_BUS[0], 2.5, replica + EMITTER_BUS[1]))}
    b1_left = centres_y[1] + BASE_BUS[0], centres_y[1] + BASE_BUS[1]
    d.box(cell, "m3", 0.0, b1_left[0], bus_left, b1_left[1])
    pins["b1_2"] = ("m3", (0.0, b1_left[0], 2.5, b1_left[1]))
    vcas = centres_y[5] + BASE_BUS[0], centres_y[5] + BASE_BUS[1]
    d.box(cell, "m3", 0.0, vcas[0], bus_left, vcas[1])
    pins["vcas"] = ("m3", (0.0, vcas[0], 2.5, vcas[1]))

    # The replica's base and collector turn away from the vss pin, so the pins are apart.
    base_pin = (b1_left[1] + 2.0, b1_left[1] + 4.0)
    d.box(cell, "m3", 2.0, replica + BASE_BUS[0], bus_left, replica + BASE_BUS[1])
    d.box(cell, "m3", 2.0, base_pin[0], 3.6, replica + BASE_BUS[1])
    d.box(cell, "m3", 0.0, base_pin[0], 3.6, base_pin[1])
    pins["base"] = ("m3", (0.0, base_pin[0], 3.6, base_pin[1]))
    iref_pin = (replica + COLLECTOR_BUS[1] + 2.3, replica + COLLECTOR_BUS[1] + 4.3)
    d.box(cell, "m3", 2.0, replica + COLLECTOR_BUS[0], bus_left, replica + COLLECTOR_BUS[1])
    d.box(cell, "m3", 2.0, replica + COLLECTOR_BUS[0], 3.6, iref_pin[1])
    d.box(cell, "m3", 0.0, iref_pin[0], 3.6, iref_pin[1])
    pins["iref"] = ("m3", (0.0, iref_pin[0], 3.6, iref_pin[1]))

    # EMITTER PLANE AND CBE
    # Cbe's bottom plate sits on a Metal4 plane that takes every Q1 emitter row.
    plane = (right + 0.4, centres_y[0] + EMITTER_BUS[0], width, centres_y[4] + EMITTER_BUS[1])
    d.box(cell, "m4", *plane)
    for r in q1_rows:
        y = centres_y[r]
        d.via(cell, plane[0] + 0.2, y + INPUT_EMITTER_BUS[0], width - 3.0, y + INPUT_EMITTER_BUS[1], "m2", "m4")
    d.place(cell, d.pcell("cmim", w=f"{CBE_WIDTH}u", l=f"{CBE_LENGTH}u"), cbe_x, cbe_y)
    d.via(cell, cbe_x - 0.6, cbe_y - 0.6, cbe_x + CBE_WIDTH + 0.6, cbe_y + CBE_LENGTH + 0.6, "m4", "m5")
    pins["e1"] = ("m4", (width - 2.5, plane[1] + 5.0, width, plane[1] + 11.0))

    # Cbe's top plate leaves on TopMetal1 below the bottom plate and comes down
    # onto Q1's lowest base bus, which runs on to the b1 pin.
    b1_right = centres_y[0] + BASE_BUS[0], centres_y[0] + BASE_BUS[1]
    d.box(cell, "m3", bus_right, b1_right[0], width, b1_right[1])
    island = (cbe_x + 0.05, b1_right[0] - 0.43, cbe_x + 3.05, plane[1] - 0.6)
    feed = (centres_x[-1] - SLOT_BASE[1], b1_right[0], width, plane[1] - 0.6)
    d.box(cell, "m4", *feed)
    d.via(cell, bus_right + 0.3, feed[1], island[0] - 0.3, feed[3], "m3", "m4")
    d.via(cell, island[2] + 0.3, feed[1], width, feed[3], "m3", "m4")
    d.via(cell, *island, "m3", "tm1")
    d.box(cell, "tm1", island[0], island[1], island[2], cbe_y + 1.0)
    pins["b1"] = ("m3", (width - 2.5, b1_right[0], width, b1_right[1]))

    # CASCODE COLLECTORS
    c2_low = centres_y[q2_rows[0]] + COLLECTOR_BUS[0]
    c2_high = centres_y[q2_rows[-1]] + COLLECTOR_BUS[1]
    for r in q2_rows:
        y = centres_y[r]
        d.box(cell, "m3", bus_right, y + COLLECTOR_BUS[0], width, y + COLLECTOR_BUS[1])
        d.via(cell, width - 3.0, y + COLLECTOR_BUS[0], width, y + COLLECTOR_BUS[1], "m3", "m4")
    d.box(cell, "m4", width - 3.0, c2_low, width, c2_high)
    pins["c2"] = ("m4", (width - 3.0, c2_low, width, c2_high))

    # CASCODE BASE DECOUPLING
    # The top plate comes down along the whole row right above Q2's base straps.
    band = (centres_x[0] + SLOT_BASE[0], top + 0.22, centres_x[-1] - SLOT_BASE[0], cc_y - 1.25)
    for column, x in enumerate(centres_x):
        slot = slot_of(column)
        d.box(cell, "m4", x + slot[0], centres_y[q2_rows[0]] + BASE_BUS[0], x + slot[1], band[3])
    d.via(cell, *band, "m4", "tm1")
    d.box(cell, "tm1", band[0], band[1], band[2], cc_y + 1.0)
    d.place(cell, d.pcell("cmim", w=f"{CC_SIZE}u", l=f"{CC_SIZE}u"), cc_x, cc_y)

    # VDDL
    # The decoupling's bottom plate is the load's supply node. It leaves on Metal5 at
    # the right edge, towards the buffer that holds the load's own decoupling.
    plate_right = cc_x + CC_SIZE + 0.6
    vddl = (cc_y + 20.0, cc_y + 30.0)
    d.box(cell, "m5", plate_right - 1.0, vddl[0], width, vddl[1])
    pins["vddl"] = ("m5", (width - 2.5, vddl[0], width, vddl[1]))

    # CASCODE BASE RESISTOR
    # xrc stands left of Q2's rows, from the vcas bar up to the plate on Metal5.
    rc_x, rc_y = 0.8, vcas[1] + 2.0
    d.place(cell, d.pcell("rppd", w="1u", l=f"{RC_LENGTH}u", b="0"), rc_x, rc_y)
    foot = (rc_x + 0.05, vcas[0], rc_x + 0.95, rc_y - 0.13)
    d.box(cell, "m1", foot[0], foot[1], foot[2], foot[3])
    d.via(cell, foot[0], vcas[0], foot[2], vcas[1], "m1", "m3")
    head = (rc_x + 0.05, rc_y + RC_LENGTH + 0.13, rc_x + 0.95, rc_y + RC_LENGTH + 1.2)
    d.box(cell, "m1", *head)
    d.via(cell, *head, "m1", "m5")
    d.box(cell, "m5", head[0], head[1], head[2], cc_y + 2.0)
    d.box(cell, "m5", head[0], cc_y + 1.0, cc_x, cc_y + 2.0)

    return cell, pins


if __name__ == "__main__":
    Drawing().write_group(draw, "lna_array")
