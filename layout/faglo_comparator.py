# FAGLO comparator layout

from draw import box, dummy, hwire, mos, pin, place, shapes, stack, start, tie, to_outer, via1, vwire, write

start("faglo_comparator")


# Set out the floorplan
# The NMOS row sits at y = 0 with the input pair centred on x = 0 and the tail stack below it.
# The PMOS row lies above a channel of Metal4 tracks, one a net. NMOS terminals climb to the
# tracks on Metal3 and PMOS terminals fall to them on Metal5, so the two rows never cross.
# The capacitors and the reference filter sit above the channel left of the PMOS row.
NMOS_Y, PMOS_Y = 0.0, 20.0
VSS_X, VDD_X, ENABLE_X = -24.0, -22.0, -20.0
# Each differential net has its partner on one side and a like net on the other (its own
# gate, or the buffer output it drives), and the gaps keep the inputs and the latch clear of
# the logic, so the wiring loads both sides alike.
TRACK_NETS = ["gate_n", "drain_n", "drain_p", "inp", None, "set", "latch_n", "latch_p", "clear",
              None, "q_n", "q", "cmp", "q_n_mid", "q_mid", "clk"]
TRACKS = {net: 4.2 + 0.9 * index for index, net in enumerate(TRACK_NETS) if net}
LABELLED = ("gate_n", "inp", "latch_n", "latch_p", "set", "clear", "q_n", "q", "cmp", "clk")
# Each track also spans the drops of both sides of every pair that cross it.
REACH = {"drain_n": (-11.19, 23.5), "drain_p": (-11.19, 23.5), "latch_n": (19.5, 40.0),
         "latch_p": (19.5, 40.0), "set": (20.0, 48.0), "clear": (20.0, 48.0), "q_n": (20.0, 48.0),
         "clk": (14.0, 40.0), "inp": (-9.0, 11.0), "gate_n": (-9.0, 11.0)}

# One line chooses the tail's gate net
TAIL_GATE = "enable"

ends = {}


def up(net, x, y, layer):
    """Climb from an NMOS terminal to its track on Metal3."""
    if layer != "Metal3":
        stack(x, y, layer, "Metal3")
    vwire("Metal3", x, y, TRACKS[net], 0.7)
    stack(x, TRACKS[net], "Metal3", "Metal4")
    ends.setdefault(net, []).append(x)


def down(net, x, y, layer):
    """Fall from a PMOS terminal or a capacitor to its track on Metal5."""
    if layer != "Metal5":
        stack(x, y, layer, "Metal5")
    vwire("Metal5", x, y, TRACKS[net], 0.7)
    stack(x, TRACKS[net], "Metal4", "Metal5")
    ends.setdefault(net, []).append(x)


def device(kind, x, y, w, l, gate, inner, outer=None):
    """Place a single-finger device and send its gate, inner and outer terminals to their tracks.

    The inner terminal leaves 1 um right of the centre and the outer 1 um left of it, so the
    three drops of a device keep their spacing. outer=None leaves the outer bar to a tap.
    """
    part = mos(kind, x, y, w, l)
    route = up if kind == "nmosHV" else down
    route(gate, x, part["gate"].center().y, "Metal1")
    inner_bar = part["inner"]
    box("Metal2", inner_bar.left, inner_bar.bottom, x + 1.25, inner_bar.top)
    route(inner, x + 1.0, inner_bar.center().y, "Metal2")
    if outer:
        outer_bar = part["outer"]
        middle = outer_bar.center().y
        box("Metal1", x - 1.35, middle - 0.31, outer_bar.right, middle + 0.31)
        route(outer, x - 1.0, outer_bar.center().y, "Metal1")
    return part


# Run the supply and enable lines on the left
vss_trunk = vwire("Metal3", VSS_X, -17.0, 21.6, 1.0)
vdd_trunk = vwire("Metal3", VDD_X, -17.0, 18.3, 1.0)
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
    up("inp" if side == "p" else "gate_n", x, half["gate"].center().y, "Metal1")
    up("drain_" + side, half["inner"].center().x, half["inner"].center().y, "Metal2")
outer_left, outer_right = halves[-9.0]["outer"], halves[9.0]["outer"]
tail_line = box("Metal1", outer_left.left, outer_left.bottom, outer_right.right, outer_left.top)

# Tie the NMOS row to the substrate
row_tap = tie("ptap1", 13.0, NMOS_Y - 2.4, 74.0)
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


# Place the rest of the NMOS row
# The latch pair sits side by side in one orientation, then the buffers, the SR latch and
# the output driver.
device("nmosHV", 20.5, NMOS_Y, "2u", "0.6u", "latch_p", "latch_n", "drain_p")    # xlatch_np
device("nmosHV", 24.5, NMOS_Y, "2u", "0.6u", "latch_n", "latch_p", "drain_n")    # xlatch_nn
vss_sourced = [
    device("nmosHV", 28.5, NMOS_Y, "0.5u", "0.6u", "latch_n", "set"),            # xbuffer_sn
    device("nmosHV", 32.5, NMOS_Y, "0.5u", "0.6u", "latch_p", "clear"),          # xbuffer_cn
    device("nmosHV", 36.5, NMOS_Y, "0.5u", "0.6u", "set", "q_n"),                # xhold_na
    device("nmosHV", 39.5, NMOS_Y, "0.5u", "0.6u", "q", "q_n"),                  # xhold_nb
    device("nmosHV", 42.5, NMOS_Y, "0.5u", "0.6u", "clear", "q"),                # xhold_nc
    device("nmosHV", 45.5, NMOS_Y, "0.5u", "0.6u", "q_n", "q"),                  # xhold_nd
    device("nmosHV", 48.5, NMOS_Y, "1u", "0.6u", "q_n", "cmp"),                  # xout_n
]
for part in vss_sourced:
    to_outer(part, row_tap)
nmos_top = 3.3
box("ThickGateOx", -18.5, NMOS_Y - 3.0, 50.5, nmos_top)
box("ThickGateOx", TAIL_X - 7.0, tail_tap.bottom - 0.6, TAIL_X + 7.0, NMOS_Y - 2.9)


# Place the PMOS row in one n-well on vdd
well_tap = tie("ntap1", 32.0, PMOS_Y - 2.2, 41.0)
vdd_sourced = [
    device("pmosHV", 14.0, PMOS_Y, "1u", "0.5u", "clk", "drain_p"),              # xreset_dp
    device("pmosHV", 17.0, PMOS_Y, "1u", "0.5u", "clk", "drain_n"),              # xreset_dn
    device("pmosHV", 20.0, PMOS_Y, "1u", "0.5u", "clk", "latch_p"),              # xreset_lp
    device("pmosHV", 24.0, PMOS_Y, "1u", "0.5u", "clk", "latch_n"),              # xreset_ln
    device("pmosHV", 28.0, PMOS_Y, "2u", "0.5u", "latch_p", "latch_n"),          # xlatch_pp
    device("pmosHV", 31.0, PMOS_Y, "2u", "0.5u", "latch_n", "latch_p"),          # xlatch_pn
    device("pmosHV", 35.0, PMOS_Y, "1u", "0.5u", "latch_n", "set"),              # xbuffer_sp
    device("pmosHV", 39.0, PMOS_Y, "1u", "0.5u", "latch_p", "clear"),            # xbuffer_cp
    device("pmosHV", 42.0, PMOS_Y, "1u", "0.5u", "set", "q_n_mid"),              # xhold_pa
    device("pmosHV", 48.0, PMOS_Y, "1u", "0.5u", "clear", "q_mid"),              # xhold_pc
]
device("pmosHV", 45.0, PMOS_Y, "1u", "0.5u", "q", "q_n", "q_n_mid")              # xhold_pb
device("pmosHV", 51.0, PMOS_Y, "1u", "0.5u", "q_n", "q", "q_mid")                # xhold_pd
for part in vdd_sourced:
    to_outer(part, well_tap)
box("NWell", 10.8, PMOS_Y - 2.82, 53.3, PMOS_Y + 2.62)

# Bring vdd from the well tap to the trunk on Metal2, under the capacitors
stack(12.0, well_tap.center().y, "Metal1", "Metal2")
box("Metal1", 11.6, well_tap.bottom, well_tap.left, well_tap.top)
hwire("Metal2", VDD_X, 12.0, well_tap.center().y)
stack(VDD_X, well_tap.center().y, "Metal2", "Metal3")

# Place the output driver in an n-well of its own on vddl
driver = device("pmosHV", 57.0, PMOS_Y, "2u", "0.5u", "q_n", "cmp")              # xout_p
driver_tap = tie("ntap1", 57.0, PMOS_Y - 2.2, 2.0)
to_outer(driver, driver_tap)
pin("Metal1", driver_tap, "vddl")
box("NWell", 55.3, PMOS_Y - 2.82, 58.7, PMOS_Y + 2.62)
box("ThickGateOx", 10.4, PMOS_Y - 3.1, 59.2, PMOS_Y + 3.6)


# Place the drain capacitors side by side in one orientation
# Top plates leave downwards on a TopMetal1 tab at the same place on each unit.
CAP_Y = 19.5
plates = []
for net, x in (("drain_n", 0.8), ("drain_p", 7.0)):
    place("cmim", x, CAP_Y, w="4u", l="4u")
    exit_x = x + 3.2
    box("TopMetal1", exit_x - 0.9, CAP_Y - 2.9, exit_x + 0.9, CAP_Y + 1.0)
    stack(exit_x, CAP_Y - 2.0, "Metal5", "TopMetal1")
    down(net, exit_x, CAP_Y - 2.0, "Metal5")

# Place the reference filter left of them, the resistor beside the inn pin
place("cmim", -22.4, CAP_Y, w="18u", l="18u")
box("TopMetal1", -6.4, CAP_Y - 2.9, -4.6, CAP_Y + 1.0)
stack(-5.5, CAP_Y - 2.0, "Metal5", "TopMetal1")
down("gate_n", -5.5, CAP_Y - 2.0, "Metal5")
resistor = place("rppd", -2.3, CAP_Y + 1.0, w="1u", l="3.6u", b=0)
foot, head = sorted(shapes(resistor, "Metal1"), key=lambda one: one.bottom)
down("gate_n", -1.8, foot.center().y, "Metal1")
pin("Metal1", head, "inn")

# Join the bottom plates to vss
box("Metal5", VSS_X - 0.35, CAP_Y + 1.8, 11.0, CAP_Y + 2.6)
stack(VSS_X, CAP_Y + 2.2, "Metal3", "Metal5")


# Run the tracks
for net, y in TRACKS.items():
    xs = ends[net] + list(REACH.get(net, ()))
    track = hwire("Metal4", min(xs), max(xs), y)
    if net in LABELLED:
        pin("Metal4", track, net)

write("build/gds/faglo_comparator.gds")
