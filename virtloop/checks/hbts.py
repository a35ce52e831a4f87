import re
from dataclasses import dataclass, field
from pathlib import Path

# the ports of every subcircuit of the kit's ngspice models, in lower case
KIT_PORTS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_svaricap": ("g1", "w", "g2", "bn"),
    "npn13g2": ("c", "b", "e", "bn"),
    "npn13g2l": ("c", "b", "e", "bn"),
    "npn13g2v": ("c", "b", "e", "bn"),
    "npn13g2_5t": ("c", "b", "e", "bn", "t"),
    "npn13g2l_5t": ("c", "b", "e", "bn", "t"),
    "npn13g2v_5t": ("c", "b", "e", "bn", "t"),
    "pnpmpa": ("c", "b", "e"),
    "rsil": ("1", "2", "bn"),
    "rppd": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "rparasitic": ("1", "2"),
    "ntap1": ("1", "2"),
    "ptap1": ("1", "2"),
    "cap_cmim": ("plus", "minus"),
    "cap_rfcmim": ("plus", "minus", "bn"),
    "cparasitic": ("plus", "minus"),
    "dantenna": ("1", "2"),
    "dpantenna": ("1", "2"),
    "ddnwpsub": ("nwell", "bn"),
    "dpwdnw": ("isosub", "nwell"),
    "isolbox": ("isosub", "nwell", "bn"),
    "schottky_nbl1": ("a", "c", "s"),
    "bondpad": ("pad",),
    "diodevdd_2kv": ("vdd", "pad", "vss"),
    "diodevdd_4kv": ("vdd", "pad", "vss"),
    "diodevss_2kv": ("vdd", "pad", "vss"),
    "diodevss_4kv": ("vdd", "pad", "vss"),
    "nmoscl_2": ("vdd", "vss"),
    "nmoscl_4": ("vdd", "vss"),
}
# every npn13G2 variant of the kit, with its number of terminals (c b e bn, and t in the 5t ones)
HBT_CELLS = {name: len(ports) for name, ports in KIT_PORTS.items() if name.startswith("npn13g2")}
KIT_CELLS = frozenset(KIT_PORTS) - frozenset(HBT_CELLS)
GROUND = "0"
TOKEN = re.compile(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    source: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    instances: list
    source: str
    wires: list = field(default_factory=list)


@dataclass(frozen=True)
class Hbt:
    """One npn13G2 instance, named and connected as ngspice names the bench's vectors."""
    path: str
    collector: str
    base: str
    emitter: str
    substrate: str
    cell: str = "npn13g2"
    # nets that resistor elements join to the base and emitter, as wires of an extraction do
    base_wiring: frozenset = field(default=frozenset(), compare=False)
    emitter_wiring: frozenset = field(default=frozenset(), compare=False)

    def on(self, base, emitter):
        """Whether the base and emitter sit on these nets, directly or through wiring."""
        return ((base == self.base or base in self.base_wiring)
                and (emitter == self.emitter or emitter in self.emitter_wiring))


@dataclass
class Netlist:
    sources: tuple
    subcircuits: dict
    global_nets: frozenset


def logical_lines(path):
    """Yields (line number, text) of each logical line, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = re.split(r";|\s\$|^\$|//", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line without a line to continue")
            lines[-1][1] += " " + text[1:].strip()
        else:
            lines.append([number, text])
    for number, text in lines:
        yield number, re.sub(r"\s*=\s*", "=", text)


def tokens(text):
    return TOKEN.findall(text)


def instance(words, where):
    # the cell name is the last word before the parameters, whether or not params: precedes them
    plain = []
    for word in words:
        if "=" in word or word == "params:":
            break
        plain.append(word)
    if len(plain) < 2:
        raise NetlistError(f"{where}: cannot read the instance line '{' '.join(words)}'")
    return Instance(plain[0], tuple(plain[1:-1]), plain[-1], where)


def read(paths):
    """Reads one netlist file or several, following .include lines, into its subcircuits."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    paths = [Path(p) for p in paths]
    if not paths:
        raise NetlistError("no netlist given")
    subcircuits = {}
    shared = set()
    seen = set()

    def load(path):
        resolved = path.resolve()
        if resolved in seen:
            return
        seen.add(resolved)
        stack = []
        for number, text in logical_lines(path):
            where = f"{path}:{number}"
            words = tokens(text)
            keyword = words[0].lower()
            if keyword == ".subckt":
                header = []
                for word in (w.lower() for w in words[1:]):
                    if "=" in word or word == "params:":
                        break
                    header.append(word)
                if not header:
                    raise NetlistError(f"{where}: .subckt without a name")
                stack.append(Subcircuit(header[0], tuple(header[1:]), [], where))
            elif keyword == ".ends":
                if not stack:
                    raise NetlistError(f"{where}: .ends without .subckt")
                done = stack.pop()
                # Take a second definition with the same ports, instances and wires, all that the
                # walker reads, because signoff writes the subcircuits that two cells share once
                # for each cell. Parameters are not compared.
                earlier = subcircuits.get(done.name)
                if earlier is None:
                    subcircuits[done.name] = done
                elif content(earlier) != content(done):
                    raise NetlistError(f"{where}: subcircuit {done.name} is defined twice, "
                                       f"also at {earlier.source}, and the two differ")
            elif keyword in (".include", ".inc"):
                if len(words) != 2:
                    raise NetlistError(f"{where}: cannot read '{text}'")
                target = Path(words[1].strip("'\""))
                load(target if target.is_absolute() else path.parent / target)
            elif keyword == ".end":
                break
            elif keyword == ".global":
                shared.update(w.lower() for w in words[1:])
            elif keyword.startswith("x") and stack:
                stack[-1].instances.append(instance([w.lower() for w in words], where))
            elif keyword.startswith("r") and stack:
                if len(words) < 4:
                    raise NetlistError(f"{where}: cannot read the resistor line '{text}'")
                stack[-1].wires.append((words[1].lower(), words[2].lower()))
        if stack:
            raise NetlistError(f"{path}: subcircuit {stack[-1].name} has no .ends")

    for path in paths:
        load(path)
    return Netlist(tuple(paths), subcircuits, frozenset(shared))


def content(subcircuit):
    return (subcircuit.ports, [(i.name, i.nodes, i.cell) for i in subcircuit.instances], subcircuit.wires)


def wiring(wires):
    """Each node that resistor elements join to others, with every node of its group."""
    group = {}
    for a, b in wires:
        merged = group.get(a, {a}) | group.get(b, {b})
        for node in merged:
            group[node] = merged
    return group


def find(paths, top, prefix, ports, required=True):
    """Lists every npn13G2 under the subcircuit top, instantiated as prefix in a bench.

    ports maps each port of top to the bench net it is tied to. Returns a list of Hbt in
    netlist order, with instance paths and nets in lower case as ngspice names them. A top
    without any fails unless required is false.
    """
    netlist = read(paths)
    top = top.lower()
    prefix = prefix.lower()
    ports = {str(k).lower(): str(v).lower() for k, v in ports.items()}
    names = ", ".join(str(p) for p in netlist.sources)
    if top not in netlist.subcircuits:
        raise NetlistError(f"{names} holds no subcircuit {top}")
    cell = netlist.subcircuits[top]
    unmapped = [p for p in cell.ports if p not in ports]
    if unmapped:
        raise NetlistError(f"ports {' '.join(unmapped)} of {top} are tied to no bench net")

    found = []

    def walk(subcircuit, path, binding, parents):
        def net(name):
            if name == GROUND or name in netlist.global_nets:
                return name
            return binding.get(name, f"{path}.{name}")

        joined = wiring(subcircuit.wires)
        for inst in subcircuit.instances:
            inner = f"{path}.{inst.name}"
            if inst.cell in HBT_CELLS:
                if len(inst.nodes) != HBT_CELLS[inst.cell]:
                    raise NetlistError(f"{inst.source}: {inst.name} has {len(inst.nodes)} nodes, "
                                       f"a {inst.cell} has {HBT_CELLS[inst.cell]}")
                base, emitter = inst.nodes[1], inst.nodes[2]
                found.append(Hbt(inner, *(net(n) for n in inst.nodes[:4]), inst.cell,
                                 frozenset(net(n) for n in joined.get(base, ())),
                                 frozenset(net(n) for n in joined.get(emitter, ()))))
            elif inst.cell in netlist.subcircuits:
                child = netlist.subcircuits[inst.cell]
                if child.name in parents:
                    raise NetlistError(f"{inst.source}: subcircuit {child.name} instantiates itself")
                if len(inst.nodes) != len(child.ports):
                    raise NetlistError(f"{inst.source}: {inst.name} has {len(inst.nodes)} nodes, "
                                       f"{child.name} has {len(child.ports)} ports")
                walk(child, inner, dict(zip(child.ports, (net(n) for n in inst.nodes))),
                     parents | {child.name})
            elif inst.cell not in KIT_CELLS:
                # an undefined cell could hide HBTs, so it stops the walk rather than being passed over
                raise NetlistError(f"{inst.source}: {inst.name} instantiates {inst.cell}, "
                                   f"which is neither defined in {names} nor a device of the kit")

    walk(cell, prefix, {p: ports[p] for p in cell.ports}, {top})
    if not found and required:
        raise NetlistError(f"{names} holds no npn13G2 under {top}")
    return found
