import re
from pathlib import Path

import laygo2
from spicelib.utils.float_unit import scan_eng

from virtloop import schematic, tech, templates
from virtloop.cells import channels
from virtloop.cells.rows import (BAR_CONTACT, BAR_METAL, BAR_POLY, ISLAND, TAP_GAP, TAP_HEIGHT, Block, Mos,
                                 Terminal, gates_of, grid_up, row, strips_of)
from virtloop.primitives import hbt_array, hv_mirror
from virtloop.primitives.common_centroid import PlacementError

PORTS = ["I1", "I2", "I3", "I4", "IBIAS", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
         "VDD", "VSS"]

# Rows by schematic instance, where * stands for a number. A group of parallel instances becomes
# one PCell with a finger each, a chain of series instances one PCell whose inner strips are the
# chain's nodes.
TRIM_ROW = [["XT5A", "XT5B"], ["XSW5"], ["XPU5"], ["XT4A"], ["XSW4"], ["XPU4"], ["XT3A", "XT3B"],
            ["XSW3"], ["XPU3"], ["XT2A"], ["XSW2"], ["XPU2"], ("XT1A", "XT1B"), ["XSW1"], ["XPU1"],
            ("XT0A", "XT0B", "XT0C", "XT0D"), ["XSW0"], ["XPU0"], ["XGP5"], ["XGP4"], ["XGP3"], ["XGP2"],
            ["XGP1"], ["XGP0"]]
TRIM_ISLAND = [["XGN5"], ["XGN4"], ["XGN3"], ["XGN2"], ["XGN1"], ["XGN0"]]
INPUT_ROW = [["XBPC"], ["XBP0"], ["XBP1A", "XBP1B", "XBP1C"], ["XBP2"], ["XBP3"], ["XBP4"], ["XBP5"],
             ["XI3CA*"], ["XI3A*"], ["XI3CB*"], ["XI3R"], ["XI3F*"]]
NMOS_ROW = [["XCGR"], ["XCG"], ["XFOL"], ["XTAIL"], ["XCL1"], ["XCL4"], ["XRP1"], ["XVB1"], ["XVB2"],
            ["XFV1A", "XFV1B", "XFV1C"], ["XFV2"]]
# the lower left corner of the middle band, facing the nmos row across its channel
LIMIT_ROW = [["XTRR"], ["XBN1"]]
# the upper left corner of the middle band, both rows facing the loop channel, XVW standing
# beside it and XWV hanging from the pmos row's tap
CORNER_PMOS = [["XWD"], ["XBP6"]]
CORNER_NMOS = [["XKE"]]
# below the corner's nmos row, in an n-well of its own on the follower's source, and the
# capacitor on its source below it
FOLLOWER = [["XPA"]]
DECOUPLING = [["XDC"]]
UPRIGHT = [["XVW"]]
HANGING = [["XWV"]]

# channels from the top: under the input mirrors, under the input row, under the loop
ORDER = ["mirrors", "loop", "clamps"]
MARGIN = tech.PITCH
CORRIDOR = 14
# an n-well edge keeps this much from the nmos devices and ptaps outside it
WELL_CLEARANCE = 2250


def nm(value):
    return round(scan_eng(str(value)) * 1e9)


def members(sch, pattern):
    pattern = re.compile(pattern.upper().replace("*", "[0-9]+") + "$")
    found = [d for d in sch.devices if pattern.match(d.name.upper())]
    if not found:
        raise PlacementError(f"no instance {pattern.pattern} in the schematic")
    return found


def pcells(sch, groups, kind, placed):
    """Turns groups of schematic instances into row devices, and counts each one as placed."""
    devices = []
    for group in groups:
        parts = [d for pattern in group for d in members(sch, pattern)]
        for p in parts:
            if p.name.upper() in placed:
                raise PlacementError(f"{p.name} is placed twice")
            placed.add(p.name.upper())
        models = {p.model for p in parts}
        if models != {f"sg13_hv_{kind}"}:
            raise PlacementError(f"{group}: models {models}, not sg13_hv_{kind}")
        sizes = {(nm(p.params["w"]), nm(p.params["l"]), int(p.params.get("ng", 1))) for p in parts}
        if len(sizes) != 1:
            raise PlacementError(f"{group}: unequal sizes {sizes}")
        width, length, fingers = sizes.pop()
        gates = {p.nodes[1] for p in parts}
        if len(gates) != 1:
            raise PlacementError(f"{group}: more than one gate net {gates}")
        if isinstance(group, tuple):
            strips = [parts[0].nodes[2]]
            for p in parts:
                if p.nodes[2] != strips[-1] or fingers != 1:
                    raise PlacementError(f"{group}: {p.name} does not continue the chain")
                strips.append(p.nodes[0])
            total = len(parts)
        else:
            if len({(p.nodes[0], p.nodes[2]) for p in parts}) != 1:
                raise PlacementError(f"{group}: the instances are not in parallel")
            total = fingers * len(parts)
            drain, source = parts[0].nodes[0], parts[0].nodes[2]
            strips = [source if k % 2 == 0 else drain for k in range(total + 1)]
        devices.append(Mos(group[0].replace("*", ""), kind, width * len(parts), length, total, strips,
                           gates.pop()))
    return devices


def chain_nets(sch, group):
    by_name = {d.name.upper(): d for d in sch.devices}
    return [by_name[name.upper()].nodes[0] for name in group[:-1]]


def loop_nodes(sch):
    loop = next(d for d in sch.devices if d.model == "hbt_loop")
    return loop.nodes[:12]


def diode_block(x, y, net_collector, net_emitter):
    """One npn13G2 unit as a diode, in a ptap1 ring drawn as hbt_array draws its own."""
    block = Block()
    unit = templates.npn13g2()
    width = hbt_array.UNIT_COLUMNS * tech.PITCH
    height = hbt_array.UNIT_ROWS * tech.PITCH
    half = hbt_array.STRAP // 2
    block.place(unit, x, y, name="XRPQ")
    for name, w, h, bx, by in (("bottom", width + 2 * half, 2 * half, x - half, y - half),
                               ("top", width + 2 * half, 2 * half, x - half, y + height - half),
                               ("left", 2 * half, height - 2 * half, x - half, y + half),
                               ("right", 2 * half, height - 2 * half, x + width - half, y + half)):
        block.place(templates.tap("ptap1", w, h), bx, by, name=f"diode_{name}")
    for bx in (x - half, x + width - half):
        block.box("Metal1", bx + 200, y + half - 300, bx + 2 * half - 200, y + height - half + 300)
    edge = half + tech.RULES["npnG2.c"]
    inner = half - 100
    for x0, y0, x1, y1 in ((x - edge, y - edge, x + width + edge, y - inner),
                           (x - edge, y + height + inner, x + width + edge, y + height + edge),
                           (x - edge, y - edge, x - inner, y + height + edge),
                           (x + width + inner, y - edge, x + width + edge, y + height + edge)):
        block.box("pSD", x0, y0, x1, y1)
    cx, cy = hbt_array.COLLECTOR
    bx, by = hbt_array.BASE
    ex, ey = hbt_array.EMITTER
    block.terminals += [
        Terminal(net_collector, "loop", y + cy, fixed=x + cx, via="via123"),
        Terminal(net_collector, "loop", y + by, fixed=x + bx, via="via123"),
        Terminal(net_emitter, "loop", y + ey, fixed=x + ex, via="via23"),
        Terminal("VSS", "loop", y + height, fixed=x + 2 * tech.PITCH, via="via123"),
    ]
    return block


def resistor_block(column, y, top_net, bottom_net):
    """The rppd of the compensation, upright, its ends taken up and down on Metal3."""
    block = Block()
    params = {"w": "1u", "l": "38u"}
    shapes = templates.pcell_shapes("rppd", params)
    pins = sorted(shapes[tech.layer("Metal1", "pin")], key=lambda b: b[1])
    template = templates.PCellTemplate("rppd", "rppd", params, boundary_layers=["GatPoly"],
                                       pin_layers=["Metal1"], pin_names=[["bottom", "top"]])
    left = -template.offset[0]
    bottom = -template.offset[1]
    centre = (pins[0][0] + pins[0][2]) // 2
    x0 = column - centre + left
    block.place(template, x0, y + bottom, name="XRC")
    block.right = column - centre + templates._extent(shapes[tech.layer("pSD")])[2]
    for net, pin, channel in ((bottom_net, pins[0], "clamps"), (top_net, pins[1], "loop")):
        block.terminals.append(Terminal(net, channel, y + (pin[1] + pin[3]) // 2, fixed=column, via="via123"))
    return block


def upright_block(device, column, y, hanging=False):
    """A device of one finger turned upright, its gate bar along its right side.

    A standing device has its source at the active bottom y, over a ptap of its own, and its
    drain at the top. Drain and gate go up to the loop channel, the gate one column right of
    the device, and the ptap down to the clamps channel. A hanging device has its source at
    the active top y, under the tap bar of the row above, whose n-well it joins. Its drain
    goes down to the clamps channel and its gate up to the loop channel.
    """
    supply = {"nmos": "VSS", "pmos": "VDD"}[device.kind]
    if device.fingers != 1 or device.strips[0] != supply:
        raise PlacementError(f"{device.name}: only one finger with its source on {supply} stands upright")
    block = Block()
    template = templates.mos(device.kind, device.width, device.length)
    sign = -1 if hanging else 1
    x = column + device.width // 2
    if hanging:
        block.place(template, column - device.width // 2, y, "R270", name=device.name)
    else:
        block.place(template, x, y, "R90", name=device.name)
    source, drain = (y + sign * s for s in strips_of(template))
    (g0, g1), = gates_of(template)
    g0, g1 = sorted((y + sign * g0, y + sign * g1))

    # gate bar, poly and contacts along the whole gate
    gate_column = column + tech.PITCH
    if not x + BAR_METAL[0] <= gate_column <= x + BAR_METAL[1]:
        raise PlacementError(f"{device.name}: the gate bar misses column {gate_column}")
    block.box("GatPoly", x + BAR_POLY[0], g0, x + BAR_POLY[1], g1)
    pitch = tech.RULES["Cnt.a"] + tech.RULES["Cnt.b"]
    count = max(1, (g1 - g0 - 140 + tech.RULES["Cnt.b"]) // pitch)
    cy = (g0 + g1 - count * pitch + tech.RULES["Cnt.b"]) // 2
    for _ in range(count):
        block.box("Cont", x + BAR_CONTACT[0], cy, x + BAR_CONTACT[1], cy + tech.RULES["Cnt.a"])
        cy += pitch
    block.box("Metal1", x + BAR_METAL[0], g0, x + BAR_METAL[1], g1)

    # the drain strip of a narrow device is too small alone for the Metal1 area rule (M1.d)
    block.box("Metal1", column - device.width // 2, drain - sign * 150, column + device.width // 2,
              drain + sign * 200)
    gate = Terminal(device.gate, "loop", g1 - 500, fixed=gate_column, via="via123")
    if hanging:
        # Run an ntap along the device beside its gate bar, since the tap bar above is more
        # than 20 um from its far end (LU.a). It stops short of that bar so that the nBuLay of
        # the two taps keeps 1.5 um (NBL.b), and Metal1 joins them.
        length = templates._extent(template.kit_boxes[tech.layer("Activ")])[2]
        tap_x = grid_up(x + TAP_GAP)
        tap_width = 2 * tech.PITCH
        short = 2 * tech.PITCH
        block.place(templates.tap("ntap1", tap_width, length - short), tap_x, y - length,
                    name=f"tap_{device.name}")
        block.box("Metal1", tap_x + 150, y - short - 200, tap_x + tap_width - 150, y + TAP_GAP + 100)

        # source up into the tap bar above, and the n-well joined to that row's
        block.box("Metal1", column - 80, source, column + 80, y + TAP_GAP + 100)
        block.box("NWell", column - device.width // 2 - 620, y - length - 620, tap_x + tap_width + 620,
                  y + TAP_GAP + TAP_HEIGHT)
        block.terminals += [Terminal(device.strips[1], "clamps", drain, fixed=column, via="via123"), gate]
        return block

    # source down to its ptap
    tap_y = y - TAP_GAP - TAP_HEIGHT
    block.place(templates.tap("ptap1", 2 * tech.PITCH, TAP_HEIGHT), column - tech.PITCH, tap_y,
                name=f"tap_{device.name}")
    block.box("Metal1", column - 80, tap_y + TAP_HEIGHT - 100, column + 80, source)
    block.terminals += [
        Terminal(device.strips[1], "loop", drain, fixed=column, via="via123"),
        gate,
        Terminal("VSS", "clamps", tap_y + TAP_HEIGHT // 2, fixed=column, via="via123"),
    ]
    return block


def mirror_block(design, x, input_net, output_net):
    """One hv_mirror_p, its pins taken down to the channel under it."""
    block = Block()
    block.absorb(design, x, 0)
    pins = {p.netname: p for p in design.pins.values()}
    inlet = pins["IN"].xy
    riser = int(inlet[0][0] + inlet[1][0]) // 2
    outlet = pins["OUT"].xy
    out_y = int(outlet[0][1] + outlet[1][1]) // 2
    width = int(outlet[1][0]) - tech.END + hv_mirror.RING // 2
    bus = next(r for r in design.rects.values() if r.netname == "VCAS" and r.layer[0] == "Metal1")
    bus_y = int(bus.xy[0][1] + bus.xy[1][1]) // 2
    reach = [c for c in range(-(-(int(bus.xy[0][0]) + 145) // tech.PITCH),
                              (int(bus.xy[1][0]) - 145) // tech.PITCH + 1)
             if abs(c * tech.PITCH - riser) >= 4 * tech.PITCH]
    if not reach:
        raise PlacementError("hv_mirror_p: no column on the VCAS bus clear of the risers")
    vcas = max(reach) * tech.PITCH
    out_column = grid_up(width + tech.PITCH)
    block.terminals += [
        Terminal(input_net, "mirrors", int(inlet[0][1]), fixed=x + riser, via="m3"),
        Terminal(output_net, "mirrors", out_y, fixed=x + out_column, via="via23",
                 track=(out_y, [x + int(outlet[0][0] + outlet[1][0]) // 2])),
        Terminal("VCAS", "mirrors", bus_y, fixed=x + vcas, via="via123"),
        Terminal("VDD", "mirrors", hv_mirror.SOURCE_TRACKS[2], fixed=x + tech.PITCH, via="via23"),
    ]
    # nBuLay under the rings of two mirrors keeps 1.5 um (NBL.b)
    block.width = out_column + 5 * tech.PITCH
    block.right = out_column + tech.PITCH
    block.height = hv_mirror.TOP_RING_Y + hv_mirror.RING
    return block


def straps(terminals, corridor, mirrors, shared, island, clamps, width):
    """Metal4 straps over the tap bars and the mirrors' source bands, joined at the cell's edges.

    VDD runs down the left edge, VSS down the right edge. Via stacks take each tap bar up to
    its strap every 20 tracks at most, in columns that no Metal3 wire crosses.
    """
    block = Block()
    busy = {t.column for t in terminals} | set(corridor)
    half = 400
    left, right = MARGIN, width - MARGIN

    def along(tap, x0, x1):
        y = (tap[1] + tap[3]) // 2
        block.box("Metal4", x0, y - half, x1, y + half)
        anchors = [t.column for t in terminals if t.via == "via123" and abs(t.y - y) < 1000]
        last = None
        for k in range(-(-(tap[0] + 2 * tech.PITCH) // tech.PITCH), (tap[2] - 2 * tech.PITCH) // tech.PITCH + 1):
            x = k * tech.PITCH
            if x in busy or (last is not None and x - last < 20 * tech.PITCH):
                continue
            if any(abs(x - a) < channels.ISLAND_GAP for a in anchors):
                continue
            # the Metal3 piece between the cuts is drawn long enough for its area rule (Mn.d)
            block.via("via123", x, y)
            block.via("via34", x, y)
            block.box("Metal3", x - 100, y - ISLAND, x + 100, y + ISLAND)
            last = x
        if last is None:
            raise PlacementError(f"no free column for a via stack on the tap at y = {y}")
        return y

    # VDD: the shared ntap, the mirrors' source bands and the left edge
    low = along(shared, left, shared[2])
    anchors = [t for t in terminals if t.net == "VDD" and t in mirrors]
    high = anchors[0].y
    block.box("Metal4", left, high - half, max(t.column for t in anchors) + half, high + half)
    for t in anchors:
        block.via("via34", t.column, t.y)
    block.box("Metal4", left, low - half, left + 2 * half, high + half)
    block.labels.append(("VDD", "Metal4", left, low - half, left + 2 * half, low + half))

    # VSS: the clamps' ptap, the island's ptap and the right edge
    low = along(clamps, clamps[0], right)
    high = along(island, island[0], right)
    block.box("Metal4", right - 2 * half, low - half, right, high + half)
    block.labels.append(("VSS", "Metal4", right - 2 * half, low - half, right, low + half))
    return block


def tap_anchor(block, net, channel, inset=2 * tech.PITCH):
    x0, y0, x1, y1 = block.tap
    block.terminals.append(Terminal(net, channel, (y0 + y1) // 2, x0=x0 + inset, x1=x1 - inset, via="via123"))


def generate(netlist, loop_design, mirror_design, caps):
    """The cell from its schematic and the designs of its loop array, input mirror and capacitors."""
    sch = schematic.read(Path(netlist) / "muldiv.spice", "muldiv")
    if sch.ports != PORTS:
        raise PlacementError(f"muldiv ports {sch.ports} are not {PORTS}")
    inner = {net for group in TRIM_ROW if isinstance(group, tuple) for net in chain_nets(sch, group)}
    routed = {net for device in sch.devices for net in device.nodes} - inner
    row_x = 3 * tech.PITCH

    # rows, each from its own x = 0
    placed = set()
    trim = row(pcells(sch, TRIM_ROW, "pmos", placed), "mirrors", "VDD", routed=routed, tap=False)
    island = row(pcells(sch, TRIM_ISLAND, "nmos", placed), "mirrors", "VSS", routed=routed)
    inputs = row(pcells(sch, INPUT_ROW, "pmos", placed), "loop", "VDD", flip=True, routed=routed,
                 tap=False)
    clamps = row(pcells(sch, NMOS_ROW, "nmos", placed), "clamps", "VSS", routed=routed)
    limit = row(pcells(sch, LIMIT_ROW, "nmos", placed), "clamps", "VSS", flip=True, routed=routed)
    corner_pmos = row(pcells(sch, CORNER_PMOS, "pmos", placed), "loop", "VDD", routed=routed)
    corner_nmos = row(pcells(sch, CORNER_NMOS, "nmos", placed), "loop", "VSS", routed=routed)
    follower_device, = pcells(sch, FOLLOWER, "pmos", placed)
    follower_well = follower_device.strips[0]
    follower = row([follower_device], "loop", follower_well, routed=routed)
    decoupling = row(pcells(sch, DECOUPLING, "nmos", placed), "loop", "VSS", routed=routed)
    upright, = pcells(sch, UPRIGHT, "nmos", placed)
    weak, = pcells(sch, HANGING, "pmos", placed)
    left = sorted(d.name for d in sch.devices
                  if d.model.startswith("sg13_hv") and d.name.upper() not in placed)
    if left:
        raise PlacementError(f"no row holds {' '.join(left)}")
    shared = grid_up(max(trim.right, inputs.right))
    taps = Block()
    taps.place(templates.tap("ntap1", shared, TAP_HEIGHT), 0, -TAP_GAP - TAP_HEIGHT, name="tap_pmos")
    taps.box("Metal1", 0, -TAP_GAP - TAP_HEIGHT + 30, shared, -TAP_GAP - 30)
    taps.tap = (0, -TAP_GAP - TAP_HEIGHT, shared, -TAP_GAP)
    tap_anchor(taps, "VDD", "mirrors")
    tap_anchor(island, "VSS", "mirrors")
    tap_anchor(clamps, "VSS", "clamps")
    tap_anchor(limit, "VSS", "clamps")
    tap_anchor(corner_pmos, "VDD", "loop")
    tap_anchor(corner_nmos, "VSS", "loop")
    tap_anchor(follower, follower_well, "loop", inset=tech.PITCH)
    tap_anchor(decoupling, "VSS", "clamps")

    # The n-well of the trim row ends short of the island. Where the input row and the shared
    # tap reach on under the island, the island is lifted to keep the same clearance above
    # their n-well.
    trim_well = row_x + grid_up(trim.right) + 620
    input_well = row_x + shared + 620
    island_x = grid_up(trim_well + WELL_CLEARANCE)
    lift = 0
    if input_well + WELL_CLEARANCE > island_x:
        lift = grid_up(620 + WELL_CLEARANCE + TAP_HEIGHT)

    # middle band, left to right: XVW, resistor, corner rows over the limit row and XWV, corridor,
    # loop, diode, corridor
    columns, rows_of_units = 8, 8
    unit_width = hbt_array.UNIT_COLUMNS * tech.PITCH
    unit_height = hbt_array.UNIT_ROWS * tech.PITCH
    loop_width = (columns + 2) * unit_width
    loop_height = (rows_of_units + 2) * unit_height
    upright_column = 3 * tech.PITCH
    standing = upright_block(upright, upright_column, TAP_GAP + TAP_HEIGHT + tech.PITCH)
    compensation = next(d for d in sch.devices if d.model == "rppd")
    resistor_column = upright_column + 4 * tech.PITCH
    # the resistor's capacitor end goes up, to meet the capacitors' top plate in the loop channel
    node_x, node_c = compensation.nodes[:2]
    resistor = resistor_block(resistor_column, 2 * tech.PITCH, node_c, node_x)
    corner_x = grid_up(resistor.right + WELL_CLEARANCE + 620)
    corner_y = (loop_height - corner_pmos.height - BAR_POLY[1]) // tech.PITCH * tech.PITCH
    corner_pmos = corner_pmos.moved(corner_x, corner_y)
    well_bottom = corner_y - TAP_GAP - TAP_HEIGHT - 620
    corner_nmos = corner_nmos.moved(
        corner_x, (well_bottom - WELL_CLEARANCE - corner_nmos.height) // tech.PITCH * tech.PITCH)
    corner_well = corner_x + grid_up(corner_pmos.right) + 620
    limit = limit.moved(corner_x, limit.height)
    follower_y = (corner_nmos.tap[1] - WELL_CLEARANCE - 620 - follower.height) // tech.PITCH * tech.PITCH
    # right of XKE, whose terminals take every column over it
    follower_x = corner_x + grid_up(corner_nmos.right) + 2 * tech.PITCH
    follower = follower.moved(follower_x, follower_y)
    follower_box = (follower_x - 620, follower.tap[1] - 620, follower_x + grid_up(follower.right) + 620,
                    follower_y + follower.height + 620)
    if follower_box[1] - WELL_CLEARANCE < limit.tap[3]:
        raise PlacementError("the follower's n-well does not fit between the corner's nmos row and the limit row")
    weak_column = grid_up(corner_x + grid_up(limit.right) + WELL_CLEARANCE + 620 + weak.width // 2)
    hanging = upright_block(weak, weak_column, corner_y - 2 * TAP_GAP - TAP_HEIGHT, hanging=True)
    decoupling_y = (follower_box[1] - WELL_CLEARANCE - BAR_POLY[1] - decoupling.height) // tech.PITCH * tech.PITCH
    decoupling = decoupling.moved(corner_x, decoupling_y)
    if decoupling.tap[1] < limit.tap[3] + 2 * tech.PITCH:
        raise PlacementError("the capacitor on the follower's source does not fit above the limit row")
    if corner_x + decoupling.right + WELL_CLEARANCE > weak_column - weak.width // 2 - 620:
        raise PlacementError("the capacitor on the follower's source reaches the n-well of XWV")
    left_corridor = [grid_up(corner_well) + tech.PITCH * (k + 2) for k in range(CORRIDOR)]
    loop_x = left_corridor[-1] + 4 * tech.PITCH
    loop = Block()
    loop.absorb(loop_design, loop_x, 0)

    # Q1 and Q4 share node E, Q2 and Q3 node F: join each pair's emitter bars on Metal5
    bars = [b for b in loop.boxes if b[0] == "Metal5"]
    for side in (lambda b: b[2] < loop_x + loop_width // 2, lambda b: b[2] >= loop_x + loop_width // 2):
        pair = [b for b in bars if side(b)]
        if len(pair) < 2:
            raise PlacementError("the loop array has no pair of emitter bars on each side")
        loop.box("Metal5", min(b[2] for b in pair), max(b[3] for b in pair),
                 max(b[4] for b in pair), min(b[5] for b in pair))
    for pin in loop_design.pins.values():
        if pin.layer[0] != "Metal3":
            continue
        net = dict(zip(hbt_array.terminal_nets(4), loop_nodes(sch)))[pin.netname]
        x = loop_x + int(pin.xy[0][0] + pin.xy[1][0]) // 2
        loop.terminals.append(Terminal(net, "loop", int(pin.xy[1][1]) - 100, fixed=x, via="m3"))
    loop.terminals.append(Terminal("VSS", "clamps", 5 * tech.PITCH, fixed=loop_x, via="via123"))
    replica = next(d for d in sch.devices if d.model == "npn13G2")
    diode_x = loop_x + loop_width + 5 * tech.PITCH
    diode = diode_block(diode_x, loop_height - unit_height, replica.nodes[0], replica.nodes[2])
    right_corridor = [diode_x + unit_width + tech.PITCH * (k + 4) for k in range(CORRIDOR)]
    band_right = right_corridor[-1] + 2 * tech.PITCH

    # rows and mirrors along x
    trim = trim.moved(row_x, 0)
    inputs = inputs.moved(row_x, 0)
    taps = taps.moved(row_x, 0)
    island = island.moved(island_x, 0)
    clamps = clamps.moved(row_x, 0)
    inputs_of = {d.name.upper(): d.nodes for d in sch.devices if d.model == "hv_mirror_p"}
    mirror1 = mirror_block(mirror_design, MARGIN, *inputs_of["XIN1"][:2])
    mirror2 = mirror_block(mirror_design, MARGIN + mirror1.width, *inputs_of["XIN2"][:2])
    # the shared tap's VDD strap ends clear of the VSS strap down the right edge
    width = max(band_right, island_x + island.right + 620, MARGIN + mirror1.width + mirror2.right,
                row_x + shared + 3 * tech.PITCH, row_x + clamps.right + 620) + MARGIN
    width = grid_up(width)

    # The capacitors stand over the left mirror and the pmos rows, whose wiring stays below
    # Metal5, since the kit's deck keeps no MIM off active devices. Their plates come down to
    # the loop channel.
    caps_design, caps_ports = caps
    caps = Block()
    caps.absorb(caps_design)
    x0, y0, x1, y1 = caps.extent()
    caps_x = grid_up(MARGIN - x0)
    caps = caps.moved(caps_x, 0)
    cap_net = next(d for d in sch.devices if d.model == "cmim_array").nodes[0]
    xc, vss = caps_ports["T"], caps_ports["VSS"]
    caps.terminals += [Terminal(cap_net, "loop", xc[1], fixed=xc[0] + caps_x, via="m3"),
                       Terminal("VSS", "loop", vss[1], fixed=vss[0] + caps_x, via="m3")]

    # routing in x
    blocks = [mirror1, mirror2, trim, island, taps, inputs, caps, standing, resistor, corner_pmos,
              corner_nmos, follower, decoupling, limit, hanging, loop, diode, clamps]
    terminals = [t for b in blocks for t in b.terminals]
    corridor = left_corridor + right_corridor
    channels.columns(terminals, set(corridor))
    # Stand the trunk of the copy's gate line beside the copy. At the mean of its taps, most of
    # them on the trim row, it would run along the loop channel beside I3 and cost a track there.
    gate_line = next(d for d in sch.devices if d.name.upper() == "XI3R").nodes[0]
    copy = [t.column for t in inputs.terminals if t.net == gate_line]
    trunk_of = channels.trunks(terminals, ORDER, corridor, near={gate_line: sum(copy) / len(copy)})
    assignment = channels.tracks(terminals, trunk_of, ORDER)
    count = {c: channels.track_count(assignment, c) for c in ORDER}

    # heights from the bottom
    clamps_y = TAP_GAP + TAP_HEIGHT + MARGIN
    low = {"clamps": clamps_y + clamps.height + tech.PITCH}
    band_y = grid_up(low["clamps"] + tech.PITCH * (count["clamps"] + 2) + 650)
    low["loop"] = band_y + loop_height + 650 + tech.PITCH
    inputs_y = grid_up(low["loop"] + tech.PITCH * (count["loop"] + 1) + inputs.height + tech.PITCH)
    trim_y = inputs_y + 2 * TAP_GAP + TAP_HEIGHT
    low["mirrors"] = trim_y + max(trim.height, lift + island.height) + tech.PITCH
    mirror_y = grid_up(low["mirrors"] + tech.PITCH * (count["mirrors"] + 1) + 240 + tech.PITCH)
    height = mirror_y + mirror1.height + 240 + MARGIN
    caps_y = mirror_y + mirror1.height - y1
    if caps_y + y0 < low["loop"]:
        raise PlacementError("the capacitors reach below the loop channel")

    placed = []
    for block, dy in ((clamps, clamps_y), (standing, band_y), (resistor, band_y), (corner_pmos, band_y),
                      (corner_nmos, band_y), (follower, band_y), (decoupling, band_y), (limit, band_y),
                      (hanging, band_y), (loop, band_y), (diode, band_y),
                      (inputs, inputs_y), (taps, trim_y), (trim, trim_y), (island, trim_y + lift),
                      (mirror1, mirror_y), (mirror2, mirror_y), (caps, caps_y)):
        placed.append(block.moved(0, dy))

    # no other Metal5 under the capacitors
    x0, y0, x1, y1 = caps.extent(["Metal5"])
    if any(b[0] == "Metal5" and b[2] < x1 and b[4] > x0 and b[3] < y1 and b[5] > y0
           for block in placed if block is not caps for b in block.boxes):
        raise PlacementError("Metal5 of another block runs under the capacitors")

    # n-wells of the pmos rows and their shared tap, of the corner's pmos row and of the follower
    wells = Block()
    wells.box("NWell", row_x - 620, inputs_y - inputs.height - 620, input_well, trim_y - TAP_GAP + 620)
    wells.box("NWell", row_x - 620, trim_y - TAP_GAP - TAP_HEIGHT, trim_well, trim_y + trim.height + 620)
    wells.box("NWell", corner_x - 620, band_y + well_bottom, corner_well,
              band_y + corner_y + corner_pmos.height + 620)
    wells.box("NWell", follower_box[0], band_y + follower_box[1], follower_box[2], band_y + follower_box[3])
    wells.box("prBoundary", 0, 0, width, height)

    wiring = Block()
    channels.draw(wiring, terminals, trunk_of, assignment,
                  lambda channel, k: low[channel] + tech.PITCH * (k + 1), ORDER,
                  ports=[p for p in PORTS if p not in ("VDD", "VSS")])
    supplies = straps(terminals, corridor, mirror1.terminals + mirror2.terminals, taps.tap, island.tap,
                      clamps.tap, width)

    design = laygo2.object.database.Design(name="muldiv", libname="virtloop")
    for block in placed + [wells, wiring, supplies]:
        block.emit(design)
    return design, {"width": width, "height": height, "tracks": count, "trunks": trunk_of}
