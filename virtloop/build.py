import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from contextlib import contextmanager
from pathlib import Path

from spicelib.utils.float_unit import scan_eng

from virtloop import command, export, kit, library, schematic, templates, veriloga, views, wiring
from virtloop.cells import muldiv
from virtloop.primitives.common_centroid import PlacementError

ROOT = Path(__file__).resolve().parent.parent
PATH = "laygo2 placement, klayout.db export"


def hbt_counts(sch, devices):
    """Units of each device in the schematic, found by the emitter net of every npn13G2."""
    units = Counter()
    dummies = 0
    for device in sch.devices:
        if device.model != "npn13G2":
            raise PlacementError(f"{sch.name}: {device.name} is a {device.model}, not an npn13G2")
        emitter = device.nodes[2]
        if emitter == "VSS":
            dummies += 1
        else:
            units[emitter] += 1
    expected = [f"E{d + 1}" for d in range(devices)]
    if sorted(units) != expected:
        raise PlacementError(f"{sch.name}: emitters {sorted(units)} are not {expected}")
    return [units[name] for name in expected], dummies


def build_hbt(netlist, name, rows, columns, devices):
    sch = schematic.read(netlist / f"{name}.spice", name)
    counts, dummies = hbt_counts(sch, devices)
    ring = 2 * (rows + columns) + 4
    if dummies != ring:
        raise PlacementError(f"{name}: {dummies} dummies in the schematic, the ring holds {ring}")
    return library.hbt_array(rows, columns, counts, name=name).design


def build_mirror(netlist, name, fingers, cascode_fingers, length=3000, cascode_length=1000, kind="pmos",
                 ratio=1):
    sch = schematic.read(netlist / f"{name}.spice", name)
    model = f"sg13_hv_{kind}"
    for device in sch.devices:
        if device.model != model:
            raise PlacementError(f"{name}: {device.name} is {device.model}, not {model}")
    supply = "VDD" if kind == "pmos" else "VSS"
    units = Counter((d.nodes[0], d.nodes[1], muldiv.nm(d.params["l"])) for d in sch.devices)
    wanted = {("N1", "IN", length): fingers, ("N2", "IN", length): ratio * fingers,
              ("IN", "VCAS", cascode_length): cascode_fingers,
              ("OUT", "VCAS", cascode_length): ratio * cascode_fingers,
              (supply, supply, length): 2, (supply, supply, cascode_length): 2}
    if dict(units) != wanted:
        raise PlacementError(f"{name}: the schematic's fingers {dict(units)} are not the layout's {wanted}")
    make = library.hv_mirror_p if kind == "pmos" else library.hv_mirror_n
    return make(fingers=fingers, cascode_fingers=cascode_fingers, length=length / 1000,
                cascode_length=cascode_length / 1000, ratio=ratio, name=name).design


def unit_size(cell, device):
    """A unit's w and l in nm."""
    try:
        return tuple(round(scan_eng(str(device.params[key])) * 1e9) for key in ("w", "l"))
    except (KeyError, ValueError) as error:
        raise PlacementError(f"{cell}: {device.name} has no readable w and l ({error})") from None


def build_cmim(netlist, name, rows):
    """An array of equal square cap_cmim units from T to VSS, in `rows` rows."""
    sch = schematic.read(netlist / f"{name}.spice", name)
    sizes = Counter()
    for device in sch.devices:
        if device.model != "cap_cmim" or device.nodes != ["T", "VSS"]:
            raise PlacementError(f"{name}: {device.name} is not a cap_cmim with its top plate on T and its bottom on VSS")
        sizes[unit_size(name, device)] += 1
    if len(sizes) != 1:
        raise PlacementError(f"{name}: the units differ in size, {dict(sizes)} (w, l in nm)")
    (width, length), units = sizes.popitem()
    if width != length:
        raise PlacementError(f"{name}: units of {width} x {length} nm are not square")
    if units % rows:
        raise PlacementError(f"{name}: {units} units do not fill {rows} rows")
    cell = library.cmim_array(rows, units // rows, width / 1000, name=name)
    return cell.design, cell.ports


# a port of either resistor, A1 to B2, or a net inside its chain, NA1, NB1 and on
RESISTOR_NET = re.compile(r"N([AB])\d+|([AB])[12]")


def rppd_units(sch):
    """The units of resistors A and B of an rppd array's schematic, its connection and its unit size in nm.

    Dummies have all three nodes on VSS. A resistor in parallel has every unit from port 1 to
    port 2, one in series a chain of units from port 1 to port 2 through nets of its own.
    """
    sizes = Counter()
    ends = {"A": [], "B": []}
    dummies = 0
    for device in sch.devices:
        if device.model != "rppd" or device.nodes[2] != "VSS":
            raise PlacementError(f"{sch.name}: {device.name} is not an rppd with its body on VSS")
        sizes[unit_size(sch.name, device)] += 1
        if str(device.params.get("b", "0")) != "0":
            raise PlacementError(f"{sch.name}: {device.name} is bent, and the array's units are straight")
        if device.nodes[:2] == ["VSS", "VSS"]:
            dummies += 1
            continue
        owners = {match[1] or match[2] for node in device.nodes[:2] if (match := RESISTOR_NET.fullmatch(node))}
        if len(owners) != 1:
            raise PlacementError(f"{sch.name}: {device.name} between {' and '.join(device.nodes[:2])} "
                                 "is a unit of neither A nor B alone")
        ends[owners.pop()].append(tuple(device.nodes[:2]))
    if len(sizes) != 1:
        raise PlacementError(f"{sch.name}: the units differ in size, {dict(sizes)} (w, l in nm)")
    if dummies != 2:
        raise PlacementError(f"{sch.name}: {dummies} dummies in the schematic, the row has one at each end")
    connections = {resistor: chain(sch.name, resistor, units) for resistor, units in ends.items()}
    if len(set(connections.values())) != 1:
        raise PlacementError(f"{sch.name}: A is in {connections['A']} and B in {connections['B']}, not both alike")
    (width, length), _ = sizes.popitem()
    return len(ends["A"]), len(ends["B"]), connections["A"], width, length


def chain(cell, resistor, units):
    """Whether a resistor's units run in parallel or in series from port 1 to port 2."""
    first, last = f"{resistor}1", f"{resistor}2"
    if not units:
        raise PlacementError(f"{cell}: resistor {resistor} has no units")
    if all(set(u) == {first, last} for u in units):
        return "parallel"
    remaining, node = list(units), first
    while remaining:
        step = [u for u in remaining if node in u]
        if len(step) != 1:
            raise PlacementError(f"{cell}: resistor {resistor} is neither in parallel nor one chain "
                                 f"from {first} to {last}; {len(step)} units meet at {node}")
        remaining.remove(step[0])
        node = step[0][1] if step[0][0] == node else step[0][0]
    if node != last:
        raise PlacementError(f"{cell}: the chain of resistor {resistor} ends at {node}, not {last}")
    return "series"


def build_rppd(netlist, name):
    sch = schematic.read(netlist / f"{name}.spice", name)
    a, b, connection, width, length = rppd_units(sch)
    cell = library.rppd_array(a, b, connection, width / 1000, length / 1000, name=name)
    drawn = Counter(frozenset((u.bottom, u.top)) for u in cell.placement)
    wanted = Counter(frozenset(d.nodes[:2]) for d in sch.devices)
    if drawn != wanted:
        raise PlacementError(f"{name}: the schematic's units do not run between the nets of the layout's row")
    return cell.design


RINGS = {"VSS": "p", "VDD": "n"}


def ring_size(netlist, name):
    """The kind of a lone guard ring and its box's width and height in nm, from its schematic.

    The schematic holds no device, its one port is the ring's net, and its parameters width
    and height give the box.
    """
    sch = schematic.read(netlist / f"{name}.spice", name, empty=True)
    if sch.devices:
        raise PlacementError(f"{name}: a lone ring's schematic holds no device, and this one holds {sch.devices[0].name}")
    if len(sch.ports) != 1 or sch.ports[0] not in RINGS:
        raise PlacementError(f"{name}: a ring's one port is VSS or VDD, not {' '.join(sch.ports) or 'nothing'}")
    try:
        width, height = (round(scan_eng(str(sch.params[key])) * 1e9) for key in ("width", "height"))
    except (KeyError, ValueError) as error:
        raise PlacementError(f"{name}: the .subckt line has no readable width and height ({error})") from None
    return RINGS[sch.ports[0]], width, height


def build_ring(netlist, name):
    kind, width, height = ring_size(netlist, name)
    return library.guard_ring(width / 1000, height / 1000, kind, name=name).design


def build_muldiv(netlist):
    loop = build_hbt(netlist, "hbt_loop", 8, 8, 4)
    mirror = build_mirror(netlist, "hv_mirror_p", 6, 2)
    caps = build_cmim(netlist, "cmim_array", 2)
    design, _ = muldiv.generate(netlist, loop, mirror, caps)
    return design


PRIMITIVES = {
    "hbt_quad": lambda netlist: build_hbt(netlist, "hbt_quad", 2, 2, 2),
    "hbt_loop": lambda netlist: build_hbt(netlist, "hbt_loop", 8, 8, 4),
    "hv_mirror_p": lambda netlist: build_mirror(netlist, "hv_mirror_p", 6, 2),
    "hv_mirror_n": lambda netlist: build_mirror(netlist, "hv_mirror_n", 4, 4, 10000, 1000, "nmos", 2),
    "cmim_array": lambda netlist: build_cmim(netlist, "cmim_array", 2)[0],
    "rppd_array": lambda netlist: build_rppd(netlist, "rppd_array"),
    "guard_ring_p": lambda netlist: build_ring(netlist, "guard_ring_p"),
    "guard_ring_n": lambda netlist: build_ring(netlist, "guard_ring_n"),
}
CELLS = PRIMITIVES | {"muldiv": build_muldiv}

# a cell signed off on its wired netlist, with the hbt array that it holds and its configuration
WIRED = {"muldiv": ("hbt_loop", "signoff/muldiv.toml")}


# a cell with an xschem symbol and a LEF abstract
VIEWS = {"muldiv"}


class BuildError(RuntimeError):
    pass


@contextmanager
def drawn_from(path, cell):
    """Names the schematic in an error of the layout drawn from it."""
    try:
        yield
    except (PlacementError, templates.TemplateError) as error:
        raise BuildError(f"{path}: {str(error).removeprefix(f'{cell}: ')}") from None


def write_views(cell, layouts, netlist):
    """Writes the cell's symbol and LEF into a views folder beside the layouts."""
    built = layouts.parent / "views"
    start = time.perf_counter()
    symbol = views.write_symbol(built / f"{cell}.sym", netlist / f"{cell}.spice", cell)
    lef = views.write_lef(layouts / f"{cell}.gds", built / f"{cell}.lef", netlist / f"{cell}.spice", cell)
    views.check_lef(lef, netlist / f"{cell}.spice", cell)
    print(f"{cell}: {symbol.name} and {lef.name} ({time.perf_counter() - start:.1f} s)")


def wire(cell, project, layouts, netlist):
    """Writes signoff's extraction of the cell with its loop's base and emitter wiring.

    The configuration's `extracted` key names the wired netlist through the variable wired, and
    `-D wired=` takes the key away so that signoff extract writes Magic's netlist. A layout that
    does not match its schematic gets no wired netlist, and signoff's lvs and pex then fail on
    it; the build goes on, so that a planted layout fault reaches those checks.
    """
    primitive, config = WIRED[cell]
    extracted = project / "build" / "extracted"
    wired = extracted / f"{cell}_wired.spice"
    wired.unlink(missing_ok=True)
    command = shutil.which("signoff")
    if command is None:
        raise BuildError(f"{cell}: signoff is not on PATH, so the wired netlist can't be written")
    done = subprocess.run([command, "extract", config, cell, "-D", "wired="], cwd=project,
                          env=kit.environment(), capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip().splitlines()
    if done.returncode != 0:
        refused = [line for line in said if line.startswith("FAIL")]
        if not refused:
            raise BuildError(f"{cell}: signoff extract exited with {done.returncode}: {' / '.join(said[-3:])}")
        print(f"{cell}: no wired netlist, since signoff extract refused the layout: {refused[-1]}")
        return
    result = wiring.count(layouts / f"{cell}.gds", layouts / f"{primitive}.gds")
    nodes = wiring.loop_nodes(netlist, cell, primitive)
    magic = extracted / f"{cell}.spice"
    if not magic.is_file():
        raise BuildError(f"{cell}: signoff extract wrote no {magic}")
    lines, resistors = wiring.annotate(magic.read_text(), result, nodes, cell)
    title = f"* {cell}, extracted by Magic through signoff extract, with the loop wiring counted by virtloop.wiring"
    lines = [title] + (lines[1:] if lines and lines[0].startswith("*") else lines)
    wired.write_text("\n".join(lines) + "\n")
    worst = max(result.ohms[(u.name, "E")] for u in result.units)
    print(f"{cell}: wired netlist with {resistors} resistors, emitter paths up to {worst:.1f} ohm ({wired.name})")


def main(argv=None):
    parser = command.Parser(
        prog="python -m virtloop.build",
        description="Builds cells from their schematics into GDS, with the wired netlist and the views of the "
                    "cells that have them. Every layout is generated before the first file is written.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), metavar="CELL",
                        help=f"a cell to build, one of {', '.join(CELLS)} (default: all of them)")
    parser.add_argument("--project", type=Path, default=ROOT, metavar="FOLDER",
                        help="the project, where signoff extract runs and build/ lies (default: this checkout)")
    parser.add_argument("--out", type=Path, metavar="FOLDER", help="folder of the GDS files (default: PROJECT/build/gds)")
    parser.add_argument("--netlist", type=Path, metavar="FOLDER",
                        help="folder of the schematics, one CELL.spice for each cell (default: PROJECT/netlist)")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)
    with command.reported("build", args.debug):
        build(args.cells, args.project, args.out or args.project / "build" / "gds",
              args.netlist or args.project / "netlist")
        return 0
    return 1


def build(names, project, out, netlist):
    unknown = [c for c in names if c not in CELLS]
    if unknown:
        raise BuildError(f"no cell {' '.join(unknown)}; cells are {' '.join(CELLS)}")

    # the hbt array that a wired cell holds is built with it, since the count reads both
    cells = []
    for cell in names:
        for needed in ([WIRED[cell][0]] if cell in WIRED else []) + [cell]:
            if needed not in cells:
                cells.append(needed)

    # generate every design before writing any file
    designs = {}
    for cell in cells:
        start = time.perf_counter()
        with drawn_from(netlist / f"{cell}.spice", cell):
            designs[cell] = CELLS[cell](netlist)
        print(f"{cell}: {PATH} ({time.perf_counter() - start:.1f} s)")

    for cell, design in designs.items():
        layout = export.new_layout()
        top = export.Exporter(layout).design(design, cell)
        export.write(layout, top, out / f"{cell}.gds")

    for cell in cells:
        if cell in WIRED:
            wire(cell, project, out, netlist)
    for cell in cells:
        if cell in VIEWS:
            write_views(cell, out, netlist)
        if cell in veriloga.VERILOG_A:
            target = veriloga.build(cell, project)
            print(f"{cell}: Verilog-A view compiled by OpenVAF ({target.name})")


if __name__ == "__main__":
    sys.exit(main())
