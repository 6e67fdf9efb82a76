# =============================================================================
# pass_array.py             PMOS pass array with its replica finger
# =============================================================================
import math

import pya

from draw import Drawing, devices

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Heights are local to a row and count from its active area towards its
# sources, so drain-side heights are negative. Odd rows are mirrored, so each
# Metal2 strap serves two rows.
ROWS        = 9                 # the replica sits in the middle row
SOURCE_GAP  = 1.3               # active to the middle of the VIN strap
DRAIN_GAP   = 1.3               # active to the middle of the VOUT strap
STRAP       = 2.4               # Metal2 strap height
SOURCE_VIA  = 0.65              # above the active: VIN pads, RD stack
DRAIN_VIA   = -0.8              # VOUT via pads
BUS         = (-0.75, -0.45)    # poly gate bus
TIE         = (-0.1, 0.41)      # above the active: Metal1 over the dummies
TIE_CONTACT = (0.2, 0.36)       # above the active: dummy gate contact
TAP         = 1.0               # ntap1 width (NBL.a)
GATE_REACH  = 0.7               # gate contact beyond the row end
MARGIN      = 0.2               # Metal2 and Metal3 beyond the rows
END_STRAP   = 5.3               # Metal3 VIN and VOUT end straps
TEETH       = 6                 # Metal3 teeth each side of the RD slot
TOOTH_GAP   = 0.3
SLOT        = 0.6               # half width of the RD slot in Metal3
CLEAR       = 0.3               # Metal2 and Metal3 clearance
GATE_WIDTH  = 0.6               # Metal4 gate bus
RD_WIDTH    = 0.4               # Metal5 RD line
PAD         = 0.4               # via stack pads, for the minimum area
CONTACT     = 0.16
POLY_PAD    = 0.3
VIA         = 0.19
VIA_PITCH   = 0.48              # arrays of more than three a side
GRID        = 0.005
METALS      = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------


def um(value):
    return f"{round(value, 4):g}u"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def centre(shape):
    return snap((shape.left + shape.right) / 2)


class Row:
    """A row of fingers whose active area runs from local height 0 to TOP."""

    def __init__(self, base, sign, top):
        self.base, self.sign, self.top = base, sign, top

    def y(self, height):
        return snap(self.base + self.sign * height)

    def box(self, drawing, layer, x1, x2, low, high):
        return drawing.box(layer, x1, self.y(low), x2, self.y(high))


def fit(size):
    return max(1, int((size - VIA - 0.1) / VIA_PITCH + 1e-6) + 1)


def stitch(drawing, bottom, top, area):
    """The largest via array that fits in AREA."""
    x, y = snap((area.left + area.right) / 2), snap((area.bottom + area.top) / 2)
    drawing.via(bottom, top, x, y, fit(area.width()), fit(area.height()))


def stack(drawing, top, x, y):
    """A single via stack from Metal1 to TOP, with pads of minimum area."""
    drawing.via("Metal1", top, x, y)
    for layer in METALS[: METALS.index(top)]:
        drawing.box(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def contact(drawing, row, x, height):
    """A poly contact centred at X and local HEIGHT."""
    row.box(drawing, "GatPoly", x - POLY_PAD / 2, x + POLY_PAD / 2, height - POLY_PAD / 2, height + POLY_PAD / 2)
    row.box(drawing, "Cont", x - CONTACT / 2, x + CONTACT / 2, height - CONTACT / 2, height + CONTACT / 2)


def place(drawing, row, x, fingers, width, length):
    params = {"w": um(fingers * width), "l": um(length), "ng": fingers}
    return drawing.pcell("pmos", params, snap(x), row.base, mirror=row.sign < 0)


def lift(drawing, row, strips):
    """Source strips up to the VIN strap."""
    for strip in strips:
        row.box(drawing, "Metal1", strip.left, strip.right, row.top, row.top + SOURCE_VIA)
        drawing.via("Metal1", "Metal2", centre(strip), row.y(row.top + SOURCE_VIA), 1, 2)


def drop(drawing, row, strips):
    """Drain strips down to the VOUT strap."""
    for strip in strips:
        row.box(drawing, "Metal1", strip.left, strip.right, DRAIN_VIA, 0.0)
        drawing.via("Metal1", "Metal2", centre(strip), row.y(DRAIN_VIA), 1, 2)


def gate(drawing, row, instance):
    """Poly stubs from each finger down to the gate bus."""
    for finger in drawing.shapes(instance, "GatPoly"):
        row.box(drawing, "GatPoly", finger.left, finger.right, BUS[1], 0.0)


def array(drawing, row, instance):
    strips = drawing.shapes(instance, "Metal1")
    lift(drawing, row, strips[0::2])
    drop(drawing, row, strips[1::2])
    gate(drawing, row, instance)


def dummy(drawing, row, instance, strips):
    """Ties a dummy's gate to VIN through Metal1 over STRIPS."""
    x = centre(drawing.shapes(instance, "GatPoly")[0])
    contact(drawing, row, x, row.top + sum(TIE_CONTACT) / 2)
    row.box(drawing, "Metal1", strips[0].left, strips[-1].right, row.top + TIE[0], row.top + TIE[1])


def teeth(left, right, first):
    """Metal3 teeth across LEFT to RIGHT, nets alternating from FIRST."""
    width = (right - left - (TEETH - 1) * TOOTH_GAP) / TEETH
    nets = (first, "VOUT" if first == "VIN" else "VIN")
    for index in range(TEETH):
        x = left + index * (width + TOOTH_GAP)
        yield nets[index % 2], snap(x), snap(x + width)


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------


def draw():
    sizes = devices("pass").values()
    pass_devices = [device for device in sizes if device["nodes"][0] == "VOUT"]
    (replica,) = [device for device in sizes if device["nodes"][0] == "RD"]
    fingers = sum(device["ng"] for device in pass_devices)
    (width,) = {round(device["w"] / device["ng"], 4) for device in pass_devices}
    (length,) = {device["l"] for device in pass_devices}
    per_row = 2 * math.ceil(fingers / ROWS / 2)
    half = (fingers - (ROWS - 1) * per_row) // 2
    if half < 1 or 2 * half + (ROWS - 1) * per_row != fingers:
        raise ValueError(f"pass_array: {fingers} fingers do not split into {ROWS} rows")

    drawing = Drawing("pass")
    source_side, pair = width + SOURCE_GAP, 2 * (width + SOURCE_GAP + DRAIN_GAP)
    rows = []
    for index in range(ROWS):
        base = pair * (index // 2) + (index % 2) * 2 * source_side
        rows.append(Row(base, 1 - 2 * (index % 2), width))
    middle = rows[ROWS // 2]

    # full rows
    for row in rows:
        if row is not middle:
            instance = place(drawing, row, 0.0, per_row, width, length)
            array(drawing, row, instance)

    # strip pitch and row length of the PCell
    strips = drawing.shapes(instance, "Metal1")
    pitch = centre(strips[1]) - centre(strips[0])
    right = snap(strips[-1].right + strips[0].left)

    # middle row: half, dummy, replica, dummy, half
    # Each part starts one strip pitch after the last, so the Metal1 strips
    # keep their pitch across the diffusion breaks.
    x = (per_row - 2 * half - 7) * pitch / 2
    parts = []
    single = (1, replica["w"], replica["l"])
    for count, finger_width, gate_length in ((half, width, length), single, single, single, (half, width, length)):
        parts.append(place(drawing, middle, x, count, finger_width, gate_length))
        x += (count + 1) * pitch
    first, left_dummy, finger, right_dummy, last = parts
    array(drawing, middle, first)
    array(drawing, middle, last)

    # replica and dummies
    gate(drawing, middle, finger)
    source, drain = drawing.shapes(finger, "Metal1")
    left_strips = drawing.shapes(left_dummy, "Metal1")
    right_strips = drawing.shapes(right_dummy, "Metal1")
    dummy(drawing, middle, left_dummy, left_strips + [source])
    dummy(drawing, middle, right_dummy, right_strips)
    lift(drawing, middle, left_strips)
    lift(drawing, middle, right_strips[1:])
    rd_x, rd_y = centre(drain), middle.y(width + SOURCE_VIA)
    middle.box(drawing, "Metal1", drain.left, drain.right, width, width + SOURCE_VIA)
    stack(drawing, "Metal5", rd_x, rd_y)

    # gate bus
    gate_x = (-GATE_REACH, snap(right + GATE_REACH))
    bus_y = sum(BUS) / 2
    for row in rows:
        row.box(drawing, "GatPoly", gate_x[0] - POLY_PAD / 2, gate_x[1] + POLY_PAD / 2, *BUS)
        for x in gate_x:
            contact(drawing, row, x, bus_y)
            stack(drawing, "Metal4", x, row.y(bus_y))

    # n-well and its ties
    # The middle VIN gap has no tie, because the RD strip and the dummy gate
    # contacts rise into it.
    for row in rows[0::2]:
        if row is not middle:
            params = {"w": um(TAP), "l": um(right + 2 * MARGIN)}
            drawing.pcell("ntap1", params, right + MARGIN, row.y(source_side - TAP / 2), rotation=90)
    well = drawing.top.dbbox_per_layer(drawing.layer("NWell"))
    drawing.box("NWell", well.left, well.bottom, well.right, well.top)

    # Metal2 row straps, notched round the RD stack
    x0, x1 = -MARGIN, snap(right + MARGIN)
    straps = []
    for row in rows[0::2]:
        for net, height in (("VOUT", -DRAIN_GAP), ("VIN", source_side)):
            low, high = sorted((row.y(height - STRAP / 2), row.y(height + STRAP / 2)))
            straps.append((net, pya.DBox(x0, low, x1, high)))
    hole = pya.DBox(rd_x - PAD / 2 - CLEAR, middle.y(width), rd_x + PAD / 2 + CLEAR, rd_y + PAD / 2 + CLEAR)
    metal2 = pya.Region()
    for _, strap in straps:
        metal2.insert(strap.to_itype(drawing.layout.dbu))
    metal2 -= pya.Region(hole.to_itype(drawing.layout.dbu))
    drawing.top.shapes(drawing.layer("Metal2")).insert(metal2)

    # Metal3 end straps and teeth
    low = min(strap.bottom for net, strap in straps if net == "VIN") - CLEAR
    high = max(strap.top for net, strap in straps if net == "VOUT") + CLEAR
    metal3 = [("VOUT", pya.DBox(x0, low - END_STRAP, x1, low)), ("VIN", pya.DBox(x0, high, x1, high + END_STRAP))]
    for net, left, right_edge in [*teeth(x0, rd_x - SLOT, "VOUT"), *teeth(rd_x + SLOT, x1, "VIN")]:
        if net == "VIN":
            metal3.append((net, pya.DBox(left, low + CLEAR, right_edge, high)))
        else:
            metal3.append((net, pya.DBox(left, low, right_edge, high - CLEAR)))
    for net, plate in metal3:
        drawing.box("Metal3", plate.left, plate.bottom, plate.right, plate.top)
        for strap_net, strap in straps:
            if strap_net == net and plate.overlaps(strap):
                stitch(drawing, "Metal2", "Metal3", plate & strap)

    # Metal4 gate bus and Metal5 RD line
    bottom, top = low - END_STRAP, high + END_STRAP
    drawing.box("Metal4", gate_x[0] - GATE_WIDTH / 2, bottom, gate_x[1] + GATE_WIDTH / 2, bottom + GATE_WIDTH)
    gate_top = max(row.y(bus_y) for row in rows) + PAD / 2
    for x in gate_x:
        drawing.box("Metal4", x - GATE_WIDTH / 2, bottom, x + GATE_WIDTH / 2, gate_top)
    drawing.box("Metal5", rd_x - RD_WIDTH / 2, rd_y - 0.1, rd_x + RD_WIDTH / 2, top)

    # ports
    mid = snap((x0 + x1) / 2)
    drawing.label("Metal3", "VIN", mid, snap(top - END_STRAP / 2))
    drawing.label("Metal3", "VOUT", mid, snap(bottom + END_STRAP / 2))
    drawing.label("Metal4", "GATE", mid, snap(bottom + GATE_WIDTH / 2))
    drawing.label("Metal5", "RD", rd_x, snap(top - RD_WIDTH / 2))
    return drawing
