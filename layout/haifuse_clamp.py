import sys

from kit import CONT, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, POLY, Cell

cell = Cell("haifuse_clamp")

# one row of ten 5 um fingers, the outer two dummies
finger_width = 5.0
length = 0.5
fingers = 10
clamp = cell.mos("nmos", finger_width * fingers, length, 0, 0, fingers=fingers)
width = clamp.right

# source on the odd stripes and both ends, drain on the inner even ones
source_stripes = [0, fingers] + list(range(1, fingers, 2))
drain_stripes = list(range(2, fingers - 1, 2))
for x in clamp.strips:
    cell.vline(METAL1, x, 0, finger_width)

# drain and source buses on metal2 across the fingers
drain_bus = (2.8, 4.8)
source_bus = (0.2, 2.2)
cell.box(METAL2, 0, drain_bus[0], width, drain_bus[1])
cell.box(METAL2, 0, source_bus[0], width, source_bus[1])
for i in drain_stripes:
    cell.via_column(clamp.strips[i], *drain_bus)
for i in source_stripes:
    cell.via_column(clamp.strips[i], *source_bus)

# gate strap above the active, a contact row along it
strap_left = clamp.gates[1] - length / 2
strap_right = clamp.gates[fingers - 2] + length / 2
for x in clamp.gates[1:fingers - 1]:
    cell.box(POLY, x - length / 2, finger_width, x + length / 2, 5.3)
cell.box(POLY, strap_left, 5.3, strap_right, 5.7)
cell.contact_row(strap_left, strap_right, 5.5)
cell.box(METAL1, strap_left, 5.33, strap_right, 5.67)

# substrate tie under the row
tie_bottom = -1.6
cell.place("ptap1", {"w": f"{width:g}u", "l": "0.78u"}, 0, tie_bottom)
cell.box(METAL1, 0, tie_bottom + 0.09, width, tie_bottom + 0.69)

# dummy gates tied to their own outer source stripe, so LVS drops the dummies as shorted
for x, outer in ((clamp.gates[0], clamp.strips[0]), (clamp.gates[fingers - 1], clamp.strips[fingers])):
    cell.box(POLY, x - length / 2, -0.6, x + length / 2, 0)
    cell.box(CONT, x - 0.08, -0.5, x + 0.08, -0.34)
    cell.box(METAL1, min(x - 0.13, outer - 0.15), -0.55, max(x + 0.13, outer + 0.15), -0.29)
    cell.box(METAL1, outer - 0.15, -0.55, outer + 0.15, 0)

cell.label(METAL2_TEXT, "X", width / 2, sum(drain_bus) / 2)
cell.label(METAL2_TEXT, "S", width / 2, sum(source_bus) / 2)
cell.label(METAL1_TEXT, "G", (strap_left + strap_right) / 2, 5.5)
cell.label(METAL1_TEXT, "VSS", width / 2, tie_bottom + 0.39)

cell.write(sys.argv[1])
