import laygo2
import numpy as np
from laygo2.object.physical import Pin, Rect

from virtloop import tech, templates
from virtloop.primitives.common_centroid import PlacementError, paired_rows

# The unit is the npn13G2 template, 14 x 15 tracks. In its frame the emitter sits at
# (3150, 3150); collector and base are taken up through a Metal1-Metal3 stack half a
# pitch either side of it, and the emitter through two columns of three Via2 cuts on its own Metal2.
UNIT_COLUMNS = 14
UNIT_ROWS = 15
COLLECTOR = (2700, 4275)
BASE = (3600, 2025)
EMITTER = (3150, 3375)

# Channel tracks, as offsets from the row boundary, between the collector stack of the row
# below and the base stack of the row above. Each net of the channel takes one.
CHANNEL = [-2025, -1575, -1125, -675, -225, 225, 675, 1125, 1575]
BELOW_TRACKS = {"C": [-2025, -1575], "E": [-1125, -675]}
ABOVE_TRACKS = {"B": [1125, 1575]}

STRAP = 900
TRUNK_MARGIN = 2

# emitter straps and bars
CUT = tech.RULES["Vn.a"]
CUT_PITCH = CUT + tech.RULES["Vn.b"]
EMITTER_VIA2 = [-CUT_PITCH, 0, CUT_PITCH]
EMITTER_COLUMNS = [0, CUT_PITCH]
# Via4 cuts stand in arrays of more than 3 x 3, so their rows keep the array space (Vn.b1).
ARRAY_PITCH = CUT + tech.RULES["Vn.b1"]
WIDE_SPACE = tech.RULES["Mn.e"]
# the kit's drawing grid
GRID = 5


def terminal_nets(devices):
    return [f"{t}{d + 1}" for d in range(devices) for t in ("C", "B", "E")]


def generate(name, rows, columns, counts):
    """An R x C array of npn13G2 units in common centroid, ringed by dummies and a ptap1 ring.

    Units of device d are joined into nets C{d+1}, B{d+1} and E{d+1}, each carried to a
    Metal3 trunk beside the array and labelled at its top. Each emitter net also has a Metal4
    strap over each of its rows, and the straps meet on a Metal5 bar over a dummy column
    (`emitter_bars`), a low-resistance path beside the trunk. Every dummy has its three
    terminals on VSS. A ptap1 bar runs along every row boundary and round the array, so that
    each unit has a substrate tie on two sides and the dummies tie to the bar above them.
    Returns the laygo2 design and the assignment of the core (bottom row first).
    """
    if len(counts) < 2:
        raise PlacementError("an array needs at least two devices to match")
    assignment = paired_rows(rows, columns, counts)
    unit = templates.npn13g2()
    if tuple(unit.bbox()[1]) != (UNIT_COLUMNS * tech.PITCH, UNIT_ROWS * tech.PITCH):
        raise PlacementError(f"the npn13G2 unit is {unit.bbox()[1]}, not the planned 14 x 15 tracks")
    vias = templates.via_templates()
    placement = tech.placement_grid()
    grids = tech.routing_grids(vias)
    routing = grids["routing_23"]
    design = laygo2.object.database.Design(name=name, libname="virtloop")

    unit_width = UNIT_COLUMNS * tech.PITCH
    unit_height = UNIT_ROWS * tech.PITCH
    total_rows, total_columns = rows + 2, columns + 2
    width, height = total_columns * unit_width, total_rows * unit_height

    def device_at(r, c):
        if 1 <= r <= rows and 1 <= c <= columns:
            return assignment[r - 1][c - 1]
        return None

    # units
    for r in range(total_rows):
        for c in range(total_columns):
            device = device_at(r, c)
            label = f"D{r}_{c}" if device is None else f"Q{device + 1}_{r}_{c}"
            inst = unit.generate(name=label)
            design.place(inst, placement, mn=[c * UNIT_COLUMNS, r * UNIT_ROWS])

    # substrate bars on every row boundary and up both sides
    half = STRAP // 2
    for r in range(total_rows + 1):
        bar = templates.tap("ptap1", width + STRAP, STRAP)
        design.place(bar.generate(name=f"strap{r}"), placement,
                     mn=[-1, (r * unit_height - half) // tech.PITCH])
    segment = unit_height - STRAP
    for c, x in (("left", -half), ("right", width - half)):
        for r in range(total_rows):
            bar = templates.tap("ptap1", STRAP, segment)
            design.place(bar.generate(name=f"ring_{c}{r}"), placement,
                         mn=[x // tech.PITCH, (r * unit_height + half) // tech.PITCH])
        # Metal1 over the whole side, across the joints of the bars
        design.append(Rect(xy=[[x + 200, half - 300], [x + STRAP - 200, height - half + 300]],
                           layer=["Metal1", "drawing"], netname="VSS"))

    # The ring joins the npn13G2 substrate rings, so its outer edge is an npn substrate tie
    # and needs 200 nm of pSD round its active area (npnG2.c) where ptap1 draws 30 nm.
    edge = half + tech.RULES["npnG2.c"]
    inner = half - 100
    for xy in ([[-edge, -edge], [width + edge, -inner]], [[-edge, height + inner], [width + edge, height + edge]],
               [[-edge, -edge], [-inner, height + edge]], [[width + inner, -edge], [width + edge, height + edge]]):
        design.append(Rect(xy=xy, layer=["pSD", "drawing"]))

    # dummies: all three terminals tied by Metal1 to the bar above
    for r in range(total_rows):
        for c in range(total_columns):
            if device_at(r, c) is not None:
                continue
            x0, y0 = c * unit_width, r * unit_height
            design.append(Rect(xy=[[x0 + 2800, y0 + 1890], [x0 + 3500, y0 + unit_height + 100]],
                               layer=["Metal1", "drawing"], netname="VSS"))

    # pick a trunk side for every net: collector and emitter of a pair on one side, bases opposite
    devices = len(counts)
    side_of = {}
    for d in range(devices):
        pair = d // 2
        for t in ("C", "B", "E"):
            side_of[f"{t}{d + 1}"] = (pair + (t == "B")) % 2
    trunk_x = {}
    for s in (0, 1):
        nets = [n for n in terminal_nets(devices) if side_of[n] == s]
        base = TRUNK_MARGIN if s == 0 else (total_columns - 1) * UNIT_COLUMNS + TRUNK_MARGIN
        if len(nets) > UNIT_COLUMNS - 2 * TRUNK_MARGIN + 1:
            raise PlacementError(f"{len(nets)} trunks do not fit over one dummy column")
        for k, net in enumerate(nets):
            trunk_x[net] = base + k
    track_y = {}

    # terminals up to their channel tracks
    spans = {}
    for r in range(1, rows + 1):
        for c in range(1, columns + 1):
            d = device_at(r, c)
            x0, y0 = c * unit_width, r * unit_height
            pair_in_row = sorted({device_at(r, k) for k in range(1, columns + 1)})
            slot = pair_in_row.index(d)
            for terminal, (ux, uy), boundary, tracks in (
                ("C", COLLECTOR, y0 + unit_height, BELOW_TRACKS["C"]),
                ("E", EMITTER, y0 + unit_height, BELOW_TRACKS["E"]),
                ("B", BASE, y0, ABOVE_TRACKS["B"]),
            ):
                net = f"{terminal}{d + 1}"
                x, y = x0 + ux, y0 + uy
                if terminal == "E":
                    design.append(_at(vias["via23"], x, y))
                    _emitter_column(design, x, y, net)
                else:
                    design.append(_at(vias["via123"], x, y))
                ty = boundary + tracks[slot]
                m = x // tech.PITCH
                design.route(routing, mn=[[m, _row(y)], [m, _row(ty)]], via_tag=[False, True])
                spans.setdefault((net, ty), []).append(m)

    # channel tracks out to the trunks
    reach = {}
    for (net, ty), columns_used in spans.items():
        t = trunk_x[net]
        lo, hi = min(columns_used + [t]), max(columns_used + [t])
        design.route(routing, mn=[[lo, _row(ty)], [hi, _row(ty)]])
        design.via(routing, mn=[t, _row(ty)])
        reach.setdefault(net, []).append(ty)

    # trunks, each labelled at its top over the top dummy row
    top = height - unit_height // 2
    for net, ys in reach.items():
        t = trunk_x[net]
        design.route(routing, mn=[[t, _row(min(ys))], [t, _row(top)]])
        x = t * tech.PITCH
        design.append(Pin(xy=[[x - 100, top - 500], [x + 100, top + 100]],
                          layer=["Metal3", "pin"], netname=net))
    design.append(Pin(xy=[[-half + 200, half], [half - 200, height - half]],
                      layer=["Metal1", "pin"], netname="VSS"))

    # emitter straps and bars, in parallel with the channel tracks and trunks
    _emitter_layer(design, device_at, total_rows, total_columns, devices)
    return design, assignment


def _emitter_column(design, x, y, net):
    """Two columns of three Via2 cuts on the emitter, the tap's own via among them, under Metal3.

    A unit of Q4 carries 25 uA at the largest divide point, where one 9 ohm cut alone was 0.9 %
    of I4 at -40 C.
    """
    for dx in EMITTER_COLUMNS:
        for dy in EMITTER_VIA2:
            if dx or dy:
                _cut(design, "Via2", x + dx, y + dy, net)
    _emitter_pad(design, x, y + min(EMITTER_VIA2), y + max(EMITTER_VIA2), net)


def _emitter_pad(design, x, low, high, net):
    """Metal3 over both cut columns from the cut centred at low to the one centred at high."""
    end = CUT // 2 + tech.RULES["Vn.c1"]
    side = CUT // 2 + tech.RULES["Vn.c"]
    design.append(Rect(xy=[[x - side, low - end], [x + max(EMITTER_COLUMNS) + side, high + end]],
                       layer=["Metal3", "drawing"], netname=net))


def emitter_cuts(slot):
    """Centres of the Via3 cuts on the emitter tap of a row's first (0) or second (1) device.

    They are given in nm from the unit's lower edge. The second device takes the lower strap,
    so its cuts stand on the emitter's own Via2 column and its current skips the Metal3 tap. The
    first device's cuts come down from its channel via at the top of its shorter tap.
    """
    low = EMITTER[1]
    high = UNIT_ROWS * tech.PITCH + BELOW_TRACKS["E"][0]
    room = high - low - CUT - WIDE_SPACE - 2 * tech.RULES["Vn.c"]
    count = room // (2 * CUT_PITCH) + 1
    if slot == 1:
        return [low + k * CUT_PITCH for k in range(min(EMITTER_VIA2) // CUT_PITCH, count)]
    return [high - k * CUT_PITCH for k in range(count)]


def emitter_straps():
    """Lower and upper edge of each slot's Metal4 strap, in nm from the row's lower edge.

    A row's two straps and the next row's lower strap share the row's height with the
    wide-metal space between them, and the gap between a row's own straps is centred between
    their cuts. The upper strap reaches into the row above.
    """
    lower = emitter_cuts(1)[-1] + CUT // 2
    upper = emitter_cuts(0)[-1] - CUT // 2
    gap = (lower + upper) // 2 - WIDE_SPACE // 2
    height = UNIT_ROWS * tech.PITCH // 2 - WIDE_SPACE
    return {1: (gap - height, gap), 0: (gap + WIDE_SPACE, gap + WIDE_SPACE + height)}


def emitter_bars(total_columns, devices):
    """x0 and x1 of the Metal5 bar of every emitter net, in nm in the array's frame.

    The bars stand over the dummy columns, E1 beside E4 on the left and E2 beside E3 on the
    right, each side's bars from the outside in by device, so that a cell above can bridge
    E1 to E4 and E2 to E3 with a short Metal5 piece.
    """
    unit_width = UNIT_COLUMNS * tech.PITCH
    width = total_columns * unit_width
    sides = ([], [])
    for d in range(devices):
        sides[(d + d // 2) % 2].append(f"E{d + 1}")
    bars = {}
    for side, nets in enumerate(sides):
        bar = (unit_width - (len(nets) - 1) * WIDE_SPACE) // len(nets) // GRID * GRID
        for k, net in enumerate(nets):
            outer = k * (bar + WIDE_SPACE)
            bars[net] = (outer, outer + bar) if side == 0 else (width - outer - bar, width - outer)
    return bars


def _emitter_layer(design, device_at, total_rows, total_columns, devices):
    unit_width = UNIT_COLUMNS * tech.PITCH
    unit_height = UNIT_ROWS * tech.PITCH
    margin = tech.RULES["Vn.c1"]
    bars = emitter_bars(total_columns, devices)
    straps = emitter_straps()
    drawn = []

    # straps, Via3 on the taps, Via4 under the bars
    for r in range(total_rows):
        units = [(c, device_at(r, c)) for c in range(total_columns)]
        units = [(c, d) for c, d in units if d is not None]
        pair_in_row = sorted({d for _, d in units})
        for d in pair_in_row:
            net = f"E{d + 1}"
            slot = pair_in_row.index(d)
            taps = [c * unit_width + EMITTER[0] for c, unit_device in units if unit_device == d]
            bottom, top = (r * unit_height + y for y in straps[slot])
            left, right = bars[net]
            x0, x1 = min(left, min(taps) - tech.END), max(right, max(taps) + max(EMITTER_COLUMNS) + tech.END)
            design.append(Rect(xy=[[x0, bottom], [x1, top]], layer=["Metal4", "drawing"], netname=net))
            for x in taps:
                cuts = [r * unit_height + y for y in emitter_cuts(slot)]
                for y in cuts:
                    for dx in EMITTER_COLUMNS:
                        _cut(design, "Via3", x + dx, y, net)
                _emitter_pad(design, x, min(cuts), max(cuts), net)
            _cut_array(design, "Via4", [left + margin, bottom + margin, right - margin, top - margin], net)
            drawn.append((bottom, top))

    # bars, each over the height of all straps
    low, high = min(b for b, _ in drawn), max(t for _, t in drawn)
    for net, (left, right) in bars.items():
        design.append(Rect(xy=[[left, low], [right, high]], layer=["Metal5", "drawing"], netname=net))


def _cut(design, layer, x, y, net):
    half = CUT // 2
    design.append(Rect(xy=[[x - half, y - half], [x + half, y + half]], layer=[layer, "drawing"], netname=net))


def _cut_array(design, layer, box, net):
    """Cuts centred in a box, Vn.b apart along x and Vn.b1 apart along y."""
    x0, y0, x1, y1 = box
    centres = []
    for low, high, pitch in ((x0, x1, CUT_PITCH), (y0, y1, ARRAY_PITCH)):
        count = (high - low - CUT) // pitch + 1
        slack = high - low - CUT - (count - 1) * pitch
        start = low + slack // 2 // GRID * GRID + CUT // 2
        centres.append([start + k * pitch for k in range(count)])
    for x in centres[0]:
        for y in centres[1]:
            _cut(design, layer, x, y, net)


def _row(y):
    index, rest = divmod(y - tech.HALF, tech.PITCH)
    if rest:
        raise PlacementError(f"y = {y} nm is off the horizontal tracks")
    return index


def _at(template, x, y):
    inst = template.generate()
    inst.xy = np.array([x, y])
    return inst


def unit_positions(rows, columns):
    """Emitter centres of the core units, in nm, keyed by (row, column) from 1."""
    return {(r, c): (c * UNIT_COLUMNS * tech.PITCH + 3150, r * UNIT_ROWS * tech.PITCH + 3150)
            for r in range(1, rows + 1) for c in range(1, columns + 1)}
