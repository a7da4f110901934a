import sys

from kit import (METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, METAL3_TEXT, METAL5, NWELL, POLY, TOPMETAL1,
                 TOPVIA1, Cell, mirror_y)

cell = Cell("haifuse_sense")

# memory row and the axis of the two pairs
finger = 3.0
length = 0.5
memory_x = 1.9
memory_y = 38.8
axis = memory_y + finger / 2
gc_track = memory_y - 0.82
gf_track = memory_y - 1.37
x_bus = (memory_y + 0.25, memory_y + 0.85)
vdd_bus = (memory_y + 1.2, memory_y + 1.8)


def stack(part, x, y):
    part.via(x, y, 1, 5, pad=0.4)
    part.box(METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    part.box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    part.box(TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# The memories are drawn in 3 um fingers, half the schematic's, so that each fine memory has
# two fingers and shares its centroid with the other. In the finger order D is a dummy, C and R
# are the coarse memories and f and g the fine ones. Each half is the mirror image of the
# other, so every memory has its centroid in the middle. Drains pair up on the even stripes
# (C and f on X, R and g on XR) and sources sit on the odd ones.
order = "D" + "CCRRCCRRCCRRCCRRCfgR" + "RgfCRRCCRRCCRRCCRRCC" + "D"
fingers = len(order)
memory = cell.mos("pmos", finger * fingers, length, memory_x, memory_y, fingers=fingers)
stripe, gate = memory.strips, memory.gates
memory_right = stripe[-1] + 0.15
drains = {"X": [], "XR": []}
for i in range(2, fingers - 1, 2):
    drains["X" if order[i - 1] in "Cf" else "XR"].append(stripe[i])
sources = [stripe[i] for i in range(1, fingers, 2)] + [stripe[0], stripe[-1]]

# main pair, drawn once and mirrored about the axis for the replica
pair = cell.part("pair")
coarse_cap = 36.0
fine_cap = 13.0
fine_cap_x = 37.9
switch_top = 36.2
fine_cap_y = switch_top - 11.0 - fine_cap
pair.place("cmim", {"w": f"{coarse_cap:g}u", "l": f"{coarse_cap:g}u"}, 0.6, 0.6)
pair.place("cmim", {"w": f"{fine_cap:g}u", "l": f"{fine_cap:g}u"}, fine_cap_x, fine_cap_y)
pair.box(METAL5, coarse_cap + 1.0, fine_cap_y - 0.6, fine_cap_x, fine_cap_y + fine_cap + 0.6)

# switches, preset pair on the left, wells on VBF and on X
preset_tie = 38.32
preset_p = pair.mos("pmos", 1.0, 0.13, 39.17, switch_top - 1.0)
preset_n = pair.mos("nmos", 0.5, 0.13, 40.6, switch_top - 0.5)
fine_n = pair.mos("nmos", 1.0, 0.13, 41.91, switch_top - 1.0)
fine_p = pair.mos("pmos", 1.0, 0.13, 43.34, switch_top - 1.0)
well_tie = 45.0
coarse_p = pair.mos("pmos", 12.0, 0.13, 45.85, switch_top - 6.0, fingers=2)
coarse_n = pair.mos("nmos", 4.0, 0.13, 47.79, switch_top - 4.0)
pair.place("ntap1", {"w": "1u", "l": "1u"}, preset_tie - 0.5, switch_top - 1.0)
pair.box(NWELL, preset_tie - 0.74, switch_top - 1.31, preset_p.strips[-1] + 0.46, switch_top + 0.31)
pair.place("ntap1", {"w": "1u", "l": "2u"}, well_tie - 0.5, switch_top - 2.5)
pair.box(NWELL, fine_p.strips[0] - 0.46, switch_top - 6.31, coarse_p.strips[-1] + 0.46, switch_top + 0.31)

# X and VBF on metal2 right above the switches, gc and gf on metal1 over to the memory row
x_row = switch_top + 0.5
for x in (preset_n.strips[1], preset_p.strips[0], fine_n.strips[0], fine_p.strips[1], coarse_p.strips[0],
          coarse_p.strips[2], coarse_n.strips[1]):
    pair.vline(METAL1, x, switch_top, x_row, width=0.2)
    pair.via(x, x_row)
for x, bottom in ((preset_tie, switch_top - 0.5), (well_tie, switch_top - 1.0)):
    pair.vline(METAL1, x, bottom, x_row + 0.2)
    pair.via(x, x_row)
pair.hline(METAL2, x_row, preset_tie - 0.2, preset_n.strips[1] + 0.2, width=0.4)
pair.hline(METAL2, x_row, fine_n.strips[0] - 0.2, coarse_n.strips[1] + 0.2, width=0.4)
for x in (preset_p.strips[1], preset_n.strips[0], fine_n.strips[1], fine_p.strips[0]):
    pair.vline(METAL1, x, switch_top, gf_track, width=0.2)
for x in (coarse_p.strips[1], coarse_n.strips[0]):
    pair.vline(METAL1, x, switch_top, gc_track, width=0.2)
pair.hline(METAL1, gc_track, gate[1] - 0.15, coarse_n.strips[0] + 0.15)
pair.hline(METAL1, gf_track, gate[order.index("f")] - 0.15, fine_p.strips[0] + 0.15)

# X from the drain bus of the row down to the switches
pair.box(METAL2, stripe[2] - 0.2, x_bus[0], well_tie + 0.2, x_bus[1])
pair.vline(METAL2, well_tie, x_row, x_bus[1], width=0.4)

# gc and gf up to the capacitor top plates
gc_stack = 10.0
gf_stack = 38.92
stack(pair, gc_stack, gc_track)
stack(pair, gf_stack, gf_track)
pair.box(TOPMETAL1, gc_stack - 0.82, coarse_cap, gc_stack + 0.82, gc_track)
pair.box(TOPMETAL1, gf_stack - 0.82, fine_cap_y + fine_cap - 0.5, gf_stack + 0.82, gf_track)

# switch gates contacted below, phase lines out to the risers on the right
tracks = {"COARSE_B": switch_top - 8.9, "COARSE": switch_top - 8.35, "FINE": switch_top - 7.8,
          "FINE_B": switch_top - 7.25}
risers = {"COARSE_B": 49.5, "COARSE": 50.05, "FINE": 50.6, "FINE_B": 51.15, "VSS": 51.7}
pads = [
    (preset_p.gates[0], switch_top - 1.0, "COARSE_B"),
    (preset_n.gates[0], switch_top - 0.5, "COARSE"),
    (fine_n.gates[0], switch_top - 1.0, "FINE"),
    (fine_p.gates[0], switch_top - 1.0, "FINE_B"),
    (coarse_n.gates[0], switch_top - 4.0, "COARSE"),
]
for x, bottom, name in pads:
    pair.box(POLY, x - 0.065, bottom - 0.45, x + 0.065, bottom)

# coarse pmos fingers joined under their middle stripe
pad_y = switch_top - 6.45
pair.box(POLY, coarse_p.gates[0] - 0.065, pad_y - 0.18, coarse_p.gates[1] + 0.065, switch_top - 6.18)
pads.append((coarse_p.strips[1], switch_top - 6.0, "COARSE_B"))
for x, bottom, name in pads:
    pair.poly_contact(x, bottom - 0.45, poly=(0.36, 0.36), metal=(0.3, 0.32))
    pair.vline(METAL1, x, tracks[name] - 0.15, bottom - 0.29)
    pair.via(x, tracks[name])
for name, y in tracks.items():
    start = min(x for x, _, pad in pads if pad == name)
    pair.hline(METAL2, y, start - 0.15, risers[name] + 0.15)
    pair.via(risers[name], y, 2, 3)

# substrate tie under the switch gates
vss_rail = switch_top - 9.81
pair.place("ptap1", {"w": "11.2u", "l": "0.78u"}, 37.8, vss_rail - 0.39)
pair.box(METAL1, 37.8, vss_rail - 0.3, risers["VSS"] + 0.2, vss_rail + 0.3)
pair.via(risers["VSS"], vss_rail, 1, 3)

cell.insert(pair)
cell.insert(pair, mirror_y(axis))

# risers from the main pair's lines to the replica's
for name, x in risers.items():
    bottom = vss_rail if name == "VSS" else tracks[name]
    cell.vline(METAL3, x, bottom, 2 * axis - bottom)
vbf_riser = preset_n.strips[1]
cell.via(vbf_riser, x_row, 2, 3)
cell.via(vbf_riser, 2 * axis - x_row, 2, 3)
cell.vline(METAL3, vbf_riser, x_row, 2 * axis - x_row)

# well ties at both ends of the row, VDD bus across the middle of the fingers
left_tie = memory_x - 1.6
right_tie = memory_right + 0.6
for x in (left_tie, right_tie):
    cell.place("ntap1", {"w": "1u", "l": f"{finger:g}u"}, x, memory_y)
cell.box(NWELL, left_tie - 0.24, memory_y - 0.31, right_tie + 1.24, memory_y + finger + 0.31)
cell.box(METAL2, left_tie, vdd_bus[0], right_tie + 1.0, vdd_bus[1])
for x in sources + [left_tie + 0.5, right_tie + 0.5]:
    cell.via(x, axis)

# bottom plates to VDD beside the left well tie
cell.via(left_tie + 0.5, axis, 2, 5)
cell.box(METAL5, left_tie + 0.19, coarse_cap + 1.0, left_tie + 0.81, 2 * axis - coarse_cap - 1.0)

# drain vias on the X bus and, mirrored, on the XR bus
for net, y in (("X", sum(x_bus) / 2), ("XR", 2 * axis - sum(x_bus) / 2)):
    for x in drains[net]:
        cell.via(x, y)

# gates of the main pair contacted below the row, of the replica above, dummies tied to VDD
for side, coarse, fine in ((1, "C", "f"), (-1, "R", "g")):
    edge = memory_y if side > 0 else memory_y + finger

    def at(depth):
        return edge - side * depth

    for i, role in enumerate(order):
        x = gate[i]
        if role == "D":
            outer = stripe[0] if i == 0 else stripe[-1]
            cell.box(POLY, x - length / 2, at(0), x + length / 2, at(0.51))
            cell.poly_contact(x, at(0.33), poly=(length, 0.36))
            cell.box(METAL1, min(x, outer) - 0.15, at(0.18), max(x, outer) + 0.15, at(0.48))
            cell.box(METAL1, outer - 0.08, at(0), outer + 0.08, at(0.48))
        elif role in (coarse, fine):
            depth = 0.82 if role == coarse else 1.37
            cell.box(POLY, x - length / 2, at(0), x + length / 2, at(depth + 0.18))
            cell.poly_contact(x, at(depth), poly=(length, 0.36))

# labels
cell.label(METAL2_TEXT, "VDD", 20.0, axis)
cell.label(METAL2_TEXT, "X", 42.0, sum(x_bus) / 2)
cell.label(METAL2_TEXT, "XR", 42.0, 2 * axis - sum(x_bus) / 2)
cell.label(METAL3_TEXT, "VBF", vbf_riser, axis)
for offset, (name, x) in zip((-2.4, -1.2, 0.0, 1.2, 2.4), risers.items()):
    cell.label(METAL3_TEXT, name, x, axis + offset)
cell.label(METAL1_TEXT, "gc", 30.0, gc_track)
cell.label(METAL1_TEXT, "gf", 30.0, gf_track)
cell.label(METAL1_TEXT, "gcr", 30.0, 2 * axis - gc_track)
cell.label(METAL1_TEXT, "gfr", 30.0, 2 * axis - gf_track)

cell.write(sys.argv[1])
