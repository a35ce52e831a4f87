import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from virtloop import command, kit
from virtloop.checks import hbts, pins, raw

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "transfer.sp"
CARD = Path("libs.tech/ngspice/models/sg13g2_hbt_mod.lib")

# ngspice's own constants, so that V_T matches the simulator's
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
KELVIN = 273.15

INSTANCE = "xdut"
INPUTS = ("i(vin1)", "i(vin2)", "i(vin3)")
OUTPUT = "i(vout)"
BIAS = "i(@ibias[current])"
GRID_I3 = 10e-6

# junction, base net, emitter net in the cell
LOOP = (("q1", "a", "e"), ("q2", "b", "f"), ("q3", "a", "f"), ("q4", "b", "e"))

# I1, I2, I3 and IBIAS of the point whose saturation currents are printed
POINT = (1e-6, 1e-6, 10e-6, 5e-6)


class ReferenceCheckError(Exception):
    pass


@dataclass
class Junction:
    name: str
    base: str
    emitter: str
    units: list

    def collectors(self, element):
        # ngspice names a device in a subcircuit by its letter, the instance path and its own name
        return [f"i(@{element[0]}.{path}.{element}[ic])" for path in self.units]


@dataclass
class Card:
    element: str
    parameters: dict


@dataclass
class Point:
    plot: int
    index: int
    i1: float
    i2: float
    i3: float
    i4: float
    ibias: float
    vbe: dict
    collector: dict
    saturation: dict

    @property
    def ideal(self):
        return self.i1 * self.i2 / self.i3

    @property
    def predicted(self):
        s = self.saturation
        return self.ideal * s["q3"] * s["q4"] / (s["q1"] * s["q2"])

    @property
    def transfer_error(self):
        return self.i4 / self.ideal - 1

    @property
    def predicted_error(self):
        return self.i4 / self.predicted - 1

    @property
    def grid(self):
        return math.isclose(self.i3, GRID_I3, rel_tol=1e-6)


def card(path):
    """Reads the kit's npn13G2 subcircuit: the name of its VBIC element and its model parameters."""
    path = Path(path)
    if not path.is_file():
        raise ReferenceCheckError(f"{path}: no such model card")
    text = re.sub(r"\n\*[^\n]*", "", path.read_text(errors="replace"))
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt\s+npn13g2\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise ReferenceCheckError(f"{path} defines no subcircuit npn13G2")
    element = re.search(r"^(q\S*)\s", body.group(0), re.IGNORECASE | re.MULTILINE)
    model = re.search(r"^\.model\s+\S+\s+npn\s(.*)$", body.group(0), re.IGNORECASE | re.MULTILINE)
    if element is None or model is None:
        raise ReferenceCheckError(f"{path}: subcircuit npn13G2 has no bipolar element and model")
    parameters = {}
    for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", model.group(1)):
        parameters[name.lower()] = value.strip("'")
    return Card(element.group(1).lower(), parameters)


def emission(card):
    try:
        return float(card.parameters["nf"])
    except (KeyError, ValueError):
        raise ReferenceCheckError(f"the npn13G2 model gives no numeric nf "
                                  f"('{card.parameters.get('nf', '')}')") from None


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def bench_ports(deck, netlist):
    """The cell that the bench instantiates as xdut, and the bench net on each of its ports."""
    for number, text in hbts.logical_lines(deck):
        words = [word.lower() for word in hbts.tokens(text)]
        if words[0] == INSTANCE:
            dut = hbts.instance(words, f"{deck}:{number}")
            break
    else:
        raise ReferenceCheckError(f"{deck} has no instance {INSTANCE}")
    cells = hbts.read(netlist).subcircuits
    if dut.cell not in cells:
        raise ReferenceCheckError(f"{netlist} holds no subcircuit {dut.cell}, which {deck} instantiates")
    ports = cells[dut.cell].ports
    if len(ports) != len(dut.nodes):
        raise ReferenceCheckError(f"{dut.source}: {len(dut.nodes)} nodes for the {len(ports)} ports of {dut.cell}")
    return dut.cell, dict(zip(ports, dut.nodes))


def junctions(netlist, deck=DECK):
    """The loop's four junctions, each with every npn13G2 whose base and emitter sit on its nets."""
    cell, ports = bench_ports(deck, netlist)
    found = hbts.find(netlist, cell, INSTANCE, ports)
    loop = {}
    for name, base, emitter in LOOP:
        base, emitter = f"{INSTANCE}.{base}", f"{INSTANCE}.{emitter}"
        units = [h.path for h in found if h.on(base, emitter)]
        if not units:
            raise ReferenceCheckError(f"no npn13G2 in {netlist} has its base on {base} and its emitter "
                                      f"on {emitter}, as {name} of the loop")
        loop[name] = Junction(name, base, emitter, units)
    return loop


def vectors(loop, element):
    """Every vector that the reference reads."""
    names = list(INPUTS) + [OUTPUT, BIAS]
    for junction in loop.values():
        for net in (junction.base, junction.emitter):
            if f"v({net})" not in names:
                names.append(f"v({net})")
    for junction in loop.values():
        names.extend(junction.collectors(element))
    return names


def evaluate(plots, loop, element, n, vt):
    """Pin currents, junction operating points and the predicted I4 at every point of every plot."""
    points = []
    for plot in plots:
        i1, i2, i3 = (plot[name] for name in INPUTS)
        i4 = -plot[OUTPUT]
        ibias = plot[BIAS]
        vbe, collector, saturation = {}, {}, {}
        for name, junction in loop.items():
            vbe[name] = plot[f"v({junction.base})"] - plot[f"v({junction.emitter})"]
            collector[name] = sum(plot[v] for v in junction.collectors(element))
            saturation[name] = collector[name] / np.exp(vbe[name] / (n * vt))

        for index in range(plot.points):
            where = f"{plot.source}: plot {plot.number} point {index}"
            for pin, current in (("I1", i1), ("I2", i2), ("I3", i3), ("I4", i4)):
                if current[index] <= 0:
                    raise ReferenceCheckError(f"{where}: {pin} is {current[index]:.4g} A, not a positive current")
            for name in loop:
                if collector[name][index] <= 0:
                    raise ReferenceCheckError(f"{where}: {name} carries {collector[name][index]:.4g} A "
                                              f"of collector current")
            points.append(Point(plot.number, index, i1[index], i2[index], i3[index], i4[index], ibias[index],
                                {k: v[index] for k, v in vbe.items()},
                                {k: v[index] for k, v in collector.items()},
                                {k: v[index] for k, v in saturation.items()}))
    return points


def greatest(values, what):
    values = list(values)
    if not values:
        raise ReferenceCheckError(f"the raw file holds no {what}")
    return max(abs(v) for v in values)


def named(points, point):
    """The one point whose I1, I2, I3 and IBIAS are those given."""
    matches = [p for p in points
               if all(math.isclose(a, b, rel_tol=1e-3) for a, b in zip((p.i1, p.i2, p.i3, p.ibias), point))]
    if len(matches) != 1:
        wanted = ", ".join(f"{name} = {value * 1e6:g} uA" for name, value in zip(("I1", "I2", "I3", "IBIAS"), point))
        raise ReferenceCheckError(f"{len(matches)} points have {wanted}; one is needed")
    return matches[0]


def figures(points, point=POINT):
    grid = [p for p in points if p.grid]
    divide = [p for p in points if not p.grid]
    result = {
        "reference_error_pct": 100 * greatest((p.transfer_error for p in grid), "grid point"),
        "predicted_error_pct": 100 * greatest((p.predicted_error for p in grid), "grid point"),
    }
    # the transfer bench holds no divide point, the divide bench does
    if divide:
        result["reference_divide_error_pct"] = 100 * greatest((p.transfer_error for p in divide), "divide point")
        result["predicted_divide_error_pct"] = 100 * greatest((p.predicted_error for p in divide), "divide point")
    chosen = named(points, point)
    for name in chosen.saturation:
        result[f"is_{name}_aa"] = chosen.saturation[name] * 1e18
    return result


def model_path(given):
    if given:
        return Path(given)
    return kit.path(CARD)


def temperature(given):
    if given is not None:
        return given
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise ReferenceCheckError("no --temp was given and SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise ReferenceCheckError(f"cannot read SIGNOFF_TEMP '{text}' as a temperature") from None


def in_run_folder(name, given=None):
    """The file given, in the run folder when that is set, or else the run folder's own."""
    if given:
        return pins.located(given)
    if not os.environ.get("SIGNOFF_DIR"):
        raise ReferenceCheckError(f"no {name} was given and SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"]) / name


def whole_points(plot):
    """The plot's rows at whole values of its sweep; the bench ramps between them in quarter steps."""
    scale = plot.values[:, 0]
    whole = np.abs(scale - np.round(scale)) < 1e-6
    if not whole.any():
        raise ReferenceCheckError(f"{plot.source}: plot {plot.number} has no row at a whole value of "
                                  f"{plot.names[0]}")
    return raw.Plot(plot.header, plot.names, plot.kinds, plot.values[whole], plot.number, plot.source)


def select(plots, numbers):
    if not numbers:
        return plots
    absent = [n for n in numbers if not 1 <= n <= len(plots)]
    if absent:
        raise ReferenceCheckError(f"the raw file has {len(plots)} plots, no plot {absent[0]}")
    return [plots[n - 1] for n in numbers]


def run(transfer, netlist, temp, model=None, deck=DECK, plots=(), point=POINT, trim=None):
    """Recomputes the transfer figures of one transfer run; returns the figures and the points."""
    kit = card(model_path(model))
    n = emission(kit)
    vt = thermal_voltage(temp)
    loop = junctions(netlist, deck)
    chosen = [whole_points(plot) for plot in select(raw.read(transfer), plots)]
    points = evaluate(chosen, loop, kit.element, n, vt)
    result = figures(points, point)
    if trim is not None:
        raw.write(trim, chosen, vectors(loop, kit.element))
    return result, points


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.checks.reference",
                                     description="Recomputes the transfer figures of a muldiv transfer run "
                                                 "from its pin currents with the ideal translinear law.")
    parser.add_argument("raw", nargs="?", help="the raw file of one run, in $SIGNOFF_DIR when that is set "
                                               "(default: transfer.raw there)")
    parser.add_argument("netlist", nargs="?", help="the cells that the run simulated (default: cells.spice "
                                                   "in $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="temperature of the run in C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--model", help="npn13G2 model card (default: the kit's, in ihp-sg13g2 under $PDK_ROOT)")
    parser.add_argument("--deck", default=str(DECK), help="the bench deck that instantiates xdut")
    parser.add_argument("--plot", type=int, action="append", default=[],
                        help="read only this plot, counted from 1; repeat for more")
    parser.add_argument("--point", type=float, nargs=4, metavar=("I1", "I2", "I3", "IBIAS"),
                        default=[v * 1e6 for v in POINT], help="point in uA whose saturation currents are printed")
    parser.add_argument("--trim", help="write the plots read, with only the vectors the reference reads, to this file")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)

    with command.reported("reference", args.debug):
        transfer = in_run_folder("transfer.raw", args.raw)
        netlist = in_run_folder("cells.spice", args.netlist)
        result, _ = run(transfer, netlist, temperature(args.temp), args.model, args.deck, args.plot,
                        tuple(v * 1e-6 for v in args.point), args.trim)
        for name, value in result.items():
            print(f"{name} = {value:.10g}")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
