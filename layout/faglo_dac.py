# FAGLO trim DAC layout

from draw import box, hwire, pin, place, stack, start, strap, tie, unit_array, via2, vwire, write

start("faglo_dac")


# Set out the array rows
# Every group sits in pairs of rows mirrored about the centre row, which holds the LSB, and
# each group's pairs are spread evenly from the centre outwards. The rounding sink's two
# stacks take one pair, one on each side.
PAIRS = {"b5": 16, "c": 16, "b4": 8, "b3": 4, "b2": 2, "b1": 1, "h": 1}
ROWS = 2 * sum(PAIRS.values()) + 1
CENTRE = ROWS // 2
taken = dict.fromkeys(PAIRS, 0)
groups = {CENTRE: "b0"}
for distance in range(1, CENTRE + 1):
    group = max(PAIRS, key=lambda one: (PAIRS[one] * distance / CENTRE - taken[one], PAIRS[one]))
    taken[group] += 1
    groups[CENTRE + distance] = "h1" if group == "h" else group
    groups[CENTRE - distance] = "h2" if group == "h" else group

# Nets of each group: its drain, its inner prefix when it has several units, and its foot
NETS = {"b5": ("d5", "b5", "vss"), "b4": ("d4", "b4", "vss"), "b3": ("d3", "b3", "vss"),
        "b2": ("d2", "b2", "vss"), "b1": ("d1", "b1", "vss"), "b0": ("d0", None, "vss"),
        "c": ("n", "c", "vss"), "h1": ("dh", None, "sh"), "h2": ("sh", None, "vss")}


# Place the unit array
# Substrate ties across the array split it into three bands, of 32, 33 and 32 rows, symmetric
# about the centre row, so that every group's pairs keep their common centroid.
BANDS = [32, 33, 32]
assert sum(BANDS) == ROWS and BANDS == BANDS[::-1]
array = unit_array(0.0, 0.0, BANDS)
stripes, rows = array["stripes"], array["rows"]
first, second, _, fourth = array["fingers"]

# Metal3 tracks over the fingers
# Drains leave over the first finger, the inner nodes run over the second and fourth, and
# the third stays free for vbu.
DRAINS = ["d5", "d4", "d3", "d2", "d1", "d0", "dh", "n"]
STRAPPED = ["b5", "b4", "b3", "b2", "b1", "c"]
track = {net: first[0] + 0.66 + 0.9 * index for index, net in enumerate(DRAINS)}
for index, prefix in enumerate(STRAPPED):
    track[prefix + "_1"] = second[0] + 0.58 + 0.6 * index
    track[prefix + "_2"] = second[1] - 0.52 - 0.6 * index
    track[prefix + "_3"] = fourth[0] + 0.62 + 0.6 * index
track["sh"] = fourth[1] - 1.58
track["vss"] = fourth[1] - 0.48

# Strap every unit's stripes to its tracks
# The drain stripe reaches right, the others reach towards their own finger. A single
# unit's inner stripes stay unwired, and the lower rounding stack's drain runs the whole
# unit length to sh, past its idle stripes.
reach = {}
for row, group in groups.items():
    drain, prefix, foot = NETS[group]
    nets = [drain] + ([f"{prefix}_{level}" for level in (1, 2, 3)] if prefix else [None] * 3) + [foot]
    for stripe, net in zip(stripes, nets):
        if net is None:
            continue
        strap(stripe, rows[row], track[net])
        low, high = reach.get(net, (rows[row], rows[row]))
        reach[net] = (min(low, rows[row]), max(high, rows[row]))

# Join vbu on a Metal3 line over the third finger, across the gate bars of every band
gates = array["gates"]
VBU_X = 26.1
vwire("Metal3", VBU_X, gates[0].center().y, gates[-1].center().y, 0.3)
for bar in gates:
    stack(VBU_X, bar.center().y, "Metal1", "Metal3")
pin("Metal1", gates[0], "vbu")

# Take vss from the array's lowest rail
low_rail = array["rails"][0]
stack(track["vss"], low_rail.center().y, "Metal1", "Metal3")
reach["vss"] = (low_rail.center().y, reach["vss"][1])
pin("Metal1", low_rail, "vss")


# Place the switch slices under the array
# A slice holds one bit's switches: the nMOS chain p, trim, c, set, d, trimb, e in one
# three-finger device, the set inverter's nMOS beside it and the pMOS pair e, trim, vdd,
# trimb, set above. Each terminal rises or falls on Metal2 to its net's Metal3 bus between
# the rows. The rounding sink's slice is the same circuit on n, search and searchb.
SLICE_Y, SLICE_X, SLICE_PITCH = -21.5, -10.0, 8.2
BUS = {"p": 2.3, "set": 3.15, "trim": 4.0, "trimb": 4.85, "e": 5.7, "d": 6.55}
SLICES = [("d5", "p", "trim5", "trimb5"), ("d4", "p", "trim4", "trimb4"), ("d3", "p", "trim3", "trimb3"),
          ("d2", "p", "trim2", "trimb2"), ("d1", "p", "trim1", "trimb1"), ("d0", "p", "trim0", "trimb0"),
          ("dh", "n", "search", "searchb")]


def via12(x, y):
    box("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def gate_contact(x, y):
    box("GatPoly", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    via12(x, y)


def riser(x, y, net):
    """Run a terminal at (x, y) on Metal2 to its bus, and return the bus end it needs."""
    bus_y = SLICE_Y + BUS[net]
    vwire("Metal2", x, y, bus_y, 0.2)
    box("Metal2", x - 0.1, bus_y - 0.145, x + 0.1, bus_y + 0.145)
    via2(x, bus_y)
    return net, x


drops = {}
buses = []
for index, (drain, rail, trim, trimb) in enumerate(SLICES):
    x = SLICE_X + SLICE_PITCH * index
    y = SLICE_Y
    ends = []

    # Place the switch chain and the inverter's nMOS
    place("nmosHV", x, y, w="3u", l="0.6u", ng=3)
    for finger in range(3):
        centre = x + 0.64 + 0.98 * finger
        box("GatPoly", centre - 0.3, y + 1.0, centre + 0.3, y + 1.6)
        gate_contact(centre, y + 1.4)
    for stripe, net in ((0, "p"), (2, "d"), (3, "e")):
        via12(x + 0.15 + 0.98 * stripe, y + 0.5)
        ends.append(riser(x + 0.15 + 0.98 * stripe, y + 0.5, net))
    ends += [riser(x + 0.64, y + 1.4, "trim"), riser(x + 1.62, y + 1.4, "set"), riser(x + 2.60, y + 1.4, "trimb")]
    inverter = x + 3.84
    place("nmosHV", inverter, y, w="0.5u", l="0.6u")
    box("GatPoly", inverter + 0.34, y + 0.5, inverter + 0.94, y + 1.1)
    gate_contact(inverter + 0.64, y + 0.9)
    via12(inverter + 0.15, y + 0.25)
    ends += [riser(inverter + 0.15, y + 0.25, "set"), riser(inverter + 0.64, y + 0.9, "trimb")]
    box("Metal1", inverter + 1.05, y - 0.7, inverter + 1.21, y + 0.5)

    # Place the pMOS pair, gates contacted below
    pair, pair_y = x + 5.6, y + 8.0
    place("pmosHV", pair, pair_y, w="2u", l="0.5u", ng=2)
    for finger, net in ((0, "trim"), (1, "trimb")):
        centre = pair + 0.59 + 0.88 * finger
        box("GatPoly", centre - 0.25, pair_y - 0.45, centre + 0.25, pair_y)
        gate_contact(centre, pair_y - 0.3)
        ends.append(riser(centre, pair_y - 0.3, net))
    for stripe, net in ((0, "e"), (2, "set")):
        via12(pair + 0.15 + 0.88 * stripe, pair_y + 0.5)
        ends.append(riser(pair + 0.15 + 0.88 * stripe, pair_y + 0.5, net))
    box("Metal1", pair + 0.95, pair_y + 0.5, pair + 1.11, pair_y + 1.7)

    # Draw the slice's own buses
    drops[drain] = x + 1.4
    if rail == "n":
        drops["n"] = x + 4.6
        ends.append(("p", x + 4.6))
    ends.append(("d", x + 1.4))
    names = {"d": drain, "p": rail, "trim": trim, "trimb": trimb}
    for net in BUS:
        xs = [one for name, one in ends if name == net]
        if net == "p" and rail == "p":
            continue
        wire = hwire("Metal3", min(xs), max(xs), y + BUS[net], 0.3)
        if net in ("p", "trim", "trimb"):
            pin("Metal3", wire, names[net])

# Join p across the bit slices
p_bus = hwire("Metal3", SLICE_X + 0.15, SLICE_X + SLICE_PITCH * 5 + 0.15, SLICE_Y + BUS["p"], 0.3)
pin("Metal3", p_bus, "p")

# Tie the slices' substrate and wells
right = SLICE_X + SLICE_PITCH * len(SLICES)
ptap = tie("ptap1", (SLICE_X - 0.6 + array["rails"][0].right) / 2, SLICE_Y - 1.6, array["rails"][0].right - SLICE_X + 0.6)
ntap = tie("ntap1", (SLICE_X - 0.6 + right) / 2, SLICE_Y + 9.6, right - SLICE_X + 0.6)
pin("Metal1", ntap, "vdd")
box("NWell", SLICE_X - 1.3, SLICE_Y + 7.38, right + 0.7, SLICE_Y + 11.3)
box("ThickGateOx", SLICE_X - 0.6, SLICE_Y - 0.6, right, SLICE_Y + 2.0)
box("ThickGateOx", SLICE_X - 1.3, SLICE_Y + 7.38, right + 0.7, SLICE_Y + 11.3)

# Bring the array's vss down its right tie to the slices' tie
tie_x = array["rails"][0].right - 0.5
vwire("Metal1", tie_x, ptap.center().y, low_rail.center().y, 0.8)


# Run the drains down to the slices
# Each drain turns onto Metal4 in its own row of the channel. A drain whose drop lies under
# another's row must turn below it, so rows are handed out from the outermost drop inwards.
CHANNEL_Y = -3.6
spans = {net: (min(track[net], drops[net]), max(track[net], drops[net])) for net in DRAINS}
order = []
left = set(DRAINS)
while left:
    free = [net for net in left if not any(spans[other][0] - 0.6 < drops[net] < spans[other][1] + 0.6
                                           for other in left if other != net)]
    pick = max(free, key=lambda one: abs(drops[one] - track[one]))
    order.append(pick)
    left.remove(pick)
for index, net in enumerate(order):
    turn = CHANNEL_Y - 0.9 * index
    reach[net] = (turn, reach[net][1])
    stack(track[net], turn, "Metal3", "Metal4")
    hwire("Metal4", track[net], drops[net], turn, 0.3)
    bus_y = SLICE_Y + (BUS["p"] if net == "n" else BUS["d"])
    vwire("Metal4", drops[net], turn, bus_y, 0.3)
    stack(drops[net], bus_y, "Metal3", "Metal4")

# Draw the tracks
for net, (low, high) in reach.items():
    vwire("Metal3", track[net], low, high, 0.3)
pin("Metal3", vwire("Metal3", track["n"], reach["n"][0], reach["n"][1], 0.3), "n")

write("build/gds/faglo_dac.gds")
