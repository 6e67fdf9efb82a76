# =============================================================================
# ea.py                     folded cascode error amplifier with Miller capacitor
# =============================================================================
import pya

from draw import Drawing, devices

# -----------------------------------------------------------------------------
# Geometry, um
# -----------------------------------------------------------------------------
ISLAND     = 0.4     # Activ space between islands of a row
PITCH      = 0.6     # M2 tracks over Activ and gate lanes outside it
LANE       = 0.6     # Activ edge to the first gate lane
WIRE       = 0.3     # M1 gate buses and M2 tracks
CLEAR      = 0.4     # gate lane to a rail edge
RAIL       = 2.0     # M1 supply rails
TAP        = 1.0     # tap under a rail
RISER      = 0.4     # M3 risers
STEP       = 1.0     # riser pitch
MARGIN     = 1.5     # devices to the first riser, last riser to the capacitor
CONT       = 0.16
CONT_PITCH = 0.34
ENCLOSE    = 0.07    # poly and M1 around a gate contact
OVERHANG   = 0.6     # bottom plate beyond the MIM (MIM.c)


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------


def island(d, parts, names, strips, gates, x, y):
    """One Activ island whose fingers belong to NAMES, left edge at x, from y up."""
    sizes = {(parts[name]["w"] / parts[name]["ng"], parts[name]["l"]) for name in names}
    if len(sizes) != 1:
        raise ValueError(f"fingers of unequal size in one island: {names}")
    finger, length = sizes.pop()
    for index, name in enumerate(names):
        drain, _, source = parts[name]["nodes"][:3]
        if gates is None and {strips[index], strips[index + 1]} != {drain, source}:
            raise ValueError(f"finger {index} of {name} sits between {strips[index]} and {strips[index + 1]}")
    model = parts[names[0]]["model"]
    params = {"model": model, "w": f"{round(finger * len(names), 3)}u", "l": f"{length}u", "ng": len(names)}
    return d.pcell("pmos" if "pmos" in model else "nmos", params, x, y)


def row(d, parts, islands, y, centre=0):
    """Places ISLANDS left to right from y up, centring those from index CENTRE on x = 0."""
    placed, x = [], 0.0
    for names, strips, *gates in islands:
        gates = gates[0] if gates else None
        placed.append((island(d, parts, names, strips, gates, x, y), strips,
                       gates or [parts[name]["nodes"][1] for name in names]))
        x = d.shapes(placed[-1][0], "Activ")[0].right + ISLAND
    shift = -(d.shapes(placed[centre][0], "Activ")[0].left + x - ISLAND) / 2
    for instance, _, _ in placed:
        instance.transform(pya.DTrans(shift, 0.0))
    strips = [(box.center().x, net) for instance, nets, _ in placed
              for box, net in zip(d.shapes(instance, "Metal1"), nets)]
    gates = [(box, net) for instance, _, nets in placed
             for box, net in zip(d.shapes(instance, "GatPoly"), nets)]
    left = min(d.shapes(instance, "Activ")[0].left for instance, _, _ in placed)
    return strips, gates, (left, x - ISLAND + shift)


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------


def extend(wires, layer, net, level, x1, x2):
    key = (layer, net, round(level, 3))
    low, high = wires.get(key, (x1, x2))
    wires[key] = (min(low, x1), max(high, x2))


def connect(d, wires, strips, gates, y, height, tracks, lanes, ties):
    """Ties strips and gates of one row to rails, M2 tracks over Activ or M1 gate lanes."""
    for x, net in strips:
        if net in ties:
            edge = y if ties[net] < y else y + height
            d.box("Metal1", x - CONT / 2, edge, x + CONT / 2, ties[net])
        else:
            level = y + height / 2 + (tracks.index(net) - (len(tracks) - 1) / 2) * PITCH
            d.via("Metal1", "Metal2", x, level)
            extend(wires, "Metal2", net, level, x, x)

    for box, net in gates:
        side, index = lanes[net]
        edge = y if side < 0 else y + height
        level = edge + side * (LANE + index * PITCH)
        d.box("GatPoly", box.left, edge, box.right, level + side * WIRE / 2)
        count = 2 if box.width() >= CONT_PITCH + CONT + 2 * ENCLOSE else 1
        centre = box.center().x
        for number in range(count):
            x = centre + (number - (count - 1) / 2) * CONT_PITCH
            d.box("Cont", x - CONT / 2, level - CONT / 2, x + CONT / 2, level + CONT / 2)
        if net in ties:
            half = (count - 1) * CONT_PITCH / 2 + CONT / 2 + ENCLOSE
            d.box("Metal1", centre - half, level - side * WIRE / 2, centre + half, ties[net])
        else:
            extend(wires, "Metal1", net, level, box.left, box.right)


def finish(d, wires, risers, balanced):
    """Draws buses and tracks out to the M3 risers; returns the levels reached on each riser."""
    reached = {}
    for (layer, net, level), (x1, x2) in wires.items():
        riser = risers.get(net)
        if layer == "Metal1":
            d.box("Metal1", x1, level - WIRE / 2, x2, level + WIRE / 2)
            if riser is None:
                continue
            x1 = x2 = x1 + WIRE / 2 if riser < x1 else x2 - WIRE / 2
            d.via("Metal1", "Metal2", x1, level)
        if net in balanced:
            x1, x2 = min(risers[other] for other in balanced), max(risers[other] for other in balanced)
        elif riser is not None:
            x1, x2 = min(x1, riser), max(x2, riser)
        d.box("Metal2", x1 - WIRE / 2, level - WIRE / 2, x2 + WIRE / 2, level + WIRE / 2)
        if riser is not None:
            d.via("Metal2", "Metal3", riser, level)
            reached.setdefault(net, []).append(level)
    return reached


def rail(d, kind, x1, x2, y):
    """A supply rail in M1 from y up over a tap of the same length."""
    d.box("Metal1", x1, y, x2, y + RAIL)
    tap = d.ptap if kind == "ptap" else d.ntap
    tap(x1, y + (RAIL - TAP) / 2, width=round(x2 - x1, 3), length=TAP)


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------


def draw():
    d = Drawing("ea")
    parts = devices("ea")
    wires = {}
    pair = parts["XM1"]["w"] / parts["XM1"]["ng"]
    mirror = parts["XMN1"]["w"] / parts["XMN1"]["ng"]
    fold = parts["XMF1"]["w"] / parts["XMF1"]["ng"]

    # input pair, ABBA over BAAB with end dummies
    dummy = (["XM1"], ["VSS", "VSS"], ["VSS"])
    low = [dummy, (["XM1", "XM2", "XM2", "XM1"], ["FOLDP", "TAIL", "FOLDN", "TAIL", "FOLDP"]), dummy]
    high = [dummy, (["XM2", "XM1", "XM1", "XM2"], ["FOLDN", "TAIL", "FOLDP", "TAIL", "FOLDN"]), dummy]
    tracks = ["FOLDP", "TAIL", "FOLDN"]
    y_low = RAIL + CLEAR + LANE
    strips, gates, span_pair = row(d, parts, low, y_low)
    connect(d, wires, strips, gates, y_low, pair, tracks,
            {"FB": (-1, 0), "VREF": (1, 0), "VSS": (-1, 0)}, {"VSS": RAIL})
    y_high = y_low + pair + 2 * LANE
    middle = y_high + pair + LANE + CLEAR
    strips, gates, _ = row(d, parts, high, y_high)
    connect(d, wires, strips, gates, y_high, pair, tracks,
            {"FB": (1, 0), "VREF": (-1, 0), "VSS": (1, 0)}, {"VSS": middle})

    # tail and NMOS cascode mirror
    y_sink = middle + RAIL + LANE
    sink = [(["XMT"], ["VSS", "TAIL"]),
            (["XMN1"], ["MIRROR", "SINKP"]), (["XMN2"], ["GATE", "SINKN"]),
            (["XMB1", "XMB2"], ["SINKP", "VSS", "SINKN"]),
            (["XMN2"], ["SINKN", "GATE"]), (["XMN1"], ["SINKP", "MIRROR"])]
    strips, gates, span_sink = row(d, parts, sink, y_sink, centre=1)
    connect(d, wires, strips, gates, y_sink, mirror, ["MIRROR", "SINKP", "TAIL", "SINKN", "GATE"],
            {"IBIAS": (1, 0), "NC": (1, 0), "MIRROR": (1, 1)}, {"VSS": middle + RAIL})

    # PMOS cascodes
    y_cascode = y_sink + mirror + 2 * LANE + 2 * PITCH
    cascode = [(["XMC1"], ["FOLDP", "MIRROR"]), (["XMC2"], ["FOLDN", "GATE"]),
               (["XMC2"], ["GATE", "FOLDN"]), (["XMC1"], ["MIRROR", "FOLDP"])]
    strips, gates, _ = row(d, parts, cascode, y_cascode)
    connect(d, wires, strips, gates, y_cascode, mirror, ["MIRROR", "FOLDP", "FOLDN", "GATE"],
            {"PC": (-1, 0)}, {})

    # folding sources, AABBBBAA twice on shared VIN sources
    y_fold = y_cascode + mirror + 2 * LANE
    top = y_fold + fold + LANE + CLEAR
    drains = ["FOLDP", "FOLDN", "FOLDN", "FOLDP"] * 2
    strips = ["VIN"] + [net for drain in drains for net in (drain, "VIN")]
    names = [{"FOLDP": "XMF1", "FOLDN": "XMF2"}[drain] for drain in drains for _ in range(2)]
    strips, gates, span_fold = row(d, parts, [(names, strips)], y_fold)
    connect(d, wires, strips, gates, y_fold, fold, ["FOLDP", "FOLDN"], {"PB": (-1, 0)}, {"VIN": top})

    # risers
    half = max(-span_pair[0], span_pair[1], -span_sink[0], span_sink[1], -span_fold[0], span_fold[1])
    left = ["FOLDP", "MIRROR", "TAIL", "FB", "VREF", "IBIAS"]
    right = ["FOLDN", "GATE", "NC", "PC", "PB"]
    risers = {net: -(half + MARGIN + index * STEP) for index, net in enumerate(left)}
    risers.update({net: half + MARGIN + index * STEP for index, net in enumerate(right)})
    reached = finish(d, wires, risers, ("FOLDP", "FOLDN"))
    edge_left = min(risers.values()) - MARGIN
    edge_right = max(risers.values()) + MARGIN
    ports = ("FB", "VREF", "GATE", "IBIAS", "PB", "PC", "NC")
    for net, x in risers.items():
        low, high = (0.0, top + RAIL) if net in ports else (min(reached[net]) - WIRE / 2, max(reached[net]) + WIRE / 2)
        d.box("Metal3", x - RISER / 2, low, x + RISER / 2, high)
        if net in ports:
            d.label("Metal3", net, x, (low + high) / 2)

    # rails, VSS joined on the left
    rail(d, "ptap", edge_left, edge_right, 0.0)
    rail(d, "ptap", edge_left, edge_right, middle)
    rail(d, "ntap", edge_left, edge_right, top)
    d.box("Metal1", edge_left, 0.0, edge_left + RAIL, middle + RAIL)
    d.box("NWell", edge_left, y_cascode - LANE, edge_right, top + RAIL)
    d.box("pSD", edge_left, y_cascode - 0.3, edge_right, y_fold + fold + 0.3)
    d.label("Metal1", "VSS", edge_left + RAIL / 2, RAIL / 2)
    d.label("Metal1", "VIN", edge_left + RAIL / 2, top + RAIL / 2)

    # Miller capacitor, VOUT on the top plate
    size = parts["XCC"]
    plate = edge_right + MARGIN
    capacitor = d.pcell("cmim", {"w": f"{size['w']}u", "l": f"{size['l']}u"},
                        plate + OVERHANG, OVERHANG)
    bottom_plate = d.shapes(capacitor, "Metal5")[0]
    tab = (y_sink + y_cascode) / 2
    d.box("Metal5", risers["GATE"] - 0.5, tab - 1.0, bottom_plate.left + 1.0, tab + 1.0)
    d.via("Metal3", "Metal5", risers["GATE"], tab, columns=2, rows=2)
    centre = d.shapes(capacitor, "TopMetal1")[0].center()
    d.label("TopMetal1", "VOUT", centre.x, centre.y)

    d.top.transform(pya.DTrans(-d.top.dbbox().left, 0.0))
    return d
