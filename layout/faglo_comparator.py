# FAGLO comparator layout

from draw import box, dummy, hwire, mos, pin, place, shapes, stack, start, tie, to_outer, via1, vwire, write

start("faglo_comparator")


# Set out the floorplan
# The differential part is mirror symmetric about x = 0: every device of one half sits at the
# mirrored place of its partner, with the nets of the two halves swapped. The input pair is a
# common-centroid row of its own in the middle of the NMOS row. The PMOS row lies above a
# channel of Metal4 tracks. NMOS terminals climb to the tracks on Metal3 and PMOS terminals
# and capacitors fall to them on Metal5.
NMOS_Y, PMOS_Y, CAP_Y = 0.0, 24.2, 29.2
VSS_X, VDD_X, ENABLE_X = -44.0, -42.0, -40.0
PARTNER = {"inp": "gate_n", "drain_p": "drain_n", "latch_n": "latch_p", "set": "clear",
           "q_n": "q", "q_n_mid": "q_mid"}
PARTNER.update({b: a for a, b in PARTNER.items()})
# Each pair of tracks lies between two vss shields, so both nets of a pair see the same
# neighbours. Nets that stay in their own half share one level with their partner. The latch
# nodes keep an empty slot on each side to hold their load down.
LEVELS = [["vss"], ["inp"], ["gate_n"], ["vss"], ["drain_p"], ["drain_n"], ["vss"], [],
          ["latch_n"], [], ["latch_p"], [], ["vss"], ["set", "clear"], ["vss"], ["q_n"], ["q"],
          ["vss"], ["clk", "q_n_mid", "q_mid"]]
HALVES = ("set", "clear", "q_n_mid", "q_mid")
TRACK_PITCH = 0.9
TRACKS = {}
SHIELDS = []
for index, nets in enumerate(LEVELS):
    y = 4.4 + TRACK_PITCH * index
    if nets == ["vss"]:
        SHIELDS.append(y)
    else:
        TRACKS.update((net, y) for net in nets)
LABELLED = ("gate_n", "inp", "latch_n", "latch_p", "set", "clear", "q_n", "q", "clk")

# One line chooses the tail's gate net
TAIL_GATE = "enable"

drops = []


def route(net, x, y, layer, side, terminal=True):
    """Note a drop from a terminal at (x, y) to the net's track.

    side is "up" for a Metal3 climb from below, "down" for a Metal5 fall from above and
    "rise" for a Metal5 climb from below.
    """
    drops.append((net, x, y, layer, side, terminal))


def side_of(x):
    return -1.0 if x < 0 else 1.0


def device(kind, x, y, w, l, gate, inner, outer=None):
    """Place a single-finger device and send its gate, inner and outer terminals to their tracks.

    The inner terminal leaves 1 um outwards of the centre and the outer 1 um inwards, so the
    two halves mirror each other. outer=None leaves the outer bar to a tap.
    """
    part = mos(kind, x, y, w, l)
    way = "up" if kind == "nmosHV" else "down"
    sign = side_of(x)
    route(gate, x, part["gate"].center().y, "Metal1", way)
    inner_bar = part["inner"]
    box("Metal2", inner_bar.left, inner_bar.bottom, x + sign * 1.25, inner_bar.top)
    route(inner, x + sign * 1.0, inner_bar.center().y, "Metal2", way)
    if outer:
        outer_bar = part["outer"]
        middle = outer_bar.center().y
        box("Metal1", x - sign * 1.35, middle - 0.31, outer_bar.center().x, middle + 0.31)
        route(outer, x - sign * 1.0, middle, "Metal1", way)
    return part


def pair(kind, x, y, w, l, left):
    """Place a device at -x with the left-half nets and its mirror at +x with their partners."""
    right = [PARTNER.get(net, net) for net in left]
    return device(kind, -x, y, w, l, *left), device(kind, x, y, w, l, *right)


# Run the supply and enable lines on the left
vss_trunk = vwire("Metal3", VSS_X, -30.5, CAP_Y + 2.2, 1.0)
vdd_trunk = vwire("Metal3", VDD_X, -17.0, PMOS_Y - 1.7, 1.0)
enable_line = vwire("Metal3", ENABLE_X, -16.0, -6.0, 1.0)
pin("Metal3", vss_trunk, "vss")
pin("Metal3", vdd_trunk, "vdd")
pin("Metal3", enable_line, "enable")


# Place the input pair, common centroid with a dummy at each end
# Halves from left to right: p, n, n, p. Sources join on one Metal1 line below the row.
halves = {x: mos("nmosHV", x, NMOS_Y, "2u", "4u") for x in (-9.0, -3.0, 3.0, 9.0)}
pair_ends = [dummy("nmosHV", x, NMOS_Y, "2u", "4u", 1) for x in (-15.0, 15.0)]
for x, half in halves.items():
    side = "p" if abs(x) > 5 else "n"
    route("inp" if side == "p" else "gate_n", x, half["gate"].center().y, "Metal1", "up")
    route("drain_" + side, half["inner"].center().x, half["inner"].center().y, "Metal2", "up")
outer_left, outer_right = halves[-9.0]["outer"], halves[9.0]["outer"]
tail_line = box("Metal1", outer_left.left, outer_left.bottom, outer_right.right, outer_left.top)

# Tie the NMOS row to the substrate
row_tap = tie("ptap1", 0.0, NMOS_Y - 2.4, 76.0)
box("Metal1", VSS_X - 0.5, row_tap.bottom, row_tap.left, row_tap.top)
stack(VSS_X, row_tap.center().y, "Metal1", "Metal3")
for end in pair_ends:
    to_outer(end, row_tap)


# Place the tail stack, four devices in series from tail (top) down to vss
TAIL_X = 0.0
tail = [mos("nmosHV", TAIL_X, NMOS_Y - 5.5 - 3.0 * index, "0.3u", "10u") for index in range(4)]
gate_x = TAIL_X - 6.0
for upper, lower in zip(tail, tail[1:]):
    # Join the lower device's inner contact to the upper device's outer bar on its right
    bar = upper["outer"]
    box("Metal1", bar.left, bar.bottom, TAIL_X + 6.2, bar.top)
    inner = lower["inner"]
    box("Metal2", inner.left, inner.bottom, TAIL_X + 6.2, inner.top)
    vwire("Metal2", TAIL_X + 6.0, inner.center().y, bar.center().y)
    via1(TAIL_X + 6.0, bar.center().y)
for part in tail:
    inner = part["inner"]
    box("Metal1", inner.center().x - 0.15, inner.center().y - 0.2, inner.center().x + 0.15, inner.center().y + 0.2)
    gate = part["gate"]
    box("Metal1", gate_x - 0.2, gate.bottom, gate.left, gate.top)
vwire("Metal1", gate_x, tail[-1]["gate"].center().y, tail[0]["gate"].center().y)
tail_tap = tie("ptap1", TAIL_X, tail[-1]["activ"].bottom - 2.4, 12.0)
to_outer(tail[-1], tail_tap)
box("Metal1", VSS_X - 0.5, tail_tap.bottom, tail_tap.left, tail_tap.top)
stack(VSS_X, tail_tap.center().y, "Metal1", "Metal3")

# Take the tail node up to the pair's source line
top_inner = tail[0]["inner"]
vwire("Metal2", TAIL_X + 5.5, top_inner.center().y, tail_line.center().y)
box("Metal2", top_inner.left, top_inner.bottom, TAIL_X + 5.5, top_inner.top)
via1(TAIL_X + 5.5, tail_line.center().y)

# Strap the tail gates to their net
strap_y = tail[2]["gate"].center().y
rail_x = {"enable": ENABLE_X, "vdd": VDD_X}[TAIL_GATE]
hwire("Metal2", rail_x, gate_x, strap_y)
via1(gate_x, strap_y)
stack(rail_x, strap_y, "Metal2", "Metal3")


# Place the rest of the NMOS row in mirrored pairs, left half first
# Outwards from the axis: the latch device, the latch buffer and the SR latch pull-downs.
pair("nmosHV", 20.5, NMOS_Y, "2u", "0.6u", ["latch_p", "latch_n", "drain_p"])     # xlatch_np, xlatch_nn
vss_sourced = []
vss_sourced += pair("nmosHV", 24.5, NMOS_Y, "0.5u", "0.6u", ["latch_n", "set"])   # xbuffer_sn, xbuffer_cn
vss_sourced += pair("nmosHV", 27.5, NMOS_Y, "0.5u", "0.6u", ["set", "q_n"])       # xhold_na, xhold_nc
vss_sourced += pair("nmosHV", 30.5, NMOS_Y, "0.5u", "0.6u", ["q", "q_n"])         # xhold_nb, xhold_nd

# Place the output driver beyond the left half
# It loads q_n alone, so q gets bare stubs of the same drops at the mirrored place.
OUT_X = -36.0
driver_n = mos("nmosHV", OUT_X, NMOS_Y, "1u", "0.6u")                             # xout_n
vss_sourced.append(driver_n)
route("q_n", OUT_X, driver_n["gate"].center().y, "Metal1", "up")
route("q", -OUT_X, driver_n["gate"].center().y, "Metal1", "up", terminal=False)
for part in vss_sourced:
    to_outer(part, row_tap)
nmos_top = 3.3
box("ThickGateOx", -38.5, NMOS_Y - 3.0, 38.5, nmos_top)
box("ThickGateOx", TAIL_X - 7.0, tail_tap.bottom - 0.6, TAIL_X + 7.0, NMOS_Y - 2.9)


# Place the PMOS row in one n-well on vdd, in mirrored pairs
vdd_sourced = []
vdd_sourced += pair("pmosHV", 3.5, PMOS_Y, "1u", "0.5u", ["clk", "drain_p"])      # xreset_dp, xreset_dn
vdd_sourced += pair("pmosHV", 6.5, PMOS_Y, "1u", "0.5u", ["clk", "latch_n"])      # xreset_ln, xreset_lp
vdd_sourced += pair("pmosHV", 9.5, PMOS_Y, "2u", "0.5u", ["latch_p", "latch_n"])  # xlatch_pp, xlatch_pn
vdd_sourced += pair("pmosHV", 12.5, PMOS_Y, "1u", "0.5u", ["latch_n", "set"])     # xbuffer_sp, xbuffer_cp
vdd_sourced += pair("pmosHV", 15.5, PMOS_Y, "1u", "0.5u", ["set", "q_n_mid"])     # xhold_pa, xhold_pc
pair("pmosHV", 18.5, PMOS_Y, "1u", "0.5u", ["q", "q_n", "q_n_mid"])               # xhold_pb, xhold_pd
well_tap = tie("ntap1", 0.0, PMOS_Y - 2.2, 39.0)
for part in vdd_sourced:
    to_outer(part, well_tap)
box("NWell", -21.0, PMOS_Y - 2.82, 21.0, PMOS_Y + 2.62)

# Bring vdd from the well tap to the trunk on Metal2
tap_y = well_tap.center().y
box("Metal1", -20.0, well_tap.bottom, well_tap.left, well_tap.top)
stack(-19.8, tap_y, "Metal1", "Metal2")
hwire("Metal2", VDD_X, -19.8, tap_y)
stack(VDD_X, tap_y, "Metal2", "Metal3")

# Place the output driver's PMOS in an n-well of its own on vddl
# Its drain meets the NMOS drain on one Metal5 line outside the channel.
driver_p = mos("pmosHV", OUT_X, PMOS_Y, "2u", "0.5u")                             # xout_p
route("q_n", OUT_X, driver_p["gate"].center().y, "Metal1", "down")
route("q", -OUT_X, driver_p["gate"].center().y, "Metal1", "down", terminal=False)
driver_tap = tie("ntap1", OUT_X, PMOS_Y - 2.2, 2.0)
to_outer(driver_p, driver_tap)
pin("Metal1", driver_tap, "vddl")
box("NWell", OUT_X - 1.7, PMOS_Y - 2.82, OUT_X + 1.7, PMOS_Y + 2.62)
box("ThickGateOx", -38.5, PMOS_Y - 3.1, 21.5, PMOS_Y + 3.6)
cmp_x = OUT_X - 1.0
for part in (driver_n, driver_p):
    bar = part["inner"]
    box("Metal2", cmp_x - 0.25, bar.bottom, bar.right, bar.top)
    stack(cmp_x, bar.center().y, "Metal2", "Metal5")
cmp_line = vwire("Metal5", cmp_x, driver_n["inner"].center().y, driver_p["inner"].center().y, 0.7)
pin("Metal5", cmp_line, "cmp")


# Place the drain capacitors in mirror image above the PMOS row
# Top plates leave downwards on a TopMetal1 tab at the inner edge of each unit.
CAP_X = 1.0
for net, x in (("drain_p", -CAP_X), ("drain_n", CAP_X)):
    place("cmim", x, CAP_Y, mirror=x < 0, w="4u", l="4u")
    exit_x = x + side_of(x) * 0.8
    box("TopMetal1", exit_x - 0.9, CAP_Y - 2.9, exit_x + 0.9, CAP_Y + 1.0)
    stack(exit_x, CAP_Y - 2.0, "Metal5", "TopMetal1")
    route(net, exit_x, CAP_Y - 2.0, "Metal5", "down")

# Join their bottom plates to vss
box("Metal5", VSS_X - 0.35, CAP_Y + 1.8, CAP_X + 4.6, CAP_Y + 2.6)
stack(VSS_X, CAP_Y + 2.2, "Metal3", "Metal5")


# Place the reference filter under the right half
# gate_n climbs from it on Metal5, so inp gets a bare climb at the mirrored place.
FILTER_X, FILTER_Y = 10.0, -28.5
FILTER_RISE = 22.0
place("cmim", FILTER_X, FILTER_Y, w="18u", l="18u")
resistor = place("rppd", 24.0, -8.0, w="1u", l="3.6u", b=0)
foot, head = sorted(shapes(resistor, "Metal1"), key=lambda one: one.bottom)
foot_y = foot.center().y
box("TopMetal1", FILTER_RISE - 0.9, FILTER_Y + 17.0, FILTER_RISE + 0.9, foot_y + 0.9)
stack(FILTER_RISE, foot_y, "Metal5", "TopMetal1")
stack(foot.center().x, foot_y, "Metal1", "Metal5")
hwire("Metal5", FILTER_RISE, foot.center().x, foot_y)
route("gate_n", FILTER_RISE, foot_y, "Metal5", "rise")
route("inp", -FILTER_RISE, foot_y, "Metal5", "rise", terminal=False)
pin("Metal1", head, "inn")
box("Metal5", VSS_X - 0.35, FILTER_Y + 0.8, FILTER_X + 1.0, FILTER_Y + 1.6)
stack(VSS_X, FILTER_Y + 1.2, "Metal3", "Metal5")


# Run the drops
# Each drop runs on to the far track of its pair, so both nets of a pair cross the same tracks.
# Drops are one wire wide between their via pads. At the pads' 0.7 um the parallel drops of the
# latch devices added about 8 fF to each latch node.
reach = {}
spans = {}
for net, x, y, layer, side, terminal in drops:
    own = TRACKS[net]
    partner = TRACKS.get(PARTNER.get(net), own)
    wire = "Metal3" if side == "up" else "Metal5"
    end = min(own, partner) if side == "down" else max(own, partner)
    if terminal and layer != wire:
        stack(x, y, layer, wire)
    vwire(wire, x, y, end)
    if wire == "Metal3":
        stack(x, own, "Metal3", "Metal4")
    else:
        stack(x, own, "Metal4", "Metal5")
    for one in (net, PARTNER.get(net, net)):
        reach[one] = max(reach.get(one, 0.0), abs(x))
    spans.setdefault(net, []).append(x)

# Run the tracks, each pair over the same span or in mirror image
for net, y in TRACKS.items():
    if net in HALVES:
        track = hwire("Metal4", min(spans[net]), max(spans[net]), y)
    else:
        track = hwire("Metal4", -reach[net], reach[net], y)
    if net in LABELLED:
        pin("Metal4", track, net)
span = max(reach.values()) + 1.0
for y in SHIELDS:
    hwire("Metal4", VSS_X, span, y)
    stack(VSS_X, y, "Metal3", "Metal4")

write("build/gds/faglo_comparator.gds")
