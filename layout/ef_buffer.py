import sys

from draw import Drawing

CT_SIZE = 28.0         # xct's side, set by c2's extracted capacitance
RL_LENGTH = 1.5        # RL, rppd 2 um wide
RFEED_WIDTH = 3.0      # xrfeed, rsil, 6 mA rating
RFEED_LENGTH = 7.4

# FLOORPLAN
# The array sits in the left column beside xcv, so Q4's collector loop closes through
# xcv onto the sink's vsso plane. xct and RL sit below it beside xcl, which returns
# the load's current to vsse, and rfout runs out along the bottom edge.
WIDTH = 213.2
HEIGHT = 232.0
BANK_X = 68.0          # left edge of both banks' Metal5
XCL_Y = 7.0
XCV_Y = 158.2
BIG = 71.0             # the largest legal MIM side
BIG_PITCH = 73.0

# ARRAY
ROWS = 3               # Q4, then the sink in two
COLUMNS = 8
PITCH_X = 6.7          # npn13G2 rings abutted
PITCH_Y = 8.15         # npn13G2 height plus a ptap1 strip
LEFT = 8.0             # array's pSD edge
BOTTOM = 153.15        # lowest ptap1 strip

# Metal3 buses relative to a device's centre
BASE_BUS = (-3.75, -2.0)
EMITTER_BUS = (-1.7, 1.6)
COLLECTOR_BUS = (1.9, 4.0)
STACK = (-3.0, -1.0)   # vdd and vsso stacks beside each device
STRAP = (1.6, 3.0)     # Metal4 strap of the emitter net

# LEFT EDGE
BAR = (0.0, 3.0)       # Metal4 bars of c2 (below the array) and vbn (above)
C2_PIN = 10.25         # as tall as the core's c2 pin
CT_X = 12.0
CT_TOP = 148.0
RL_X = 6.0
RL_Y = 133.0

# OUTPUT
COUT = 45.0
COUT_X = 12.0
COUT_Y = 8.0
ROUT_X = 61.0
ROUT_Y = 57.0
RFOUT_LINE = (1.0, 5.0)

# CONNECTIONS AND PINS
XCN_X = 12.0
XCN_Y = 181.4
VBN_STUB = (200.0, 206.0)
FEED_X = 205.0
FEED_Y = 154.0


def draw(d):
    cell = d.cell("ef_buffer")
    array = follower_and_sink(d, cell)
    sink_decoupling(d, cell, array)
    load(d, cell)
    output(d, cell, array)
    banks(d, cell)
    supply_feed(d, cell)

    ports = {
        "c2": ("m4", (BAR[0], array["c2"] - C2_PIN, BAR[1], array["c2"])),
        "vbn": ("m4", (BAR[0], VBN_STUB[0], BAR[1], VBN_STUB[1])),
        "rfout": ("tm1", (WIDTH - 2.0, RFOUT_LINE[0], WIDTH, RFOUT_LINE[1])),
        "vdd": ("tm1", (BANK_X + 2.0, HEIGHT - 2.0, WIDTH - 2.0, HEIGHT)),
        "vddl": ("m5", (BAR[0], CT_TOP - CT_SIZE - 6.4, BAR[1], CT_TOP - CT_SIZE - 0.6)),
        "vsse": ("m5", (WIDTH - 2.0, XCL_Y + 40.0, WIDTH, XCL_Y + 100.0)),
        "vsso": ("tm1", (XCN_X + 0.4, HEIGHT - 2.0, XCN_X + 39.6, HEIGHT)),
        "vss": ("m2", array["vss"]),
    }
    for name, (layer, box) in ports.items():
        d.pin(cell, layer, *box, name)
    return cell


def follower_and_sink(d, cell):
    npn = d.fixed("npn13G2")
    xs = [LEFT + 3.35 + PITCH_X * i for i in range(COLUMNS)]
    ys = [BOTTOM + 1.02 + 3.33 + PITCH_Y * r for r in range(ROWS)]
    right = xs[-1] + 3.35
    bus_left, bus_right = xs[0] - 3.0, xs[-1] + 3.0

    # DEVICES
    for y in ys:
        for x in xs:
            d.place(cell, npn, x, y)
            d.box(cell, "m1", x - 0.975, y - 2.5, x + 0.975, y - 1.02)
            d.via(cell, x - 0.975, y - 2.5, x + 0.975, y - 1.3, "m1", "m2")
            d.box(cell, "m2", x - 0.975, y + BASE_BUS[0], x + 0.975, y - 1.3)
            d.via(cell, x - 0.975, y + BASE_BUS[0], x + 0.975, y + BASE_BUS[1], "m2", "m3")
            d.via(cell, x - 0.925, y - 0.785, x + 0.925, y + 0.77, "m2", "m3")
            d.box(cell, "m1", x - 0.925, y + 1.01, x + 0.925, y + 2.6)
            d.via(cell, x - 0.925, y + 1.3, x + 0.925, y + 2.6, "m1", "m2")
            d.box(cell, "m2", x - 0.925, y + 1.3, x + 0.925, y + COLLECTOR_BUS[1])
            d.via(cell, x - 0.925, y + COLLECTOR_BUS[0], x + 0.925, y + COLLECTOR_BUS[1], "m2", "m3")

    # ROW BUSES
    # Bases leave to the left; Q4's emitters run on to the right end.
    for y in ys:
        d.box(cell, "m3", BAR[0], y + BASE_BUS[0], bus_left, y + BASE_BUS[1])
        d.box(cell, "m3", bus_left, y + BASE_BUS[0], bus_right, y + BASE_BUS[1])
        d.box(cell, "m3", bus_left, y + EMITTER_BUS[0], bus_right, y + EMITTER_BUS[1])
        d.box(cell, "m3", bus_left, y + COLLECTOR_BUS[0], bus_right, y + COLLECTOR_BUS[1])
    q4, q5 = ys[0], ys[1:]
    d.box(cell, "m3", bus_right, q4 + EMITTER_BUS[0], ROUT_X + 3.0, q4 + EMITTER_BUS[1])

    # EMITTER NET
    # One Metal4 strap a column joins Q4's emitters to the sink's collectors.
    for x in xs:
        d.box(cell, "m4", x + STRAP[0], q4 + EMITTER_BUS[0], x + STRAP[1], ys[-1] + COLLECTOR_BUS[1])
        d.via(cell, x + STRAP[0], q4 + EMITTER_BUS[0], x + STRAP[1], q4 + EMITTER_BUS[1], "m3", "m4")
        for y in q5:
            d.via(cell, x + STRAP[0], y + COLLECTOR_BUS[0], x + STRAP[1], y + COLLECTOR_BUS[1], "m3", "m4")

    # VDD AND VSSO
    # Q4's collectors rise to a TopMetal1 strip that runs into xcv's top plate. The
    # sink's emitters rise at every device on Metal5 fingers to a band above the array
    # that joins xcv's bottom plate, so the follower's collector loop closes over the
    # array. The fingers leave the emitter straps uncovered: a whole plane over them
    # put 62 fF on the emitter and cost 2 dB of IIP3.
    band = (LEFT, ys[-1] + 4.2, BANK_X + 0.5, ys[-1] + 5.9)
    for x in xs:
        d.via(cell, x + STACK[0], q4 + COLLECTOR_BUS[0], x + STACK[1], q4 + COLLECTOR_BUS[1], "m3", "tm1")
        for y in q5:
            d.via(cell, x + STACK[0], y + EMITTER_BUS[0], x + STACK[1], y + EMITTER_BUS[1], "m3", "m5")
        d.box(cell, "m5", x + STACK[0], q5[0] + EMITTER_BUS[0], x + STACK[1], band[3])
    d.box(cell, "tm1", bus_left, q4 + COLLECTOR_BUS[0], BANK_X + 3.0, q4 + COLLECTOR_BUS[1])
    d.box(cell, "m5", *band)
    plane = band

    # SUBSTRATE TIES
    strips = d.substrate_ties(cell, LEFT, right, ys[0] - 4.35, PITCH_Y, ROWS + 1)
    vss = (BAR[0], strips[1] + 0.03, BAR[1], strips[1] + 0.97)
    d.box(cell, "m1", BAR[0], vss[1], LEFT - 0.5, vss[3])
    d.via(cell, *vss, "m1", "m2")

    # C2 AND VBN BARS
    c2 = (q4 + BASE_BUS[0], q4 + BASE_BUS[1])
    d.box(cell, "m4", BAR[0], CT_TOP - CT_SIZE + 4.0, BAR[1], c2[1])
    d.via(cell, BAR[0], c2[0], BAR[1], c2[1], "m3", "m4")
    d.box(cell, "m4", BAR[0], q5[0] + BASE_BUS[0], BAR[1], VBN_STUB[1])
    for y in q5:
        d.via(cell, BAR[0], y + BASE_BUS[0], BAR[1], y + BASE_BUS[1], "m3", "m4")
    return {"xs": xs, "ys": ys, "plane": plane, "c2": c2[1], "vss": vss}


def sink_decoupling(d, cell, array):
    """xcn over the array: top plate down onto the sink's vsso band, bottom plate to vbn."""
    plane = array["plane"]
    d.place(cell, d.pcell("cmim", w="40u", l="40u"), XCN_X, XCN_Y)
    d.via(cell, XCN_X + 0.4, plane[1], XCN_X + 39.6, plane[3], "m5", "tm1")
    d.box(cell, "tm1", XCN_X + 0.4, plane[1], XCN_X + 39.6, XCN_Y + 1.0)
    d.box(cell, "tm1", XCN_X + 0.4, XCN_Y + 39.0, XCN_X + 39.6, HEIGHT)    # up to the vsso pin
    d.box(cell, "m5", BAR[0], VBN_STUB[0], XCN_X, VBN_STUB[1])
    d.via(cell, BAR[0], VBN_STUB[0], BAR[1], VBN_STUB[1], "m4", "m5")


def load(d, cell):
    """xct and RL between c2's bar and vddl, and vddl on to xcl's top plates."""
    left, bottom = CT_X, CT_TOP - CT_SIZE
    right = CT_X + CT_SIZE
    d.place(cell, d.pcell("cmim", w=f"{CT_SIZE:g}u", l=f"{CT_SIZE:g}u"), left, bottom)

    # C2
    # The top plate leaves to the left over a Metal5 island on c2's bar.
    island = (BAR[0], bottom + 5.0, BAR[1], CT_TOP - 5.0)
    d.via(cell, *island, "m4", "tm1")
    d.box(cell, "tm1", BAR[0], island[1], left + 2.0, island[3])

    # VDDL
    # The bottom plate reaches right to a TopMetal1 strap into xcl's nearest top plate,
    # and down to the vddl pin.
    d.box(cell, "m5", left - 0.6, bottom - 0.6, right + 6.0, CT_TOP + 0.6)
    d.box(cell, "m5", BAR[0], bottom - 6.4, left + 8.0, bottom)
    strap = (right + 1.7, bottom + 2.0, right + 5.9, CT_TOP - 2.0)
    d.via(cell, *strap, "m5", "tm1")
    d.box(cell, "tm1", strap[0], strap[1], BANK_X + 3.0, strap[3])

    # RL
    # Upright between c2's bar and xct, its lower head on vddl, its upper head on c2
    d.place(cell, d.pcell("rppd", w="2u", l=f"{RL_LENGTH:g}u", b="0"), RL_X, RL_Y)
    low = (RL_X + 0.2, RL_Y - 1.6, RL_X + 1.8, RL_Y - 0.13)
    d.box(cell, "m1", *low)
    d.via(cell, low[0], low[1], low[2], low[1] + 0.6, "m1", "m5")
    d.box(cell, "m5", low[0], low[1], left, low[1] + 0.6)
    high = (RL_X + 0.2, RL_Y + RL_LENGTH + 0.13, RL_X + 1.8, RL_Y + RL_LENGTH + 1.6)
    d.box(cell, "m1", *high)
    d.via(cell, high[0], high[3] - 0.6, high[2], high[3], "m1", "m4")
    d.box(cell, "m4", BAR[0], high[3] - 0.6, high[2], high[3])


def output(d, cell, array):
    """Q4's emitter down to xrout, xcout, and rfout along the bottom edge."""
    q4 = array["ys"][0]

    # EMITTER LINE
    # Its vias start 0.5 um in, clear of the last strap's vias.
    d.box(cell, "m4", ROUT_X, ROUT_Y + 3.4, ROUT_X + 3.0, q4 + EMITTER_BUS[1])
    d.via(cell, ROUT_X + 0.5, q4 + EMITTER_BUS[0], ROUT_X + 3.0, q4 + EMITTER_BUS[1], "m3", "m4")

    # XROUT
    d.place(cell, d.pcell("rsil", w="3u", l="3u", b="0"), ROUT_X, ROUT_Y)
    head = ROUT_Y + 3.07
    d.box(cell, "m1", ROUT_X + 0.2, head, ROUT_X + 2.8, head + 0.93)
    d.via(cell, ROUT_X + 0.2, head + 0.33, ROUT_X + 2.8, head + 0.93, "m1", "m4")
    head = ROUT_Y - 0.07
    d.box(cell, "m1", ROUT_X + 0.2, head - 1.1, ROUT_X + 2.8, head)
    d.via(cell, ROUT_X + 0.2, head - 1.1, ROUT_X + 2.8, head - 0.5, "m1", "m2")
    stack = (ROUT_X + 0.2, head - 2.9, ROUT_X + 2.8, head - 1.1)
    d.box(cell, "m2", stack[0], stack[1], stack[2], head - 0.5)
    d.via(cell, *stack, "m2", "tm1")

    # XCOUT
    # The top plate meets xrout's stack; the bottom plate drops under the rfout line.
    d.place(cell, d.pcell("cmim", w=f"{COUT:g}u", l=f"{COUT:g}u"), COUT_X, COUT_Y)
    d.box(cell, "tm1", COUT_X + COUT - 7.0, COUT_Y + COUT - 3.0, stack[2], stack[3])
    d.box(cell, "m5", COUT_X - 0.6, 0.0, COUT_X + COUT + 0.6, COUT_Y)
    d.via(cell, COUT_X - 0.6, RFOUT_LINE[0], COUT_X + COUT + 0.6, RFOUT_LINE[1], "m5", "tm1")
    d.box(cell, "tm1", COUT_X - 0.6, RFOUT_LINE[0], WIDTH, RFOUT_LINE[1])


def banks(d, cell):
    """xcl (vddl over vsse) at the lower right, xcv (vdd over vsso) above it."""
    cmim = d.pcell("cmim", w=f"{BIG:g}u", l=f"{BIG:g}u")
    size = BIG_PITCH + BIG + 1.2

    # XCL
    # Four MIMs on one vsse plane, their top plates bridged wide
    for i in range(2):
        for j in range(2):
            d.place(cell, cmim, BANK_X + 0.6 + BIG_PITCH * i, XCL_Y + 0.6 + BIG_PITCH * j)
    d.box(cell, "m5", BANK_X, XCL_Y, BANK_X + size, XCL_Y + size)
    gap_x = BANK_X + 0.6 + BIG + 1.0
    gap_y = XCL_Y + 0.6 + BIG + 1.0
    for k in range(2):
        low = XCL_Y + 0.6 + BIG_PITCH * k
        d.box(cell, "tm1", gap_x - 2.0, low + 15.0, gap_x + 2.0, low + BIG - 15.0)
        low = BANK_X + 0.6 + BIG_PITCH * k
        d.box(cell, "tm1", low + 15.0, gap_y - 2.0, low + BIG - 15.0, gap_y + 2.0)

    # XCV
    # Two MIMs on the vsso plane that the sink's emitters reach, top plates bridged
    # and carried up to the vdd pin
    for i in range(2):
        d.place(cell, cmim, BANK_X + 0.6 + BIG_PITCH * i, XCV_Y + 0.6)
    d.box(cell, "m5", BANK_X, XCV_Y, BANK_X + size, XCV_Y + BIG + 1.2)
    d.box(cell, "tm1", gap_x - 2.0, XCV_Y + 15.0, gap_x + 2.0, XCV_Y + BIG - 15.0)
    d.box(cell, "tm1", BANK_X + 1.0, XCV_Y + BIG - 1.0, WIDTH - 1.0, HEIGHT)


def supply_feed(d, cell):
    """xrfeed across the gap between the banks, from xcv's top plate to xcl's."""
    d.place(cell, d.pcell("rsil", w=f"{RFEED_WIDTH:g}u", l=f"{RFEED_LENGTH:g}u", b="0"), FEED_X, FEED_Y,
            rotation=1)
    low, high = FEED_Y - 0.3, FEED_Y + RFEED_WIDTH + 0.3
    vddl = (FEED_X - RFEED_LENGTH - 3.3, low, FEED_X - RFEED_LENGTH - 0.8, high)
    vdd = (FEED_X + 0.8, low, FEED_X + 3.3, high)
    d.box(cell, "m1", vddl[0], FEED_Y + 0.02, FEED_X - RFEED_LENGTH - 0.07, FEED_Y + RFEED_WIDTH - 0.02)
    d.box(cell, "m1", FEED_X + 0.07, FEED_Y + 0.02, vdd[2], FEED_Y + RFEED_WIDTH - 0.02)
    d.via(cell, *vddl, "m1", "tm1")
    d.via(cell, *vdd, "m1", "tm1")
    d.box(cell, "tm1", vddl[0], XCV_Y - 8.0, vddl[2], high)
    d.box(cell, "tm1", vdd[0], low, vdd[2], XCV_Y + 2.0)


if __name__ == "__main__":
    drawing = Drawing()
    drawing.write(draw(drawing), sys.argv[1] if len(sys.argv) > 1 else "build/gds/ef_buffer.gds")
