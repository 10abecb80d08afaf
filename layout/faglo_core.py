# FAGLO core layout

from draw import (box, bus, drops, dummy, hwire, mos, pin, place, shapes, short, stack, start,
                  tie, to_outer, via1, vwire, write)

start("faglo_core")


# Set out the floorplan
# x = 0 is the axis of symmetry. The resistor row fills 0 < y < 309.3, the
# followers and pixels lie above it and the OTA below it. Buses run
# horizontally on Metal4 and every drop to a device terminal is on Metal3.
VSS_X, VDD_X = -19.5, 19.5
PAIR = (-10.5, -3.5, 3.5, 10.5)     # common-centroid rows: sig, ref, ref, sig
ENDS = (-17.5, 17.5)                # their dummies


# Place the resistor row
# Units from left to right: dummy, R2p R2n R2p R2n R1n R1p R2n R2p R2n R2p, dummy.
LENGTH = 309.3
centres = [-16.5 + 3.0 * index for index in range(12)]
heads = []
for x in centres:
    unit = place("rppd", x - 1.0, 0.0, w="2u", l=f"{LENGTH}u", b=0)
    low, high = sorted(shapes(unit, "Metal1"), key=lambda one: one.bottom)
    heads.append((low, high))

# Chain the legs on Metal2 tracks at both ends
TOP_TRACKS = {"vss": 310.4, "n1": 311.3, "n3": 311.3, "p1": 312.2, "p3": 312.2}
BOTTOM_TRACKS = {"vss": -1.2, "n": -2.1, "p": -2.1, "n2": -3.0, "p2": -3.9}
top_nets = {0: "vss", 11: "vss", 4: "n1", 2: "n1", 7: "n3", 9: "n3", 8: "p1", 10: "p1", 3: "p3", 1: "p3"}
bottom_nets = {0: "vss", 11: "vss", 4: "n", 5: "n", 2: "n2", 7: "n2", 6: "p", 8: "p", 10: "p2", 3: "p2"}
for index, net in top_nets.items():
    vwire("Metal1", centres[index], heads[index][1].center().y, TOP_TRACKS[net])
    via1(centres[index], TOP_TRACKS[net])
for index, net in bottom_nets.items():
    vwire("Metal1", centres[index], heads[index][0].center().y, BOTTOM_TRACKS[net])
    via1(centres[index], BOTTOM_TRACKS[net])
for net, y in TOP_TRACKS.items():
    members = [centres[index] for index, name in top_nets.items() if name == net]
    hwire("Metal2", min(members + ([VSS_X] if net == "vss" else [])), max(members), y)
for net, y in BOTTOM_TRACKS.items():
    members = [centres[index] for index, name in bottom_nets.items() if name == net]
    members += {"vss": [VSS_X], "n": [-6.0], "p": [6.0]}.get(net, [])
    hwire("Metal2", min(members), max(members), y)
stack(VSS_X, TOP_TRACKS["vss"], "Metal2", "Metal3")
stack(VSS_X, BOTTOM_TRACKS["vss"], "Metal2", "Metal3")
n_track = hwire("Metal2", -6.0, centres[5], BOTTOM_TRACKS["n"])
p_track = hwire("Metal2", centres[6], 6.0, BOTTOM_TRACKS["p"])
pin("Metal2", n_track, "n")
pin("Metal2", p_track, "p")

# Bring the leg inputs up to the followers
IN_Y = 313.4
for index in (5, 6):
    vwire("Metal1", centres[index], heads[index][1].center().y, IN_Y)
    stack(centres[index], IN_Y, "Metal1", "Metal3")

# Bring the feedback and midscale ends down to Metal4
END_Y = -4.9
for index in (9, 1):
    vwire("Metal1", centres[index], heads[index][0].center().y, END_Y)
    stack(centres[index], END_Y, "Metal1", "Metal4")


# Place the lead capacitors side by side in the same orientation
# Top plates (n, p) leave upwards on TopMetal1, bottom plates (fb, vmid)
# through a Metal5 tab.
CAP_Y, CAP_TOP = -16.0, -8.5
place("cmim", -19.0, CAP_Y, w="17u", l="7.5u")    # xleadn, n to fb
place("cmim", 2.0, CAP_Y, w="17u", l="7.5u")      # xleadp, p to vmid
for net, exit_x in (("n", -6.0), ("p", 6.0)):
    box("TopMetal1", exit_x - 1.0, CAP_TOP - 1.5, exit_x + 1.0, -5.73)
    stack(exit_x, -6.55, "Metal3", "TopMetal1")
    vwire("Metal3", exit_x, BOTTOM_TRACKS[net], -6.55)
    stack(exit_x, BOTTOM_TRACKS[net], "Metal2", "Metal3")

FB_Y, VMID_Y = -4.9, -5.75
fb = hwire("Metal4", centres[9], -1.6, FB_Y)
vwire("Metal4", centres[1], END_Y, VMID_Y)
vmid = hwire("Metal4", centres[1], 1.6, VMID_Y)
for x, y in ((-1.6, FB_Y), (1.6, VMID_Y)):
    box("Metal5", x - 0.4, CAP_TOP + 0.5, x + 0.4, y + 0.4)
    stack(x, y, "Metal4", "Metal5")
pin("Metal4", fb, "fb")
pin("Metal4", vmid, "vmid")


# Run the power trunks
vss_trunk = vwire("Metal3", VSS_X, -39.5, 366.0, 1.0)
vdd_trunk = vwire("Metal3", VDD_X, -53.65, 363.7, 1.0)
pin("Metal3", vss_trunk, "vss")
pin("Metal3", vdd_trunk, "vdd")


# Place the column sinks (M3 of each column)
tap = tie("ptap1", 0.0, 315.0, 41.0)
stack(VSS_X, tap.center().y, "Metal1", "Metal3")
sinks = [mos("nmosHV", x, 317.4, "8u", "2u", 2) for x in PAIR]
ends = [dummy("nmosHV", x, 317.4, "8u", "2u", 2) for x in ENDS]
box("Metal1", ends[0]["outer"].left, ends[0]["outer"].bottom, ends[-1]["outer"].right, ends[0]["outer"].top)
for device in sinks + ends:
    to_outer(device, tap)
vbn = box("Metal1", sinks[0]["gate"].left, sinks[0]["gate"].bottom, sinks[-1]["gate"].right, sinks[0]["gate"].top)
pin("Metal1", vbn, "vbn")

# Place the column followers (M2 of each column)
followers = [mos("nmosHV", x, 326.0, "10u", "1u", 2) for x in PAIR]
ends = [dummy("nmosHV", x, 326.0, "10u", "1u", 2) for x in ENDS]
# Their drains leave separately for the supply switches, so the dummies reach vdd above them
SUPPLY_Y = 330.0
box("Metal2", ends[-1]["inner"].left, ends[-1]["inner"].bottom, VDD_X, ends[-1]["inner"].top)
tie_x = ends[0]["activ"].left - 0.45
vwire("Metal2", tie_x, ends[0]["inner"].center().y, SUPPLY_Y)
hwire("Metal2", tie_x, VDD_X, SUPPLY_Y)
stack(VDD_X, SUPPLY_Y, "Metal2", "Metal3")
stack(VDD_X, followers[0]["inner"].center().y, "Metal2", "Metal3")

# Place the column sources (M1 of each column) in one n-well on vdd
sources = [mos("pmosHV", x, 338.4, "4u", "2u", 2) for x in PAIR]
ends = [dummy("pmosHV", x, 338.4, "4u", "2u", 2) for x in ENDS]
for device in sources + ends:
    to_outer(device, tie("ntap1", device["outer"].center().x, 336.2, 2.0))
box("Metal1", ends[0]["outer"].left, ends[0]["outer"].bottom, ends[-1]["outer"].right, ends[0]["outer"].top)
stack(VDD_X, sources[0]["outer"].center().y, "Metal1", "Metal3")
vbp = box("Metal1", sources[0]["gate"].left, sources[0]["gate"].bottom, sources[-1]["gate"].right, sources[0]["gate"].top)
pin("Metal1", vbp, "vbp")
box("NWell", ends[0]["activ"].left - 0.62, 335.58, ends[-1]["activ"].right + 0.62, ends[0]["activ"].top + 0.62)

# Place the pixel followers (M3 of each pixel), each half in an n-well on its source
# The dummies and their wells sit on vss.
followers_px = [mos("pmosHV", x, 346.0, "10u", "0.5u", 2) for x in PAIR]
ends = [dummy("pmosHV", x, 346.0, "10u", "0.5u", 2) for x in ENDS]
for device in followers_px + ends:
    to_outer(device, tie("ntap1", device["outer"].center().x, 343.8, 1.5))
    box("NWell", device["activ"].left - 0.62, 343.18, device["activ"].right + 0.62, device["activ"].top + 0.62)
# Their drains leave separately for the drain switches, so the dummies reach vss above them
SINK_Y = 350.0
box("Metal2", VSS_X, ends[0]["inner"].bottom, ends[0]["inner"].right, ends[0]["inner"].top)
stack(VSS_X, followers_px[0]["inner"].center().y, "Metal2", "Metal3")
tie_x = ends[-1]["activ"].right + 0.45
vwire("Metal2", tie_x, ends[-1]["inner"].center().y, SINK_Y)
hwire("Metal2", VSS_X, tie_x, SINK_Y)
stack(VSS_X, SINK_Y, "Metal2", "Metal3")


# Place the pixels, signal on the left and its mirror image on the right
pixels = {}
for side, sign in (("sig", -1), ("ref", 1)):
    upper = mos("nmosHV", sign * 9.0, 356.5, "4u", "2u")       # M1, vdd to x
    lower = mos("nmosHV", sign * 4.0, 356.5, "4u", "2u")       # M2, x to pd
    select = mos("pmosHV", sign * 15.5, 356.5, "10u", "0.5u", 2)  # M4, s to col
    to_outer(select, tie("ntap1", select["outer"].center().x, 354.3, 1.5))
    box("NWell", select["activ"].left - 0.62, 353.68, select["activ"].right + 0.62, select["activ"].top + 0.62)

    # Tie the M1 gate to its drain
    drain_x = upper["inner"].center().x
    box("Metal1", min(upper["gate"].left, drain_x - 0.2), upper["gate"].bottom,
        max(upper["gate"].right, drain_x + 0.2), upper["gate"].top)
    box("Metal2", drain_x - 0.2, upper["inner"].center().y, drain_x + 0.2, upper["gate"].center().y)
    via1(drain_x, upper["gate"].center().y)

    # Join node x (M1 source, M2 gate and drain) in the gap between them
    gap_x = sign * 6.5
    box("Metal1", upper["outer"].left if sign < 0 else gap_x - 0.2, upper["outer"].bottom,
        gap_x + 0.2 if sign < 0 else upper["outer"].right, upper["outer"].top)
    vwire("Metal1", gap_x, upper["outer"].center().y, lower["gate"].center().y)
    box("Metal1", min(gap_x, lower["gate"].left), lower["gate"].bottom, max(gap_x, lower["gate"].right), lower["gate"].top)
    box("Metal2", min(gap_x, lower["inner"].left), lower["inner"].bottom, max(gap_x, lower["inner"].right), lower["inner"].top)
    via1(gap_x, lower["inner"].center().y)
    pixels[side] = {"upper": upper, "lower": lower, "select": select}

# Tie the substrate above the pixels, also under the drain switches
top_tap = tie("ptap1", 0.0, 365.5, 29.0)
box("Metal1", VSS_X - 0.35, top_tap.bottom, top_tap.left, top_tap.top)
stack(VSS_X, top_tap.center().y, "Metal1", "Metal3")


# Every reference bus spans the whole row like its signal bus, so both carry
# the same wiring.
sig, ref = [sinks[0], sinks[3]], [sinks[1], sinks[2]]
fsig, fref = [followers[0], followers[3]], [followers[1], followers[2]]
ssig, sref = [sources[0], sources[3]], [sources[1], sources[2]]
psig, pref = [followers_px[0], followers_px[3]], [followers_px[1], followers_px[2]]

bus(323.3, drops(sig, "inner", "Metal2") + drops(fsig, "outer", "Metal1") + [(centres[5], IN_Y, "Metal3")], "in_sig")
bus(324.2, drops(ref, "inner", "Metal2") + drops(fref, "outer", "Metal1") + [(centres[6], IN_Y, "Metal3")], "in_ref", PAIR)

for side, sign, members, followers_side, label, y in (("sig", -1, ssig, fsig, "col_sig", 333.0),
                                                      ("ref", 1, sref, fref, "col_ref", 333.9)):
    select = pixels[side]["select"]
    box("Metal1", min(select["outer"].left, sign * 17.5), select["outer"].bottom,
        max(select["outer"].right, sign * 17.5), select["outer"].top)
    bus(y, drops(followers_side, "gate", "Metal1") + drops(members, "inner", "Metal2")
        + [(sign * 17.5, select["outer"].center().y, "Metal1")], label, PAIR)

for side, members, y in (("sig", psig, 342.3), ("ref", pref, 343.1)):
    select = pixels[side]["select"]
    bus(y, drops(members, "outer", "Metal1") + drops([select], "inner", "Metal2"), reach=PAIR)

# The follower gates (g) and pd leave upwards on Metal5 for the gate switches.
PD_X, GATE_X = 2.01, 3.9
gate_buses = {}
for side, members, y in (("sig", psig, 352.8), ("ref", pref, 354.6)):
    lower = pixels[side]["lower"]
    sign = 1 if lower["outer"].center().x > 0 else -1
    axis_x = sign * PD_X
    box("Metal1", min(axis_x - 0.35, lower["outer"].left), lower["outer"].bottom,
        max(axis_x + 0.35, lower["outer"].right), lower["outer"].top)
    stack(axis_x, lower["outer"].center().y, "Metal1", "Metal5")
    bus(y, drops(members, "gate", "Metal1"), reach=PAIR + (sign * GATE_X,))
    stack(sign * GATE_X, y, "Metal4", "Metal5")
    gate_buses[side] = (lower["outer"].center().y, y)

bus(363.7, [(pixels[side]["upper"]["gate"].center().x, pixels[side]["upper"]["gate"].center().y, "Metal1")
                      for side in ("sig", "ref")] + [(VDD_X, 363.7, "Metal3")])
bus(364.6, [(pixels[side]["select"]["gate"].center().x, pixels[side]["select"]["gate"].center().y, "Metal1")
                      for side in ("sig", "ref")], "sel_n")



# Place the gate switches, their dummies and the follower drain switches above the pixels
# Per side from the axis: pd dummy (M6), gate switch (M5, pd towards the axis), g dummy
# (M7), drain switch on holdb (M8) and on vbn (M9). Both sides mirror each other, and pd
# and g land on the gate switch straight from the pixel on Metal5.
SWITCH_Y = 367.7
switches = {}
for side, sign in (("sig", -1), ("ref", 1)):
    gate = mos("nmosHV", sign * 2.5, SWITCH_Y, "0.3u", "0.6u")
    gate_dummy = mos("nmosHV", sign * 5.0, SWITCH_Y, "0.15u", "0.6u")
    pd_dummy = mos("nmosHV", sign * 0.95, SWITCH_Y, "0.15u", "0.6u")
    drain = mos("nmosHV", sign * 9.5, SWITCH_Y, "2u", "0.6u")
    drain_bias = mos("nmosHV", sign * 12.5, SWITCH_Y, "8u", "0.6u", 2)
    for device in (gate_dummy, pd_dummy):
        short(device)
    for device in (drain, drain_bias):
        to_outer(device, top_tap)

    # Land pd on the outer bar, which runs on under the pd dummy
    pd_low, _ = gate_buses[side]
    outer = gate["outer"]
    near = pd_dummy["inner"].center().x
    box("Metal1", min(outer.left, sign * PD_X - 0.35, near - 0.08), outer.bottom,
        max(outer.right, sign * PD_X + 0.35, near + 0.08), outer.center().y + 0.35)
    stack(sign * PD_X, outer.center().y, "Metal1", "Metal5")
    pin("Metal5", vwire("Metal5", sign * PD_X, pd_low, outer.center().y), "pd_" + side)

    # Land g between the switch and the g dummy on the inner bar that joins them
    _, gate_y = gate_buses[side]
    inner = gate["inner"]
    box("Metal1", inner.center().x - 0.105, inner.center().y - 0.23, inner.center().x + 0.105, inner.center().y + 0.23)
    far = gate_dummy["inner"]
    box("Metal2", min(inner.left, far.left), inner.bottom, max(inner.right, far.right), inner.top)
    stack(sign * GATE_X, inner.center().y, "Metal2", "Metal5")
    vwire("Metal5", sign * GATE_X, gate_y, inner.center().y)

    # Join the drain switches and take d up from the follower row
    # The M8 drain is lower than the M9 drain, so it climbs on Metal2 to meet it.
    low, high = drain["inner"], drain_bias["inner"]
    vwire("Metal2", low.center().x, low.center().y, high.center().y, 0.3)
    box("Metal2", min(low.left, high.left), high.bottom, max(low.right, high.right), high.top)
    stack(high.center().x, high.center().y, "Metal2", "Metal5")
    switches[side] = {"gate": gate, "pd_dummy": pd_dummy, "gate_dummy": gate_dummy,
                      "drain": drain, "drain_bias": drain_bias}

for side, members, y in (("sig", psig, 347.0), ("ref", pref, 347.9)):
    x = switches[side]["drain_bias"]["inner"].center().x
    bus(y, drops(members, "inner", "Metal2"), reach=(-x, x))
    stack(x, y, "Metal4", "Metal5")
    vwire("Metal5", x, y, switches[side]["drain_bias"]["inner"].center().y)

# Place the column supply switches in one n-well on vdd
# Per side: M4 on hold near the axis, M5 on vbp outside it, both drains on one Metal2 bar.
SUPPLY_ROW_Y = 377.9
supplies = {}
for side, sign in (("sig", -1), ("ref", 1)):
    on_hold = mos("pmosHV", sign * 9.0, SUPPLY_ROW_Y, "8u", "0.5u", 2)
    on_bias = mos("pmosHV", sign * 14.0, SUPPLY_ROW_Y, "16u", "0.5u", 4)
    for device in (on_hold, on_bias):
        to_outer(device, tie("ntap1", device["outer"].center().x, SUPPLY_ROW_Y - 2.2, 2.0))
    first, second = sorted((on_hold["inner"], on_bias["inner"]), key=lambda one: one.left)
    box("Metal2", first.left, first.bottom, second.right, first.top)
    supplies[side] = {"hold": on_hold, "bias": on_bias}
rows = [supplies["sig"]["bias"], supplies["ref"]["bias"]]
box("Metal1", rows[0]["outer"].left, rows[0]["outer"].bottom, VDD_X, rows[0]["outer"].top)
box("NWell", rows[0]["activ"].left - 0.62, SUPPLY_ROW_Y - 2.82, rows[1]["activ"].right + 0.62, rows[0]["activ"].top + 0.62)
vwire("Metal3", VDD_X, 363.7, rows[0]["outer"].center().y, 1.0)
stack(VDD_X, rows[0]["outer"].center().y, "Metal1", "Metal3")

# Take each column follower's drain up to its supply switches
TOP_X = 11.5
for side, sign, members, y in (("sig", -1, fsig, 326.8), ("ref", 1, fref, 327.7)):
    bus(y, drops(members, "inner", "Metal2"), reach=(-TOP_X, TOP_X))
    stack(sign * TOP_X, y, "Metal4", "Metal5")
    vwire("Metal5", sign * TOP_X, y, supplies[side]["hold"]["inner"].center().y)
    stack(sign * TOP_X, supplies[side]["hold"]["inner"].center().y, "Metal2", "Metal5")

# Run the switch controls and bring vbn and vbp up from their rows
# vbn and vbp climb outside the signal follower's drain, clear of the pd and g lines.
HOLDB_Y, VBN_Y, HOLD_Y, VBP_Y = 373.1, 374.0, 383.5, 384.4
VBN_X, VBP_X = -13.5, -14.5
sides = ("sig", "ref")
pin("Metal4", bus(HOLDB_Y, [(switches[side][name]["gate"].center().x, switches[side][name]["gate"].center().y, "Metal1")
                           for side in sides for name in ("gate", "drain")]), "holdb")
bus(VBN_Y, [(switches[side]["drain_bias"]["gate"].center().x, switches[side]["drain_bias"]["gate"].center().y, "Metal1")
            for side in sides], reach=(VBN_X,))
pin("Metal4", bus(HOLD_Y, [(one["gate"].center().x, one["gate"].center().y, "Metal1")
                           for side in sides for one in (switches[side]["pd_dummy"], switches[side]["gate_dummy"],
                                                         supplies[side]["hold"])]), "hold")
bus(VBP_Y, [(supplies[side]["bias"]["gate"].center().x, supplies[side]["bias"]["gate"].center().y, "Metal1")
            for side in sides], reach=(VBP_X,))
box("Metal1", VBN_X - 0.35, vbn.bottom, vbn.left, vbn.top)
box("Metal1", VBP_X - 0.35, vbp.bottom, vbp.left, vbp.top)
for x, low, high in ((VBN_X, vbn.center().y, VBN_Y), (VBP_X, vbp.center().y, VBP_Y)):
    stack(x, low, "Metal1", "Metal5")
    vwire("Metal5", x, low, high)
    stack(x, high, "Metal4", "Metal5")
gate_top = max(one["gate"].top for side in sides for one in supplies[side].values())


# Place the OTA input pair, common centroid in one n-well on the tail
pair = [mos("pmosHV", x, -26.5, "10u", "0.8u", 2) for x in (-7.5, -2.5, 2.5, 7.5)]
ends = [dummy("pmosHV", x, -26.5, "10u", "0.8u", 2) for x in (-12.5, 12.5)]
inn, inp = [pair[0], pair[3]], [pair[1], pair[2]]
for device in pair + ends:
    to_outer(device, tie("ntap1", device["outer"].center().x, -28.7, 1.5))
tail_line = box("Metal1", ends[0]["outer"].left, ends[0]["outer"].bottom, ends[-1]["outer"].right, ends[0]["outer"].top)
box("NWell", ends[0]["activ"].left - 0.62, -29.32, ends[-1]["activ"].right + 0.62, ends[0]["activ"].top + 0.62)
bus(-19.0, drops(inn, "gate", "Metal1") + [(-6.0, -6.55, "Metal3")])
bus(-19.9, drops(inp, "gate", "Metal1") + [(6.0, -6.55, "Metal3")])

# Place the mirror load and the second stage driver
mirror = mos("nmosHV", -3.5, -37.8, "4u", "4u")
load = mos("nmosHV", 3.5, -37.8, "4u", "4u")
drive = mos("nmosHV", 12.0, -37.8, "10u", "2u", 2)
box("Metal1", mirror["outer"].left, mirror["outer"].bottom, drive["outer"].right, mirror["outer"].top)
tap = tie("ptap1", -2.0, -40.0, 34.0)
box("Metal1", VSS_X - 0.35, tap.bottom, tap.left, tap.top)
stack(VSS_X, tap.center().y, "Metal1", "Metal3")
for device in (mirror, load, drive):
    to_outer(device, tap)
drain_x = mirror["inner"].center().x
box("Metal1", min(mirror["gate"].left, drain_x - 0.2), mirror["gate"].bottom,
    max(mirror["gate"].right, drain_x + 0.2), mirror["gate"].top)
box("Metal2", drain_x - 0.2, mirror["inner"].center().y, drain_x + 0.2, mirror["gate"].center().y)
via1(drain_x, mirror["gate"].center().y)

# Place the null resistor beside the resistor row, x at its foot and z at its head
NULL_X = 25.5
null = place("rppd", NULL_X - 1.0, -30.0, w="2u", l="150u", b=0)
foot, head = sorted(shapes(null, "Metal1"), key=lambda one: one.bottom)
bus(-30.0, drops(inn, "inner", "Metal2") + drops([mirror, load], "gate", "Metal1"))
box("Metal1", NULL_X - 0.35, -30.9, NULL_X + 0.35, foot.top)
bus(-30.9, drops(inp, "inner", "Metal2") + drops([load], "inner", "Metal2")
    + drops([drive], "gate", "Metal1") + [(NULL_X, -30.9, "Metal1")])

# Place the bias diode, tail and second stage source in one n-well on vdd
bias = mos("pmosHV", -17.0, -53.0, "20u", "2u", 2)
tail = mos("pmosHV", -7.5, -53.0, "40u", "2u", 4)
source = mos("pmosHV", 10.5, -53.0, "100u", "2u", 10)
for device in (bias, tail, source):
    to_outer(device, tie("ntap1", device["outer"].center().x, -55.2, 2.0))
box("Metal1", bias["outer"].left, bias["outer"].bottom, source["outer"].right, bias["outer"].top)
stack(VDD_X, bias["outer"].center().y, "Metal1", "Metal3")
box("NWell", bias["activ"].left - 0.62, -55.82, source["activ"].right + 0.62, bias["activ"].top + 0.62)
ib = box("Metal1", bias["gate"].left, bias["gate"].bottom, source["gate"].right, bias["gate"].top)
pin("Metal1", ib, "ib")
box("Metal2", -17.2, bias["inner"].center().y, -16.8, bias["gate"].center().y)
via1(-17.0, bias["gate"].center().y)

# Bring the tail up to the input pair's sources and well
tail_x = tail["inner"].right - 0.25
stack(tail_x, tail["inner"].center().y, "Metal2", "Metal3")
vwire("Metal3", tail_x, tail["inner"].center().y, tail_line.center().y)
stack(tail_x, tail_line.center().y, "Metal1", "Metal3")

# Place the Miller capacitor under the second stage, z back up to the null resistor
miller = place("cmim", 5.0, -72.5, w="15u", l="15u")
plate = shapes(miller, "TopMetal1")[0]
box("TopMetal1", plate.right - 2.0, -66.0, 29.3, -64.0)
stack(28.5, -65.0, "Metal3", "TopMetal1")
box("Metal1", head.left, head.bottom, 28.85, head.top)
stack(28.5, head.center().y, "Metal1", "Metal3")
vwire("Metal3", 28.5, -65.0, head.center().y)

# Join the output from the driver through the source's drain to the Miller plate
out_x = drive["inner"].center().x
stack(out_x, drive["inner"].center().y, "Metal2", "Metal3")
stack(out_x, source["inner"].center().y, "Metal2", "Metal3")
stack(out_x, -58.0, "Metal3", "Metal5")
out = vwire("Metal3", out_x, drive["inner"].center().y, -58.0)
pin("Metal3", out, "out")


# Cover every transistor row with thick oxide
box("ThickGateOx", -23.0, 314.4, 23.0, gate_top + 0.3)
box("ThickGateOx", -23.0, -56.5, 23.5, -18.2)

write("build/gds/faglo_core.gds")
