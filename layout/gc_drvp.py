#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gc_drvp.py -- drawn layout of the rectifier driver
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import ACT_Y  # noqa: E402

d = draw.Drawing("gc_drvp")

PORT_X = -0.5
PIN_Y = ACT_Y + 12.0 + 0.5     # above the 12 um cascode fingers
channel = draw.Channel(d, PIN_Y + 0.6, -1.0)

# ----------------------------------------------------------------------------
# Switch gate sense PMOS (VDD12 well)
# ----------------------------------------------------------------------------

x = 1.0
sense_left = x
right = draw.small_mos(d, channel, "pmosHV", x, 4.0, 0.5, 1, ("VDD12", "gn_low"), "GN", "VDD12", PIN_Y, ("VDD12",))
draw.tap_row(d, sense_left, right, "n")
d.rect("NWell", sense_left - 1.0, -0.9, right + 1.0, ACT_Y + 4.0 + 0.9)
d.rect("ThickGateOx", sense_left + 0.3, ACT_Y - 0.62, right + 0.62, ACT_Y + 4.0 + 0.62)

# ----------------------------------------------------------------------------
# Level shifter and clamp PMOS (VCTL well)
# ----------------------------------------------------------------------------

PMOS = [
    # name     w     l     strips                       gate         up
    ("xlsp1",  3.0,  0.5,  ("VCTL", "shift_off"),       "shift_on",  ("VCTL",)),
    ("xlsp2",  3.0,  0.5,  ("VCTL", "shift_on"),        "shift_off", ()),
    ("xabp1",  0.3,  20.0, ("VCTL", "absent_mid"),      "VSS",       ()),
    ("xabp2",  0.3,  20.0, ("absent_mid", "absent"),    "VSS",       ()),
]

x = right + 4.0
group_left = x
for name, w, l, strips, gate, up in PMOS:
    right = draw.small_mos(d, channel, "pmosHV", x, w, l, 1, strips, gate, "VCTL", PIN_Y, up)
    x = right + 0.8
group_right = right
draw.tap_row(d, group_left, group_right, "n")
d.rect("NWell", group_left - 1.0, -0.9, group_right + 1.0, ACT_Y + 3.0 + 0.9)
d.rect("ThickGateOx", group_left + 0.3, ACT_Y - 0.62, group_right + 0.62, ACT_Y + 3.0 + 0.62)

# ----------------------------------------------------------------------------
# Rectifier latch
# ----------------------------------------------------------------------------

CELLS = [
    ("xset",   "sg13g2_nand3_1",  {"Y": "set_n", "A": "PEN", "B": "armed", "C": "gn_low"}),
    ("xhold",  "sg13g2_nand2_1",  {"Y": "hold", "A": "set_n", "B": "pn"}),
    ("xpon",   "sg13g2_nand2_1",  {"Y": "pn", "A": "PON", "B": "hold"}),
    ("xclear", "sg13g2_nand2_1",  {"Y": "clear_n", "A": "armed", "B": "pn"}),
    ("xarm",   "sg13g2_nand2_1",  {"Y": "armed", "A": "ZC", "B": "clear_n"}),
    ("xp",     "sg13g2_inv_1",    {"Y": "p", "A": "pn"}),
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
# Level shifter, clamp and sense NMOS
# ----------------------------------------------------------------------------

NMOS = [
    # name       kind      w     l     ng  strips                                       gate
    ("xlsi1",   "nmos",   4.0,  0.13, 1,  ("VSS", "shift_off_c"),                       "pn"),
    ("xlsi2",   "nmos",   4.0,  0.13, 1,  ("VSS", "shift_on_c"),                        "p"),
    ("xlsc1",   "nmosHV", 24.0, 0.45, 2,  ("shift_off_c", "shift_off", "shift_off_c"),  "VDD12"),
    ("xlsc2",   "nmosHV", 24.0, 0.45, 2,  ("shift_on_c", "shift_on", "shift_on_c"),     "VDD12"),
    ("xabn",    "nmosHV", 2.0,  0.45, 1,  ("VSS", "absent"),                            "VDD12"),
    ("xclamp",  "nmosHV", 6.0,  0.6,  1,  ("VSS", "shift_off"),                         "absent"),
    ("xsensen", "nmosHV", 4.0,  0.6,  1,  ("VSS", "gn_low"),                            "GN"),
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
# Rows 1 to 5 each hold 10 NMOS and 20 PMOS copies of the final stage.

STAGES = [
    # NMOS count, w, l, ng    PMOS count, w, l, ng
    ((1, 3.0, 0.6, 1),        (1, 6.0, 0.5, 1)),
    ((1, 20.0, 0.6, 2),       (1, 40.0, 0.5, 4)),
    ((7, 20.0, 0.6, 2),       (14, 20.0, 0.5, 2)),
]
FINAL = ((10, 20.0, 0.6, 2), (20, 20.0, 0.5, 2))

# The array stands above the control part, clear of the MIM capacitor.
BASE_Y = channel.top + 10.0
x_end = draw.taper(d, channel, 0.0, BASE_Y, STAGES, FINAL, 5, "GP")

draw.substrate_tap(d, kit_right, right + 2.5)
draw.vss_link(d, right + 1.5, BASE_Y, x_end)

# ----------------------------------------------------------------------------
# Clamp capacitor over the PMOS group
# ----------------------------------------------------------------------------

draw.clamp_cap(d, channel, group_left + 2.0, channel.top + 3.0)

# ----------------------------------------------------------------------------
# Channel and ports
# ----------------------------------------------------------------------------

channel.draw(PORT_X, ["PON", "PEN", "ZC", "GN", "VDD12", "VCTL"], group_right + 0.6)

d.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/gc_drvp.gds")
