# FAGLO bias layout

from draw import (box, bus, dummy, hwire, mos, pin, stack, start, tie, to_outer, via1, vwire,
                  write)

start("faglo_bias")


# Set out the floorplan
# The NMOS mirror row sits at the bottom on its substrate tap, the PMOS mirror row above it in
# its own n-well, and the unit reference above both. The buses between the two mirror rows run
# on Metal4 with their drops on Metal3, and the unit levels join on Metal3 trunks at the right.
GAP = 2.0
CLAMP_GAP = 3.0
VSS_X, VDD_X = -10.0, -12.0
TAP_N, ROW_N = 0.0, 2.4
BUS_Y = 9.3
ROW_P = 17.0
VBU_Y = 21.5


# Placement table of the mirrors: name, width, length, fingers
# The fingers stay as wide as the schematic's single devices allow, because narrow fingers
# lower the threshold and would move vbn away from the column sinks' 4 um fingers.
NMOS_ROW = [("XMN1", "4u", "2u", 1),
            ("XMN0", "10u", "2u", 2),
            ("XMN2", "5u", "2u", 1)]
NMOS_CLAMPS = [("XCN", "1u", "0.6u", 1),
               ("XSW", "4u", "0.6u", 1)]
PMOS_ROW = [("XMP1", "8u", "2u", 4),
            ("XMP2", "2u", "2u", 1)]
PMOS_CLAMPS = [("XCP", "1u", "0.5u", 1),
               ("XCI", "1u", "0.5u", 1)]


def span(l, fingers):
    return 0.3 + fingers * (float(l[:-1]) + 0.38)


def row(kind, y, members, clamps):
    """Place one mirror row from x = 0 to the right, in one orientation, with a dummy of its
    widest finger at each end and its clamps beyond the right dummy.

    The mirror devices are aligned at the top of their Activ, so that their gate bars join
    in one line.
    """
    tallest = max(float(width[:-1]) / count for _, width, _, count in members)
    w, l, fingers = f"{tallest:g}u", members[0][2], 1
    left = dummy(kind, -GAP / 2 - span(l, fingers) / 2, y, w, l, fingers)
    devices, cursor = {}, GAP / 2
    for name, width, length, count in members:
        drop = tallest - float(width[:-1]) / count
        devices[name] = mos(kind, cursor + span(length, count) / 2, y + drop, width, length, count)
        cursor += span(length, count) + GAP
    right = dummy(kind, cursor + span(l, fingers) / 2, y, w, l, fingers)
    cursor += span(l, fingers) + CLAMP_GAP
    for name, width, length, count in clamps:
        devices[name] = mos(kind, cursor + span(length, count) / 2, y, width, length, count)
        cursor += span(length, count) + CLAMP_GAP
    return left, devices, right


def join(first, last, part="gate"):
    one, other = first[part], last[part]
    return box("Metal1", one.left, one.bottom, other.right, one.top)


def diode(device):
    """Tie a device's inner bar to its gate on its first inner stripe."""
    x = device["inner"].left + 0.25
    box("Metal2", x - 0.2, device["inner"].center().y, x + 0.2, device["gate"].center().y)
    via1(x, device["gate"].center().y)


def reach_left(device, distance=1.5):
    """Run a single-finger gate out to the left, clear of its own drain drop."""
    gate = device["gate"]
    box("Metal1", gate.left - distance, gate.bottom, gate.right, gate.top)
    return gate.left - distance + 0.35


# Place the NMOS mirror row on its tap
left, nmos, right = row("nmosHV", ROW_N, NMOS_ROW, NMOS_CLAMPS)
tap = tie("ptap1", (left["activ"].left + nmos["XSW"]["activ"].right) / 2, TAP_N,
          nmos["XSW"]["activ"].right - left["activ"].left + 1.0)
box("Metal1", VSS_X - 0.35, tap.bottom, tap.left, tap.top)
stack(VSS_X, tap.center().y, "Metal1", "Metal3")
for device in [left, right] + [nmos[name] for name in ("XMN1", "XMN0", "XMN2", "XCN")]:
    to_outer(device, tap)
join(left, nmos["XCN"], "outer")
join(nmos["XMN1"], nmos["XMN2"])
diode(nmos["XMN0"])
ibias = nmos["XSW"]["outer"]
pin("Metal1", ibias, "ibias")

# Place the PMOS mirror row in its n-well
left_p, pmos, right_p = row("pmosHV", ROW_P, PMOS_ROW, PMOS_CLAMPS)
ends = [left_p, right_p]
for device in ends + list(pmos.values()):
    to_outer(device, tie("ntap1", device["outer"].center().x, ROW_P - 2.2, 2.0))
rail = join(left_p, pmos["XCI"], "outer")
box("Metal1", VDD_X - 0.35, rail.bottom, rail.left, rail.top)
stack(VDD_X, rail.center().y, "Metal1", "Metal3")
pin("Metal3", vwire("Metal3", VDD_X, rail.center().y - 1.0, rail.center().y + 1.0, 1.0), "vdd")
box("NWell", left_p["activ"].left - 0.62, ROW_P - 2.82, pmos["XCI"]["activ"].right + 0.62,
    left_p["activ"].top + 0.62)
join(pmos["XMP1"], pmos["XMP2"])
diode(pmos["XMP1"])


# Run the buses between the mirror rows
# Single-finger clamps take their gate out to the left, so that the gate and drain drops
# stay apart.
def at(device, part, x=None, layer="Metal2"):
    shape = device[part]
    return (shape.center().x if x is None else x, shape.center().y, layer)


def last_inner(device):
    return device["inner"].right - 0.25


sleep_x = reach_left(nmos["XCN"])
sleepb_n_x = reach_left(nmos["XSW"])
sleepb_x = reach_left(pmos["XCP"])
join(pmos["XCP"], pmos["XCI"])
bus(BUS_Y, [at(nmos["XMN0"], "gate", nmos["XMN0"]["gate"].left + 0.35, "Metal1"), at(nmos["XCN"], "inner"),
          at(nmos["XSW"], "inner", last_inner(nmos["XSW"]))], "vbn")
bus(BUS_Y + 0.9, [at(nmos["XCN"], "gate", sleep_x, "Metal1")], "sleep")
bus(BUS_Y + 1.8, [at(nmos["XMN2"], "inner"), at(pmos["XCI"], "inner")], "ib")
bus(BUS_Y + 2.7, [at(nmos["XMN1"], "inner"), at(pmos["XMP1"], "gate", pmos["XMP1"]["gate"].right - 0.5, "Metal1"),
          at(pmos["XCP"], "inner")], "vbp")
bus(BUS_Y + 3.6, [at(nmos["XSW"], "gate", sleepb_n_x, "Metal1"),
          at(pmos["XCP"], "gate", sleepb_x, "Metal1")], "sleepb")


def widen(device, size):
    """Lengthen the Metal1 under each inner via of a 0.3 um finger to the minimum area."""
    activ, pitch = device["activ"], float(size[1][:-1]) + 0.38
    for index in range(size[2] // 2):
        x = device["inner"].left + 0.25 + 2 * index * pitch
        box("Metal1", x - 0.105, activ.bottom - 0.15, x + 0.105, activ.top + 0.15)


# Place the unit reference
# Each level of the 32 unit stacks is one device of 32 fingers, drawn as four rows of eight.
# The levels climb in groups of four rows from vss, each group on its own substrate tap, and
# every row reaches its nets on the trunks at the right.
UNIT = ("2.4u", "10u", 8)
UNIT_X = left["activ"].left + span(UNIT[1], UNIT[2]) / 2
UNIT_PITCH, GROUP_PITCH = 2.6, 12.0
UNIT_TAP = 22.6
LEVELS = [("XUM4", "vss", "u_3"),
          ("XUM3", "u_3", "u_2"),
          ("XUM2", "u_1", "u_2"),
          ("XUM1", "u_1", "vbu")]
units = []
for group in range(4):
    base = UNIT_TAP + group * GROUP_PITCH
    tap = tie("ptap1", UNIT_X, base, span(UNIT[1], UNIT[2]))
    box("Metal1", VSS_X - 0.35, tap.bottom, tap.left, tap.top)
    stack(VSS_X, tap.center().y, "Metal1", "Metal3")
    for level, (name, outer, inner) in enumerate(LEVELS):
        device = mos("nmosHV", UNIT_X, base + 2.4 + level * UNIT_PITCH, *UNIT)
        widen(device, UNIT)
        if outer == "vss":
            to_outer(device, tap)
        units.append((device, outer, inner))
top_y = units[-1][0]["gate"].top

# Join the levels on their trunks
edge = max(device["activ"].right for device, _, _ in units)
TRUNKS = {"u_3": edge + 1.5, "u_2": edge + 3.0, "u_1": edge + 4.5, "vbu": edge + 6.0}
for device, outer, inner in units:
    if outer != "vss":
        y = device["outer"].center().y
        box("Metal1", device["outer"].right - 0.1, device["outer"].bottom, TRUNKS[outer], device["outer"].top)
        stack(TRUNKS[outer], y, "Metal1", "Metal3")
    y = device["inner"].center().y
    box("Metal2", device["inner"].right - 0.1, device["inner"].bottom, TRUNKS[inner], device["inner"].top)
    stack(TRUNKS[inner], y, "Metal2", "Metal3")
    y = device["gate"].center().y
    box("Metal1", device["gate"].right - 0.1, device["gate"].bottom, TRUNKS["vbu"], device["gate"].top)
    stack(TRUNKS["vbu"], y, "Metal1", "Metal3")
low = UNIT_TAP + 2.4 - 0.65
for net, x in TRUNKS.items():
    vwire("Metal3", x, low, top_y, 0.7)
vwire("Metal3", TRUNKS["vbu"], VBU_Y, low, 0.7)
bus(VBU_Y, [at(pmos["XMP2"], "inner"), (TRUNKS["vbu"], VBU_Y, "Metal3")], "vbu")


# Run the ground trunk and cover every transistor with thick oxide
pin("Metal3", vwire("Metal3", VSS_X, TAP_N, top_y, 1.0), "vss")
box("ThickGateOx", VSS_X + 1.0, TAP_N - 0.6, TRUNKS["vbu"] - 0.6, top_y + 0.3)

write("build/gds/faglo_bias.gds")
