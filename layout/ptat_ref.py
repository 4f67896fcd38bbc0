from draw import Drawing

RPTAT_WIDTH = 2.0
RPTAT_LENGTH = 29.5

WIDTH = 88.0
HEIGHT = 60.6
VSS_TOP = 3.5
VDD_BOTTOM = 57.1

# PMOS MIRROR ROW
MIRROR_X = 8.0                      # xm1/xm2 with a dummy at each end
SENSE_X = 2.0                       # xms
ROW_Y = 54.6
FINGER_PITCH = 4.38
FINGERS = 18
# Neighbouring fingers share a drain, so xm1 (A) and xm2 (B) interleave by pairs.
PAIRS = "ABBAABBA"
VPG_BUS = (51.0, 51.8)
M1D_BUS = (52.4, 53.2)

# DELTA-VBE ARRAY
ARRAY_X = 42.0
ARRAY_Y = 11.0
PITCH_X = 6.7
PITCH_Y = 7.11
UNITS = 6
CENTRE = (2, 3)                     # rows and columns of the four nb diodes
NB_BUS = (48.5, 49.3)

# DECOUPLING AND RESISTOR
CAP_X = 5.7
CAP_Y = 5.6
CAP_SIZE = 30.0
RPTAT_X = 82.0
RPTAT_Y = 9.0

# POWER-DOWN ROW
# Under the vss rail: the nmos row hangs from the rail, the pmos row stands on a vdd
# rail of its own, and the gate pads sit in the band between the two rows.
NMOS_Y = -2.2                       # Activ bottom of the 1u nmos
PMOS_TOP = -4.6                     # Activ top of every pmos
GATE_PAD = (-3.6, -3.2)
DRAIN_PAD = (-3.0, -2.6)
VDD_RAIL = (-11.0, -10.0)
INVERTERS = [("en", "pd", 3.0), ("pd", "pdb", 5.6), ("pdc", "pdcb", 8.2)]
RELEASE_X = 11.0                    # xpcp, and xpcn to its right
OFF_X = 46.5                        # xmoff
TRACKS = {"pdcb": -5.0, "en": -5.8, "pd": -6.6, "pdc": -7.4, "pdb": -8.2}    # Metal3 centres
RELEASE_CAP = (54.0, -9.0)
RELEASE_CAP_SIZE = 8.0
PDC_ISLAND = (50.0, -8.6, 52.4, -6.2)

# Metal3 lines up through the vss rail, whose Metal3 is cut for them
PD_LINE = (22.7, 23.2)
PDC_LINE = (28.3, 28.8)
VPG_LINE = (47.33, 47.73)
VDD_LINE = (85.8, 87.6)


def strip(x):
    """Centre of diffusion strip x of the mirror row."""
    return MIRROR_X + 0.15 + FINGER_PITCH * x


def column(c):
    return ARRAY_X + PITCH_X * c


def row(r):
    return ARRAY_Y + PITCH_Y * r


def gate_bar(d, cell, x0, x1, y0, contacts):
    """Poly bar from y0 up 0.44 um with a row of contacts and its Metal1."""
    d.box(cell, "poly", x0, y0, x1, y0 + 0.44)
    for x in contacts:
        d.box(cell, "cont", x - 0.08, y0 + 0.14, x + 0.08, y0 + 0.30)
    d.box(cell, "m1", x0, y0 + 0.09, x1, y0 + 0.35)


def supplies(d, cell):
    cuts = [(x0 - 0.6, x1 + 0.6) for x0, x1 in (PD_LINE, PDC_LINE, VPG_LINE, VDD_LINE)]
    edges = [0.0] + [x for cut in cuts for x in cut]
    for x0, x1 in zip(edges[0::2], edges[1::2]):
        d.via(cell, x0, 0, x1, VSS_TOP, "m1", "m4")
    for layer in ("m1", "m2", "m4"):
        d.box(cell, layer, 0, 0, WIDTH, VSS_TOP)
    tap = d.pcell("ptap1", w="1u", l="1u")
    for x in range(3, 86, 8):
        d.place(cell, tap, x, 1.25)

    d.box(cell, "m1", 0, ROW_Y + 2.27, WIDTH, HEIGHT)
    d.via(cell, 0, VDD_BOTTOM, WIDTH, HEIGHT, "m1", "m4")


def mirror(d, cell):
    fingers = d.pcell("pmos", w=f"{2 * FINGERS}u", l="4u", ng=str(FINGERS))
    sense = d.pcell("pmos", w="2u", l="4u", ng="1")
    d.place(cell, fingers, MIRROR_X, ROW_Y)
    d.place(cell, sense, SENSE_X, ROW_Y)
    y = ROW_Y

    # one well on vdd
    d.box(cell, "nwell", SENSE_X - 0.6, y - 0.31, MIRROR_X + 0.3 + FINGER_PITCH * FINGERS + 0.36, y + 4.9)
    tap = d.pcell("ntap1", w="1u", l="1u")
    for x in range(3, 86, 10):
        d.place(cell, tap, x, y + 3.3)

    # sources and dummies on vdd
    for x in [0, FINGERS] + list(range(1, FINGERS, 2)):
        d.box(cell, "m1", strip(x) - 0.08, y + 1.9, strip(x) + 0.08, y + 2.4)
    d.box(cell, "m1", SENSE_X + 0.07, y + 1.9, SENSE_X + 0.23, y + 2.4)
    for finger in (0, FINGERS - 1):
        left = MIRROR_X + 0.34 + FINGER_PITCH * finger
        gate_bar(d, cell, left, left + 4.0, y + 2.18, [left + 2.0])

    # gates on vpg
    first = MIRROR_X + 0.34 + FINGER_PITCH
    last = MIRROR_X + 0.34 + FINGER_PITCH * (FINGERS - 2) + 4.0
    gate_bar(d, cell, first, last, y - 0.62,
             [first + 2.0 + FINGER_PITCH * i for i in range(FINGERS - 2)])
    gate_bar(d, cell, SENSE_X + 0.34, SENSE_X + 4.34, y - 0.62, [SENSE_X + 2.4])
    taps = [strip(x) for x in (3, 7, 11, 15)] + [SENSE_X + 2.4]
    for x in taps:
        d.via(cell, x - 0.2, y - 1.0, x + 0.2, y - 0.27, "m1", "m2")
        d.box(cell, "m2", x - 0.2, VPG_BUS[0], x + 0.2, y - 0.27)
        d.via(cell, x - 0.2, VPG_BUS[0], x + 0.2, VPG_BUS[1], "m2", "m3")

    # drains
    for pair, kind in enumerate(PAIRS):
        x = strip(2 * pair + 2)
        bus = M1D_BUS if kind == "A" else VPG_BUS
        d.via(cell, x - 0.2, y + 0.5, x + 0.2, y + 1.5, "m1", "m2")
        d.box(cell, "m2", x - 0.2, bus[0], x + 0.2, y + 1.5)
        d.via(cell, x - 0.2, bus[0], x + 0.2, bus[1], "m2", "m3")
    d.box(cell, "m3", 0.6, VPG_BUS[0], 78.5, VPG_BUS[1])
    d.box(cell, "m3", strip(2) - 0.2, M1D_BUS[0], 79.0, M1D_BUS[1])

    # sense drain down to xmsc
    x = SENSE_X + 4.53
    d.via(cell, x - 0.2, y + 0.5, x + 0.2, y + 1.5, "m1", "m2")
    d.box(cell, "m2", x - 0.2, 44.9, x + 0.2, y + 1.5)


def cascode(d, cell):
    x, y = 28.0, 40.0
    d.place(cell, d.pcell("pmosHV", w="16u", l="0.45u", ng="2"), x, y)

    # own well on m1d
    d.box(cell, "nwell", 25.6, y - 0.62, x + 2.58, y + 8.62)
    d.place(cell, d.pcell("ntap1", w="1u", l="1u"), 25.9, 44.0)
    d.box(cell, "m1", 25.98, 44.03, 26.82, y + 8.7)

    # sources to m1d
    for s in (0.07, 1.73):
        d.box(cell, "m1", x + s, y + 7.9, x + s + 0.16, y + 8.3)
    d.box(cell, "m1", 25.98, y + 8.27, x + 1.89, y + 8.7)
    d.via(cell, 26.4, y + 8.27, 27.0, y + 8.7, "m1", "m2")
    d.box(cell, "m2", 26.4, y + 8.27, 27.0, M1D_BUS[1])
    d.via(cell, 26.4, M1D_BUS[0], 27.0, M1D_BUS[1], "m2", "m3")

    # gate to pdc
    gate_bar(d, cell, x + 0.34, x + 1.62, y - 0.62, [x + 0.565, x + 1.395])
    d.box(cell, "m1", x + 0.3, 38.3, x + 0.8, y - 0.27)
    d.via(cell, PDC_LINE[0], 38.3, PDC_LINE[1], 38.9, "m1", "m3")

    # drain to nb
    d.via(cell, x + 0.78, y + 1.0, x + 1.18, y + 7.5, "m1", "m2")
    d.box(cell, "m2", x + 0.78, y + 1.0, x + 1.18, NB_BUS[1])
    d.box(cell, "m2", x + 0.78, NB_BUS[0], column(UNITS - 1) - 1.85, NB_BUS[1])


def startup(d, cell):
    # vss rail with substrate ties, up from the bus under the cap
    d.box(cell, "m1", 2.6, 37.2, 27.6, 38.2)
    tap = d.pcell("ptap1", w="1u", l="1u")
    for x in (3.0, 8.0, 13.0, 18.0):
        d.place(cell, tap, x, 37.2)
    d.via(cell, 24.0, 37.2, 25.0, 38.2, "m1", "m3")
    d.box(cell, "m3", 24.0, VSS_TOP - 0.5, 25.0, 38.2)

    # kicker xmk, turned so its source faces the rail
    d.place(cell, d.pcell("nmosHV", w="10u", l="0.45u", ng="1"), 14.0, 39.0, rotation=1)
    d.box(cell, "m1", 4.0, 38.2, 14.0, 39.23)
    d.via(cell, 4.2, 39.78, 13.8, 40.18, "m1", "m2")
    d.box(cell, "m2", 4.2, 39.78, 4.6, VPG_BUS[1])
    d.via(cell, 4.2, VPG_BUS[0], 4.6, VPG_BUS[1], "m2", "m3")
    d.box(cell, "poly", 14.18, 39.34, 14.62, 39.79)
    d.box(cell, "cont", 14.32, 39.485, 14.48, 39.645)
    d.via(cell, 14.25, 39.3, 14.85, 39.85, "m1", "m2")

    # diode xmnd and its copy xmn2
    nmos = d.pcell("nmosHV", w="1u", l="1u", ng="1")
    for x in (16.0, 19.2):
        d.place(cell, nmos, x, 39.2)
        d.box(cell, "m1", x + 0.07, 38.2, x + 0.23, 39.2)
        gate_bar(d, cell, x + 0.34, x + 1.34, 40.38, [x + 0.84])
    d.box(cell, "m1", 17.45, 40.2, 17.61, 40.73)
    d.box(cell, "m1", 16.3, 40.47, 20.5, 40.73)
    d.box(cell, "m1", 17.9, 40.47, 18.5, 43.2)
    d.box(cell, "m1", 7.16, 42.8, 18.5, 43.2)
    d.via(cell, 20.53, 39.3, 20.93, 40.1, "m1", "m2")

    # hold-off xmkh beside them, gate on pd
    d.place(cell, d.pcell("nmosHV", w="1u", l="0.45u", ng="1"), 22.4, 39.2)
    d.box(cell, "m1", 22.47, 38.2, 22.63, 39.2)
    d.box(cell, "poly", 22.74, 40.38, 23.19, 40.76)
    d.box(cell, "cont", 22.885, 40.53, 23.045, 40.69)
    d.via(cell, PD_LINE[0], 40.45, PD_LINE[1], 40.95, "m1", "m3")
    d.via(cell, 23.23, 39.3, 23.53, 39.8, "m1", "m2")
    d.box(cell, "m2", 20.53, 39.3, 23.53, 39.7)

    # kg
    for x0, x1, y0 in ((8.55, 8.95, 41.3), (14.25, 14.85, 39.3), (20.53, 20.93, 39.3)):
        d.box(cell, "m2", x0, y0, x1, 41.7)
        d.via(cell, x0, 41.3, x1, 41.7, "m2", "m3")
    d.box(cell, "m3", 8.55, 41.3, 20.93, 41.7)

    # sense cascode xmsc and pull-up xmpu in one well on vdd
    d.box(cell, "nwell", 5.7, 43.9, 22.0, 47.3)
    d.place(cell, d.pcell("pmosHV", w="2u", l="0.45u", ng="1"), 6.38, 44.6)
    d.via(cell, 6.33, 44.9, 6.73, 46.3, "m1", "m2")
    d.via(cell, 7.16, 44.9, 7.56, 46.3, "m1", "m2")
    d.box(cell, "m2", 7.16, 42.8, 7.56, 46.3)
    d.via(cell, 7.16, 42.8, 7.56, 43.2, "m1", "m2")
    d.box(cell, "poly", 6.72, 46.78, 8.0, 47.22)
    d.box(cell, "cont", 7.6, 46.92, 7.76, 47.08)
    d.via(cell, 7.45, 46.87, 8.1, 47.6, "m1", "m3")
    d.box(cell, "m3", 7.45, 47.6, 8.1, 48.7)

    d.place(cell, d.pcell("pmosHV", w="0.5u", l="10u", ng="1"), 8.6, 45.5)
    d.via(cell, 8.55, 45.55, 8.95, 45.95, "m1", "m2")
    d.box(cell, "m2", 8.55, 41.3, 8.95, 45.95)
    gate_bar(d, cell, 8.94, 18.94, 46.18, [9.5 + 2.0 * i for i in range(5)])
    d.via(cell, 13.5, 46.27, 14.1, 47.3, "m1", "m3")

    # pd to xmpu and xmkh, pdc over them to xmsc and the mirror's cascode
    d.box(cell, "m3", 13.5, 46.9, PD_LINE[1], 47.6)
    d.box(cell, "m3", PD_LINE[0], TRACKS["pd"] - 0.2, PD_LINE[1], 47.6)
    d.box(cell, "m3", 7.45, 48.2, PDC_LINE[1], 48.7)
    d.box(cell, "m3", PDC_LINE[0], TRACKS["pdc"] - 0.2, PDC_LINE[1], 48.7)

    d.place(cell, d.pcell("ntap1", w="1u", l="1u"), 20.6, 45.25)
    d.box(cell, "m1", 19.05, 45.55, 20.68, 45.95)
    d.via(cell, 20.68, 45.28, 21.52, 46.22, "m1", "m4")


def pair(d, cell):
    npn = d.fixed("npn13G2")
    top = row(UNITS - 1)
    left, right = column(0) - 4.6, column(UNITS - 1) + 4.6

    # units, wired alike
    for r in range(UNITS):
        for c in range(UNITS):
            x, y = column(c), row(r)
            d.place(cell, npn, x, y)
            d.box(cell, "m1", x - 2.45, y - 1.26, x - 0.975, y - 1.02)
            d.via(cell, x - 2.45, y - 1.4, x - 1.85, y - 0.9, "m1", "m2")
            d.box(cell, "m1", x + 0.925, y + 1.01, x + 2.45, y + 1.25)
            d.via(cell, x + 1.85, y + 1.0, x + 2.45, y + 1.5, "m1", "m4")
            d.via(cell, x - 0.9, y - 0.7, x + 0.9, y + 0.7, "m2", "m3")

    # bases on nb
    for c in range(UNITS):
        d.box(cell, "m2", column(c) - 2.45, row(0) - 1.4, column(c) - 1.85, NB_BUS[1])

    # collectors on vpg, the four diodes on nb
    for c in range(UNITS):
        x = column(c) + 1.85
        if c in CENTRE:
            d.box(cell, "m4", x, 6.3, x + 0.6, row(CENTRE[0] - 1) + 1.5)
            d.box(cell, "m4", x, row(CENTRE[0]) + 1.0, x + 0.6, row(CENTRE[1]) + 2.6)
            d.box(cell, "m4", x, row(CENTRE[1] + 1) + 1.0, x + 0.6, VPG_BUS[1])
        else:
            d.box(cell, "m4", x, 6.3, x + 0.6, VPG_BUS[1])
        d.via(cell, x, VPG_BUS[0], x + 0.6, VPG_BUS[1], "m3", "m4")
    d.box(cell, "m4", column(0) + 1.85, 6.3, column(UNITS - 1) + 2.45, 7.1)
    for r in CENTRE:
        for c in CENTRE:
            x, y = column(c), row(r)
            d.box(cell, "m3", x - 2.45, y + 2.0, x + 2.45, y + 2.6)
            d.via(cell, x - 2.45, y + 2.0, x - 1.85, y + 2.6, "m2", "m3")
            d.via(cell, x + 1.85, y + 2.0, x + 2.45, y + 2.6, "m3", "m4")

    # emitters on ne, the four diodes on vss
    d.box(cell, "m3", left, row(0) - 0.7, left + 1.0, top + 0.7)
    d.box(cell, "m3", right - 1.0, row(0) - 0.7, right, top + 0.7)
    for r in range(UNITS):
        y = row(r)
        if r in CENTRE:
            d.box(cell, "m3", left, y - 0.7, column(CENTRE[0] - 1) + 0.9, y + 0.7)
            d.box(cell, "m3", column(CENTRE[1] + 1) - 0.9, y - 0.7, right, y + 0.7)
            d.box(cell, "m3", column(CENTRE[0]) - 0.9, y - 0.7, column(CENTRE[1]) + 0.9, y + 0.7)
        else:
            d.box(cell, "m3", left, y - 0.7, right, y + 0.7)
    x = column(CENTRE[0]) + 2.85
    d.box(cell, "m3", x, row(CENTRE[0]) - 0.7, x + 1.0, row(CENTRE[1]) + 0.7)
    d.via(cell, x, row(CENTRE[0]) - 0.7, x + 1.0, row(CENTRE[0]) + 0.7, "m2", "m3")
    d.box(cell, "m2", x, VSS_TOP - 0.5, x + 1.0, row(CENTRE[0]) + 0.7)

    # substrate ties beside the array
    tap = d.pcell("ptap1", w="1u", l="1u")
    for y in (10.0, 20.0, 30.0, 40.0):
        d.place(cell, tap, 36.4, y)
    d.box(cell, "m1", 36.48, VSS_TOP - 0.5, 37.32, 41.0)


def resistor(d, cell):
    x, y, w, l = RPTAT_X, RPTAT_Y, RPTAT_WIDTH, RPTAT_LENGTH
    d.place(cell, d.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0"), x, y)
    d.box(cell, "m1", x + 0.02, VSS_TOP - 0.5, x + w - 0.02, y - 0.13)
    d.via(cell, x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 1.1, "m1", "m3")
    d.box(cell, "m3", column(UNITS - 1) + 3.6, y + l + 0.13, x + w - 0.02, y + l + 1.1)


def decoupling(d, cell):
    d.place(cell, d.pcell("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u"), CAP_X, CAP_Y)

    # top plate out to an island on vpg
    plate = CAP_Y + CAP_SIZE - 0.51
    d.box(cell, "tm1", 1.7, plate - 2.5, CAP_X + 1.0, plate)
    d.via(cell, 1.7, plate - 2.5, 4.1, plate, "m3", "tm1")
    d.box(cell, "m3", 0, plate - 2.5, 1.7, plate)
    d.box(cell, "m4", 0, plate - 2.5, 1.7, plate)
    d.box(cell, "m4", 0.6, plate - 1.0, 1.8, VPG_BUS[1])
    d.via(cell, 0.6, VPG_BUS[0], 1.8, VPG_BUS[1], "m3", "m4")

    # bottom plate to vdd beside the MIM
    edge = CAP_Y + CAP_SIZE + 0.6
    d.box(cell, "m5", 20.6, edge - 0.2, 21.8, edge + 1.8)
    d.via(cell, 20.6, edge + 0.2, 21.8, edge + 1.6, "m4", "m5")
    d.box(cell, "m4", 20.6, edge + 0.2, 21.8, VDD_BOTTOM)
    return (0, plate - 2.5, 4.1, plate)


def gate_pad(d, cell, x):
    """Contact on the gate of the device at x, in the band between the rows; returns its Via1's span."""
    d.box(cell, "cont", x + 0.485, GATE_PAD[0] + 0.12, x + 0.645, GATE_PAD[1] - 0.12)
    d.box(cell, "m1", x - 0.3, GATE_PAD[0], x + 0.7, GATE_PAD[1])
    d.via(cell, x - 0.3, GATE_PAD[0], x + 0.1, GATE_PAD[1], "m1", "m2")
    return (x - 0.3, x + 0.1, GATE_PAD[1])


def drain_pad(d, cell, x):
    """Via1 on the right-hand strip of the device at x; returns its span."""
    d.via(cell, x + 0.83, DRAIN_PAD[0], x + 1.13, DRAIN_PAD[1], "m1", "m2")
    return (x + 0.83, x + 1.13, DRAIN_PAD[1])


def power_down(d, cell):
    nmos = d.pcell("nmosHV", w="1u", l="0.45u", ng="1")
    pmos = d.pcell("pmosHV", w="2u", l="0.45u", ng="1")
    drops = {net: [] for net in TRACKS}

    # INVERTERS
    # xenp/xenn, xpdp/xpdn and xcbp/xcbn, one gate line through both rows
    for source, output, x in INVERTERS:
        d.place(cell, nmos, x, NMOS_Y)
        d.place(cell, pmos, x, PMOS_TOP - 2.0)
        d.box(cell, "poly", x + 0.34, PMOS_TOP + 0.18, x + 0.79, NMOS_Y - 0.18)
        d.box(cell, "m1", x + 0.9, PMOS_TOP, x + 1.06, NMOS_Y)
        d.box(cell, "m1", x + 0.07, NMOS_Y + 1.0, x + 0.23, 0)
        d.box(cell, "m1", x + 0.07, VDD_RAIL[1], x + 0.23, PMOS_TOP - 2.0)
        drops[source].append(gate_pad(d, cell, x))
        drops[output].append(drain_pad(d, cell, x))

    # RELEASE
    # xpcp pulls pdc up at once, the long xpcn lets it down slowly
    x = RELEASE_X
    d.place(cell, pmos, x, PMOS_TOP - 2.0)
    d.place(cell, d.pcell("nmosHV", w="0.5u", l="10u", ng="1"), x, NMOS_Y + 0.5)
    d.box(cell, "poly", x + 0.34, PMOS_TOP + 0.18, x + 0.79, NMOS_Y + 0.32)
    d.box(cell, "m1", x + 0.9, PMOS_TOP, x + 1.06, DRAIN_PAD[1])
    d.box(cell, "m1", x + 0.07, NMOS_Y + 1.0, x + 0.23, 0)
    d.box(cell, "m1", x + 0.07, VDD_RAIL[1], x + 0.23, PMOS_TOP - 2.0)
    drops["pdb"].append(gate_pad(d, cell, x))
    drops["pdc"].append(drain_pad(d, cell, x))
    far = x + 9.55                  # so that its right-hand strip is xpcn's drain
    d.box(cell, "m1", far + 0.9, DRAIN_PAD[0], far + 1.06, NMOS_Y + 0.5)
    drops["pdc"].append(drain_pad(d, cell, far))

    # XMOFF
    x = OFF_X
    d.place(cell, d.pcell("pmosHV", w="4u", l="0.45u", ng="1"), x, PMOS_TOP - 4.0)
    d.box(cell, "poly", x + 0.34, PMOS_TOP + 0.18, x + 0.79, GATE_PAD[1] + 0.1)
    d.box(cell, "m1", x + 0.07, VDD_RAIL[1], x + 0.23, PMOS_TOP - 4.0)
    drops["pdb"].append(gate_pad(d, cell, x))
    d.box(cell, "m1", x + 0.9, PMOS_TOP, x + 1.06, DRAIN_PAD[1])
    d.via(cell, VPG_LINE[0], DRAIN_PAD[0], VPG_LINE[1], DRAIN_PAD[1], "m1", "m3")
    d.box(cell, "m3", VPG_LINE[0], DRAIN_PAD[0], VPG_LINE[1], 7.1)
    d.via(cell, VPG_LINE[0], 6.3, VPG_LINE[1], 7.1, "m3", "m4")

    # WELL AND TIES
    d.box(cell, "nwell", INVERTERS[0][2] - 0.62, VDD_RAIL[0] - 0.5, OFF_X + 1.75, PMOS_TOP + 0.62)
    d.box(cell, "tgo", INVERTERS[0][2] - 0.7, PMOS_TOP - 4.7, OFF_X + 1.8, NMOS_Y + 1.6)
    tap = d.pcell("ntap1", w="1u", l="1u")
    for x in (3.0, 13.0, 23.0, 33.0, 43.0):
        d.place(cell, tap, x, VDD_RAIL[0])
    d.box(cell, "m1", INVERTERS[0][2] - 0.5, VDD_RAIL[0], VDD_LINE[1], VDD_RAIL[1])

    # vdd up the right edge, past the vss rail on Metal3
    d.via(cell, VDD_LINE[0], VDD_RAIL[0], VDD_LINE[1], VDD_RAIL[1], "m1", "m3")
    d.box(cell, "m3", VDD_LINE[0], VDD_RAIL[0], VDD_LINE[1], VSS_TOP + 1.5)
    d.via(cell, VDD_LINE[0], VSS_TOP + 0.5, VDD_LINE[1], VSS_TOP + 1.5, "m3", "m4")
    d.box(cell, "m4", VDD_LINE[0], VSS_TOP + 0.5, VDD_LINE[1], VDD_BOTTOM)

    # RELEASE CAPACITOR
    # top plate out to pdc on an island, bottom plate up onto the vss rail
    x, y = RELEASE_CAP
    size = RELEASE_CAP_SIZE
    d.place(cell, d.pcell("cmim", w=f"{size:g}u", l=f"{size:g}u"), x, y)
    d.box(cell, "tm1", PDC_ISLAND[0], PDC_ISLAND[1], x + 1.0, PDC_ISLAND[3])
    d.via(cell, *PDC_ISLAND, "m3", "tm1")
    d.box(cell, "m5", x - 0.6, y + size, x + size + 0.6, VSS_TOP - 0.5)
    d.via(cell, x, 0.5, x + size, VSS_TOP - 0.5, "m4", "m5")

    # TRACKS
    # Metal2 drops from the pads to one Metal3 track for each net; the ports are
    # the tracks' left ends.
    ports = ("en", "pd", "pdb", "pdcb")
    ends = {"pd": [PD_LINE[1]], "pdc": [PDC_LINE[1], PDC_ISLAND[2]]}
    pins = {}
    for net, y in TRACKS.items():
        for x0, x1, top in drops[net]:
            d.box(cell, "m2", x0, y - 0.2, x1, top)
            d.via(cell, x0, y - 0.2, x1, y + 0.2, "m2", "m3")
        left = 0.0 if net in ports else min(x0 for x0, x1, top in drops[net])
        right = max([x1 for x0, x1, top in drops[net]] + ends.get(net, []))
        d.box(cell, "m3", left, y - 0.2, right, y + 0.2)
        if net in ports:
            pins[net] = ("m3", (0.0, y - 0.2, 1.0, y + 0.2))
    return pins


def draw(d):
    cell = d.cell("ptat_ref_block")
    supplies(d, cell)
    mirror(d, cell)
    cascode(d, cell)
    startup(d, cell)
    pair(d, cell)
    resistor(d, cell)
    island = decoupling(d, cell)
    pins = {
        "vpg": ("m3", island),
        "vdd": ("m4", (0, VDD_BOTTOM, WIDTH, HEIGHT)),
        "vss": ("m4", (0, 0, WIDTH, VSS_TOP)),
    }
    pins.update(power_down(d, cell))
    return cell, pins


if __name__ == "__main__":
    Drawing().write_group(draw, "ptat_ref")
