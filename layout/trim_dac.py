from draw import Drawing

# LV ARRAY
LV_PITCH = 4.38                 # finger pitch of the 2u/4u PMOS
UNIT = 35.34                    # Activ of one unit, 8 fingers
FINGER = 4.68                   # Activ of one finger
SPACE = 0.30                    # Activ gap between PCells
PAIR = UNIT + SPACE + FINGER + SPACE
ROWS, COLUMNS = 27, 3
ARRAY_X = 2.0                   # left end of every row
ARRAY_Y = 46.5                  # centre of the lowest tap
ROW_PAIR = 7.22                 # two rows, back to back gate bars, one shared tap
TAP_GAP = 0.9                   # tap centre to Activ
UNIT_BAND = (0.2, 0.7)          # M2 straps, measured from the tap side of Activ
FINGER_BAND = (1.3, 1.8)
COLUMN_X = [round(ARRAY_X + FINGER + SPACE + PAIR * c, 3) for c in range(COLUMNS + 1)]
ROW_END = COLUMN_X[COLUMNS] + FINGER

# M3 trunks of the array, one x per net and column. Where a switch sits under a
# column, its net's trunk runs on down to the switch's tap.
TRUNKS = [
    {"legi3": 15.0, "legi2": 16.0, "legi1": 17.0, "sumi": 20.0, "legi4": 27.65,
     "sumt": 21.0, "legt3": 22.0, "legt2": 23.0, "legt1": 24.0, "legt4": 45.93},
    {"legi3": 57.57, "sumi": 60.0, "legi4": 61.0, "legi0": 62.0, "legi2": 70.87,
     "sumt": 63.0, "legt4": 64.0, "legt2": 65.0, "legt0": 68.0, "legt3": 78.36},
    {"legi4": 96.0, "legi3": 100.0, "legi2": 104.0, "legi1": 105.0, "sumi": 112.0,
     "legt2": 89.605, "legt1": 98.775, "sumt": 113.0, "legt4": 114.0, "legt3": 115.0},
]
VDD_STRAPS = [(2.6, 5.4), (31.0, 34.0), (72.5, 75.5), (119.7, 122.7), (129.5, 132.5)]

# LOWER ROWS
ROW_E = 4.2                     # Activ bottom of the cascodes, xmbc, xmb and xrc
ROW_C = 26.2                    # Activ bottom of the switches
SUMI_BUS = (17.2, 18.4)
SUMT_BUS = (18.9, 19.5)
ON_BUS = [(20.0 + 1.1 * k, 20.6 + 1.1 * k) for k in range(5)]
CHANNEL = ["legi0", "legi1", "legi2", "legi3", "legi4", "legt0", "legt1", "legt2", "legt3", "legt4"]
CHANNEL_Y = 35.0                # lowest leg bus, one per um
INVERTER_Y = [21.0 + 5.0 * k for k in range(5)]
RAIL = (135.3, 136.5)           # vpg, on the right edge
CUT_X = 127.5                   # xrcs
UP_X = 117.0                    # xvcu, its well joined to that of xmb
PDB_BAR = (14.25, 14.65)
TOP = ARRAY_Y + 98.0

# name, finger, fingers, NWell left edge, source net, drain net, bit
SWITCHES = [
    ("xswi4", 6, 32, 13.6, "legi4", "sumi", 4),
    ("xswt4", 6, 4, 43.5, "legt4", "sumt", 4),
    ("xswi3", 6, 16, 50.16, "legi3", "sumi", 3),
    ("xswi2", 6, 8, 66.78, "legi2", "sumi", 2),
    ("xswt3", 6, 2, 76.76, "legt3", "sumt", 3),
    ("xswi1", 6, 4, 81.76, "legi1", "sumi", 1),
    ("xswt2", 6, 1, 88.42, "legt2", "sumt", 2),
    ("xswi0", 6, 2, 92.59, "legi0", "sumi", 0),
    ("xswt1", 3, 1, 97.59, "legt1", "sumt", 1),
    ("xswt0", 1.5, 1, 101.76, "legt0", "sumt", 0),
]


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def leg_map():
    """Leg of every pair slot, point symmetric about the centre slot (leg 0)."""
    centre = (ROWS // 2, COLUMNS // 2)
    spare = [(0, 0), (ROWS - 1, COLUMNS - 1)]
    half = [(r, c) for r in range(ROWS) for c in range(COLUMNS)
            if (r, c) < (ROWS - 1 - r, COLUMNS - 1 - c) and (r, c) not in spare]
    counts = {"fix": 24, "4": 8, "3": 4, "2": 2, "1": 1}
    ideal = sorted(((j + 0.5) * len(half) / n, leg) for leg, n in counts.items() for j in range(n))
    grid = {centre: "0"}
    for (_, leg), (r, c) in zip(ideal, half):
        grid[(r, c)] = grid[(ROWS - 1 - r, COLUMNS - 1 - c)] = leg
    for slot in spare:
        grid[slot] = None
    return grid


def nets(leg):
    if leg == "fix":
        return "sumi", "sumt"
    return f"legi{leg}", f"legt{leg}"


def row_y(r):
    return ARRAY_Y + ROW_PAIR * (r // 2) + (TAP_GAP if r % 2 == 0 else 4.32)


def hv_pmos(d, cell, x, y, finger, ng, strap_left=None, strap=True):
    """Thick-oxide PMOS with its own NWell, a tap above on the source and a gate bar below."""
    width = snap(0.83 * ng + 0.3)
    d.place(cell, d.pcell("pmosHV", w=f"{finger * ng:g}u", l="0.45u", ng=str(ng)), x, y)
    d.box(cell, "nwell", x - 0.62, y - 0.62, x + width + 0.62, y + finger + 2.19)

    tap = (y + finger + 0.95, y + finger + 1.95)
    d.place(cell, d.pcell("ntap1", w="1u", l=f"{width:g}u"), x + width, tap[0], 1)
    d.box(cell, "m1", x, tap[0] + 0.08, x + width, tap[1] - 0.08)

    band = (y + 0.25, y + finger - 0.25)
    drains = [snap(x + 0.15 + 0.83 * i) for i in range(1, ng + 1, 2)]
    for i in range(0, ng + 1, 2):
        xc = snap(x + 0.15 + 0.83 * i)
        d.box(cell, "m1", xc - 0.08, y + finger, xc + 0.08, tap[0] + 0.08)
    if strap:
        for xc in drains:
            d.via(cell, xc - 0.145, band[0], xc + 0.145, band[1], "m1", "m2")
        d.box(cell, "m2", x - 0.7 if strap_left is None else strap_left, band[0], drains[-1] + 0.145, band[1])

    d.box(cell, "poly", x + 0.34, y - 0.62, x + width - 0.34, y - 0.18)
    d.box(cell, "m1", x + 0.34, y - 0.53, x + width - 0.34, y - 0.27)
    for j in range(ng):
        xc = snap(x + 0.565 + 0.83 * j)
        d.contacts(cell, xc - 0.08, y - 0.48, xc + 0.08, y - 0.32)
    return {"width": width, "tap": tap, "band": band, "drains": drains, "centre": snap(x + width / 2)}


def draw(d):
    block = d.cell("trim_dac_block")
    grid = leg_map()
    unit = d.pcell("pmos", w="16u", l="4u", ng="8")
    finger = d.pcell("pmos", w="2u", l="4u", ng="1")
    trunk_rows = {}

    # ARRAY ROWS
    for r in range(ROWS):
        y0 = row_y(r)
        mirror = r % 2 == 1

        def at(v, y0=y0, mirror=mirror):
            return y0 + 2 - v if mirror else y0 + v

        devices = [(ARRAY_X, 1, None, None)]
        for c in range(COLUMNS):
            leg = grid[(r, c)]
            devices += [(COLUMN_X[c], 8, leg, c), (COLUMN_X[c] + UNIT + SPACE, 1, leg, c)]
        devices.append((COLUMN_X[COLUMNS], 1, None, None))

        for x, ng, leg, c in devices:
            d.place(block, unit if ng == 8 else finger, x, y0)
            for i in range(ng + 1):
                xc = snap(x + 0.15 + LV_PITCH * i)
                if i % 2 == 0 or leg is None:
                    d.box(block, "m1", xc - 0.08, at(0), xc + 0.08, at(-0.55))
                    continue
                band = UNIT_BAND if ng == 8 else FINGER_BAND
                d.via(block, xc - 0.145, at(band[0]), xc + 0.145, at(band[1]), "m1", "m2")
            if leg is None:
                continue
            net = nets(leg)[0 if ng == 8 else 1]
            xt = TRUNKS[c][net]
            if ng == 8:
                band = UNIT_BAND
                d.box(block, "m2", x + 4.385, at(band[0]), x + 30.955, at(band[1]))
            else:
                band = FINGER_BAND
                d.box(block, "m2", min(xt - 0.25, x + 4.385), at(band[0]), x + 4.675, at(band[1]))
            d.via(block, xt - 0.25, at(band[0]), xt + 0.25, at(band[1]), "m2", "m3")
            trunk_rows.setdefault((c, net), []).append(max(at(band[0]), at(band[1])))

        # gate bars, vpg over the real pairs and vdd over the dummies
        segments = []
        for x, ng, leg, c in devices:
            if segments and (segments[-1][2] is None) == (leg is None):
                segments[-1][1] = x + (UNIT if ng == 8 else FINGER)
            else:
                segments.append([x, x + (UNIT if ng == 8 else FINGER), leg])
            for g in range(ng):
                xc = snap(x + 2.34 + LV_PITCH * g)
                d.contacts(block, xc - 0.08, min(at(2.32), at(2.48)), xc + 0.08, max(at(2.32), at(2.48)))
        for x0, x1, leg in segments:
            d.box(block, "poly", x0 + 0.34, at(2.18), x1 - 0.34, at(2.62))
            if leg is None:
                # the dummies' gates go to vdd through their outer source strip
                edge = x0 + 0.07 if x0 == ARRAY_X else x1 - 0.23
                left = x0 + 0.07 if x0 == ARRAY_X else x0 + 0.34
                right = x1 - 0.07 if x0 != ARRAY_X else x1 - 0.34
                d.box(block, "m1", left, at(2.27), right, at(2.53))
                d.box(block, "m1", edge, at(2.0), edge + 0.16, at(2.27))
            else:
                d.box(block, "m1", x0 + 0.34, at(2.27), x1 - 0.34, at(2.53))

        # vpg stubs to the rail, one for each pair of rows that face each other
        vpg_end = max(x1 for x0, x1, leg in segments if leg is not None) - 0.34
        if r % 2 == 1 or r == ROWS - 1:
            y_low = at(2.23) if r == ROWS - 1 else row_y(r - 1) + 2.23
            y_high = at(2.57) if r == ROWS - 1 else at(2.23)
            d.via(block, vpg_end - 0.45, y_low, vpg_end, y_high, "m1", "m2")
            d.box(block, "m2", vpg_end - 0.45, y_low, RAIL[1], y_high)
            d.via(block, RAIL[0], y_low, RAIL[1], y_high, "m2", "m3")

    # TAPS AND VDD
    tap_length = snap(ROW_END - ARRAY_X)
    for j in range(ROWS // 2 + 1):
        yc = ARRAY_Y + ROW_PAIR * j
        d.place(block, d.pcell("ntap1", w="1u", l=f"{tap_length:g}u"), ROW_END, yc - 0.5, 1)
        d.box(block, "m1", ARRAY_X, yc - 0.42, ROW_END, yc + 0.42)
        for x0, x1 in VDD_STRAPS:
            d.via(block, x0, yc - 0.4, x1, yc + 0.4, "m1", "m4")
    d.box(block, "nwell", ARRAY_X - 1.0, ARRAY_Y - 0.74, ROW_END + 0.7, row_y(ROWS - 1) + 2.31)
    for x0, x1 in VDD_STRAPS:
        d.box(block, "m4", x0, ARRAY_Y - 0.4, x1, TOP)
    d.box(block, "m4", ARRAY_X, TOP - 4.0, 134.0, TOP)

    # SWITCHES
    lines = {}            # net -> list of (x, y0, y1) M3 drops below the array
    bus_x = {}            # net -> x positions its bus must reach
    for name, fw, ng, left, source, drain, bit in SWITCHES:
        x = left + 0.62
        geometry = hv_pmos(d, block, x, ROW_C, fw, ng)
        centre = geometry["centre"]
        d.via(block, centre - 0.2, geometry["tap"][0] + 0.1, centre + 0.2, geometry["tap"][1] - 0.1, "m1", "m3")
        lines.setdefault(source, []).append((centre, geometry["tap"][0] + 0.1, None))
        d.via(block, x - 0.7, geometry["band"][0], x - 0.3, geometry["band"][0] + 0.6, "m2", "m3")
        lines.setdefault(drain, []).append((x - 0.5, None, geometry["band"][0] + 0.6))
        d.via(block, centre - 0.2, ROW_C - 0.65, centre + 0.2, ROW_C - 0.25, "m1", "m3")
        lines.setdefault(f"on{bit}", []).append((centre, None, ROW_C - 0.25))

    # TRUNKS AND CHANNEL
    channel = {net: (CHANNEL_Y + i, CHANNEL_Y + i + 0.5) for i, net in enumerate(CHANNEL)}
    row_bus = {"sumi": SUMI_BUS, "sumt": SUMT_BUS}
    for (c, net), tops in trunk_rows.items():
        x = TRUNKS[c][net]
        bus = channel.get(net) or row_bus[net]
        drop = [line for line in lines.get(net, []) if abs(line[0] - x) < 0.01 and line[2] is None]
        bottom = drop[0][1] if drop else bus[0]
        if drop:
            lines[net].remove(drop[0])
        d.box(block, "m3", x - 0.25, bottom, x + 0.25, max(tops))
        d.via(block, x - 0.25, bus[0], x + 0.25, bus[1], "m2", "m3")
        bus_x.setdefault(net, []).append(x)
    for net, entries in lines.items():
        bus = channel.get(net) or row_bus.get(net) or ON_BUS[int(net[2])]
        for x, y0, y1 in entries:
            d.box(block, "m3", x - 0.2, bus[0] if y0 is None else y0, x + 0.2, bus[1] if y1 is None else y1)
            d.via(block, x - 0.2, bus[0], x + 0.2, bus[1], "m2", "m3")
            bus_x.setdefault(net, []).append(x)

    # BIT INVERTERS
    d.place(block, d.pcell("ptap1", w="1u", l="23.7u"), 0.6, 20.3)
    d.place(block, d.pcell("ntap1", w="1u", l="23.7u"), 7.85, 20.3)
    d.box(block, "m1", 0.68, 1.0, 1.52, 43.9)
    d.via(block, 0.6, 0.6, 1.6, 2.6, "m1", "m4")
    d.box(block, "m1", 7.93, 20.4, 8.77, ARRAY_Y)
    d.box(block, "nwell", 4.28, INVERTER_Y[0] - 1.0, 9.09, ARRAY_Y)
    d.box(block, "tgo", 2.08, INVERTER_Y[0] - 0.62, 7.52, INVERTER_Y[-1] + 1.75)
    for k, y in enumerate(INVERTER_Y):
        d.place(block, d.pcell("nmosHV", w="1u", l="0.45u", ng="1"), 3.6, y, 1)
        d.place(block, d.pcell("pmosHV", w="2u", l="0.45u", ng="1"), 6.9, y, 1)
        d.box(block, "poly", 3.78, y + 0.34, 4.72, y + 0.79)
        d.box(block, "poly", 3.9, y - 0.25, 4.6, y + 0.79)
        d.contacts(block, 4.17, y - 0.1, 4.33, y + 0.06)
        d.via(block, 4.05, y - 0.25, 4.45, y + 0.15, "m1", "m2")
        d.box(block, "m2", 0.0, y - 0.25, 4.45, y + 0.15)
        d.via(block, 0.1, y - 0.25, 1.1, y + 0.15, "m2", "m3")
        d.box(block, "m1", 1.5, y + 0.07, 2.6, y + 0.23)
        d.box(block, "m1", 6.9, y + 0.07, 7.93, y + 0.23)
        d.box(block, "m1", 2.6, y + 0.9, 6.9, y + 1.2)
        x_on = snap(9.6 + 0.7 * k)
        d.via(block, 5.5, y + 0.85, 5.9, y + 1.25, "m1", "m2")
        d.box(block, "m2", 5.5, y + 0.85, x_on + 0.2, y + 1.25)
        d.via(block, x_on - 0.2, y + 0.85, x_on + 0.2, y + 1.25, "m2", "m3")
        d.box(block, "m3", x_on - 0.2, ON_BUS[k][0], x_on + 0.2, y + 1.25)
        d.via(block, x_on - 0.2, ON_BUS[k][0], x_on + 0.2, ON_BUS[k][1], "m2", "m3")
        bus_x.setdefault(f"on{k}", []).append(x_on)

    # CASCODES AND BIAS
    cast = hv_pmos(d, block, 3.12, ROW_E, 10, 12, strap_left=0.0)
    casi = hv_pmos(d, block, 16.42, ROW_E, 10, 96)
    mbc = hv_pmos(d, block, 99.44, ROW_E, 3.75, 1, strap=False)
    d.via(block, 0.0, 8.2, 1.5, 10.2, "m2", "m3")
    d.via(block, 54.0, casi["band"][0], 58.0, casi["band"][1], "m2", "m3")
    d.box(block, "m3", 54.0, 0.0, 58.0, casi["band"][0])
    d.box(block, "m1", 3.46, ROW_E - 0.53, 102.98, ROW_E - 0.27)
    d.box(block, "m1", 100.34, ROW_E - 0.27, 100.5, ROW_E)
    d.via(block, 7.0, cast["tap"][0] + 0.1, 8.0, cast["tap"][1] - 0.1, "m1", "m2")
    d.box(block, "m2", 7.0, cast["tap"][0] + 0.1, 8.0, SUMT_BUS[1])
    bus_x["sumt"].append(7.0)
    for xf in range(20, 95, 10):
        d.via(block, xf, casi["tap"][0] + 0.1, xf + 1.0, casi["tap"][1] - 0.1, "m1", "m2")
        d.box(block, "m2", xf, casi["tap"][0] + 0.1, xf + 1.0, SUMI_BUS[1])

    # xmb, its own vdd well, gate on the rail
    xmb = 116.0
    d.place(block, d.pcell("pmos", w="4u", l="4u", ng="2"), xmb, ROW_E)
    d.box(block, "nwell", xmb - 0.5, ROW_E - 0.62, xmb + 9.56, ROW_E + 3.64)
    d.place(block, d.pcell("ntap1", w="1u", l="9.06u"), xmb + 9.06, ROW_E + 2.4, 1)
    d.box(block, "m1", xmb, ROW_E + 2.48, xmb + 9.06, ROW_E + 3.32)
    for xc in (xmb + 0.15, xmb + 8.91):
        d.box(block, "m1", xc - 0.08, ROW_E + 2.0, xc + 0.08, ROW_E + 2.48)
    d.via(block, VDD_STRAPS[3][0], ROW_E + 2.5, VDD_STRAPS[3][1], ROW_E + 3.3, "m1", "m4")
    d.box(block, "m4", VDD_STRAPS[3][0], ROW_E + 2.5, VDD_STRAPS[3][1], ARRAY_Y)
    d.box(block, "poly", xmb + 0.34, ROW_E - 0.62, xmb + 8.72, ROW_E - 0.18)
    d.box(block, "m1", xmb + 0.34, ROW_E - 0.53, xmb + 8.72, ROW_E - 0.27)
    for xc in (xmb + 2.34, xmb + 6.72):
        d.contacts(block, xc - 0.08, ROW_E - 0.48, xc + 0.08, ROW_E - 0.32)
    d.via(block, xmb + 8.3, ROW_E - 0.75, xmb + 8.72, ROW_E - 0.25, "m1", "m3")
    d.box(block, "m3", xmb + 8.3, ROW_E - 0.75, RAIL[1], ROW_E - 0.25)
    d.box(block, "m3", RAIL[0], ROW_E - 0.75, RAIL[1], row_y(ROWS - 1) + 2.57)

    # nbias, xmb drain to the tap of xmbc
    d.via(block, xmb + 4.385, ROW_E + 0.4, xmb + 4.675, ROW_E + 0.8, "m1", "m2")
    d.box(block, "m2", 99.8, ROW_E + 0.4, xmb + 4.675, ROW_E + 0.8)
    d.box(block, "m2", 99.8, ROW_E + 0.4, 100.2, mbc["tap"][1] - 0.1)
    d.via(block, 99.8, mbc["tap"][0] + 0.1, 100.2, mbc["tap"][1] - 0.1, "m1", "m2")

    # xrc, eight straight segments in series from vc down to rcs
    for i in range(8):
        x = 102.5 + 1.5 * i
        d.place(block, d.pcell("rppd", w="0.5u", l="13.5u", b="0"), x, ROW_E)
        if i < 7:
            y = ROW_E + 13.63 if i % 2 == 0 else ROW_E - 0.43
            d.box(block, "m1", x + 0.02, y, x + 1.98, y + 0.3)
    d.box(block, "m1", 113.02, 2.0, 113.48, ROW_E - 0.13)
    d.via(block, 112.95, 2.0, 113.55, 2.6, "m1", "m2")
    d.box(block, "m2", 112.95, 2.0, CUT_X + 1.13, 2.4)

    # POWER-DOWN
    # xrcs opens the bias leg below xrc and xvcu pulls vc up. pdb comes in on the
    # right edge, under the vpg rail.

    # xrcs, drain on rcs, source and a substrate tie down to the vss bar
    x, y = CUT_X, 10.0
    d.place(block, d.pcell("nmosHV", w="4u", l="0.45u", ng="1"), x, y)
    d.via(block, x + 0.83, y + 0.3, x + 1.13, y + 3.7, "m1", "m2")
    d.box(block, "m2", x + 0.83, 2.0, x + 1.13, y + 3.7)
    d.box(block, "m1", x + 0.07, 8.0, x + 0.23, y)
    d.via(block, x - 0.2, 8.0, x + 0.4, 8.6, "m1", "m4")
    d.box(block, "m4", x - 0.2, 2.5, x + 0.4, 8.6)
    d.place(block, d.pcell("ptap1", w="1u", l="1u"), x - 1.8, y + 0.5)
    d.box(block, "m1", x - 0.88, y + 0.8, x + 0.23, y + 1.2)
    d.box(block, "poly", x + 0.34, y + 4.18, x + 0.79, y + 4.6)
    d.box(block, "cont", x + 0.485, y + 4.35, x + 0.645, y + 4.51)
    d.box(block, "m1", x + 0.2, y + 4.25, x + 1.5, y + 4.65)
    d.via(block, x + 1.05, y + 4.25, x + 1.5, y + 4.65, "m1", "m2")

    # xvcu, drain over the resistor to vc at xrc's head
    x, y = UP_X, 9.0
    d.place(block, d.pcell("pmosHV", w="2u", l="0.45u", ng="1"), x, y)
    d.box(block, "nwell", x - 0.62, ROW_E + 3.3, x + 1.75, y)
    d.box(block, "m1", x + 0.07, ROW_E + 3.0, x + 0.23, y)
    d.via(block, x + 0.83, y + 0.3, x + 1.13, y + 1.7, "m1", "m3")
    d.box(block, "m3", 102.52, y + 0.5, x + 1.13, y + 0.9)
    d.box(block, "m3", 102.52, ROW_E - 0.53, 102.98, y + 0.9)
    d.via(block, 102.52, ROW_E - 0.53, 102.98, ROW_E - 0.13, "m1", "m3")

    # its gate, and the pdb bar past that of xrcs to the edge
    d.box(block, "poly", x + 0.34, y + 2.18, x + 0.79, y + 2.6)
    d.box(block, "cont", x + 0.485, y + 2.32, x + 0.645, y + 2.48)
    d.box(block, "m1", x + 0.3, y + 2.25, x + 0.83, y + 3.2)
    d.via(block, x + 0.3, y + 2.8, x + 0.83, y + 3.2, "m1", "m2")
    d.box(block, "m2", x + 0.3, y + 2.8, x + 0.7, PDB_BAR[1])
    d.box(block, "m2", x + 0.3, PDB_BAR[0], RAIL[1], PDB_BAR[1])

    # BUSES
    buses = dict(channel, sumi=SUMI_BUS, sumt=SUMT_BUS, **{f"on{k}": ON_BUS[k] for k in range(5)})
    for net, (y0, y1) in buses.items():
        xs = bus_x[net]
        d.box(block, "m2", min(xs) - 0.3, y0, max(xs) + 0.3, y1)

    # SUPPLY BARS
    d.box(block, "m4", 0.0, 0.0, 134.0, 3.0)

    pins = {
        "vdd": ("m4", (ARRAY_X, TOP - 4.0, 134.0, TOP)),
        "vss": ("m4", (0.0, 0.0, 134.0, 3.0)),
        "iref": ("m3", (54.0, 0.0, 58.0, 3.0)),
        "itest": ("m3", (0.0, 8.2, 1.5, 10.2)),
        "vpg": ("m3", (RAIL[0], 70.0, RAIL[1], 74.0)),
        "pdb": ("m2", (RAIL[1] - 1.0, PDB_BAR[0], RAIL[1], PDB_BAR[1])),
    }
    for k, y in enumerate(INVERTER_Y):
        d.box(block, "m3", 0.0, y - 0.55, 1.2, y + 0.65)
        pins[f"trim{k}"] = ("m3", (0.0, y - 0.55, 1.2, y + 0.65))
    return block, pins


if __name__ == "__main__":
    Drawing().write_group(draw, "trim_dac")
