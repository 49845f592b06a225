# ----------------------------------------------------------------------------
# draw.py -- shared drawing for the gate driver layouts
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_TECH = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
STDCELL_GDS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ----------------------------------------------------------------------------
# Layers and sizes
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0),      "GatPoly": (5, 0),    "Cont": (6, 0),       "Metal1": (8, 0),
    "pSD": (14, 0),       "Via1": (19, 0),      "Metal2": (10, 0),    "Via2": (29, 0),
    "Metal3": (30, 0),    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0),    "Metal4": (50, 0),    "Via4": (66, 0),
    "Metal5": (67, 0),    "TopVia1": (125, 0),  "TopMetal1": (126, 0),
}

VIA = 0.19
CONT = 0.16
WIRE_M2 = 0.21      # 0.20 misses the Metal2 area rule on a short jumper
WIRE_M3 = 0.20
TRACK = 0.42        # Metal3 channel pitch
COLUMN = 0.48       # Metal2 pitch of the kit cells
STRIP = 0.26        # Metal1 and Metal2 over a source or drain strip
VIA_STEP = 0.50     # via pitch along strips, rails and straps


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.kit = None
        self.kit_copies = {}

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, net, x1, y1, x2, y2):
        self.rect("Metal3.pin", x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*LAYERS["Metal3.text"])).insert(
            db.Text(net, um((x1 + x2) / 2), um((y1 + y2) / 2)))

    def via_array(self, layer, x1, y1, x2, y2, side=VIA, step=VIA_STEP, inset=0.1):
        """Vias on a regular grid, inset from the given box."""
        nx = max(1, int((x2 - x1 - 2 * inset - side) / step) + 1)
        ny = max(1, int((y2 - y1 - 2 * inset - side) / step) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * step / 2
        y0 = (y1 + y2) / 2 - (ny - 1) * step / 2
        for i in range(nx):
            for j in range(ny):
                self.square(layer, x0 + i * step, y0 + j * step, side)

    def via1_pad(self, x, y):
        self.square("Via1", x, y, VIA)
        self.rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect("Metal2", x - WIRE_M2 / 2, y - 0.145, x + WIRE_M2 / 2, y + 0.145)

    def stack_to_metal2(self, x, y, island=False):
        """Via4 down to a Metal2 pad; with island, from TopMetal1 as well."""
        self.square("Via4", x, y, VIA)
        self.square("Metal4", x, y, 0.5)
        self.square("Via3", x, y, VIA)
        self.square("Metal3", x, y, 0.4)
        self.square("Via2", x, y, VIA)
        self.rect("Metal2", x - WIRE_M2 / 2, y - 0.145, x + WIRE_M2 / 2, y + 0.145)
        if island:
            self.square("Metal5", x, y, 0.9)
            self.square("TopVia1", x, y, 0.42)
            self.square("TopMetal1", x, y, 1.64)

    # ------------------------------------------------------------------------
    # Cells
    # ------------------------------------------------------------------------

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0, um(x), um(y)) if mirror else db.Trans(um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                      for box in (polygon.bbox() for polygon in region.each()))

    def kit_cell(self, name):
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(STDCELL_GDS)
        if name not in self.kit_copies:
            target = self.layout.create_cell(name)
            target.copy_tree(self.kit.cell(name))
            self.kit_copies[name] = target
        return self.kit_copies[name]

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def write(self, target):
        os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(target, options)
        box = self.top.bbox()
        print(f"{self.name}: {box.width() / 1000:.2f} um x {box.height() / 1000:.2f} um, written to {target}")


# ----------------------------------------------------------------------------
# Channel router
# ----------------------------------------------------------------------------
# Every pin owns a Metal2 column that runs straight to its net's Metal3 track,
# in the channel above the devices or in the one below the kit cells. Columns
# of different nets keep a track apart wherever their spans meet, so the
# router never has to search, and a pin without a column stops the build. A
# net with tracks on both sides gets one bridge column between them.

class Channel:
    def __init__(self, drawing, base_up, base_down):
        self.drawing = drawing
        self.base = {"up": base_up, "down": base_down}
        self.tracks = {"up": {}, "down": {}}
        self.wires = []         # (net, x, low, high)
        self.pins = []          # (net, x, y, side)

    @property
    def top(self):
        return self.base["up"] + (len(self.tracks["up"]) - 1) * TRACK

    def track(self, net, side, allocate=False):
        tracks = self.tracks[side]
        if net in tracks:
            return tracks[net]
        step = TRACK if side == "up" else -TRACK
        y = self.base[side] + len(tracks) * step
        if allocate:
            tracks[net] = y
        return y

    def free_span(self, net, x, low, high):
        return all(other_net == net or abs(x - other) >= TRACK or high + 0.36 < other_low or other_high + 0.36 < low
                   for other_net, other, other_low, other_high in self.wires)

    def free(self, net, x, y=None, side="up"):
        if y is None:
            return all(other_net == net or abs(x - other) >= TRACK for other_net, other, _, _ in self.wires)
        ty = self.track(net, side)
        return self.free_span(net, x, min(y, ty), max(y, ty))

    def add(self, net, x, y, side="up"):
        if not self.free(net, x, y, side):
            raise SystemExit(f"{net} pin at x = {x:.3f} has no column of its own")
        ty = self.track(net, side, allocate=True)
        self.wires.append((net, x, min(y, ty), max(y, ty)))
        self.pins.append((net, x, y, side))

    def draw(self, port_x, ports, bridge_from):
        d = self.drawing
        bridges = []
        for net in list(self.tracks["down"]):
            if net in self.tracks["up"]:
                low, high = self.tracks["down"][net], self.tracks["up"][net]
                x = bridge_from
                while not self.free_span(net, x, low, high):
                    x += 0.05
                x = round(x, 3)
                self.wires.append((net, x, low, high))
                self.pins.append((net, x, low, "up"))
                d.square("Via2", x, low, VIA)
                bridges.append((net, x))
        spans = {}
        for net, x in bridges:
            spans.setdefault((net, "down"), []).append(x)
        for net, x, y, side in self.pins:
            ty = self.tracks[side][net]
            d.rect("Metal2", x - WIRE_M2 / 2, min(y, ty) - 0.145, x + WIRE_M2 / 2, max(y, ty) + 0.145)
            d.square("Via2", x, ty, VIA)
            spans.setdefault((net, side), []).append(x)
        for net in ports:
            side = "up" if net in self.tracks["up"] else "down"
            spans.setdefault((net, side), []).append(port_x)
        for (net, side), xs in spans.items():
            ty = self.tracks[side][net]
            d.rect("Metal3", min(xs) - 0.145, ty - WIRE_M3 / 2, max(xs) + 0.145, ty + WIRE_M3 / 2)
        for net in ports:
            side = "up" if net in self.tracks["up"] else "down"
            ty = self.tracks[side][net]
            d.label(net, port_x - 0.145, ty - WIRE_M3 / 2, port_x + 0.145, ty + WIRE_M3 / 2)


# ----------------------------------------------------------------------------
# Small devices under the channel
# ----------------------------------------------------------------------------
# Activ sits on ACT_Y. Gates leave downwards through a poly bar to a contact
# left of the device, strips leave upwards to PIN_Y, and a strip on the
# device's rail runs down to the tap row at y = 0 instead.

ACT_Y = 1.6


def small_mos(d, channel, kind, x, w, l, ng, strips, gate, rail, pin_y, up=()):
    """Place one PCell device with its gate column at x; returns the right edge of its Activ."""
    cell = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
    left = x + 0.55
    d.place(cell, left, ACT_Y)
    metal = d.shapes_of(cell, "Metal1")
    polys = d.shapes_of(cell, "GatPoly")
    active = d.shapes_of(cell, "Activ")[0]

    # gate bar and contact
    bar_bottom, bar_top = ACT_Y - 0.80, ACT_Y - 0.44
    for x1, _, x2, _ in polys:
        d.rect("GatPoly", left + x1, ACT_Y, left + x2, bar_bottom)
    d.rect("GatPoly", x - 0.18, bar_bottom, left + polys[-1][2], bar_top)
    pad_y = (bar_bottom + bar_top) / 2
    d.square("Cont", x, pad_y, CONT)
    d.square("Metal1", x, pad_y, 0.31)
    d.via1_pad(x, pad_y)
    channel.add(gate, x, pad_y)

    # strips
    for (x1, y1, x2, y2), net in zip(metal, strips):
        sx = left + (x1 + x2) / 2
        top = ACT_Y + y2
        if net == rail:
            d.rect("Metal1", sx - 0.08, 0.0, sx + 0.08, top)
            if net not in up:
                continue
        d.rect("Metal1", sx - 0.08, ACT_Y + y1, sx + 0.08, pin_y)
        d.via1_pad(sx, pin_y)
        channel.add(net, sx, pin_y)
    return left + active[2]


def tap_row(d, x1, x2, kind):
    """Tap along y = 0: p+ in the substrate, or n+ for a well."""
    d.rect("Activ", x1, -0.2, x2, 0.2)
    if kind == "p":
        d.rect("pSD", x1 - 0.15, -0.35, x2 + 0.15, 0.35)
    d.rect("Metal1", x1 - 0.05, -0.3, x2 + 0.05, 0.3)
    count = int((x2 - x1 - 0.14 - CONT) / 0.4) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.2
    for index in range(count):
        d.square("Cont", start + index * 0.4, 0.0, CONT)


def substrate_tap(d, kit_right, x2):
    """Tap from the kit row's end to x2, joined to the kit cells' own tap without a second contact row."""
    tap_row(d, kit_right + 0.3, x2, "p")
    d.rect("Activ", kit_right - 0.2, -0.2, kit_right + 0.4, 0.2)
    d.rect("pSD", kit_right - 0.4, -0.35, kit_right + 0.4, 0.35)
    d.rect("Metal1", kit_right - 0.3, -0.3, kit_right + 0.4, 0.3)


def vss_link(d, x, base_y, rail_end):
    """Metal1 and Metal2 strap from the control tap at y = 0 up to the array's bottom VSS rail."""
    for layer in ("Metal1", "Metal2"):
        d.rect(layer, x, -0.3, x + 1.0, base_y + 0.45)
        d.rect(layer, rail_end, base_y - 0.45, x + 1.0, base_y + 0.45)
    d.via_array("Via1", x, -0.3, x + 1.0, base_y + 0.45)
    d.via_array("Via1", rail_end + 0.8, base_y - 0.45, x, base_y + 0.45)


def kit_row(d, channel, x, cells):
    """Kit cells upright on y = 0 to 3.78; each pin gets a Via1 on a free column."""
    layout = d.layout
    for name, cell_name, nets in cells:
        cell = d.kit_cell(cell_name)
        d.place(cell, x, 0.0)
        metal = db.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
        labels = {text.text_string: text.text_pos for text in cell.shapes(layout.layer(8, 25)).each(db.Shapes.STexts)}
        options = {}
        for pin, net in nets.items():
            pos = labels[pin]
            shape = metal.interacting(db.Region(db.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1)))
            box = shape.bbox()
            found = {}
            for i in range(int(box.left / 1000 / 0.06) - 1, int(box.right / 1000 / 0.06) + 2):
                for j in range(int(box.bottom / 10), int(box.top / 10) + 1):
                    px, py = i * 0.06, j * 0.01
                    pad = db.Region(db.Box(um(px - 0.105), um(py - 0.145), um(px + 0.105), um(py + 0.145)))
                    if (pad - shape).is_empty() and 0.5 < py < 3.3:
                        score = abs(um(py) - pos.y)
                        if px not in found or score < found[px][0]:
                            found[px] = (score, py)
            options[pin] = sorted((px, py) for px, (_, py) in found.items())

        # columns for the cell's pins, fewest choices first, by a short search
        order = sorted(nets, key=lambda pin: len(options[pin]))

        def assign(index, chosen):
            if index == len(order):
                return chosen
            pin = order[index]
            for side in ("up", "down"):
                for px, py in options[pin]:
                    column = x + px
                    if not channel.free(nets[pin], column, py, side):
                        continue
                    if any(abs(column - other) < TRACK and nets[other_pin] != nets[pin]
                           and (other_side == side or (py < other_y) == (side == "up"))
                           for other_pin, (other, other_y, other_side) in chosen.items()):
                        continue
                    result = assign(index + 1, {**chosen, pin: (column, py, side)})
                    if result:
                        return result
            return None

        chosen = assign(0, {})
        if chosen is None:
            raise SystemExit(f"no columns for the pins of {name}")
        for pin, (column, py, side) in chosen.items():
            d.via1_pad(column, py)
            channel.add(nets[pin], column, py, side)
        x += db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox().width() / 1000
    return x


# ----------------------------------------------------------------------------
# Taper rows
# ----------------------------------------------------------------------------
# A row holds inverters side by side: NMOS between the VSS tap and a middle
# band, PMOS between the band and the VDRV tap. The band carries the poly
# straps, the gate rail (Metal1) and the output bus (Metal2). Rows alternate
# in orientation so that neighbours share their taps.

ROW_N_TOP = 11.3        # NMOS Activ ends here, from the VSS rail
BAND = 3.6
ROW_P_BOTTOM = ROW_N_TOP + BAND
FINGER_MAX = 10.0
ROW_HEIGHT = ROW_P_BOTTOM + FINGER_MAX + 1.3
GAP = 2.0               # between inverters of one row, for the rail to bus vias


class Row:
    def __init__(self, d, rail_y, flip):
        self.d = d
        self.rail_y = rail_y        # VSS rail centre
        self.flip = flip

    def y(self, local):
        return self.rail_y - local if self.flip else self.rail_y + local

    def rect(self, layer, x1, y1, x2, y2):
        self.d.rect(layer, x1, self.y(y1), x2, self.y(y2))

    def via_array(self, layer, x1, y1, x2, y2, **options):
        self.d.via_array(layer, x1, min(self.y(y1), self.y(y2)), x2, max(self.y(y1), self.y(y2)), **options)

    def band(self):
        """Gate rail and bus in global y: (rail low, rail high, bus low, bus high)."""
        ys = sorted((self.y(ROW_N_TOP + 0.39), self.y(ROW_P_BOTTOM - 0.39)))
        bs = sorted((self.y(ROW_N_TOP + 0.95), self.y(ROW_P_BOTTOM - 0.95)))
        return ys[0], ys[1], bs[0], bs[1]

    def devices(self, kind, x, count, pitch, w, l, ng):
        """One row of devices; returns the left and right Activ edges."""
        d = self.d
        cell = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        active = d.shapes_of(cell, "Activ")[0]
        width, finger = active[2], active[3]
        strips = d.shapes_of(cell, "Metal1")
        polys = d.shapes_of(cell, "GatPoly")
        nmos = kind == "nmosHV"
        near = ROW_N_TOP if nmos else ROW_P_BOTTOM
        far = near - finger if nmos else near + finger
        rail = 0.0 if nmos else ROW_HEIGHT
        edges = []
        for index in range(count):
            left = x + index * pitch + (pitch - width) / 2
            low = min(near, far)
            if self.flip:
                d.place(cell, left, self.y(low), mirror=True)
            else:
                d.place(cell, left, self.y(low))
            edges.append((left, left + width))

            # strips: even ones are sources to the rail, odd ones drains to the bus
            bus = near + 0.95 if nmos else near - 0.95
            for number, (x1, _, x2, _) in enumerate(strips):
                sx = left + (x1 + x2) / 2
                if number % 2 == 0:
                    self.rect("Metal1", sx - STRIP / 2, near, sx + STRIP / 2, rail)
                    self.rect("Metal2", sx - STRIP / 2, near, sx + STRIP / 2, rail)
                else:
                    self.rect("Metal1", sx - STRIP / 2, far, sx + STRIP / 2, near)
                    self.rect("Metal2", sx - STRIP / 2, far, sx + STRIP / 2, bus)
                self.via_array("Via1", sx - STRIP / 2, far, sx + STRIP / 2, near, inset=0.15)

            # finger extensions into the poly strap
            strap = near + 0.71 if nmos else near - 0.71
            for x1, _, x2, _ in polys:
                self.rect("GatPoly", left + x1, near, left + x2, strap)

        # strap with contacts under the gate rail
        strap_low, strap_high = (near + 0.35, near + 0.71) if nmos else (near - 0.71, near - 0.35)
        first, last = edges[0][0] + polys[0][0], edges[-1][0] + polys[-1][2]
        self.rect("GatPoly", first, strap_low, last, strap_high)
        self.via_array("Cont", first, strap_low, last, strap_high, side=CONT, step=0.5, inset=0.1)

        # thick oxide and pSD over the whole row, so that no gap falls under their spacing rules
        margin = 0.52 if nmos else 0.62
        self.rect("ThickGateOx", edges[0][0] - 0.7, near + (margin if nmos else -margin),
                  edges[-1][1] + 0.7, near - finger - margin if nmos else near + finger + margin)
        if not nmos:
            self.rect("pSD", edges[0][0] - 0.18, near - 0.4, edges[-1][1] + 0.18, near + finger + 0.4)
        return edges[0][0], edges[-1][1]

    def inverter(self, x, n, p, rail_from=None, bus_to=None):
        """n and p are (count, w, l, ng). Returns the right edge of the inverter."""
        d = self.d
        n_cell = d.pcell("nmosHV", w=f"{n[1]}u", l=f"{n[2]}u", ng=str(n[3]))
        p_cell = d.pcell("pmosHV", w=f"{p[1]}u", l=f"{p[2]}u", ng=str(p[3]))
        n_width = d.shapes_of(n_cell, "Activ")[0][2]
        p_width = d.shapes_of(p_cell, "Activ")[0][2]
        width = max(n[0] * (n_width + 0.6), p[0] * (p_width + 0.6))
        self.devices("nmosHV", x, n[0], width / n[0], *n[1:])
        self.devices("pmosHV", x, p[0], width / p[0], *p[1:])

        # gate rail and output bus
        rail_left = x - 0.1 if rail_from is None else rail_from
        self.rect("Metal1", rail_left, ROW_N_TOP + 0.39, x + width + 0.1, ROW_P_BOTTOM - 0.39)
        bus_right = x + width + 0.1 if bus_to is None else bus_to
        self.rect("Metal2", x, ROW_N_TOP + 0.95, bus_right, ROW_P_BOTTOM - 0.95)
        return x + width

    def rails(self, x1, x2, well_x1, well_x2):
        """VSS tap at local 0 and VDRV tap at ROW_HEIGHT, with Metal2 over both."""
        for local, kind in ((0.0, "p"), (ROW_HEIGHT, "n")):
            self.rect("Activ", x1, local - 0.2, x2, local + 0.2)
            if kind == "p":
                self.rect("pSD", x1 - 0.15, local - 0.35, x2 + 0.15, local + 0.35)
            self.rect("Metal1", x1 - 0.05, local - 0.45, x2 + 0.05, local + 0.45)
            self.rect("Metal2", x1 - 0.05, local - 0.45, x2 + 0.05, local + 0.45)
            self.via_array("Cont", x1, local - 0.2, x2, local + 0.2, side=CONT, step=0.4, inset=0.07)
            self.via_array("Via1", x1, local - 0.45, x2, local + 0.45, inset=0.1)
        self.rect("NWell", well_x1, ROW_P_BOTTOM - 0.8, well_x2, ROW_HEIGHT + 0.8)

    def junction(self, x):
        """Vias from the bus of the inverter ending at x - GAP to the rail of the one starting at x."""
        self.via_array("Via1", x - 1.5, ROW_N_TOP + 0.95, x - 0.4, ROW_P_BOTTOM - 0.95)


def taper(d, channel, x_array, base_y, stages, final, final_rows, output):
    """Three chained stages in row 0 and the final stage in the rows above; returns the right edge."""
    def row_at(index):
        return Row(d, base_y + 2 * ROW_HEIGHT * ((index + 1) // 2), index % 2 == 1)

    rows = [row_at(index) for index in range(final_rows + 1)]
    first = rows[0]

    # row 0, each bus running on into the next gate rail
    x = x_array
    rail_from = x_array - 1.2
    for number, (n, p) in enumerate(stages):
        end = first.inverter(x, n, p, rail_from=rail_from)
        if number < len(stages) - 1:
            first.rect("Metal2", end, ROW_N_TOP + 0.95, end + GAP - 0.3, ROW_P_BOTTOM - 0.95)
            first.junction(end + GAP)
        x = end + GAP
        rail_from = x - 1.6
    ends = [end]
    for row in rows[1:]:
        ends.append(row.inverter(x_array, *final))
    x_end = max(ends)

    # last row 0 bus to every final gate rail on a Metal3 strap
    strap_x, strap_width = x_end + 1.5, 1.2
    first.rect("Metal2", ends[0], ROW_N_TOP + 0.95, strap_x + strap_width, ROW_P_BOTTOM - 0.95)
    first.via_array("Via2", strap_x, ROW_N_TOP + 0.95, strap_x + strap_width, ROW_P_BOTTOM - 0.95)
    for row, end in zip(rows[1:], ends[1:]):
        row.rect("Metal1", end, ROW_N_TOP + 0.39, strap_x + strap_width, ROW_P_BOTTOM - 0.39)
        row.rect("Metal2", strap_x, ROW_N_TOP + 0.95, strap_x + strap_width, ROW_P_BOTTOM - 0.95)
        row.via_array("Via1", strap_x, ROW_N_TOP + 0.95, strap_x + strap_width, ROW_P_BOTTOM - 0.95)
        row.via_array("Via2", strap_x, ROW_N_TOP + 0.95, strap_x + strap_width, ROW_P_BOTTOM - 0.95)
    bands = [row.band() for row in rows]
    d.rect("Metal3", strap_x, min(band[2] for band in bands), strap_x + strap_width, max(band[3] for band in bands))

    # shift_on from the channel onto the stage 1 gate rail
    band = first.band()
    pin_y = (band[2] + band[3]) / 2
    d.via1_pad(x_array - 1.0, pin_y)
    channel.add("shift_on", x_array - 1.0, pin_y)

    # taps
    for row in rows:
        row.rails(x_array - 0.5, x_end + 0.5, x_array - 1.0, x_end + 1.0)

    # Metal3 straps over the array join every rail and every output bus. Half
    # of them carry the output, which moves most of a nanocoulomb in 1 ns.
    vss_rails = [base_y + 2 * ROW_HEIGHT * index for index in range((final_rows + 2) // 2 + 1)]
    vdrv_rails = [base_y + ROW_HEIGHT * (2 * index + 1) for index in range((final_rows + 1) // 2)]
    strap, pitch = 1.6, 2.4
    pattern = [output, "VSS", output, "VDRV"]
    bottom, top = base_y - 0.45, vss_rails[-1] + 0.45
    x = x_array + 0.3
    straps = []
    while x + strap <= x_end - 0.3:
        net = pattern[len(straps) % len(pattern)]
        straps.append((net, x))
        d.rect("Metal3", x, bottom, x + strap, top)
        if net == "VSS":
            for y in vss_rails:
                d.via_array("Via2", x, y - 0.45, x + strap, y + 0.45)
        elif net == "VDRV":
            for y in vdrv_rails:
                d.via_array("Via2", x, y - 0.45, x + strap, y + 0.45)
        else:
            for band in bands[1:]:
                d.via_array("Via2", x, band[2], x + strap, band[3])
        x += pitch
    for net in (output, "VSS", "VDRV"):
        x = min(place for name, place in straps if name == net)
        d.label(net, x, top - 2.0, x + strap, top)
    return x_end


def clamp_cap(d, channel, cap_x, cap_y, side=5.0):
    """VCTL to absent MIM: bottom plate (absent) out by a tab below, top plate (VCTL) to an island on the right."""
    d.place(d.pcell("cmim", w=f"{side}u", l=f"{side}u"), cap_x, cap_y)

    def free_column(net, start, y):
        x = start
        while not channel.free(net, x, y, "up"):
            x += 0.05
        return round(x, 3)

    tab_y = cap_y - 1.5
    tab_x = free_column("absent", cap_x + 1.0, tab_y)
    d.rect("Metal5", tab_x - 0.3, tab_y - 0.3, tab_x + 0.3, cap_y)
    d.stack_to_metal2(tab_x, tab_y)
    channel.add("absent", tab_x, tab_y)

    island_y = cap_y + side / 2
    island_x = free_column("VCTL", cap_x + side + 2.0, island_y)
    d.rect("TopMetal1", cap_x + side - 1.5, island_y - 0.82, island_x, island_y + 0.82)
    d.stack_to_metal2(island_x, island_y, island=True)
    channel.add("VCTL", island_x, island_y)
