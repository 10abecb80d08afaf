# FAGLO bias layout

from draw import (box, bus, dummy, footprint, mos, pin, stack, start, strap, tie, to_outer,
                  unit_array, via1, vwire, write)

start("faglo_bias")


# Set out the floorplan
# The NMOS mirror row sits at the bottom on its substrate tap, the PMOS mirror row above it in
# its own n-well, and the unit reference above both. The buses between the two mirror rows run
# on Metal4 with their drops on Metal3.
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


def row(kind, y, members, clamps):
    """Place one mirror row from x = 0 to the right, in one orientation, with a dummy of its
    widest finger at each end and its clamps beyond the right dummy.

    The mirror devices are aligned at the top of their Activ, so that their gate bars join
    in one line.
    """
    tallest = max(float(width[:-1]) / count for _, width, _, count in members)
    w, l, fingers = f"{tallest:g}u", members[0][2], 1
    left = dummy(kind, -GAP / 2 - footprint(l, fingers) / 2, y, w, l, fingers)
    devices, cursor = {}, GAP / 2
    for name, width, length, count in members:
        drop = tallest - float(width[:-1]) / count
        devices[name] = mos(kind, cursor + footprint(length, count) / 2, y + drop, width, length, count)
        cursor += footprint(length, count) + GAP
    right = dummy(kind, cursor + footprint(l, fingers) / 2, y, w, l, fingers)
    cursor += footprint(l, fingers) + CLAMP_GAP
    for name, width, length, count in clamps:
        devices[name] = mos(kind, cursor + footprint(length, count) / 2, y, width, length, count)
        cursor += footprint(length, count) + CLAMP_GAP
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


# Place the unit reference
# The 32 unit stacks are one column of the shared unit array, each row four fingers in series.
# Each stripe column is strapped across all rows on a Metal3 track over the finger to its right
# (over the last finger for vss), so each level is one device of 32 fingers as in the schematic.
ARRAY_X, ARRAY_Y = 4.0, 25.0
array = unit_array(ARRAY_X, ARRAY_Y, [32])
stripes, rows = array["stripes"], array["rows"]
bottom_gate, top_gate = array["gates"]
low_rail, high_rail = array["rails"]
NETS = ["vbu", "u_1", "u_2", "u_3", "vss"]
tracks = {net: stripe + 0.66 for net, stripe in zip(NETS, stripes)}
tracks["vss"] = stripes[-1] - 0.66
for row_y in rows:
    for net, stripe in zip(NETS, stripes):
        strap(stripe, row_y, tracks[net])
for net in ("u_1", "u_2", "u_3"):
    vwire("Metal3", tracks[net], rows[0], rows[-1], 0.3)

# Join vbu to the gate bars and down to the mirror, and vss to the rails
vwire("Metal3", tracks["vbu"], VBU_Y, top_gate.center().y, 0.3)
for bar in (bottom_gate, top_gate):
    stack(tracks["vbu"], bar.center().y, "Metal1", "Metal3")
bus(VBU_Y, [at(pmos["XMP2"], "inner"), (tracks["vbu"], VBU_Y, "Metal3")], "vbu")
vwire("Metal3", tracks["vss"], low_rail.center().y, high_rail.center().y, 0.3)
for rail in (low_rail, high_rail):
    stack(tracks["vss"], rail.center().y, "Metal1", "Metal3")
    box("Metal1", VSS_X - 0.35, rail.bottom, rail.left, rail.top)
    stack(VSS_X, rail.center().y, "Metal1", "Metal3")
top_y = high_rail.top


# Run the ground trunk and cover the mirror rows with thick oxide
pin("Metal3", vwire("Metal3", VSS_X, TAP_N, top_y, 1.0), "vss")
pmos_top = max(device["gate"].top for device in list(pmos.values()) + ends)
rows_end = max(device["activ"].right for device in list(nmos.values()) + list(pmos.values()))
box("ThickGateOx", VSS_X + 1.0, TAP_N - 0.6, rows_end + 1.0, pmos_top + 0.3)

write("build/gds/faglo_bias.gds")
