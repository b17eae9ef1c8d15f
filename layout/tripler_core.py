# =============================================================================
# tripler_core.py  drawn core: followers and both tripler cells
# =============================================================================

import klayout.db as db

from drawing import PITCH_X, PITCH_Y, Pen, layer, layout, npn, pcell, write

UPPER_UNITS = 5      # upper-pair units a side
TANK_SIDE   = 6.12   # each series tank capacitor, square, um, on the 5 nm grid

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

cap_input     = pcell("cmim", 25.8, 25.8)
cap_collector = pcell("cmim", 26, 26)
cap_series    = pcell("cmim", 14.1, 14.1)
cap_bypass    = pcell("cmim", 36.5, 36.5)
cap_tank      = pcell("cmim", TANK_SIDE, TANK_SIDE)
res_base      = pcell("rppd", 0.5, 9.6)
res_collector = pcell("rppd", 2, 2.1)
res_sink      = pcell("rppd", 4, 3.3)
res_bias      = pcell("rppd", 0.5, 5.8)
res_tail      = pcell("rppd", 10, 2.74)
res_emitter   = pcell("rsil", 1, 1.6)
tap           = pcell("ptap1")

# =============================================================================
# Floorplan
# =============================================================================

# Every block is drawn with y = 0 on the centre of the drive channel, which
# runs the width of the core on Metal5. Its four drive buses lie between five
# ground shields, because charge coupled from an I net to a Q net shows up
# in the quadrature error.
CHANNEL = []
for line in range(9):
    bottom = CHANNEL[-1][1] + 1.475 if CHANNEL else -8.5
    CHANNEL.append((bottom, bottom + (0.8 if line % 2 else 0.4)))
SHIELDS        = CHANNEL[0::2]
BUSES          = dict(zip(["drive_i_n", "drive_q_n", "drive_q_p", "drive_i_p"], CHANNEL[1::2]))
CHANNEL_BOTTOM = CHANNEL[0][0]
CHANNEL_TOP    = CHANNEL[-1][1]
TOP_VIA        = 0.63                                        # half a TopVia1 landing
LOWEST_LEAD    = sum(CHANNEL[1]) / 2 - TOP_VIA

VUPPER_RAIL    = (9.5, 10.3)
VDD_RAIL       = (45.0, 46.0)
VSINK_RAIL     = (-19.6, -18.8)
VFOLLOW_RAIL   = (-43.8, -43.0)
CORE_BOTTOM    = -86.0

# tripler_cell, x = 0 on its axis, +x toward the followers
ROW_Y          = 34.5                                        # upper pair
BASE_BUS       = {"n": (27.2, 27.7), "p": (30.3, 30.8)}      # Metal3
COLLECTOR_BUS  = {"n": (35.8, 36.3), "p": (38.3, 38.8)}      # Metal4
COLLECTOR_PORT = (28.85, 30.65)                              # collector ports
TANK_Y         = 42.0                                        # tank capacitors, 3 um clear of the collector buses
TANK_BUS       = {"n": (53.2, 53.7), "p": (55.2, 55.7)}      # Metal4, above the capacitors
TANK_STRIP     = (2.1, 3.9)                                  # tank ports
TANK_INNER     = 5.1                                         # inner capacitor of each pair
MIDDLE_RAIL    = (57.2, 58.0)                                # vdd for the middle-node feeds
CELL_TOP       = MIDDLE_RAIL[1]
SERIES_Y       = 12.0
SERIES_X       = 9.55                                        # series capacitor centres
FEED_Y         = 20.0                                        # base feed resistors
X_ARRAY        = -23.5                                       # lower pair's collectors
LOWER_COMB     = {"near": (-7.3, -6.9), "far": (-9.5, -9.1)}  # Metal3, below a unit
J_BAR          = (-8.5, -7.9)                                # Metal3, between the combs
J_JOIN         = 28.3
LOW_JOIN       = 30.5
GROUND_BAR     = (-34.3, -33.3)
CELL_EDGE      = 31.3

# input_follower, x = 0 on its column, feeds on the +x side
SINK_Y         = -15.0
FOLLOW_Y       = -26.0
OUT_RAIL       = (-10.3, -9.5)
COLLECTOR_RAIL = (-21.6, -20.2)
BASE_RAIL      = (-31.0, -30.2)
FEED_X         = 14.5

# tripler_core
CELL_X         = 101.0
FOLLOWER_X     = {"i_p": -53.5, "q_p": -19.5, "q_n": 19.5, "i_n": 53.5}
SIDES          = (("p", -1), ("n", 1))

# =============================================================================
# tripler_cell
# =============================================================================

# The p and n sides are mirror images about the cell's axis wherever a device
# sits. Where the two sides' buses must run side by side, both are drawn the
# same length, and every stub reaches the farther bus.


def lower_unit(pen, comb):
    """One lower unit with its degeneration, drawn with the base facing down."""
    pen.place(npn, 0, 0)
    pen.rect("Metal1", -0.25, 1.01, 0.25, PITCH_Y / 2)

    # base to its comb
    y1, y2 = LOWER_COMB[comb]
    pen.rect("Metal1", -0.975, LOWER_COMB["far"][0], -0.475, -1.02)
    pen.stack(-0.975, y1, -0.475, y2, "Metal1", "Metal3")

    # emitter through its rsil to J
    pen.place(res_emitter, 1.0, -4.6, 2)
    pen.rect("Metal2", 0.15, -4.53, 0.75, 0.0)
    pen.rect("Metal1", 0.02, -4.53, 0.98, -4.0)
    pen.cuts("Via1", 0.15, -4.53, 0.75, -4.0)
    pen.rect("Metal1", 0.02, J_BAR[0], 0.98, -6.27)
    pen.stack(0.02, J_BAR[0], 0.98, J_BAR[1], "Metal1", "Metal3")


def draw_cell():
    cell = layout.create_cell("tripler_cell")
    pen = Pen(cell)

    # -------------------------------------------------------------------------
    # Upper pair, p and n interleaved, and collector ports
    # -------------------------------------------------------------------------

    xs = [(k - UPPER_UNITS + 0.5) * PITCH_X for k in range(2 * UPPER_UNITS)]
    for k, x in enumerate(xs):
        side = "pn"[k % 2]
        pen.place(npn, x, ROW_Y)
        pen.rect("Metal1", x - 0.25, ROW_Y + 1.01, x + 0.25, COLLECTOR_BUS["p"][1])
        pen.stack(x - 0.25, COLLECTOR_BUS[side][0], x + 0.25, COLLECTOR_BUS[side][1], "Metal1", "Metal4")
        pen.rect("Metal1", x - 0.25, BASE_BUS["n"][0], x + 0.25, ROW_Y - 1.02)
        pen.stack(x - 0.25, BASE_BUS[side][0], x + 0.25, BASE_BUS[side][1], "Metal1", "Metal3")

    for y1, y2 in COLLECTOR_BUS.values():
        pen.rect("Metal4", xs[0] - 0.5, y1, xs[-1] + 0.5, y2)

    # The collector strips rise outboard of the tank capacitors, away from
    # both tank strips, because collector to tank capacitance couples the
    # coil's taps to its ends.
    for side, sign in SIDES:
        frame = pen if sign > 0 else pen.moved(db.DTrans.M90)
        x1, x2 = COLLECTOR_PORT
        bottom, top = COLLECTOR_BUS["n"][0], COLLECTOR_BUS["p"][1]
        frame.rect("Metal5", x1, bottom, x2, top)
        frame.stack(x1, COLLECTOR_BUS[side][0], x2, COLLECTOR_BUS[side][1], "Metal4", "Metal5")
        frame.cuts("TopVia1", x1, bottom, x2, top)
        frame.rect("TopMetal1", x1, bottom, x2, CELL_TOP)

    # emitters, down the axis to the lower pair
    pen.rect("Metal2", xs[0] - 0.925, ROW_Y - 0.3, xs[-1] + 0.925, ROW_Y + 0.3)
    pen.stack(-0.3, ROW_Y - 0.3, 0.3, ROW_Y + 0.3, "Metal2", "Metal4")
    pen.rect("Metal4", -0.3, X_ARRAY - 0.3, 0.3, ROW_Y)

    # -------------------------------------------------------------------------
    # Tank capacitor, two series pairs, and ports
    # -------------------------------------------------------------------------

    # Pair a, inner top plate on tank_p, is drawn on the n side's frame
    # mirrored onto the p side, and pair b is the same frame unmirrored. The
    # inner bottom plate and the outer top plate meet on the middle node in the
    # gap, whose feed from vdd runs under the gap.
    plate = cap_tank.dbbox_per_layer(layer["TopMetal1"])
    bottom_plate = cap_tank.dbbox_per_layer(layer["Metal5"])
    pad = TANK_INNER + plate.right + 1.65                    # TopMetal1 space to the inner plate
    tab = pad + 1.05                                         # inner bottom plate reaches the via
    outer = tab + 0.9
    for side, sign in SIDES:
        other = "n" if side == "p" else "p"
        frame = pen if sign > 0 else pen.moved(db.DTrans.M90)
        frame.place(cap_tank, TANK_INNER, TANK_Y)
        frame.place(cap_tank, outer, TANK_Y)

        # port strip to this side's bus, inner top plate onto it
        x1, x2 = TANK_STRIP
        bottom, top = TANK_BUS["n"][0], TANK_BUS["p"][1]
        frame.rect("TopMetal1", x1, TANK_Y + plate.bottom, x2, CELL_TOP)
        frame.rect("Metal5", x1, bottom, x2, top)
        frame.stack(x1, TANK_BUS[side][0], x2, TANK_BUS[side][1], "Metal4", "Metal5")
        frame.cuts("TopVia1", x1, bottom, x2, top)
        frame.rect("TopMetal1", x1, TANK_Y + plate.bottom, TANK_INNER + plate.left + 1.0, TANK_Y + plate.top)

        # outer bottom plate up to the other side's bus
        centre = round((outer + TANK_SIDE / 2) * 200) / 200
        frame.rect("Metal5", centre - 0.7, TANK_Y + bottom_plate.top - 0.45, centre + 0.7, top)
        frame.stack(centre - 0.7, TANK_BUS[other][0], centre + 0.7, TANK_BUS[other][1], "Metal4", "Metal5")

        # middle node
        frame.rect("Metal5", TANK_INNER + TANK_SIDE, TANK_Y - 0.6, tab, TANK_Y + 2.0)
        frame.rect("TopMetal1", pad, TANK_Y, outer + plate.left + 1.7, TANK_Y + 2.0)
        frame.cuts("TopVia1", pad, TANK_Y, pad + 1.26, TANK_Y + 2.0)

        # feed from vdd
        frame.place(res_base, pad, TANK_Y)
        frame.rect("Metal1", pad + 0.02, TANK_Y - 0.6, pad + 0.48, TANK_Y - 0.13)
        frame.stack(pad + 0.02, TANK_Y - 0.6, pad + 0.48, TANK_Y - 0.13, "Metal1", "Metal5")
        frame.rect("Metal1", pad + 0.02, TANK_Y + 9.73, pad + 0.48, MIDDLE_RAIL[1])
        frame.stack(pad + 0.02, MIDDLE_RAIL[0], pad + 0.48, MIDDLE_RAIL[1], "Metal1", "Metal3")

    for y1, y2 in TANK_BUS.values():
        pen.rect("Metal4", -centre - 0.7, y1, centre + 0.7, y2)

    rail_end = UPPER_UNITS * PITCH_X + 2.6
    pen.rect("Metal3", -rail_end, MIDDLE_RAIL[0], rail_end, MIDDLE_RAIL[1])

    # -------------------------------------------------------------------------
    # Upper drive: series capacitors and base feeds
    # -------------------------------------------------------------------------

    feed = UPPER_UNITS * PITCH_X + 2.0
    for y1, y2 in BASE_BUS.values():
        pen.rect("Metal3", -feed - 0.6, y1, feed + 0.6, y2)

    for side, sign in SIDES:
        centre = sign * SERIES_X
        pen.place(cap_series, centre - 14.1 / 2, SERIES_Y)

        # top plate down across every drive bus, bottom plate up to the base
        pen.rect("TopMetal1", centre - 0.82, LOWEST_LEAD, centre + 0.82, SERIES_Y + 0.5)
        pen.rect("Metal5", centre - 0.7, SERIES_Y + 14.1, centre + 0.7, BASE_BUS["p"][1])
        pen.stack(centre - 0.7, BASE_BUS[side][0], centre + 0.7, BASE_BUS[side][1], "Metal3", "Metal5")

        # feed from vupper
        x0 = feed if sign > 0 else -feed - 0.5
        pen.place(res_bias, x0, FEED_Y)
        pen.rect("Metal1", x0 + 0.02, FEED_Y + 5.93, x0 + 0.48, BASE_BUS["p"][1])
        pen.stack(x0 + 0.02, BASE_BUS[side][0], x0 + 0.48, BASE_BUS[side][1], "Metal1", "Metal3")
        pen.rect("Metal1", x0 + 0.02, VUPPER_RAIL[0], x0 + 0.48, FEED_Y - 0.13)
        pen.stack(x0 + 0.02, VUPPER_RAIL[0], x0 + 0.48, VUPPER_RAIL[1], "Metal1", "Metal3")

    # -------------------------------------------------------------------------
    # Lower pair, common centroid about J
    # -------------------------------------------------------------------------

    # Two rows of eight face each other across the collector strip, in a
    # checkerboard of p and n. The combs swap between the rows, so that both
    # sides lie as near J and as near each other.
    halves = [db.DTrans(0, X_ARRAY - PITCH_Y / 2), db.DTrans(0, True, 0, X_ARRAY + PITCH_Y / 2)]
    combs = [{"p": "near", "n": "far"}, {"p": "far", "n": "near"}]
    columns = [(c - 3.5) * PITCH_X for c in range(8)]
    for row, half in enumerate(halves):
        frame = pen.moved(half)
        for c, x in enumerate(columns):
            lower_unit(frame.moved(db.DTrans(x, 0)), combs[row]["pn"[(c + row) % 2]])
        frame.rect("Metal3", -J_JOIN - 0.4, J_BAR[0], J_JOIN + 0.4, J_BAR[1])
        for y1, y2 in LOWER_COMB.values():
            frame.rect("Metal3", -LOW_JOIN - 0.4, y1, LOW_JOIN + 0.4, y2)
        for side, sign in SIDES:
            y1, y2 = LOWER_COMB[combs[row][side]]
            frame.stack(sign * LOW_JOIN - 0.4, y1, sign * LOW_JOIN + 0.4, y2, "Metal3", "Metal4")
            frame.stack(sign * J_JOIN - 0.4, J_BAR[0], sign * J_JOIN + 0.4, J_BAR[1], "Metal3", "Metal4")

    pen.rect("Metal1", columns[0] - 0.25, X_ARRAY - 0.3, columns[-1] + 0.25, X_ARRAY + 0.3)
    pen.stack(-0.3, X_ARRAY - 0.3, 0.3, X_ARRAY + 0.3, "Metal1", "Metal4")

    # low_p and low_n up across every drive bus
    comb_bottom = X_ARRAY - PITCH_Y / 2 + LOWER_COMB["far"][0]
    for sign in (-1, 1):
        pen.rect("Metal4", sign * LOW_JOIN - 0.4, comb_bottom, sign * LOW_JOIN + 0.4, CHANNEL_TOP)

    # -------------------------------------------------------------------------
    # Tail and bypass on J
    # -------------------------------------------------------------------------

    j_bottom = X_ARRAY - PITCH_Y / 2 + J_BAR[0]
    j_top = X_ARRAY + PITCH_Y / 2 - J_BAR[0]
    tail_y = comb_bottom - 0.82
    pen.place(res_tail, 5.0, tail_y, 2)
    pen.rect("Metal1", -1.0, tail_y + 0.13, 1.0, j_bottom + 0.6)
    pen.stack(-1.0, j_bottom, 1.0, j_bottom + 0.6, "Metal1", "Metal3")

    # substrate tap in the ground Metal1
    ground_y = tail_y - 5.1
    pen.rect("Metal1", -4.98, ground_y, 8.6, tail_y - 3.1)
    pen.place(tap, 7.0, ground_y + 0.3)
    pen.stack(-4.98, ground_y, 4.98, ground_y + 1.3, "Metal1", "Metal5")

    bypass_top = ground_y - 4.4
    pen.place(cap_bypass, -36.5 / 2, bypass_top - 36.5)
    pen.rect("Metal5", -4.98, bypass_top + 0.6, 4.98, ground_y + 1.3)
    bridge = bypass_top - 1.9
    for sign in (-1, 1):
        x1, x2 = sorted((sign * 17.0, sign * (J_JOIN + 0.85)))
        pen.rect("Metal4", sign * J_JOIN - 0.4, bridge + 2.0, sign * J_JOIN + 0.4, j_top)
        pen.stack(sign * J_JOIN - 0.85, bridge, sign * J_JOIN + 0.85, bridge + 2.0, "Metal4", "TopMetal1")
        pen.rect("TopMetal1", x1, bridge - 2.0, x2, bridge + 2.0)

    # ground from the channel's shields down the outer edge to the bypass
    pen.rect("Metal5", GROUND_BAR[0], -62.0, GROUND_BAR[1], CHANNEL_TOP)
    pen.rect("Metal5", GROUND_BAR[0], -62.0, -18.0, -60.0)
    return cell


# =============================================================================
# input_follower
# =============================================================================

# The follower and its sink sit below the channel, the collector decoupling
# above it.


def unit_row(pen, xs, y, collector_rail, base_rail):
    """A row of units, collectors up to one Metal3 rail and bases down to another."""
    for x in xs:
        pen.place(npn, x, y)
        pen.rect("Metal1", x - 0.25, y + 1.01, x + 0.25, collector_rail[1])
        pen.stack(x - 0.25, collector_rail[0], x + 0.25, collector_rail[1], "Metal1", "Metal3")
        pen.rect("Metal1", x - 0.25, base_rail[0], x + 0.25, y - 1.02)
        pen.stack(x - 0.25, base_rail[0], x + 0.25, base_rail[1], "Metal1", "Metal3")


def draw_follower():
    cell = layout.create_cell("input_follower")
    pen = Pen(cell)
    xs = [(k - 1.5) * PITCH_X for k in range(4)]

    # -------------------------------------------------------------------------
    # Sink row, out up and vsink down
    # -------------------------------------------------------------------------

    unit_row(pen, xs, SINK_Y, OUT_RAIL, VSINK_RAIL)
    pen.rect("Metal3", xs[0] - 0.5, OUT_RAIL[0], xs[-1] + 0.5, OUT_RAIL[1])

    # emitters through the degeneration to the lowest shield
    pen.rect("Metal2", xs[0] - 0.925, SINK_Y - 0.5, 16.0, SINK_Y + 0.5)
    pen.place(res_sink, 14.3, -16.5)
    pen.rect("Metal2", 14.32, -17.3, 16.0, SINK_Y)
    pen.rect("Metal1", 14.32, -17.3, 18.28, -16.63)
    pen.cuts("Via1", 14.32, -17.3, 16.0, -16.63)
    pen.rect("Metal1", 14.32, -13.07, 18.28, -10.6)
    pen.stack(14.32, -12.0, 18.28, -10.6, "Metal1", "Metal5")
    pen.rect("Metal5", 14.32, -12.0, 18.28, CHANNEL_BOTTOM)

    # -------------------------------------------------------------------------
    # Follower row, collector up and base down, out up the centre
    # -------------------------------------------------------------------------

    unit_row(pen, xs, FOLLOW_Y, COLLECTOR_RAIL, BASE_RAIL)
    pen.rect("Metal3", xs[0] - 0.5, COLLECTOR_RAIL[0], xs[-1] + 0.5, COLLECTOR_RAIL[1])
    pen.rect("Metal3", xs[0] - 0.5, BASE_RAIL[0], FEED_X + 0.48, BASE_RAIL[1])

    pen.rect("Metal2", xs[0] - 0.925, FOLLOW_Y - 0.3, xs[-1] + 0.925, FOLLOW_Y + 0.3)
    pen.stack(-0.3, FOLLOW_Y - 0.3, 0.3, FOLLOW_Y + 0.3, "Metal2", "Metal4")
    pen.rect("Metal4", -0.3, FOLLOW_Y - 0.3, 0.3, CHANNEL_TOP)
    pen.stack(-0.3, OUT_RAIL[0], 0.3, OUT_RAIL[1], "Metal3", "Metal4")

    # -------------------------------------------------------------------------
    # Input coupling and base feed
    # -------------------------------------------------------------------------

    input_y = BASE_RAIL[0] - 1.8 - 25.8
    pen.place(cap_input, -25.8 / 2, input_y)
    pen.rect("Metal5", -1.0, input_y + 26.4, 1.0, BASE_RAIL[1])
    pen.stack(-1.0, BASE_RAIL[0], 1.0, BASE_RAIL[1], "Metal3", "Metal5")
    pen.rect("TopMetal1", -0.82, CORE_BOTTOM, 0.82, input_y + 1.0)

    pen.place(res_base, FEED_X, -41.0)
    pen.rect("Metal1", FEED_X + 0.02, -31.27, FEED_X + 0.48, BASE_RAIL[1])
    pen.stack(FEED_X + 0.02, BASE_RAIL[0], FEED_X + 0.48, BASE_RAIL[1], "Metal1", "Metal3")
    pen.rect("Metal1", FEED_X + 0.02, VFOLLOW_RAIL[0], FEED_X + 0.48, -41.13)
    pen.stack(FEED_X + 0.02, VFOLLOW_RAIL[0], FEED_X + 0.48, VFOLLOW_RAIL[1], "Metal1", "Metal3")

    # -------------------------------------------------------------------------
    # Collector feed and decoupling
    # -------------------------------------------------------------------------

    pen.place(cap_collector, -26 / 2, 12.0)
    pen.rect("Metal5", -13.6, CHANNEL_TOP, 13.6, 11.4)
    pen.rect("TopMetal1", -9.82, COLLECTOR_RAIL[0], -8.18, 12.5)
    pen.stack(-9.82, COLLECTOR_RAIL[0], -8.18, COLLECTOR_RAIL[1], "Metal3", "TopMetal1")

    pen.place(res_collector, 1.0, 43.6, 2)
    pen.rect("Metal1", -0.98, 39.3, 0.98, 41.37)
    pen.stack(-0.98, 39.3, 0.98, 40.9, "Metal1", "TopMetal1")
    pen.rect("TopMetal1", -0.98, 37.0, 0.98, 40.9)
    pen.rect("Metal1", -0.98, 43.73, 0.98, VDD_RAIL[1])
    pen.stack(-0.98, VDD_RAIL[0], 0.98, VDD_RAIL[1], "Metal1", "Metal3")
    return cell


# =============================================================================
# tripler_core
# =============================================================================

tripler_cell = draw_cell()
follower = draw_follower()
top = layout.create_cell("tripler_core")
pen = Pen(top)



# -----------------------------------------------------------------------------
# Cells and followers
# -----------------------------------------------------------------------------

# The Q cell is the I cell mirrored about the core's axis, and the followers
# lie between them in the order I+ Q+ Q- I-, the right pair mirrored.
cells = {"i": db.DTrans(-CELL_X, 0), "q": db.DTrans(2, True, CELL_X, 0)}
for trans in cells.values():
    top.insert(db.DCellInstArray(tripler_cell.cell_index(), trans))
for x in FOLLOWER_X.values():
    trans = db.DTrans(x, 0) if x < 0 else db.DTrans(2, True, x, 0)
    top.insert(db.DCellInstArray(follower.cell_index(), trans))

# -----------------------------------------------------------------------------
# Drive channel
# -----------------------------------------------------------------------------

for y1, y2 in SHIELDS:
    pen.rect("Metal5", -CELL_X + GROUND_BAR[0], y1, CELL_X - GROUND_BAR[0], y2)
for y1, y2 in BUSES.values():
    pen.rect("Metal5", -CELL_X - CELL_EDGE, y1, CELL_X + CELL_EDGE, y2)

# Every lead crosses all four buses and is tapped on its own, so each drive
# net has its twins' length and crossings. A bus feeds its follower's cell
# through the series capacitor and the other cell's lower bases.
for name, x in FOLLOWER_X.items():
    y1, y2 = BUSES["drive_" + name]
    pen.cuts("Via4", x - 0.3, y1, x + 0.3, y2)

for cell, trans in cells.items():
    other = "q" if cell == "i" else "i"
    for side, sign in SIDES:
        x = (trans * db.DPoint(sign * SERIES_X, 0)).x
        y = sum(BUSES[f"drive_{cell}_{side}"]) / 2
        pen.stack(x - 0.82, y - TOP_VIA, x + 0.82, y + TOP_VIA, "Metal5", "TopMetal1")
        x = (trans * db.DPoint(sign * LOW_JOIN, 0)).x
        y1, y2 = BUSES[f"drive_{other}_{side}"]
        pen.cuts("Via4", x - 0.4, y1, x + 0.4, y2)

# -----------------------------------------------------------------------------
# Bias and supply rails
# -----------------------------------------------------------------------------

feed_end = CELL_X + UPPER_UNITS * PITCH_X + 2.6
follow_end = FOLLOWER_X["i_n"] + 13.6
pen.rect("Metal3", -feed_end, VUPPER_RAIL[0], feed_end, VUPPER_RAIL[1])
for y1, y2 in (VDD_RAIL, VSINK_RAIL, VFOLLOW_RAIL):
    pen.rect("Metal3", -follow_end, y1, follow_end, y2)

# vdd up to each cell's middle-node rail, at its end nearest the followers
for trans in cells.values():
    x = (trans * db.DPoint(UPPER_UNITS * PITCH_X + 1.6, 0)).x
    pen.rect("Metal3", x - 1.0, VDD_RAIL[0], x + 1.0, MIDDLE_RAIL[1])

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

for cell, trans in cells.items():
    for side, sign in SIDES:
        point = trans * db.DPoint(sign * sum(TANK_STRIP) / 2, CELL_TOP - 2.5 - 1.5 * sign)
        pen.port(f"tank_{cell}_{side}", "TopMetal1", point.x, point.y)
        point = trans * db.DPoint(sign * sum(COLLECTOR_PORT) / 2, CELL_TOP - 2.5 - 1.5 * sign)
        pen.port(f"collector_{cell}_{side}", "TopMetal1", point.x, point.y)
for name, x in FOLLOWER_X.items():
    pen.port("in_" + name, "TopMetal1", x, CORE_BOTTOM + 1.0)
pen.port("vdd", "Metal3", 0, sum(VDD_RAIL) / 2)
pen.port("vupper", "Metal3", 0, sum(VUPPER_RAIL) / 2)
pen.port("vsink", "Metal3", 0, sum(VSINK_RAIL) / 2)
pen.port("vfollow", "Metal3", 0, sum(VFOLLOW_RAIL) / 2)
pen.port("gnd", "Metal5", 0, sum(SHIELDS[-1]) / 2)

write(top, "build/gds/tripler_core.gds")
