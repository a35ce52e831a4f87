import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from virtloop.checks import hbts, raw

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
PINS = (1.0, 1.2, 1.5, "vdd")

# loop_min_v holds where the port table rates the cell: every input from 1 uA, the I4 pin from 1.2 V
RATED_INPUT = 1e-6
RATED_PIN = 1.2
BIASES = (4e-6, 5e-6, 6e-6)
SUBSTEPS = 16
TIMEOUT_S = 900
ERRORS = re.compile(r"error|abort|not available|no such|can't|cannot|could not", re.IGNORECASE)


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Extreme:
    value: float
    device: str
    plot: int
    row: int


def input_points():
    """(I1, I2, I3) of every point: each input over the decades with the others at 10 uA, then the divide points."""
    points = []
    for which in range(3):
        for current in DECADES:
            point = [OTHERS] * 3
            point[which] = current
            points.append(tuple(point))
    for i3 in DIVIDE:
        for i1 in DIVIDE:
            for i2 in DIVIDE:
                points.append((i1, i2, i3))
    return list(dict.fromkeys(points))


def pin_voltages(vdd):
    return [vdd if pin == "vdd" else pin for pin in PINS]


def loop_units(devices, prefix=PREFIX):
    """Units of each loop junction Q1 to Q4, found by base and emitter net."""
    units = {}
    for junction, (base, emitter) in LOOP.items():
        nets = (f"{prefix}.{base}", f"{prefix}.{emitter}")
        units[junction] = [d for d in devices if (d.base, d.emitter) == nets]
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


def extreme(devices, plots, greatest, rows=None):
    """The greatest or least V_CE of the devices over every point of every plot, or over the rows marked in each."""
    if not devices:
        raise CheckError("no devices to read V_CE of")
    if not plots:
        raise CheckError("no simulation results to read V_CE from")
    found = None
    for number, plot in enumerate(plots):
        marked = np.ones(plot.points, bool) if rows is None else rows[number]
        if not marked.any():
            continue
        for device in devices:
            vce = np.where(marked, collector_emitter(device, plot), -np.inf if greatest else np.inf)
            row = int(np.argmax(vce) if greatest else np.argmin(vce))
            value = float(vce[row])
            if found is None or (value > found.value if greatest else value < found.value):
                found = Extreme(value, device.path, number, row)
    if found is None:
        raise CheckError("no point lies in the range asked for")
    return found


def rated(plots, vdd):
    """Marks the rows of each plot where every input and the I4 pin lie in the cell's rated range."""
    path = current_path()
    pins = pin_voltages(vdd)
    marks = []
    for plot in plots:
        inputs = [min(path[round(float(k))]) for k in voltage(plot, "k")]
        outputs = [pins[round(float(m))] for m in voltage(plot, "m")]
        marks.append(np.array([i >= RATED_INPUT * (1 - 1e-9) and o >= RATED_PIN - 1e-9
                               for i, o in zip(inputs, outputs)]))
    return marks


def nets_of(devices):
    return sorted({n for d in devices for n in (d.collector, d.emitter)} - {hbts.GROUND})


def pwl(control, values):
    pairs = ", ".join(f"{index}, {value:.12g}" for index, value in enumerate(values))
    return f"pwl(v({control}), {pairs})"


def current_path():
    """The input points in sweep order, ending on the first so that each pin voltage starts from where the last ended."""
    points = input_points()
    return points + points[:1]


def exponents(values):
    return [math.log10(v) for v in values]


def deck(header, netlist, vdd, nets):
    path = current_path()
    pins = pin_voltages(vdd)
    vectors = " ".join(["v(k)", "v(m)"] + [f"v({n})" for n in nets])
    biases = " ".join(f"{b:.6g}" for b in BIASES)
    return f"""muldiv V_CE of every HBT over the input, output pin and IBIAS ranges
.include {header}
.include {netlist}

Vdd vdd 0 {vdd:.6g}

* The control k takes the input points at its integer values and m the output pin voltages.
* Between points k moves in steps of 1/{SUBSTEPS} with the currents changing geometrically, so
* that each step converges from the last without gmin stepping.
Vk k 0 0
Vm m 0 0
Bi1 i1s 0 I = pow(10, {pwl("k", exponents(p[0] for p in path))})
Bi2 i2s 0 I = pow(10, {pwl("k", exponents(p[1] for p in path))})
Bi3 i3s 0 I = pow(10, {pwl("k", exponents(p[2] for p in path))})
Ibias ibiass 0 {BIASES[0]:.6g}

* each input current drawn out of its pin through a meter
Vin1 i1 i1s 0
Vin2 i2 i2s 0
Vin3 i3 i3s 0
Vbias ibias ibiass 0

* output pin held by a voltage source, default trim code 100000
Bout i4 0 V = {pwl("m", pins)}
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 {CELL}

.control
set num_threads=1
set filetype=ascii
set appendwrite
foreach ibias {biases}
  alter Ibias dc = $ibias
  dc Vk 0 {len(path) - 1} {1 / SUBSTEPS} Vm 0 {len(pins) - 1} 1
  write vce.raw {vectors}
end
.endc

.end
"""


def simulate(path, timeout=TIMEOUT_S):
    """Runs ngspice on a deck in its own folder and returns the log, failing on any error it reports."""
    path = Path(path)
    log = path.with_suffix(".log")
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True,
                             text=True, timeout=timeout)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran past {timeout} s on {path}") from None
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0:
        raise CheckError(f"ngspice exited with {run.returncode} on {path}, see {log}")
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if errors:
        raise CheckError(f"ngspice reported '{errors[0]}' on {path}, see {log}")
    return text


def grid(plots):
    """Keeps the rows of the input points, failing unless each plot holds every step at every pin voltage in order."""
    steps = (len(current_path()) - 1) * SUBSTEPS + 1
    pins = len(PINS)
    if len(plots) != len(BIASES):
        raise CheckError(f"the simulation gave {len(plots)} sweeps, one for each of {len(BIASES)} IBIAS values expected")
    k = np.tile(np.arange(steps) / SUBSTEPS, pins)
    m = np.repeat(np.arange(pins), steps)
    kept = []
    for number, plot in enumerate(plots):
        if plot.points != steps * pins:
            raise CheckError(f"sweep {number + 1} holds {plot.points} of {steps * pins} points")
        if not (np.allclose(voltage(plot, "k"), k, atol=1e-9) and np.allclose(voltage(plot, "m"), m, atol=1e-9)):
            raise CheckError(f"sweep {number + 1} does not step through the points in order")
        rows = k == np.round(k)
        kept.append(raw.Plot(plot.header, plot.names, plot.kinds, plot.values[rows], plot.number, plot.source))
    return kept


def amps(value):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA")):
        if abs(value) >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} A"


def describe(found, plots, vdd, units):
    plot = plots[found.plot]
    i1, i2, i3 = current_path()[round(float(voltage(plot, "k")[found.row]))]
    pin = pin_voltages(vdd)[round(float(voltage(plot, "m")[found.row]))]
    junction = next((f"a unit of {j}" for j, members in units.items()
                     if any(d.path == found.device for d in members)), "outside the loop")
    return (f"{found.value:.4f} V on {found.device}, {junction}, with I1 {amps(i1)}, I2 {amps(i2)}, "
            f"I3 {amps(i3)}, IBIAS {amps(BIASES[found.plot])} and the I4 pin at {pin:g} V")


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
    loop = [d for junction in LOOP for d in units[junction]]

    # remove the last run's results, which appendwrite would otherwise extend
    deck_path = directory / "vce.sp"
    output = directory / "vce.raw"
    output.unlink(missing_ok=True)
    deck_path.write_text(deck(header.resolve(), netlist.resolve(), vdd, nets_of(devices)))
    simulate(deck_path)

    plots = grid(raw.read(output))
    greatest = extreme(devices, plots, greatest=True)
    least = extreme(loop, plots, greatest=False, rows=rated(plots, vdd))
    widest = extreme(loop, plots, greatest=False)
    return [
        f"max_v = {greatest.value:.6g}",
        f"loop_min_v = {least.value:.6g}",
        f"loop_min_wide_v = {widest.value:.6g}",
        f"max_v is {describe(greatest, plots, vdd, units)}",
        f"loop_min_v is {describe(least, plots, vdd, units)}",
        f"loop_min_wide_v is {describe(widest, plots, vdd, units)}",
        f"{len(devices)} HBTs, of which {len(loop)} loop units, over {len(plots)} sweeps of {plots[0].points} points",
    ]


def main():
    try:
        lines = measure()
    except (CheckError, raw.RawError, hbts.NetlistError) as error:
        print(f"vce: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
