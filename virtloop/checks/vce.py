import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from virtloop import command
from virtloop.checks import hbts, pins, raw

CELL = "muldiv"
PREFIX = "xdut"
PORTS = {
    "I1": "i1", "I2": "i2", "I3": "i3", "I4": "i4", "IBIAS": "ibias",
    "TRIM5": "vdd", "TRIM4": "0", "TRIM3": "0", "TRIM2": "0", "TRIM1": "0", "TRIM0": "0",
    "VDD": "vdd", "VSS": "0",
}

# Loop units are told by their base and emitter nets rather than by their names, because
# extraction renumbers devices but keeps the labelled nets A, B, E and F of the cell.
LOOP = {"Q1": ("a", "e"), "Q2": ("b", "f"), "Q3": ("a", "f"), "Q4": ("b", "e")}

DECADES = (10e-9, 100e-9, 1e-6, 10e-6, 100e-6)
OTHERS = 10e-6
DIVIDE = (1e-6, 20e-6)
INPUTS = ("I1", "I2", "I3")
# The I4 pin at 1.5 V gave no worst case at any corner on the schematic, so the path leaves it out.
PINS = (1.0, 1.2, "vdd")

# loop_min_v holds where the port table rates the cell: every input from 1 uA, the I4 pin from 1.2 V
RATED_INPUT = 1e-6
RATED_PIN = 1.2
BIASES = (4e-6, 5e-6, 6e-6)
BIAS_METER = "i(vbias)"

# Take an absent IBIAS as 1 nA, the leakage of a driver that is off. At exactly zero the bias
# line floats, and on the extracted cell the dc solution at six of the nine corners stopped at
# a fresh start or mid-sweep under every shunt from 0.3 to 10 Tohm.
ABSENT = 1e-9

# Run the falls to the zero points and the segments without IBIAS with the I4 pin at 1.0 V and at
# VDD alone. Only reverse_veb_v reads the sweeps without IBIAS, only it and pin_min_v read the zero
# points, and the I4 pin barely moves the reverse V_EB or the input pins.
END_PINS = (1.0, "vdd")

# Run the segments without IBIAS with the I4 pin at 1.0 V alone. With IBIAS absent no row's worst
# case lay on them at any corner on the schematic, and at two pin levels they were a third of the
# bench's steps.
SEGMENT_PINS = (1.0,)

SUBSTEPS = 16

# Fall to a zero point through 1 fA, so that the last step to zero moves no node far. With the
# exponent held at 10 nA, the step from 0.625 nA to zero on the I3 fall dropped node A by about
# 0.4 V and did not converge on the extracted cell at skew_fs.
ZERO_EXPONENT = -15

# Step the segments without IBIAS four times as finely, because at 1/16 the I1 segment did not
# converge between 100 nA and 10 nA on the extracted cell at typical.
SEGMENT_SUBSTEPS = 64

ERRORS = re.compile(r"error|abort|not available|no such|can't|cannot|could not", re.IGNORECASE)


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    name: str
    bias: float
    levels: tuple
    first: int
    last: int
    substeps: int = SUBSTEPS

    def steps(self):
        return (self.last - self.first) * self.substeps + 1

    def label(self):
        if len(self.levels) > 1:
            return f"of {self.name} at IBIAS {amps(self.bias)}"
        return f"of {self.name} at IBIAS {amps(self.bias)} and pin level {self.levels[0]}"


@dataclass(frozen=True)
class Extreme:
    value: float
    device: str
    plot: int
    row: int


def path_points():
    """Each input over the decades with the others at 10 uA and the divide points, from and back to 10 uA on all."""
    points = []
    for which in range(len(INPUTS)):
        for current in DECADES:
            point = [OTHERS] * 3
            point[which] = current
            points.append(tuple(point))
    points += [(i1, i2, i3) for i3 in DIVIDE for i1 in DIVIDE for i2 in DIVIDE]
    points = list(dict.fromkeys(points))

    # Start and end at 10 uA on every input, where the I4 pin steps between its levels, because a
    # step of the pin at I1 = 10 nA did not converge on the extracted cell at slow_cold_high.
    start = points.index((OTHERS,) * 3)
    points = points[start:] + points[:start]
    return points + points[:1]


def segments():
    """Points of each segment by name, each input down the decades to 0 A, then the divide points from 20 uA down."""
    found = {}
    for which, name in enumerate(INPUTS):
        points = []
        for current in DECADES[::-1] + (0.0,):
            point = [OTHERS] * 3
            point[which] = current
            points.append(tuple(point))
        found[name] = points

    # Start the divide segment at 20 uA on every input, because a fresh operating point at 1 uA on
    # every input with IBIAS = 6 uA and the I4 pin at 1 V did not converge at fast_hot_high.
    descending = DIVIDE[::-1]
    found["divide"] = [(i1, i2, i3) for i3 in descending for i1 in descending for i2 in descending]
    return found


def input_points():
    """Every input point in the order of k, one segment after another and then the path."""

    # Put the path after the segments, because its start at IBIAS = 6 uA did not converge at typical
    # with k at 0, though the same point converged with k at 21 and at 26.
    return [point for points in segments().values() for point in points] + path_points()


def spans():
    """The first and last k of each segment and of the path by name."""
    found = {}
    first = 0
    for name, points in (segments() | {"path": path_points()}).items():
        found[name] = (first, first + len(points) - 1)
        first += len(points)
    return found


def sweeps():
    """Each dc command of the deck in order, the path at each IBIAS, the falls to the zero points, the segments."""
    points = input_points()
    span = spans()
    path = span.pop("path")
    found = [Sweep("the path", bias, tuple(range(len(PINS))), *path) for bias in BIASES]
    levels = [PINS.index(pin) for pin in END_PINS]
    for level in levels:
        for bias in BIASES + (ABSENT,):
            for name in INPUTS:
                last = span[name][1]
                found.append(Sweep(f"the {name} fall", bias, (level,), last - 1, last))
    for level in [PINS.index(pin) for pin in SEGMENT_PINS]:
        for name, (first, last) in span.items():
            driven = [k for k in range(first, last + 1) if min(points[k]) > 0]
            found.append(Sweep(f"the {name} segment", ABSENT, (level,), first, driven[-1], SEGMENT_SUBSTEPS))
    return found


def pin_voltages(vdd):
    return [vdd if pin == "vdd" else pin for pin in PINS]


def loop_units(devices, prefix=PREFIX):
    """Units of each loop junction Q1 to Q4, found by base and emitter net."""
    units = {}
    for junction, (base, emitter) in LOOP.items():
        nets = (f"{prefix}.{base}", f"{prefix}.{emitter}")
        units[junction] = [d for d in devices if d.on(*nets)]
    missing = [junction for junction, found in units.items() if not found]
    if missing:
        wanted = ", ".join(f"{j} (base {LOOP[j][0].upper()}, emitter {LOOP[j][1].upper()})" for j in missing)
        raise CheckError(f"the loop units cannot be told apart: no HBT is {wanted}")
    return units


def voltage(plot, net):
    if net == hbts.GROUND:
        return np.zeros(plot.points)
    return plot[f"v({net})"]


def collector_emitter(device, plot):
    return voltage(plot, device.collector) - voltage(plot, device.emitter)


def emitter_base(device, plot):
    return voltage(plot, device.emitter) - voltage(plot, device.base)


def extreme(devices, plots, greatest, rows=None, across=collector_emitter):
    """The greatest or least voltage across the devices, V_CE by default, over every point or the rows marked."""
    if not devices:
        raise CheckError("no devices to read voltages of")
    if not plots:
        raise CheckError("no simulation results to read voltages from")
    found = None
    for number, plot in enumerate(plots):
        marked = np.ones(plot.points, bool) if rows is None else rows[number]
        if not marked.any():
            continue
        for device in devices:
            values = np.where(marked, across(device, plot), -np.inf if greatest else np.inf)
            row = int(np.argmax(values) if greatest else np.argmin(values))
            value = float(values[row])
            if found is None or (value > found.value if greatest else value < found.value):
                found = Extreme(value, device.path, number, row)
    if found is None:
        raise CheckError("no point lies in the range asked for")
    return found


def rated(plots, vdd):
    """Marks the rows of each plot where every input and the I4 pin lie in the cell's rated range."""
    points = input_points()
    levels = pin_voltages(vdd)
    marks = []
    for plot in plots:
        inputs = [min(points[round(float(k))]) for k in voltage(plot, "k")]
        outputs = [levels[round(float(m))] for m in voltage(plot, "m")]
        marks.append(np.array([i >= RATED_INPUT * (1 - 1e-9) and o >= RATED_PIN - 1e-9
                               for i, o in zip(inputs, outputs)]))
    return marks


def driven(plots):
    """Marks the rows of each plot where every input carries current."""
    points = input_points()
    return [np.array([min(points[round(float(k))]) > 0 for k in voltage(plot, "k")]) for plot in plots]


def nets_of(devices):
    return sorted({n for d in devices for n in (d.collector, d.base, d.emitter)} - {hbts.GROUND})


def pwl(control, values):
    pairs = ", ".join(f"{index}, {value:.12g}" for index, value in enumerate(values))
    return f"pwl(v({control}), {pairs})"


def exponents(values):
    """log10 of each current, where a zero current takes ZERO_EXPONENT."""
    return [math.log10(value) if value > 0 else ZERO_EXPONENT for value in values]


def current(values):
    values = list(values)
    return f"pow(10, {pwl('k', exponents(values))}) * {pwl('k', [int(v > 0) for v in values])}"


def deck(header, netlist, vdd, nets):
    points = input_points()
    levels = pin_voltages(vdd)
    vectors = " ".join(dict.fromkeys(["v(k)", "v(m)", BIAS_METER, *pins.PINS, *(f"v({n})" for n in nets)]))
    write = f"write vce.raw {vectors}"
    runs = {kind: "\n".join(run(sweep, write) for sweep in sweeps() if sweep.name.endswith(kind))
            for kind in ("path", "fall", "segment")}
    return f"""muldiv V_CE of every HBT over the input, output pin and IBIAS ranges
.include {header}
.include {netlist}

Vdd vdd 0 {vdd:.6g}

* The control k takes the input points at its integer values and m the output pin voltages.
* Between points k moves in steps of 1/{SUBSTEPS}, or of 1/{SEGMENT_SUBSTEPS} on the segments without
* IBIAS, with the currents changing geometrically, so that each step converges from the last without
* gmin stepping. A current falls to zero geometrically towards 1e{ZERO_EXPONENT} A and linearly
* through a second factor that is 0 at its zero points alone.
.param pin_level = 0
.param bias_level = 0
Vk k 0 0
Vm m 0 {{pin_level}}
Bi1 i1s 0 I = {current(p[0] for p in points)}
Bi2 i2s 0 I = {current(p[1] for p in points)}
Bi3 i3s 0 I = {current(p[2] for p in points)}
Ibias ibiass 0 {{bias_level}}

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0
Vin3 i3 i3s 0
Vbias ibias ibiass 0

* output pin held by a voltage source, default trim code 100000
Bout i4 0 V = {pwl("m", levels)}
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 {CELL}

* Allow 200 iterations at a sweep point, because on the extracted cell at slow_devices_fast_passives
* and IBIAS = 6 uA the step where a rising I3 takes the tail off its limit did not converge in the
* default 50.
.option itl2=200

.control
set num_threads=1
set filetype=ascii
set appendwrite

* Start every sweep afresh by reset, because a new dc command goes on from the last solution in
* the PSP MOSFETs and B sources, and from the end of the path at IBIAS = 5 uA the path at 6 uA did
* not converge at typical. reset drops whatever alter set, so the pin level and IBIAS are
* parameters. The path ends on its first point, so that each step of m starts from where the last
* ended.
{runs["path"]}
* Reach each zero point by a fall of its own from the 10 nA point of its input, and leave none.
* Leaving a zero point flips node X too steeply to converge without IBIAS, a fresh operating point
* on one did not converge at slow_cold, and zero points inside a longer sweep cost a gmin stepping
* fallback at each fall and exit.
{runs["fall"]}
* nonzero points without IBIAS
{runs["segment"]}.endc

.end
"""


def run(sweep, write):
    """The lines of the control block that start a sweep afresh, run it and write it out."""
    command = f"dc Vk {sweep.first} {sweep.last} {1 / sweep.substeps}"
    if len(sweep.levels) > 1:
        command += f" Vm {sweep.levels[0]} {sweep.levels[-1]} 1"
    return (f"alterparam pin_level = {sweep.levels[0]}\nalterparam bias_level = {sweep.bias:.6g}\nreset\n"
            f"{command}\n{write}\n")


def simulate(path):
    """Runs ngspice on a deck in its own folder and returns the log, failing on any error it reports."""
    path = Path(path)
    log = path.with_suffix(".log")
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True,
                             text=True)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    text = run.stdout + run.stderr
    log.write_text(text)

    # Name the first analysis that stopped, because ngspice goes on to the next command and may
    # still exit with 0.
    stop = next((line.strip() for line in text.splitlines() if line.startswith("doAnalyses:")), None)
    where = f" at '{' '.join(stop.split())}'" if stop else ""
    if run.returncode != 0:
        raise CheckError(f"ngspice exited with {run.returncode} on {path}{where}, see {log}")
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if errors:
        raise CheckError(f"ngspice reported '{errors[0]}' on {path}{where}, see {log}")
    return text


def grid(plots):
    """Keeps the rows of the input points, failing unless the plots hold the sweeps of sweeps() in order."""
    expected = sweeps()
    if len(plots) != len(expected):
        falls = sum(sweep.name.endswith("fall") for sweep in expected) // len(END_PINS)
        parts = sum(sweep.name.endswith("segment") for sweep in expected) // len(SEGMENT_PINS)
        raise CheckError(f"the simulation gave {len(plots)} sweeps, not {len(expected)}, the path at each of "
                         f"{len(BIASES)} IBIAS values, at each of {len(END_PINS)} output pin levels {falls} falls "
                         f"to a zero point, and at {len(SEGMENT_PINS)} output pin level {parts} segments at IBIAS {amps(ABSENT)}")
    kept = []
    for number, (plot, sweep) in enumerate(zip(plots, expected)):
        steps = sweep.steps()
        name = f"sweep {number + 1}, {sweep.label()},"
        if plot.points != steps * len(sweep.levels):
            raise CheckError(f"{name} holds {plot.points} of {steps * len(sweep.levels)} points")
        k = np.tile(sweep.first + np.arange(steps) / sweep.substeps, len(sweep.levels))
        if not np.allclose(voltage(plot, "k"), k, atol=1e-9):
            raise CheckError(f"{name} does not step k from {sweep.first} to {sweep.last} in order")
        if not np.allclose(voltage(plot, "m"), np.repeat(sweep.levels, steps), atol=1e-9):
            if len(sweep.levels) == 1:
                raise CheckError(f"{name} does not hold m at {sweep.levels[0]}")
            raise CheckError(f"{name} does not step m through {', '.join(map(str, sweep.levels))} in order")
        meter = plot[BIAS_METER]
        off = np.flatnonzero(~np.isclose(meter, sweep.bias, rtol=1e-6, atol=1e-12))
        if off.size:
            raise CheckError(f"{name} draws {amps(float(meter[off[0]]))} from the IBIAS pin at row {off[0]}")
        rows = k == np.round(k)
        kept.append(raw.Plot(plot.header, plot.names, plot.kinds, plot.values[rows], plot.number, plot.source))
    return kept


def amps(value):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA")):
        if abs(value) >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} A"


def conditions(plots, number, row, vdd):
    plot = plots[number]
    i1, i2, i3 = input_points()[round(float(voltage(plot, "k")[row]))]
    pin = pin_voltages(vdd)[round(float(voltage(plot, "m")[row]))]
    bias = sweeps()[number].bias
    return (f"I1 {amps(i1)}, I2 {amps(i2)}, I3 {amps(i3)}, IBIAS {amps(bias)} "
            f"and the I4 pin at {pin:g} V")


def describe(found, plots, vdd, units):
    junction = next((f"a unit of {j}" for j, members in units.items()
                     if any(d.path == found.device for d in members)), "outside the loop")
    return f"{found.value:.4f} V on {found.device}, {junction}, with {conditions(plots, found.plot, found.row, vdd)}"


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise CheckError(f"{name} is not set; run this check as a signoff command bench")
    return value


def measure():
    directory = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    supply = environment("SIGNOFF_VDD")
    try:
        vdd = float(supply)
    except ValueError:
        raise CheckError(f"SIGNOFF_VDD is '{supply}', not a voltage") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise CheckError(f"SIGNOFF_VDD is '{supply}', not a supply voltage")
    for path in (directory, header, netlist):
        if not path.exists():
            raise CheckError(f"{path} does not exist")

    devices = hbts.find(netlist, CELL, PREFIX, PORTS)
    units = loop_units(devices)

    # remove the last run's results, which appendwrite would otherwise extend
    deck_path = directory / "vce.sp"
    output = directory / "vce.raw"
    output.unlink(missing_ok=True)
    deck_path.write_text(deck(header.resolve(), netlist.resolve(), vdd, nets_of(devices)))
    simulate(deck_path)

    return figures(grid(raw.read(output)), devices, units, vdd)


def figures(plots, devices, units, vdd):
    """The printed lines, from the plots of sweeps() in order with the rows of the input points alone."""
    loop = [d for junction in LOOP for d in units[junction]]

    # Judge V_CE at IBIAS = 4, 5 and 6 uA with every input carrying current, the range that the
    # vce_max and loop_min_vce rows cover.
    biased = [sweep.bias in BIASES for sweep in sweeps()]
    judged = [marks & on for marks, on in zip(driven(plots), biased)]
    greatest = extreme(devices, plots, greatest=True, rows=judged)
    least = extreme(loop, plots, greatest=False, rows=[marks & on for marks, on in zip(rated(plots, vdd), biased)])
    widest = extreme(loop, plots, greatest=False, rows=judged)

    # reverse junctions and input pins
    reverse = extreme(devices, plots, greatest=True, across=emitter_base)
    numbers = [number for number, on in enumerate(biased) if on]
    lowest = pins.least([plots[number] for number in numbers])
    return [
        f"max_v = {greatest.value:.6g}",
        f"loop_min_v = {least.value:.6g}",
        f"loop_min_wide_v = {widest.value:.6g}",
        f"reverse_veb_v = {reverse.value:.6g}",
        f"pin_min_v = {lowest.value:.6g}",
        f"max_v is {describe(greatest, plots, vdd, units)}",
        f"loop_min_v is {describe(least, plots, vdd, units)}",
        f"loop_min_wide_v is {describe(widest, plots, vdd, units)}",
        f"reverse_veb_v is {describe(reverse, plots, vdd, units)}",
        f"pin_min_v is {lowest.value:.4f} V on {lowest.pin} with "
        f"{conditions(plots, numbers[lowest.plot], lowest.row, vdd)}",
        f"{len(devices)} HBTs, of which {len(loop)} loop units, over {len(plots)} sweeps of "
        f"{sum(plot.points for plot in plots)} points in all",
    ]


def main(argv=None):
    parser = command.Parser(
        prog="python -m virtloop.checks.vce",
        description=f"The V_CE bench of {CELL}, which signoff runs as a command bench. It takes the run folder, "
                    "the corner's header, the netlist and the supply from SIGNOFF_DIR, SIGNOFF_HEADER, "
                    "SIGNOFF_NETLIST and SIGNOFF_VDD, which signoff sets, sweeps the inputs in ngspice and "
                    "prints max_v, loop_min_v, loop_min_wide_v, reverse_veb_v and pin_min_v.")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)
    with command.reported("vce", args.debug):
        lines = measure()
        print("\n".join(lines))
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
