#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gc_dly.py -- drawn layout of the release delay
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
    "Activ": (1, 0),     "GatPoly": (5, 0),   "Cont": (6, 0),      "Metal1": (8, 0),
    "Via1": (19, 0),     "Metal2": (10, 0),   "Via2": (29, 0),
    "Metal3": (30, 0),   "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "Via3": (49, 0),     "Metal4": (50, 0),   "Via4": (66, 0),     "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

PITCH_X = 0.48      # Metal2 tracks of the kit cells
PITCH_Y = 0.42      # Metal3 tracks of the kit cells
VIA = 0.19
WIRE_M2 = 0.21      # 0.20 misses the Metal2 area rule on a one-track jumper
WIRE_M3 = 0.20

# Rows of nodes
ROW_NMOS = 12       # NMOS drain and source vias
ROW_PMOS = 26       # PMOS drain and source vias
ROW_CAP = 40        # capacitor plate vias

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gc_dly")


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
        raise SystemExit(f"{net} at node {node} is too close to another net")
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
# MOS devices
# ----------------------------------------------------------------------------

def mos(kind, name, w, l, left, gate, right, column, row, rail):
    """One PCell device, its left strip on a node column. The gate contact faces away from the rail."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    x0 = column * PITCH_X - 0.15
    y0 = row * PITCH_Y - w / 2
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x0), um(y0))))

    # source and drain strips, to a node or to the rail
    strip_left = x0 + 0.15
    strip_right = x0 + 0.34 + l + 0.19
    right_column = int(round(strip_right / PITCH_X))
    for net, strip, strip_column in ((left, strip_left, column), (right, strip_right, right_column)):
        if net == rail:
            far = y0 + 0.1 if kind == "nmos" else y0 + w - 0.1
            rect("Metal1", strip - 0.08, far, strip + 0.08, RAIL_Y[kind])
            continue
        node = (strip_column, row)
        x, y = node_xy(node)
        rect("Metal1", min(strip - 0.08, x - 0.105), y - 0.145, max(strip + 0.08, x + 0.105), y + 0.145)
        via1_at(node)
        add_pin(net, node)

    # gate contact: above an NMOS, below a PMOS
    gate_x = x0 + 0.34 + l / 2
    gate_column = int(round(gate_x / PITCH_X))
    step = 1 if kind == "nmos" else -1
    edge = y0 + w if kind == "nmos" else y0
    gate_row = row
    while True:
        gate_row += step
        pad_y = gate_row * PITCH_Y
        clear = (pad_y - 0.15 - edge >= 0.18) if kind == "nmos" else (edge - pad_y - 0.15 >= 0.18)
        if clear and (gate_column not in (column, right_column) or abs(gate_row - row) >= 2):
            break
    pad_x, pad_y = node_xy((gate_column, gate_row))
    poly_far = pad_y + 0.15 * step
    rect("GatPoly", gate_x - l / 2, edge, gate_x + l / 2, poly_far)
    rect("GatPoly", min(gate_x - l / 2, pad_x - 0.15), pad_y - 0.15, max(gate_x + l / 2, pad_x + 0.15), pad_y + 0.15)
    square("Cont", pad_x, pad_y, 0.16)
    square("Metal1", pad_x, pad_y, 0.31)
    via1_at((gate_column, gate_row))
    add_pin(gate, (gate_column, gate_row))
    return right_column


RAIL_Y = {"nmos": 3.78, "pmos": 13.8}

# The comparator, the fire ramp reset and the ramp source sit together under
# the 4.25 um capacitor, because the wiring of RAMP, DIODE, CMP and CMPN adds
# to small capacitances charged by microamps and lengthens the delay.
NMOS = [
    # name   w     l     left    gate     right    column
    ("xno",  1.0,  1.0,  "VSS",  "CMP",   "CMPN",  10),
    ("xnb",  1.0,  1.0,  "VSS",  "DIODE", "CMP",   16),
    ("xna",  1.0,  1.0,  "VSS",  "DIODE", "DIODE", 21),
    ("xrst", 1.0,  0.13, "VSS",  "ZCN",   "RAMP",  26),
    ("xh1",  0.5,  0.13, "HOLD", "SEL",   "C1",    30),
    ("xh2",  0.5,  0.13, "HOLD", "SELN",  "C2",    34),
    ("xr1",  0.5,  0.13, "VSS",  "RST1",  "C1",    38),
    ("xs1",  0.5,  0.13, "C1",   "Q",     "IM",    42),
    ("xs2",  0.5,  0.13, "C2",   "QN",    "IM",    47),
    ("xr2",  0.5,  0.13, "VSS",  "RST2",  "C2",    52),
]

# matched pairs side by side and drawn alike: xmb with xma, xpf with xpm
PMOS = [
    # name   w     l     left     gate    right    column
    ("xpo",  0.64, 2.0,  "VDD12", "IB",   "CMPN",   1),
    ("xpt",  0.96, 2.0,  "VDD12", "IB",   "TAIL",   9),
    ("xmb",  4.0,  0.5,  "TAIL",  "HOLD", "CMP",   17),
    ("xma",  4.0,  0.5,  "TAIL",  "RAMP", "DIODE", 22),
    ("xpf",  1.92, 8.0,  "RAMP",  "IB",   "VDD12", 27),
    ("xpm",  1.92, 8.0,  "IM",    "IB",   "VDD12", 47),
    ("xp0",  4.0,  2.0,  "IB",    "IB",   "VDD12", 67),
]

for device in NMOS:
    mos("nmos", *device, ROW_NMOS, rail="VSS")
pmos_end = max(mos("pmos", *device, ROW_PMOS, rail="VDD12") for device in PMOS)
PMOS_START = min(device[-1] for device in PMOS)

# ----------------------------------------------------------------------------
# PMOS well, tap and supply rail
# ----------------------------------------------------------------------------

well_left, well_right = PMOS_START * PITCH_X - 1.0, pmos_end * PITCH_X + 1.0
rect("NWell", well_left, 8.0, well_right, 14.4)
rect("Metal1", well_left + 0.4, RAIL_Y["pmos"] - 0.25, well_right - 0.4, RAIL_Y["pmos"] + 0.25)
rect("Activ", well_left + 0.5, RAIL_Y["pmos"] - 0.19, well_right - 0.5, RAIL_Y["pmos"] + 0.19)
x = well_left + 0.6
while x + 0.16 <= well_right - 0.57:
    rect("Cont", x, RAIL_Y["pmos"] - 0.08, x + 0.16, RAIL_Y["pmos"] + 0.08)
    x += 0.4
rail_node = (PMOS_START + 1, 33)
via1_at(rail_node, upright=False)
add_pin("VDD12", rail_node)

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

kit = db.Layout()
kit.read(STDCELL_GDS)

# The row is mirrored so that its VSS rail (y = 3.78) also serves the NMOS sources.
CELLS = [
    # name    cell               pins
    ("xfo",  "sg13g2_buf_2",   {"X": "FIRE", "A": "ARMED"}),
    ("xfn",  "sg13g2_nor2_1",  {"Y": "ARMED", "A": "CMPN", "B": "ZCN"}),
    ("xinz", "sg13g2_inv_1",   {"Y": "ZCN", "A": "ZC"}),
    ("xtie", "sg13g2_tiehi",   {"L_HI": "ONE"}),
    ("xsel", "sg13g2_dfrbp_1", {"Q": "SEL", "Q_N": "SELN", "CLK": "ZCN", "D": "Q", "RESET_B": "ONE"}),
    ("xtog", "sg13g2_dfrbp_1", {"Q": "Q", "Q_N": "QN", "CLK": "ZC", "D": "QN", "RESET_B": "ONE"}),
    ("xrs1", "sg13g2_nor2_1",  {"Y": "RST1", "A": "ZC", "B": "Q"}),
    ("xrs2", "sg13g2_nor2_1",  {"Y": "RST2", "A": "ZC", "B": "QN"}),
]
ROW_HEIGHT = 3.78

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
    mirror = db.Trans(db.Trans.M0, um(x_offset), um(ROW_HEIGHT))
    shape = shape.transformed(mirror)
    box = shape.bbox()
    found = []
    for i in range(int(box.left / 1000 / PITCH_X) - 1, int(box.right / 1000 / PITCH_X) + 2):
        for j in range(int(box.bottom / 1000 / PITCH_Y) - 1, int(box.top / 1000 / PITCH_Y) + 2):
            x, y = node_xy((i, j))
            for upright, half_x, half_y in ((True, 0.105, 0.145), (False, 0.145, 0.105)):
                pad = db.Region(db.Box(um(x - half_x), um(y - half_y), um(x + half_x), um(y + half_y)))
                if (pad - shape).is_empty():
                    found.append(((i, j), upright, abs(um(x - x_offset) - label.x) + abs(um(ROW_HEIGHT - y) - label.y)))
                    break
    return sorted(found, key=lambda one: one[2])


x = 0.0
for name, cell_name, nets in CELLS:
    cell = copies[cell_name]
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, um(x), um(ROW_HEIGHT))))
    # signal pins keep off the rail rows
    for pin, net in nets.items():
        for node, upright, _ in pin_nodes(cell, pin, x):
            if free_for(net, node) and node[1] not in (0, 9):
                via1_at(node, upright)
                add_pin(net, node)
                break
        else:
            raise SystemExit(f"no node for {name}/{pin}")
    x += db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox().width() / 1000

# one tap on each rail of the row
via1_at((1, 9), upright=False)
add_pin("VSS", (1, 9))
via1_at((1, 0), upright=False)
add_pin("VDD12", (1, 0))

# ----------------------------------------------------------------------------
# MIM capacitors over the devices
# ----------------------------------------------------------------------------
# The bottom plates are VSS in Metal5 and shield the top plates from the logic
# below. Each top plate leaves through a TopMetal1 strap to a Metal5 island.

CAPS = [
    # name   side   top net  left column  island column  island row  tab
    ("xcf", 4.25,  "RAMP",  21,          27,            22,         8),
    ("xc1", 14.0,  "C1",    34,          37,            ROW_CAP,    27),
    ("xc2", 14.0,  "C2",    67,          69,            ROW_CAP,    27),
]
PLATE_TOP = 15.0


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


for name, side, net, left, island_column, island_row, tab_offset in CAPS:
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    x0 = left * PITCH_X
    plate_top = PLATE_TOP
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x0), um(plate_top - side))))

    # top plate strap to its island, above or below the plate
    island = (island_column, island_row)
    ix, iy = node_xy(island)
    stack_to_metal3(island, True)
    plate_inside = plate_top - 1.5 if iy > plate_top else plate_top - side + 1.5
    rect("TopMetal1", ix - 0.82, plate_inside, ix + 0.82, iy)
    add_pin(net, island, 1)

    # bottom plate tab
    tab = (left + tab_offset, ROW_CAP - 1)
    tx, ty = node_xy(tab)
    rect("Metal5", tx - 0.3, plate_top, tx + 0.3, ty + 0.3)
    stack_to_metal3(tab, False)
    add_pin("VSS", tab, 1)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

PORTS = [("VDD12", 2), ("ZC", 8), ("VSS", 14), ("IB", 20), ("FIRE", 26)]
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
ROWS = range(-2, ROW_CAP + 3)
STEPS = {0: ((0, 1), (0, -1)), 1: ((1, 0), (-1, 0))}
VIA_COST = 4
BESIDE_COST = 6

# Quiet nets are routed first, and a later net pays extra for a node beside
# one of them, so that ZC and the flip-flop outputs seldom run alongside.
QUIET = ["RAMP", "HOLD", "CMP", "CMPN", "DIODE", "TAIL", "C1", "C2", "IM"]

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


for net in sorted(pins, key=lambda net: (net not in QUIET, span(net))):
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

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gc_dly.gds"
os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(target, options)
box = top.bbox()
print(f"gc_dly: {box.width() / 1000:.2f} um x {box.height() / 1000:.2f} um, written to {target}")
