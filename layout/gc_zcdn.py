#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gc_zcdn.py -- drawn layout of the switch zero-crossing comparator
# ----------------------------------------------------------------------------

import heapq
import os
import sys

import klayout.db as db

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "gds", "sg13g2_stdcell.gds")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ----------------------------------------------------------------------------
# Layers and grid
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0),     "GatPoly": (5, 0),   "Cont": (6, 0),      "pSD": (14, 0),
    "Metal1": (8, 0),    "Via1": (19, 0),     "Metal2": (10, 0),   "Via2": (29, 0),
    "Metal3": (30, 0),   "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),     "Metal4": (50, 0),   "Via4": (66, 0),     "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

PITCH_X = 0.48      # Metal2 tracks of the kit cells
PITCH_Y = 0.42      # Metal3 tracks of the kit cells
VIA = 0.19
WIRE_M2 = 0.21      # 0.20 misses the Metal2 area rule on a one-track jumper
WIRE_M3 = 0.20

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gc_zcdn")


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def node_xy(node):
    return node[0] * PITCH_X, node[1] * PITCH_Y


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


# ----------------------------------------------------------------------------
# Pins and their nodes
# ----------------------------------------------------------------------------

pins = {}           # net -> list of (node, layer index)
reserved = {}       # (layer index, node) -> net


def neighbours(layer, node):
    if layer == 0:
        return [(node[0], node[1] - 1), (node[0], node[1] + 1)]
    return [(node[0] - 1, node[1]), (node[0] + 1, node[1])]


def free_for(net, node, layer=0):
    return all(reserved.get((layer, one), net) == net for one in [node, *neighbours(layer, node)])


def add_pin(net, node, layer=0):
    if not free_for(net, node, layer):
        raise SystemExit(f"{net} at node {node} is too close to {reserved.get((layer, node))}")
    pins.setdefault(net, []).append((node, layer))
    reserved[(layer, node)] = net


def via1_at(node, upright=True):
    x, y = node_xy(node)
    square("Via1", x, y, VIA)
    if upright:
        rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        rect("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect("Metal2", x - WIRE_M2 / 2, y - 0.145, x + WIRE_M2 / 2, y + 0.145)


# ----------------------------------------------------------------------------
# MOS rows
# ----------------------------------------------------------------------------
# Every finger is its own ng=1 PCell, so that matched devices can be
# interleaved finger by finger. LVS merges the parallel fingers again. An
# NMOS row has its VSS rail below and its gate contacts above, a PMOS row the
# VDD12 rail above and the gate contacts below.

PCELL = {"nmos": "nmos", "pmos": "pmos", "hv": "nmosHV", "rppd": "rppd", "rhigh": "rhigh"}
pcells = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(PCELL[kind], "SG13_dev", params)
    return pcells[key]


def outline(cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).bbox()


def mos(kind, w, l, left, gate, right, column, row, rail_y, rail_net):
    """One finger, its left strip on a node column. Returns the column of its right strip."""
    cell = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    active, poly = outline(cell, "Activ"), outline(cell, "GatPoly")
    strips = sorted(db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged().each(),
                    key=lambda shape: shape.bbox().center().x)
    x0 = column * PITCH_X - strips[0].bbox().center().x / 1000
    y0 = row * PITCH_Y - active.center().y / 1000
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x0), um(y0))))
    upward = kind != "pmos"
    bottom, top_edge = y0 + active.bottom / 1000, y0 + active.top / 1000

    # source and drain strips, to a node or to the rail
    strip_left = column * PITCH_X
    strip_right = x0 + strips[-1].bbox().center().x / 1000
    right_column = int(round(strip_right / PITCH_X))
    for net, strip, strip_column, outward in ((left, strip_left, column, -0.25), (right, strip_right, right_column, 0.25)):
        if net == rail_net:
            far = bottom + 0.1 if upward else top_edge - 0.1
            rect("Metal1", strip - 0.08, far, strip + 0.08, rail_y)
            continue
        node = (strip_column, row)
        x, y = node_xy(node)
        # The pad reaches outward too, so that a narrow device keeps the Metal1 area.
        rect("Metal1", min(strip - 0.08, x - 0.105, x + outward), y - 0.145,
             max(strip + 0.08, x + 0.105, x + outward), y + 0.145)
        via1_at(node)
        add_pin(net, node)

    # gate contact, away from the rail
    gate_left, gate_right = x0 + poly.left / 1000, x0 + poly.right / 1000
    gate_x = (gate_left + gate_right) / 2
    gate_column = int(round(gate_x / PITCH_X))
    step = 1 if upward else -1
    edge = top_edge if upward else bottom
    gate_row = row
    while True:
        gate_row += step
        pad_y = gate_row * PITCH_Y
        clear = (pad_y - 0.15 - edge >= 0.18) if upward else (edge - pad_y - 0.15 >= 0.18)
        if clear and (gate_column not in (column, right_column) or abs(gate_row - row) >= 3):
            break
    pad_x, pad_y = node_xy((gate_column, gate_row))
    poly_far = pad_y + 0.15 * step
    rect("GatPoly", gate_left, edge, gate_right, poly_far)
    rect("GatPoly", min(gate_left, pad_x - 0.15), pad_y - 0.15, max(gate_right, pad_x + 0.15), pad_y + 0.15)
    square("Cont", pad_x, pad_y, 0.16)
    square("Metal1", pad_x, pad_y, 0.31)
    via1_at((gate_column, gate_row))
    add_pin(gate, (gate_column, gate_row))
    return right_column


def fingers(name, count, w, l, left, gate, right):
    return [(name, w / count, l, left, gate, right)] * count


def dummy(w, l):
    return ("dummy", w, l, "VSS", "VSS", "VSS")


def interleave(pattern, first, second):
    """Fingers of two devices in the order of a pattern such as 'ABBA'."""
    firsts, seconds = iter(first), iter(second)
    return [next(firsts) if letter == "A" else next(seconds) for letter in pattern]


def place_row(kind, devices, start, row, rail_y, rail_net):
    column = start
    for device in devices:
        _, w, l, left, gate, right = device
        column = mos(kind, w, l, left, gate, right, column, row, rail_y, rail_net) + 2
    return column


def rail(kind, x1, x2, y, inset=0.1, skip=(0.0, 0.0)):
    """Metal1 rail over a substrate or well tap, drawn as the kit cells draw theirs."""
    rect("Metal1", x1, y - 0.22, x2, y + 0.22)
    rect("Activ", x1 + inset, y - 0.15, x2 - inset, y + 0.15)
    if kind != "pmos":
        rect("pSD", x1 + inset - 0.07, y - 0.18, x2 - inset + 0.07, y + 0.18)
    x = x1 + inset + 0.1
    while x + 0.16 <= x2 - inset - 0.07:
        if not skip[0] < x + 0.08 < skip[1]:
            rect("Cont", x, y - 0.08, x + 0.16, y + 0.08)
        x += 0.36


# Rows from the bottom: pass devices, the input pair in two rows, the gain
# stages and tails, the PMOS devices and, above their rail, the kit cells.
# VXS stays in the lowest row, away from every high-impedance node.
ROW_HV,    RAIL_HV    = 7,  0.84
ROW_PAIR1, RAIL_PAIR1 = 25, 7.14
ROW_PAIR2, RAIL_PAIR2 = 43, 14.70
ROW_MISC,  RAIL_MISC  = 61, 22.26
ROW_PMOS,  RAIL_PMOS  = 76, 34.02
KIT_TOP = RAIL_PMOS + 3.78

# Input pair in two rows, crossed, so that xm1 and xm2 share one centroid.
# xnk and its dummy load xnkd, and xng, take the row ends.
xm1 = fingers("xm1", 10, 50, 3, "X1", "G", "P")
xm2 = fingers("xm2", 10, 50, 3, "X2", "G", "N")
PAIR1 = ([dummy(5, 3), ("xnk", 2.5, 3, "K", "G", "P")]
         + interleave("ABBAABBAAB", xm1[:5], xm2[:5])
         + [("xnkd", 2.5, 3, "VDD12", "G", "N"), dummy(5, 3)])
PAIR2 = ([dummy(5, 3), ("xng", 5, 3, "G", "G", "R")]
         + interleave("BAABBAABBA", xm1[5:], xm2[5:])
         + [dummy(5, 3), dummy(5, 3)])

# Pass devices, interleaved. VXS reaches only the drains of xsp.
HV = ([("xsr", 3, 0.6, "VSS", "VDD12", "R"), dummy(3, 0.6)]
      + interleave("ABBAABBAABBAABBAABBA", fingers("xsp", 10, 30, 0.6, "VXS", "VDD12", "P"),
                   fingers("xsn", 10, 30, 0.6, "VSS", "VDD12", "N"))
      + [dummy(3, 0.6)])

# The signal path sits at the right end of its rows, next to the loads:
# cascodes, second stage, xos and the third stage, and above them xsa, xsb,
# the third-stage mirror, xo and the kit cells. O2 is pulled down by 1 uA
# alone, so xos, xo and xol stay together.
MISC = (fingers("xnt", 1, 4, 1, "VSS", "GT", "GT") + fingers("xmt", 6, 24, 1, "VSS", "GT", "T")
        + fingers("xmt3", 3, 12, 1, "VSS", "GT", "T3") + fingers("xngc", 1, 5, 0.5, "G", "GC", "GC")
        + [dummy(5, 0.5)]
        + interleave("ABBA", fingers("xc1", 2, 10, 0.5, "X1", "GC", "D1"), fingers("xc2", 2, 10, 0.5, "X2", "GC", "D2"))
        + [dummy(5, 0.5), dummy(2, 1)]
        + interleave("ABBA", fingers("xn2a", 2, 4, 1, "T", "D1", "E2"), fingers("xn2b", 2, 4, 1, "T", "D2", "E1"))
        + [dummy(2, 1)]
        + fingers("xos", 1, 4, 1, "VSS", "GT", "O2")
        + [("xn3a", 1, 0.3, "T3", "E2", "L"), ("xn3b", 1, 0.3, "T3", "E1", "O")])

PMOS = (fingers("xp0", 5, 5, 2, "VDD12", "IB", "IB") + fingers("xpg", 1, 1, 2, "VDD12", "IB", "GC")
        + fingers("xpt", 1, 1, 2, "VDD12", "IB", "GT") + fingers("xpk", 2, 2, 2, "VDD12", "IB", "K")
        + [("xpha", 0.4, 3, "VDD12", "IB", "HA"), ("xphb", 0.15, 8, "VDD12", "IB", "HB"),
           ("xsa", 0.3, 0.13, "HA", "ZCN", "D1"), ("xsb", 0.3, 0.13, "HB", "ZC", "D2"),
           ("xl1", 1, 0.3, "VDD12", "L", "L"), ("xl2", 1, 0.3, "VDD12", "L", "O"),
           ("xo", 2, 0.13, "VDD12", "O", "O2")])

START = 8
ends = {
    "hv": place_row("hv", HV, START, ROW_HV, RAIL_HV, "VSS"),
    "pair1": place_row("nmos", PAIR1, START, ROW_PAIR1, RAIL_PAIR1, "VSS"),
    "pair2": place_row("nmos", PAIR2, START, ROW_PAIR2, RAIL_PAIR2, "VSS"),
    "misc": place_row("nmos", MISC, START, ROW_MISC, RAIL_MISC, "VSS"),
    "pmos": place_row("pmos", PMOS, START, ROW_PMOS, RAIL_PMOS, "VDD12"),
}

# ----------------------------------------------------------------------------
# Rails, wells and thick oxide
# ----------------------------------------------------------------------------

kit = db.Layout()
kit.read(STDCELL_GDS)

CELLS = [
    # name   cell              pins
    ("x1",  "sg13g2_buf_4",   {"X": "ZC", "A": "ZCI"}),
    ("x2",  "sg13g2_inv_1",   {"Y": "ZCN", "A": "ZCI"}),
    ("xik", "sg13g2_inv_1",   {"Y": "DIODE", "A": "K"}),
    ("xl3", "sg13g2_nor2_1",  {"Y": "HOLDN", "A": "DIODE", "B": "HOLD"}),
    ("xzc", "sg13g2_nor3_1",  {"Y": "ZCI", "A": "OL", "B": "HOLD", "C": "DIODE"}),
    ("xl4", "sg13g2_nor2_1",  {"Y": "HOLD", "A": "OL", "B": "HOLDN"}),
    ("xol", "sg13g2_inv_1",   {"Y": "OL", "A": "O2"}),
]
kit_width = sum(db.Region(kit.cell(cell_name).begin_shapes_rec(kit.layer(189, 4))).bbox().width() / 1000
                for _, cell_name, _ in CELLS)
KIT_COLUMN = ends["pmos"] - int(round(kit_width / PITCH_X))
kit_left = KIT_COLUMN * PITCH_X

for y, row in ((RAIL_HV, "hv"), (RAIL_PAIR1, "pair1"), (RAIL_PAIR2, "pair2"), (RAIL_MISC, "misc")):
    rail("nmos", 0.0, ends[row] * PITCH_X, y)
    via1_at((2, int(round(y / PITCH_Y))), upright=False)
    add_pin("VSS", (2, int(round(y / PITCH_Y))))

# The thick oxide is one block over the pass devices, their rail and their gate
# contacts, because the PCells' own boxes are closer than the TGO space.
rect("ThickGateOx", -0.6, RAIL_HV - 0.6, ends["hv"] * PITCH_X + 0.5, 5.78)

# The PMOS rail runs under the kit cells' VDD rail, which has the same shape,
# and leaves out its contacts there.
well_left, well_right = -0.6, ends["pmos"] * PITCH_X
rect("NWell", well_left, RAIL_PMOS - 4.38, well_right, RAIL_PMOS + 0.62)
rail("pmos", well_left + 0.4, well_right - 0.4, RAIL_PMOS, skip=(kit_left - 0.3, kit_left + kit_width + 0.3))
via1_at((2, int(round(RAIL_PMOS / PITCH_Y))), upright=False)
add_pin("VDD12", (2, int(round(RAIL_PMOS / PITCH_Y))))

# One implant over the PMOS row, because the PCells' own boxes of the narrow
# devices leave notches under the pSD space.
rect("pSD", START * PITCH_X - 0.5, ROW_PMOS * PITCH_Y - 1.3, (ends["pmos"] - 2) * PITCH_X + 0.5, ROW_PMOS * PITCH_Y + 1.3)

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# The row is mirrored, so that its VDD rail lies on the PMOS rail.

copies = {}
for _, cell_name, _ in CELLS:
    if cell_name not in copies:
        target = layout.create_cell(cell_name)
        target.copy_tree(kit.cell(cell_name))
        copies[cell_name] = target


def pin_nodes(cell, pin, x_offset):
    """Nodes where an upright or flat Via1 pad lies wholly inside the pin's Metal1."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
    label = None
    for text in cell.shapes(layout.layer(8, 25)).each(db.Shapes.STexts):
        if text.text_string == pin:
            label = text.text_pos
    shape = metal.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    mirror = db.Trans(db.Trans.M0, um(x_offset), um(KIT_TOP))
    shape = shape.transformed(mirror)
    box = shape.bbox()
    found = []
    for i in range(int(box.left / 1000 / PITCH_X) - 1, int(box.right / 1000 / PITCH_X) + 2):
        for j in range(int(box.bottom / 1000 / PITCH_Y) - 1, int(box.top / 1000 / PITCH_Y) + 2):
            x, y = node_xy((i, j))
            for upright, half_x, half_y in ((True, 0.105, 0.145), (False, 0.145, 0.105)):
                pad = db.Region(db.Box(um(x - half_x), um(y - half_y), um(x + half_x), um(y + half_y)))
                if (pad - shape).is_empty():
                    found.append(((i, j), upright, abs(um(x - x_offset) - label.x) + abs(um(KIT_TOP - y) - label.y)))
                    break
    return sorted(found, key=lambda one: one[2])


KIT_RAILS = (int(round(RAIL_PMOS / PITCH_Y)), int(round(KIT_TOP / PITCH_Y)))
x = kit_left
for name, cell_name, nets in CELLS:
    cell = copies[cell_name]
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, um(x), um(KIT_TOP))))
    # signal pins keep off the rail rows
    for pin, net in nets.items():
        for node, upright, _ in pin_nodes(cell, pin, x):
            if free_for(net, node) and node[1] not in KIT_RAILS:
                via1_at(node, upright)
                add_pin(net, node)
                break
        else:
            raise SystemExit(f"no node for {name}/{pin}")
    x += db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox().width() / 1000

# one tap on the VSS rail, the VDD rail being the PMOS rail
via1_at((KIT_COLUMN + 1, KIT_RAILS[1]), upright=False)
add_pin("VSS", (KIT_COLUMN + 1, KIT_RAILS[1]))

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Each load is a string of straight segments, interleaved with its partner in
# the order ABBA and closed by a dummy at both ends. Straight segments merge
# in LVS, where a bent PCell would not. The rppd strings end at the bottom and
# the rhigh strings below them end at the top, both next to the second stage.
# The links between segments are left to the router.

RES_COLUMN = max(ends["misc"], ends["pmos"]) + 4
RES_PITCH = 3
ROW_RESISTORS = 53
ROW_RHIGH = 26


def resistor(kind, l, column, row, bottom_net, top_net):
    cell = pcell(kind, {"w": "0.5u", "l": f"{l}u", "b": "0"})
    x0 = column * PITCH_X - 0.25
    y0 = row * PITCH_Y + 0.28
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x0), um(y0))))
    x = column * PITCH_X
    head_top = y0 + l + 0.28
    top_row = int(round(head_top / PITCH_Y))
    rect("Metal1", x - 0.105, min(head_top, top_row * PITCH_Y) - 0.145, x + 0.105, max(head_top, top_row * PITCH_Y) + 0.145)
    for net, node_row in ((bottom_net, row), (top_net, top_row)):
        via1_at((column, node_row))
        add_pin(net, (column, node_row))


def resistor_pair(kind, l, count, pattern, first, second, row, offset, ends_on_top=False):
    """Two strings of count segments each, VDD12 at the first segment."""
    order = {"A": [], "B": []}
    for position, letter in enumerate(pattern):
        if letter in order:
            order[letter].append(position)
    ends_of = {}
    for letter, (name, end_net) in (("A", first), ("B", second)):
        for k, position in enumerate(order[letter]):
            enter = "VDD12" if k == 0 else f"{name}_{k}"
            leave = end_net if k == count - 1 else f"{name}_{k + 1}"
            ends_of[position] = (enter, leave) if (k % 2 == 0) != ends_on_top else (leave, enter)
    for position, letter in enumerate(pattern):
        bottom_net, top_net = ends_of.get(position, ("VSS", "VSS"))
        resistor(kind, l, RES_COLUMN + (offset + position) * RES_PITCH, row, bottom_net, top_net)


resistor_pair("rppd", 15, 6, "DABBAABBAABBAD", ("xr1", "D1"), ("xr2", "D2"), ROW_RESISTORS, 0)
resistor_pair("rhigh", 9.25, 4, "DABBAABBAD", ("xr4", "E2"), ("xr3", "E1"), ROW_RHIGH, 2, ends_on_top=True)

# ----------------------------------------------------------------------------
# MIM capacitors over the input pair
# ----------------------------------------------------------------------------
# The bottom plates are VSS in Metal5 and shield G and GC from the wiring
# below. Each top plate leaves through a TopMetal1 strap to a Metal5 island.

CAPS = [
    # name    side  top net  left column  bottom y
    ("xcg",  12.0, "G",     4,           8.0),
    ("xcgc",  8.0, "GC",    34,          12.0),
]
ROW_ISLAND = 51


def stack_to_metal3(node, island):
    x, y = node_xy(node)
    square("Via4", x, y, VIA)
    square("Metal4", x, y, 0.5)
    square("Via3", x, y, VIA)
    rect("Metal3", x - 0.145, y - WIRE_M3 / 2, x + 0.145, y + WIRE_M3 / 2)
    if island:
        square("Metal5", x, y, 0.9)
        square("TopVia1", x, y, 0.42)
        square("TopMetal1", x, y, 1.64)


for name, side, net, left, bottom in CAPS:
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    x0 = left * PITCH_X
    plate_top = bottom + side
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x0), um(bottom))))

    island = (left + 3, ROW_ISLAND)
    ix, iy = node_xy(island)
    stack_to_metal3(island, True)
    rect("TopMetal1", ix - 0.82, plate_top - 1.5, ix + 0.82, iy)
    add_pin(net, island, 1)

    tab = (left + int(side / PITCH_X) - 3, ROW_ISLAND - 1)
    tx, ty = node_xy(tab)
    rect("Metal5", tx - 0.3, plate_top, tx + 0.3, ty + 0.3)
    stack_to_metal3(tab, False)
    add_pin("VSS", tab, 1)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

PORTS = [("VXS", ROW_HV), ("VSS", 17), ("IB", 40), ("VDD12", 81), ("ZC", 86)]
PORT_COLUMN = -3
for net, row in PORTS:
    node = (PORT_COLUMN, row)
    x, y = node_xy(node)
    rect("Metal3", x - 0.145, y - WIRE_M3 / 2, x + 0.145, y + WIRE_M3 / 2)
    rect("Metal3.pin", x - 0.145, y - WIRE_M3 / 2, x + 0.145, y + WIRE_M3 / 2)
    top.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(db.Text(net, um(x), um(y)))
    add_pin(net, node, 1)

# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------
# Metal2 runs vertically and Metal3 horizontally on the node grid. Two nets
# never hold neighbouring nodes of one track, because their via pads would be
# closer than the metal space. Every via has a wire of its own on both sides,
# so no pad is left under the minimum metal area.

COLUMNS = range(PORT_COLUMN - 1, max(node[0] for _, node in reserved) + 3)
ROWS = range(-2, max(node[1] for _, node in reserved) + 3)
STEPS = {0: ((0, 1), (0, -1)), 1: ((1, 0), (-1, 0))}
VIA_COST = 4
BESIDE_COST = 6

# VXS is routed first, then the high-impedance nodes, and a later net pays
# extra for a node beside any of them.
QUIET = ["VXS", "D1", "D2", "E1", "E2", "G", "GC", "K", "L", "O", "X1", "X2", "P", "N", "HA", "HB"]

owner = dict(reserved)
guarded = {}
wired = set()


def sides(layer, node):
    if layer == 0:
        return [(node[0] - 1, node[1]), (node[0] + 1, node[1])]
    return [(node[0], node[1] - 1), (node[0], node[1] + 1)]


def usable(net, layer, node):
    if node[0] not in COLUMNS or node[1] not in ROWS:
        return False
    if owner.get((layer, node), net) != net:
        return False
    return all(owner.get((layer, one), net) == net for one in neighbours(layer, node))


def route(net, source, targets):
    """Cheapest path from a bare pin to the net's tree."""
    start = (source[1], source[0], False)
    queue = [(0, start)]
    cost = {start: 0}
    parent = {}
    while queue:
        spent, state = heapq.heappop(queue)
        if spent > cost.get(state, 1e9):
            continue
        layer, node, after_via = state
        if (layer, node) in targets and state != start:
            if (layer, node) in wired or not after_via:
                path = [state]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
        moves = [((layer, (node[0] + dx, node[1] + dy), False), 1) for dx, dy in STEPS[layer]]
        if state != start and not after_via:
            moves.append(((1 - layer, node, True), VIA_COST))
        for next_state, step in moves:
            if not usable(net, next_state[0], next_state[1]):
                continue
            if guarded.get(next_state[:2], net) != net:
                step += BESIDE_COST
            total = spent + step
            if total < cost.get(next_state, 1e9):
                cost[next_state] = total
                parent[next_state] = state
                heapq.heappush(queue, (total, next_state))
    return None


def draw(path):
    for (layer_a, node_a, _), (layer_b, node_b, _) in zip(path, path[1:]):
        (xa, ya), (xb, yb) = node_xy(node_a), node_xy(node_b)
        if layer_a != layer_b:
            square("Via2", xa, ya, VIA)
            rect("Metal2", xa - WIRE_M2 / 2, ya - 0.145, xa + WIRE_M2 / 2, ya + 0.145)
            rect("Metal3", xa - 0.145, ya - WIRE_M3 / 2, xa + 0.145, ya + WIRE_M3 / 2)
        elif layer_a == 0:
            rect("Metal2", xa - WIRE_M2 / 2, min(ya, yb) - 0.145, xa + WIRE_M2 / 2, max(ya, yb) + 0.145)
        else:
            rect("Metal3", min(xa, xb) - 0.145, ya - WIRE_M3 / 2, max(xa, xb) + 0.145, ya + WIRE_M3 / 2)


def span(net):
    xs = [node[0] for node, _ in pins[net]]
    ys = [node[1] for node, _ in pins[net]]
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


for net in sorted(pins, key=lambda net: (net != "VXS", net not in QUIET, span(net), net)):
    members = [(node, layer) for node, layer in pins[net]]
    tree = {(members[0][1], members[0][0])}
    waiting = members[1:]
    while waiting:
        waiting.sort(key=lambda pin: min(abs(pin[0][0] - n[0]) + abs(pin[0][1] - n[1]) for _, n in tree))
        pin = waiting.pop(0)
        if (pin[1], pin[0]) in tree:
            continue
        path = route(net, pin, tree)
        if path is None:
            raise SystemExit(f"cannot route {net} from {pin}")
        draw(path)
        for layer, node, _ in path:
            owner[(layer, node)] = net
            tree.add((layer, node))
            wired.add((layer, node))
            if net in QUIET:
                for side in sides(layer, node):
                    guarded.setdefault((layer, side), net)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gc_zcdn.gds"
os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(target, options)
box = top.bbox()
print(f"gc_zcdn: {box.width() / 1000:.2f} um x {box.height() / 1000:.2f} um, written to {target}")
