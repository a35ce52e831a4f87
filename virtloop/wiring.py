import functools
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from virtloop import command, kit, schematic, tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
ITF = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"

# only the base and emitter paths set a loop junction's V_BE
TERMINALS = ("B", "E")
HBT = "npn13G2"
LABELS = (63, 0)


class WiringError(ValueError):
    pass


def kit_resistance(path=None):
    """Sheet resistance of each metal in ohm per square and of one cut of each via level in ohm."""
    path = Path(path) if path else kit.path(ITF)
    if not path.is_file():
        raise WiringError(f"{path}: the kit's interconnect file is missing")
    text = path.read_text()
    sheet = {name: float(value) for name, value in
             re.findall(r"^\s*CONDUCTOR\s+(\S+)\s*\{[^}]*\bRPSQ=([0-9.eE+-]+)", text, re.M)}
    cut = {name: float(value) for name, value in
           re.findall(r"^\s*VIA\s+(\S+)\s*\{[^}]*\bRPV=([0-9.eE+-]+)", text, re.M)}
    missing = [m for m in METALS if m not in sheet] + [c for c in CUTS if c not in cut]
    if missing:
        raise WiringError(f"{path} gives no resistance for {', '.join(missing)}")
    return sheet, cut


@dataclass
class Unit:
    row: int
    column: int
    points: dict
    device: int = None
    nets: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"Q{self.device + 1}_{self.row}_{self.column}"


@dataclass
class Slab:
    layer: str
    box: db.Box
    ports: list = field(default_factory=list)

    def along(self, x, y):
        return x if self.box.width() >= self.box.height() else y

    def across(self):
        return min(self.box.width(), self.box.height())


class Layout:
    """A flattened GDS with its metal connectivity and the units of its hbt array."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise WiringError(f"{path}: no such layout")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise WiringError(f"{path} can't be read: {error}") from None
        top = self.layout.top_cells()
        if len(top) != 1:
            raise WiringError(f"{path} has {len(top)} top cells, not one")
        self.top = top[0]
        self.units, self.box = self._array()
        self.top.flatten(-1, True)

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {name: self.l2n.make_layer(self.layout.layer(*tech.layer(name)), name)
                       for name in METALS + CUTS}
        for metal in METALS:
            self.l2n.connect(self.layers[metal])
        for lower, via, upper in zip(METALS, CUTS, METALS[1:]):
            self.l2n.connect(self.layers[lower], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[upper])
        self.l2n.extract_netlist()
        self.labels = self._labels()

    def _array(self):
        """The npn13G2 units on the largest full grid of the top cell, indexed from its lower left."""
        placed = []
        for inst in self.top.each_inst():
            if inst.cell.name != HBT:
                continue
            points = {}
            for shape in inst.cell.shapes(self.layout.layer(*LABELS)).each():
                if shape.is_text() and shape.text_string in ("C", "B", "E"):
                    p = inst.trans * db.Point(shape.text_pos.x, shape.text_pos.y)
                    points[shape.text_string] = (p.x, p.y)
            if len(points) != 3:
                raise WiringError(f"{self.path}: the {HBT} cell labels {sorted(points)}, not C, B and E")
            placed.append(((inst.trans.disp.x, inst.trans.disp.y), points))
        if not placed:
            raise WiringError(f"{self.path} holds no {HBT} unit")
        xs = sorted({p[0] for p, _ in placed})
        ys = sorted({p[1] for p, _ in placed})
        pitch_x = min((b - a for a, b in zip(xs, xs[1:])), default=None)
        pitch_y = min((b - a for a, b in zip(ys, ys[1:])), default=None)
        if not pitch_x or not pitch_y:
            raise WiringError(f"{self.path}: the {HBT} units form no array")

        # grow the array from each unit over its four neighbours at the pitch
        where = {p: points for p, points in placed}
        seen, best = set(), []
        for start in where:
            if start in seen:
                continue
            group, stack = [], [start]
            seen.add(start)
            while stack:
                x, y = stack.pop()
                group.append((x, y))
                for step in ((pitch_x, 0), (-pitch_x, 0), (0, pitch_y), (0, -pitch_y)):
                    nxt = (x + step[0], y + step[1])
                    if nxt in where and nxt not in seen:
                        seen.add(nxt)
                        stack.append(nxt)
            if len(group) > len(best):
                best = group
        x0, y0 = min(p[0] for p in best), min(p[1] for p in best)
        columns = (max(p[0] for p in best) - x0) // pitch_x + 1
        rows = (max(p[1] for p in best) - y0) // pitch_y + 1
        if len(best) != rows * columns:
            raise WiringError(f"{self.path}: the {HBT} array of {rows} x {columns} places misses units")
        units = [Unit((y - y0) // pitch_y, (x - x0) // pitch_x, where[(x, y)]) for x, y in best]
        box = db.Box(x0 - pitch_x // 2, y0 - pitch_y // 2,
                     x0 + (columns - 1) * pitch_x + pitch_x // 2, y0 + (rows - 1) * pitch_y + pitch_y // 2)
        return sorted(units, key=lambda u: (u.row, u.column)), box

    def _labels(self):
        labels = defaultdict(list)
        for metal in METALS:
            index = self.layout.find_layer(*tech.layer(metal, "pin")) if "pin" in tech.LAYERS[metal] else None
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    net = self.net_at(metal, shape.text_pos.x, shape.text_pos.y)
                    if net is not None:
                        labels[net.cluster_id].append((shape.text_string, metal, shape.text_pos))
        return labels

    def net_at(self, layer, x, y):
        return self.l2n.probe_net(self.layers[layer], db.Point(x, y))

    def loop_units(self):
        """Units whose base and emitter are apart; a dummy has all three terminals on one net."""
        loop = []
        for unit in self.units:
            for terminal, (x, y) in unit.points.items():
                net = self.net_at("Metal1", x, y)
                unit.nets[terminal] = net.cluster_id if net is not None else None
            if unit.nets["B"] is None or unit.nets["B"] != unit.nets["E"]:
                loop.append(unit)
        return loop

    def region(self, cluster, layer):
        net = self.l2n.netlist().circuit_by_name(self.top.name).net_by_cluster_id(cluster)
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()


def assign_by_labels(layout, units, devices):
    """Device of each unit from the pin labels C1, B1, E1, ... on its nets (a primitive's GDS)."""
    for unit in units:
        found = {}
        for terminal in ("E", "B", "C"):
            texts = {text for text, _, _ in layout.labels.get(unit.nets[terminal], [])
                     if re.fullmatch(rf"{terminal}\d+", text)}
            found[terminal] = texts
        named = set().union(*({int(t[1:]) - 1 for t in texts} for texts in found.values()))
        if len(named) != 1:
            raise WiringError(f"{layout.path}: the unit at row {unit.row}, column {unit.column} reaches "
                              f"the pins {sorted(set().union(*found.values())) or 'of no device'}")
        unit.device = named.pop()
        missing = [t for t in TERMINALS if not found[t]]
        if missing:
            raise WiringError(f"{layout.path}: unit {unit.name} reaches no pin from its "
                              f"{' and '.join(missing)} terminal")
    if sorted({u.device for u in units}) != list(range(devices)):
        raise WiringError(f"{layout.path}: units of devices {sorted({u.device + 1 for u in units})}, "
                          f"not 1 to {devices}")


def assign_by_primitive(units, reference, path):
    """Device of each unit from the unit at the same row and column of the primitive's own array."""
    known = {(u.row, u.column): u.device for u in reference}
    for unit in units:
        if (unit.row, unit.column) not in known:
            raise WiringError(f"the unit at row {unit.row}, column {unit.column} is a dummy in "
                              f"{path} but not in this layout")
        unit.device = known[(unit.row, unit.column)]
    if len(known) != len(units):
        raise WiringError(f"{len(units)} loop units here, {len(known)} in {path}")


class Network:
    """Resistors of one net inside the array's box, from its units' terminals to the net's ties.

    A tie is where a wire of the net leaves the box, or a pin label of the net inside it. Each
    metal is cut into rectangles, each taken as a wire along its longer side, and each via level
    between two rectangles as its cut resistance divided by the number of cuts.
    """

    TIE = 0

    def __init__(self, layout, cluster, terminals, sheet, cut):
        self.layout = layout
        self.parent = [0]
        self.edges = []
        self.terminals = {}
        box = layout.box
        inside = db.Region(box)
        slabs = {}
        for metal in METALS:
            full = layout.region(cluster, metal)
            pieces = []
            for polygon in (full & inside).decompose_trapezoids_to_region(0).each():
                if not polygon.is_box():
                    raise WiringError(f"{layout.path}: a {metal} shape at {polygon.bbox()} is not rectilinear")
                pieces.append(Slab(metal, polygon.bbox()))
            slabs[metal] = pieces
            self._join(pieces)
            self._ties(pieces, full, box)
        for label, metal, point in layout.labels.get(cluster, []):
            slab = self._find(slabs[metal], point.x, point.y)
            if slab is not None:
                slab.ports.append((slab.along(point.x, point.y), self.TIE))
        for lower, via, upper in zip(METALS, CUTS, METALS[1:]):
            groups = defaultdict(list)
            for polygon in (layout.region(cluster, via) & inside).each():
                c = polygon.bbox().center()
                below, above = self._find(slabs[lower], c.x, c.y), self._find(slabs[upper], c.x, c.y)
                if below is None or above is None:
                    raise WiringError(f"{layout.path}: a {via} cut at ({c.x}, {c.y}) nm has no "
                                      f"{lower if below is None else upper} on its net")
                groups[(id(below), id(above))].append((below, above, c))
            for group in groups.values():
                below, above = group[0][:2]
                x = round(sum(c.x for _, _, c in group) / len(group))
                y = round(sum(c.y for _, _, c in group) / len(group))
                a, b = self._node(), self._node()
                below.ports.append((below.along(x, y), a))
                above.ports.append((above.along(x, y), b))
                self.edges.append((a, b, cut[via] / len(group)))
        for key, (x, y) in terminals.items():
            slab = self._find(slabs["Metal1"], x, y)
            if slab is None:
                raise WiringError(f"{layout.path}: {key[0]} has no Metal1 at its {key[1]} terminal")
            node = self._node()
            slab.ports.append((slab.along(x, y), node))
            self.terminals[key] = node
        for pieces in slabs.values():
            for slab in pieces:
                self._wire(slab, sheet[slab.layer])

    def _node(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def _union(self, a, b):
        a, b = self.root(a), self.root(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    @staticmethod
    def _find(pieces, x, y):
        for slab in pieces:
            if slab.box.contains(db.Point(x, y)):
                return slab
        return None

    def _join(self, pieces):
        """A node at the middle of every edge that two rectangles of one metal share."""
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                shared = a.box & b.box
                if shared.empty() or (shared.width() == 0 and shared.height() == 0):
                    continue
                c = shared.center()
                node = self._node()
                a.ports.append((a.along(c.x, c.y), node))
                b.ports.append((b.along(c.x, c.y), node))

    def _ties(self, pieces, full, box):
        for slab in pieces:
            b = slab.box
            for edge, outside in (
                (b.left == box.left, db.Box(box.left - 1, b.bottom, box.left, b.top)),
                (b.right == box.right, db.Box(box.right, b.bottom, box.right + 1, b.top)),
                (b.bottom == box.bottom, db.Box(b.left, box.bottom - 1, b.right, box.bottom)),
                (b.top == box.top, db.Box(b.left, box.top, b.right, box.top + 1)),
            ):
                if edge and not (full & db.Region(outside)).is_empty():
                    c = outside.center()
                    slab.ports.append((slab.along(c.x, c.y), self.TIE))

    def _wire(self, slab, sheet):
        ports = sorted(slab.ports)
        for (p, a), (q, b) in zip(ports, ports[1:]):
            if q == p:
                self._union(a, b)
            else:
                self.edges.append((a, b, sheet * (q - p) / slab.across()))

    @functools.cached_property
    def resistors(self):
        """Edges between merged nodes, with the nodes that no terminal or tie needs taken out."""
        edges = defaultdict(float)
        for a, b, ohms in self.edges:
            a, b = self.root(a), self.root(b)
            if a == b:
                continue
            key = (min(a, b), max(a, b))
            edges[key] = 1 / (1 / edges[key] + 1 / ohms) if key in edges else ohms
        keep = {self.root(n) for n in self.terminals.values()} | {self.root(self.TIE)}

        # cut dead ends, then join chains of two resistors
        changed = True
        while changed:
            changed = False
            degree = defaultdict(list)
            for key in edges:
                degree[key[0]].append(key)
                degree[key[1]].append(key)
            for node, touching in degree.items():
                if node in keep:
                    continue
                if len(touching) == 1:
                    del edges[touching[0]]
                    changed = True
                    break
                if len(touching) == 2:
                    (a0, a1), (b0, b1) = touching
                    ends = [a0 if a1 == node else a1, b0 if b1 == node else b1]
                    ohms = edges.pop(touching[0]) + edges.pop(touching[1])
                    if ends[0] != ends[1]:
                        key = (min(ends), max(ends))
                        edges[key] = 1 / (1 / edges[key] + 1 / ohms) if key in edges else ohms
                    changed = True
                    break
        return dict(edges)

    def resistance(self):
        """Resistance from each terminal to the ties, every other terminal left open."""
        edges = self.resistors
        tie = self.root(self.TIE)
        reached, stack = {tie}, [tie]
        neighbours = defaultdict(list)
        for a, b in edges:
            neighbours[a].append(b)
            neighbours[b].append(a)
        while stack:
            for nxt in neighbours[stack.pop()]:
                if nxt not in reached:
                    reached.add(nxt)
                    stack.append(nxt)
        for key, node in self.terminals.items():
            if self.root(node) not in reached:
                raise WiringError(f"{self.layout.path}: unit {key[0]} has no path from its "
                                  f"{key[1]} terminal to where its junction's units meet")
        order = sorted(n for n in reached if n != tie)
        index = {n: k for k, n in enumerate(order)}
        conductance = np.zeros((len(order), len(order)))
        for (a, b), ohms in edges.items():
            if a not in reached:
                continue
            for p, q in ((a, b), (b, a)):
                if p != tie:
                    conductance[index[p], index[p]] += 1 / ohms
                    if q != tie:
                        conductance[index[p], index[q]] -= 1 / ohms
        keys = list(self.terminals)
        columns = [index[self.root(self.terminals[k])] for k in keys]
        drive = np.zeros((len(order), len(keys)))
        for j, row in enumerate(columns):
            drive[row, j] = 1.0
        volts = np.linalg.solve(conductance, drive)
        return {k: float(volts[row, j]) for j, (k, row) in enumerate(zip(keys, columns))}


@dataclass
class Count:
    layout: Layout
    units: list
    networks: dict
    ohms: dict

    def worst(self):
        """Least and greatest resistance of each device's base and emitter, with the unit."""
        spread = {}
        for unit in self.units:
            for terminal in TERMINALS:
                key = (unit.device, terminal)
                value = self.ohms[(unit.name, terminal)]
                low, high = spread.get(key, ((None, float("inf")), (None, float("-inf"))))
                spread[key] = (min(low, (unit.name, value), key=lambda v: v[1]),
                               max(high, (unit.name, value), key=lambda v: v[1]))
        return spread


def count(path, primitive=None, devices=4):
    """Counts the base and emitter resistance of every loop unit of the hbt array in a GDS.

    A primitive's own GDS names each unit's device by its pin labels; a cell that holds the
    array names them through the primitive's GDS, unit by unit at the same place.
    """
    sheet, cut = kit_resistance()
    layout = Layout(path)
    units = layout.loop_units()
    if primitive is None:
        assign_by_labels(layout, units, devices)
    else:
        reference = Layout(primitive)
        reference_units = reference.loop_units()
        assign_by_labels(reference, reference_units, devices)
        assign_by_primitive(units, reference_units, reference.path)
    for unit in units:
        for terminal in ("B", "E"):
            if unit.nets[terminal] is None:
                raise WiringError(f"{path}: unit {unit.name} has no Metal1 net at its {terminal} terminal")

    # every unit of a device on one net
    for d in range(devices):
        for terminal in TERMINALS:
            nets = defaultdict(list)
            for unit in units:
                if unit.device == d:
                    nets[unit.nets[terminal]].append(unit.name)
            if len(nets) != 1:
                lone = min(nets.values(), key=len)
                raise WiringError(f"{path}: unit {lone[0]} has its {terminal} terminal apart from the "
                                  f"other units of Q{d + 1}")

    networks, ohms = {}, {}
    by_cluster = defaultdict(dict)
    for unit in units:
        for terminal in TERMINALS:
            by_cluster[unit.nets[terminal]][(unit.name, terminal)] = unit.points[terminal]
    for cluster, terminals in by_cluster.items():
        network = Network(layout, cluster, terminals, sheet, cut)
        networks[cluster] = network
        ohms.update(network.resistance())
    return Count(layout, units, networks, ohms)


def read_netlist(text):
    """Lines of a SPICE netlist with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise WiringError("the netlist begins with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def annotate(extracted, result, nodes, cell):
    """The extracted netlist with every loop unit's base and emitter wired through its network.

    `nodes` gives the schematic's net of each device's C, B and E. Units are matched to the
    netlist's npn13G2 instances of the same three nets, one to one in the netlist's order.
    """
    lines = read_netlist(extracted)
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I)), None)
    end = next((k for k, line in enumerate(lines) if k > (start or 0) and line.lower().startswith(".ends")), None)
    if start is None or end is None:
        raise WiringError(f"the extracted netlist holds no whole subcircuit {cell}")
    used, spelled = set(), {}
    instances = defaultdict(list)
    for k in range(start + 1, end):
        tokens = lines[k].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        for t in tokens[1:]:
            if "=" not in t:
                used.add(t.lower())
                spelled.setdefault(t.lower(), t)
        words = [t for t in tokens if "=" not in t]
        if tokens[0][0] in "Xx" and len(words) >= 6 and words[-1].lower() == HBT.lower():
            instances[tuple(w.lower() for w in words[1:4])].append(k)
        elif tokens[0][0] in "Xx" and any(t.lower() == HBT.lower() for t in tokens):
            raise WiringError(f"line {k + 1} of the extracted netlist is an {HBT} that can't be read: {lines[k]}")

    units_of = defaultdict(list)
    for unit in result.units:
        units_of[unit.device].append(unit)

    # one node per unit terminal, in the netlist's spelling of its net
    renamed, net_of = {}, {}
    for device, units in sorted(units_of.items()):
        key = tuple(n.lower() for n in nodes[device])
        found = instances.get(key, [])
        if len(found) != len(units):
            raise WiringError(f"the extracted netlist has {len(found)} {HBT} on {' '.join(key)} for "
                              f"Q{device + 1}, the layout {len(units)}")
        for unit, line in zip(sorted(units, key=lambda u: (u.row, u.column)), found):
            tokens = lines[line].split()
            for position, terminal in ((2, "B"), (3, "E")):
                node = f"{spelled[key[position - 1]]}_{unit.name.lower()}"
                if node.lower() in used:
                    raise WiringError(f"the node {node} is in the extracted netlist already")
                tokens[position] = node
                renamed[(unit.name, terminal)] = node
                net_of[(unit.name, terminal)] = spelled[key[position - 1]]
            lines[line] = " ".join(tokens)

    added = []
    count_r = 0
    for cluster, network in result.networks.items():
        keys = list(network.terminals)
        net = {net_of[k] for k in keys}
        if len(net) != 1:
            raise WiringError(f"one network of the layout joins the nets {sorted(net)}")
        net = net.pop()
        names = {network.root(network.TIE): net}
        for k in keys:
            root = network.root(network.terminals[k])
            if root in names:
                raise WiringError(f"the terminals of {k[0]} and another unit touch in the layout")
            names[root] = renamed[k]
        for (a, b), ohms in sorted(network.resistors.items()):
            for n in (a, b):
                if n not in names:
                    names[n] = f"{net}_w{n}"
                    if names[n].lower() in used:
                        raise WiringError(f"the node {names[n]} is in the extracted netlist already")
            count_r += 1
            added.append(f"Rwire{count_r} {names[a]} {names[b]} {ohms:.5g}")
    return lines[:end] + added + lines[end:], count_r


def loop_nodes(netlist, cell, primitive):
    """Each device's C, B and E in the cell's schematic, from its instance of the primitive."""
    sch = schematic.read(netlist / f"{cell}.spice", cell)
    ports = schematic.read(netlist / f"{primitive}.spice", primitive).ports
    found = [d for d in sch.devices if d.model == primitive]
    if len(found) != 1:
        raise WiringError(f"{cell} has {len(found)} instances of {primitive}, not one")
    pins = dict(zip(ports, found[0].nodes))
    devices = len([p for p in ports if re.fullmatch(r"E\d+", p)])
    return {d: [pins[f"{t}{d + 1}"] for t in ("C", "B", "E")] for d in range(devices)}


def table(result):
    rows = ["| Device | Path | Least (unit, ohm) | Greatest (unit, ohm) |", "|---|---|---|---|"]
    for (device, terminal), (low, high) in sorted(result.worst().items()):
        path = {"B": "base", "E": "emitter"}[terminal]
        rows.append(f"| Q{device + 1} | {path} | {low[0]}, {low[1]:.2f} | {high[0]}, {high[1]:.2f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = command.Parser(
        prog="python -m virtloop.wiring",
        description="Count the base and emitter resistance of every loop unit from a built GDS, "
                    "and write the extracted netlist with those wires.")
    parser.add_argument("layout", type=Path, help="the GDS of the cell or of the hbt array itself")
    parser.add_argument("--primitive", type=Path, help="the GDS of the hbt array that the cell holds")
    parser.add_argument("--extracted", type=Path, help="signoff's extracted netlist of the cell")
    parser.add_argument("--schematic", type=Path, default=Path("netlist"), help="folder of the schematics")
    parser.add_argument("--out", type=Path, help="the wired netlist to write")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)
    with command.reported("wiring", args.debug):
        result = count(args.layout, args.primitive)
        print(table(result))
        if args.out:
            if not args.extracted:
                raise WiringError("--out needs --extracted")
            cell = args.layout.stem
            nodes = loop_nodes(args.schematic, cell, args.primitive.stem if args.primitive else cell)
            if not args.extracted.is_file():
                raise WiringError(f"{args.extracted}: no such extracted netlist")
            lines, resistors = annotate(args.extracted.read_text(), result, nodes, cell)
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text("\n".join(lines) + "\n")
            print(f"wrote {args.out} with {resistors} resistors of wiring")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
