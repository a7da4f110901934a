import sys

from kit import METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, METAL3_TEXT, NWELL, POLY, PSD, Cell

cell = Cell("haifuse_select")

# logic rows: nmos tops at y = 0, pmos bottoms at y = channel, gates contacted between them
channel = 1.6
pad_row = 0.40
jog_row = 1.0
column_a, column_b, column_c, column_d = 0.4, 1.7, 3.3, 4.9
width = 7.3

cell.mos("nmos", 0.5, 0.13, column_a, -0.5)
cell.mos("pmos", 1.0, 0.13, column_a, channel)
cell.mos("nmos", 2.0, 0.13, column_b, -2.0)
cell.mos("pmos", 0.5, 0.5, column_b, channel)
cell.mos("nmos", 0.3, 0.5, column_c, -0.3)
cell.mos("pmos", 2.0, 0.13, column_c, channel)
cell.mos("nmos", 1.0, 0.13, column_d, -1.0)
cell.mos("nmos", 0.5, 0.13, column_d + 1.02, -0.5)
cell.mos("pmos", 2.0, 0.13, column_d, channel, fingers=2)

# rails: substrate tie below the nmos row, well tie above the pmos row
tie_bottom = -3.18
cell.place("ptap1", {"w": f"{width - 0.6:g}u", "l": "0.78u"}, 0.3, tie_bottom)
cell.box(METAL1, 0, tie_bottom + 0.09, width, tie_bottom + 0.69)
well_tie_bottom = 4.2
cell.place("ntap1", {"w": f"{width - 0.6:g}u", "l": "1u"}, 0.3, well_tie_bottom)
cell.box(METAL1, 0, well_tie_bottom + 0.09, width, well_tie_bottom + 0.91)
cell.box(NWELL, 0, channel - 0.31, width, well_tie_bottom + 1.24)
cell.box(PSD, column_a - 0.18, channel - 0.3, column_d + 1.5, channel + 2.3)

# sources to the rails
for x, bottom in ((column_a, -0.5), (column_b, -2.0), (column_c, -0.3), (column_d, -1.0)):
    cell.vline(METAL1, x + 0.15, tie_bottom + 0.4, bottom, width=0.16)
cell.vline(METAL1, column_d + 1.68, tie_bottom + 0.4, -0.5, width=0.16)
for x, height in ((column_a, 1.0), (column_b, 0.5), (column_c, 2.0), (column_d, 1.0)):
    cell.vline(METAL1, x + 0.15, channel + height, well_tie_bottom + 0.5, width=0.16)

# input buffer, SEL to selb
cell.box(POLY, column_a + 0.34, 0, column_a + 0.47, channel)
cell.box(POLY, column_a, pad_row - 0.15, column_a + 0.47, pad_row + 0.15)
cell.poly_contact(column_a + 0.15, pad_row, metal=(0.32, 0.32))
cell.hline(METAL1, pad_row, 0, column_a + 0.31, width=0.32)
cell.vline(METAL1, column_a + 0.66, -0.5, channel + 1.0)
cell.hline(METAL1, pad_row, column_a + 0.51, column_b + 0.31, width=0.32)

# force gate driver, selb to fg
cell.box(POLY, column_b + 0.34, 0, column_b + 0.47, pad_row + 0.15)
cell.box(POLY, column_b + 0.34, pad_row - 0.15, column_b + 0.84, channel)
cell.box(POLY, column_b, pad_row - 0.15, column_b + 0.47, pad_row + 0.15)
cell.poly_contact(column_b + 0.15, pad_row, metal=(0.32, 0.32))
cell.vline(METAL1, column_b + 0.66, -2.0, pad_row + 0.16)
cell.vline(METAL1, column_b + 1.03, pad_row - 0.16, channel + 0.5)
cell.hline(METAL1, pad_row, column_b + 0.51, column_c + 0.31, width=0.32)

# force gate detect, fg to fgb
cell.box(POLY, column_c + 0.34, 0, column_c + 0.84, pad_row + 0.15)
cell.box(POLY, column_c + 0.34, pad_row - 0.15, column_c + 0.47, channel)
cell.box(POLY, column_c, pad_row - 0.15, column_c + 0.47, pad_row + 0.15)
cell.poly_contact(column_c + 0.15, pad_row, metal=(0.32, 0.32))
cell.vline(METAL1, column_c + 1.03, -0.3, jog_row + 0.15)
cell.hline(METAL1, jog_row, column_c + 0.51, column_c + 1.18)
cell.vline(METAL1, column_c + 0.66, jog_row - 0.15, channel + 2.0)

# sense gate nor: selb on the left gates, fgb on the right ones
cell.box(POLY, column_d + 0.34, 0, column_d + 0.47, channel)
cell.box(POLY, column_d, pad_row - 0.15, column_d + 0.47, pad_row + 0.15)
cell.poly_contact(column_d + 0.15, pad_row, metal=(0.32, 0.32))
cell.box(POLY, column_d + 0.85, pad_row - 0.15, column_d + 0.98, channel)
cell.box(POLY, column_d + 1.36, 0, column_d + 1.49, pad_row + 0.15)
cell.box(POLY, column_d + 0.85, pad_row - 0.15, column_d + 1.9, pad_row + 0.15)
cell.poly_contact(column_d + 1.75, pad_row, metal=(0.32, 0.32))
cell.vline(METAL1, column_d + 0.66, -1.0, pad_row + 0.16)
cell.hline(METAL1, pad_row, column_d + 0.51, column_d + 1.32, width=0.32)
cell.vline(METAL1, column_d + 1.17, -0.5, channel + 1.0)

# selb and fgb across the channel on metal2
cell.via(column_a + 0.66, pad_row, pad=0.29)
cell.via(column_d + 0.15, pad_row, pad=0.29)
cell.hline(METAL2, pad_row, column_a + 0.515, column_d + 0.295, width=0.29)
cell.via(column_c + 0.66, jog_row, pad=0.29)
cell.via(column_d + 1.75, pad_row, pad=0.29)
cell.hline(METAL2, jog_row, column_c + 0.515, column_d + 1.895, width=0.29)
cell.vline(METAL2, column_d + 1.75, pad_row - 0.145, jog_row + 0.145, width=0.29)

# switches: force switch of four fingers and sense switch of one, each with dummy ends
switch_top = -4.1
force_x = 0.6
force_fingers = 6
force_height = 5.0
force = cell.mos("nmos", force_height * force_fingers, 0.13, force_x, switch_top - force_height,
                 fingers=force_fingers)
sense_x = column_d + 0.255
sense_height = 2.0
sense = cell.mos("nmos", sense_height * 3, 0.13, sense_x, switch_top - sense_height, fingers=3)
for x in force.strips:
    cell.vline(METAL1, x, switch_top - force_height, switch_top)
for x in sense.strips:
    cell.vline(METAL1, x, switch_top - sense_height, switch_top)

# force switch gate strap, fg from the driver
strap_left = force.gates[1] - 0.065
strap_right = force.gates[force_fingers - 2] + 0.065
for x in force.gates[1:force_fingers - 1]:
    cell.box(POLY, x - 0.065, switch_top, x + 0.065, switch_top + 0.3)
cell.box(POLY, strap_left, switch_top + 0.3, strap_right, switch_top + 0.7)
cell.contact_row(strap_left, strap_right, switch_top + 0.5)
cell.box(METAL1, strap_left, switch_top + 0.33, strap_right, switch_top + 0.67)
cell.via(column_b + 0.66, -1.0, pad=0.29)
cell.via(column_b + 0.66, switch_top + 0.5, pad=0.29)
cell.vline(METAL2, column_b + 0.66, switch_top + 0.5, -1.0, width=0.29)

# sense switch gate, sg from the nor
cell.box(POLY, sense.gates[1] - 0.065, switch_top, sense.gates[1] + 0.065, switch_top + 0.5)
cell.poly_contact(sense.gates[1], switch_top + 0.5, metal=(0.32, 0.32))
cell.via(column_d + 1.17, -0.25, pad=0.29)
cell.via(sense.gates[1], switch_top + 0.5, pad=0.29)
cell.vline(METAL2, sense.gates[1], switch_top + 0.5, -0.25, width=0.29)

# dummy gates tied to their own outer stripe, so LVS drops the dummies as shorted
for x, outer, bottom in ((force.gates[0], force.strips[0], switch_top - force_height),
                         (force.gates[-1], force.strips[-1], switch_top - force_height),
                         (sense.gates[0], sense.strips[0], switch_top - sense_height),
                         (sense.gates[-1], sense.strips[-1], switch_top - sense_height)):
    cell.box(POLY, x - 0.065, bottom - 0.3, x + 0.065, bottom)
    cell.poly_contact(x, bottom - 0.42, metal=(0.32, 0.32))
    cell.box(METAL1, min(x, outer) - 0.15, bottom - 0.58, max(x, outer) + 0.15, bottom - 0.26)
    cell.vline(METAL1, outer, bottom - 0.58, bottom)

# column bus S on metal2, fuse F on metal2, sense line SNS on metal3
force_bottom = switch_top - force_height
source_bus = (force_bottom + 0.2, force_bottom + 2.3)
fuse_bus = (force_bottom + 2.7, switch_top - 0.2)
sense_bus = (switch_top - sense_height + 0.1, switch_top - 0.2)
cell.box(METAL2, 0, source_bus[0], width, source_bus[1])
for i in (2, 4):
    cell.via_column(force.strips[i], *source_bus, pad=0.29)
# F ends 0.1 um right of its last via column's centre, with narrow pads there, so that F and the
# sense line's plate, both wider than 0.39 um, stand 0.265 um apart along their run (0.24 um at least)
cell.box(METAL2, force_x, fuse_bus[0], sense.strips[1] + 0.1, fuse_bus[1])
for i in (0, 1, 3, 5, 6):
    cell.via_column(force.strips[i], *fuse_bus, pad=0.29)
for x in sense.strips[:2]:
    cell.via_column(x, *sense_bus, pad=0.2)
cell.box(METAL2, sense.strips[2] - 0.145, sense_bus[0], sense.strips[3] + 0.15, sense_bus[1])
# the sense line carries no current, so a narrow strip keeps its coupling to F low
sense_strip = sum(sense_bus) / 2
for x in sense.strips[2:]:
    cell.via_column(x, *sense_bus, pad=0.29)
    cell.via(x, sense_strip, 2, 3, pad=0.29)
cell.box(METAL3, 0, sense_strip - 0.2, width, sense_strip + 0.2)

cell.label(METAL1_TEXT, "SEL", 0.1, pad_row)
cell.label(METAL2_TEXT, "S", width / 2, sum(source_bus) / 2)
cell.label(METAL2_TEXT, "F", force_x + 1.0, sum(fuse_bus) / 2)
cell.label(METAL3_TEXT, "SNS", width / 2, sense_strip)
cell.label(METAL1_TEXT, "VDD", width / 2, well_tie_bottom + 0.5)
cell.label(METAL1_TEXT, "VSS", width / 2, tie_bottom + 0.39)

cell.write(sys.argv[1])
