import sys

from kit import (CONT, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL5, NWELL, POLY, TOPMETAL1,
                 TOPVIA1, VIA1, Cell)

cell = Cell("haifuse_sense")


def stack(x, y, top_metal=True):
    cell.via(x, y, 1, 5, pad=0.4)
    if top_metal:
        cell.box(METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        cell.box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        cell.box(TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# gate capacitors side by side, bottom plates on VDD
coarse_cap = 36.0
fine_cap = 13.0
fine_cap_x = 39.4
fine_cap_y = coarse_cap + 0.6 - fine_cap
edge = fine_cap_x + fine_cap + 0.6
cell.place("cmim", {"w": f"{coarse_cap:g}u", "l": f"{coarse_cap:g}u"}, 0.6, 0.6)
cell.place("cmim", {"w": f"{fine_cap:g}u", "l": f"{fine_cap:g}u"}, fine_cap_x, fine_cap_y)
cell.box(METAL5, coarse_cap + 1.0, fine_cap_y + 0.4, fine_cap_x, coarse_cap + 1.2)

# switches with their tops in one row, wells on X and on VBF
switch_top = 10.2
coarse_n = cell.mos("nmos", 4.0, 0.13, 39.8, switch_top - 4.0)
coarse_p = cell.mos("pmos", 12.0, 0.13, 41.23, switch_top - 6.0, fingers=2)
fine_p = cell.mos("pmos", 1.0, 0.13, 44.25, switch_top - 1.0)
fine_n = cell.mos("nmos", 1.0, 0.13, 45.68, switch_top - 1.0)
preset_n = cell.mos("nmos", 0.5, 0.13, 46.99, switch_top - 0.5)
preset_p = cell.mos("pmos", 1.0, 0.13, 48.42, switch_top - 1.0)
well_tie = 43.4
preset_tie = 50.08
cell.place("ntap1", {"w": "1u", "l": "2u"}, well_tie - 0.5, switch_top - 2.5)
cell.box(NWELL, coarse_p.strips[0] - 0.46, switch_top - 6.31, fine_p.strips[-1] + 0.46, switch_top + 0.31)
cell.place("ntap1", {"w": "1u", "l": "1u"}, preset_tie - 0.5, switch_top - 1.0)
cell.box(NWELL, preset_p.strips[0] - 0.46, switch_top - 1.31, preset_tie + 0.74, switch_top + 0.31)

# X and VBF on metal2 right above the switches, gc and gf on metal1 above them
# Metal1 over the active stays at the PCells' own width, which keeps the coupling of
# gc to X and to the switch gates low; X moves by up to 90 mV while gc is held.
x_row = switch_top + 0.5
gate_row = switch_top + 1.2
for x in (coarse_n.strips[0], coarse_p.strips[0], coarse_p.strips[2], fine_p.strips[0], fine_n.strips[1],
          preset_n.strips[0], preset_p.strips[1]):
    cell.vline(METAL1, x, switch_top, x_row, width=0.2)
    cell.via(x, x_row)
for x in (coarse_n.strips[1], coarse_p.strips[1], fine_p.strips[1], fine_n.strips[0], preset_n.strips[1],
          preset_p.strips[0]):
    cell.vline(METAL1, x, switch_top, gate_row, width=0.2)
for x, bottom in ((well_tie, switch_top - 1.0), (preset_tie, switch_top - 0.5)):
    cell.vline(METAL1, x, bottom, x_row + 0.2)
    cell.via(x, x_row)
cell.hline(METAL2, x_row, coarse_n.strips[0] - 0.2, fine_n.strips[1] + 0.2, width=0.4)
cell.hline(METAL2, x_row, preset_n.strips[0] - 0.2, preset_tie + 0.2, width=0.4)

# gc and gf up to the capacitor top plates
gc_stack = 38.42
gf_stack = 51.3
cell.hline(METAL1, gate_row, gc_stack - 0.2, coarse_p.strips[1] + 0.15)
cell.hline(METAL1, gate_row, fine_p.strips[1] - 0.15, gf_stack + 0.2)
stack(gc_stack, gate_row)
stack(gf_stack, gate_row)
cell.box(TOPMETAL1, coarse_cap, gate_row - 0.82, gc_stack + 0.82, gate_row + 0.82)
cell.box(TOPMETAL1, gf_stack - 0.82, gate_row - 0.82, gf_stack + 0.82, fine_cap_y + 1.0)

# switch gates contacted below, lines out to the right edge on metal2
tracks = {"COARSE_B": 1.3, "COARSE": 1.85, "FINE": 2.4, "FINE_B": 2.95}
pads = [
    (coarse_n.gates[0], switch_top - 4.0, "COARSE"),
    (fine_p.gates[0], switch_top - 1.0, "FINE_B"),
    (fine_n.gates[0], switch_top - 1.0, "FINE"),
    (preset_n.gates[0], switch_top - 0.5, "COARSE"),
    (preset_p.gates[0], switch_top - 1.0, "COARSE_B"),
]
for x, bottom, name in pads:
    cell.box(POLY, x - 0.065, bottom - 0.45, x + 0.065, bottom)

# coarse pmos fingers joined under their middle stripe
pad_y = switch_top - 6.45
cell.box(POLY, coarse_p.gates[0] - 0.065, pad_y - 0.18, coarse_p.gates[1] + 0.065, switch_top - 6.18)
pads.append((coarse_p.strips[1], switch_top - 6.0, "COARSE_B"))
for x, bottom, name in pads:
    cell.poly_contact(x, bottom - 0.45, poly=(0.36, 0.36), metal=(0.3, 0.32))
    cell.vline(METAL1, x, tracks[name] - 0.15, bottom - 0.29)
    cell.via(x, tracks[name])
for name, y in tracks.items():
    cell.hline(METAL2, y, min(x for x, _, pad in pads if pad == name) - 0.15, edge)

# substrate tie under the switch gates
cell.place("ptap1", {"w": "13u", "l": "0.78u"}, 39.5, 0.0)
cell.box(METAL1, 39.5, 0.09, 52.5, 0.69)

# memory row: dummy, four coarse fingers, the fine finger, five coarse fingers, dummy
finger = 6.0
length = 0.5
fingers = 12
fine_finger = 5
memory_x = 40.5
memory_y = 13.5
memory = cell.mos("pmos", finger * fingers, length, memory_x, memory_y, fingers=fingers)
stripe, gate = memory.strips, memory.gates
memory_right = stripe[-1] + 0.15
supply_stripes = [0, fingers] + list(range(1, fingers, 2))
drain_stripes = list(range(2, fingers - 1, 2))
supply_row = memory_y + finger + 0.35
for i in supply_stripes:
    cell.vline(METAL1, stripe[i], memory_y + finger, supply_row, width=0.2)

# VDD bar over the well tie, dummy gates on it, bottom plates fed from it
cell.place("ntap1", {"w": f"{memory_right - memory_x:g}u", "l": "1u"}, memory_x, supply_row + 0.45)
cell.box(METAL1, memory_x, supply_row, memory_right, supply_row + 1.55)
cell.box(NWELL, memory_x - 0.31, memory_y - 0.31, memory_right + 0.31, supply_row + 1.69)
for x in (gate[0], gate[-1]):
    cell.box(POLY, x - length / 2, memory_y + finger, x + length / 2, supply_row + 0.25)
    cell.poly_contact(x, supply_row + 0.2, poly=(length, 0.36), metal=(0.3, 0.32))
for x in (42.0, 46.0, 50.0):
    stack(x, supply_row + 1.15, top_metal=False)
    cell.box(METAL5, x - 0.31, supply_row + 0.84, x + 0.31, fine_cap_y)

# drain bus across the foot of the fingers, down to X of the switches
drain_bus = (memory_y + 0.3, memory_y + 1.15)
cell.box(METAL2, memory_x, drain_bus[0], memory_right, drain_bus[1])
for i in drain_stripes:
    for y in (drain_bus[0] + 0.2, drain_bus[1] - 0.2):
        cell.box(VIA1, stripe[i] - 0.095, y - 0.095, stripe[i] + 0.095, y + 0.095)
    cell.box(METAL1, stripe[i] - 0.11, drain_bus[0], stripe[i] + 0.11, drain_bus[1])
cell.vline(METAL2, coarse_p.strips[2], x_row, drain_bus[1])

# coarse gate strap under the row; the fine gate line crosses it on metal1
strap = (memory_y - 1.35, memory_y - 0.95)
coarse_gates = [x for i, x in enumerate(gate[1:fingers - 1], 1) if i != fine_finger]
for x in coarse_gates:
    cell.box(POLY, x - length / 2, strap[1], x + length / 2, memory_y)
    cell.box(CONT, x - 0.08, strap[0] + 0.12, x + 0.08, strap[0] + 0.28)
cell.box(POLY, gate[1] - length / 2, strap[0], gate[fingers - 2] + length / 2, strap[1])
strap_middle = sum(strap) / 2
cell.hline(METAL1, strap_middle, gate[1] - 0.13, gate[fine_finger - 1] + 0.13, width=0.34)
cell.hline(METAL1, strap_middle, gate[fine_finger + 1] - 0.13, gate[fingers - 2] + 0.13, width=0.34)
cell.vline(METAL1, coarse_p.strips[1], gate_row, strap_middle + 0.17)

# fine gate straight down to the fine switches
fine_x = gate[fine_finger]
cell.box(POLY, fine_x - length / 2, memory_y - 0.73, fine_x + length / 2, memory_y)
cell.box(CONT, fine_x - 0.08, memory_y - 0.63, fine_x + 0.08, memory_y - 0.47)
cell.vline(METAL1, fine_x, gate_row - 0.15, memory_y - 0.4)

cell.label(METAL1_TEXT, "VDD", (memory_x + memory_right) / 2, supply_row + 1.2)
cell.label(METAL1_TEXT, "VSS", 46.0, 0.39)
cell.label(METAL2_TEXT, "X", (coarse_n.strips[0] + fine_n.strips[1]) / 2, x_row)
cell.label(METAL2_TEXT, "VBF", preset_n.strips[0], x_row)
for name, y in tracks.items():
    cell.label(METAL2_TEXT, name, edge - 0.3, y)
cell.label(METAL1_TEXT, "gc", coarse_n.strips[1], gate_row)
cell.label(METAL1_TEXT, "gf", fine_n.strips[0], gate_row)

cell.write(sys.argv[1])
