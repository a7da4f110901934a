import os
import sys

import pya

klayout_tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(klayout_tech, "python"))
sys.path.insert(0, os.path.join(klayout_tech, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("haifuse_clamp")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_TEXT = layout.layer(8, 25)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_TEXT = layout.layer(10, 25)


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, top_edge))


def place(name, params, x, y):
    pcell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def via1_column(x, bottom, top_edge):
    count = int((top_edge - bottom - 0.1 + 0.22) / 0.41)
    start = (bottom + top_edge) / 2 - (count * 0.41 - 0.22) / 2
    for i in range(count):
        y = start + i * 0.41
        box(VIA1, x - 0.095, y, x + 0.095, y + 0.19)


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.DText(text, x, y))


# one row of ten 5 um fingers, the outer two dummies
finger_width = 5.0
length = 0.5
fingers = 10
pitch = 0.38 + length
place("nmos", {"w": f"{finger_width * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, 0, 0)
width = fingers * pitch + 0.30
stripe = [0.15 + i * pitch for i in range(fingers + 1)]
gate = [0.34 + length / 2 + i * pitch for i in range(fingers)]

# source on the odd stripes and both ends, drain on the inner even ones
source_stripes = [0, fingers] + list(range(1, fingers, 2))
drain_stripes = list(range(2, fingers - 1, 2))
for x in stripe:
    box(METAL1, x - 0.15, 0, x + 0.15, finger_width)

# drain and source buses on metal2 across the fingers
drain_bus = (2.8, 4.8)
source_bus = (0.2, 2.2)
box(METAL2, 0, drain_bus[0], width, drain_bus[1])
box(METAL2, 0, source_bus[0], width, source_bus[1])
for i in drain_stripes:
    via1_column(stripe[i], *drain_bus)
for i in source_stripes:
    via1_column(stripe[i], *source_bus)

# gate strap above the active, a contact row along it
strap_left = gate[1] - length / 2
strap_right = gate[fingers - 2] + length / 2
for x in gate[1:fingers - 1]:
    box(POLY, x - length / 2, finger_width, x + length / 2, 5.3)
box(POLY, strap_left, 5.3, strap_right, 5.7)
contacts = int((strap_right - strap_left - 0.14 + 0.18) / 0.34)
start = (strap_left + strap_right) / 2 - (contacts * 0.34 - 0.18) / 2
for i in range(contacts):
    x = start + i * 0.34
    box(CONT, x, 5.42, x + 0.16, 5.58)
box(METAL1, strap_left, 5.33, strap_right, 5.67)

# substrate tie under the row
tie_bottom = -1.6
place("ptap1", {"w": f"{width:g}u", "l": "0.78u"}, 0, tie_bottom)
box(METAL1, 0, tie_bottom + 0.09, width, tie_bottom + 0.69)

# dummy gates tied to their own outer source stripe, so LVS drops the dummies as shorted
for x, outer in ((gate[0], stripe[0]), (gate[fingers - 1], stripe[fingers])):
    box(POLY, x - length / 2, -0.6, x + length / 2, 0)
    box(CONT, x - 0.08, -0.5, x + 0.08, -0.34)
    box(METAL1, min(x - 0.13, outer - 0.15), -0.55, max(x + 0.13, outer + 0.15), -0.29)
    box(METAL1, outer - 0.15, -0.55, outer + 0.15, 0)

label(METAL2_TEXT, "X", width / 2, sum(drain_bus) / 2)
label(METAL2_TEXT, "S", width / 2, sum(source_bus) / 2)
label(METAL1_TEXT, "G", (strap_left + strap_right) / 2, 5.5)
label(METAL1_TEXT, "VSS", width / 2, tie_bottom + 0.39)

layout.write(sys.argv[1])
