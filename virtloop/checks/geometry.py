import math
import sys
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import klayout.db as db

from virtloop import command, tech

LIMIT_NM = 5.0

DEVICES = {"npn13G2": "npn", "pmosHV": "mos", "nmosHV": "mos", "cmim": "mim", "rppd": "res"}
TAPS = ("ptap1", "ntap1")
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1")}


class GeometryError(Exception):
    pass


@dataclass
class Device:
    kind: str
    variant: str
    core: db.Region
    centre: tuple
    pins: list
    nets: frozenset = frozenset()


@dataclass
class Group:
    kind: str
    variant: str
    nets: frozenset
    names: list
    devices: list

    @property
    def centroid(self):
        xs = [d.centre[0] for d in self.devices]
        ys = [d.centre[1] for d in self.devices]
        return (sum(xs) / len(xs), sum(ys) / len(ys))


@dataclass
class Measurement:
    path: Path
    cell: str = "-"
    devices: list = field(default_factory=list)
    holes: int = 0
    inside: int = 0
    groups: list = field(default_factory=list)
    greatest: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def compare(centroids, limit=LIMIT_NM):
    """Greatest distance in nm between any two of the named centroids, and a failure message if it passes limit."""
    greatest, worst, past = 0.0, None, 0
    for (a, pa), (b, pb) in combinations(centroids.items(), 2):
        distance = math.hypot(pa[0] - pb[0], pa[1] - pb[1])
        past += distance > limit
        if worst is None or distance > greatest:
            greatest, worst = distance, ((a, pa), (b, pb))
    if greatest <= limit:
        return greatest, None
    (a, pa), (b, pb) = worst
    pairs = len(centroids) * (len(centroids) - 1) // 2
    return greatest, (f"centroids of {a} ({pa[0]:.1f}, {pa[1]:.1f}) and {b} ({pb[0]:.1f}, {pb[1]:.1f}) nm are "
                      f"{greatest:.1f} nm apart, more than {limit:g} nm ({past} of {pairs} pairs past it)")


def kind_of(name):
    """The kind of a kit PCell variant such as cmim or cmim$2, or None for any other cell.

    The whole name before the $ must match, because cmim_array begins like cmim.
    """
    base = name.split("$")[0]
    if base in TAPS:
        return "tap"
    return DEVICES.get(base)


def placed(layout, cell, trans):
    """Yields (kind, cell, transformation) of every device and tap under cell, array members one by one."""
    for inst in cell.each_inst():
        child = layout.cell(inst.cell_index)
        kind = kind_of(child.name)
        for member in inst.cell_inst.each_cplx_trans():
            full = trans * member
            if kind:
                yield kind, child, full
            else:
                yield from placed(layout, child, full)


def shapes(layout, cell, trans, name, purpose="drawing"):
    index = layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(trans)


def drawn(layout, top, name):
    """Shapes of one layer in the top cell and its own subcells, leaving out the kit's devices and taps."""
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    iterator = db.RecursiveShapeIterator(layout, top, index)
    iterator.unselect_cells([cell.cell_index() for cell in layout.each_cell() if kind_of(cell.name)])
    return db.Region(iterator)


def nm(layout, value):
    return value * layout.dbu * 1000.0


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"cannot read the GDS: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GeometryError(f"the GDS has {len(tops)} top cells, not one")
    return layout, tops[0]


def holes_of(region):
    holes = db.Region()
    for polygon in region.each_merged():
        for k in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(k))))
    return holes


def inner_point(polygon):
    """A point inside the polygon: the mean of the corners of its first convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def extractor(layout, top):
    """Nets of the flattened top cell, traced through Metal1 to Metal4 and Via1 to Via3."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = {}

    def polygons(name, purpose):
        return l2n.make_polygon_layer(layout.layer(*tech.layer(name, purpose)), f"{name}.{purpose}")

    for metal in METALS:
        drawing, pin = polygons(metal, "drawing"), polygons(metal, "pin")
        conductors[metal, "drawing"], conductors[metal, "pin"] = drawing, pin
        l2n.connect(drawing)
        l2n.connect(pin)
        l2n.connect(drawing, pin)
        for purpose in ("pin", "text"):
            labels = l2n.make_text_layer(layout.layer(*tech.layer(metal, purpose)), f"{metal}.{purpose}.label")
            l2n.connect(drawing, labels)
            l2n.connect(pin, labels)
    for via, (below, above) in VIAS.items():
        cut = polygons(via, "drawing")
        l2n.connect(cut)
        for metal in (below, above):
            l2n.connect(cut, conductors[metal, "drawing"])
            l2n.connect(cut, conductors[metal, "pin"])
    l2n.extract_netlist()
    return l2n, conductors


def net_at(l2n, conductors, metal, purpose, polygon):
    """The cluster id and name of the net under a shape, or (None, None)."""
    net = l2n.probe_net(conductors[metal, purpose], inner_point(polygon))
    if net is None:
        return None, None
    return net.cluster_id, net.expanded_name()


def measure(path, box=None):
    """Ring and centroid figures of one GDS, with every failure found in it.

    box, (x0, y0, x1, y1) in nm, is the area that a lone guard ring must enclose.
    """
    result = Measurement(Path(path))
    if not result.path.is_file():
        result.failures.append("no such file")
        return result
    try:
        layout, top = read(result.path)
    except GeometryError as error:
        result.failures.append(str(error))
        return result
    return measure_layout(layout, top, result.path, box)


def measure_layout(layout, top, path, box=None):
    """The figures of measure for a cell of a layout in memory, under the name path. It flattens top."""
    result = Measurement(Path(path))
    result.cell = top.name

    # devices and taps
    tap_active = db.Region()
    tap_metal = []
    for kind, cell, trans in placed(layout, top, db.ICplxTrans()):
        if kind == "tap":
            tap_active += shapes(layout, cell, trans, "Activ")
            for metal in METALS:
                for purpose in ("drawing", "pin"):
                    tap_metal += [(metal, purpose, p) for p in shapes(layout, cell, trans, metal, purpose).each()]
            continue
        if kind == "npn":
            core, core_name = shapes(layout, cell, trans, "EmWind"), "EmWind"
        elif kind == "mim":
            core, core_name = shapes(layout, cell, trans, "MIM"), "MIM"
        elif kind == "res":
            core, core_name = shapes(layout, cell, trans, "PolyRes"), "PolyRes"
        else:
            core, core_name = shapes(layout, cell, trans, "GatPoly") & shapes(layout, cell, trans, "Activ"), "gate"
        origin = f"{cell.name} placed at ({nm(layout, trans.disp.x):.0f}, {nm(layout, trans.disp.y):.0f}) nm"
        if core.is_empty():
            result.failures.append(f"{origin} has no {core_name}")
            continue
        # The kit's cmim draws no pin shapes, so its two plates stand for its terminals.
        if kind == "mim":
            pins = [(metal, "drawing", p) for metal in ("Metal5", "TopMetal1")
                    for p in shapes(layout, cell, trans, metal).each()]
        else:
            pins = [(metal, "pin", p) for metal in METALS for p in shapes(layout, cell, trans, metal, "pin").each()]
        if not pins:
            result.failures.append(f"{origin} has no terminal shape on Metal1 to TopMetal1")
            continue
        centre = core.bbox().center()
        result.devices.append(Device(kind, cell.name, core, (nm(layout, centre.x), nm(layout, centre.y)), pins))
    if not result.devices and not tap_active.is_empty():
        lone_ring(result, tap_active, box, layout)
        return result
    if not result.devices:
        result.failures.append("no npn13G2, pmosHV, nmosHV, cmim or rppd device in the cell")
        return result

    # ring, around every device but the capacitors on the top metals
    ringed = [d for d in result.devices if d.kind != "mim"]
    holes = holes_of(tap_active)
    result.holes = holes.count()
    outside = [d for d in ringed if not (d.core - holes).is_empty()]
    result.inside = len(ringed) - len(outside)
    if ringed and tap_active.is_empty():
        result.failures.append("no ring: the cell has no ptap1 or ntap1 active area")
    elif outside:
        first = outside[0]
        result.failures.append(
            f"ring: {len(outside)} of {len(ringed)} devices lie in no closed hole of the tap active area "
            f"({result.holes} holes), the first {first.variant} at ({first.centre[0]:.0f}, {first.centre[1]:.0f}) nm")
    plates = drawn(layout, top, "Metal5").merged()

    # nets
    top.flatten(True)
    l2n, conductors = extractor(layout, top)
    names = {}
    for device in result.devices:
        nets = set()
        for metal, purpose, polygon in device.pins:
            net, name = net_at(l2n, conductors, metal, purpose, polygon)
            if net is None:
                result.failures.append(f"a {metal} pin of {device.variant} at ({device.centre[0]:.0f}, "
                                       f"{device.centre[1]:.0f}) nm is on no net")
                continue
            nets.add(net)
            names[net] = name
        device.nets = frozenset(nets)
    ring_nets = set()
    for metal, purpose, polygon in tap_metal:
        net, name = net_at(l2n, conductors, metal, purpose, polygon)
        if net is not None:
            ring_nets.add(net)
            names[net] = name

    # groups, dummies dropped
    keyed = {}
    for device in result.devices:
        if device.nets and not device.nets <= ring_nets and device.kind != "res":
            keyed.setdefault((device.kind, device.variant, device.nets), []).append(device)
    for (kind, variant, nets), devices in keyed.items():
        result.groups.append(Group(kind, variant, nets, sorted(names[n] for n in nets), devices))
    for group in resistors([d for d in result.devices if d.kind == "res" and not d.nets <= ring_nets], ring_nets, names):
        result.groups.append(group)
    result.groups.sort(key=lambda g: (g.variant, g.names))
    paired = [g for g in result.groups if g.kind != "mim"]
    if len(paired) == 1 or not result.groups:
        result.failures.append(f"{len(paired)} matched device groups in the cell, fewer than two")

    # each capacitor's centroid on the centre of its array
    for group in result.groups:
        if group.kind != "mim":
            continue
        label = f"{group.variant} {' '.join(group.names)}"
        core = db.Region()
        for device in group.devices:
            core += device.core
        plate = plates.interacting(core)
        if plate.is_empty():
            result.failures.append(f"{label}: no bottom plate is drawn over its units outside the kit's cells")
            continue
        centre = plate.bbox().center()
        greatest, failure = compare({label: group.centroid,
                                     "the array centre": (nm(layout, centre.x), nm(layout, centre.y))})
        result.greatest[group.variant] = max(greatest, result.greatest.get(group.variant, 0.0))
        if failure:
            result.failures.append(f"{group.variant}: {failure}")

    # centroids, within each variant
    variants = sorted({g.variant for g in paired})
    for variant in variants:
        groups = [g for g in paired if g.variant == variant]
        if len(groups) < 2:
            result.failures.append(f"{variant} holds the single group {' '.join(groups[0].names)}, "
                                   "with no partner to match")
            continue
        greatest, failure = compare({" ".join(g.names): g.centroid for g in groups})
        result.greatest[variant] = greatest
        if failure:
            result.failures.append(f"{variant}: {failure}")
    return result


def resistors(units, ring_nets, names):
    """Resistor units joined into one group wherever they share a net other than the ring's.

    A resistor's units in series meet at nets of their own and those in parallel share both
    ends, so either way a group is one resistor. It is named by its labelled nets.
    """
    owner = list(range(len(units)))

    def root(k):
        while owner[k] != k:
            owner[k] = owner[owner[k]]
            k = owner[k]
        return k

    first = {}
    for k, unit in enumerate(units):
        for net in unit.nets - ring_nets:
            owner[root(k)] = root(first.setdefault(net, k))
    members = {}
    for k, unit in enumerate(units):
        members.setdefault(root(k), []).append(unit)
    groups = []
    for devices in members.values():
        nets = frozenset().union(*(d.nets for d in devices)) - ring_nets
        labelled = sorted(names[n] for n in nets if not names[n].startswith("$"))
        groups.append(Group("res", devices[0].variant, nets, labelled or sorted(names[n] for n in nets), devices))
    return groups


def lone_ring(result, tap_active, box, layout):
    """Judges a cell that holds a guard ring and no device: one closed ring whose hole holds the box."""
    holes = holes_of(tap_active)
    result.holes = holes.count()
    if result.holes == 0:
        result.failures.append("ring is open: the tap active area of the lone ring has no closed hole")
    elif result.holes > 1:
        result.failures.append(f"ring: the tap active area of the lone ring has {result.holes} holes, not one")
    elif box is not None:
        x0, y0, x1, y1 = (round(v / (layout.dbu * 1000.0)) for v in box)
        if not (db.Region(db.Box(x0, y0, x1, y1)) - holes).is_empty():
            hole = holes.bbox()
            result.failures.append(
                f"ring: the box ({box[0]}, {box[1]}) to ({box[2]}, {box[3]}) nm is not inside the ring's hole "
                f"({nm(layout, hole.left):.0f}, {nm(layout, hole.bottom):.0f}) to "
                f"({nm(layout, hole.right):.0f}, {nm(layout, hole.top):.0f}) nm")


def report(results, out=None):
    out = out or sys.stdout
    for result in results:
        for failure in result.failures:
            print(f"FAIL {result.path}: {failure}", file=out)

    rows = [("cell", "variant", "nets", "units", "centroid x (nm)", "centroid y (nm)")]
    for result in results:
        for group in result.groups:
            x, y = group.centroid
            rows.append((result.cell, group.variant, " ".join(group.names), str(len(group.devices)),
                         f"{x:.1f}", f"{y:.1f}"))
    if len(rows) > 1:
        print(file=out)
        table(rows, out)

    rows = [("file", "cell", "devices", "in ring", "holes", "groups", "greatest difference (nm)", "result")]
    for result in results:
        greatest = max(result.greatest.values()) if result.greatest else None
        rows.append((result.path.name, result.cell, str(len(result.devices)), str(result.inside), str(result.holes),
                     str(len(result.groups)), "-" if greatest is None else f"{greatest:.1f}",
                     "pass" if result.passed else "fail"))
    print(file=out)
    table(rows, out)


def table(rows, out):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip(), file=out)


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.checks.geometry",
                                     description="Guard ring and common-centroid check of primitive layouts.")
    parser.add_argument("gds", nargs="+", type=Path, metavar="GDS",
                        help="a layout with one top cell, whose rings and matched groups are checked")
    parser.add_argument("--box", type=int, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="the area in nm that a lone guard ring must enclose (default: only its closure is judged)")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)
    with command.reported("geometry", args.debug):
        results = [measure(path, args.box) for path in args.gds]
        report(results)
        failed = sum(not r.passed for r in results)
        print(f"\ngeometry: {len(results) - failed} of {len(results)} files pass (centroid limit {LIMIT_NM:g} nm)")
        return 1 if failed else 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
