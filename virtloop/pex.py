import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from virtloop import command, kit
from virtloop.checks import hbts

ROOT = Path(__file__).resolve().parent.parent
KPEX = ROOT / ".venv" / "bin" / "kpex"
KIT = "ihp-sg13g2"
OUT = Path("build") / "pex"
SIGNOFF_OUT = Path("build") / "extracted"
FACTOR = 2.0
SUBSTRATE = "sub!"
GROUND = "0"
FLOATING_OHM = "1e15"
SIZE_TOLERANCE = 0.01
TAPS = frozenset({"ntap1", "ptap1"})
KIT_DEVICES = frozenset(hbts.KIT_CELLS | set(hbts.HBT_CELLS))
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
LAYER = re.compile(r"^\((\d+), (\d+)\) -> \((.+)\)\s*$")
KLAYOUT = re.compile(r"^KLayout\s+(\d\S*)\s")


class PexError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: str = ""
    parameters: dict = field(default_factory=dict)


@dataclass
class Extraction:
    cell: str
    ports: list
    devices: list
    capacitors: list
    resistors: list


@dataclass
class Capacitance:
    path: Path
    net: str
    farad: float
    found: bool
    capacitors: int


@dataclass
class Comparison:
    pex: Capacitance
    signoff: Capacitance
    ratio: float
    within: bool
    factor: float


def spice_number(text):
    """Reads a SPICE number such as 10.5f, 1e-15 or 2meg, and raises ValueError on anything else."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def farad_text(value):
    return f"{value * 1e15:.4g} fF"


def plain(name):
    return name.replace("\\", "")


def element(words, where):
    names = []
    parameters = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = value
        elif parameters:
            raise PexError(f"{where}: a node or model follows the parameters in '{' '.join(words)}'")
        else:
            names.append(plain(word))
    if len(names) < 3:
        raise PexError(f"{where}: cannot read '{' '.join(words)}'")
    return names, parameters


def read_kpex(path, cell):
    """Reads the netlist that kpex's 2.5D engine writes: one flat subcircuit of devices and parasitics."""
    path = Path(path)
    header = None
    devices, capacitors, resistors = [], [], []
    ended = False
    for number, text in hbts.logical_lines(path):
        where = f"{path}:{number}"
        words = hbts.tokens(text)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise PexError(f"{where}: a second subcircuit, where kpex writes one flat cell")
            header = [plain(w) for w in words[1:]]
        elif keyword == ".ends":
            ended = True
        elif keyword == ".end":
            break
        elif header is None or ended:
            raise PexError(f"{where}: '{text}' stands outside the cell's subcircuit")
        elif keyword[0] == "x":
            names, parameters = element(words, where)
            devices.append(Element(names[0], names[1:-1], model=names[-1], parameters=parameters))
        elif keyword[0] in "cr":
            names, parameters = element(words, where)
            if len(names) != 4 or parameters:
                raise PexError(f"{where}: cannot read the parasitic '{text}'")
            try:
                spice_number(names[3])
            except ValueError:
                raise PexError(f"{where}: cannot read the value of '{text}'") from None
            (capacitors if keyword[0] == "c" else resistors).append(Element(names[0], names[1:3], value=names[3]))
        else:
            raise PexError(f"{where}: kpex wrote '{text}', which this reader does not know")
    if header is None or not ended:
        raise PexError(f"{path} holds no complete subcircuit")
    if header[0].lower() != cell.lower():
        raise PexError(f"{path} holds the subcircuit {header[0]}, not {cell}")
    return Extraction(header[0], header[1:], devices, capacitors, resistors)


def read_schematic(paths, cell):
    """Reads the schematic files and flattens cell, naming inner nets and devices path_name as signoff does."""
    subcircuits = {}
    for path in paths:
        stack = []
        for number, text in hbts.logical_lines(path):
            where = f"{path}:{number}"
            words = hbts.tokens(text)
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [w for w in words[1:] if "=" not in w]
                stack.append((ports[0], ports[1:], []))
            elif keyword == ".ends":
                if not stack:
                    raise PexError(f"{where}: .ends without .subckt")
                name, ports, lines = stack.pop()
                subcircuits[name.lower()] = (ports, lines)
            elif keyword[0] == "x" and stack:
                names, parameters = element(words, where)
                stack[-1][2].append(Element(names[0], names[1:-1], model=names[-1], parameters=parameters))
            elif stack and keyword[0] not in ".":
                raise PexError(f"{where}: the schematic reader takes only X instances, not '{text}'")
    if cell.lower() not in subcircuits:
        raise PexError(f"{', '.join(str(p) for p in paths)} define no subcircuit {cell}")
    devices = []

    def walk(name, prefix, binding):
        ports, lines = subcircuits[name.lower()]
        for line in lines:
            nodes = [binding.get(n, f"{prefix}{n}") if n != GROUND else GROUND for n in line.nodes]
            model = line.model.lower()
            if model in subcircuits:
                child = subcircuits[model][0]
                if len(child) != len(nodes):
                    raise PexError(f"{line.name} has {len(nodes)} nodes, {line.model} has {len(child)} ports")
                walk(model, f"{prefix}{line.name}_", dict(zip(child, nodes)))
            elif model in KIT_DEVICES:
                devices.append(Element(f"{prefix}{line.name}", nodes, model=model, parameters=line.parameters))
            else:
                raise PexError(f"{line.name} instantiates {line.model}, which is neither defined in the "
                               f"schematic nor a device of the kit")

    ports = subcircuits[cell.lower()][0]
    walk(cell, "", {p: p for p in ports})
    return ports, devices


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        found = {}
        for name in list(self.parent):
            found.setdefault(self.find(name), []).append(name)
        return found


def number_parameter(parameters, key, default=None, where=""):
    given = {k.lower(): v for k, v in parameters.items()}
    if key not in given:
        if default is None:
            raise PexError(f"{where} has no {key}")
        return default
    try:
        return spice_number(given[key])
    except ValueError:
        raise PexError(f"{where}: cannot read {key}={given[key]}") from None


def sizes(device):
    """The device class and the compared sizes of one kit device, in um, um2 and squares."""
    model, where = device.model.lower(), device.name
    multiplier = number_parameter(device.parameters, "m", 1.0, where)
    if model.startswith("sg13_") and model.endswith("mos"):
        width = number_parameter(device.parameters, "w", where=where)
        length = number_parameter(device.parameters, "l", where=where)
        return "mos", {"W": width * multiplier * 1e6, "L": length * 1e6}
    if model in hbts.HBT_CELLS:
        return "hbt", {"AE": number_parameter(device.parameters, "nx", 1.0, where) * multiplier}
    if model in ("rppd", "rsil", "rhigh"):
        width = number_parameter(device.parameters, "w", where=where)
        length = number_parameter(device.parameters, "l", where=where)
        return "resistor", {"R": length / width / multiplier}
    if model == "cap_cmim":
        width = number_parameter(device.parameters, "w", where=where)
        length = number_parameter(device.parameters, "l", where=where)
        return "capacitor", {"C": width * length * multiplier * 1e12}
    raise PexError(f"{where}: the comparison knows no {device.model}")


def device_class(netlist, classes, kind, model):
    if model in classes:
        return classes[model]
    if kind == "mos":
        made = db.DeviceClassMOS4Transistor()
    elif kind == "hbt":
        made = db.DeviceClassBJT4Transistor()
    elif kind == "resistor":
        made = db.DeviceClassResistorWithBulk()
    else:
        made = db.DeviceClassCapacitor()
    made.name = model.upper()

    # Compare no resistor body, because signoff's LVS compares none either.
    compared = {"mos": ("W", "L"), "hbt": ("AE",), "resistor": (), "capacitor": ("C",)}[kind]
    equal = db.EqualDeviceParameters()
    for name in compared:
        equal += db.EqualDeviceParameters(made.parameter_id(name), 0.0, SIZE_TOLERANCE)
    made.equal_parameters = equal
    netlist.add(made)
    classes[model] = made
    return made


def comparison_netlist(cell, ports, devices, net_of):
    netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = cell.upper()
    netlist.add(circuit)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    for port in ports:
        pin = circuit.create_pin(port)
        circuit.connect_pin(pin, net(net_of(port)))
    classes = {}
    for device in devices:
        kind, values = sizes(device)
        made = device_class(netlist, classes, kind, device.model.lower())
        instance = circuit.create_device(made, device.name)
        terminals = [t.name for t in made.terminal_definitions()]
        if len(device.nodes) != len(terminals):
            raise PexError(f"{device.name} has {len(device.nodes)} nodes, a {device.model} has {len(terminals)}")
        for terminal, node in zip(terminals, device.nodes):
            instance.connect_terminal(terminal, net(net_of(node)))
        for name, value in values.items():
            instance.set_parameter(name, value)
    netlist.combine_devices()
    return netlist


def is_label(name):
    return not name.startswith("$") and name != SUBSTRATE


def match_nets(cell, extraction, schematic_ports, schematic_devices):
    """Compares the extracted devices with the schematic and names every extracted net.

    Returns the name of each extracted net, the schematic's for every net that the comparison
    pairs, the ground for the substrate and floatingN for a net that holds only parasitics,
    with whether the substrate was tied and the list of floating nets.
    """
    # taps as wires
    nets = Nets()
    for name in extraction.ports:
        nets.find(name)
    for device in extraction.devices:
        for node in device.nodes:
            nets.find(node)
        if device.model.lower() in TAPS:
            nets.join(device.nodes[0], device.nodes[1])
    for element in extraction.capacitors + extraction.resistors:
        for node in element.nodes:
            nets.find(node)

    def labelled():
        found = {}
        for root, members in nets.groups().items():
            named = sorted({m for m in members if is_label(m)})
            if len(named) > 1:
                raise PexError(f"the labels {', '.join(named)} of {cell} sit on one net")
            if named and named[0].upper() in found:
                raise PexError(f"the label {named[0]} of {cell} sits on two nets")
            if named:
                found[named[0].upper()] = root
        return found

    # labels of the top cell
    labels = labelled()
    missing = [p for p in schematic_ports if p.upper() not in labels]
    if missing:
        raise PexError(f"the ports {' '.join(missing)} of {cell} have no label in the layout's top cell")

    # Tie the substrate to VSS where no ptap1 does, because kpex names it sub! apart from the ptap1's VSS.
    tied = None
    if SUBSTRATE in nets.parent and nets.find(SUBSTRATE) not in labels.values():
        if "VSS" in labels:
            nets.join(SUBSTRATE, labels["VSS"])
            tied = "VSS"
        else:
            tied = GROUND
    labels = labelled()
    label_of = {root: label for label, root in labels.items()}

    def display(node):
        root = nets.find(node)
        return label_of.get(root, root)

    # comparison with the schematic
    layout_ports = [labels[p.upper()] for p in schematic_ports]
    devices = [d for d in extraction.devices if d.model.lower() not in TAPS]
    layout = comparison_netlist(cell, [display(p) for p in layout_ports], devices, display)
    schematic = comparison_netlist(cell, [p.upper() for p in schematic_ports], schematic_devices, str.upper)
    xref = db.NetlistCrossReference()
    comparer = db.NetlistComparer()
    matched = comparer.compare(layout, schematic, xref)

    # net pairs
    paired = {}
    problems = []
    for circuits in xref.each_circuit_pair():
        for pair in xref.each_net_pair(circuits):
            first, second = pair.first(), pair.second()
            if first is not None and second is not None:
                paired[first.name] = second.name
            elif first is not None or second is not None:
                problems.append(f"net {(first or second).name} of the {'layout' if first else 'schematic'}")
        for pair in xref.each_device_pair(circuits):
            first, second = pair.first(), pair.second()
            if first is None or second is None:
                side, device = ("layout", first) if first else ("schematic", second)
                problems.append(f"{device.device_class().name.lower()} {device.expanded_name()} of the {side}")
    if not matched:
        counts = {}
        for side, listed in (("layout", devices), ("schematic", schematic_devices)):
            for device in listed:
                counts.setdefault(device.model.lower(), {"layout": 0, "schematic": 0})[side] += 1
        differing = [f"{count['layout']} {model} in the layout and {count['schematic']} in the schematic"
                     for model, count in sorted(counts.items()) if count["layout"] != count["schematic"]]
        unpaired = "; ".join(problems[:10]) or "none"
        raise PexError(f"the extracted devices of {cell} do not match its schematic. "
                       f"{'. '.join(differing) + '. ' if differing else ''}Unpaired: {unpaired}")
    for label in labels:
        if label in paired and paired[label].upper() != label:
            raise PexError(f"the label {label} of {cell} sits on the schematic's net {paired[label]}")

    # names of every net
    schematic_names = {p.upper(): p for p in schematic_ports}
    names = {}
    floating = []
    for root, members in sorted(nets.groups().items()):
        compared = display(root)
        if compared in paired:
            name = schematic_names.get(paired[compared], paired[compared])
        elif SUBSTRATE in members:
            name = GROUND
        else:
            name = f"floating{len(floating) + 1}"
            while name.upper() in paired.values():
                name += "_pex"
            floating.append(name)
        for member in members:
            names[member] = name
    return names, tied, floating


def rewrite(extraction, names, floating, schematic_ports, version):
    """The simulation netlist: ports in the schematic's order, taps as wires, kit devices, numbered parasitics."""
    lines = [f"* {extraction.cell}, extracted by klayout-pex {version} with its 2.5D engine",
             f".subckt {extraction.cell} {' '.join(schematic_ports)}"]
    for index, device in enumerate((d for d in extraction.devices if d.model.lower() not in TAPS), 1):
        model = device.model.lower()
        if model not in KIT_DEVICES:
            raise PexError(f"kpex wrote {device.name} as {device.model}, which is no device of the kit")
        nodes = " ".join(names[n] for n in device.nodes)
        parameters = " ".join(f"{k}={v}" for k, v in device.parameters.items())
        lines.append(f"X{index} {nodes} {device.model} {parameters}".rstrip())

    # parasitics
    kept, dropped = 0, 0
    for capacitor in extraction.capacitors:
        first, second = (names[n] for n in capacitor.nodes)
        if first == second:
            dropped += 1
            continue
        kept += 1
        lines.append(f"C{kept} {first} {second} {capacitor.value}")
    for index, resistor in enumerate(extraction.resistors, 1):
        first, second = (names[n] for n in resistor.nodes)
        lines.append(f"R{index} {first} {second} {resistor.value}")

    # Give each net that holds only parasitics a DC path to ground, as Magic's netlist does, for ngspice.
    for index, name in enumerate(floating, 1):
        lines.append(f"Rfloating{index} {name} {GROUND} {FLOATING_OHM}")
    lines.append(f".ends {extraction.cell}")
    return "\n".join(lines) + "\n", dropped


def configuration(cell):
    """The sign-off configuration in signoff/ that lists the cell, and the cell's schematic files."""
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        with path.open("rb") as handle:
            config = tomllib.load(handle)
        library = config.get("library", {})
        for entry in config.get("cell", []):
            if entry.get("name") == cell:
                schematic = entry.get("schematic", library.get("schematic"))
                break
        else:
            if cell not in library.get("cells", []):
                continue
            schematic = library.get("schematic")
        if not schematic:
            raise PexError(f"{path.relative_to(ROOT)} gives {cell} no schematic")
        files = [schematic] if isinstance(schematic, str) else list(schematic)
        return path, [ROOT / f.replace("{cell}", cell) for f in files]
    raise PexError(f"no configuration in signoff/ lists {cell}")


def kpex_version():
    if not KPEX.is_file():
        raise PexError(f"klayout-pex is not installed at {shown(KPEX)}")
    code, printed = in_kit([str(KPEX), "--version"])
    match = re.search(r"kpex\s+(\S+)", printed)
    if code != 0 or not match:
        raise PexError(f"kpex --version failed: {printed.strip()}")
    return match.group(1)


def prepared_copy(source, target, cell):
    """Writes the flattened layout with each pin label of the top cell also on its metal's text layer.

    The kit's KLayout LVS, which kpex runs, takes net names only from the text purpose (25), while
    the generators label pins on the pin purpose (2), as Magic reads them. The copy is flat because
    the deck extracts no cap_cmim whose Metal5 plate is drawn in a parent cell over several MIM cells.
    The labels of lower cells are dropped, so that their names do not reach the top cell's nets.
    """
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"{source} holds no cell {cell}")
    # drop labels of lower cells
    labels = [index for index in layout.layer_indexes() if layout.get_info(index).datatype in (2, 25)]
    for child in top.called_cells():
        for index in labels:
            shapes = layout.cell(child).shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
    # copy pin labels to text
    copied = 0
    for index in labels:
        info = layout.get_info(index)
        if info.datatype != 2:
            continue
        text_layer = layout.layer(info.layer, 25)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            top.shapes(text_layer).insert(shape.text)
            copied += 1
    if not copied:
        raise PexError(f"{source} has no pin label in its top cell {cell}")
    top.flatten(True)
    layout.write(str(target))


def in_kit(command, output=subprocess.PIPE):
    """Runs command with PDK set to the kit, and returns its exit code and what it printed."""
    done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True,
                          env=kit.environment(PDK=KIT), cwd=ROOT)
    return done.returncode, done.stdout or ""


def run_kpex(gds, schematic, cell, folder):
    command = [str(KPEX), "extract", "--pdk", KIT, "--2.5D", "--mode", "CC", "--blackbox", "true",
               "--threads", "1", "--gds", str(gds), "--schematic", str(schematic), "--cell", cell,
               "--out-dir", str(folder)]
    log = folder / "kpex.log"
    with log.open("w") as handle:
        code, _ = in_kit(command, handle)
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise PexError(f"kpex failed with exit code {code}, see {shown(log)}:\n{tail}")
    netlist = folder / f"{cell}__{cell}" / f"{cell}_k25d_pex_netlist.spice"
    if not netlist.is_file():
        raise PexError(f"kpex wrote no netlist at {netlist}")
    return command, netlist, folder / f"{cell}__{cell}" / "kpex_plain.log"


def deck_messages(folder):
    """The kit LVS deck's notes on devices that it declined to extract, such as a MIM with two bottom plates."""
    found = []
    for log in sorted(folder.glob("*/*_lvs.log")):
        for line in log.read_text(errors="replace").splitlines():
            note = line.split(" : ", 1)[-1].strip()
            if "should be" in note and note not in found:
                found.append(note)
    if not found:
        return ""
    return ". The kit's LVS deck, which kpex runs, logged: " + "; ".join(found[:4])


def log_facts(log):
    """The KLayout version, the extracted layers and the layers left out, as kpex's log gives them."""
    if not log.is_file():
        raise PexError(f"kpex left no log at {log}")
    klayout, layers, omitted = None, [], []
    lines = log.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        match = LAYER.match(line.strip())
        if match:
            layers.append((f"{match.group(1)}/{match.group(2)}", match.group(3)))
        version = KLAYOUT.match(line)
        if version and klayout is None:
            klayout = version.group(1)
        if line.startswith("The extraction leaves out"):
            for following in lines[number + 1:]:
                if not following.startswith("  - "):
                    break
                omitted.append(following[4:].strip())
    if not layers:
        raise PexError(f"{log} names no extracted layer")
    if klayout is None:
        raise PexError(f"{log} does not give the KLayout version")
    return klayout, layers, omitted


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def wiring_capacitance(path):
    """The sum of every capacitor of a flat netlist whose ends lie on two nets."""
    total = 0.0
    for number, text in hbts.logical_lines(path):
        words = hbts.tokens(text)
        if words[0][0] in "Cc":
            capacitor = capacitor_line(words, path, number, text)
            if capacitor[0] != capacitor[1]:
                total += capacitor[2]
    return total


def kpex_lvs_matched(folder):
    """Whether the LVS comparison that kpex ran itself found the netlists equal."""
    text = "".join(log.read_text(errors="replace") for log in folder.glob("*/*_lvs.log"))
    return "Netlists don't match" not in text and "Netlists match" in text


def extraction_report(cell, facts, netlist, extraction, dropped, floating, tied):
    text = netlist.read_text().splitlines()
    capacitors = sum(1 for line in text if line.startswith("C"))
    resistors = sum(1 for line in text if line.startswith("R"))
    schematic = ", ".join(shown(f) for f in facts["schematic"])
    models = {}
    for device in extraction.devices:
        models[device.model] = models.get(device.model, 0) + 1
    devices = ", ".join(f"{count} {model}" for model, count in sorted(models.items()) if model.lower() not in TAPS)
    taps = sum(count for model, count in models.items() if model.lower() in TAPS)
    if facts["kpex_matched"]:
        own_lvs = "kpex's own LVS comparison found the layout equal to the schematic, and is not used."
    else:
        own_lvs = ("kpex's own LVS comparison reports a mismatch and is not used, because the kit's deck reads "
                   "the schematic's X lines as subcircuits and extracts the taps as devices.")
    lines = [
        f"# {cell}, klayout-pex extraction",
        "",
        f"The netlist {shown(netlist)} is the 2.5D extraction of {shown(facts['gds'])} by klayout-pex, written for "
        f"ngspice and signoff. Its devices were compared with the schematic, and every net that the "
        f"comparison pairs carries the schematic's name, with the ports in the schematic's order.",
        "",
        "## Extraction",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Engine | klayout-pex {facts['version']}, 2.5D engine, mode CC |",
        f"| KLayout run by kpex | {facts['klayout']} |",
        f"| Kit | {KIT} |",
        f"| Layout | {shown(facts['gds'])} |",
        f"| Schematic | {schematic}, as {shown(facts['configuration'])} lists it |",
        f"| Devices | {devices} |",
        f"| Capacitors | {capacitors} |",
        f"| Resistors | {resistors} |",
        f"| Total capacitance | {farad_text(wiring_capacitance(netlist))} |",
        "",
        f"The command was `{' '.join(shown(word) for word in facts['command'])}`, run with PDK={KIT}. kpex read "
        f"a flat copy of the layout in which every pin label of the top cell is also on its metal's text "
        f"layer, because the kit's KLayout LVS takes net names only from there. The copy is flat because "
        f"the deck extracts no cap_cmim whose Metal5 plate is drawn in a parent cell over several MIM cells.",
        "",
        f"{own_lvs} virtloop.pex compares the devices instead with KLayout's netlist comparer, with the taps "
        f"as wires, parallel devices merged and sizes within {SIZE_TOLERANCE:.0%}.",
        "",
        "## Layers",
        "",
        "These layers of the layout held shapes and were extracted. Each is given with the names "
        "of the kit's LVS deck.",
        "",
        "| GDS layer | LVS layers |",
        "|---|---|",
    ]
    ordered = sorted(facts["layers"], key=lambda item: tuple(int(n) for n in item[0].split("/")))
    lines += [f"| {number} | {names} |" for number, names in ordered]
    lines += [
        "",
        "## Left out",
        "",
        "The netlist holds no wiring resistance, because the engine ran in mode CC and every wire is ideal.",
        "",
        "The capacitances inside the devices are left to the kit's models.",
        "",
    ]
    if "cap_cmim" in models:
        lines += ["Between the plates of a cap_cmim only the model's capacitance counts, because kpex ran "
                  "with --blackbox.", ""]
    if taps:
        lines += [f"The {counted(taps, 'tap')} are written as wires, as signoff's LVS treats them, so the "
                  f"model resistance of 262.8 Ohm of each ntap1 and ptap1 is left out.", ""]
    if facts["omitted"]:
        lines += ["kpex's log names these layers as left out of the extraction.", ""]
        lines += [f"- {item}" for item in facts["omitted"]]
        lines.append("")
    if tied == "VSS":
        lines += ["No ptap1 joins the substrate, so the substrate net sub! was tied to VSS.", ""]
    elif tied == GROUND:
        lines += ["The cell has no VSS port, so the substrate net sub! was tied to the ground node 0.", ""]
    if dropped:
        lines += [f"{counted(dropped, 'capacitor')} between two nets that a tap joins "
                  f"{'was' if dropped == 1 else 'were'} dropped.", ""]
    if floating:
        lines += [f"{counted(len(floating), 'net')} holding only parasitics got 1e15 Ohm to ground.", ""]
    return "\n".join(lines)


def extract(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    netlist = ROOT / OUT / f"{cell}.spice"
    report = ROOT / OUT / f"{cell}.md"
    folder = ROOT / OUT / f"{cell}.run"

    # Clear the last results first, so that a failed run leaves none behind.
    for stale in (netlist, report):
        stale.unlink(missing_ok=True)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # inputs
    if not gds.is_file():
        raise PexError(f"{shown(gds)}: no such layout")
    version = kpex_version()
    config, schematic_files = configuration(cell)
    for path in schematic_files:
        if not path.is_file():
            raise PexError(f"{shown(path)}: no such schematic")
    schematic = folder / f"{cell}.schematic.spice"
    schematic.write_text("".join(p.read_text() + "\n" for p in schematic_files))
    prepared = folder / f"{cell}.gds"
    prepared_copy(gds, prepared, cell)

    # extraction and naming
    command, raw_netlist, log = run_kpex(prepared, schematic, cell, folder)
    klayout, layers, omitted = log_facts(log)
    extraction = read_kpex(raw_netlist, cell)
    if not extraction.devices:
        raise PexError(f"{shown(raw_netlist)} holds no device")
    ports, devices = read_schematic(schematic_files, cell)
    try:
        names, tied, floating = match_nets(cell, extraction, ports, devices)
    except PexError as error:
        raise PexError(f"{error}{deck_messages(folder)}") from None
    text, dropped = rewrite(extraction, names, floating, ports, version)

    # netlist and report
    partial = folder / f"{cell}.spice"
    partial.write_text(text)
    partial.replace(netlist)
    facts = {"version": version, "klayout": klayout, "command": command, "gds": gds, "configuration": config,
             "schematic": schematic_files, "layers": layers, "omitted": omitted,
             "kpex_matched": kpex_lvs_matched(folder)}
    report.write_text(extraction_report(cell, facts, netlist, extraction, dropped, floating, tied))
    print(f"wrote {shown(netlist)} and {shown(report)}, {farad_text(wiring_capacitance(netlist))} in all")


def capacitor_line(words, path, number, text):
    """The two nets and the farads of one capacitor line, or PexError when it cannot be read."""
    if len(words) < 4 or any("=" in w for w in words[1:4]):
        raise PexError(f"{path}:{number}: cannot read the capacitor '{text}'")
    try:
        value = spice_number(words[3])
    except ValueError:
        raise PexError(f"{path}:{number}: cannot read the value of the capacitor '{text}'") from None
    return words[1].lower(), words[2].lower(), value


def on_net(node, net):
    """Whether node is net or, in an RC extraction by signoff, one of its pieces NET__N."""
    return node == net or node.startswith(f"{net}__")


def net_capacitance(path, net):
    """The sum of every capacitor with one end on net, read from the C lines of a flat netlist."""
    path = Path(path)
    if not path.is_file():
        raise PexError(f"{path}: no such netlist")
    wanted = net.lower()
    total, count, found = 0.0, 0, False
    for number, text in hbts.logical_lines(path):
        words = hbts.tokens(text)
        if words[0].lower() == ".subckt":
            found = found or any(on_net(w.lower(), wanted) for w in words[2:] if "=" not in w)
        elif words[0][0] in "Cc":
            first, second, value = capacitor_line(words, path, number, text)
            ends = [on_net(first, wanted), on_net(second, wanted)]
            found = found or any(ends)
            if ends[0] != ends[1]:
                total += value
                count += 1
        elif not words[0].startswith("."):
            found = found or any(on_net(w.lower(), wanted) for w in words[1:] if "=" not in w)
    return Capacitance(path, net, total, found, count)


def compare(pex_path, signoff_path, net, factor=FACTOR):
    """Reads net's capacitance from both netlists and tells whether they agree within factor."""
    pex = net_capacitance(pex_path, net)
    signoff = net_capacitance(signoff_path, net)
    if not pex.found and not signoff.found:
        raise PexError(f"net {net} is in neither {pex_path} nor {signoff_path}")
    if signoff.farad > 0:
        ratio = pex.farad / signoff.farad
    else:
        ratio = math.inf if pex.farad > 0 else math.nan
    return Comparison(pex, signoff, ratio, 1 / factor <= ratio <= factor, factor)


def comparison_lines(comparison):
    def cell(reading):
        if not reading.found:
            return f"no net {reading.net} | - | {farad_text(wiring_capacitance(reading.path))}"
        return (f"{farad_text(reading.farad)} | {reading.capacitors} | "
                f"{farad_text(wiring_capacitance(reading.path))}")

    net = comparison.pex.net
    verdict = "within" if comparison.within else "outside"
    return [
        f"| Extraction | Netlist | Capacitance of {net} | Capacitors on {net} | Total capacitance |",
        "|---|---|---|---|---|",
        f"| klayout-pex | {shown(comparison.pex.path)} | {cell(comparison.pex)} |",
        f"| signoff | {shown(comparison.signoff.path)} | {cell(comparison.signoff)} |",
        "",
        f"The ratio of klayout-pex to signoff on {net} is {comparison.ratio:.3f}, {verdict} the factor of "
        f"{comparison.factor:g}.",
    ]


def write_section(report, heading, lines):
    """Replaces the report's section of that heading, or appends it."""
    text = report.read_text()
    pattern = re.compile(rf"^## {re.escape(heading)}\n.*?(?=^## |\Z)", re.MULTILINE | re.DOTALL)
    section = f"## {heading}\n\n" + "\n".join(lines).rstrip() + "\n\n"
    if pattern.search(text):
        text = pattern.sub(lambda _: section, text)
    else:
        text = text.rstrip() + "\n\n" + section
    report.write_text(text.rstrip() + "\n")


def compare_command(cell, net, pex_path, signoff_path, factor):
    report = ROOT / OUT / f"{cell}.md"
    heading = f"Capacitance of {net} against signoff"
    try:
        comparison = compare(pex_path, signoff_path, net, factor)
    except PexError as error:
        if report.is_file():
            write_section(report, heading, [f"The comparison did not run, because {error}."])
        raise
    lines = comparison_lines(comparison)
    print("\n".join(lines))
    if report.is_file():
        write_section(report, heading, lines)
    if not comparison.within:
        raise PexError(f"the capacitance of {net} differs by more than a factor of {factor:g}")


def figures(line):
    """The name and value of each figure on one line that signoff sim prints, as 'bench corner: a=1, b=2'."""
    found = []
    for item in line.split(": ", 1)[1].split(","):
        name, equals, value = item.strip().partition("=")
        if not equals or not name or not value:
            raise PexError(f"cannot read the figure '{item.strip()}' of '{line}'")
        found.append((name, value))
    return found


def figure_table(measured, bench):
    """One column for each line of figures, such as 'typical' or 'typical temp=125', one row for each figure."""
    columns, values = [], {}
    for line in measured:
        column = line.split(": ", 1)[0][len(bench) + 1:]
        columns.append(column)
        for name, value in figures(line):
            values.setdefault(name, {})[column] = value
    lines = ["| Figure | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for name, by_column in values.items():
        lines.append(f"| {name} | " + " | ".join(by_column.get(c, "-") for c in columns) + " |")
    return lines


def simulate(cell, config, bench, corner):
    """Runs one bench on the klayout-pex netlist through signoff sim and writes its figures into the report."""
    report = ROOT / OUT / f"{cell}.md"
    if not report.is_file():
        raise PexError(f"{shown(report)}: no such report, so the extraction has not run")
    heading = f"Bench {bench} at {corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    quoted = f"`{' '.join(command)}`"
    if shutil.which("signoff") is None:
        write_section(report, heading, [f"{quoted} did not run, because signoff is not on the path."])
        raise PexError("signoff is not on the path")
    code, output = in_kit(command)
    # figures
    sys.stdout.write(output)
    printed = output.strip().splitlines()
    measured = [line for line in printed if re.match(rf"{re.escape(bench)} {re.escape(corner)}( [^:]*)?: ", line)]
    rows = [line[4:] for line in printed if line.startswith("row ")]
    try:
        if code != 0 or not measured:
            raise PexError(f"signoff sim {bench} failed with exit code {code}"
                           f"{'' if measured else ' and printed no figures'}")
        table = figure_table(measured, bench)
    except PexError:
        lines = [f"{quoted} failed with exit code {code}. It printed this at its end.", "", "```"]
        lines += (printed[-12:] or ["(nothing)"]) + ["```"]
        write_section(report, heading, lines)
        raise
    lines = [f"{quoted} ran on the klayout-pex netlist and printed these figures.", ""] + table
    if rows:
        lines += ["", "signoff judged these rows on it.", ""] + [f"- {row}" for row in rows]
    write_section(report, heading, lines)


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.pex",
                                     description="klayout-pex 2.5D extraction of a cell, its comparison with "
                                                 "signoff's extraction and its re-simulation")
    parser.add_argument("cell", metavar="CELL", help="the cell, whose layout is build/gds/CELL.gds")
    task = parser.add_mutually_exclusive_group()
    task.add_argument("--compare", metavar="NET",
                      help="compare the capacitance of NET in build/pex/CELL.spice and build/extracted/CELL.spice")
    task.add_argument("--simulate", metavar="BENCH", help="run BENCH of pex/CELL.toml through signoff sim")
    parser.add_argument("--pex", type=Path, help="klayout-pex's netlist (default build/pex/CELL.spice)")
    parser.add_argument("--signoff", type=Path, help="signoff's netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--factor", type=float, default=FACTOR,
                        help=f"the ratio of the two capacitances that --compare accepts either way (default {FACTOR:g})")
    parser.add_argument("--config", type=Path, help="configuration for --simulate (default pex/CELL.toml)")
    parser.add_argument("--corner", default="typical", help="the corner that --simulate runs (default typical)")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)
    with command.reported("pex", args.debug):
        if args.compare:
            compare_command(args.cell, args.compare, args.pex or ROOT / OUT / f"{args.cell}.spice",
                            args.signoff or ROOT / SIGNOFF_OUT / f"{args.cell}.spice", args.factor)
        elif args.simulate:
            simulate(args.cell, args.config or Path("pex") / f"{args.cell}.toml", args.simulate, args.corner)
        else:
            extract(args.cell)
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
