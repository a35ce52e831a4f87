import re
from dataclasses import dataclass, field
from pathlib import Path

from virtloop.checks import hbts

# the project's own subcircuits, each in a file named after it
NETLIST = Path(__file__).resolve().parent.parent / "netlist"

NAME = re.compile(r"[A-Za-z0-9_.:#<>\[\]!/+|-]+")
KEY = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[A-Za-z]*")
ELEMENTS = {"r": "resistor", "c": "capacitor", "l": "inductor"}


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list
    params: dict = field(default_factory=dict)


@dataclass
class Definition:
    name: str
    ports: list
    number: int
    lines: list = field(default_factory=list)
    params: dict = field(default_factory=dict)


def read(path, name=None, empty=False):
    """Reads one subcircuit of a schematic: its ports, its devices, each an X instance, and its parameters.

    Every line of the file must be readable, and each instance must have as many nodes as its
    device of the kit or its subcircuit has ports. A subcircuit that the file does not define
    is read from CELL.spice beside the file or in the project's netlist folder. Only with
    empty may the subcircuit hold no device, as a lone guard ring's does.
    """
    path = Path(path)
    return _read(path, name or path.stem, frozenset(), empty)


def _read(path, name, parents, empty=False):
    definitions = subcircuits(path)
    found = definitions.get(name.lower())
    if found is None:
        others = ", ".join(d.name for d in definitions.values())
        raise SchematicError(f"{path}: no .subckt {name}" + (f", only {others}" if others else ""))

    devices = []
    seen = {}
    for number, words, kind in found.lines:
        where = f"{path}:{number}"
        reference = words[0]
        if kind != "x":
            raise SchematicError(f"{where}: {reference} is a {ELEMENTS[kind]} element, and the generators "
                                 "place only X instances of the kit's devices and of subcircuits")
        nodes, model, params = instance(words, where)
        if reference.upper() in seen:
            raise SchematicError(f"{where}: {reference} is named again, first at line {seen[reference.upper()]}")
        seen[reference.upper()] = number
        ports = ports_of(model, path, definitions, parents | {found.name.lower()}, where, reference)
        if len(nodes) != len(ports):
            raise SchematicError(f"{where}: {reference} has {len(nodes)} nodes where {model} has "
                                 f"{len(ports)} ({' '.join(ports)})")
        if "m" in {key.lower() for key in params}:
            raise SchematicError(f"{where}: {reference} carries m=; repeat the instance instead")
        devices.append(Device(reference.upper(), nodes, model, params))
    if not devices and not empty:
        raise SchematicError(f"{path}:{found.number}: subcircuit {name} has no devices")
    return Schematic(name, found.ports, devices, found.params)


def ports_of(model, path, definitions, parents, where, reference):
    """The ports of a device of the kit or of a subcircuit, as the instance at where uses it."""
    key = model.lower()
    if key in hbts.KIT_PORTS:
        return hbts.KIT_PORTS[key]
    if key in parents:
        raise SchematicError(f"{where}: {reference} instantiates {model}, which instantiates it in turn")
    if key in definitions:
        return definitions[key].ports
    for folder in dict.fromkeys((path.parent.resolve(), NETLIST)):
        source = folder / f"{model}.spice"
        if source.is_file() and source.resolve() != path.resolve():
            return _read(source, model, parents).ports
    raise SchematicError(f"{where}: {reference} instantiates {model}, which is neither a device of the kit "
                         f"nor a subcircuit of {path.name}, {path.parent / (model + '.spice')} "
                         f"or {NETLIST / (model + '.spice')}")


def subcircuits(path):
    """Every .subckt of a file by its name in lower case, each with its lines of elements."""
    if not path.is_file():
        raise SchematicError(f"{path}: no such file")
    data = path.read_bytes()
    try:
        data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise SchematicError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None

    definitions = {}
    current = None
    last = 0
    try:
        for number, text in hbts.logical_lines(path):
            last = number
            where = f"{path}:{number}"
            words = readable(text, where)
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise SchematicError(f"{where}: .subckt inside subcircuit {current.name}, "
                                         f"which line {current.number} opens and no .ends closes")
                current = header(words, number, where)
                earlier = definitions.get(current.name.lower())
                if earlier is not None:
                    raise SchematicError(f"{where}: subcircuit {current.name} is defined again, "
                                         f"first at line {earlier.number}")
            elif keyword == ".ends":
                if current is None:
                    raise SchematicError(f"{where}: .ends without a .subckt")
                if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name.lower()):
                    raise SchematicError(f"{where}: '{text}' does not close subcircuit {current.name}")
                definitions[current.name.lower()] = current
                current = None
            elif keyword == ".end":
                break
            elif keyword.startswith("."):
                raise SchematicError(f"{where}: cannot read {words[0]}, a schematic here holds only "
                                     ".subckt, .ends and the elements between them")
            elif current is None:
                raise SchematicError(f"{where}: {words[0]} stands outside every .subckt")
            elif keyword[0] == "x":
                instance(words, where)
                current.lines.append((number, words, "x"))
            elif keyword[0] in ELEMENTS:
                element(words, where)
                current.lines.append((number, words, keyword[0]))
            else:
                raise SchematicError(f"{where}: cannot read {words[0]}, which is neither an X instance "
                                     "nor an R, C or L element")
    except hbts.NetlistError as error:
        raise SchematicError(str(error)) from None
    if current is not None:
        raise SchematicError(f"{path}:{current.number}: subcircuit {current.name} has no .ends "
                             f"before the file ends at line {last}")
    return definitions


def readable(text, where):
    """The words of one logical line, which must be printable ASCII with its braces and quotes closed."""
    for character in text:
        if not (" " <= character <= "~" or character == "\t"):
            raise SchematicError(f"{where}: cannot read the character {character!r}")
    words = hbts.tokens(text)
    if "".join(words) != "".join(text.split()):
        raise SchematicError(f"{where}: cannot read '{text}', whose braces or quotes are not closed")
    return words


def names(words, what, where):
    for word in words:
        if not NAME.fullmatch(word):
            raise SchematicError(f"{where}: cannot read the {what} '{word}'")


def parameters(words, where, owner):
    """Parameters given as KEY=VALUE, with a number, a name or an expression in braces or quotes."""
    params = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not KEY.fullmatch(key):
            raise SchematicError(f"{where}: cannot read '{word}' among the parameters of {owner}")
        if not (NUMBER.fullmatch(value) or KEY.fullmatch(value) or re.fullmatch(r"\{[^}]*\}|'[^']*'", value)):
            raise SchematicError(f"{where}: cannot read the value '{value}' of {key} of {owner}")
        params[key] = value
    return params


def header(words, number, where):
    plain = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word)
    if not plain:
        raise SchematicError(f"{where}: .subckt without a name")
    names(plain, "name", where)
    rest = words[1 + len(plain):]
    params = parameters(rest[1:] if rest and rest[0].lower() == "params:" else rest, where, plain[0])
    return Definition(plain[0], plain[1:], number, params=params)


def instance(words, where):
    """The nodes, subcircuit and parameters of an X instance."""
    reference = words[0]
    try:
        found = hbts.instance(words, where)
    except hbts.NetlistError:
        raise SchematicError(f"{where}: {reference} names no device or subcircuit") from None
    names([reference], "instance name", where)
    names(found.nodes, "node", where)
    names([found.cell], "device or subcircuit", where)
    rest = words[len(found.nodes) + 2:]
    params = parameters(rest[1:] if rest and rest[0].lower() == "params:" else rest, where, reference)
    return list(found.nodes), found.cell, params


def element(words, where):
    """An R, C or L element: its name, two nodes and a value."""
    plain = [word for word in words if "=" not in word]
    if len(plain) != 4 or words[:4] != plain:
        raise SchematicError(f"{where}: cannot read {words[0]}, which needs two nodes and a value")
    names(plain[:3], "name or node", where)
    if not (NUMBER.fullmatch(plain[3]) or re.fullmatch(r"\{[^}]*\}|'[^']*'", plain[3])):
        raise SchematicError(f"{where}: cannot read the value '{plain[3]}' of {words[0]}")
    parameters(words[4:], where, words[0])
