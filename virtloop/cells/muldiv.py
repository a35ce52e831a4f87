import re
from pathlib import Path

import laygo2
from spicelib.utils.float_unit import scan_eng

from virtloop import schematic, tech, templates
from virtloop.cells import channels
from virtloop.cells.rows import (ISLAND, TAP_GAP, TAP_HEIGHT, Block, Mos, Terminal, grid_up, row)
from virtloop.primitives import hbt_array, hv_mirror
from virtloop.primitives.common_centroid import PlacementError

PORTS = ["I1", "I2", "I3", "I4", "IBIAS", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
         "VDD", "VSS"]

# Rows by schematic instance, where * stands for a number. A group of parallel instances becomes
# one PCell with a finger each, a chain of series instances one PCell whose inner strips are the
# chain's nodes.
TRIM_ROW = [["XT5A", "XT5B"], ["XSW5"], ["XT4A"], ["XSW4"], ["XT3A", "XT3B"], ["XSW3"],
            ["XT2A"], ["XSW2"], ("XT1A", "XT1B"), ["XSW1"], ("XT0A", "XT0B", "XT0C", "XT0D"),
            ["XSW0"], ["XGP5"], ["XGP4"], ["XGP3"], ["XGP2"], ["XGP1"], ["XGP0"]]
TRIM_ISLAND = [["XGN5"], ["XGN4"], ["XGN3"], ["XGN2"], ["XGN1"], ["XGN0"]]
INPUT_ROW = [["XBPC"], ["XBP0"], ["XBP1A", "XBP1B", "XBP1C"], ["XBP2"], ["XBP3"], ["XBP4"], ["XBP5"],
             ["XI3CA*"], ["XI3A*"], ["XI3CB*"], ["XSWF"], ["XI3F*"]]
NMOS_ROW = [["XBN0"], ["XBN2"], ["XBN1"], ["XFOL"], ["XTAIL"], ["XCL1"], ["XCL4"], ["XRP1"],
            ["XVB1"], ["XVB2"], ["XFV1A", "XFV1B", "XFV1C"], ["XFV2"]]

# channels from the top: under the input mirrors, under the input row, under the loop
ORDER = ["mirrors", "loop", "clamps"]
MARGIN = tech.PITCH
CORRIDOR = 14
# the island's n-well edge keeps this much from its nmos and its ptap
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
    for net, pin, channel in ((bottom_net, pins[0], "clamps"), (top_net, pins[1], "loop")):
        block.terminals.append(Terminal(net, channel, y + (pin[1] + pin[3]) // 2, fixed=column, via="via123"))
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
        last = None
        for k in range(-(-(tap[0] + 2 * tech.PITCH) // tech.PITCH), (tap[2] - 2 * tech.PITCH) // tech.PITCH + 1):
            x = k * tech.PITCH
            if x in busy or (last is not None and x - last < 20 * tech.PITCH):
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
    well_right = row_x + shared + 620
    island_x = grid_up(well_right + WELL_CLEARANCE)

    # middle band, left to right: capacitors, corridor, loop, diode, corridor, resistor
    columns, rows_of_units = 8, 8
    unit_width = hbt_array.UNIT_COLUMNS * tech.PITCH
    unit_height = hbt_array.UNIT_ROWS * tech.PITCH
    loop_width = (columns + 2) * unit_width
    loop_height = (rows_of_units + 2) * unit_height
    caps_design, caps_ports = caps
    caps = Block()
    caps.absorb(caps_design)
    x0, y0, x1, y1 = caps.extent()
    caps_x = grid_up(MARGIN - x0)
    caps_y = -650 - y0
    caps = caps.moved(caps_x, caps_y)
    xc, vss = caps_ports["T"], caps_ports["VSS"]
    cap_net = next(d for d in sch.devices if d.model == "cmim_array").nodes[0]
    caps.terminals += [Terminal(cap_net, "clamps", xc[1] + caps_y, fixed=xc[0] + caps_x, via="m3"),
                       Terminal("VSS", "clamps", vss[1] + caps_y, fixed=vss[0] + caps_x, via="m3")]
    left_corridor = [grid_up(caps_x + x1) + tech.PITCH * (k + 2) for k in range(CORRIDOR)]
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
    compensation = next(d for d in sch.devices if d.model == "rppd")
    resistor_column = right_corridor[-1] + 5 * tech.PITCH
    resistor = resistor_block(resistor_column, 2 * tech.PITCH, *compensation.nodes[:2])
    band_right = resistor_column + 4 * tech.PITCH

    # rows and mirrors along x
    trim = trim.moved(row_x, 0)
    inputs = inputs.moved(row_x, 0)
    taps = taps.moved(row_x, 0)
    island = island.moved(island_x, 0)
    clamps = clamps.moved(row_x, 0)
    inputs_of = {d.name.upper(): d.nodes for d in sch.devices if d.model == "hv_mirror_p"}
    mirror1 = mirror_block(mirror_design, MARGIN, *inputs_of["XIN1"][:2])
    mirror2 = mirror_block(mirror_design, MARGIN + mirror1.width, *inputs_of["XIN2"][:2])
    width = max(band_right, island_x + island.right + 620, MARGIN + mirror1.width + mirror2.width,
                row_x + clamps.right + 620) + MARGIN
    width = grid_up(width)

    # routing in x
    blocks = [mirror1, mirror2, trim, island, taps, inputs, caps, loop, diode, resistor, clamps]
    terminals = [t for b in blocks for t in b.terminals]
    corridor = left_corridor + right_corridor
    channels.columns(terminals, set(corridor))
    trunk_of = channels.trunks(terminals, ORDER, corridor)
    assignment = channels.tracks(terminals, trunk_of, ORDER)
    count = {c: channels.track_count(assignment, c) for c in ORDER}

    # heights from the bottom
    clamps_y = TAP_GAP + TAP_HEIGHT + MARGIN
    low = {"clamps": clamps_y + clamps.height + tech.PITCH}
    band_y = grid_up(low["clamps"] + tech.PITCH * (count["clamps"] + 2) + 650)
    low["loop"] = band_y + loop_height + 650 + tech.PITCH
    inputs_y = grid_up(low["loop"] + tech.PITCH * (count["loop"] + 1) + inputs.height + tech.PITCH)
    trim_y = inputs_y + 2 * TAP_GAP + TAP_HEIGHT
    low["mirrors"] = trim_y + max(trim.height, island.height) + tech.PITCH
    mirror_y = grid_up(low["mirrors"] + tech.PITCH * (count["mirrors"] + 1) + 240 + tech.PITCH)
    height = mirror_y + mirror1.height + 240 + MARGIN

    placed = []
    for block, dy in ((clamps, clamps_y), (caps, band_y), (loop, band_y), (diode, band_y),
                      (resistor, band_y), (inputs, inputs_y), (taps, trim_y), (trim, trim_y),
                      (island, trim_y), (mirror1, mirror_y), (mirror2, mirror_y)):
        placed.append(block.moved(0, dy))

    # n-well of the two pmos rows and their shared tap
    wells = Block()
    wells.box("NWell", row_x - 620, inputs_y - inputs.height - 620, well_right,
              trim_y + trim.height + 620)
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
