# FAGLO pixel hold layout

from draw import box, bus, hwire, mos, pin, place, stack, start, tie, to_outer, vwire, write

start("faglo_hold")


# Set out the floorplan
# Each logic column holds an NMOS below and the PMOS of the same gate above it, with the
# shared gate on a Metal3 line left of both and a shared drain on a Metal3 line over their
# right stripes. The charging PMOS runs across the top, and the timing capacitor sits right of
# the columns under it. Buses between the rows run on Metal4.
COLUMNS = [1.5, 6.0, 10.5, 15.0, 19.5]
TAP_Y, ROW_N, ROW_P, ROW_CHARGE = 0.0, 2.4, 11.0, 15.0
SLEEP_Y, RAMP_Y, LATE_Y, HOLDB_Y = 5.3, 6.2, 7.1, 8.0
VDD_X, SLEEP_X = -2.5, 22.5
CAP_X, CAP_Y = 24.0, 1.5


# Placement table of the logic: column, NMOS and PMOS (name, width, length)
LOGIC = [(0, ("xreset", "1u", "0.6u"), None),
         (1, ("xnand_na", "1u", "0.6u"), ("xnand_pa", "1u", "0.5u")),
         (2, ("xnand_nb", "1u", "0.6u"), ("xnand_pb", "1u", "0.5u")),
         (3, ("xinvb_n", "1u", "0.6u"), ("xinvb_p", "2u", "0.5u")),
         (4, ("xinv_n", "1u", "0.6u"), ("xinv_p", "2u", "0.5u"))]


def reach_left(device, distance=1.5):
    """Run a single-finger gate out to the left, clear of its drain."""
    gate = device["gate"]
    box("Metal1", gate.left - distance, gate.bottom, gate.right, gate.top)


# Place the columns
# Each PMOS is set so that its right stripe lies over the NMOS's right stripe.
nmos, pmos = {}, {}
for column, lower, upper in LOGIC:
    x = COLUMNS[column]
    nmos[column] = mos("nmosHV", x, ROW_N, lower[1], lower[2])
    reach_left(nmos[column])
    if upper:
        pmos[column] = mos("pmosHV", x + 0.05, ROW_P, upper[1], upper[2])
        reach_left(pmos[column])


def gate_x(column):
    return COLUMNS[column] - 1.4


def drain_x(column):
    return COLUMNS[column] + 0.49


# Tie the NMOS sources to the substrate, all but the NAND's upper device
tap = tie("ptap1", 19.0, TAP_Y, 43.0)
for column in (0, 2, 3, 4):
    to_outer(nmos[column], tap)
pin("Metal1", tap, "vss")

# Tie the PMOS sources to vdd in one n-well
for device in pmos.values():
    to_outer(device, tie("ntap1", device["outer"].center().x, ROW_P - 2.2, 2.0))
rail = box("Metal1", VDD_X - 0.35, pmos[1]["outer"].bottom, pmos[4]["outer"].right, pmos[1]["outer"].top)
stack(VDD_X, rail.center().y, "Metal1", "Metal3")


# Join each column's gates, and the inverters' drains
def riser(column, part, x, layer):
    low, high = nmos[column][part].center().y, pmos[column][part].center().y
    for y in (low, high):
        stack(x, y, layer, "Metal3")
    return vwire("Metal3", x, low, high)


def gates(column):
    return riser(column, "gate", gate_x(column), "Metal1")


def drains(column):
    return riser(column, "inner", drain_x(column), "Metal2")


for column in (1, 3, 4):
    gates(column)
pin("Metal3", gates(2), "sleepb")
drains(3)
pin("Metal3", drains(4), "hold")

# Join the NAND's series node and its two drains
for row in (nmos, pmos):
    first, second = row[1]["inner"], row[2]["inner"]
    box("Metal2", first.left, first.bottom, second.right, first.top)
late_n = nmos[1]["outer"]
box("Metal1", late_n.left, late_n.bottom, COLUMNS[1] + 1.25, late_n.top)


# Place the charging PMOS across the top, in the same n-well
charge = mos("pmosHV", 20.34, ROW_CHARGE, "0.3u", "40u")
activ = charge["activ"]
charge_drain = charge["inner"].right - 0.25
box("Metal1", charge_drain - 0.105, activ.bottom - 0.15, charge_drain + 0.105, activ.top + 0.15)
charge_tap = tie("ntap1", charge["outer"].center().x, ROW_CHARGE - 2.2, 2.0)
to_outer(charge, charge_tap)
box("Metal1", VDD_X - 0.35, charge["outer"].bottom, charge["outer"].left, charge["outer"].top)
stack(VDD_X, charge["outer"].center().y, "Metal1", "Metal3")

# Tie the well along the top as well, since the far end of the charging PMOS lies more than
# 20 um from the tie under its source
top_tap = tie("ntap1", activ.center().x, charge["gate"].top + 0.5, activ.width())
box("Metal1", VDD_X - 0.35, top_tap.bottom, top_tap.left, top_tap.top)
stack(VDD_X, top_tap.center().y, "Metal1", "Metal3")
pin("Metal3", vwire("Metal3", VDD_X, rail.center().y, top_tap.center().y, 1.0), "vdd")
box("NWell", -1.6, ROW_P - 2.82, activ.right + 0.62, top_tap.top + 0.65)


# Place the timing capacitor
# Its top plate leaves to the right on TopMetal1 and drops to ramp clear of the bottom
# plate, and the bottom plate reaches the substrate tap through a Metal5 tab.
place("cmim", CAP_X, CAP_Y, w="14u", l="14u")
RAMP_CAP_X = CAP_X + 15.6
box("TopMetal1", CAP_X + 12.0, RAMP_Y - 0.82, RAMP_CAP_X + 0.82, RAMP_Y + 6.0)
stack(RAMP_CAP_X, RAMP_Y, "Metal4", "TopMetal1")
stack(CAP_X + 6.0, tap.center().y, "Metal1", "Metal5")
box("Metal5", CAP_X + 5.5, tap.center().y, CAP_X + 6.5, CAP_Y)


# Run the buses between the rows
def at(x, y, layer):
    return (x, y, layer)


bus(SLEEP_Y, [at(gate_x(0), nmos[0]["gate"].center().y, "Metal1"),
              at(SLEEP_X, charge["gate"].center().y, "Metal1")], "sleep")
bus(RAMP_Y, [at(drain_x(0), nmos[0]["inner"].center().y, "Metal2"),
             (gate_x(1), RAMP_Y, "Metal3"),
             at(charge_drain, charge["inner"].center().y, "Metal2")], reach=(RAMP_CAP_X,))
bus(LATE_Y, [at(COLUMNS[1] + 0.9, late_n.center().y, "Metal1"),
             at(drain_x(2), pmos[2]["inner"].center().y, "Metal2"),
             (gate_x(3), LATE_Y, "Metal3")])
pin("Metal4", bus(HOLDB_Y, [(drain_x(3), HOLDB_Y, "Metal3"), (gate_x(4), HOLDB_Y, "Metal3")]), "holdb")


# Cover every transistor with thick oxide
box("ThickGateOx", -1.9, TAP_Y - 0.6, activ.right + 0.9, top_tap.top + 0.65)

write("build/gds/faglo_hold.gds")
