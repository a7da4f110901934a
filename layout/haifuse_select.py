import os
import sys

import pya

klayout_tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(klayout_tech, "python"))
sys.path.insert(0, os.path.join(klayout_tech, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("haifuse_select")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
PSD = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
METAL1 = layout.layer(8, 0)
METAL1_TEXT = layout.layer(8, 25)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_TEXT = layout.layer(10, 25)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
METAL3_TEXT = layout.layer(30, 25)


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, top_edge))


def place(name, params, x, y):
    pcell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def mos(name, width, length, x, y, fingers=1):
    place(name, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)


def via(cut, lower, upper, x, y):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via_column(cut, lower, upper, x, bottom, top_edge):
    count = int((top_edge - bottom - 0.1 + 0.22) / 0.41)
    start = (bottom + top_edge) / 2 - (count - 1) * 0.41 / 2
    for i in range(count):
        via(cut, lower, upper, x, start + i * 0.41)


def gate_contact(x, y):
    box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def vline(layer, x, bottom, top_edge, half=0.15):
    box(layer, x - half, bottom, x + half, top_edge)


def hline(layer, y, left, right, half=0.16):
    box(layer, left, y - half, right, y + half)


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.DText(text, x, y))


# logic rows: nmos tops at y = 0, pmos bottoms at y = channel, gates contacted between them
channel = 1.6
pad_row = 0.40
jog_row = 1.0
column_a, column_b, column_c, column_d = 0.4, 1.7, 3.3, 4.9
width = 7.3

mos("nmos", 0.5, 0.13, column_a, -0.5)
mos("pmos", 1.0, 0.13, column_a, channel)
mos("nmos", 2.0, 0.13, column_b, -2.0)
mos("pmos", 0.5, 0.5, column_b, channel)
mos("nmos", 0.3, 0.5, column_c, -0.3)
mos("pmos", 2.0, 0.13, column_c, channel)
mos("nmos", 1.0, 0.13, column_d, -1.0)
mos("nmos", 0.5, 0.13, column_d + 1.02, -0.5)
mos("pmos", 2.0, 0.13, column_d, channel, fingers=2)

# rails: substrate tie below the nmos row, well tie above the pmos row
tie_bottom = -3.18
place("ptap1", {"w": f"{width - 0.6:g}u", "l": "0.78u"}, 0.3, tie_bottom)
box(METAL1, 0, tie_bottom + 0.09, width, tie_bottom + 0.69)
well_tie_bottom = 4.2
place("ntap1", {"w": f"{width - 0.6:g}u", "l": "1u"}, 0.3, well_tie_bottom)
box(METAL1, 0, well_tie_bottom + 0.09, width, well_tie_bottom + 0.91)
box(NWELL, 0, channel - 0.31, width, well_tie_bottom + 1.24)
box(PSD, column_a - 0.18, channel - 0.3, column_d + 1.5, channel + 2.3)

# sources to the rails
for x, bottom in ((column_a, -0.5), (column_b, -2.0), (column_c, -0.3), (column_d, -1.0)):
    vline(METAL1, x + 0.15, tie_bottom + 0.4, bottom, half=0.08)
vline(METAL1, column_d + 1.68, tie_bottom + 0.4, -0.5, half=0.08)
for x, height in ((column_a, 1.0), (column_b, 0.5), (column_c, 2.0), (column_d, 1.0)):
    vline(METAL1, x + 0.15, channel + height, well_tie_bottom + 0.5, half=0.08)

# input buffer, SEL to selb
box(POLY, column_a + 0.34, 0, column_a + 0.47, channel)
box(POLY, column_a, pad_row - 0.15, column_a + 0.47, pad_row + 0.15)
gate_contact(column_a + 0.15, pad_row)
hline(METAL1, pad_row, 0, column_a + 0.31)
vline(METAL1, column_a + 0.66, -0.5, channel + 1.0)
hline(METAL1, pad_row, column_a + 0.51, column_b + 0.31)

# force gate driver, selb to fg
box(POLY, column_b + 0.34, 0, column_b + 0.47, pad_row + 0.15)
box(POLY, column_b + 0.34, pad_row - 0.15, column_b + 0.84, channel)
box(POLY, column_b, pad_row - 0.15, column_b + 0.47, pad_row + 0.15)
gate_contact(column_b + 0.15, pad_row)
vline(METAL1, column_b + 0.66, -2.0, pad_row + 0.16)
vline(METAL1, column_b + 1.03, pad_row - 0.16, channel + 0.5)
hline(METAL1, pad_row, column_b + 0.51, column_c + 0.31)

# force gate detect, fg to fgb
box(POLY, column_c + 0.34, 0, column_c + 0.84, pad_row + 0.15)
box(POLY, column_c + 0.34, pad_row - 0.15, column_c + 0.47, channel)
box(POLY, column_c, pad_row - 0.15, column_c + 0.47, pad_row + 0.15)
gate_contact(column_c + 0.15, pad_row)
vline(METAL1, column_c + 1.03, -0.3, jog_row + 0.15)
hline(METAL1, jog_row, column_c + 0.51, column_c + 1.18, half=0.15)
vline(METAL1, column_c + 0.66, jog_row - 0.15, channel + 2.0)

# sense gate nor: selb on the left gates, fgb on the right ones
box(POLY, column_d + 0.34, 0, column_d + 0.47, channel)
box(POLY, column_d, pad_row - 0.15, column_d + 0.47, pad_row + 0.15)
gate_contact(column_d + 0.15, pad_row)
box(POLY, column_d + 0.85, pad_row - 0.15, column_d + 0.98, channel)
box(POLY, column_d + 1.36, 0, column_d + 1.49, pad_row + 0.15)
box(POLY, column_d + 0.85, pad_row - 0.15, column_d + 1.9, pad_row + 0.15)
gate_contact(column_d + 1.75, pad_row)
vline(METAL1, column_d + 0.66, -1.0, pad_row + 0.16)
hline(METAL1, pad_row, column_d + 0.51, column_d + 1.32)
vline(METAL1, column_d + 1.17, -0.5, channel + 1.0)

# selb and fgb across the channel on metal2
via(VIA1, METAL1, METAL2, column_a + 0.66, pad_row)
via(VIA1, METAL1, METAL2, column_d + 0.15, pad_row)
hline(METAL2, pad_row, column_a + 0.515, column_d + 0.295, half=0.145)
via(VIA1, METAL1, METAL2, column_c + 0.66, jog_row)
via(VIA1, METAL1, METAL2, column_d + 1.75, pad_row)
hline(METAL2, jog_row, column_c + 0.515, column_d + 1.895, half=0.145)
vline(METAL2, column_d + 1.75, pad_row - 0.145, jog_row + 0.145, half=0.145)

# switches: force switch of four fingers and sense switch of one, each with dummy ends
switch_top = -4.1
force_x = 0.6
force_fingers = 6
force_height = 5.0
mos("nmos", force_height * force_fingers, 0.13, force_x, switch_top - force_height, fingers=force_fingers)
sense_x = column_d + 0.255
sense_height = 2.0
mos("nmos", sense_height * 3, 0.13, sense_x, switch_top - sense_height, fingers=3)
force_stripe = [force_x + 0.15 + i * 0.51 for i in range(force_fingers + 1)]
force_gate = [force_x + 0.405 + i * 0.51 for i in range(force_fingers)]
sense_stripe = [sense_x + 0.15 + i * 0.51 for i in range(4)]
sense_gate = [sense_x + 0.405 + i * 0.51 for i in range(3)]
for x in force_stripe:
    vline(METAL1, x, switch_top - force_height, switch_top)
for x in sense_stripe:
    vline(METAL1, x, switch_top - sense_height, switch_top)

# force switch gate strap, fg from the driver
strap_left = force_gate[1] - 0.065
strap_right = force_gate[force_fingers - 2] + 0.065
for x in force_gate[1:force_fingers - 1]:
    box(POLY, x - 0.065, switch_top, x + 0.065, switch_top + 0.3)
box(POLY, strap_left, switch_top + 0.3, strap_right, switch_top + 0.7)
contacts = int((strap_right - strap_left - 0.14 + 0.18) / 0.34)
start = (strap_left + strap_right) / 2 - (contacts * 0.34 - 0.18) / 2
for i in range(contacts):
    x = start + i * 0.34
    box(CONT, x, switch_top + 0.42, x + 0.16, switch_top + 0.58)
box(METAL1, strap_left, switch_top + 0.33, strap_right, switch_top + 0.67)
via(VIA1, METAL1, METAL2, column_b + 0.66, -1.0)
via(VIA1, METAL1, METAL2, column_b + 0.66, switch_top + 0.5)
vline(METAL2, column_b + 0.66, switch_top + 0.5, -1.0, half=0.145)

# sense switch gate, sg from the nor
box(POLY, sense_gate[1] - 0.065, switch_top, sense_gate[1] + 0.065, switch_top + 0.5)
gate_contact(sense_gate[1], switch_top + 0.5)
via(VIA1, METAL1, METAL2, column_d + 1.17, -0.25)
via(VIA1, METAL1, METAL2, sense_gate[1], switch_top + 0.5)
vline(METAL2, sense_gate[1], switch_top + 0.5, -0.25, half=0.145)

# dummy gates tied to their own outer stripe, so LVS drops the dummies as shorted
for x, outer, bottom in ((force_gate[0], force_stripe[0], switch_top - force_height),
                         (force_gate[-1], force_stripe[-1], switch_top - force_height),
                         (sense_gate[0], sense_stripe[0], switch_top - sense_height),
                         (sense_gate[-1], sense_stripe[-1], switch_top - sense_height)):
    box(POLY, x - 0.065, bottom - 0.3, x + 0.065, bottom)
    gate_contact(x, bottom - 0.42)
    box(METAL1, min(x, outer) - 0.15, bottom - 0.58, max(x, outer) + 0.15, bottom - 0.26)
    vline(METAL1, outer, bottom - 0.58, bottom)

# column bus S on metal2, fuse F on metal2, sense line SNS on metal3
force_bottom = switch_top - force_height
source_bus = (force_bottom + 0.2, force_bottom + 2.3)
fuse_bus = (force_bottom + 2.7, switch_top - 0.2)
sense_bus = (switch_top - sense_height + 0.1, switch_top - 0.2)
box(METAL2, 0, source_bus[0], width, source_bus[1])
for i in (2, 4):
    via_column(VIA1, METAL1, METAL2, force_stripe[i], *source_bus)
box(METAL2, force_x, fuse_bus[0], sense_stripe[1] + 0.145, fuse_bus[1])
for i in (0, 1, 3, 5, 6):
    via_column(VIA1, METAL1, METAL2, force_stripe[i], *fuse_bus)
for x in sense_stripe[:2]:
    via_column(VIA1, METAL1, METAL2, x, *sense_bus)
box(METAL2, sense_stripe[2] - 0.145, sense_bus[0], sense_stripe[3] + 0.15, sense_bus[1])
# the sense line carries no current, so a narrow strip keeps its coupling to F low
sense_strip = sum(sense_bus) / 2
for x in sense_stripe[2:]:
    via_column(VIA1, METAL1, METAL2, x, *sense_bus)
    via(VIA2, METAL2, METAL3, x, sense_strip)
box(METAL3, 0, sense_strip - 0.2, width, sense_strip + 0.2)

label(METAL1_TEXT, "SEL", 0.1, pad_row)
label(METAL2_TEXT, "S", width / 2, sum(source_bus) / 2)
label(METAL2_TEXT, "F", force_x + 1.0, sum(fuse_bus) / 2)
label(METAL3_TEXT, "SNS", width / 2, sense_strip)
label(METAL1_TEXT, "VDD", width / 2, well_tie_bottom + 0.5)
label(METAL1_TEXT, "VSS", width / 2, tie_bottom + 0.39)

layout.write(sys.argv[1])
