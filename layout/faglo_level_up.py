# FAGLO level shifter layout

from draw import box, hwire, mos, pin, place, shapes, stack, start, tie, to_outer, via1, vwire, write

start("faglo_level_up")

# Place the high-voltage devices in two rows of four columns
# Each column holds one node's pull-down and pull-up, so every drain pair meets on one vertical:
# out, node_a, node_b and outb from left to right.
COLUMNS = (0.0, 4.0, 8.0, 12.0)
NMOS_Y, PMOS_Y = 0.0, 9.0
out_n = mos("nmosHV", COLUMNS[0], NMOS_Y, "1u", "0.6u")
pull_a = mos("nmosHV", COLUMNS[1], NMOS_Y, "4u", "0.45u")
pull_b = mos("nmosHV", COLUMNS[2], NMOS_Y, "4u", "0.45u")
outb_n = mos("nmosHV", COLUMNS[3], NMOS_Y, "1u", "0.6u")
out_p = mos("pmosHV", COLUMNS[0], PMOS_Y, "2u", "0.5u")
latch_a = mos("pmosHV", COLUMNS[1], PMOS_Y, "0.5u", "2u")
latch_b = mos("pmosHV", COLUMNS[2], PMOS_Y, "0.5u", "2u")
outb_p = mos("pmosHV", COLUMNS[3], PMOS_Y, "2u", "0.5u")
nmos_row = (out_n, pull_a, pull_b, outb_n)
pmos_row = (out_p, latch_a, latch_b, outb_p)

# Place the input inverter on vddl left of the rows
# Its thin-oxide devices sit clear of the thick oxide, and the p-device has a well of its own.
INV_X = -5.0
inv_n = place("nmos", INV_X, 1.0, w="0.5u", l="0.13u")
inv_p = place("pmos", INV_X, 3.0, w="1u", l="0.13u")
source_n, drain_n = shapes(inv_n, "Metal1")
source_p, drain_p = shapes(inv_p, "Metal1")
poly_n, poly_p = shapes(inv_n, "GatPoly")[0], shapes(inv_p, "GatPoly")[0]

# Tie the sources to the rails
vss_tap = tie("ptap1", (INV_X + COLUMNS[3]) / 2, NMOS_Y - 2.2, COLUMNS[3] - INV_X + 2.0)
for device in nmos_row:
    to_outer(device, vss_tap)
box("Metal1", out_n["outer"].left, out_n["outer"].bottom, outb_n["outer"].right, out_n["outer"].top)
box("Metal1", source_n.left, vss_tap.top - 0.1, source_n.right, source_n.top)
vdd_tap = tie("ntap1", COLUMNS[3] / 2, PMOS_Y - 2.2, COLUMNS[3] + 1.4)
for device in pmos_row:
    to_outer(device, vdd_tap)
box("Metal1", out_p["outer"].left, out_p["outer"].bottom, outb_p["outer"].right, out_p["outer"].top)
box("NWell", vdd_tap.left - 1.0, vdd_tap.bottom - 0.8, vdd_tap.right + 1.0,
    out_p["activ"].top + 0.62)
vddl_tap = tie("ntap1", source_p.center().x, 4.6, 1.0)
box("Metal1", source_p.left, source_p.top - 0.1, source_p.right, vddl_tap.bottom + 0.1)
box("NWell", INV_X - 0.62, 2.38, INV_X + 1.43, vddl_tap.top + 0.62)

# Join each column's drains on Metal2
for low, high in zip(nmos_row, pmos_row):
    x = low["inner"].center().x
    vwire("Metal2", x, low["inner"].center().y, high["inner"].center().y, 0.3)
    box("Metal2", min(x, high["inner"].left), high["inner"].bottom, max(x, high["inner"].right), high["inner"].top)
pin("Metal2", box("Metal2", out_n["inner"].center().x - 0.15, out_n["inner"].center().y,
                  out_n["inner"].center().x + 0.15, out_p["inner"].center().y), "out")
pin("Metal2", box("Metal2", outb_n["inner"].center().x - 0.15, outb_n["inner"].center().y,
                  outb_n["inner"].center().x + 0.15, outb_p["inner"].center().y), "outb")


# Take a gate out to the left of its bar
def gate_tap(device, reach=0.9):
    gate = device["gate"]
    x = gate.center().x - reach
    box("Metal1", x - 0.35, gate.bottom, gate.right, gate.top)
    return x, gate.center().y


# Cross the latch and drive the output inverters
# Each node runs on its own Metal4 bus between the rows, with Metal3 drops from its gates and
# from the drain pair, taken at the p-device's drain.
NODE_A_Y, NODE_B_Y = 5.8, 6.6
for y, gates, drain in ((NODE_A_Y, (out_n, out_p, latch_b), latch_a),
                        (NODE_B_Y, (outb_n, outb_p, latch_a), latch_b)):
    drops = [gate_tap(device) for device in gates]
    drops.append((drain["inner"].center().x, drain["inner"].center().y))
    for x, terminal_y in drops:
        stack(x, terminal_y, "Metal1" if (x, terminal_y) != drops[-1] else "Metal2", "Metal3")
        vwire("Metal3", x, terminal_y, y, 0.3)
        stack(x, y, "Metal3", "Metal4")
    hwire("Metal4", min(x for x, _ in drops), max(x for x, _ in drops), y, 0.3)

# Join the inverter's gates and contact them left of the n-device
box("GatPoly", poly_n.left, poly_n.top - 0.1, poly_n.right, poly_p.bottom + 0.1)
box("GatPoly", INV_X - 0.45, 2.05, poly_n.right, 2.45)
box("Cont", INV_X - 0.33, 2.17, INV_X - 0.17, 2.33)
gate_pad = box("Metal1", INV_X - 0.45, 2.05, INV_X - 0.05, 2.45)
pin("Metal1", gate_pad, "in")

# Join the inverter's drains on Metal2 (inb)
for stripe in (drain_n, drain_p):
    via1(stripe.center().x, stripe.center().y)
inb_x = drain_n.center().x
vwire("Metal2", inb_x, drain_n.center().y, drain_p.center().y, 0.3)

# Run in and inb over to the pull-downs on Metal4
IN_Y, INB_Y = 5.0, 4.3
stack(INV_X - 0.25, 2.25, "Metal1", "Metal4")
vwire("Metal4", INV_X - 0.25, 2.25, IN_Y, 0.3)
in_x, in_gate_y = gate_tap(pull_a, 1.8)
hwire("Metal4", INV_X - 0.25, in_x, IN_Y, 0.3)
stack(in_x, IN_Y, "Metal1", "Metal4")
vwire("Metal1", in_x, in_gate_y, IN_Y, 0.7)
stack(inb_x, drain_p.center().y, "Metal2", "Metal4")
vwire("Metal4", inb_x, drain_p.center().y, INB_Y, 0.3)
inb_gate_x, inb_gate_y = gate_tap(pull_b, 1.8)
hwire("Metal4", inb_x, inb_gate_x, INB_Y, 0.3)
stack(inb_gate_x, INB_Y, "Metal1", "Metal4")
vwire("Metal1", inb_gate_x, inb_gate_y, INB_Y, 0.7)

# Label the supplies
pin("Metal1", vss_tap, "vss")
pin("Metal1", vdd_tap, "vdd")
pin("Metal1", vddl_tap, "vddl")

# Cover the high-voltage rows with thick oxide
box("ThickGateOx", -1.6, vss_tap.bottom - 0.3, COLUMNS[3] + 1.6, PMOS_Y + 3.0)

write("build/gds/faglo_level_up.gds")
