#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gc_drvn.py -- drawn layout of the switch driver
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import ACT_Y  # noqa: E402

d = draw.Drawing("gc_drvn")

PORT_X = -0.5
PIN_Y = ACT_Y + 12.0 + 0.5     # above the 12 um cascode fingers
channel = draw.Channel(d, PIN_Y + 0.6, -1.0)

# ----------------------------------------------------------------------------
# Level shifter and clamp PMOS (VCTL well)
# ----------------------------------------------------------------------------

PMOS = [
    # name     w     l     strips                       gate         up
    ("xlsp1",  3.0,  0.5,  ("VCTL", "shift_on"),        "shift_off", ("VCTL",)),
    ("xlsp2",  3.0,  0.5,  ("VCTL", "shift_off"),       "shift_on",  ()),
    ("xabp1",  0.3,  20.0, ("VCTL", "absent_mid"),      "VSS",       ()),
    ("xabp2",  0.3,  20.0, ("absent_mid", "absent"),    "VSS",       ()),
]

x = 1.0
group_left = x
for name, w, l, strips, gate, up in PMOS:
    right = draw.small_mos(d, channel, "pmosHV", x, w, l, 1, strips, gate, "VCTL", PIN_Y, up)
    x = right + 0.8
group_right = right
draw.tap_row(d, group_left, group_right, "n")
d.rect("NWell", group_left - 1.0, -0.9, group_right + 1.0, ACT_Y + 3.0 + 0.9)
d.rect("ThickGateOx", group_left + 0.3, ACT_Y - 0.62, group_right + 0.62, ACT_Y + 3.0 + 0.62)

# ----------------------------------------------------------------------------
# Mode logic and open latch
# ----------------------------------------------------------------------------

CELLS = [
    ("xfire",  "sg13g2_nand3_1",  {"Y": "fire_n", "A": "FIRE", "B": "ARM", "C": "ACTIVE"}),
    ("xguard", "sg13g2_nand2b_1", {"Y": "guard_n", "A_N": "ACTIVE", "B": "LOW"}),
    ("xhold",  "sg13g2_nand3_1",  {"Y": "hold_n", "A": "fire_n", "B": "guard_n", "C": "on"}),
    ("xzc",    "sg13g2_nand2_1",  {"Y": "keep_n", "A": "ZC", "B": "hold_n"}),
    ("xready", "sg13g2_nand2_1",  {"Y": "q", "A": "READY", "B": "keep_n"}),
    ("xon",    "sg13g2_inv_1",    {"Y": "on", "A": "q"}),
    ("xoff",   "sg13g2_inv_1",    {"Y": "off", "A": "on"}),
]

kit_left = round((group_right + 3.0) / draw.COLUMN) * draw.COLUMN
kit_right = draw.kit_row(d, channel, kit_left, CELLS)

# supply pins of the row
column = kit_left + draw.COLUMN / 2
while not channel.free("VDD12", column, 3.78):
    column += draw.COLUMN / 2
d.via1_pad(column, 3.78)
channel.add("VDD12", column, 3.78)
d.via1_pad(kit_right + 0.5, 0.0)
channel.add("VSS", kit_right + 0.5, 0.0)

# ----------------------------------------------------------------------------
# Level shifter and clamp NMOS
# ----------------------------------------------------------------------------

NMOS = [
    # name      kind      w     l     ng  strips                                       gate
    ("xlsi1",  "nmos",   4.0,  0.13, 1,  ("VSS", "shift_on_c"),                        "off"),
    ("xlsi2",  "nmos",   4.0,  0.13, 1,  ("VSS", "shift_off_c"),                       "on"),
    ("xlsc1",  "nmosHV", 24.0, 0.45, 2,  ("shift_on_c", "shift_on", "shift_on_c"),     "VDD12"),
    ("xlsc2",  "nmosHV", 24.0, 0.45, 2,  ("shift_off_c", "shift_off", "shift_off_c"),  "VDD12"),
    ("xabn",   "nmosHV", 2.0,  0.45, 1,  ("VSS", "absent"),                            "VDD12"),
    ("xclamp", "nmosHV", 6.0,  0.6,  1,  ("VSS", "shift_on"),                          "absent"),
]

x = kit_right + 1.0
hv_left = None
for name, kind, w, l, ng, strips, gate in NMOS:
    if kind == "nmosHV" and hv_left is None:
        x += 1.5
        hv_left = x + 0.55
    right = draw.small_mos(d, channel, kind, x, w, l, ng, strips, gate, "VSS", PIN_Y)
    x = right + 0.8
d.rect("ThickGateOx", hv_left - 0.27, ACT_Y - 0.52, right + 0.27, ACT_Y + 12.0 + 0.52)

# ----------------------------------------------------------------------------
# Gate taper
# ----------------------------------------------------------------------------
# Rows 1 to 5 each hold 15 NMOS and 30 PMOS copies of the final stage.

STAGES = [
    # NMOS count, w, l, ng    PMOS count, w, l, ng
    ((1, 4.0, 0.6, 1),        (1, 8.0, 0.5, 1)),
    ((1, 24.0, 0.6, 4),       (1, 48.0, 0.5, 8)),
    ((9, 20.0, 0.6, 2),       (18, 20.0, 0.5, 2)),
]
FINAL = ((15, 20.0, 0.6, 2), (30, 20.0, 0.5, 2))

# The array stands above the control part, clear of the MIM capacitor.
BASE_Y = channel.top + 10.0
x_end = draw.taper(d, channel, 0.0, BASE_Y, STAGES, FINAL, 5, "GN")

draw.substrate_tap(d, kit_right, right + 2.5)
draw.vss_link(d, right + 1.5, BASE_Y, x_end)

# ----------------------------------------------------------------------------
# Clamp capacitor over the PMOS group
# ----------------------------------------------------------------------------

draw.clamp_cap(d, channel, group_left + 2.0, channel.top + 3.0)

# ----------------------------------------------------------------------------
# Channel and ports
# ----------------------------------------------------------------------------

channel.draw(PORT_X, ["FIRE", "ZC", "ARM", "ACTIVE", "LOW", "READY", "VDD12", "VCTL"], group_right + 0.6)

d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/gc_drvn.gds")
