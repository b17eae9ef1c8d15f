# =============================================================================
# bias_mirror.py  drawn bias mirror: reference string, bias lines and switches
# =============================================================================

import klayout.db as db

from drawing import PITCH_X, Pen, layer, layout, npn, pcell, write

# -----------------------------------------------------------------------------
# Devices, sizes as in circuits/bias_mirror.spice, um
# -----------------------------------------------------------------------------

# MOS devices in their row's order from the left: w, l, gates, drain, gate, source
NMOS = {
    "xen_in":       (10,  0.45, 1,  "en_raw",       "en",       "gnd"),
    "xon_n":        (1,   0.45, 1,  "on",           "en_raw",   "gnd"),
    "xoff_n":       (2,   0.45, 1,  "off",          "on",       "gnd"),
    "xwait_nb":     (2,   0.45, 1,  "wait_s",       "delayed",  "gnd"),
    "xwait_na":     (2,   0.45, 1,  "wait",         "on",       "wait_s"),
    "xcharge_nb":   (2,   0.45, 1,  "charge_s",     "wait",     "gnd"),
    "xcharge_na":   (2,   0.45, 1,  "charge_b",     "on",       "charge_s"),
    "xcharge_n":    (1,   0.45, 1,  "charge",       "charge_b", "gnd"),
    "xcmp_tail":    (0.5, 4,    1,  "cmp_tail",     "charge",   "gnd"),
    "xcmp_top":     (4,   0.45, 1,  "cmp_out",      "top",      "cmp_tail"),
    "xcmp_follow":  (4,   0.45, 1,  "cmp_mirror",   "vfollow",  "cmp_tail"),
    "xhold_follow": (4,   0.45, 1,  "vfollow",      "off",      "gnd"),
    "xhold_sink":   (4,   0.45, 1,  "vsink",        "off",      "gnd"),
    "xhold_upper":  (4,   0.45, 1,  "vupper",       "wait",     "gnd"),
    "xhold_buffer": (4,   0.45, 1,  "vsink_buffer", "off",      "gnd"),
}
PMOS = {
    "xen_load":      (0.5, 1.2,  1,  "en_raw",       "gnd",        "vdd"),
    "xon_p":         (2,   0.45, 1,  "on",           "en_raw",     "vdd"),
    "xoff_p":        (4,   0.45, 1,  "off",          "on",         "vdd"),
    "xwait_pa":      (2,   0.45, 1,  "wait",         "on",         "vdd"),
    "xwait_pb":      (2,   0.45, 1,  "wait",         "delayed",    "vdd"),
    "xcharge_pa":    (2,   0.45, 1,  "charge_b",     "on",         "vdd"),
    "xcharge_pb":    (2,   0.45, 1,  "charge_b",     "wait",       "vdd"),
    "xcharge_p":     (2,   0.45, 1,  "charge",       "charge_b",   "vdd"),
    "xcmp_load_in":  (2,   0.45, 1,  "cmp_mirror",   "cmp_mirror", "vdd"),
    "xcmp_load_out": (2,   0.45, 1,  "cmp_out",      "cmp_mirror", "vdd"),
    "xcmp_idle":     (1,   0.45, 1,  "cmp_out",      "charge",     "vdd"),
    "xbuffer_sw":    (20,  0.45, 2,  "buffer_top",   "off",        "vdd"),
    "xcharge_sw":    (40,  0.45, 4,  "charge_mid",   "cmp_out",    "vdd"),
    "xupper_sw":     (100, 0.45, 10, "upper_top",    "wait",       "vdd"),
    "xfeed_sw":      (20,  0.45, 2,  "top",          "charge",     "feed"),
    "xiref_sw":      (40,  0.45, 4,  "iref",         "off",        "top"),
}

# The NAND stacks' inner nodes and the comparator's tail, joined under the row
LOCAL_NETS = ("wait_s", "charge_s", "cmp_tail")

# Resistors: kind, w, l, straight segments in series, ends. Each segment past
# the first adds two contact heads to the extracted value, 2 x 9 ohm on an
# rsil 0.5 um wide, so the three of xtail_rep come out 0.7 % high.
RESISTORS = {
    "xtail_rep":    ("rsil", 0.5, 408,  3, "jrep",       "gnd"),
    "xupper_feed":  ("rsil", 0.5, 90,   1, "upper_top",  "vupper"),
    "xbuffer_deg":  ("rppd", 1,   27,   1, "ebuffer",    "gnd"),
    "xdelay_r":     ("rppd", 0.5, 76,   1, "on",         "delayed"),
    "xbuffer_feed": ("rppd", 1,   35.5, 1, "buffer_top", "vsink_buffer"),
    "xupper_pull":  ("rppd", 1,   15.3, 1, "vupper",     "udiode"),
    "xcharge_r":    ("rppd", 2,   1.8,  1, "charge_mid", "vfollow"),
    "xfollow_feed": ("rppd", 1,   2.3,  1, "feed",       "vfollow"),
}

# MIM capacitors, square: side, top plate. The bottom plates, all on gnd, join
# in one Metal5 plate, which needs slits past 30 um wide: keep a side under
# 28.8 um.
CAPS = {
    "xcfollow": (20, "vfollow"),
    "xcsink":   (20, "vsink"),
    "xcupper":  (26, "vupper"),
    "xcbuffer": (20, "vsink_buffer"),
    "xdelay_c": (26, "delayed"),
}

# V_BE replicas, diode-connected, in their row's order: base and collector, emitter
NPNS = {
    "xupper_d1":     ("udiode",       "umid"),
    "xdiode_top":    ("top",          "vsink"),
    "xdiode_low":    ("vsink",        "jrep"),
    "xupper_d2":     ("umid",         "gnd"),
    "xbuffer_diode": ("vsink_buffer", "ebuffer"),
}

# =============================================================================
# Floorplan
# =============================================================================

# From the bottom: the device row on its supply rails, the channel of Metal3
# tracks, one for each net, the resistor lines and the capacitor row. Wires
# rise from the devices to the tracks on Metal2 and fall from the resistors on
# Metal4, so that the two sets never meet; the capacitors' top plates come
# down on TopMetal1.
X0          = 2.0                      # left edge of the npn13G2 row
ROW_Y       = 3.0                      # bottom of every MOS device's Activ
RAIL        = (ROW_Y - 2.4, ROW_Y - 1.2)  # gnd and vdd, Metal1 over the taps
TAP_Y       = ROW_Y - 2.3              # taps, 1 um high
LOCAL       = (ROW_Y - 0.9, ROW_Y - 0.5)  # Metal1 joining a NAND stack
NPN_Y       = ROW_Y + 3.6              # centre of the npn13G2 row
MOS_GAP     = 2.5                      # Activ to Activ in a MOS row
GROUP_GAP   = 4.0                      # between the npn13G2, NMOS and PMOS groups
PAD         = 0.4                      # contact and via landings, square

NARROW      = 0.4                      # a track
WIDE        = 1.3                      # a track that a TopVia1 stack lands on
TRACK_SPACE = 0.5
TRACKS      = ["iref", "en", "en_raw", "off", "wait", "charge_b", "charge", "cmp_out",
               "cmp_mirror", "umid", "on", "top", "feed", "jrep", "udiode", "ebuffer",
               "upper_top", "buffer_top", "charge_mid", "delayed", "vfollow", "vsink",
               "vupper", "vsink_buffer", "gnd"]
WIDE_NETS   = ("delayed", "vfollow", "vsink", "vupper", "vsink_buffer", "gnd")

# Resistor lines from the channel up; a resistor in segments takes one line
# for each, turning at alternate ends. The falls from the upper lines pass
# down beside the lower lines' ends, so a resistor moves along its line until
# its ends are WIRE_CLEAR from every lower one.
LINES       = [["xdelay_r", "xbuffer_feed", "xupper_pull", "xcharge_r", "xfollow_feed"],
               ["xbuffer_deg", "xupper_feed"],
               ["xtail_rep"]]
LINE_START  = [X0 + 6.0, X0 + 3.0, X0 + 0.5]
LINE_PITCH  = 2.5
RES_GAP     = 3.0                      # body to body along a line
WIRE_CLEAR  = 1.5
GND_WIRE    = 2.0                      # Metal5 from the capacitors' bottom plates, wide

# =============================================================================
# Devices
# =============================================================================

activ = layout.layer(1, 0)


def mos_cell(kind, w, l, ng):
    return pcell(kind, w, l) if ng == 1 else pcell(kind, w, l, ng=ng)


def columns(cell, name):
    """x extents of a cell's shapes on one layer, from the left."""
    return sorted((s.dbbox().left, s.dbbox().right) for s in cell.each_shape(layer[name]))


def mos(pen, cell, x, drain, gate, source, rail, risers, local):
    """One MOS device at x with its gate and signal strips led up, its rail strips down."""
    t = ROW_Y + cell.dbbox_per_layer(activ).top
    strips, gates = columns(cell, "Metal1"), columns(cell, "GatPoly")
    pen.place(cell, x, ROW_Y)

    # all gates on one poly bar, contacted left of the device
    pen.rect("GatPoly", x - 1.1, t + 0.15, x + gates[-1][1], t + 0.55)
    box = (x - 1.1, t + 0.15, x - 1.1 + PAD, t + 0.55)
    pen.rect("Metal1", *box)
    pen.cuts("Cont", *box)
    pen.cuts("Via1", *box)
    risers.append((gate, box[0], box[2], box[1]))

    def down(net, group):
        for x1, x2 in group:
            if net == rail:
                pen.rect("Metal1", x + x1, RAIL[1] - 0.1, x + x2, ROW_Y + 0.05)
            else:
                pen.rect("Metal1", x + x1, LOCAL[0], x + x2, ROW_Y + 0.05)
                local.setdefault(net, []).append(x + (x1 + x2) / 2)

    # drains up to a Metal1 bar, or down
    drains, sources = strips[1::2], strips[0::2]
    if drain == rail or drain in LOCAL_NETS:
        down(drain, drains)
    else:
        for x1, x2 in drains:
            pen.rect("Metal1", x + x1, t - 0.05, x + x2, t + 1.8)
        centre = x + sum(drains[-1]) / 2
        left = min(x + drains[0][0], centre - PAD / 2)
        pen.rect("Metal1", left, t + 1.4, centre + PAD / 2, t + 1.8)
        pen.cuts("Via1", centre - PAD / 2, t + 1.4, centre + PAD / 2, t + 1.8)
        risers.append((drain, centre - PAD / 2, centre + PAD / 2, t + 1.4))

    if source == rail or source in LOCAL_NETS:
        down(source, sources)
    else:
        # sources up to a Metal2 bar under the drains' bar, led up on the right
        right = x + cell.dbbox_per_layer(activ).right + 1.1
        for x1, x2 in sources:
            middle = x + (x1 + x2) / 2
            pen.rect("Metal1", x + x1, t - 0.05, x + x2, t + 1.1)
            pen.rect("Metal1", middle - PAD / 2, t + 0.7, middle + PAD / 2, t + 1.1)
            pen.cuts("Via1", middle - PAD / 2, t + 0.7, middle + PAD / 2, t + 1.1)
        pen.rect("Metal2", x + sum(sources[0]) / 2 - PAD / 2, t + 0.7, right, t + 1.1)
        risers.append((source, right - PAD, right, t + 0.7))


def mos_row(pen, devices, kind, x, rail, risers, local):
    """A row of MOS devices from x; returns the row's right end and its tallest Activ."""
    tallest = 0
    for name, (w, l, ng, drain, gate, source) in devices.items():
        cell = mos_cell(kind, w, l, ng)
        box = cell.dbbox_per_layer(activ)
        mos(pen, cell, x, drain, gate, source, rail, risers, local)
        tallest = max(tallest, box.top)
        x += box.width() + MOS_GAP
    return x - MOS_GAP, tallest


def diode(pen, x, y, base, emitter, risers):
    """One npn13G2, base joined to collector beside the emitter."""
    pen.place(npn, x, y)
    pen.rect("Metal1", x + 0.6, y - 1.26, x + 0.925, y + 1.25)
    pen.rect("Metal1", x + 0.5, y + 1.0, x + 0.9, y + 1.9)
    pen.cuts("Via1", x + 0.5, y + 1.5, x + 0.9, y + 1.9)
    risers.append((base, x + 0.5, x + 0.9, y + 1.5))
    risers.append((emitter, x - 0.9, x - 0.5, y + 0.3))


def heads(cell, x, y, w):
    """A resistor PCell's two contact heads, left first, laid along x from x, body y to y + w."""
    trans = db.DTrans(3, False, x, y + w)
    return sorted((trans * s.dbbox() for s in cell.each_shape(layer["Metal1"])),
                  key=lambda box: box.left)


def end_pad(head, y, outward):
    """Metal1 landing beyond a resistor head, for the via stack to its fall."""
    if outward < 0:
        return (head.left - 0.3, y - 0.25, head.right, y + 0.25)
    return (head.left, y - 0.25, head.right + 0.3, y + 0.25)


# =============================================================================
# bias_mirror
# =============================================================================

top = layout.create_cell("bias_mirror")
pen = Pen(top)
risers = []         # (net, x1, x2, y): Metal2 up from the devices
falls = []          # (net, x1, x2, y): Metal4 down from the resistors, y None where a stack lands
local = {}

# -----------------------------------------------------------------------------
# npn13G2 row, all one way up; the reference pair in the middle
# -----------------------------------------------------------------------------

for k, (name, (base, emitter)) in enumerate(NPNS.items()):
    diode(pen, X0 + (k + 0.5) * PITCH_X, NPN_Y, base, emitter, risers)
npn_end = X0 + len(NPNS) * PITCH_X

# -----------------------------------------------------------------------------
# MOS rows, NMOS on gnd and PMOS on vdd in one NWell, all thick oxide
# -----------------------------------------------------------------------------

nmos_x = npn_end + GROUP_GAP + 1.1
nmos_end, nmos_top = mos_row(pen, NMOS, "nmosHV", nmos_x, "gnd", risers, local)
pmos_x = nmos_end + GROUP_GAP + 1.1
pmos_end, pmos_top = mos_row(pen, PMOS, "pmosHV", pmos_x, "vdd", risers, local)

for net, xs in local.items():
    pen.rect("Metal1", min(xs) - 0.08, LOCAL[0], max(xs) + 0.08, LOCAL[1])

row_top = ROW_Y + max(nmos_top, pmos_top)
pen.rect("ThickGateOx", nmos_x - 1.6, ROW_Y - 0.7, pmos_end + 1.6, row_top + 2.0)
pen.rect("NWell", pmos_x - 2.0, RAIL[0] - 0.5, pmos_end + 2.0, ROW_Y + pmos_top + 0.8)

# rails on their taps; gnd runs under the npn13G2 row too
gnd_rail = (X0, nmos_end + 1.0)
vdd_rail = (pmos_x - 1.0, pmos_end + 3.0)


def rail(x1, x2, kind):
    width = round((x2 - x1 - 0.4) * 200) / 200
    pen.place(pcell(kind, width, 1), x1 + 0.2, TAP_Y)
    pen.rect("Metal1", x1, RAIL[0], x2, RAIL[1])


rail(*gnd_rail, "ptap1")
rail(*vdd_rail, "ntap1")

# gnd rail up to its track, between the npn13G2 and NMOS groups
x = npn_end + GROUP_GAP / 2
pen.rect("Metal1", x - PAD / 2, RAIL[0], x + PAD / 2, RAIL[1])
pen.cuts("Via1", x - PAD / 2, RAIL[0], x + PAD / 2, RAIL[1])
risers.append(("gnd", x - PAD / 2, x + PAD / 2, RAIL[0]))

# vdd on Metal3 at the rail's right end
x = vdd_rail[1]
pen.stack(x - 2.0, RAIL[0], x, RAIL[1], "Metal1", "Metal3")
pen.port("vdd", "Metal3", x - 1.0, sum(RAIL) / 2)

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

track = {}
y = row_top + 2.6
for net in TRACKS:
    height = WIDE if net in WIDE_NETS else NARROW
    track[net] = (y, y + height)
    y += height + TRACK_SPACE
channel_top = y - TRACK_SPACE

# -----------------------------------------------------------------------------
# Resistor lines
# -----------------------------------------------------------------------------

res_y = channel_top + 2.5
line = 0
ends = []           # (x1, x2, line) of every fall's landing


def landings(cell, x, w, first, last):
    """Where a resistor from x, its segments from line first to last, lands its two falls."""
    y1, y2 = res_y + first * LINE_PITCH, res_y + last * LINE_PITCH
    side = (last - first) % 2 == 0
    return [(end_pad(heads(cell, x, y1, w)[0], y1 + w / 2, -1), first),
            (end_pad(heads(cell, x, y2, w)[side], y2 + w / 2, 1 if side else -1), last)]


def clear(pads):
    """Whether landings keep WIRE_CLEAR from the landings on the lines below theirs."""
    return all(u2 + WIRE_CLEAR <= box[0] or box[2] + WIRE_CLEAR <= u1
               for box, row in pads for u1, u2, lower in ends if lower < row)


for k, names in enumerate(LINES):
    x = LINE_START[k]
    for name in names:
        kind, w, l, segments, first, last = RESISTORS[name]
        length = round(l / segments * 200) / 200
        cell = pcell(kind, w, length)

        # along the line, clear of the lower lines' falls
        while not clear(landings(cell, x, w, line, line + segments - 1)):
            x += 0.5
        rows = [res_y + (line + s) * LINE_PITCH for s in range(segments)]
        for y in rows:
            pen.place(cell, x, y + w, 3)

        # segments in series, turning at alternate ends
        for s in range(segments - 1):
            head = heads(cell, x, rows[s], w)[1 - s % 2]
            pen.rect("Metal1", head.left, rows[s] + w / 2 - 0.2, head.right, rows[s + 1] + w / 2 + 0.2)

        for net, (box, row) in zip((first, last), landings(cell, x, w, line, line + segments - 1)):
            pen.stack(*box, "Metal1", "Metal4")
            falls.append((net, box[0], box[2], box[3]))
            ends.append((box[0], box[2], row))
        x += length + RES_GAP
    line += max(RESISTORS[name][3] for name in names)
res_top = res_y + (line - 1) * LINE_PITCH + 1.0

# -----------------------------------------------------------------------------
# Capacitor row, bottom plates joined on Metal5
# -----------------------------------------------------------------------------

cap_y = res_top + 3.0
busy = [(x1, x2) for _, x1, x2, _ in falls]


def free_spot(low, high, width, middle):
    """The place for a wire of this width nearest the middle, clear of every fall."""
    spots = [low + 0.05 * i for i in range(int((high - low - width) / 0.05) + 1)]
    spots = [s for s in spots
             if all(s + width + WIRE_CLEAR < x1 or x2 + WIRE_CLEAR < s for x1, x2 in busy)]
    if not spots:
        raise SystemExit(f"no room for a wire between x = {low:.2f} and {high:.2f}")
    spot = min(spots, key=lambda s: abs(s + width / 2 - middle))
    busy.append((spot, spot + width))
    return spot


x = X0
for name, (side, net) in CAPS.items():
    pen.place(pcell("cmim", side, side), x + 0.6, cap_y + 0.6)

    # top plate down to its track
    plate = (x + 1.15, x + side + 0.05)
    spot = free_spot(plate[0] + 0.2, plate[1] - 0.2, 1.64, sum(plate) / 2)
    y1, y2 = track[net]
    pen.rect("TopMetal1", spot, y1, spot + 1.64, cap_y + 2.15)
    pen.stack(spot, y1, spot + 1.64, y2, "Metal3", "TopMetal1")
    falls.append((net, spot, spot + 1.64, None))
    x += side + 1.2
caps_end = x

# bottom plates down to the gnd track
spot = free_spot(X0, caps_end, GND_WIRE, X0)
y1, y2 = track["gnd"]
pen.rect("Metal5", spot, y1, spot + GND_WIRE, cap_y + 0.6)
pen.stack(spot, y1, spot + GND_WIRE, y2, "Metal3", "Metal5")
falls.append(("gnd", spot, spot + GND_WIRE, None))

# -----------------------------------------------------------------------------
# Risers, falls and tracks
# -----------------------------------------------------------------------------

span = {}
for net, x1, x2, y in risers:
    y1, y2 = track[net]
    pen.rect("Metal2", x1, y, x2, y2)
    pen.cuts("Via2", x1, y1, x2, y2)
    span.setdefault(net, []).extend([x1, x2])
for net, x1, x2, y in falls:
    y1, y2 = track[net]
    if y is not None:
        pen.rect("Metal4", x1, y1, x2, y)
        pen.cuts("Via3", x1, y1, x2, y2)
    span.setdefault(net, []).extend([x1, x2])
for net, xs in span.items():
    y1, y2 = track[net]
    pen.rect("Metal3", min(xs), y1, max(xs), y2)

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

for net in ("gnd", "iref", "en", "vsink", "vupper", "vfollow", "vsink_buffer", "on"):
    y1, y2 = track[net]
    x = (min(span[net]) + max(span[net])) / 2
    pen.port(net, "Metal3", x, (y1 + y2) / 2)

write(top, "build/gds/bias_mirror.gds")
