import math
import os
import re
import tempfile
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import jinja2
import sympy

KEYS = ("name", "w_in", "w_out", "inputs", "outputs")
REFERENCE = "IREF"
BIAS = "IBIAS"
SUPPLIES = ("VDD", "VSS")
RESERVED = {BIAS, *SUPPLIES, REFERENCE, "GND"}

# Allow no underscore in a port name, because every internal net is a port name followed by an underscore.
PORT = re.compile(r"[A-Za-z][A-Za-z0-9]*")
CELL = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

MULDIV = ("I1", "I2", "I3", "I4", BIAS, "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", *SUPPLIES)
PIN = {name: index for index, name in enumerate(MULDIV)}

# muldiv's trim code 100000, TRIM5 down to TRIM0
TRIM = ("VDD", "VSS", "VSS", "VSS", "VSS", "VSS")

TEMPLATE = "loop.spice.j2"


class MiteError(ValueError):
    pass


@dataclass(frozen=True)
class Network:
    name: str
    source: str
    w_in: sympy.Matrix
    w_out: sympy.Matrix
    inputs: tuple
    outputs: tuple


@dataclass(frozen=True)
class Row:
    """One row of Λ with its junction counts.

    `powers` holds the row over `inputs`, which ends with IREF when a reference current was added
    to it. `total` is the row's sum before that. `counts` is d times `powers`.
    """
    number: int
    output: str
    inputs: tuple
    powers: tuple
    total: sympy.Rational
    denominator: int
    counts: tuple

    @property
    def numerators(self):
        return [name for name, count in zip(self.inputs, self.counts) for _ in range(max(count, 0))]

    @property
    def denominators(self):
        divisors = [name for name, count in zip(self.inputs, self.counts) for _ in range(max(-count, 0))]
        return divisors + [self.output] * (self.denominator - 1)


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    group: str


@dataclass(frozen=True)
class Circuit:
    name: str
    source: str
    ports: tuple
    rows: tuple
    instances: tuple

    def count(self, cell):
        return sum(instance.cell == cell for instance in self.instances)


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def fraction(number):
    value = sympy.Rational(number)
    return str(value.p) if value.q == 1 else f"{value.p}/{value.q}"


def failed(path, error):
    return MiteError(f"{path}: {(error.strerror or str(error)).lower()}")


def weight(value, where):
    if isinstance(value, bool):
        raise MiteError(f"{where}: {str(value).lower()} is not a number")
    if isinstance(value, int):
        return sympy.Integer(value)
    if isinstance(value, float):
        raise MiteError(f"{where}: {value!r} is a float, and a weight is an integer or a fraction string "
                        f"such as \"1/2\"")
    if isinstance(value, str):
        try:
            parsed = Fraction(value)
        except (ValueError, ZeroDivisionError):
            raise MiteError(f"{where}: {value!r} is not a number") from None
        return sympy.Rational(parsed.numerator, parsed.denominator)
    raise MiteError(f"{where}: {value!r} is not a number")


def matrix(data, key, source, columns=None):
    """Reads a list of rows of weights. `columns` is the width that the rows must have, if known."""
    if key not in data:
        raise MiteError(f"{source}: {key} is missing")
    rows = data[key]
    if not isinstance(rows, list):
        raise MiteError(f"{source}: {key} is not a list of rows")
    if not rows:
        raise MiteError(f"{source}: {key} is empty, with no row 1")
    width = columns
    for index, row in enumerate(rows, 1):
        if not isinstance(row, list):
            raise MiteError(f"{source}: {key} row {index} is not a list of weights")
        if not row:
            raise MiteError(f"{source}: {key} row {index} is empty, with no column 1")
        if width is None:
            width = len(row)
        elif len(row) != width:
            if columns is None:
                raise MiteError(f"{source}: {key} row {index} has {counted(len(row), 'column')}, row 1 has {width}")
            raise MiteError(f"{source}: {key} row {index} has {counted(len(row), 'column')}, w_in has {columns}")
    return sympy.Matrix([[weight(value, f"{source}: {key} row {index}, column {column}")
                          for column, value in enumerate(row, 1)]
                         for index, row in enumerate(rows, 1)])


def names(data, key, count, default, source):
    if key not in data:
        return tuple(f"{default}{index}" for index in range(1, count + 1))
    given = data[key]
    if not isinstance(given, list) or not all(isinstance(name, str) for name in given):
        raise MiteError(f"{source}: {key} is not a list of names")
    if len(given) != count:
        shape = f"w_in has {counted(count, 'column')}" if key == "inputs" else f"w_out has {counted(count, 'row')}"
        raise MiteError(f"{source}: {key} holds {counted(len(given), 'name')}, {shape}")
    for name in given:
        if not PORT.fullmatch(name):
            raise MiteError(f"{source}: {key} name {name!r} is not a letter followed by letters and digits")
        if name.upper() in RESERVED:
            raise MiteError(f"{source}: {key} name {name} is reserved for the block's own ports")
    return tuple(given)


def read(path):
    """Reads a network description from a TOML file."""
    source = str(path)
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise failed(source, error) from None
    except tomllib.TOMLDecodeError as error:
        raise MiteError(f"{source}: {error}") from None

    unknown = [key for key in data if key not in KEYS]
    if unknown:
        raise MiteError(f"{source}: unknown key {unknown[0]}, the keys are {', '.join(KEYS)}")

    w_in = matrix(data, "w_in", source)
    if w_in.rows != w_in.cols:
        raise MiteError(f"{source}: w_in has {counted(w_in.rows, 'row')} of {counted(w_in.cols, 'column')} "
                       f"and must be square")
    w_out = matrix(data, "w_out", source, columns=w_in.cols)

    inputs = names(data, "inputs", w_in.cols, "I", source)
    outputs = names(data, "outputs", w_out.rows, "O", source)
    seen = {}
    for name in inputs + outputs:
        if name.upper() in seen:
            raise MiteError(f"{source}: the name {name} is given twice")
        seen[name.upper()] = name

    name = data.get("name", Path(path).stem)
    if not isinstance(name, str) or not CELL.fullmatch(name):
        raise MiteError(f"{source}: the subcircuit name {name!r} is not a letter followed by letters, "
                        f"digits and underscores")
    return Network(name, source, w_in, w_out, inputs, outputs)


def powers(network):
    """Λ = W_out·W_in⁻¹, exact."""
    rank = network.w_in.rank()
    if rank < network.w_in.rows:
        raise MiteError(f"{network.source}: W_in is singular, rank {rank} of {network.w_in.rows}")
    return network.w_out * network.w_in.inv()


def rows(network, reference=False):
    """The rows of Λ with their junction counts.

    With `reference`, a row that does not sum to 1 takes IREF with the power 1 minus its sum.
    """
    lam = powers(network)
    needed = reference and any(sum(lam.row(m)) != 1 for m in range(lam.rows))
    inputs = network.inputs + ((REFERENCE,) if needed else ())
    found = []
    for m, output in enumerate(network.outputs):
        row = list(lam.row(m))
        total = sum(row, sympy.Integer(0))
        if needed:
            row.append(1 - total)
        denominator = math.lcm(*(int(value.q) for value in row))
        counts = tuple(int(value * denominator) for value in row)
        found.append(Row(m + 1, output, inputs, tuple(row), total, denominator, counts))
    return found


class Wiring:
    """Gathers the pins that each current feeds, then joins them straight or through copies."""

    def __init__(self):
        self.instances = []
        self.fed = defaultdict(list)

    def add(self, name, cell, group, nodes=None):
        instance = [name, list(nodes or [None] * len(MULDIV)), cell, group]
        self.instances.append(instance)
        return instance

    def feed(self, current, instance, pin):
        """Books a pin of an instance, or with no instance the output port `pin`, on a current."""
        self.fed[current].append((instance, pin))

    def join(self, current, group, must_copy=False):
        pins = self.fed.pop(current, [])
        if not pins:
            return
        if len(pins) == 1 and not must_copy:
            instance, pin = pins[0]
            instance[1][pin] = current
            return

        gate = f"{current}_VCAS"
        self.add(f"X{current}_COPYIN", "copy_in", group, (current, gate, *SUPPLIES))
        for index, (instance, pin) in enumerate(pins, 1):
            if instance is None:
                copy = pin
            else:
                copy = f"{current}_COPY{index}"
                instance[1][pin] = copy
            self.add(f"X{current}_COPY{index}", "copy_out", group, (current, gate, copy, *SUPPLIES))


def synthesize(network, reference=False):
    """The chain of muldiv cores and the current copies of every row of Λ.

    A row that does not sum to 1 is refused unless `reference` adds IREF to it.
    """
    found = rows(network, reference)
    for row in found:
        if row.total != 1 and not reference:
            raise MiteError(f"{network.source}: row {row.number} of Lambda ({row.output}) sums to "
                            f"{fraction(row.total)}, not 1, and is written only with a reference current IREF "
                            f"(--reference)")

    wiring = Wiring()
    cores = []
    for row in found:
        group = f"row {row.number}, {row.output}"
        numerators = row.numerators
        denominators = row.denominators

        # a plain copy of one input
        if not denominators:
            if numerators:
                wiring.feed(numerators[0], None, row.output)
            continue

        # the chain, core j dividing by denominator j
        last = f"{row.output}_CORE{len(denominators)}_I4"
        running = None
        for index, divisor in enumerate(denominators, 1):
            core = wiring.add(f"X{row.output}_CORE{index}", "muldiv", group)
            cores.append(core)
            nodes = core[1]
            if running is None:
                wiring.feed(numerators[0], core, PIN["I1"])
            else:
                nodes[PIN["I1"]] = running
            wiring.feed(numerators[index], core, PIN["I2"])
            wiring.feed(last if divisor == row.output else divisor, core, PIN["I3"])
            for pin, net in zip(MULDIV[5:], TRIM + SUPPLIES):
                nodes[PIN[pin]] = net
            running = f"{row.output}_CORE{index}_I4"
            nodes[PIN["I4"]] = running

        # the last core's I4, straight to the output or copied into the row's own denominators
        if row.denominator == 1:
            nodes[PIN["I4"]] = row.output
        else:
            wiring.feed(last, None, row.output)
            wiring.join(last, group, must_copy=True)

    # Copy a block input even to a lone output port, because the input must see a diode.
    inputs = found[0].inputs
    for current in inputs:
        plain = any(instance is None for instance, _ in wiring.fed.get(current, []))
        wiring.join(current, f"copies of {current}", must_copy=plain)

    for core in cores:
        wiring.feed(BIAS, core, PIN[BIAS])
    wiring.join(BIAS, f"copies of {BIAS}")

    instances = tuple(Instance(name, tuple(nodes), cell, group) for name, nodes, cell, group in wiring.instances)
    ports = inputs + network.outputs + (BIAS, *SUPPLIES)
    return Circuit(network.name, network.source, ports, tuple(found), instances)


def render(circuit):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("virtloop.mite", "."),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    environment.filters["fraction"] = fraction
    return environment.get_template(TEMPLATE).render(circuit=circuit)


def netlist(network, reference=False):
    return render(synthesize(network, reference))


def write(text, path):
    """Writes the file through a temporary file beside it, so that no partial file is left."""
    path = Path(path)
    try:
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    except OSError as error:
        raise failed(path, error) from None
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as file:
            file.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException as error:
        Path(temporary).unlink(missing_ok=True)
        if isinstance(error, OSError):
            raise failed(path, error) from None
        raise
