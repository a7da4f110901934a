import sys

from kit import (METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, METAL5, METALS, NWELL, POLY,
                 TOPMETAL1, TOPVIA1, Cell, mirror_x)

cell = Cell("haifuse_latch")

# cell frame
left_edge, right_edge = -14.5, 14.5
vss_low, vdd_low, vss_high = -10.7, 9.2, 24.5
vss_rail, vdd_rail, vss_top_rail = vss_low + 0.39, vdd_low + 0.5, vss_high + 0.39


def strip_to(device, i, y, width=0.16, target=cell):
    x = device.strips[i]
    edge = device.top if y > device.top else device.bottom
    target.vline(METAL1, x, edge, y, width)


def contact_above(target, device, x, y):
    # poly up from the gate and across to a contact at x, clear of the strips that go up
    gate = device.gates[0]
    target.box(POLY, gate - 0.065, device.top, gate + 0.065, y)
    target.box(POLY, min(gate - 0.065, x), y - 0.15, max(gate + 0.065, x), y + 0.15)
    target.poly_contact(x, y)


# input pair: ABBA | BAAB in two islands of 2 um fingers, XN1 (A) on X and XN2 (B) on XR
pair_length = 1.0
pair_pitch = pair_length + 0.38
pair_left = cell.mos("nmos", 8.0, pair_length, -7.7, 0.0, fingers=4)
pair_right = cell.mos("nmos", 8.0, pair_length, 1.88, 0.0, fingers=4, flip=True)
pair_top = pair_left.top
gate_half = pair_length / 2

# dummy gates on the field at either end, tied to the drain beside them
# The dummies are poly alone, set 0.05 um beyond the pitch to keep their space to the active
# area. Dummy transistors with all three terminals on da or db extracted unevenly: Magic gave
# one of each pair the node's remainder and the other a zero junction, which the model then
# recomputes, and db came out with 0.3 um2 more junction than da, worth -0.24 uA of balance
# at fast.
for island in (pair_left, pair_right):
    ends = ((island.gates[0] - pair_pitch - 0.05, 0), (island.gates[3] + pair_pitch + 0.05, 4))
    for x, strip in ends:
        cell.box(POLY, x - gate_half, -0.18, x + gate_half, pair_top + 0.5)
        cell.poly_contact(x, pair_top + 0.35)
        strip_x = island.strips[strip]
        cell.box(METAL1, min(x, strip_x) - 0.15, pair_top + 0.2, max(x, strip_x) + 0.15, pair_top + 0.5)

# drain and tail bars above the pair
# Each island takes the drain of its outer fingers on the low bar and that of its middle
# fingers on the high bar, so da and db swap bars in the middle and the two drains see the same
# wiring.
low_bar, tail_bar, high_bar = 3.0, 3.55, 4.1
swap_x = 0.6
for island, side in ((pair_left, -1), (pair_right, 1)):
    for i in (1, 3):
        strip_to(island, i, tail_bar)
        cell.via(island.strips[i], tail_bar)
    for i in (0, 4):
        strip_to(island, i, low_bar)
        cell.via(island.strips[i], low_bar)
    strip_to(island, 2, high_bar)
    cell.via(island.strips[2], high_bar)
    cell.hline(METAL2, low_bar, island.strips[0 if side < 0 else 4], side * swap_x)
    cell.hline(METAL2, high_bar, island.strips[2], side * swap_x)

# the swap, da under the tail bar on metal1 and db over it on metal3, in the same path
# The balance is sensitive to the layers here. With da on metal3 and db on metal4, db had
# 60 aF more to the substrate and da 28 aF more to bot, and the balance moved by -0.26 uA at fast.
for (start, end), layer in (((low_bar, high_bar), 1), ((high_bar, low_bar), 3)):
    cell.via(-swap_x, start, min(layer, 2), max(layer, 2))
    cell.box(METALS[layer - 1], -swap_x - 0.15, start - 0.15, 0.15, start + 0.15)
    cell.vline(METALS[layer - 1], 0.0, start, end)
    cell.box(METALS[layer - 1], -0.15, end - 0.15, swap_x + 0.15, end + 0.15)
    cell.via(swap_x, end, min(layer, 2), max(layer, 2))

# gate straps under the pair: inner pairs of fingers and outer U straps
inner_y, outer_y = -0.4, -1.1
straps = {}
for island, inner_net, outer_net in ((pair_left, "XR", "X"), (pair_right, "X", "XR")):
    for first, last, y, net in ((1, 2, inner_y, inner_net), (0, 3, outer_y, outer_net)):
        for i in (first, last):
            x = island.gates[i]
            cell.box(POLY, x - gate_half, y - 0.15, x + gate_half, 0.0)
        left, right = island.gates[first] - gate_half, island.gates[last] + gate_half
        cell.box(POLY, left, y - 0.15, right, y + 0.15)
        x = island.strips[2] if first == 1 else island.strips[1 if island is pair_left else 3]
        cell.poly_contact(x, y)
        straps[(net, island is pair_left)] = (x, y)

# hold switch pair of X on the right, its mirror image for XR on the left
hold_on_bar, hold_off_bar, line_y = -11.3, -11.9, -5.3
far_inner, near, far_outer = -1.8, -2.35, -2.9
hold = cell.part("hold")
pmos_switch = hold.mos("pmos", 2.4, 0.13, 8.7, -3.5)
nmos_switch = hold.mos("nmos", 2.0, 0.13, 8.7, -6.3)
inner_x, outer_x = pmos_switch.strips
for x in pmos_switch.strips:
    hold.vline(METAL1, x, nmos_switch.top, pmos_switch.bottom, 0.16)
switch_gate = pmos_switch.gates[0]
hold.box(POLY, switch_gate - 0.065, pmos_switch.top, switch_gate + 0.065, pmos_switch.top + 0.55)
hold.poly_contact(switch_gate, pmos_switch.top + 0.35)
hold.box(POLY, switch_gate - 0.065, nmos_switch.bottom - 0.55, switch_gate + 0.065, nmos_switch.bottom)
hold.poly_contact(switch_gate, nmos_switch.bottom - 0.35)

# well with its own tie, the hold level up on metal3 at level_x
hold.place("ntap1", {"w": "1u", "l": "1u"}, 9.9, -2.8)
hold.box(NWELL, 8.39, pmos_switch.bottom - 0.31, 11.2, pmos_switch.top + 0.31)
level_x = 10.5
hold.box(METAL1, outer_x - 0.08, -2.5, level_x + 0.08, -2.1)
hold.via(level_x, -2.3, 1, 3)

# hold drive from the bars under the cell
off_x = 11.7
hold.via(switch_gate, pmos_switch.top + 0.35)
hold.hline(METAL2, pmos_switch.top + 0.35, switch_gate, off_x)
hold.via(off_x, pmos_switch.top + 0.35, 2, 3)
hold.vline(METAL3, off_x, pmos_switch.top + 0.35, hold_off_bar)
hold.via(off_x, hold_off_bar, 2, 3)
hold.via(switch_gate, nmos_switch.bottom - 0.35)
hold.vline(METAL2, switch_gate, nmos_switch.bottom - 0.35, hold_on_bar)

# X out to the edge and in towards the pair
hold.via(inner_x, line_y)
hold.hline(METAL2, line_y, inner_x, 13.5)
for track in (near, far_outer):
    hold.via(inner_x, track)
cell.insert(hold)
cell.insert(hold, mirror_x(0.0))

# hold drive bars
cell.hline(METAL2, hold_on_bar, -switch_gate, switch_gate)
cell.hline(METAL2, hold_off_bar, -off_x, off_x)

# X and XR in to the pair
# Each far line changes track in the middle and runs half its way on either track, which gives
# X and XR the same neighbours. X crosses under XR there on metal1.
twist = 0.3
for side, net in ((1, "X"), (-1, "XR")):
    x, y = straps[(net, side < 0)]
    cell.vline(METAL1, x, y, near, 0.2)
    cell.via(x, near)
    cell.hline(METAL2, near, x, side * inner_x)
    x, y = straps[(net, side > 0)]
    cell.vline(METAL1, x, y, far_inner, 0.2)
    cell.via(x, far_inner)
    cell.hline(METAL2, far_outer, side * inner_x, side * twist)
cell.hline(METAL2, far_inner, straps[("X", True)][0], -3 * twist)
cell.via(-3 * twist, far_inner)
cell.hline(METAL1, far_inner, -3 * twist, twist)
cell.vline(METAL1, twist, far_outer, far_inner)
cell.via(twist, far_outer)
cell.hline(METAL2, far_inner, -twist, straps[("XR", False)][0])
cell.vline(METAL2, -twist, far_outer, far_inner)

# comparator: an nmos and a pmos row over the bars, one half drawn for oa and mirrored for ob
# The gate pads between the rows sit on the tracks they join, which keeps them 0.2 um clear of
# the strips that end at either row.
nmos_y, pmos_y = 5.0, 7.25
low_track, high_track = 6.35, 6.9
bridge_y, vss_y, strobe_y, foot_pad_y = 4.7, 4.7, 8.6, 2.4
half = cell.part("half")

# regeneration, XN3 under XP3 with the drain oa in the middle
core_nmos = half.mos("nmos", 1.0, 0.13, -2.12, nmos_y, fingers=2)
core_pmos = half.mos("pmos", 2.0, 0.13, -2.12, pmos_y, fingers=2)
for gate in core_nmos.gates:
    half.box(POLY, gate - 0.065, core_nmos.top, gate + 0.065, core_pmos.bottom)
half.vline(METAL1, core_nmos.strips[1], core_nmos.top, core_pmos.bottom, 0.16)
for i in (0, 2):
    strip_to(core_pmos, i, vdd_rail, target=half)
    strip_to(core_nmos, i, bridge_y, target=half)

# precharge of da, whose drain joins the core sources and the pair's da strip on a bridge
precharge_da = half.mos("pmos", 0.5, 0.13, -3.26, pmos_y)
strip_to(precharge_da, 0, vdd_rail, target=half)
strip_to(precharge_da, 1, bridge_y, target=half)
half.hline(METAL1, bridge_y, precharge_da.strips[1] - 0.08, core_nmos.strips[2] + 0.08, 0.2)
half.vline(METAL1, pair_left.strips[4], low_bar, bridge_y, 0.16)
contact_above(half, precharge_da, precharge_da.strips[1], strobe_y)
half.via(precharge_da.strips[1], strobe_y)

# precharge of oa
precharge_out = half.mos("pmos", 0.5, 0.13, -4.4, pmos_y)
strip_to(precharge_out, 0, vdd_rail, target=half)
strip_to(precharge_out, 1, high_track, target=half)
contact_above(half, precharge_out, precharge_out.strips[1], strobe_y)
half.via(precharge_out.strips[1], strobe_y)

# output inverter, drain on the outer strip
inverter_pmos = half.mos("pmos", 1.0, 0.13, -5.54, pmos_y)
inverter_nmos = half.mos("nmos", 0.5, 0.13, -5.54, core_nmos.top - 0.5)
gate = inverter_pmos.gates[0]
half.box(POLY, gate - 0.065, inverter_nmos.top, gate + 0.065, inverter_pmos.bottom)
half.vline(METAL1, inverter_pmos.strips[0], inverter_nmos.top, inverter_pmos.bottom, 0.16)
strip_to(inverter_pmos, 1, vdd_rail, target=half)
strip_to(inverter_nmos, 1, vss_y, target=half)
half.via(inverter_nmos.strips[1], vss_y)

# inputs: the core's pad on the low track, the output inverter's over its supply strip
pad_x, cross_x = -0.9, 0.3
half.box(POLY, core_nmos.gates[0] - 0.065, low_track - 0.15, pad_x, low_track + 0.15)
half.poly_contact(pad_x, low_track)
rail_x = inverter_pmos.strips[1]
half.box(POLY, inverter_pmos.gates[0] - 0.065, high_track - 0.15, rail_x, high_track + 0.15)
half.poly_contact(rail_x, high_track)

# oa on the high track
for x in (rail_x, precharge_out.strips[1], core_nmos.strips[1]):
    half.via(x, high_track)
half.hline(METAL2, high_track, rail_x, -cross_x)

# ground for the nmos row from the low rail
riser_x = -11.6
half.vline(METAL1, riser_x, vss_rail, vss_y)
half.via(riser_x, vss_y)
half.hline(METAL2, vss_y, riser_x, inverter_nmos.strips[1])

# foot half beside the pair, drain on the tail bar, sources on the ground riser
foot = half.mos("nmos", 4.0, 0.13, -10.82, 0.0, fingers=2)
foot_drain = foot.strips[1]
strip_to(foot, 1, tail_bar, target=half)
half.via(foot_drain, tail_bar)
for i in (0, 2):
    strip_to(foot, i, -0.4, target=half)
half.hline(METAL1, -0.4, riser_x, foot.strips[2] + 0.08)
for gate in foot.gates:
    half.box(POLY, gate - 0.065, foot.top, gate + 0.065, foot_pad_y)
strobe_x = foot.strips[2]
half.box(POLY, foot.gates[0] - 0.065, foot_pad_y - 0.15, strobe_x + 0.15, foot_pad_y + 0.15)
half.poly_contact(strobe_x, foot_pad_y)

# strobe down to the foot on metal3, inside the hold level line
half.via(strobe_x, foot_pad_y, 1, 3)
half.vline(METAL3, strobe_x, foot_pad_y, strobe_y)
half.via(strobe_x, strobe_y, 2, 3)
cell.insert(half)
cell.insert(half, mirror_x(0.0))
cell.hline(METAL2, tail_bar, foot_drain, -foot_drain)
cell.hline(METAL2, strobe_y, strobe_x, -strobe_x)

# cross-coupling in the middle
# oa drops to the low track on metal2 and ob on metal1, so that oa and ob differ only here,
# as X and XR do under the pair.
cell.vline(METAL2, -cross_x, high_track, low_track)
cell.hline(METAL2, low_track, -cross_x, -pad_x)
cell.via(-pad_x, low_track)
cell.via(cross_x, high_track)
cell.vline(METAL1, cross_x, high_track, low_track, 0.16)
cell.hline(METAL1, low_track, pad_x, cross_x)

# last inverter to OUT_B on the oa side
last_pmos = cell.mos("pmos", 1.0, 0.13, -6.68, pmos_y)
last_nmos = cell.mos("nmos", 0.5, 0.13, -6.68, inverter_nmos.bottom)
gate = last_pmos.gates[0]
rail_x = last_pmos.strips[1]
out_x = last_pmos.strips[0]
cell.box(POLY, gate - 0.065, last_nmos.top, gate + 0.065, last_pmos.bottom)
cell.vline(METAL1, out_x, last_nmos.top, last_pmos.bottom, 0.16)
cell.box(POLY, gate - 0.065, low_track - 0.15, rail_x, low_track + 0.15)
cell.poly_contact(rail_x, low_track)
cell.box(METAL1, rail_x - 0.15, low_track - 0.15, inverter_pmos.strips[0] + 0.08, low_track + 0.15)
strip_to(last_pmos, 1, vdd_rail)
strip_to(last_nmos, 1, vss_y)
cell.via(rail_x, vss_y)

# strobe inverter on the ob side, RESET in from the right
strobe_pmos = cell.mos("pmos", 2.0, 0.13, 5.87, pmos_y, fingers=2)
strobe_nmos = cell.mos("nmos", 1.0, 0.13, 5.87, inverter_nmos.bottom, fingers=2)
for gate in strobe_pmos.gates:
    cell.box(POLY, gate - 0.065, strobe_nmos.top, gate + 0.065, strobe_pmos.bottom)
cell.vline(METAL1, strobe_pmos.strips[1], strobe_nmos.top, strobe_pmos.bottom, 0.16)
strip_to(strobe_pmos, 1, strobe_y)
cell.via(strobe_pmos.strips[1], strobe_y)
for i in (0, 2):
    strip_to(strobe_pmos, i, vdd_rail)
    strip_to(strobe_nmos, i, vss_y)
    cell.via(strobe_nmos.strips[i], vss_y)
reset_x = strobe_pmos.strips[2]
cell.box(POLY, strobe_pmos.gates[0] - 0.065, low_track - 0.15, reset_x + 0.15, low_track + 0.15)
cell.poly_contact(reset_x, low_track)
cell.via(reset_x, low_track)
cell.hline(METAL2, low_track, reset_x, 8.2)

# foot pull-up beside it, drain down to the tail bar
pullup = cell.mos("pmos", 0.5, 0.13, 7.9, pmos_y)
strip_to(pullup, 0, vdd_rail)
strip_to(pullup, 1, tail_bar)
cell.via(pullup.strips[1], tail_bar)
contact_above(cell, pullup, pullup.strips[1], strobe_y)
cell.via(pullup.strips[1], strobe_y)

# well over the pmos row, up to the VDD tie
cell.box(NWELL, -9.1, pmos_y - 0.31, 9.1, vdd_low + 1.24)

# rails
cell.place("ptap1", {"w": f"{right_edge - left_edge - 0.6:g}u", "l": "0.78u"}, left_edge + 0.3, vss_low)
cell.box(METAL1, left_edge, vss_low + 0.09, right_edge, vss_low + 0.69)
cell.place("ntap1", {"w": f"{right_edge - left_edge - 0.6:g}u", "l": "1u"}, left_edge + 0.3, vdd_low)
cell.box(METAL1, left_edge, vdd_low + 0.03, right_edge, vdd_low + 0.97)
cell.place("ptap1", {"w": f"{right_edge - left_edge - 0.6:g}u", "l": "0.78u"}, left_edge + 0.3, vss_high)
cell.box(METAL1, left_edge, vss_high + 0.09, right_edge, vss_high + 0.69)

# rails joined at the right edge
vss_riser, vdd_riser, enable_riser = 14.2, 13.5, 12.9
enable_y = 8.6
cell.via(vss_riser, vss_rail, 1, 3)
cell.via(vss_riser, vss_top_rail, 1, 3)
cell.vline(METAL3, vss_riser, vss_rail, vss_top_rail)

# hold levels: H D R D H between dummy ends, pmos copies over the long nmos mirror
pitch = 3.3
level_pmos_y, level_nmos_y = 10.8, 19.9
h_bar, hr_bar, rg_bar, vbf_y, eni_y = 18.3, 18.85, 19.5, 17.15, 17.3
roles = ["dummy", "h", "hr", "ref", "hr", "h", "dummy"]
cell.box(NWELL, -10.8, vdd_low, 10.8, level_pmos_y + 6.31)
for k, role in enumerate(roles):
    c = (k - 3) * pitch
    upper = cell.mos("pmos", 6.0, 0.5, c - 0.59, level_pmos_y)
    lower = cell.mos("nmos", 4.0, 2.0, c - 1.34, level_nmos_y)
    strip_to(upper, 0, vdd_rail)
    strip_to(lower, 0, vss_top_rail)
    cell.box(POLY, c - 0.25, upper.top, c + 0.25, upper.top + 0.5)
    cell.poly_contact(c, upper.top + 0.35)
    if role == "dummy":
        strip_to(upper, 1, vdd_rail)
        strip_to(upper, 1, upper.top + 0.5)
        cell.box(METAL1, c - 0.15, upper.top + 0.2, upper.strips[1] + 0.08, upper.top + 0.5)
        strip_to(lower, 1, vss_top_rail)
        cell.box(POLY, c - 1.0, lower.top, c + 1.0, lower.top + 0.4)
        cell.poly_contact(c, lower.top + 0.25)
        cell.vline(METAL1, c, lower.top + 0.25, vss_top_rail)
        continue
    cell.box(POLY, c - 0.25, lower.bottom - 0.55, c + 0.25, lower.bottom)
    cell.poly_contact(c, rg_bar)
    cell.via(c, rg_bar)
    if role == "ref":
        continue
    cell.box(METAL1, c - 0.15, upper.top + 0.2, upper.strips[1] + 0.08, upper.top + 0.5)
    strip_to(upper, 1, 17.85)
    cell.box(METAL1, upper.strips[1] - 0.08, 17.55, lower.strips[1] + 0.08, 17.85)
    cell.vline(METAL1, lower.strips[1], 17.55, lower.bottom, 0.16)
    cell.via(lower.strips[1], h_bar if role == "h" else hr_bar)
cell.hline(METAL2, h_bar, -pitch * 2 + 1.19, 10.5)
cell.hline(METAL2, hr_bar, -10.5, pitch * 2 - 1.19)
cell.hline(METAL2, rg_bar, -pitch * 2, 12.15)
cell.via(10.5, h_bar, 2, 3)
cell.via(-10.5, hr_bar, 2, 3)
cell.vline(METAL3, 10.5, -2.3, h_bar)
cell.vline(METAL3, -10.5, -2.3, hr_bar)

# reference branch: VBF copy, power-down break and mirror diode in the middle column
cell.via(0.0, level_pmos_y + 6.35)
cell.hline(METAL2, vbf_y, 0.0, left_edge)
breaker = cell.mos("nmos", 1.0, 0.13, 0.29, 17.6)
cell.vline(METAL1, breaker.strips[0], level_pmos_y + 6.0, breaker.bottom, 0.16)
cell.vline(METAL1, breaker.strips[1], breaker.top, rg_bar + 0.15, 0.16)
cell.box(METAL1, breaker.strips[1] - 0.08, rg_bar - 0.15, 1.19 + 0.15, rg_bar + 0.15)
cell.vline(METAL1, 1.19, rg_bar - 0.15, level_nmos_y, 0.16)
cell.via(1.19, rg_bar)
gate = breaker.gates[0]
cell.box(POLY, gate - 0.065, eni_y - 0.15, gate + 0.065, breaker.bottom)
cell.box(POLY, gate - 0.065, eni_y - 0.15, 1.65, eni_y + 0.15)
cell.poly_contact(1.5, eni_y)
cell.via(1.5, eni_y)
cell.hline(METAL2, eni_y, 1.5, right_edge)

# mirror off in power-down, at the end of the row
switch_off = cell.mos("nmos", 0.5, 0.13, 12.0, 20.4)
cell.vline(METAL1, switch_off.strips[0], rg_bar, switch_off.bottom, 0.16)
cell.via(switch_off.strips[0], rg_bar)
strip_to(switch_off, 1, vss_top_rail)
gate = switch_off.gates[0]
cell.box(POLY, gate - 0.065, switch_off.top, gate + 0.065, switch_off.top + 0.55)
cell.box(POLY, 11.85, switch_off.top + 0.25, gate + 0.065, switch_off.top + 0.55)
cell.poly_contact(12.0, switch_off.top + 0.4)
cell.via(12.0, switch_off.top + 0.4, 1, 3)
cell.hline(METAL3, switch_off.top + 0.4, 12.0, enable_riser)
cell.vline(METAL3, enable_riser, enable_y, switch_off.top + 0.4)
cell.via(enable_riser, enable_y, 2, 3)
cell.hline(METAL2, enable_y, enable_riser, right_edge)

# hold capacitors side by side over the hold levels, top plates on hr (left) and h (right),
# bottom plates on VDD
cap_y = 11.6
for cap_left, level_x in ((-18.65, -10.5), (0.65, 10.5)):
    cell.place("cmim", {"w": "18u", "l": "18u"}, cap_left, cap_y)
    cell.via(level_x, 9.65, 3, 5)
    cell.box(METAL5, level_x - 0.6, 9.35, level_x + 0.6, 10.7)
    cell.box(TOPVIA1, level_x - 0.21, 9.95, level_x + 0.21, 10.37)
    cell.box(TOPMETAL1, level_x - 0.82, 9.53, level_x + 0.82, cap_y + 0.6)
cell.box(METAL5, -0.1, cap_y - 0.6, 0.1, cap_y + 18.6)
cell.via(vdd_riser, vdd_rail, 1, 3)
cell.vline(METAL3, vdd_riser, vdd_rail, 10.45)
cell.via(vdd_riser, 10.45, 3, 5)
cell.box(METAL5, vdd_riser - 0.5, 10.1, vdd_riser + 0.5, cap_y)

# labels
cell.label(METAL1_TEXT, "VDD", -5.0, vdd_rail)
cell.label(METAL1_TEXT, "VSS", -5.0, vss_rail)
cell.label(METAL2_TEXT, "X", 13.3, line_y)
cell.label(METAL2_TEXT, "VBF", left_edge + 0.3, vbf_y)
cell.label(METAL2_TEXT, "ENI", right_edge - 0.3, eni_y)
cell.label(METAL2_TEXT, "EN_B", right_edge - 0.3, enable_y)
cell.label(METAL2_TEXT, "HOLD_ON", 0.0, hold_on_bar)
cell.label(METAL2_TEXT, "HOLD_OFF", 0.0, hold_off_bar)
cell.label(METAL2_TEXT, "RESET", 8.0, low_track)
cell.label(METAL1_TEXT, "OUT_B", out_x, 6.6)
cell.label(METAL2_TEXT, "XR", -13.3, line_y)
cell.label(METAL2_TEXT, "h", 9.0, h_bar)
cell.label(METAL2_TEXT, "hr", -9.0, hr_bar)
cell.label(METAL1_TEXT, "oa", core_nmos.strips[1], 6.6)
cell.label(METAL1_TEXT, "ob", -core_nmos.strips[1], 6.6)

cell.write(sys.argv[1])
