# FAGLO drawing helpers
# Shapes, kit PCell placement, via stacks, pins and the strapped transistor that every block's
# layout script uses. Each script calls start() once, draws into its top cell, and calls write().
# There is no router here: each script places its wires itself.

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19,
          "Via2": 29, "Metal3": 30, "NWell": 31, "ThickGateOx": 44, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126}
WIRE = 0.4

layout = None
top = None


# Open and write the block

def start(name):
    """Open a new layout whose top cell is the block name."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return top


def write(default):
    """Write the GDS to the path given on the command line, or to default."""
    output = sys.argv[1] if len(sys.argv) > 1 else default
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")


# Draw shapes and place PCells

def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def box(name, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(name)).insert(shape)
    return shape


def hwire(name, x1, x2, y, width=WIRE):
    return box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=WIRE):
    return box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def place(name, x, y, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    return top.insert(db.DCellInstArray(cell.cell_index(), trans))


def shapes(instance, name):
    region = db.Region(instance.cell.begin_shapes_rec(layer(name))).merged()
    boxes = (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each())
    return sorted((instance.dcplx_trans * one for one in boxes), key=lambda one: (one.left, one.bottom))


def stack(x, y, bottom, upper):
    place("via_stack", x, y, b_layer=bottom, t_layer=upper)


def via1(x, y):
    # Widen the 0.16 um contact stripe locally so Via1 keeps its enclosure
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def pin(name, shape, text):
    top.shapes(layer(name, 2)).insert(shape)
    top.shapes(layer(name, 25)).insert(db.DText(text, db.DTrans(shape.center().x, shape.center().y)))


def footprint(l, ng=1):
    """Width of a MOS PCell's Activ for a length such as '2u' and ng fingers."""
    return 0.3 + ng * (float(l[:-1]) + 0.38)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def mos(kind, x, y, w, l, ng=1):
    """Place a transistor centred on x with its Activ from y, and strap it.

    Even contact stripes join on a Metal1 bar below the device ("outer"),
    odd stripes on a Metal2 bar across its middle ("inner"), and every finger
    on a contacted poly bar above it ("gate").
    """
    # Mirror devices left of the axis
    width = footprint(l, ng)
    mirror = x < 0
    device = place(kind, x + width / 2 if mirror else x - width / 2, y, mirror, w=w, l=l, ng=ng)
    fingers = shapes(device, "GatPoly")
    stripes = shapes(device, "Metal1")[::-1 if mirror else 1]
    activ = shapes(device, "Activ")[0]
    oxide = shapes(device, "ThickGateOx")

    # Contact the gates beyond the PCell's own oxide edge, or above the Activ of a thin device
    bar = oxide[0].top + 0.1 if oxide else activ.top + 0.25
    for finger in fingers:
        box("GatPoly", finger.left, finger.top, finger.right, bar + 0.4)
        box("Cont", finger.center().x - 0.08, bar + 0.12, finger.center().x + 0.08, bar + 0.28)
    box("GatPoly", fingers[0].left, bar, fingers[-1].right, bar + 0.4)
    gate = box("Metal1", fingers[0].left, bar + 0.03, fingers[-1].right, bar + 0.37)

    # Join the outer stripes below
    outer_stripes = stripes[0::2]
    for stripe in outer_stripes:
        box("Metal1", stripe.left, activ.bottom - 0.8, stripe.right, stripe.bottom)
    outer = box("Metal1", min(one.left for one in outer_stripes), activ.bottom - 0.8,
                max(one.right for one in outer_stripes), activ.bottom - 0.5)

    # Join the inner stripes on Metal2
    inner_stripes = stripes[1::2]
    middle = activ.center().y
    for stripe in inner_stripes:
        via1(stripe.center().x, middle)
    inner = box("Metal2", min(one.center().x for one in inner_stripes) - 0.25, middle - 0.15,
                max(one.center().x for one in inner_stripes) + 0.25, middle + 0.15)
    return {"gate": gate, "outer": outer, "inner": inner, "activ": activ}


def tie(kind, x, y, width, length="1u"):
    """Place a tap centred on x with its Activ from y, and return its Metal1."""
    tap = place(kind, x - width / 2, y, w=f"{width}u", l=length)
    return shapes(tap, "Metal1")[0]


def to_outer(device, tap):
    """Join a tap under a device to the device's outer bar."""
    x = device["outer"].center().x
    half = min(tap.width(), device["outer"].width()) / 2
    box("Metal1", x - half, tap.top - 0.1, x + half, device["outer"].bottom + 0.1)


def dummy(kind, x, y, w, l, ng):
    """Place a row-end dummy and tie its gate, outer and inner bars together
    on a Metal1 strip at its far side."""
    device = mos(kind, x, y, w, l, ng)
    activ = device["activ"]
    tie_x = activ.right + 0.45 if x > 0 else activ.left - 0.45
    for part in ("gate", "outer"):
        shape = device[part]
        box("Metal1", min(shape.left, tie_x), shape.bottom, max(shape.right, tie_x), shape.top)
    vwire("Metal1", tie_x, device["outer"].center().y, device["gate"].center().y)
    inner = device["inner"]
    box("Metal2", min(inner.left, tie_x), inner.bottom, max(inner.right, tie_x), inner.top)
    via1(tie_x, inner.center().y)
    return device



# Join devices

def bus(y, drops, label=None, reach=()):
    """Run a Metal4 bus at y, at least across reach, and drop to each
    (x, y, layer) terminal on Metal3."""
    xs = [x for x, _, _ in drops] + list(reach)
    wire = hwire("Metal4", min(xs), max(xs), y)
    for x, terminal_y, terminal_layer in drops:
        if terminal_layer != "Metal3":
            stack(x, terminal_y, terminal_layer, "Metal3")
        vwire("Metal3", x, terminal_y, y, 0.7)
        stack(x, y, "Metal3", "Metal4")
    if label:
        pin("Metal4", wire, label)
    return wire


def drops(devices, part, layer_name):
    return [(device[part].center().x, device[part].center().y, layer_name) for device in devices]


def short(device):
    """Join a single-finger device's drain to its source under it."""
    x = device["inner"].center().x
    outer = device["outer"]
    box("Metal1", min(outer.left, x - 0.08), outer.bottom, max(outer.right, x + 0.08), outer.top)
    box("Metal1", x - 0.08, outer.bottom, x + 0.08, device["activ"].center().y)


# Unit stack arrays

def unit_array(x, y, bands, fingers=4, w=0.3, l=10.0, pitch=0.6):
    """Draw a column of unit stacks from (x, y), one kit nmosHV of `fingers` series
    fingers of w/l a row, in bands of rows (a list of row counts, bottom first), with
    dummies on every side of each band and substrate ties along every band and at its ends.

    Each unit's diffusion stripes are left unconnected, so every unit is a chain
    of series devices; the caller straps them. Every active finger column runs on
    through all rows of its band to a contacted poly bar above and below ("gates"). A
    dummy row lies beyond each bar and a single-finger dummy at each end of every row,
    all with gate, stripes and bulk on two Metal1 rails a band ("rails") joined to the
    ties. A tie runs the width of the array below the first band, above the last and
    between bands, so that the N+ Activ of a band of up to 33 rows lies within 13 um
    of a tie: the 42 um rows are too long for the end ties alone to keep the latch-up
    rule's 20 um. "rows" lists the row centres of all bands in order.
    """
    step = l + 0.38
    width = 0.3 + fingers * step
    size = {"w": f"{fingers * w:g}u", "l": f"{l:g}u", "ng": fingers}
    single = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1}
    side = 0.3 + step
    left, right = x - 0.5 - side, x + width + 0.5
    poly = [x + 0.34 + index * step for index in range(fingers)]
    stripes = [x + 0.15 + index * step for index in range(fingers + 1)]
    ends = [left + 0.34, right + 0.34]
    dummy_poly = poly + ends
    centres, gates, rails = [], [], []

    # A tie across the array lies 3.2 um below a band's first row and 3.0 um above its last
    below, above = 3.2, 3.0
    across = round(right + side - left, 2)
    ties = [tie("ptap1", left + across / 2, y - below, across, "0.5u")]
    for rows in bands:
        top_row = y + (rows - 1) * pitch
        low_dummy, high_dummy = y - 1.66, top_row + 1.66

        # Place the units, the dummy rows and the end dummies
        levels = [low_dummy] + [y + row * pitch for row in range(rows)] + [high_dummy]
        for level in levels:
            place("nmosHV", x, level, **size)
            place("nmosHV", left, level, **single)
            place("nmosHV", right, level, **single)

        # Run the active fingers to a gate bar above and below
        for bar in (y - 0.9, top_row + 0.8):
            box("GatPoly", poly[0], bar, poly[-1] + l, bar + 0.4)
            for finger in poly:
                box("Cont", finger + l / 2 - 0.08, bar + 0.12, finger + l / 2 + 0.08, bar + 0.28)
            gates.append(box("Metal1", poly[0], bar + 0.03, poly[-1] + l, bar + 0.37))
        for finger in poly:
            box("GatPoly", finger, y - 0.9, finger + l, top_row + 1.2)

        # Tie every dummy to a rail below and above the band
        low, high = len(rails), len(rails) + 1
        for bar, row in ((low_dummy - 0.74, low_dummy), (high_dummy + 0.64, high_dummy)):
            box("GatPoly", ends[0], bar, ends[1] + l, bar + 0.4)
            for finger in dummy_poly:
                box("Cont", finger + l / 2 - 0.08, bar + 0.12, finger + l / 2 + 0.08, bar + 0.28)
                box("GatPoly", finger, min(bar, row), finger + l, max(bar + 0.4, row + w))
            for stripe in stripes:
                box("Metal1", stripe - 0.08, min(bar, row), stripe + 0.08, max(bar + 0.4, row + w))
            rails.append(box("Metal1", left - 1.6, bar + 0.03, right + side + 1.6, bar + 0.37))
        for end in ends:
            box("GatPoly", end, low_dummy, end + l, high_dummy + w)
            for stripe in (end - 0.19, end + l + 0.19):
                box("Metal1", stripe - 0.08, rails[low].bottom, stripe + 0.08, rails[high].top)

        # Tie the substrate at both ends of the band
        for tie_x in (left - 1.6, right + side + 0.6):
            tap = place("ptap1", tie_x, rails[low].bottom, w="1u",
                        l=f"{rails[high].top - rails[low].bottom:.2f}u")
            for one in shapes(tap, "Metal1"):
                box("Metal1", one.left, rails[low].bottom, one.right, rails[high].top)

        # Tie the substrate above the band, and join both ties beside it to its rails
        ties.append(tie("ptap1", left + across / 2, top_row + above, across, "0.5u"))
        for tap, rail in ((ties[-2], rails[low]), (ties[-1], rails[high])):
            box("Metal1", tap.left, min(tap.bottom, rail.bottom), tap.right, max(tap.top, rail.top))

        # Widen every stripe's Metal1 to its minimum area
        band = [y + row * pitch + w / 2 for row in range(rows)]
        for stripe in stripes:
            for centre in band:
                box("Metal1", stripe - 0.15, centre - 0.16, stripe + 0.15, centre + 0.16)
        centres += band
        y = top_row + above + below
    box("ThickGateOx", left - 0.27, ties[0].bottom - 0.47, right + side + 0.27, ties[-1].top + 0.47)
    return {"stripes": stripes, "rows": centres, "fingers": [(one, one + l) for one in poly],
            "gates": gates, "rails": rails}


def strap(x, y, track_x):
    """Join a contact stripe at (x, y) on Metal2 to a Metal3 track at track_x."""
    via1(x, y)
    hwire("Metal2", x, track_x, y, 0.3)
    via2(track_x, y)
