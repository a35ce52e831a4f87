from dataclasses import dataclass, field

import numpy as np
from laygo2.object.physical import Instance, Pin, Rect

from virtloop import tech, templates
from virtloop.primitives.common_centroid import PlacementError

# gate bar over every finger, above the active area of a row that faces up
BAR_POLY = (150, 480)
BAR_CONTACT = (250, 410)
BAR_METAL = (200, 460)
GATE_Y = 330

# taps sit 1.35 um from the devices' active area, in a bar 1 um tall (NBL.a for ntap1)
TAP_GAP = 1350
TAP_HEIGHT = tech.RULES["NBL.a"]

# Three pitches between the boundaries of neighbouring devices let each device's gate bar and
# local Metal2 wires reach 400 nm into the gap, so that a device of one finger still offers a
# column to each of its three terminals.
DEVICE_GAP = 3 * tech.PITCH
REACH = 400

VIA_HALF = tech.RULES["V1.a"] // 2
STRIP_PAD = VIA_HALF + tech.RULES["V1.c"]
STRIP_END = VIA_HALF + tech.RULES["V1.c1"]
ISLAND = 365


@dataclass
class Mos:
    """One PCell of a row: its strips' nets from left to right and one gate net."""
    name: str
    kind: str
    width: int
    length: int
    fingers: int
    strips: list
    gate: str


@dataclass
class Terminal:
    """A point that a Metal3 tap leaves from, on its way to a channel.

    A tap runs at a grid column between x0 and x1, or at `fixed`. `track` names the local
    Metal2 wire that the column must be joined to: (y, x of its strips).
    """
    net: str
    channel: str
    y: int
    x0: int = 0
    x1: int = 0
    fixed: int = None
    via: str = "via23"
    track: tuple = None
    column: int = None


@dataclass
class Block:
    """Shapes, instances and terminals in one frame, moved into place as a whole."""
    boxes: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1, purpose="drawing"):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if x0 == x1 or y0 == y1:
            raise PlacementError(f"empty {layer} box at {x0} {y0}")
        self.boxes.append((layer, purpose, x0, y0, x1, y1))

    def place(self, template, x, y, transform="R0", name=None):
        inst = template.generate(name=name, transform=transform)
        inst.xy = np.array([int(x), int(y)])
        self.instances.append(inst)

    def via(self, name, x, y):
        self.place(VIAS[name], x, y)

    def extent(self, layers=None):
        boxes = [b for b in self.boxes if layers is None or b[0] in layers]
        return (min(b[2] for b in boxes), min(b[3] for b in boxes),
                max(b[4] for b in boxes), max(b[5] for b in boxes))

    def absorb(self, design, dx=0, dy=0):
        """Takes a laygo2 design's elements into the block, its pins as bare metal."""
        for inst in design.instances.values():
            copy = Instance(libname=inst.libname, cellname=inst.cellname, xy=np.asarray(inst.xy) + [dx, dy],
                            shape=inst.shape, pitch=inst.pitch, transform=inst.transform,
                            params=inst.params, pins=None, name=inst.name)
            self.instances.append(copy)
        for rect in design.rects.values():
            xy = np.sort(np.asarray(rect.xy), axis=0)
            xy = xy + np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
            self.box(rect.layer[0], xy[0][0] + dx, xy[0][1] + dy, xy[1][0] + dx, xy[1][1] + dy,
                     rect.layer[1])
        for pin in design.pins.values():
            xy = np.sort(np.asarray(pin.xy), axis=0)
            self.box(pin.layer[0], xy[0][0] + dx, xy[0][1] + dy, xy[1][0] + dx, xy[1][1] + dy)

    def moved(self, dx, dy):
        """Moves everything in the block, terminals too, and returns the block."""
        self.boxes = [(l, p, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for l, p, x0, y0, x1, y1 in self.boxes]
        for inst in self.instances:
            inst.xy = np.asarray(inst.xy) + [dx, dy]
        for t in self.terminals:
            t.y += dy
            t.x0 += dx
            t.x1 += dx
            if t.fixed is not None:
                t.fixed += dx
            if t.track is not None:
                t.track = (t.track[0] + dy, [x + dx for x in t.track[1]])
        self.labels = [(net, layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
                       for net, layer, x0, y0, x1, y1 in self.labels]
        if getattr(self, "tap", None):
            x0, y0, x1, y1 = self.tap
            self.tap = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        return self

    def emit(self, design):
        for layer, purpose, x0, y0, x1, y1 in self.boxes:
            design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose]))
        # names repeat between blocks, so every instance is renamed in order
        for inst in self.instances:
            inst.name = f"{inst.name or inst.cellname}_{len(design.instances)}"
            design.append(inst)
        for net, layer, x0, y0, x1, y1 in self.labels:
            design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net))


VIAS = templates.via_templates()


def grid_up(value):
    return -(-value // tech.PITCH) * tech.PITCH


def strips_of(template):
    found = sorted(b for b in template.kit_boxes[tech.layer("Metal1")] if b[3] - b[1] > b[2] - b[0])
    return [(b[0] + b[2]) // 2 for b in found]


def gates_of(template):
    return sorted((b[0], b[2]) for b in template.kit_boxes[tech.layer("GatPoly")])


def row(devices, channel, supply, flip=False, tap_kind=None, routed=None, tap=True):
    """Draws a row of MOS devices from x = 0 in a frame whose y = 0 is the active bottom.

    The gate bars face the channel, which is above the row, or below it when `flip` is set,
    and the tap bar lies on the other side. Strips on the supply net reach the tap bar on
    Metal1. Every other strip whose net is in `routed` gets a local Metal2 wire and a
    terminal. Returns the block, the active height and the row's right edge.
    """
    block = Block()
    sign = -1 if flip else 1
    tap_kind = tap_kind or ("ntap1" if devices[0].kind == "pmos" else "ptap1")
    x = 0
    tallest = 0
    for device in devices:
        finger = device.width // device.fingers
        template = templates.mos(device.kind, device.width, device.length, device.fingers)
        if len(device.strips) != device.fingers + 1:
            raise PlacementError(f"{device.name}: {len(device.strips)} strip nets for {device.fingers} fingers")
        block.place(template, x, 0, "MX" if flip else "R0", name=device.name)
        right = x + int(template.bbox()[1][0])
        strips = [x + s for s in strips_of(template)]
        gates = [(x + a, x + b) for a, b in gates_of(template)]
        tallest = max(tallest, finger)

        # gate bar, contacts in every gap of 340 nm along the poly
        top = finger
        poly0, poly1 = gates[0][0], gates[-1][1]
        block.box("GatPoly", poly0, sign * (top + BAR_POLY[0]), poly1, sign * (top + BAR_POLY[1]))
        for g0, g1 in gates:
            count = max(1, (g1 - g0 - 140 + tech.RULES["Cnt.b"]) // (tech.RULES["Cnt.a"] + tech.RULES["Cnt.b"]))
            used = count * tech.RULES["Cnt.a"] + (count - 1) * tech.RULES["Cnt.b"]
            cx = (g0 + g1 - used) // 2
            for _ in range(count):
                block.box("Cont", cx, sign * (top + BAR_CONTACT[0]), cx + tech.RULES["Cnt.a"],
                          sign * (top + BAR_CONTACT[1]))
                cx += tech.RULES["Cnt.a"] + tech.RULES["Cnt.b"]
        bar0, bar1 = strips[0] - 80 - REACH, strips[-1] + 80 + REACH
        block.box("Metal1", bar0, sign * (top + BAR_METAL[0]), bar1, sign * (top + BAR_METAL[1]))
        block.terminals.append(Terminal(device.gate, channel, sign * (top + GATE_Y),
                                        x0=bar0 + 145, x1=bar1 - 145, via="via123"))

        # strips: supply down to the tap bar, the rest on local Metal2 wires
        nets = [n for n in dict.fromkeys(device.strips) if n != supply and (routed is None or n in routed)]
        if len(nets) > 2:
            raise PlacementError(f"{device.name}: {len(nets)} routed strip nets do not fit two local wires")
        spare = (finger - 1000) // 3
        levels = [200 + spare, finger - 300 - spare]
        for net, level in zip(nets, levels):
            level = (level // 5) * 5
            xs = [s for s, n in zip(strips, device.strips) if n == net]
            for s in xs:
                block.box("Metal1", s - STRIP_PAD, sign * (level - STRIP_END), s + STRIP_PAD,
                          sign * (level + STRIP_END))
                block.via("via12", s, sign * level)
            block.terminals.append(Terminal(net, channel, sign * level, x0=strips[0] - REACH,
                                            x1=strips[-1] + REACH, track=(sign * level, xs)))
        for s, net in zip(strips, device.strips):
            if net == supply:
                block.box("Metal1", s - 80, 0, s + 80, -sign * TAP_GAP - sign * 100)
        x = right + DEVICE_GAP

    right = x - DEVICE_GAP
    # tap bar along the whole row
    tap_y = -TAP_GAP - TAP_HEIGHT if not flip else TAP_GAP
    block.tap = (0, tap_y, grid_up(right), tap_y + TAP_HEIGHT)
    if tap:
        block.place(templates.tap(tap_kind, grid_up(right), TAP_HEIGHT), 0, tap_y, name=f"tap_{channel}")
        block.box("Metal1", 0, tap_y + 30, grid_up(right), tap_y + TAP_HEIGHT - 30)

    # thick oxide, and for pmos the implant, over the whole row
    kind = devices[0].kind
    low, high = (-620, tallest + 620) if not flip else (-tallest - 620, 620)
    block.box("ThickGateOx", -620, low, right + 620, high)
    if kind == "pmos":
        block.box("pSD", -180, min(sign * -400, sign * (tallest + 400)), right + 180,
                  max(sign * -400, sign * (tallest + 400)))
    block.height = tallest
    block.right = right
    block.kind = kind
    return block
