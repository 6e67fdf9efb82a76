# =============================================================================
# ea.py                     error amplifier with Miller capacitor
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
STRAP      = 2.0     # TopMetal1 and Metal5 straps to the servo capacitor
EDGE_STRAP = 1.0     # Metal5 strap inside the left edge, clear of the risers
PAD        = 0.5     # Metal4 pad of a lone via stack (M4.d)
OUTSIDE    = 0.45    # Activ edge to a track carried past it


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


def row(d, parts, islands, y, centre=0, left=None):
    """Places ISLANDS left to right from y up, centring those from index CENTRE on x = 0, or from x = LEFT."""
    placed, x = [], 0.0
    for names, strips, *gates in islands:
        gates = gates[0] if gates else None
        placed.append((island(d, parts, names, strips, gates, x, y), strips,
                       gates or [parts[name]["nodes"][1] for name in names]))
        x = d.shapes(placed[-1][0], "Activ")[0].right + ISLAND
    shift = -(d.shapes(placed[centre][0], "Activ")[0].left + x - ISLAND) / 2
    if left is not None:
        shift = left - d.shapes(placed[0][0], "Activ")[0].left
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


def levels(y, height, nets):
    """{net: level} of M2 tracks centred over Activ from y up."""
    return {net: y + height / 2 + (index - (len(nets) - 1) / 2) * PITCH for index, net in enumerate(nets)}


def connect(d, wires, strips, gates, y, height, tracks, lanes, ties):
    """Ties strips and gates of one row to rails, M2 tracks or M1 gate lanes."""
    for x, net in strips:
        if tracks.get(net, "") is None:
            continue
        if net in ties:
            edge = y if ties[net] < y else y + height
            d.box("Metal1", x - CONT / 2, edge, x + CONT / 2, ties[net])
            continue
        level = tracks[net]
        # a track outside the Activ is reached by a strip carried past it
        if not y <= level <= y + height:
            edge = y if level < y else y + height
            d.box("Metal1", x - CONT / 2, edge, x + CONT / 2, level)
        d.via("Metal1", "Metal2", x, level)
        extend(wires, "Metal2", net, level, x, x)

    for box, net in gates:
        side, index = lanes[net]
        edge = y if side < 0 else y + height
        level = edge + side * (LANE + index * PITCH)
        start = box.bottom if side < 0 else box.top
        d.box("GatPoly", box.left, start, box.right, level + side * WIRE / 2)
        count = 2 if box.width() >= CONT_PITCH + CONT + 2 * ENCLOSE else 1
        centre = box.center().x
        for number in range(count):
            x = centre + (number - (count - 1) / 2) * CONT_PITCH
            d.box("Cont", x - CONT / 2, level - CONT / 2, x + CONT / 2, level + CONT / 2)
        # a gate shorter than a contact with its enclosure gets poly and Metal1 pads
        if box.width() < CONT + 2 * ENCLOSE:
            half = CONT / 2 + ENCLOSE
            d.box("GatPoly", centre - half, level - half, centre + half, level + half)
            d.box("Metal1", centre - half, level - WIRE / 2, centre + half, level + WIRE / 2)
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

    def width(name):
        return parts[name]["w"] / parts[name]["ng"]

    pair, cascode, tail = width("XM1"), width("XMK1"), width("XMT")
    small, diode, source = width("XMN0"), width("XMD1"), width("XMS1")

    # inverters of EN and HOLD, NMOS halves
    y_invert = RAIL + LANE
    inverter = (["XMEN", "XMIN"], ["ENB", "VSS", "HOLDB"], ["EN", "HOLD"])
    strips, gates, span_invert = row(d, parts, [inverter], y_invert)
    connect(d, wires, strips, gates, y_invert, width("XMEN"), levels(y_invert, width("XMEN"), ["ENB", "HOLDB"]),
            {"EN": (1, 0), "HOLD": (1, 0)}, {"VSS": RAIL})

    # SRV switch, gated from below
    y_srv = y_invert + width("XMEN") + 2 * LANE + PITCH
    split = y_srv + width("XMSR") + LANE
    strips, gates, span_srv = row(d, parts, [(["XMSR"], ["SRV", "EN"])], y_srv)
    connect(d, wires, strips, gates, y_srv, width("XMSR"), levels(y_srv, width("XMSR"), ["SRV", "EN"]),
            {"ENB": (-1, 0)}, {})

    # preset sink and NMOS half of the sink's switch
    # XMPI's Activ is half the row's height, so its VSS strip is carried up to where the tie starts.
    y_switch = split + RAIL + CLEAR + LANE
    base = y_switch + width("XMHN") + LANE + CLEAR
    fingers = parts["XMHN"]["ng"]
    islands = [(["XMPI"], ["PRESET", "VSS"]),
               (["XMHN"] * fingers, ["PULLDOWN", "GATE"] * (fingers // 2) + ["PULLDOWN"])]
    strips, gates, span_switch = row(d, parts, islands, y_switch)
    connect(d, wires, strips, gates, y_switch, width("XMHN"),
            levels(y_switch, width("XMHN"), ["PRESET", "PULLDOWN", "GATE"]), {"IBIAS": (-1, 0), "HOLDB": (-1, 0)},
            {"VSS": base})
    for x, net in strips:
        if net == "VSS":
            d.box("Metal1", x - CONT / 2, y_switch + width("XMPI"), x + CONT / 2, y_switch + width("XMHN"))

    # input pair, ABBA over BAAB with end dummies
    dummy = (["XM1"], ["VSS", "VSS"], ["VSS"])
    low = [dummy, (["XM1", "XM2", "XM2", "XM1"], ["LOWP", "TAIL", "LOWN", "TAIL", "LOWP"]), dummy]
    high = [dummy, (["XM2", "XM1", "XM1", "XM2"], ["LOWN", "TAIL", "LOWP", "TAIL", "LOWN"]), dummy]
    y_low = base + RAIL + CLEAR + LANE
    strips, gates, span_pair = row(d, parts, low, y_low)
    connect(d, wires, strips, gates, y_low, pair, levels(y_low, pair, ["LOWP", "TAIL", "LOWN"]),
            {"FB": (-1, 0), "VREF": (1, 0), "VSS": (-1, 0)}, {"VSS": base + RAIL})
    y_high = y_low + pair + 2 * LANE
    middle = y_high + pair + LANE + CLEAR
    strips, gates, _ = row(d, parts, high, y_high)
    connect(d, wires, strips, gates, y_high, pair, levels(y_high, pair, ["LOWP", "TAIL", "LOWN"]),
            {"FB": (1, 0), "VREF": (-1, 0), "VSS": (1, 0)}, {"VSS": middle})

    # pair cascodes, ABBA in pairs of fingers, beside the upper half of the servo reference stack
    # The stack is folded about the tail's IBIAS lane, its upper half gated from below.
    y_tail = middle + RAIL + LANE
    y_cascode = y_tail + tail + 2 * LANE
    lower = y_cascode + cascode + LANE + CLEAR
    upper_stack = (["XMR4", "XMR3"], ["VSS", "REF3", "REF2"])
    first = (["XMK1", "XMK1"], ["UP", "LOWP", "UP"])
    second = (["XMK2", "XMK2"], ["DOWN", "LOWN", "DOWN"])
    strips, gates, span_cascode = row(d, parts, [upper_stack, first, second, second, first], y_cascode)
    stack_left, stack_top = strips[0][0], y_cascode + width("XMR4")
    d.box("Metal1", stack_left - CONT / 2, stack_top, stack_left + CONT / 2, lower)
    tracks = levels(y_cascode, cascode, ["UP", "LOWP", "LOWN", "DOWN"])
    tracks.update(VSS=None, REF3=None, REF2=None)
    connect(d, wires, strips, gates, y_cascode, cascode, tracks, {"BIASC": (1, 0), "IBIAS": (-1, 0)}, {})
    upper_ref = strips[2][0]

    # lower half of the stack, tail and output cascode
    # The SRV track runs over the stack's own short Activ, and REF2 joins the halves on Metal3.
    lower_stack = (["XMR1", "XMR2"], ["SRV", "REF1", "REF2"])
    strips, gates, span_tail = row(d, parts, [lower_stack,
                                              (["XMT", "XMT"], ["VSS", "TAIL", "VSS"]),
                                              (["XMDC"], ["SINK", "PULLDOWN"])], y_tail, left=span_cascode[0])
    tracks = levels(y_tail, tail, ["TAIL", "SINK", "PULLDOWN"])
    tracks.update(SRV=y_tail + width("XMR1") / 2, REF1=None, REF2=None)
    connect(d, wires, strips, gates, y_tail, tail, tracks,
            {"IBIAS": (1, 0), "NC": (1, 0)}, {"VSS": middle + RAIL})
    if abs(strips[2][0] - upper_ref) > 1e-3:
        raise ValueError("the halves of the reference stack are not aligned")
    for level in (y_tail + width("XMR1") / 2, y_cascode + width("XMR4") / 2):
        d.via("Metal1", "Metal3", upper_ref, level)
        d.box("Metal2", upper_ref - PAD / 2, level - PAD / 2, upper_ref + PAD / 2, level + PAD / 2)
    d.box("Metal3", upper_ref - WIRE / 2, y_tail + width("XMR1") / 2 - PAD / 2,
          upper_ref + WIRE / 2, y_cascode + width("XMR4") / 2 + PAD / 2)

    # NMOS mirror of the pull-down, its fingers interleaved, and the servo gain device
    # SERVO_AMP shares the MIRROR track level, since the two leave on opposite sides.
    y_mirror = lower + RAIL + LANE
    nets = ["VSS", "SINK", "VSS", "MIRROR", "VSS", "MIRROR", "VSS", "SINK",
            "VSS", "MIRROR", "VSS", "MIRROR", "VSS", "SINK"]
    names = ["XMDN" if "SINK" in pair_nets else "XMN0" for pair_nets in zip(nets, nets[1:])]
    strips, gates, span_mirror = row(d, parts, [(names, nets), (["XMA"], ["VSS", "SERVO_AMP"])], y_mirror)
    tracks = levels(y_mirror, small, ["MIRROR", "SINK"])
    tracks["SERVO_AMP"] = tracks["MIRROR"]
    connect(d, wires, strips, gates, y_mirror, small, tracks,
            {"MIRROR": (1, 0), "SRV": (1, 1)}, {"VSS": lower + RAIL})

    # cascode level diode
    y_level = y_mirror + small + 2 * LANE + PITCH
    strips, gates, span_level = row(d, parts, [(["XMCB"], ["TAIL", "BIASC"])], y_level)
    connect(d, wires, strips, gates, y_level, width("XMCB"),
            levels(y_level, width("XMCB"), ["BIASC", "TAIL"]), {"BIASC": (1, 0)}, {})

    # pull-up, its diode and the diode's upper servo copy, interleaved
    # MID leaves above the row, between the Activ and the rail, and crosses the rail to the lower copy.
    y_up = y_level + width("XMCB") + 2 * LANE + PITCH
    well = y_up - LANE
    inner = y_up + diode + LANE + CLEAR
    drains = ["UP", "PULLUP", "MID", "UP", "UP", "MID", "PULLUP", "UP", "PULLUP"]
    nets = [net for drain in drains for net in ("VIN", drain)]
    owner = {"PULLUP": "XMU", "MID": "XMC1"}
    names = [next((owner[net] for net in pair_nets if net in owner), "XMD1") for pair_nets in zip(nets, nets[1:])]
    strips, gates, span_up = row(d, parts, [(names, nets)], y_up)
    mid_up = [x for x, net in strips if net == "MID"]
    tracks = levels(y_up, diode, ["UP", "PULLUP"])
    tracks["MID"] = y_up + diode + OUTSIDE
    connect(d, wires, strips, gates, y_up, diode, tracks, {"UP": (-1, 0)}, {"VIN": inner})

    # pull-down drive, its diode and the diode's lower servo copy, mirrored about the rail
    # The lower copy sources from MID, so it sits on islands of its own between the diode and mirror
    # fingers. One more pitch below the row holds MID under the SRV track.
    y_down = inner + RAIL + CLEAR + LANE + PITCH
    outer = ["VIN", "DOWN", "VIN", "MIRROR", "VIN"]
    copy = (["XMC2", "XMC2"], ["SRV", "MID", "SRV"])
    islands = []
    for nets in (outer, outer[::-1] + outer[1:], outer[::-1]):
        names = [{"DOWN": "XMD2", "MIRROR": "XMM"}[net] for net in nets if net != "VIN"]
        islands += [([name for name in names for _ in range(2)], nets), copy]
    strips, gates, span_down = row(d, parts, islands[:-1], y_down)
    mid_down = [x for x, net in strips if net == "MID"]
    tracks = levels(y_down, diode, ["MIRROR", "DOWN"])
    tracks.update(SRV=y_down - OUTSIDE, MID=y_down - OUTSIDE - PITCH)
    connect(d, wires, strips, gates, y_down, diode, tracks, {"DOWN": (1, 0)}, {"VIN": inner + RAIL})

    # MID across the rail on Metal2, where the two copies overlap
    jump = (max(min(mid_up), min(mid_down)) + min(max(mid_up), max(mid_down))) / 2
    extend(wires, "Metal2", "MID", tracks["MID"], jump, jump)
    extend(wires, "Metal2", "MID", y_up + diode + OUTSIDE, jump, jump)
    d.box("Metal2", jump - WIRE / 2, y_up + diode + OUTSIDE, jump + WIRE / 2, tracks["MID"])

    # load sources AABBBBAA in two halves about the servo sources, the level source and the servo diode
    # One lane is left empty below the servo lanes, to keep SERVO_GATE off the DOWN lane.
    y_source = y_down + diode + 2 * LANE + 3 * PITCH
    top = y_source + source + LANE + CLEAR
    drains = ["UP", "DOWN", "DOWN", "UP"]
    nets = ["VIN"] + [net for drain in drains for net in (drain, "VIN")]
    names = [{"UP": "XMS1", "DOWN": "XMS2"}[drain] for drain in drains for _ in range(2)]
    half_sources = (names, nets)
    servo = (["XMV1", "XMV2"], ["UP", "VIN", "DOWN"])
    islands = [half_sources, servo, half_sources, (["XMPC"], ["VIN", "BIASC"]), (["XMB"], ["VIN", "SERVO_AMP"])]
    strips, gates, span_source = row(d, parts, islands, y_source)
    connect(d, wires, strips, gates, y_source, source,
            levels(y_source, source, ["UP", "DOWN", "BIASC", "SERVO_AMP"]),
            {"PB": (-1, 0), "SERVO_GATE": (-1, 1), "SERVO_AMP": (-1, 1)}, {"VIN": top})

    # preset diode and hold switch
    y_preset = top + RAIL + LANE
    fingers = parts["XMPD"]["ng"]
    islands = [(["XMPD"] * fingers, ["VIN", "PRESET"] * (fingers // 2) + ["VIN"]), (["XMH"], ["PRESET", "GATE"])]
    strips, gates, span_preset = row(d, parts, islands, y_preset)
    connect(d, wires, strips, gates, y_preset, width("XMPD"), levels(y_preset, width("XMPD"), ["PRESET", "GATE"]),
            {"PRESET": (1, 0), "HOLDB": (1, 0)}, {"VIN": top + RAIL})

    # pull-up switch and PMOS half of the sink's switch
    y_hold = y_preset + width("XMPD") + 2 * LANE + PITCH
    islands = [([name] * parts[name]["ng"], [outer, "GATE"] * (parts[name]["ng"] // 2) + [outer])
               for name, outer in (("XMHU", "PULLUP"), ("XMHP", "PULLDOWN"))]
    strips, gates, span_hold = row(d, parts, islands, y_hold)
    connect(d, wires, strips, gates, y_hold, width("XMHU"),
            levels(y_hold, width("XMHU"), ["PULLUP", "GATE", "PULLDOWN"]), {"HOLD": (-1, 0)}, {})

    # inverters of EN and HOLD, PMOS halves
    y_invert_up = y_hold + width("XMHU") + 2 * LANE + PITCH
    crown = y_invert_up + width("XMEP") + LANE
    inverter = (["XMEP", "XMIP"], ["ENB", "VIN", "HOLDB"], ["EN", "HOLD"])
    strips, gates, span_invert_up = row(d, parts, [inverter], y_invert_up)
    connect(d, wires, strips, gates, y_invert_up, width("XMEP"),
            levels(y_invert_up, width("XMEP"), ["ENB", "HOLDB"]), {"EN": (-1, 0), "HOLD": (-1, 0)}, {"VIN": crown})

    # risers
    spans = (span_invert, span_srv, span_switch, span_pair, span_tail, span_cascode, span_mirror, span_level,
             span_up, span_down, span_source, span_preset, span_hold, span_invert_up)
    half = max(max(-left, right) for left, right in spans)
    left = ["LOWP", "DOWN", "TAIL", "MIRROR", "SINK", "SRV", "PRESET", "SERVO_GATE", "FB", "VREF", "IBIAS", "EN"]
    right = ["LOWN", "UP", "BIASC", "GATE", "PULLUP", "PULLDOWN", "HOLDB", "ENB", "NC", "PB", "PC", "SERVO_AMP", "HOLD"]
    risers = {net: -(half + MARGIN + index * STEP) for index, net in enumerate(left)}
    risers.update({net: half + MARGIN + index * STEP for index, net in enumerate(right)})
    reached = finish(d, wires, risers, ("LOWP", "LOWN"))
    edge_left = min(risers.values()) - MARGIN
    edge_right = max(risers.values()) + MARGIN
    ports = ("FB", "VREF", "GATE", "IBIAS", "PB", "PC", "NC", "SERVO_AMP", "SERVO_GATE", "EN", "HOLD")

    # rails, VSS joined on the left and VIN on the right
    for y in (0.0, split, base, middle, lower):
        rail(d, "ptap", edge_left, edge_right, y)
    for y in (inner, top, crown):
        rail(d, "ntap", edge_left, edge_right, y)
    d.box("Metal1", edge_left, 0.0, edge_left + RAIL, lower + RAIL)
    d.box("Metal1", edge_right - RAIL, inner, edge_right, crown + RAIL)
    d.box("NWell", edge_left, well, edge_right, crown + RAIL)
    d.box("pSD", edge_left, y_up - 0.3, edge_right, y_up + diode + 0.3)
    d.box("pSD", edge_left, y_down - 0.3, edge_right, y_source + source + 0.3)
    d.box("pSD", edge_left, y_preset - 0.3, edge_right, y_invert_up + width("XMEP") + 0.3)
    d.label("Metal1", "VSS", edge_left + RAIL / 2, RAIL / 2)
    d.label("Metal1", "VIN", edge_left + RAIL / 2, top + RAIL / 2)

    # zero resistor, upright between the right rail and the capacitor
    size = parts["XRZ"]
    resistor = d.pcell("rppd", {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": 0},
                       edge_right + MARGIN, (middle + y_cascode) / 2)
    low_head, high_head = d.shapes(resistor, "Metal1")

    # Miller capacitor, VOUT on the top plate
    size = parts["XCC"]
    plate = max(low_head.right, high_head.right) + MARGIN
    capacitor = d.pcell("cmim", {"w": f"{size['w']}u", "l": f"{size['l']}u"},
                        plate + OVERHANG, OVERHANG)
    bottom_plate = d.shapes(capacitor, "Metal5")[0]

    # GATE to the resistor's lower head, its upper head to the bottom plate
    # Both joins run on Metal5, so the GATE join clears the Metal3 risers.
    gate_level = low_head.center().y
    d.box("Metal5", risers["GATE"] - 0.5, gate_level - 0.5, low_head.center().x + 0.5, gate_level + 0.5)
    d.via("Metal3", "Metal5", risers["GATE"], gate_level, columns=2, rows=2)
    d.via("Metal1", "Metal5", low_head.center().x, gate_level, columns=2, rows=2)
    plate_level = high_head.center().y
    d.box("Metal5", high_head.center().x - 0.5, plate_level - 0.5, bottom_plate.left + 1.0, plate_level + 0.5)
    d.via("Metal1", "Metal5", high_head.center().x, plate_level, columns=2, rows=2)
    centre = d.shapes(capacitor, "TopMetal1")[0].center()
    d.label("TopMetal1", "VOUT", centre.x, centre.y)

    # servo capacitor above the core beside the Miller capacitor, SRV on the top plate
    size = parts["XCS"]
    servo_cap = d.pcell("cmim", {"w": f"{size['w']}u", "l": f"{size['l']}u"},
                        bottom_plate.left - MARGIN - OVERHANG - size["w"], crown + RAIL + MARGIN + OVERHANG)
    servo_plate = d.shapes(servo_cap, "Metal5")[0]
    servo_top = d.shapes(servo_cap, "TopMetal1")[0]

    # SRV riser up to a TopMetal1 strap onto the top plate
    srv_level = servo_top.center().y
    reached["SRV"].append(srv_level)
    d.via("Metal3", "TopMetal1", risers["SRV"], srv_level)
    d.box("Metal4", risers["SRV"] - PAD / 2, srv_level - PAD / 2, risers["SRV"] + PAD / 2, srv_level + PAD / 2)
    d.box("TopMetal1", risers["SRV"] - STRAP / 2, srv_level - STRAP / 2, servo_top.left + STRAP, srv_level + STRAP / 2)

    # bottom plate to the VSS bar on Metal5, up the left edge
    d.via("Metal1", "Metal5", edge_left + EDGE_STRAP / 2, lower + RAIL / 2, columns=2, rows=2)
    d.box("Metal5", edge_left, lower, edge_left + EDGE_STRAP, servo_plate.bottom + STRAP)
    d.box("Metal5", edge_left, servo_plate.bottom, servo_plate.left + STRAP, servo_plate.bottom + STRAP)

    for net, x in risers.items():
        low, high = ((0.0, crown + RAIL) if net in ports
                     else (min(reached[net]) - WIRE / 2, max(reached[net]) + WIRE / 2))
        d.box("Metal3", x - RISER / 2, low, x + RISER / 2, high)
        if net in ports:
            d.label("Metal3", net, x, (low + high) / 2)

    d.top.transform(pya.DTrans(-d.top.dbbox().left, 0.0))
    return d
