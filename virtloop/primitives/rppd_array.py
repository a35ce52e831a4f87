from dataclasses import dataclass

import laygo2
import numpy as np
from laygo2.object.physical import Pin, Rect

from virtloop import tech, templates
from virtloop.primitives import guard_ring
from virtloop.primitives.common_centroid import PlacementError

# the kit's drawing grid; a width of whole 10 nm steps keeps a unit's centre on it
GRID = 5
# the PCell's smallest w and l (rppd_minW, rppd_minL)
SMALLEST = 500
# each unit's Metal1 head is 300 nm tall, and its centre lies 280 nm past the body's end
HEAD = 280
# The PCell's SalBlock overhangs the body by 200 nm on each side, and neighbouring blocks keep
# Sal.b apart, so bodies stand at least this far apart before the pitch is rounded to the grid.
GAP = 2 * 200 + tech.RULES["Sal.b"]
# from the outer dummies' bodies to the box that the ring encloses
MARGIN = 2 * tech.PITCH
# a port's Metal3 pin past the last track of its side
PORT = 600

CONNECTIONS = ("series", "parallel")
PORTS = ("A1", "A2", "B1", "B2")


@dataclass
class Unit:
    """One placed rppd: its device ("A", "B" or "dummy"), the x of its body's left edge and its two end nets."""
    device: str
    x: int
    bottom: str
    top: str


def interleaved(a, b):
    """A and B units in a row that reads the same from both ends, so both share the row's centre.

    The fewer of the two is spread evenly over each half. A row of odd length puts the odd
    count's unit at its centre, so counts that are both odd have no common centroid.
    """
    if a < 1 or b < 1:
        raise PlacementError(f"resistors of {a} and {b} units; each needs at least one")
    if a % 2 and b % 2:
        raise PlacementError(f"{a} and {b} units are both odd, so one unit of each would need the row's centre "
                             "and the two resistors can't share a centroid")
    half = (a + b) // 2
    few, many = ("A", "B") if a // 2 <= b // 2 else ("B", "A")
    count = (a if few == "A" else b) // 2
    left = [many] * half
    for k in range(count):
        left[(2 * k + 1) * half // (2 * count)] = few
    centre = ["A"] if a % 2 else ["B"] if b % 2 else []
    return left + centre + left[::-1]


def connect(pattern, connection):
    """The end nets of each unit, bottom and top, dummies included, in the order of the row.

    In series, each resistor's units form one chain in the order of the row, joined at the top
    and bottom in turn, from port 1 at the bottom of its first unit. Internal nets are NA1, NA2
    and so on. In parallel, every unit runs from port 1 at its bottom to port 2 at its top.
    """
    if connection not in CONNECTIONS:
        raise PlacementError(f"no connection {connection!r}; units are joined in series or parallel")
    row = ["dummy"] + pattern + ["dummy"]
    ends = []
    seen = {"A": 0, "B": 0}
    total = {"A": pattern.count("A"), "B": pattern.count("B")}
    for device in row:
        if device == "dummy":
            ends.append(("VSS", "VSS"))
            continue
        k = seen[device]
        seen[device] += 1
        if connection == "parallel":
            ends.append((f"{device}1", f"{device}2"))
            continue
        before = f"{device}1" if k == 0 else f"N{device}{k}"
        after = f"{device}2" if k == total[device] - 1 else f"N{device}{k + 1}"
        # the chain enters unit k at the bottom when k is even, at the top when it is odd
        ends.append((before, after) if k % 2 == 0 else (after, before))
    return row, ends


def check_size(width, length):
    for side, value in (("width", width), ("length", length)):
        if value < SMALLEST:
            raise PlacementError(f"a unit {side} of {value} nm is below the kit's {SMALLEST} nm")
    if width % (2 * GRID) or length % GRID:
        raise PlacementError(f"a unit of {width} x {length} nm is off the kit's {GRID} nm grid; the width takes "
                             f"whole {2 * GRID} nm steps, so that the unit's centre is on the grid")


def unit_template(width, length):
    params = {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "b": 0}
    return templates.PCellTemplate(f"rppd_{width}_{length}", "rppd", params, boundary_layers=["GatPoly"],
                                   pin_layers=["Metal1"], pin_names=[["bottom", "top"]])


def tracks(spans):
    """Left-edge packing of column spans onto tracks; returns the track index of each net."""
    ends = []
    index = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for k, end in enumerate(ends):
            if end < low:
                ends[k] = high
                index[net] = k
                break
        else:
            index[net] = len(ends)
            ends.append(high)
    return index


def generate(name, a, b, connection, width, length):
    """Resistors A of a units and B of b units of rppd, interleaved in one row with a dummy at each end.

    Each unit is w x l nm, upright, with its ends on Metal1 heads. Every end goes up or down on
    Metal3 to its net's Metal2 track above or below the row, and a port's Metal3 runs on past
    the tracks to its pin. The dummies' ends and every unit's body terminal are on VSS, which is
    a ptap1 ring round the row. Returns the laygo2 design and the row's units.
    """
    check_size(width, length)
    pattern = interleaved(a, b)
    row, ends = connect(pattern, connection)
    template = unit_template(width, length)
    pitch = -(-(width + GAP) // tech.PITCH) * tech.PITCH
    placement = tech.placement_grid()
    vias = templates.via_templates()
    routing = tech.routing_grids(vias)["routing_23"]
    design = laygo2.object.database.Design(name=name, libname="virtloop")

    # units, each body's lower left corner on the grid
    left, bottom = template.offset
    units = []
    for k, (device, (low, high)) in enumerate(zip(row, ends)):
        x = k * pitch
        inst = template.generate(name=f"R{device[0].upper()}{k}" if device != "dummy" else f"D{k}")
        design.place(inst, placement, mn=[(x - left) // tech.PITCH, (-bottom) // tech.PITCH])
        units.append(Unit(device, x, low, high))

    # the grid column through each unit's head, where its via stands
    pad = vias["via123"].pads[0][0]
    offset = (width // 2) // tech.PITCH * tech.PITCH
    if offset - pad < 20 or offset + pad > width - 20:
        offset += tech.PITCH
    if offset - pad < 20 or offset + pad > width - 20:
        raise PlacementError(f"a unit {width} nm wide holds no via on a grid column within its head")

    # tracks of each side, packed from the row outwards
    heads = {"bottom": -HEAD, "top": length + HEAD}
    first = {"bottom": _track_below(-HEAD - tech.PITCH), "top": _track_above(length + HEAD + tech.PITCH)}
    step = {"bottom": -1, "top": 1}
    ports = {}
    track_y = {}
    outer = {}
    for side in ("bottom", "top"):
        members = {}
        for k, unit in enumerate(units):
            net = getattr(unit, side)
            if unit.device != "dummy":
                members.setdefault(net, []).append(k)
        shared = {net: (min(ks), max(ks)) for net, ks in members.items() if len(ks) > 1}
        index = tracks(shared)
        for net, k in index.items():
            track_y[side, net] = first[side] + step[side] * k * tech.PITCH
        count = max(index.values(), default=-1) + 1
        outer[side] = first[side] + step[side] * count * tech.PITCH
        for net in members:
            if net in PORTS:
                ports[net] = side

    def box(layer, x0, y0, x1, y1, net=None):
        design.append(Rect(xy=[[x0, min(y0, y1)], [x1, max(y0, y1)]], layer=[layer, "drawing"], netname=net))

    def via(template, x, y):
        inst = vias[template].generate()
        inst.xy = np.array([x, y])
        design.append(inst)

    # ends up and down to their tracks, ports on to their pins
    half = tech.WIRE["Metal3"] // 2
    for k, unit in enumerate(units):
        if unit.device == "dummy":
            continue
        x = unit.x + offset
        for side in ("bottom", "top"):
            net = getattr(unit, side)
            y = heads[side]
            reach = []
            if (side, net) in track_y:
                reach.append(track_y[side, net])
            if ports.get(net) == side and _first_of(units, side, net) == k:
                reach.append(outer[side] + step[side] * PORT)
            if not reach:
                continue
            via("via123", x, y)
            far = max(reach, key=lambda v: abs(v - y))
            box("Metal3", x - half, y - step[side] * tech.END, x + half, far, net)
            for ty in reach:
                if (side, net) in track_y and ty == track_y[side, net]:
                    via("via23", x, ty)
            if ports.get(net) == side and _first_of(units, side, net) == k:
                design.append(Pin(xy=[[x - half, far - step[side] * PORT], [x + half, far]] if side == "top"
                                  else [[x - half, far], [x + half, far + PORT]],
                                  layer=["Metal3", "pin"], netname=net))

    # tracks between the columns that they join
    for (side, net), y in track_y.items():
        columns = [(units[k].x + offset) // tech.PITCH for k in range(len(units))
                   if units[k].device != "dummy" and getattr(units[k], side) == net]
        row_index = _row(y)
        design.route(routing, mn=[[min(columns), row_index], [max(columns), row_index]])

    # box round the row and its tracks, and the ptap1 ring round the box
    span = (len(units) - 1) * pitch + width
    low = outer["bottom"] - PORT - tech.PITCH
    high = outer["top"] + PORT + tech.PITCH
    enclosed = (-MARGIN, _grid_below(low), span + MARGIN, _grid_above(high))
    x0, y0, ring_width, ring_height = guard_ring.around(design, enclosed, "p")

    # the dummies' heads join the side bars on Metal1
    for unit, bar in ((units[0], x0 + guard_ring.INSET), (units[-1], x0 + ring_width - guard_ring.INSET)):
        for y in heads.values():
            x_from, x_to = sorted((bar, unit.x + width // 2))
            box("Metal1", x_from, y - 150, x_to, y + 150, "VSS")
    return design, units


def _first_of(units, side, net):
    return next(k for k, u in enumerate(units) if u.device != "dummy" and getattr(u, side) == net)


def _row(y):
    index, rest = divmod(y - tech.HALF, tech.PITCH)
    if rest:
        raise PlacementError(f"y = {y} nm is off the horizontal tracks")
    return index


def _track_below(y):
    return (y - tech.HALF) // tech.PITCH * tech.PITCH + tech.HALF


def _track_above(y):
    return -((tech.HALF - y) // tech.PITCH) * tech.PITCH + tech.HALF


def _grid_below(y):
    return y // tech.PITCH * tech.PITCH


def _grid_above(y):
    return -(-y // tech.PITCH) * tech.PITCH


def centroids(units, width, length):
    """The centre of the bodies of each resistor, in nm in the cell's frame."""
    result = {}
    for device in ("A", "B"):
        xs = [u.x + width / 2 for u in units if u.device == device]
        result[device] = (sum(xs) / len(xs), length / 2)
    return result
