# =============================================================================
# divider.py                feedback string, trim mux and window taps
# =============================================================================
import pya

import draw as shared

CELL = "divider"

# -----------------------------------------------------------------------------
# Geometry in um
# -----------------------------------------------------------------------------
GAP = 1.0           # body to body in the string
STRAP = 0.3         # metal1 straps and columns
WIRE = 0.3          # metal2 to metal4 runs and buses
TOP = 17.5          # top pin edge
TIE_TOP = -1.0      # substrate tie strip below the string
NMOS_TOP = -3.0     # nmos active, top edge
WELL_GAP = 1.0      # nmos active to pmos active
GATE_REACH = 0.45   # active edge to gate contact centre
GATE_SHIFT = 0.8    # tap column to gate
OUTPUT_SHIFT = 0.45 # drain metal to output run
NTAP_GAP = 1.2      # pmos active to well tie
BUS_GAP = 1.0       # well tie to the first bus centre
BUS_PITCH = 0.8     # bus centre to bus centre
PIN_GAP = 0.8       # last bus to bottom pin edge
TIE = 1.0           # tie strip width, NBL.a for the ntap1
ROW_MARGIN = 1.0    # switch row ends to well edge
WELL_MARGIN = 0.4   # active to well edge, above and below


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------


def string_order(devices):
    """The string resistors and their nodes from VOUT to VSS."""
    resistors = {name: dev for name, dev in devices.items() if dev["model"] == "rppd"}
    order, nets = [], ["VOUT"]
    while nets[-1] != "VSS":
        name = next(name for name, dev in resistors.items()
                    if nets[-1] in dev["nodes"][:2] and name not in order)
        order.append(name)
        first, second = resistors[name]["nodes"][:2]
        nets.append(second if first == nets[-1] else first)
    return order, nets


def strap(drawing, heads, x, low=None):
    """Joins resistor heads through a metal1 column at X, down to LOW if given."""
    half = STRAP / 2
    for head in heads:
        drawing.box("Metal1", min(head.left, x), head.bottom, max(head.right, x), head.top)
    bottom = min(head.bottom for head in heads) if low is None else low
    drawing.box("Metal1", x - half, bottom, x + half, max(head.top for head in heads))


def run(drawing, layer, x, y1, y2):
    drawing.box(layer, x - WIRE / 2, y1, x + WIRE / 2, y2)


def gate_contact(drawing, x, y):
    """Poly contact stacked up to metal3 at (X, Y)."""
    drawing.via("GatPoly", "Metal1", x, y)
    drawing.via("Metal1", "Metal3", x, y)

    # Widen the pads to the metal1 and metal2 minimum areas (M1.d, M2.d).
    drawing.box("Metal1", x - 0.3, y - 0.105, x + 0.3, y + 0.105)
    drawing.box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def bus_drop(drawing, x, y):
    """Metal2 to metal4 stack at (X, Y) onto a bus, its lone metal3 pad widened (M3.d)."""
    drawing.via("Metal2", "Metal4", x, y)
    drawing.box("Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def tie_strip(drawing, kind, x1, x2, top):
    """A tie strip from X1 to X2 under TOP with its own metal1 rail."""
    length = round(x2 - x1, 3)
    drawing.pcell(kind, {"w": f"{TIE}u", "l": f"{length}u"}, x2, top - TIE, rotation=90)
    return drawing.box("Metal1", x1 + 0.2, top - TIE + 0.1, x2 - 0.2, top - 0.1)


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------


def draw():
    devices = shared.devices(CELL)
    drawing = shared.Drawing(CELL)
    order, nets = string_order(devices)

    # string, one dummy each end
    placed, x = [], 0.0
    for name in [order[0]] + order + [order[-1]]:
        size = devices[name]
        params = {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": 0}
        bottom, top = drawing.shapes(drawing.pcell("rppd", params, x), "Metal1")
        placed.append({"left": x, "right": x + size["w"], "bottom": bottom, "top": top})
        x = round(x + size["w"] + GAP, 3)

    # dummies to the substrate tie
    outer = [placed[0]["left"] - GAP / 2, placed[-1]["right"] + GAP / 2]
    for dummy, column in zip((placed[0], placed[-1]), outer):
        strap(drawing, [dummy["top"], dummy["bottom"]], column, TIE_TOP - TIE / 2)
    rail = tie_strip(drawing, "ptap1", outer[0] - 1.0, outer[1] + 1.0, TIE_TOP)
    drawing.label("Metal1", "VSS", rail.left + 0.5, rail.center().y)

    # string nodes, even ones on top
    # The left dummy is kept off VOUT, while the right one joins the VSS node.
    nodes = {}
    for index, net in enumerate(nets):
        side = "top" if index % 2 == 0 else "bottom"
        left, right = placed[index], placed[index + 1]
        heads = [segment[side] for segment in (left, right)]
        if index == 0:
            heads.pop(0)
        column = (left["right"] + right["left"]) / 2
        strap(drawing, heads, column)
        levels = [head.center().y for head in heads]
        nodes[net] = (column, min(levels), max(levels))

    # VOUT pin on top, away from the outputs below
    column, _, high = nodes["VOUT"]
    drawing.via("Metal1", "Metal2", column, high)
    run(drawing, "Metal2", column, high, TOP)
    drawing.label("Metal2", "VOUT", column, TOP - 0.2)

    # switch rows
    nmos_all = [dev for dev in devices.values() if dev["model"].endswith("nmos")]
    pmos_all = [dev for dev in devices.values() if dev["model"].endswith("pmos")]
    pmos_top = NMOS_TOP - max(dev["w"] for dev in nmos_all) - WELL_GAP
    pmos_bottom = pmos_top - max(dev["w"] for dev in pmos_all)
    ntap_top = pmos_bottom - NTAP_GAP

    # buses under the well tie, the window outputs first, then FB, then the range selects
    outputs = ("WLO", "WHI", "FB")
    selects = ("RSEL", "RSELN")
    levels = {}
    for index, net in enumerate(outputs + selects):
        levels[net] = ntap_top - TIE - BUS_GAP - index * BUS_PITCH
    bottom = levels[selects[-1]] - PIN_GAP

    # transmission gates under their taps
    columns, reaches = [], {net: [] for net in outputs + selects}
    for nmos in nmos_all:
        output = next(node for node in nmos["nodes"][::2] if node in outputs)
        tap = next(node for node in nmos["nodes"][::2] if node != output)
        pmos = next(dev for dev in pmos_all if set(dev["nodes"][::2]) == {tap, output})
        column, low, _ = nodes[tap]
        gate_x = column + GATE_SHIFT
        columns.append(column)

        pair = []
        for dev, top in ((nmos, NMOS_TOP), (pmos, pmos_top)):
            params = {"w": f"{dev['w']}u", "l": f"{dev['l']}u", "ng": dev["ng"]}
            instance = drawing.pcell(dev["model"][-4:], params, 0, top - dev["w"])
            gate, = drawing.shapes(instance, "GatPoly")
            instance.transform(pya.DTrans(round(gate_x - gate.center().x, 3), 0))
            pair.append(instance)
        source, drain = drawing.shapes(pair[0], "Metal1")
        psource, pdrain = drawing.shapes(pair[1], "Metal1")
        output_x = drain.right + OUTPUT_SHIFT

        # tap and output plates
        drawing.box("Metal1", column - STRAP / 2, psource.bottom, source.right, source.top)
        drawing.box("Metal1", drain.left, pdrain.bottom, output_x + STRAP / 2, drain.top)
        drawing.via("Metal1", "Metal2", column, low)
        drawing.via("Metal1", "Metal2", column, source.center().y)
        run(drawing, "Metal2", column, source.center().y, low)
        drawing.via("Metal1", "Metal2", output_x, pdrain.center().y, rows=2)
        run(drawing, "Metal2", output_x, levels[output], pdrain.center().y)
        if output != "FB":
            bus_drop(drawing, output_x, levels[output])
        reaches[output].append(output_x)

        # nmos gate up, pmos gate down and across
        half = nmos["l"] / 2
        pad = NMOS_TOP + GATE_REACH
        drawing.box("GatPoly", gate_x - half, NMOS_TOP, gate_x + half, pad)
        half = pmos["l"] / 2
        ppad = pmos_bottom - GATE_REACH
        drawing.box("GatPoly", gate_x - half, pmos_top - pmos["w"], gate_x + half, ppad)
        drawing.box("GatPoly", column, ppad - 0.15, gate_x + half, ppad + 0.15)
        for gate, pin_x, y in ((nmos["nodes"][1], gate_x, pad), (pmos["nodes"][1], column, ppad)):
            gate_contact(drawing, pin_x, y)
            run(drawing, "Metal3", pin_x, bottom, y)
            if gate in selects:
                drawing.via("Metal3", "Metal4", pin_x, levels[gate])
                reaches[gate].append(pin_x)
            else:
                drawing.label("Metal3", gate, pin_x, bottom + 0.2)

    # well and well tie
    west = min(columns) - ROW_MARGIN
    east = max(reaches["FB"] + reaches["WLO"] + reaches["WHI"]) + ROW_MARGIN
    drawing.box("NWell", west, ntap_top - TIE - WELL_MARGIN, east, pmos_top + WELL_MARGIN)
    rail = tie_strip(drawing, "ntap1", west + WELL_MARGIN, east - WELL_MARGIN, ntap_top)
    drawing.label("Metal1", "VIN", rail.left + 0.5, rail.center().y)

    # output and select buses, FB on metal2 and the rest on metal4
    half = WIRE / 2
    for net, xs in reaches.items():
        layer = "Metal2" if net == "FB" else "Metal4"
        y = levels[net]
        bus = drawing.box(layer, min(xs) - half, y - half, max(xs) + half, y + half)
        drawing.label(layer, net, bus.center().x, y)
    return drawing
