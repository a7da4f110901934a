import os
import sys

import pya

klayout_tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(klayout_tech, "python"))
sys.path.insert(0, os.path.join(klayout_tech, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("haifuse_sense")

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
METAL1 = layout.layer(8, 0)
METAL1_TEXT = layout.layer(8, 25)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_TEXT = layout.layer(10, 25)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
VIA3 = layout.layer(49, 0)
METAL4 = layout.layer(50, 0)
VIA4 = layout.layer(66, 0)
METAL5 = layout.layer(67, 0)
TOPVIA1 = layout.layer(125, 0)
TOPMETAL1 = layout.layer(126, 0)


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(pya.DBox(left, bottom, right, top_edge))


def place(name, params, x, y):
    pcell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def mos(name, width, length, x, y, fingers=1):
    place(name, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": f"{fingers}"}, x, y)
    pitch = length + 0.38
    stripes = [x + 0.15 + i * pitch for i in range(fingers + 1)]
    gates = [x + 0.34 + length / 2 + i * pitch for i in range(fingers)]
    return stripes, gates


def vline(layer, x, bottom, top_edge, half=0.15):
    box(layer, x - half, bottom, x + half, top_edge)


def hline(layer, y, left, right, half=0.15):
    box(layer, left, y - half, right, y + half)


def via(cut, lower, upper, x, y, half=0.15):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(lower, x - half, y - half, x + half, y + half)
    box(upper, x - half, y - half, x + half, y + half)


def gate_contact(x, y, half=0.18):
    box(POLY, x - half, y - 0.18, x + half, y + 0.18)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def stack(x, y, top_metal=True):
    for cut, lower, upper in ((VIA1, METAL1, METAL2), (VIA2, METAL2, METAL3),
                              (VIA3, METAL3, METAL4), (VIA4, METAL4, METAL5)):
        via(cut, lower, upper, x, y, half=0.2)
    if top_metal:
        box(METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box(TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.DText(text, x, y))


# gate capacitors side by side, bottom plates on VDD
coarse_cap = 36.0
fine_cap = 13.0
fine_cap_x = 39.4
fine_cap_y = coarse_cap + 0.6 - fine_cap
edge = fine_cap_x + fine_cap + 0.6
place("cmim", {"w": f"{coarse_cap:g}u", "l": f"{coarse_cap:g}u"}, 0.6, 0.6)
place("cmim", {"w": f"{fine_cap:g}u", "l": f"{fine_cap:g}u"}, fine_cap_x, fine_cap_y)
box(METAL5, coarse_cap + 1.0, fine_cap_y + 0.4, fine_cap_x, coarse_cap + 1.2)

# switches with their tops in one row, wells on X and on VBF
switch_top = 10.2
coarse_n, coarse_n_gate = mos("nmos", 4.0, 0.13, 39.8, switch_top - 4.0)
coarse_p, coarse_p_gate = mos("pmos", 12.0, 0.13, 41.23, switch_top - 6.0, fingers=2)
fine_p, fine_p_gate = mos("pmos", 1.0, 0.13, 44.25, switch_top - 1.0)
fine_n, fine_n_gate = mos("nmos", 1.0, 0.13, 45.68, switch_top - 1.0)
preset_n, preset_n_gate = mos("nmos", 0.5, 0.13, 46.99, switch_top - 0.5)
preset_p, preset_p_gate = mos("pmos", 1.0, 0.13, 48.42, switch_top - 1.0)
well_tie = 43.4
preset_tie = 50.08
place("ntap1", {"w": "1u", "l": "2u"}, well_tie - 0.5, switch_top - 2.5)
box(NWELL, coarse_p[0] - 0.46, switch_top - 6.31, fine_p[-1] + 0.46, switch_top + 0.31)
place("ntap1", {"w": "1u", "l": "1u"}, preset_tie - 0.5, switch_top - 1.0)
box(NWELL, preset_p[0] - 0.46, switch_top - 1.31, preset_tie + 0.74, switch_top + 0.31)

# X and VBF on metal2 right above the switches, gc and gf on metal1 above them
# Metal1 over the active stays at the PCells' own width, which keeps the coupling of
# gc to X and to the switch gates low; X moves by up to 90 mV while gc is held.
x_row = switch_top + 0.5
gate_row = switch_top + 1.2
for x in (coarse_n[0], coarse_p[0], coarse_p[2], fine_p[0], fine_n[1], preset_n[0], preset_p[1]):
    vline(METAL1, x, switch_top, x_row, half=0.1)
    via(VIA1, METAL1, METAL2, x, x_row)
for x in (coarse_n[1], coarse_p[1], fine_p[1], fine_n[0], preset_n[1], preset_p[0]):
    vline(METAL1, x, switch_top, gate_row, half=0.1)
for x, bottom in ((well_tie, switch_top - 1.0), (preset_tie, switch_top - 0.5)):
    vline(METAL1, x, bottom, x_row + 0.2)
    via(VIA1, METAL1, METAL2, x, x_row)
hline(METAL2, x_row, coarse_n[0] - 0.2, fine_n[1] + 0.2, half=0.2)
hline(METAL2, x_row, preset_n[0] - 0.2, preset_tie + 0.2, half=0.2)

# gc and gf up to the capacitor top plates
gc_stack = 38.42
gf_stack = 51.3
hline(METAL1, gate_row, gc_stack - 0.2, coarse_p[1] + 0.15)
hline(METAL1, gate_row, fine_p[1] - 0.15, gf_stack + 0.2)
stack(gc_stack, gate_row)
stack(gf_stack, gate_row)
box(TOPMETAL1, coarse_cap, gate_row - 0.82, gc_stack + 0.82, gate_row + 0.82)
box(TOPMETAL1, gf_stack - 0.82, gate_row - 0.82, gf_stack + 0.82, fine_cap_y + 1.0)

# switch gates contacted below, lines out to the right edge on metal2
tracks = {"COARSE_B": 1.3, "COARSE": 1.85, "FINE": 2.4, "FINE_B": 2.95}
pads = [
    (coarse_n_gate[0], switch_top - 4.0, "COARSE"),
    (fine_p_gate[0], switch_top - 1.0, "FINE_B"),
    (fine_n_gate[0], switch_top - 1.0, "FINE"),
    (preset_n_gate[0], switch_top - 0.5, "COARSE"),
    (preset_p_gate[0], switch_top - 1.0, "COARSE_B"),
]
for x, bottom, name in pads:
    box(POLY, x - 0.065, bottom - 0.45, x + 0.065, bottom)

# coarse pmos fingers joined under their middle stripe
pad_y = switch_top - 6.45
box(POLY, coarse_p_gate[0] - 0.065, pad_y - 0.18, coarse_p_gate[1] + 0.065, switch_top - 6.18)
pads.append((coarse_p[1], switch_top - 6.0, "COARSE_B"))
for x, bottom, name in pads:
    gate_contact(x, bottom - 0.45)
    vline(METAL1, x, tracks[name] - 0.15, bottom - 0.29)
    via(VIA1, METAL1, METAL2, x, tracks[name])
for name, y in tracks.items():
    hline(METAL2, y, min(x for x, _, pad in pads if pad == name) - 0.15, edge)

# substrate tie under the switch gates
place("ptap1", {"w": "13u", "l": "0.78u"}, 39.5, 0.0)
box(METAL1, 39.5, 0.09, 52.5, 0.69)

# memory row: dummy, four coarse fingers, the fine finger, five coarse fingers, dummy
finger = 6.0
length = 0.5
fingers = 12
fine_finger = 5
memory_x = 40.5
memory_y = 13.5
stripe, gate = mos("pmos", finger * fingers, length, memory_x, memory_y, fingers=fingers)
memory_right = stripe[-1] + 0.15
supply_stripes = [0, fingers] + list(range(1, fingers, 2))
drain_stripes = list(range(2, fingers - 1, 2))
supply_row = memory_y + finger + 0.35
for i in supply_stripes:
    vline(METAL1, stripe[i], memory_y + finger, supply_row, half=0.1)

# VDD bar over the well tie, dummy gates on it, bottom plates fed from it
place("ntap1", {"w": f"{memory_right - memory_x:g}u", "l": "1u"}, memory_x, supply_row + 0.45)
box(METAL1, memory_x, supply_row, memory_right, supply_row + 1.55)
box(NWELL, memory_x - 0.31, memory_y - 0.31, memory_right + 0.31, supply_row + 1.69)
for x in (gate[0], gate[-1]):
    box(POLY, x - length / 2, memory_y + finger, x + length / 2, supply_row + 0.25)
    gate_contact(x, supply_row + 0.2, half=length / 2)
for x in (42.0, 46.0, 50.0):
    stack(x, supply_row + 1.15, top_metal=False)
    box(METAL5, x - 0.31, supply_row + 0.84, x + 0.31, fine_cap_y)

# drain bus across the foot of the fingers, down to X of the switches
drain_bus = (memory_y + 0.3, memory_y + 1.15)
box(METAL2, memory_x, drain_bus[0], memory_right, drain_bus[1])
for i in drain_stripes:
    for y in (drain_bus[0] + 0.2, drain_bus[1] - 0.2):
        box(VIA1, stripe[i] - 0.095, y - 0.095, stripe[i] + 0.095, y + 0.095)
    box(METAL1, stripe[i] - 0.11, drain_bus[0], stripe[i] + 0.11, drain_bus[1])
vline(METAL2, coarse_p[2], x_row, drain_bus[1])

# coarse gate strap under the row; the fine gate line crosses it on metal1
strap = (memory_y - 1.35, memory_y - 0.95)
coarse_gates = [x for i, x in enumerate(gate[1:fingers - 1], 1) if i != fine_finger]
for x in coarse_gates:
    box(POLY, x - length / 2, strap[1], x + length / 2, memory_y)
    box(CONT, x - 0.08, strap[0] + 0.12, x + 0.08, strap[0] + 0.28)
box(POLY, gate[1] - length / 2, strap[0], gate[fingers - 2] + length / 2, strap[1])
strap_middle = sum(strap) / 2
hline(METAL1, strap_middle, gate[1] - 0.13, gate[fine_finger - 1] + 0.13, half=0.17)
hline(METAL1, strap_middle, gate[fine_finger + 1] - 0.13, gate[fingers - 2] + 0.13, half=0.17)
vline(METAL1, coarse_p[1], gate_row, strap_middle + 0.17)

# fine gate straight down to the fine switches
fine_x = gate[fine_finger]
box(POLY, fine_x - length / 2, memory_y - 0.73, fine_x + length / 2, memory_y)
box(CONT, fine_x - 0.08, memory_y - 0.63, fine_x + 0.08, memory_y - 0.47)
vline(METAL1, fine_x, gate_row - 0.15, memory_y - 0.4)

label(METAL1_TEXT, "VDD", (memory_x + memory_right) / 2, supply_row + 1.2)
label(METAL1_TEXT, "VSS", 46.0, 0.39)
label(METAL2_TEXT, "X", (coarse_n[0] + fine_n[1]) / 2, x_row)
label(METAL2_TEXT, "VBF", preset_n[0], x_row)
for name, y in tracks.items():
    label(METAL2_TEXT, name, edge - 0.3, y)
label(METAL1_TEXT, "gc", coarse_n[1], gate_row)
label(METAL1_TEXT, "gf", fine_n[0], gate_row)

layout.write(sys.argv[1])
