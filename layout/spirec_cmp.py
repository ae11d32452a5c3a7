#!/usr/bin/env python3
"""Layout of spirec_cmp with its trim bank, written to build/gds/spirec_cmp.gds."""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "spirec_cmp.gds")
PNG = os.path.join(ROOT, "doc", "spirec_cmp_layout.png")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}
PIN_LAYERS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("spirec_cmp")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(
        db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(layer, name, x0, y0, x1, y1):
    number = PIN_LAYERS[layer]
    top.shapes(layout.layer(number, 16)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
    for purpose in (16, 5):
        text = db.DText(name, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
        top.shapes(layout.layer(number, purpose)).insert(text)


def cut_column(layer, size, pitch, x, y0, y1):
    """Cuts of one size centred on x, spread evenly over y0..y1 (cut edges inside)."""
    count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for number in range(count):
        square(layer, x, start + number * pitch, size)
    return start - size / 2, start + (count - 1) * pitch + size / 2


def cut_row(layer, size, pitch, y, x0, x1):
    count = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for number in range(count):
        square(layer, start + number * pitch, y, size)


def via1(x, y):
    square("via", x, y, 0.15)
    box("met1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    box("met2", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.37)
    square("met3", x, y, 0.37)


# ---------------------------------------------------------------- trim bank

PITCH_X = 3.0
PITCH_Y = 4.0
COLUMNS = 10
ROWS = 10
LIVE = 8
FIXED_SIDE = 9.1
FIXED_GAP = 2.0
BUS_PITCH = 0.40

# row lines: 0 vss, 1..5 c0..c4, 6 vdd; bus order at the left edge is the same
ROW_NETS = ["vss", "c0", "c1", "c2", "c3", "c4", "vdd"]
CODE_LINE_Y = [0.55 + 0.40 * line for line in range(6)]


def assign_sites():
    """Common-centroid map of the live sites: group name for each (row, column).

    Sites pair up through the centre (point symmetry). The centre-most pair holds the lone
    c0 unit and the odd switched-off fb unit, the two outermost corners are dummies, and the
    remaining pairs go out from the centre to whichever group is furthest behind its share.
    """
    pairs_needed = {"a_c1": 1, "a_c2": 2, "a_c3": 4, "a_c4": 8, "b_on": 8, "b_off": 7}
    total = sum(pairs_needed.values())
    centre = (LIVE - 1) / 2
    sites = [(row, column) for row in range(LIVE) for column in range(LIVE)]
    pairs = []
    for row, column in sites:
        mate = (LIVE - 1 - row, LIVE - 1 - column)
        if (row, column) < mate:
            pairs.append(((row, column), mate))
    pairs.sort(key=lambda pair: ((pair[0][0] - centre) ** 2 + (pair[0][1] - centre) ** 2,
                                 pair[0]))
    groups = {}
    first, second = pairs.pop(0)
    groups[first] = "a_c0"
    groups[second] = "b_off"
    corner = ((0, 0), (LIVE - 1, LIVE - 1))
    pairs.remove(corner)
    groups[corner[0]] = groups[corner[1]] = "dummy"
    given = {name: 0 for name in pairs_needed}
    for done, (first, second) in enumerate(pairs):
        name = min(pairs_needed, key=lambda group: (given[group] / pairs_needed[group], group))
        given[name] += 1
        groups[first] = groups[second] = name
    assert all(given[name] == pairs_needed[name] for name in given), given
    assert done + 1 == total
    return groups


def unit_cell(x, y, group):
    """One trim site at cell origin (x, y): MIM unit with its bottom-plate switch below it."""
    capm = (x + 0.9, y + 3.9, x + 1.9, y + 4.9)
    drain_x = x + 1.6
    gate_x = drain_x - 0.215
    source_x = gate_x - 0.34

    box("capm", *capm)
    box("met3", capm[0] - 0.14, capm[1] - 0.14, capm[2] + 0.14, capm[3] + 0.14)
    tab_left = drain_x - 0.185 if group != "dummy" else x + 1.2
    box("met3", tab_left, y + 3.365, drain_x + 0.185, y + 3.9)
    square("via3", x + 1.4, y + 4.4, 0.2)

    # bottom plate down to the switch drain
    via2(drain_x, y + 3.55)
    square("via", drain_x, y + 3.55, 0.15)
    box("met1", drain_x - 0.13, y + 3.065, drain_x + 0.13, y + 3.71)
    square("mcon", drain_x, y + 3.21, 0.17)
    box("li", drain_x - 0.085, y + 3.045, drain_x + 0.085, y + 3.375)

    if group == "dummy":
        # both plates and the bottom-plate node tied to the row's ground
        square("via3", x + 1.36, y + 3.6, 0.2)
        box("met4", x + 1.195, y + 3.435, x + 1.565, y + 4.565)
        box("li", drain_x - 0.085, y + 0.2, drain_x + 0.085, y + 3.375)
        return

    # top plate to its node's line: fa lines run left of the unit, fb lines right
    if group.startswith("a_"):
        box("met4", x + 0.45, y + 4.235, x + 1.565, y + 4.565)
    else:
        box("met4", x + 1.235, y + 4.235, x + 2.35, y + 4.565)

    # switch: w 0.42, l 0.15, source left, drain right
    box("diff", source_x - 0.145, y + 3.0, drain_x + 0.145, y + 3.42)
    box("poly", gate_x - 0.075, y + 2.47, gate_x + 0.075, y + 3.55)
    box("poly", gate_x - 0.135, y + 2.47, gate_x + 0.135, y + 2.80)
    square("licon", source_x, y + 3.21, 0.17)
    square("licon", drain_x, y + 3.21, 0.17)
    square("licon", gate_x, y + 2.635, 0.17)
    box("npc", gate_x - 0.185, y + 2.45, gate_x + 0.185, y + 2.82)
    box("li", source_x - 0.085, y + 0.2, source_x + 0.085, y + 3.375)

    gate_net = {"a_c0": "c0", "a_c1": "c1", "a_c2": "c2", "a_c3": "c3", "a_c4": "c4",
                "b_on": "vdd", "b_off": "vss"}[group]
    if gate_net == "vss":
        box("li", gate_x - 0.085, y + 0.2, gate_x + 0.085, y + 2.80)
    else:
        line = ROW_NETS.index(gate_net) - 1
        mcon_y = y + CODE_LINE_Y[line] + 0.13
        square("mcon", gate_x, mcon_y, 0.17)
        box("li", gate_x - 0.085, min(mcon_y - 0.125, y + 2.47), gate_x + 0.085, y + 2.80)


def row_lines(y, x0, x1):
    """Substrate tap with the ground line, then the five code lines and vdd, x0..x1."""
    box("tap", x0, y, x1, y + 0.41)
    box("psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    box("li", x0, y + 0.04, x1, y + 0.37)
    box("met1", x0 - 0.1, y + 0.06, x1, y + 0.35)
    cut_row("licon", 0.17, 0.5, y + 0.205, x0 + 0.1, x1 - 0.1)
    cut_row("mcon", 0.17, 0.5, y + 0.205, x0 + 0.1, x1 - 0.1)
    for line_y in CODE_LINE_Y:
        box("met1", x0 - 0.1, y + line_y, x1, y + line_y + 0.26)


def fixed_piece(x0, y0, strap_to):
    """Fixed MIM load piece: top plate up through met4, bottom plate to the row ground."""
    box("capm", x0, y0, x0 + FIXED_SIDE, y0 + FIXED_SIDE)
    box("met3", x0 - 0.14, y0 - 0.14, x0 + FIXED_SIDE + 0.14, y0 + FIXED_SIDE + 0.14)
    box("met4", x0, y0, x0 + FIXED_SIDE, y0 + FIXED_SIDE)
    count = int((FIXED_SIDE - 0.8) / 1.0) + 1
    start = x0 + (FIXED_SIDE - (count - 1) * 1.0) / 2
    for column in range(count):
        for row in range(count):
            square("via3", start + column * 1.0, y0 + (FIXED_SIDE - (count - 1) * 1.0) / 2
                   + row * 1.0, 0.2)

    # bottom plate down to the ground line of the row below it
    row = int((y0 - ARRAY_Y) // PITCH_Y)
    ground_y = ARRAY_Y + row * PITCH_Y + 0.205
    if y0 - 0.14 - ground_y < 0.3:
        row -= 1
        ground_y -= PITCH_Y
    centre = x0 + FIXED_SIDE / 2
    box("met3", centre - 0.6, ground_y - 0.185, centre + 0.6, y0)
    for offset in (-0.3, 0.3):
        via2(centre + offset, ground_y)
        via1(centre + offset, ground_y)

    # top plate strap down to its bus
    box("met4", centre - 0.6, strap_to, centre + 0.6, y0)
    return centre


ARRAY_Y = 0.0
FA1_X = 3.5
FB1_X = FA1_X + FIXED_SIDE + FIXED_GAP
ARRAY_X = snap(FB1_X + FIXED_SIDE + 1.5 - 0.76 + 0.5)
FB2_X = ARRAY_X + COLUMNS * PITCH_X - 0.96 + 2.0
FA2_X = FB2_X + FIXED_SIDE + FIXED_GAP
RIGHT_X = FA2_X + FIXED_SIDE + 1.0
AXIS_X = ARRAY_X + 4.5 * PITCH_X + 1.4

FA_BUS = (-4.2, -3.6)
FB_BUS = (-3.0, -1.4)
FB_PAD_Y = -2.2

groups = assign_sites()
for row in range(ROWS):
    y = ARRAY_Y + row * PITCH_Y
    row_lines(y, 0.0, RIGHT_X)
    for column in range(COLUMNS):
        live = 1 <= row <= LIVE and 1 <= column <= LIVE
        group = groups[(row - 1, column - 1)] if live else "dummy"
        unit_cell(ARRAY_X + column * PITCH_X, y, group)

    box("nsdm", ARRAY_X + 0.6, y + 2.875, ARRAY_X + COLUMNS * PITCH_X - 0.6, y + 3.545)

    # row lines onto the vertical buses at the left edge
    for line, net in enumerate(ROW_NETS):
        line_y = y + (0.205 if line == 0 else CODE_LINE_Y[line - 1] + 0.13)
        via1(0.13 + line * BUS_PITCH, line_y)

# top-plate lines, one fa and one fb line per live column
top_y = ARRAY_Y + LIVE * PITCH_Y + 4.565
for column in range(1, LIVE + 1):
    x = ARRAY_X + column * PITCH_X
    box("met4", x + 0.45, FA_BUS[0], x + 0.75, top_y)
    box("met4", x + 2.05, FB_PAD_Y, x + 2.35, top_y)
    square("via4", x + 2.19, FB_PAD_Y, 0.8)
    square("met4", x + 2.19, FB_PAD_Y, 1.18)

fixed_y = ARRAY_Y + (3.9 + (ROWS - 1) * PITCH_Y + 4.9) / 2 - FIXED_SIDE / 2
fa_straps = [fixed_piece(FA1_X, fixed_y, FA_BUS[0]), fixed_piece(FA2_X, fixed_y, FA_BUS[0])]
fb_straps = [fixed_piece(FB1_X, fixed_y, FB_PAD_Y), fixed_piece(FB2_X, fixed_y, FB_PAD_Y)]
for centre in fb_straps:
    square("via4", centre, FB_PAD_Y, 0.8)
    square("met4", centre, FB_PAD_Y, 1.18)

box("met4", fa_straps[0] - 0.6, FA_BUS[0], fa_straps[1] + 0.6, FA_BUS[1])
box("met5", fb_straps[0] - 0.8, FB_BUS[0], fb_straps[1] + 0.8, FB_BUS[1])

# ---------------------------------------------------------------- comparator core

SWAP = {"fa": "fb", "fb": "fa", "sa": "sb", "sb": "sa", "inp": "inn", "inn": "inp",
        "outp": "outn", "outn": "outp", "tp": "tn", "tn": "tp"}


class Device:
    def __init__(self, regions, gates, w, l, lvt=False):
        self.regions, self.gates, self.w, self.l, self.lvt = regions, gates, w, l, lvt

    def mirrored(self, swap):
        rename = (lambda net: SWAP.get(net, net)) if swap else (lambda net: net)
        return Device([rename(net) for net in reversed(self.regions)],
                      [rename(net) for net in reversed(self.gates)], self.w, self.l, self.lvt)


def end_region(l):
    return max(0.40 - l / 2, 0.14) + 0.145


def inner_region(l):
    return 2 * max(0.40 - l / 2, 0.14)


def device_width(device):
    count = len(device.gates)
    return 2 * end_region(device.l) + (count - 1) * inner_region(device.l) + count * device.l


# Channel tracks, bottom to top: nets of the NMOS row low, of the PMOS row high. Grounded
# shields (None) between all tracks give both nets of a pair the same neighbours. The first
# extracted cut, unshielded and with shared diffusion in the feet, tripped 20 mV off balance
# at code 16.
TRACKS = [None, "inp", None, "inn", None, "sa", None, "sb", None, "clk", None, "fb", None, "fa",
          None, "outp", None, "outn", None]
PAIRS = [("fa", "fb"), ("sa", "sb"), ("inp", "inn"), ("outp", "outn")]

# Latch PMOS sources are joined in place, next to each other. They stay off the channel
# because the trip point moved 6 mV per fF of difference between them.
LOCAL = ("tp", "tn")
TRACK_PITCH = 0.46
TRACK_HEIGHT = 0.30

stubs = []


def draw_device(device, x0, edge_y, nmos):
    """Device with its channel-side edge at edge_y; returns (net, x, is_gate, low, high) stubs."""
    w, l = device.w, device.l
    y0, y1 = (edge_y - w, edge_y) if nmos else (edge_y, edge_y + w)
    x1 = x0 + device_width(device)
    box("diff", x0, y0, x1, y1)
    if device.lvt:
        box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    result = []
    x = x0
    for position, net in enumerate(device.regions):
        end = position in (0, len(device.regions) - 1)
        width = end_region(l) if end else inner_region(l)
        if position == 0:
            contact_x = x + 0.145
        elif end:
            contact_x = x + width - 0.145
        else:
            contact_x = x + width / 2
        bottom, top_edge = cut_column("licon", 0.17, 0.34, contact_x, y0 + 0.06, y1 - 0.06)
        box("li", contact_x - 0.085, bottom - 0.08, contact_x + 0.085, top_edge + 0.08)
        cut_column("mcon", 0.17, 0.36, contact_x, bottom, top_edge)
        result.append((net, contact_x, False, bottom - 0.06, top_edge + 0.06))
        x += width
        if position < len(device.gates):
            gate_x = x + l / 2
            pad_half = max(l / 2, 0.135)
            if nmos:
                box("poly", x, y0 - 0.13, x + l, y1 + 0.2)
                box("poly", gate_x - pad_half, y1 + 0.2, gate_x + pad_half, y1 + 0.53)
                contact_y = y1 + 0.365
            else:
                box("poly", x, y0 - 0.2, x + l, y1 + 0.13)
                box("poly", gate_x - pad_half, y0 - 0.53, gate_x + pad_half, y0 - 0.2)
                contact_y = y0 - 0.365
            square("licon", gate_x, contact_y, 0.17)
            square("mcon", gate_x, contact_y, 0.17)
            box("li", gate_x - 0.085, contact_y - 0.185, gate_x + 0.085, contact_y + 0.185)
            box("npc", gate_x - 0.185, contact_y - 0.185, gate_x + 0.185, contact_y + 0.185)
            result.append((device.gates[position], gate_x, True, contact_y - 0.145,
                           contact_y + 0.145))
            x += l
    return result


def place_row(devices, gaps, edge_y, nmos):
    widths = [device_width(device) for device in devices]
    total = sum(widths) + sum(gaps)
    x = AXIS_X - total / 2
    for number, device in enumerate(devices):
        for stub in draw_device(device, x, edge_y, nmos):
            stubs.append((nmos,) + stub)
        x += widths[number] + (gaps[number] if number < len(gaps) else 0)
    return AXIS_X - total / 2, x


latch_n = Device(["vss", "outp"], ["outn"], 1.5, 0.5, lvt=True)
reset_a = Device(["outp", "vss"], ["fa"], 1.5, 0.5)
input_a = Device(["fa", "sa"], ["inp"], 2.0, 1.0)
input_b = Device(["fb", "sb"], ["inn"], 2.0, 1.0)
# feet as four islands, so that sa and sb have the same diffusion
foot_a = Device(["vss", "sa"], ["clk"], 5.0, 0.15)
foot_b = Device(["sb", "vss"], ["clk"], 5.0, 0.15)
nmos_row = [latch_n, reset_a, input_a, input_b, foot_a, foot_b,
            foot_b.mirrored(False), foot_a.mirrored(False),
            input_b.mirrored(False), input_a.mirrored(False),
            reset_a.mirrored(True), latch_n.mirrored(True)]
nmos_gaps = [0.9, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.9]

latch_p = Device(["outp", "tp"], ["outn"], 4.6, 0.5, lvt=True)
supply_a = Device(["tp", "vdd"], ["fa"], 4.6, 0.5, lvt=True)
precharge_a = Device(["vdd", "fa"], ["clk"], 2.0, 0.15)
# the equaliser sits on the axis, so sa and sb each get one end of it
equaliser = Device(["sa", "sb"], ["clk"], 0.42, 0.35, lvt=True)
pmos_row = [latch_p, supply_a, precharge_a, equaliser,
            precharge_a.mirrored(True), supply_a.mirrored(True), latch_p.mirrored(True)]
pmos_gaps = [0.9, 0.6, 0.6, 0.6, 0.6, 0.9]

CORE_TOP = -5.0
# vertical plan of the core, from the top
NTAP_Y = CORE_TOP - 1.1
PMOS_BOTTOM = NTAP_Y - 0.4 - 4.6
CHANNEL_TOP = PMOS_BOTTOM - 0.8
CHANNEL_BOTTOM = CHANNEL_TOP - (len(TRACKS) - 1) * TRACK_PITCH - TRACK_HEIGHT
NMOS_TOP = CHANNEL_BOTTOM - 0.8
NMOS_BOTTOM = NMOS_TOP - 5.0
RAIL_VSS = NMOS_BOTTOM - 1.0


def track_y(net):
    bottom = CHANNEL_BOTTOM + TRACKS.index(net) * TRACK_PITCH
    return bottom, bottom + TRACK_HEIGHT


def track_centre(net):
    bottom, top_edge = track_y(net)
    return (bottom + top_edge) / 2


nmos_span = place_row(nmos_row, nmos_gaps, NMOS_TOP, True)
pmos_span = place_row(pmos_row, pmos_gaps, PMOS_BOTTOM, False)
core_left = min(nmos_span[0], pmos_span[0]) - 1.0
core_right = max(nmos_span[1], pmos_span[1]) + 1.0

# implants, wells and threshold layers
box("nsdm", nmos_span[0] - 0.125, NMOS_BOTTOM - 0.125, nmos_span[1] + 0.125, NMOS_TOP + 0.125)
box("psdm", pmos_span[0] - 0.125, PMOS_BOTTOM - 0.125, pmos_span[1] + 0.125,
    PMOS_BOTTOM + 4.6 + 0.125)
box("nwell", core_left, PMOS_BOTTOM - 0.7, core_right, CORE_TOP)

# rails with their taps, out to the buses at the left edge
box("tap", core_left + 0.2, RAIL_VSS + 0.095, core_right - 0.2, RAIL_VSS + 0.505)
box("psdm", core_left + 0.075, RAIL_VSS - 0.03, core_right - 0.075, RAIL_VSS + 0.63)
box("li", core_left + 0.2, RAIL_VSS + 0.13, core_right - 0.2, RAIL_VSS + 0.47)
cut_row("licon", 0.17, 0.5, RAIL_VSS + 0.3, core_left + 0.3, core_right - 0.3)
cut_row("mcon", 0.17, 0.5, RAIL_VSS + 0.3, core_left + 0.3, core_right - 0.3)
box("met1", -0.1, RAIL_VSS, core_right - 0.2, RAIL_VSS + 0.6)

box("tap", core_left + 0.2, NTAP_Y + 0.4, core_right - 0.2, NTAP_Y + 0.81)
box("nsdm", core_left + 0.075, NTAP_Y + 0.275, core_right - 0.075, NTAP_Y + 0.935)
box("li", core_left + 0.2, NTAP_Y + 0.435, core_right - 0.2, NTAP_Y + 0.775)
cut_row("licon", 0.17, 0.5, NTAP_Y + 0.605, core_left + 0.3, core_right - 0.3)
cut_row("mcon", 0.17, 0.5, NTAP_Y + 0.605, core_left + 0.3, core_right - 0.3)
box("met1", -0.1, NTAP_Y + 0.305, core_right - 0.2, NTAP_Y + 0.905)

via1(0.13 + ROW_NETS.index("vss") * BUS_PITCH, RAIL_VSS + 0.3)
via1(0.13 + ROW_NETS.index("vdd") * BUS_PITCH, NTAP_Y + 0.605)
for line in range(len(ROW_NETS)):
    x = line * BUS_PITCH
    bottom = RAIL_VSS + 0.14 if line == 0 else (NTAP_Y + 0.445 if line == 6 else -1.0)
    box("met2", x, bottom, x + 0.26, ARRAY_Y + (ROWS - 1) * PITCH_Y + 3.0)

# stubs: S/D and gates to their track, supplies to their rail
spans = {}
local = {}
for nmos, net, x, is_gate, low, high in stubs:
    if net in LOCAL:
        local.setdefault(net, []).append((x, low, high))
        continue
    if net == "vss":
        box("met1", x - 0.13, RAIL_VSS + 0.3, x + 0.13, high)
        continue
    if net == "vdd":
        box("met1", x - 0.13, low, x + 0.13, NTAP_Y + 0.6)
        continue
    centre = track_centre(net)
    if nmos:
        box("met1", x - 0.13, low, x + 0.13, centre + 0.16)
    else:
        box("met1", x - 0.13, centre - 0.16, x + 0.13, high)
    near = [other for other in spans.get(net, []) if abs(other - x) < 0.40]
    if near:
        # a stub from the other row lands next to this one: join them, one via
        box("met1", min(near[0], x) - 0.13, centre - 0.16, max(near[0], x) + 0.13, centre + 0.16)
    else:
        square("via", x, centre, 0.15)
    spans.setdefault(net, []).append(x)

# array nodes down into the channel
fa_drop = ARRAY_X + 5 * PITCH_X + 0.6
fb_drop = ARRAY_X + 4 * PITCH_X + 2.19
square("via3", fa_drop, (FA_BUS[0] + FA_BUS[1]) / 2, 0.2)
box("met3", fa_drop - 0.2, track_y("fa")[0] - 0.05, fa_drop + 0.2, FA_BUS[1] - 0.1)
square("via3", fb_drop, -3.0, 0.2)
box("met4", fb_drop - 0.59, -3.2, fb_drop + 0.59, FB_PAD_Y)
box("met3", fb_drop - 0.2, track_y("fb")[0] - 0.05, fb_drop + 0.2, -2.8)
for net, x in (("fa", fa_drop), ("fb", fb_drop)):
    bottom, top_edge = track_y(net)
    square("via2", x, (bottom + top_edge) / 2, 0.2)
    spans[net].append(x)

for net, ends in local.items():
    box("met1", min(end[0] for end in ends) - 0.13, max(end[1] for end in ends),
        max(end[0] for end in ends) + 0.13, min(end[2] for end in ends))

# paired tracks run over the same span
for first, second in PAIRS:
    joined = spans[first] + spans[second]
    spans[first] = spans[second] = [min(joined), max(joined)]
for net, xs in spans.items():
    bottom, top_edge = track_y(net)
    box("met2", min(xs) - 0.13 - 0.085, bottom, max(xs) + 0.13 + 0.085, top_edge)

# shields, tied to ground at the channel's left end
shield_x = core_left + 0.3
shield_right = max(max(xs) for xs in spans.values()) + 0.215
for number, net in enumerate(TRACKS):
    if net is None:
        bottom = CHANNEL_BOTTOM + number * TRACK_PITCH
        box("met2", shield_x - 0.16, bottom, shield_right, bottom + TRACK_HEIGHT)
        square("via", shield_x, bottom + TRACK_HEIGHT / 2, 0.15)
top_shield = CHANNEL_BOTTOM + (len(TRACKS) - 1) * TRACK_PITCH + TRACK_HEIGHT / 2
box("met1", shield_x - 0.13, RAIL_VSS + 0.3, shield_x + 0.13, top_shield + 0.16)

# ---------------------------------------------------------------- ports

for net in ("inp", "inn", "clk", "outp", "outn"):
    bottom, top_edge = track_y(net)
    x = max(spans[net]) + 0.215
    box("met2", x - 0.5, bottom, x + 0.6, top_edge)
    pin("met2", net, x, bottom, x + 0.6, top_edge)
for line, net in enumerate(ROW_NETS):
    x = line * BUS_PITCH
    if net == "vss":
        pin("met1", net, 0.0, RAIL_VSS, 1.0, RAIL_VSS + 0.6)
    elif net == "vdd":
        pin("met1", net, 0.0, NTAP_Y + 0.305, 1.0, NTAP_Y + 0.905)
    else:
        pin("met2", net, x, -0.6, x + 0.26, -0.1)

bounds = top.dbbox()
top.shapes(index["boundary"]).insert(bounds)


def check_stubs():
    """Stubs of the two rows that reach the channel from opposite sides must not touch."""
    clashes = []
    down = [stub for stub in stubs if stub[0] and stub[1] not in ("vss", "vdd")]
    up = [stub for stub in stubs if not stub[0] and stub[1] not in ("vss", "vdd") + LOCAL]
    for low_stub in down:
        for high_stub in up:
            if abs(low_stub[2] - high_stub[2]) >= 0.40 or low_stub[1] == high_stub[1]:
                continue
            if track_centre(low_stub[1]) + 0.16 + 0.14 > track_centre(high_stub[1]) - 0.16 + 1e-6:
                clashes.append((low_stub[1], high_stub[1], round(low_stub[2], 3)))
    return clashes


def write_png(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 800, 700)


if __name__ == "__main__":
    clashes = check_stubs()
    if clashes:
        sys.exit(f"channel stubs clash: {clashes}")
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    if "--png" in sys.argv:
        write_png(PNG)
    print(f"{GDS}: {bounds.width():.1f} x {bounds.height():.1f} um")
