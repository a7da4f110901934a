import sys

from kit import (METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, METAL5, NWELL, POLY, TOPMETAL1,
                 TOPVIA1, Cell, mirror_x)

cell = Cell("haifuse_latch")


def strip_to(device, i, y, width=0.16):
    x = device.strips[i]
    edge = device.top if y > device.top else device.bottom
    cell.vline(METAL1, x, edge, y, width)


# input pair: ABBA | BAAB in two islands of 1 um fingers, XP1 (A) on X and XP2 (B) on XR
pair_left = cell.mos("pmos", 6.0, 0.5, -6.08, 0.0, fingers=6)
pair_right = cell.mos("pmos", 6.0, 0.5, 0.5, 0.0, fingers=6, flip=True)
pair_top = pair_left.top

# dummy gates tied to their own drain
for island in (pair_left, pair_right):
    for gate, strips in ((0, (0, 1)), (5, (5, 6))):
        x = island.gates[gate]
        cell.box(POLY, x - 0.25, pair_top, x + 0.25, pair_top + 0.5)
        cell.poly_contact(x, pair_top + 0.35)
        cell.box(METAL1, island.strips[strips[0]] - 0.08, pair_top + 0.2, island.strips[strips[1]] + 0.08,
                 pair_top + 0.5)
        for i in strips:
            strip_to(island, i, pair_top + 0.5)

# drain and tail bars above the pair
# the da strips run on to the db bar, because the extracted junction areas follow the
# first metal of each drain net, and unequal metal there shows up as latch offset.
da_bar, tail_bar, db_bar = 2.0, 2.55, 3.1
for island, nets in ((pair_left, "aatbtaa"), (pair_right, "bbtatbb")):
    for i in (1, 2, 3, 4, 5):
        y = {"a": da_bar, "b": db_bar, "t": tail_bar}[nets[i]]
        strip_to(island, i, db_bar + 0.15 if nets[i] == "a" else y)
        cell.via(island.strips[i], y)
cell.hline(METAL2, da_bar, pair_left.strips[1], pair_right.strips[3])
cell.hline(METAL2, db_bar, pair_left.strips[3], pair_right.strips[5])
cell.hline(METAL2, tail_bar, pair_left.strips[2], pair_right.strips[4])

# power-down header
header = cell.mos("pmos", 8.0, 0.13, -0.66, 3.7, fingers=2)
strip_to(header, 1, tail_bar)
cell.via(header.strips[1], tail_bar)
for x in (header.gates[0], header.gates[1]):
    cell.box(POLY, x - 0.065, header.top, x + 0.065, header.top + 0.5)
cell.box(POLY, header.gates[0] - 0.065, header.top + 0.2, header.gates[1] + 0.065, header.top + 0.5)
enable_pad = header.top + 0.35
cell.poly_contact(0.0, enable_pad)
cell.via(0.0, enable_pad)

# gate straps under the pair: inner pairs of fingers and outer U straps
inner_y, outer_y = -0.4, -1.1
straps = {}
for island, inner_net, outer_net in ((pair_left, "XR", "X"), (pair_right, "X", "XR")):
    for first, last, y, net in ((2, 3, inner_y, inner_net), (1, 4, outer_y, outer_net)):
        for i in (first, last):
            x = island.gates[i]
            cell.box(POLY, x - 0.25, y - 0.15, x + 0.25, 0.0)
        cell.box(POLY, island.gates[first] - 0.25, y - 0.15, island.gates[last] + 0.25, y + 0.15)
        x = island.strips[3] if first == 2 else island.strips[2 if island is pair_left else 4]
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

# regenerative core: cross-coupled inverters with sources on da and db, output inverters outside
core_pmos_y, core_nmos_y, reset_y = -5.6, -7.6, -9.0
cross_oa, cross_ob = -5.95, -6.47
gate_pad_y = -6.1
for side in (1, -1):
    core_left = -1.605 if side < 0 else 0.795
    out_left = -3.405 if side < 0 else 2.595
    flip = side > 0
    pmos_core = cell.mos("pmos", 2.0, 0.13, core_left, core_pmos_y, flip=flip)
    nmos_core = cell.mos("nmos", 1.0, 0.13, core_left, core_nmos_y, flip=flip)
    pmos_out = cell.mos("pmos", 1.0, 0.13, out_left, core_pmos_y, flip=flip)
    nmos_out = cell.mos("nmos", 0.5, 0.13, out_left, core_nmos_y + 0.25, flip=flip)
    reset = cell.mos("nmos", 1.0, 0.13, -1.605 if side < 0 else 0.285, reset_y, fingers=2, flip=flip)
    output = 0 if side < 0 else 1
    source = 1 - output
    out_x = pmos_core.strips[output]
    tail_x = pmos_core.strips[source]

    # core inverter, output on the outer strip
    cell.vline(METAL1, out_x, reset.top, pmos_core.bottom, 0.16)
    gate = pmos_core.gates[0]
    cell.box(POLY, gate - 0.065, nmos_core.top, gate + 0.065, pmos_core.bottom)
    pad_x = gate + side * 0.8
    cell.box(POLY, min(gate, pad_x) - 0.065, gate_pad_y - 0.15, max(gate, pad_x) + 0.065, gate_pad_y + 0.15)
    cell.poly_contact(pad_x, gate_pad_y)
    own_track = cross_oa if side < 0 else cross_ob
    other_track = cross_ob if side < 0 else cross_oa
    cell.box(METAL1, pad_x - 0.15, min(gate_pad_y - 0.15, other_track - 0.15), pad_x + 0.15,
             max(gate_pad_y + 0.15, other_track + 0.15))
    cell.via(pad_x, other_track)
    cell.via(out_x, own_track)

    # output inverter
    gate = pmos_out.gates[0]
    drain_x = pmos_out.strips[1 if side < 0 else 0]
    rail_x = pmos_out.strips[0 if side < 0 else 1]
    cell.vline(METAL1, drain_x, nmos_out.top, pmos_out.bottom, 0.16)
    cell.box(POLY, gate - 0.065, nmos_out.top, gate + 0.065, pmos_out.bottom)
    pad_x = rail_x + side * 0.045
    cell.box(POLY, min(gate, pad_x) - 0.065, gate_pad_y - 0.15, max(gate, pad_x) + 0.065, gate_pad_y + 0.15)
    cell.poly_contact(pad_x, gate_pad_y)
    cell.box(METAL1, pad_x - 0.15, min(gate_pad_y, own_track) - 0.15, pad_x + 0.15,
             max(gate_pad_y, own_track) + 0.15)
    cell.via(pad_x, own_track)
    cell.hline(METAL2, own_track, pad_x, -(pmos_core.gates[0] + side * 0.8))

    # supplies of the output inverter
    cell.via(rail_x, pmos_out.top - 0.15, 1, 3)
    cell.vline(METAL3, rail_x, pmos_out.top - 0.15, 9.7)
    cell.via(rail_x, 9.7, 1, 3)
    cell.vline(METAL1, rail_x, -10.3, nmos_out.bottom, 0.16)

    # tail of the core inverter from the drain bar, down to the reset switch
    down_x = side * 0.435
    cell.box(METAL1, min(tail_x, down_x) - 0.15, pmos_core.top - 0.3, max(tail_x, down_x) + 0.15,
             pmos_core.top)
    cell.via(down_x, pmos_core.top - 0.15, 1, 3)
    bar = da_bar if side < 0 else db_bar
    cell.via(down_x, bar, 2, 3)
    cell.vline(METAL3, down_x, bar, reset.bottom + 0.25)
    reset_tail = reset.strips[2 if side < 0 else 0]
    cell.via(reset_tail, reset.bottom + 0.25, 1, 3)

    # core nmos source and the shared reset source
    ground_x = nmos_core.strips[source]
    cell.vline(METAL1, ground_x, reset.top, nmos_core.bottom, 0.16)
    cell.vline(METAL1, reset.strips[1], -10.3, reset.bottom, 0.16)

    # reset gates, strapped under the row and contacted outside it
    for i in (0, 1):
        x = reset.gates[i]
        cell.box(POLY, x - 0.065, reset.bottom - 0.5, x + 0.065, reset.bottom)
    reset_pad = side * 2.0
    ends = (reset_pad + side * 0.15, reset.gates[1 if side < 0 else 0] - side * 0.065)
    cell.box(POLY, min(ends), reset.bottom - 0.5, max(ends), reset.bottom - 0.2)
    cell.poly_contact(reset_pad, reset.bottom - 0.35)
    cell.via(reset_pad, reset.bottom - 0.35)

cell.hline(METAL2, reset_y - 0.35, -2.0, 2.0)

# cell frame and rails
left_edge, right_edge = -14.5, 14.5
vss_low, vdd_low, vss_high = -10.7, 9.2, 24.5
cell.place("ptap1", {"w": f"{right_edge - left_edge - 0.6:g}u", "l": "0.78u"}, left_edge + 0.3, vss_low)
cell.box(METAL1, left_edge, vss_low + 0.09, right_edge, vss_low + 0.69)
cell.place("ntap1", {"w": f"{right_edge - left_edge - 0.6:g}u", "l": "1u"}, left_edge + 0.3, vdd_low)
cell.box(METAL1, left_edge, vdd_low + 0.03, right_edge, vdd_low + 0.97)
cell.place("ptap1", {"w": f"{right_edge - left_edge - 0.6:g}u", "l": "0.78u"}, left_edge + 0.3, vss_high)
cell.box(METAL1, left_edge, vss_high + 0.09, right_edge, vss_high + 0.69)
vss_rail, vdd_rail, vss_top_rail = vss_low + 0.39, vdd_low + 0.5, vss_high + 0.39
cell.box(NWELL, -6.5, -5.95, 6.5, vdd_low + 1.24)
for i in (0, 2):
    strip_to(header, i, vdd_rail)

# rails joined at the right edge
vss_riser, vdd_riser, enable_riser = 14.2, 13.5, 12.9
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
cell.vline(METAL3, enable_riser, enable_pad, switch_off.top + 0.4)
cell.via(enable_riser, enable_pad, 2, 3)
cell.hline(METAL2, enable_pad, 0.0, enable_riser)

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
cell.label(METAL2_TEXT, "EN_B", 6.0, enable_pad)
cell.label(METAL2_TEXT, "HOLD_ON", 0.0, hold_on_bar)
cell.label(METAL2_TEXT, "HOLD_OFF", 0.0, hold_off_bar)
cell.label(METAL2_TEXT, "RESET", 0.0, reset_y - 0.35)
cell.label(METAL1_TEXT, "OUT_B", 2.745, -6.2)
cell.label(METAL2_TEXT, "XR", -13.3, line_y)
cell.label(METAL2_TEXT, "h", 9.0, h_bar)
cell.label(METAL2_TEXT, "hr", -9.0, hr_bar)
cell.label(METAL1_TEXT, "oa", -1.455, -7.1)
cell.label(METAL1_TEXT, "ob", 1.455, -7.1)

cell.write(sys.argv[1])
