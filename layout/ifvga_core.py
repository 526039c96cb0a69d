# ==============================================================================
# ifvga_core.py : klayout.db drawing of the IF VGA core
# ==============================================================================

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Finger width and length in um, and fingers of each device. A matched row
# holds two devices, A and B, whose drain strips follow the order given.

SIZES = {
    # row       width  fingers  length  drains
    "pair":   (  5.00,  8,       0.25,  "ABBABAAB"),
    "diodes": (  2.00,  2,       1.00,  "BAB"),
    "loads":  (  7.50,  8,       0.50,  "ABBABAAB"),
    "m9":     (  5.25,  2,       0.25,  ""),
    "m10":    (  1.125, 2,       0.50,  ""),
    "ib3":    (  4.75,  4,       0.50,  ""),
    "ib4":    (  4.50,  4,       1.00,  ""),
}

MIM_SIDE    = 30.0
MIM_UNITS   = 12
MIM_COLUMNS = 4

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ------------------------------------------------------------------------------
# Rules and drawing constants
# ------------------------------------------------------------------------------

GRID      = 0.005
STRIP     = 0.29    # source and drain diffusion between gates
ENDCAP    = 0.13    # gate poly past the diffusion
DUMMY_GAP = 0.08    # diffusion end to dummy poly
BUS_GAP   = 0.34    # diffusion edge to gate bus poly
BUS_POLY  = 0.33
PAD_ZONE  = 0.90    # gate pad space at each row end
IMPLANT   = 0.125
LVT_GROW  = 0.18
TAP_WIDTH = 0.41
WELL_GROW = 0.20
TRUNK     = 0.50
RING_GAP  = 0.45
ROW_GAP   = 0.40
M3_WIDTH  = 0.50

CUTS = {  # size, space
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
STACK_CUT = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}
PAD = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.50, "met4": 0.50}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ifvga_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)
    return box


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, snap(x), snap(y)))


def cuts(name, x1, y1, x2, y2):
    """Fill a box with a centred array of cuts."""
    size, space = CUTS[name]
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(name, x, y, x + size, y + size)


def stack(x, y, lower, upper):
    """Pads and single cuts from one conductor up to another at one point."""
    first, last = STACK.index(lower), STACK.index(upper)
    for name in STACK[first:last + 1]:
        half = PAD[name] / 2
        rect(name, x - half, y - half, x + half, y + half)
    for name in STACK[first + 1:last + 1]:
        half = CUTS[STACK_CUT[name]][0] / 2
        rect(STACK_CUT[name], x - half, y - half, x + half, y + half)


def via1_column(x, y1, y2):
    cuts("via1", x - 0.075, y1, x + 0.075, y2)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def tap_strip(x1, y1, x2, y2, well, margin=0.0):
    """A contacted tap strip; margin keeps its cuts off the strips it meets."""
    rect("tap", x1, y1, x2, y2)
    rect("nsdm" if well else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    rect("li", x1, y1, x2, y2)
    rect("met1", x1, y1, x2, y2)
    horizontal = x2 - x1 > y2 - y1
    inset = (margin if horizontal else 0.0), (0.0 if horizontal else margin)
    cuts("licon", x1 + 0.12 + inset[0], y1 + 0.12 + inset[1], x2 - 0.12 - inset[0], y2 - 0.12 - inset[1])
    cuts("mcon", x1 + 0.12 + inset[0], y1 + 0.12 + inset[1], x2 - 0.12 - inset[0], y2 - 0.12 - inset[1])


def ring(x1, y1, x2, y2, well, columns=()):
    """Tap ring on its outer edges, with tap columns joining top and bottom."""
    width = TAP_WIDTH
    tap_strip(x1, y1, x2, y1 + width, well)
    tap_strip(x1, y2 - width, x2, y2, well)
    for left in (x1, x2 - width, *columns):
        tap_strip(left, y1 + width, left + width, y2 - width, well, margin=0.12)
    if well:
        rect("nwell", x1 - WELL_GROW, y1 - WELL_GROW, x2 + WELL_GROW, y2 + WELL_GROW)


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

def strips_of(size, source, drain_a, drain_b=None):
    """Net of each source and drain strip, in order."""
    fingers, order = size[1], size[3]
    if order:
        assert order.count("A") == order.count("B") == fingers // 2
        drains = [drain_a if device == "A" else drain_b for device in order]
    else:
        drains = [drain_a] * math.ceil(fingers / 2)
    nets = [source]
    for drain in drains:
        nets += [drain, source]
    return nets[:fingers + 1] if not order else nets


def dummy_tie(diff_edge, sign, tap_edge):
    """Dummy poly to the tap beside it; its contact keeps 0.235 um from pdiff too."""
    near, far = diff_edge + sign * 0.24, diff_edge + sign * 0.41
    rect("poly", diff_edge + sign * DUMMY_GAP, -0.135, far + sign * 0.08, 0.135)
    rect("licon", near, -0.085, far, 0.085)
    rect("npc", near - sign * 0.1, -0.185, far + sign * 0.1, 0.185)
    rect("li", near - sign * 0.08, -0.085, tap_edge, 0.085)


def mos_row(x0, size, nets, gates, buses, well, lvt=False):
    """One row of fingers centred on y = 0, from x0 rightwards.

    nets: the strips' nets. gates: each gate's net. buses: side -> (net, pad end
    or None, top conductor of the pad). Returns the strips' centres, the pads
    and the row's right end.
    """
    width, length = size[0], size[2]
    count = len(gates)
    pitch = length + STRIP
    low = -math.floor(width / 2 / GRID + 1e-6) * GRID
    high = low + width
    diff_left = x0 + PAD_ZONE + length + DUMMY_GAP
    diff_right = diff_left + (count + 1) * STRIP + count * length
    right = diff_right + DUMMY_GAP + length + PAD_ZONE

    # diffusion and implants
    rect("diff", diff_left, low, diff_right, high)
    rect("psdm" if well else "nsdm", diff_left - IMPLANT, low - IMPLANT, diff_right + IMPLANT, high + IMPLANT)
    if lvt:
        rect("lvtn", diff_left - LVT_GROW, low - LVT_GROW, diff_right + LVT_GROW, high + LVT_GROW)

    # gates and dummies
    edge = {"top": high, "bottom": -low}
    gate_left = [diff_left + STRIP + index * pitch for index in range(count)]
    for left, net in zip(gate_left, gates):
        upper = high + (BUS_GAP + BUS_POLY if buses.get("top", (None,))[0] == net else ENDCAP)
        lower = low - (BUS_GAP + BUS_POLY if buses.get("bottom", (None,))[0] == net else ENDCAP)
        rect("poly", left, lower, left + length, upper)
    for left in (diff_left - DUMMY_GAP - length, diff_right + DUMMY_GAP):
        rect("poly", left, low - ENDCAP, left + length, high + ENDCAP)
    dummy_tie(diff_left, -1, x0 - ROW_GAP - 0.1)
    dummy_tie(diff_right, 1, right + ROW_GAP + 0.1)

    # gate buses
    pads = {}
    for side, (net, end, upper) in buses.items():
        sign = 1 if side == "top" else -1
        bus_inner, bus_outer = edge[side] + BUS_GAP, edge[side] + BUS_GAP + BUS_POLY
        start, stop = gate_left[0], gate_left[-1] + length
        rect("poly", start, sign * bus_inner, stop, sign * bus_outer)
        centre = sign * (bus_inner + BUS_POLY / 2)
        under, over = centre - 0.085, centre + 0.085
        cuts("licon", start + 0.08, under, stop - 0.08, over)
        rect("npc", start - 0.05, under - 0.1, stop + 0.05, over + 0.1)
        reach = {"left": x0 + PAD_ZONE / 2, "right": right - PAD_ZONE / 2, None: None}[end]
        li_left = min(start, reach if reach is not None else start)
        li_right = max(stop, reach if reach is not None else stop)
        rect("li", li_left, under, li_right, over)
        if reach is not None:
            stack(reach, centre, "li", upper)
            pads[side] = (reach, centre)

    # sources and drains
    centres = [diff_left + STRIP / 2 + index * pitch for index in range(count + 1)]
    licon_low, licon_high = low + 0.06, high - 0.06
    for x, net in zip(centres, nets):
        cuts("licon", x - 0.085, licon_low, x + 0.085, licon_high)
        rect("li", x - 0.085, low - 0.02, x + 0.085, high + 0.02)
        cuts("mcon", x - 0.085, low + 0.01, x + 0.085, high - 0.01)
        bottom, top_end = low - 0.05, high + 0.05
        where = WHERE.get(net, "axis")
        if where == "up":
            top_end = TRUNK_Y + 0.16
            via1_column(x, TRUNK_Y - 0.075, TRUNK_Y + 0.075)
        elif where == "down":
            bottom = -TRUNK_Y - 0.16
            via1_column(x, -TRUNK_Y - 0.075, -TRUNK_Y + 0.075)
        else:
            via1_column(x, -0.075, 0.075)
        rect("met1", x - 0.13, bottom, x + 0.13, top_end)

    axis = [x for x, net in zip(centres, nets) if WHERE.get(net, "axis") == "axis"]
    if axis:
        rect("met2", axis[0] - 0.2, -0.2, axis[-1] + 0.2, 0.2)
    return {"left": x0, "right": right, "centres": centres, "nets": nets, "pads": pads, "axis": axis}


def gate_nets(nets, gate_a, gate_b=None, drains_b=()):
    """Each gate takes the device of the drain strip beside it."""
    gates = []
    for index in range(len(nets) - 1):
        drain = nets[index + 1] if index % 2 == 0 else nets[index]
        gates.append(gate_b if drain in drains_b else gate_a)
    return gates


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------

def mim_unit(x, y):
    """Top plate on via3 to met4, bottom plate in the shared met3."""
    rect("capm", x, y, x + MIM_SIDE, y + MIM_SIDE)
    pitch = 2.0
    count = int((MIM_SIDE - 1.0) / pitch)
    start = (MIM_SIDE - (count - 1) * pitch) / 2
    for column in range(count):
        for row in range(count):
            cx, cy = x + start + column * pitch, y + start + row * pitch
            rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# One band of rows on a common axis: the loads in their own nwell, the NMOS
# rows in one tap ring with tap columns between them, IB3 in a second nwell.
# Drains of OUTN and FOLLOW rise to met2 trunks above the rows, those of OUTP
# and SRC9 fall to trunks below. The OUTP trunk, its gate stub and its pads
# mirror those of OUTN about the axis, and only the drain columns of the
# interleaved rows differ. Sources meet on met2 along the axis. C2 sits above
# the band.

WHERE = {"OUTN": "up", "FOLLOW": "up", "OUTP": "down", "SRC9": "down"}

HALF_MAX = max(width for width, *rest in SIZES.values()) / 2
TRUNK_Y = math.ceil((HALF_MAX + BUS_GAP + BUS_POLY + 0.35) / 0.05) * 0.05 + TRUNK / 2
RING_IN = TRUNK_Y + TRUNK / 2 + RING_GAP
RING_OUT = RING_IN + TAP_WIDTH


def trunk(net, sign, x1, x2):
    rect("met2", x1, sign * (TRUNK_Y - TRUNK / 2), x2, sign * (TRUNK_Y + TRUNK / 2))
    if net:
        label("met2", net, (x1 + x2) / 2, sign * TRUNK_Y)


def stub(pad, sign):
    """Gate pad up or down to its own drain trunk."""
    x, y = pad
    end = sign * (TRUNK_Y + 0.16)
    rect("met1", x - 0.16, y, x + 0.16, end)
    via1_column(x, sign * TRUNK_Y - 0.075, sign * TRUNK_Y + 0.075)


# loads in the first nwell
rows = {}
cursor = 0.0
loads_ring = cursor
cursor += TAP_WIDTH + ROW_GAP
nets = strips_of(SIZES["loads"], "VDD", "OUTN", "OUTP")
rows["loads"] = mos_row(cursor, SIZES["loads"], nets, ["PB"] * (len(nets) - 1),
                        {"top": ("PB", "left", "met3"), "bottom": ("PB", "left", "met3")}, well=True)
cursor = rows["loads"]["right"] + ROW_GAP
ring(loads_ring, -RING_OUT, cursor + TAP_WIDTH, RING_OUT, well=True)
rect("met2", rows["loads"]["axis"][0], -0.2, loads_ring + TAP_WIDTH / 2 - 0.2, 0.2)
via1_column(loads_ring + TAP_WIDTH / 2, -0.075, 0.075)
cursor += TAP_WIDTH + WELL_GROW + 0.8

# NMOS rows in one substrate ring
nmos_ring = cursor
columns = []
cursor += TAP_WIDTH + ROW_GAP

nets = strips_of(SIZES["pair"], "TAIL", "OUTN", "OUTP")
rows["pair"] = mos_row(cursor, SIZES["pair"], nets, gate_nets(nets, "IN", "IDLE", ["OUTP"]),
                       {"top": ("IN", "left", "met3"), "bottom": ("IDLE", "left", "met3")}, well=False, lvt=True)
cursor = rows["pair"]["right"] + ROW_GAP
columns.append(cursor)
cursor += TAP_WIDTH + ROW_GAP

# Two 2 um fingers a side, since 1 um fingers raise VGS3 by 30 mV and the loop
# needs the output common mode low at code 0. B A A B puts drains at the row
# ends, so OUTP takes the unshared end strips, which balances the extra
# junction that the pair's interleaved drains give OUTN.
nets = ["OUTP", "VSS", "OUTN", "VSS", "OUTP"]
rows["diodes"] = mos_row(cursor, SIZES["diodes"], nets, ["OUTP", "OUTN", "OUTN", "OUTP"],
                         {"top": ("OUTN", "right", "met1"), "bottom": ("OUTP", "right", "met1")}, well=False)
cursor = rows["diodes"]["right"] + ROW_GAP
columns.append(cursor)
cursor += TAP_WIDTH + ROW_GAP

nets = strips_of(SIZES["ib4"], "VSS", "SRC9")
rows["ib4"] = mos_row(cursor, SIZES["ib4"], nets, ["NB"] * (len(nets) - 1),
                      {"bottom": ("NB", "left", "met3")}, well=False)
cursor = rows["ib4"]["right"] + ROW_GAP
columns.append(cursor)
cursor += TAP_WIDTH + ROW_GAP

nets = strips_of(SIZES["m9"], "SRC9", "FOLLOW")
rows["m9"] = mos_row(cursor, SIZES["m9"], nets, ["IN"] * (len(nets) - 1),
                     {"top": ("IN", "left", "met3")}, well=False, lvt=True)
cursor = rows["m9"]["right"] + ROW_GAP
columns.append(cursor)
cursor += TAP_WIDTH + ROW_GAP

nets = strips_of(SIZES["m10"], "VSS", "FOLLOW")
rows["m10"] = mos_row(cursor, SIZES["m10"], nets, ["FOLLOW"] * (len(nets) - 1),
                      {"top": ("FOLLOW", "right", "met1")}, well=False)
cursor = rows["m10"]["right"] + ROW_GAP
ring(nmos_ring, -RING_OUT, cursor + TAP_WIDTH, RING_OUT, well=False, columns=columns)
nmos_right = cursor + TAP_WIDTH
cursor = nmos_right + 0.8 + WELL_GROW

# IB3 in the second nwell
ib3_ring = cursor
cursor += TAP_WIDTH + ROW_GAP
nets = strips_of(SIZES["ib3"], "VDD", "FOLLOW")
rows["ib3"] = mos_row(cursor, SIZES["ib3"], nets, ["PB3"] * (len(nets) - 1),
                      {"top": ("PB3", "right", "met3")}, well=True)
cursor = rows["ib3"]["right"] + ROW_GAP
ring(ib3_ring, -RING_OUT, cursor + TAP_WIDTH, RING_OUT, well=True)
band_right = cursor + TAP_WIDTH
rect("met2", rows["ib3"]["axis"][-1], -0.2, cursor + TAP_WIDTH / 2 + 0.2, 0.2)
via1_column(cursor + TAP_WIDTH / 2, -0.075, 0.075)

# ------------------------------------------------------------------------------
# Sources to the substrate ring
# ------------------------------------------------------------------------------

for name, column in (("diodes", 0), ("ib4", 1), ("m10", 3)):
    x = columns[column] + TAP_WIDTH / 2
    rect("met2", x - 0.2, -0.2, rows[name]["axis"][-1] + 0.2, 0.2)
    via1_column(x, -0.075, 0.075)
label("met2", "TAIL", sum(rows["pair"]["axis"][3:5]) / 2, 0)

# ------------------------------------------------------------------------------
# Drain trunks
# ------------------------------------------------------------------------------


def drains(name, net):
    return [x for x, strip in zip(rows[name]["centres"], rows[name]["nets"]) if strip == net]


output_left = min(drains("loads", "OUTN")[0], drains("loads", "OUTP")[0]) - 0.2
output_right = rows["diodes"]["pads"]["top"][0] + 0.2
trunk("OUTN", 1, output_left, output_right)
trunk("OUTP", -1, output_left, output_right)
stub(rows["diodes"]["pads"]["top"], 1)
stub(rows["diodes"]["pads"]["bottom"], -1)

trunk("FOLLOW", 1, drains("m9", "FOLLOW")[0] - 0.2, drains("ib3", "FOLLOW")[-1] + 0.2)
stub(rows["m10"]["pads"]["top"], 1)
src9_left, src9_right = drains("ib4", "SRC9")[0] - 0.2, drains("m9", "SRC9")[-1] + 0.2
trunk(None, -1, src9_left, src9_right)

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# VDD joins the two nwell rings on met2 below the band, clear of the substrate
# ring, so that OUTP sees the same ring edge as OUTN does.

rail_y = -RING_OUT - 2.0
rect("met2", loads_ring, rail_y - 0.25, band_right, rail_y + 0.25)
for x in (loads_ring, band_right - TAP_WIDTH):
    rect("met1", x, rail_y - 0.25, x + TAP_WIDTH, -RING_IN)
    cuts("via1", x + 0.05, rail_y - 0.2, x + TAP_WIDTH - 0.05, rail_y + 0.2)
label("met2", "VDD", (loads_ring + band_right) / 2, rail_y)
label("met1", "VSS", (nmos_ring + nmos_right) / 2, (RING_IN + RING_OUT) / 2)

# ------------------------------------------------------------------------------
# Gate routes on met3
# ------------------------------------------------------------------------------

in_y = RING_OUT + 0.9
pb_y = in_y + 1.0
port_y = -RING_OUT - 0.9


def met3_path(points):
    half = M3_WIDTH / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect("met3", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


pair_in, m9_in = rows["pair"]["pads"]["top"], rows["m9"]["pads"]["top"]
met3_path([pair_in, (pair_in[0], in_y), (m9_in[0], in_y), m9_in])
label("met3", "IN", (pair_in[0] + m9_in[0]) / 2, in_y)

pair_idle = rows["pair"]["pads"]["bottom"]
met3_path([pair_idle, (pair_idle[0], port_y)])
label("met3", "IDLE", pair_idle[0], port_y)

# PB stub above the loads, mirroring the route below
loads_pb, loads_pb_low = rows["loads"]["pads"]["top"], rows["loads"]["pads"]["bottom"]
met3_path([loads_pb, (loads_pb[0], pb_y)])
met3_path([loads_pb_low, (loads_pb_low[0], port_y)])
label("met3", "PB", loads_pb_low[0], port_y)

ib3_pb3 = rows["ib3"]["pads"]["top"]
met3_path([ib3_pb3, (ib3_pb3[0], port_y)])
label("met3", "PB3", ib3_pb3[0], port_y)

ib4_nb = rows["ib4"]["pads"]["bottom"]
met3_path([ib4_nb, (ib4_nb[0], port_y)])
label("met3", "NB", ib4_nb[0], port_y)

# ------------------------------------------------------------------------------
# C2
# ------------------------------------------------------------------------------
# Twelve units over one met3 bottom plate and under one met4 sheet. Routing
# met3 stays 2.5 um from capm, clear of the 1.34 um that Magic asks of
# unrelated met3.

gap = 2.0
margin = 1.0
mim_rows = math.ceil(MIM_UNITS / MIM_COLUMNS)
plate_width = MIM_COLUMNS * MIM_SIDE + (MIM_COLUMNS - 1) * gap + 2 * margin
plate_height = mim_rows * MIM_SIDE + (mim_rows - 1) * gap + 2 * margin
plate_left = snap((loads_ring + band_right - plate_width) / 2)
plate_bottom = snap(pb_y + M3_WIDTH / 2 + 1.5)
rect("met3", plate_left, plate_bottom, plate_left + plate_width, plate_bottom + plate_height)
rect("met4", plate_left + margin, plate_bottom + margin, plate_left + plate_width - margin, plate_bottom + plate_height - margin)
for unit in range(MIM_UNITS):
    column, row = unit % MIM_COLUMNS, unit // MIM_COLUMNS
    mim_unit(plate_left + margin + column * (MIM_SIDE + gap), plate_bottom + margin + row * (MIM_SIDE + gap))

# SRC9 rises from its trunk to the met4 sheet
src9_x = snap(sum(rows["ib4"]["centres"][1:3]) / 2)
stack(src9_x, -TRUNK_Y, "met2", "met4")
rect("met4", src9_x - 0.5, -TRUNK_Y - 0.25, src9_x + 0.5, plate_bottom + margin + 0.5)

# VSS reaches the bottom plate from the ring's top edge
vss_x = snap(sum(rows["diodes"]["centres"][1:3]) / 2)
rect("met2", vss_x - 0.3, RING_IN, vss_x + 0.3, plate_bottom + 0.6)
cuts("via1", vss_x - 0.2, RING_IN + 0.08, vss_x + 0.2, RING_OUT - 0.08)
cuts("via2", vss_x - 0.2, plate_bottom + 0.1, vss_x + 0.2, plate_bottom + 0.5)

layout.write(sys.argv[1])
