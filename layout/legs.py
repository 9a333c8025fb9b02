# Leg array layout

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "legs.gds"

# Layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
HVI = (75, 20)
ISOSUB = (81, 53)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVNTM = (125, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# Cut sizes, spacings and least enclosures (um)
CUT = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
    VIA4: (0.80, 0.80),
}
ENCLOSURE = {VIA1: 0.09, VIA2: 0.09, VIA3: 0.1, VIA4: 0.32}

# Sub-leg devices
SWITCH_WIDTH = {"p": 6.2, "n": 2.05}
GATE_LENGTH = 0.5
RES_WIDTH = 2.85
RES_LENGTH = 37.0

# Column and row plan
PITCH = 4.8
RES_CENTRE = 22.0
FET_CENTRE = 49.12
TAP_RAIL = (0.3, 1.1)
PAD_STRAP = (1.45, 4.1)
CHANNEL_STRAP = (1.45, 8.0)
ROW_PITCH = 65.5

BASE_LSB = 12
BITS = 5
GROUPS = ["base"] + [f"b{bit}" for bit in range(BITS)]
# Bus order from the source rail up, so that no two long buses run side by side
BUS_ORDER = ["base", "b0", "b4", "b1", "b3", "b2"]
GATE_PREFIX = {"main_p": "gp", "main_n": "gn", "rpu1": "r1g", "rpu2": "r2g", "rpd": "rdg"}

# Block plan
CHANNEL = 30.0
PU_ROWS = ["main", "main", "rpu1", "rpu2", "main", "main"]
PD_ROWS = [None, "main", "main", "rpd", "main", "main"]


def snap(value):
    return round(value / 0.005) * 5


def unit(value):
    return snap(value) / 1000


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYOUT.layer(*layer)).insert(
        db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def label(cell, layer, x, y, text):
    cell.shapes(LAYOUT.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(db.Vector(snap(x), snap(y)))))


def cuts(cell, layer, x1, y1, x2, y2, margin=None):
    # Fill a region with a centred array of cuts
    size, space = CUT[layer]
    margin = ENCLOSURE.get(layer, 0.0) if margin is None else margin
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-9) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-9) + 1)
    x0 = unit((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
    y0 = unit((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
    for i in range(columns):
        for j in range(rows):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def line_cuts(cell, layer, x1, y1, x2, y2):
    # Cuts along a strip as wide as one cut, at the least pitch
    cuts(cell, layer, x1, y1, x2, y2, margin=0.0)


def stack(cell, x1, y1, x2, y2, bottom, top):
    # Via stack with landings from one metal to another
    metals = [MET1, MET2, MET3, MET4, MET5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for index in range(metals.index(bottom), metals.index(top)):
        box(cell, metals[index], x1, y1, x2, y2)
        box(cell, metals[index + 1], x1, y1, x2, y2)
        cuts(cell, vias[index], x1, y1, x2, y2)


def guard_ring(cell, kind, half_x, half_y):
    # Tap ring with licons and li, band 0.29 wide as the kit generator draws it
    inner_x, inner_y = half_x - 0.29, half_y - 0.29
    implant = NSDM if kind == "n" else PSDM
    for x1, y1, x2, y2 in [(-half_x, -half_y, half_x, -inner_y), (-half_x, inner_y, half_x, half_y),
                           (-half_x, -inner_y, -inner_x, inner_y), (inner_x, -inner_y, half_x, inner_y)]:
        box(cell, TAP, x1, y1, x2, y2)
    ring_x, ring_y = half_x - 0.06, half_y - 0.06
    for x1, y1, x2, y2 in [(-ring_x, -ring_y, ring_x, -ring_y + 0.17), (-ring_x, ring_y - 0.17, ring_x, ring_y),
                           (-ring_x, -ring_y, -ring_x + 0.17, ring_y), (ring_x - 0.17, -ring_y, ring_x, ring_y)]:
        box(cell, LI, x1, y1, x2, y2)
    line_cuts(cell, LICON, -0.6, -ring_y, 0.6, -ring_y + 0.17)
    line_cuts(cell, LICON, -0.6, ring_y - 0.17, 0.6, ring_y)
    line_cuts(cell, LICON, -ring_x, -ring_y + 0.45, -ring_x + 0.17, ring_y - 0.45)
    line_cuts(cell, LICON, ring_x - 0.17, -ring_y + 0.45, ring_x, ring_y - 0.45)
    grow = 0.125
    for x1, y1, x2, y2 in [(-half_x - grow, -half_y - grow, half_x + grow, -inner_y + grow),
                           (-half_x - grow, inner_y - grow, half_x + grow, half_y + grow),
                           (-half_x - grow, -half_y - grow, -inner_x + grow, half_y + grow),
                           (inner_x - grow, -half_y - grow, half_x + grow, half_y + grow)]:
        box(cell, implant, x1, y1, x2, y2)
    return ring_x


def switch(cell, kind, dummy):
    # Thick-oxide switch, gate vertical, source left and drain right
    width = SWITCH_WIDTH[kind]
    h = width / 2
    yc = FET_CENTRE
    device = LAYOUT.create_cell(f"switch_{kind}{'_dummy' if dummy else ''}")
    box(device, DIFF, -0.54, -h, 0.54, h)
    box(device, POLY, -GATE_LENGTH / 2, -h - 0.485, GATE_LENGTH / 2, h + 0.485)
    box(device, PSDM if kind == "p" else NSDM, -0.665, -h - 0.125, 0.665, h + 0.125)
    if kind == "n":
        box(device, HVNTM, -0.725, -h - 0.185, 0.725, h + 0.185)

    # Source and drain contacts
    for sign in (-1, 1):
        x1, x2 = sorted((sign * 0.31, sign * 0.48))
        line_cuts(device, LICON, x1, -h + 0.06, x2, h - 0.06)
        box(device, LI, x1, -h - 0.02, x2, h + 0.02)
        line_cuts(device, MCON, x1, -h + 0.1, x2, h - 0.1)
        m1, m2 = sorted((sign * 0.28, sign * 0.51))
        box(device, MET1, m1, -h, m2, h)

    # Gate contact on top
    gate_y = h + 0.32
    box(device, NPC, -0.185, gate_y - 0.185, 0.185, gate_y + 0.185)
    box(device, LICON, -0.085, gate_y - 0.085, 0.085, gate_y + 0.085)
    box(device, LI, -0.25, gate_y - 0.085, 0.25, gate_y + 0.085)
    box(device, MCON, -0.085, gate_y - 0.085, 0.085, gate_y + 0.085)
    box(device, MET1, -0.23, gate_y - 0.16, 0.23, gate_y + 0.16)
    box(device, VIA1, -0.075, gate_y - 0.075, 0.075, gate_y + 0.075)

    # Body ring tied to the source by li
    ring_x = guard_ring(device, "n" if kind == "p" else "p", 1.21, h + 1.155)
    bridges = [-h / 2, 0.0, h / 2] if kind == "p" else [0.0]
    for y in bridges:
        box(device, LI, -ring_x, y - 0.085, -0.31, y + 0.085)
        if dummy:
            box(device, LI, 0.31, y - 0.085, ring_x, y + 0.085)
    line_cuts(device, MCON, -ring_x, -h - 0.9, -ring_x + 0.17, h + 0.9)
    box(device, MET1, -ring_x - 0.03, -h - 1.125, -ring_x + 0.2, h + 2.0)

    # Wells and thick oxide, full pitch wide so that neighbours merge
    if kind == "p":
        box(device, NWELL, -PITCH / 2, -h - 1.485, PITCH / 2, h + 1.485)
    box(device, HVI, -PITCH / 2, -h - 1.485, PITCH / 2, h + 1.485)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0, yc))))
    return h


def resistor(cell):
    # res_high_po 2.85 wide with slotted end contacts and its own tap ring
    yc = RES_CENTRE
    half = RES_LENGTH / 2
    device = LAYOUT.create_cell("res_high_po_2p85")
    w = RES_WIDTH / 2
    box(device, POLY, -w, -half - 2.08, w, half + 2.08)
    box(device, POLY_RES, -w, -half, w, half)
    box(device, RPM, -w - 0.2, -half - 2.28, w + 0.2, half + 2.28)
    box(device, NPC, -w - 0.095, -half - 2.175, w + 0.095, half + 2.175)
    box(device, PSDM, -2.2, -half - 2.855, 2.2, half + 2.855)
    for sign in (-1, 1):
        y1, y2 = sorted((sign * half, sign * (half + 2.0)))
        for x in (-1.065, -0.355, 0.355, 1.065):
            box(device, LICON, x - 0.095, y1, x + 0.095, y2)
        ly1, ly2 = sorted((sign * (half - 0.08), sign * (half + 2.08)))
        box(device, LI, -w, ly1, w, ly2)
        cuts(device, MCON, -w, ly1 + 0.05, w, ly2 - 0.05, margin=0.08)
        my1, my2 = sorted((sign * (half - 0.025), sign * (half + 2.02)))
        box(device, MET1, -w + 0.02, my1, w - 0.02, my2)

    # Tap ring, 0.17 band as drawn by the kit generator
    hx, hy = 2.075, half + 2.73
    for x1, y1, x2, y2 in [(-hx, -hy, hx, -hy + 0.17), (-hx, hy - 0.17, hx, hy),
                           (-hx, -hy, -hx + 0.17, hy), (hx - 0.17, -hy, hx, hy)]:
        box(device, TAP, x1, y1, x2, y2)
        box(device, LI, x1, y1, x2, y2)
    line_cuts(device, LICON, -hx, -hy, hx, -hy + 0.17)
    line_cuts(device, LICON, -hx, hy - 0.17, hx, hy)
    line_cuts(device, LICON, -hx, -hy + 0.34, -hx + 0.17, hy - 0.34)
    line_cuts(device, LICON, hx - 0.17, -hy + 0.34, hx, hy - 0.34)
    line_cuts(device, MCON, -hx + 0.2, -hy, hx - 0.2, -hy + 0.17)
    box(device, MET1, -hx + 0.1, -hy - 0.08, hx - 0.1, -hy + 0.25)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0, yc))))
    return yc - half - 2.02, yc - half + 0.025, yc + half - 0.025, yc + half + 2.02


def sub_leg(kind, dummy):
    # One column: resistor below, switch above, rails across the full pitch
    name = f"{'dummy' if dummy else 'leg'}_{kind}_body"
    cell = LAYOUT.create_cell(name)
    pad_low, pad_high, sw_low, sw_high = resistor(cell)
    h = switch(cell, kind, dummy)
    top = FET_CENTRE + h

    # Rails
    box(cell, MET3, -PITCH / 2, TAP_RAIL[0], PITCH / 2, TAP_RAIL[1])
    box(cell, MET3, -PITCH / 2, PAD_STRAP[0], PITCH / 2, PAD_STRAP[1])
    box(cell, MET3, -PITCH / 2, top + 1.8, PITCH / 2, top + 3.8)

    # Tap ring to tap rail
    ring_y = RES_CENTRE - RES_LENGTH / 2 - 2.645
    box(cell, MET2, -1.9, ring_y - 0.2, 1.9, ring_y + 0.2)
    line_cuts(cell, VIA1, -1.8, ring_y - 0.075, -0.2, ring_y + 0.075)
    line_cuts(cell, VIA2, 0.2, ring_y - 0.1, 1.8, ring_y + 0.1)

    # Drain down to the resistor
    box(cell, MET1, 0.28, sw_low + 0.5, 0.51, FET_CENTRE)

    # Source up to its rail
    box(cell, MET1, -1.25, top + 1.5, -0.88, top + 2.1)
    box(cell, MET2, -1.265, top + 1.6, -0.865, top + 3.2)
    box(cell, VIA1, -1.14, top + 1.725, -0.99, top + 1.875)
    box(cell, VIA2, -1.165, top + 2.7, -0.965, top + 2.9)

    gate_y = top + 0.32
    if dummy:
        # Short every terminal to the rail so that LVS drops the dummy
        box(cell, MET2, -0.185, gate_y - 0.16, 0.185, top + 3.0)
        box(cell, VIA2, -0.1, top + 2.7, 0.1, top + 2.9)
        box(cell, MET2, -1.3, pad_low, -0.5, sw_high)
        cuts(cell, VIA1, -1.3, pad_low, -0.5, pad_high)
        cuts(cell, VIA1, -1.3, sw_low, -0.5, sw_high)
    else:
        # Pad end up to the pad strap
        stack(cell, -1.385, pad_low, 1.385, pad_high, MET1, MET2)
        cuts(cell, VIA2, -1.385, pad_low, 1.385, pad_high)
        box(cell, MET2, -0.185, gate_y - 0.16, 0.185, top + 4.0)
    return cell


def gate_bus_y(group):
    h = SWITCH_WIDTH["p"] / 2
    return FET_CENTRE + h + 5.4 + 1.4 * BUS_ORDER.index(group)


def column_groups():
    # Smaller bits nearer the centre, so that short buses serve them, mirrored about the centre
    side = []
    for group in ["b1", "b2", "b3", "b4", "base"]:
        count = BASE_LSB // 2 if group == "base" else (1 << int(group[1:])) // 2
        side += [group] * count
    return list(reversed(side)) + ["b0"] + side


def trunk_offset(group):
    return (BUS_ORDER.index(group) - (len(GROUPS) - 1) / 2) * 4.0


def row(kind):
    # 43 sub-legs between two dummies, gate buses on top
    cell = LAYOUT.create_cell(f"row_{kind}")
    leg = BODIES[(kind, False)]
    dummy = BODIES[(kind, True)]
    columns = ["dummy"] + column_groups() + ["dummy"]
    width = len(columns) * PITCH
    spans = {group: [width / 2 + trunk_offset(group)] for group in GROUPS}
    for index, group in enumerate(columns):
        x = (index + 0.5) * PITCH
        body = dummy if group == "dummy" else leg
        cell.insert(db.DCellInstArray(body.cell_index(), db.DTrans(db.DVector(x, 0))))
        if group == "dummy":
            continue
        spans[group].append(x)
        y = gate_bus_y(group)
        top = FET_CENTRE + SWITCH_WIDTH[kind] / 2
        box(cell, MET2, x - 0.185, top + 3.9, x + 0.185, y + 0.185)
        box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # Buses only as long as their columns and the trunk need
    for group in GROUPS:
        y = gate_bus_y(group)
        box(cell, MET3, min(spans[group]) - 0.25, y - 0.25, max(spans[group]) + 0.25, y + 0.25)
    return cell, width


def sub_leg_cell(kind):
    # Checked sub-leg: one body with its ports labelled
    cell = LAYOUT.create_cell(f"leg_{kind}")
    cell.insert(db.DCellInstArray(BODIES[(kind, False)].cell_index(), db.DTrans()))
    top = FET_CENTRE + SWITCH_WIDTH[kind] / 2
    label(cell, MET2, 0, top + 3.5, "g")
    label(cell, MET3, 0, sum(PAD_STRAP) / 2, "pad")
    if kind == "p":
        label(cell, MET3, 0, top + 2.8, "VDDIO")
        label(cell, MET3, 0, sum(TAP_RAIL) / 2, "VSUB")
    else:
        label(cell, MET3, 0, top + 2.8, "VSS")
    return cell


def clamp_device(cell, x, y):
    # Midpoint clamp: nfet 1/0.5, drain up to mid, source and ring to VSSA
    device = LAYOUT.create_cell("clamp_n")
    h = 0.5
    box(device, DIFF, -0.54, -h, 0.54, h)
    box(device, POLY, -GATE_LENGTH / 2, -h - 0.485, GATE_LENGTH / 2, h + 0.485)
    box(device, NSDM, -0.665, -h - 0.125, 0.665, h + 0.125)
    box(device, HVNTM, -0.725, -h - 0.185, 0.725, h + 0.185)
    for sign in (-1, 1):
        x1, x2 = sorted((sign * 0.31, sign * 0.48))
        line_cuts(device, LICON, x1, -h + 0.06, x2, h - 0.06)
        box(device, LI, x1, -h - 0.02, x2, h + 0.02)
        line_cuts(device, MCON, x1, -h + 0.1, x2, h - 0.1)
        m1, m2 = sorted((sign * 0.28, sign * 0.51))
        box(device, MET1, m1, -h, m2, h)
    gate_y = h + 0.32
    box(device, NPC, -0.185, gate_y - 0.185, 0.185, gate_y + 0.185)
    box(device, LICON, -0.085, gate_y - 0.085, 0.085, gate_y + 0.085)
    box(device, LI, -0.25, gate_y - 0.085, 0.25, gate_y + 0.085)
    box(device, MCON, -0.085, gate_y - 0.085, 0.085, gate_y + 0.085)
    box(device, MET1, -0.23, gate_y - 0.16, 0.23, gate_y + 0.16)
    ring_x = guard_ring(device, "p", 1.21, h + 1.155)
    box(device, LI, -ring_x, -0.085, -0.31, 0.085)
    line_cuts(device, MCON, -ring_x, -h - 0.9, -ring_x + 0.17, h + 0.9)
    box(device, MET1, -ring_x - 0.03, -h - 1.125, -ring_x + 0.2, h + 1.125)
    box(device, HVI, -1.54, -h - 1.485, 1.54, h + 1.485)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    return h


def block():
    top = LAYOUT.create_cell("legs")
    row_p, width = row("p")
    row_n, _ = row("n")
    pad_x = (width + 4, width + 4 + CHANNEL)
    pd_x0 = pad_x[1] + 4
    vddio_x = (-4 - CHANNEL, -4)
    right_vssa = (pd_x0 + width + 2, pd_x0 + width + 6)
    vssd_x = (right_vssa[1] + 2, right_vssa[1] + 2 + CHANNEL)
    height = len(PU_ROWS) * ROW_PITCH
    source_p = (FET_CENTRE + SWITCH_WIDTH["p"] / 2 + 1.8, FET_CENTRE + SWITCH_WIDTH["p"] / 2 + 3.8)
    source_n = (FET_CENTRE + SWITCH_WIDTH["n"] / 2 + 1.8, FET_CENTRE + SWITCH_WIDTH["n"] / 2 + 3.8)

    # Collector spines on met5
    bar = (-6.0, -2.0)
    box(top, MET5, pad_x[0], 0, pad_x[1], height)
    box(top, MET5, vddio_x[0], 0, vddio_x[1], height)
    box(top, MET5, vssd_x[0], bar[0], vssd_x[1], height)

    # Ground strips on met4 in the side channels
    left_vssd = (vddio_x[0] - 4, vddio_x[0] - 2)
    left_vssa = (left_vssd[0] - 4, left_vssd[0] - 2)
    right_vssd = (vssd_x[1] + 2, vssd_x[1] + 4)
    box(top, MET4, left_vssd[0], bar[0], left_vssd[1], height)
    box(top, MET4, left_vssa[0], 2 * ROW_PITCH, left_vssa[1], 4 * ROW_PITCH)
    box(top, MET4, right_vssd[0], bar[0], right_vssd[1], height)
    box(top, MET4, right_vssa[0], 3 * ROW_PITCH, right_vssa[1], 4 * ROW_PITCH)
    for y in range(0, int(height), 40):
        stack(top, right_vssd[0], y + 10, right_vssd[1], y + 12, MET4, MET5)
        box(top, MET5, vssd_x[1] - 1, y + 10, right_vssd[1], y + 12)

    # VSSD bar joining both sides along the bottom
    box(top, MET3, left_vssd[0], bar[0], right_vssd[1], bar[1])
    stack(top, left_vssd[0], bar[0], left_vssd[1], bar[1], MET3, MET4)
    stack(top, right_vssd[0], bar[0], right_vssd[1], bar[1], MET3, MET4)
    stack(top, vssd_x[0], bar[0], vssd_x[1], bar[1], MET3, MET5)

    # Gate trunks on met4 over the centre of each side, ports at the bottom edge
    edge_left = left_vssa[0] - 3
    edge_right = right_vssd[1] + 3
    main_rows_p = [index for index, name in enumerate(PU_ROWS) if name == "main"]
    main_rows_n = [index for index, name in enumerate(PD_ROWS) if name == "main"]
    for group in GROUPS:
        suffix = "_base" if group == "base" else group[1:]
        for x0, rows, prefix in ((0, main_rows_p, "gp"), (pd_x0, main_rows_n, "gn")):
            trunk = x0 + width / 2 + trunk_offset(group)
            high = max(rows) * ROW_PITCH + gate_bus_y(group) + 0.3
            box(top, MET4, trunk - 0.2, bar[0] - 4, trunk + 0.2, high)
            label(top, MET4, trunk, bar[0] - 3.5, prefix + suffix)
            for number in rows:
                y = number * ROW_PITCH + gate_bus_y(group)
                box(top, VIA3, trunk - 0.1, y - 0.1, trunk + 0.1, y + 0.1)

    # Pull-up rows
    for number, name in enumerate(PU_ROWS):
        y0 = number * ROW_PITCH
        top.insert(db.DCellInstArray(row_p.cell_index(), db.DTrans(db.DVector(0, y0))))
        rail = (y0 + source_p[0] - 3, y0 + source_p[1])
        box(top, MET3, vddio_x[0], rail[0], 0, rail[1])
        stack(top, vddio_x[0], rail[0], vddio_x[1], rail[1], MET3, MET5)
        pad = (y0 + CHANNEL_STRAP[0], y0 + CHANNEL_STRAP[1])
        tap = (y0 + TAP_RAIL[0], y0 + TAP_RAIL[1])
        if name == "main":
            # Widen the strap only 1 um past the row end, because met3 over 3 um wide needs 0.4 um to the tap rail
            box(top, MET3, width, y0 + PAD_STRAP[0], width + 1, y0 + PAD_STRAP[1])
            box(top, MET3, width + 1, pad[0], pad_x[1], pad[1])
            stack(top, pad_x[0], pad[0], pad_x[1], pad[1], MET3, MET5)
            box(top, MET3, left_vssd[0], tap[0], 0, tap[1])
            cuts(top, VIA3, left_vssd[0], tap[0], left_vssd[1], tap[1])
        else:
            box(top, MET3, left_vssa[0], tap[0], 0, tap[1])
            cuts(top, VIA3, left_vssa[0], tap[0], left_vssa[1], tap[1])
        prefix = GATE_PREFIX["main_p" if name == "main" else name]
        for group in GROUPS:
            y = y0 + gate_bus_y(group)
            suffix = "_base" if group == "base" else group[1:]
            if name != "main":
                box(top, MET3, edge_left, y - 0.25, width / 2, y + 0.25)
                label(top, MET3, edge_left + 0.5, y, prefix + suffix)

    # Pull-down rows
    for number, name in enumerate(PD_ROWS):
        if name is None:
            continue
        y0 = number * ROW_PITCH
        top.insert(db.DCellInstArray(row_n.cell_index(), db.DTrans(db.DVector(pd_x0, y0))))
        rail = (y0 + source_n[0] - 3, y0 + source_n[1])
        pad = (y0 + CHANNEL_STRAP[0], y0 + CHANNEL_STRAP[1])
        tap = (y0 + TAP_RAIL[0], y0 + TAP_RAIL[1])
        right = pd_x0 + width
        if name == "main":
            box(top, MET3, right, rail[0], vssd_x[1], rail[1])
            stack(top, vssd_x[0], rail[0], vssd_x[1], rail[1], MET3, MET5)
            box(top, MET3, pad_x[0], pad[0], pd_x0 - 1, pad[1])
            box(top, MET3, pd_x0 - 1, y0 + PAD_STRAP[0], pd_x0, y0 + PAD_STRAP[1])
            stack(top, pad_x[0], pad[0], pad_x[1], pad[1], MET3, MET5)
            box(top, MET3, right, tap[0], right_vssd[1], tap[1])
            cuts(top, VIA3, right_vssd[0], tap[0], right_vssd[1], tap[1])
        else:
            box(top, MET3, right, rail[0], right_vssa[1], rail[1])
            cuts(top, VIA3, right_vssa[0], rail[0], right_vssa[1], rail[1])
            box(top, MET3, right, tap[0], right_vssa[1], tap[1])
            cuts(top, VIA3, right_vssa[0], tap[0], right_vssa[1], tap[1])
        prefix = GATE_PREFIX["main_n" if name == "main" else name]
        for group in GROUPS:
            y = y0 + gate_bus_y(group)
            suffix = "_base" if group == "base" else group[1:]
            if name != "main":
                box(top, MET3, pd_x0 + width / 2, y - 0.25, edge_right, y + 0.25)
                label(top, MET3, edge_right - 0.5, y, prefix + suffix)

    # ZQ stub from RPU1 into the pad channel
    y0 = PU_ROWS.index("rpu1") * ROW_PITCH
    box(top, MET3, width, y0 + PAD_STRAP[0], pad_x[0] - 1, y0 + PAD_STRAP[1])
    label(top, MET3, width + 2, y0 + sum(PAD_STRAP) / 2, "zq")

    # Midpoint across the channel on met3, with the VSSA tap rails of RPU2 and RPD joined
    y0 = PU_ROWS.index("rpu2") * ROW_PITCH
    box(top, MET3, width, y0 + PAD_STRAP[0], pd_x0, y0 + PAD_STRAP[1])
    box(top, MET3, width + 1, y0 + CHANNEL_STRAP[0], pd_x0 - 1, y0 + CHANNEL_STRAP[1])
    label(top, MET3, (width + pd_x0) / 2, y0 + sum(PAD_STRAP) / 2, "mid")
    # Keep the VSSA crossing 0.45 um below the midpoint strap, which is wide metal
    crossing = (y0 + TAP_RAIL[0], y0 + TAP_RAIL[1] - 0.1)
    box(top, MET3, width, crossing[0], pd_x0, crossing[1])

    # Shield the midpoint from the pad collector with VSSA on met4
    # The midpoint must cross the collector, which runs the channel's full height. On met4 right under it,
    # the strap coupled 18 fF onto the pad and stepped it when the replicas switched on.
    shield = (crossing[0], y0 + CHANNEL_STRAP[1] + 0.5)
    box(top, MET4, width + 1, shield[0], pd_x0 - 1, shield[1])
    cuts(top, VIA3, width + 1, crossing[0], pd_x0 - 1, crossing[1])

    # Midpoint clamp in the channel above the midpoint strap
    clamp_x = (width + pd_x0) / 2
    clamp_y = y0 + 12.0
    h = clamp_device(top, clamp_x, clamp_y)
    box(top, MET1, clamp_x + 0.28, y0 + PAD_STRAP[0] + 0.5, clamp_x + 0.51, clamp_y)
    stack(top, clamp_x - 0.2, y0 + PAD_STRAP[0] + 0.5, clamp_x + 0.9, y0 + PAD_STRAP[1] - 0.3, MET1, MET3)
    ring_left = clamp_x - 1.15
    box(top, MET1, ring_left - 1.2, clamp_y - h - 1.125, ring_left + 0.17, clamp_y - h - 0.8)
    box(top, MET1, ring_left - 1.2, y0 + TAP_RAIL[0], ring_left - 0.5, clamp_y - h - 0.8)
    stack(top, ring_left - 1.2, crossing[0], ring_left - 0.5, crossing[1], MET1, MET3)
    gate = clamp_y + h + 0.32
    box(top, MET1, clamp_x - 0.23, gate - 0.16, clamp_x + 3.0, gate + 0.16)
    box(top, MET1, clamp_x + 2.6, gate - 0.16, clamp_x + 3.0, clamp_y + 6.0)
    label(top, MET1, clamp_x + 2.8, clamp_y + 5.5, "clamp")

    # Substrate isolation over the replica rows and the clamp
    iso = db.Region()
    for x1, y1, x2, y2 in [(vddio_x[1], 2 * ROW_PITCH, width + 0.6, 4 * ROW_PITCH),
                           (width - 0.6, 3 * ROW_PITCH, pd_x0 + width + 0.6, 4 * ROW_PITCH)]:
        iso.insert(db.DBox(x1, y1, x2, y2).to_itype(LAYOUT.dbu))
    top.shapes(LAYOUT.layer(*ISOSUB)).insert(iso.merged())

    # Port labels of pad and rails
    # Put the rail ports at the centroid of the main rows that they feed
    vddio_y = sum(number * ROW_PITCH for number in main_rows_p) / len(main_rows_p) + sum(source_p) / 2
    vssd_y = sum(number * ROW_PITCH for number in main_rows_n) / len(main_rows_n) + sum(source_n) / 2
    label(top, MET5, sum(pad_x) / 2, 3 * ROW_PITCH - 10, "pad")
    label(top, MET5, sum(vddio_x) / 2, vddio_y, "VDDIO")
    label(top, MET5, sum(vssd_x) / 2, vssd_y, "VSSD")
    label(top, MET4, sum(right_vssa) / 2, 3 * ROW_PITCH + sum(source_n) / 2, "VSSA")
    return top


def main():
    global LAYOUT, BODIES
    print(f"legs: drawing {OUTPUT}")
    LAYOUT = db.Layout()
    LAYOUT.dbu = 0.001

    # Draw the sub-leg bodies and the checked cells
    BODIES = {(kind, dummy): sub_leg(kind, dummy) for kind in "pn" for dummy in (False, True)}
    for kind in "pn":
        sub_leg_cell(kind)

    # Place rows and wiring
    top = block()
    bounds = top.dbbox()
    print(f"legs: block {bounds.width():.1f} x {bounds.height():.1f} um")

    # Write GDS
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    LAYOUT.write(str(OUTPUT))
    print("legs: done")


if __name__ == "__main__":
    sys.exit(main())
