import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from virtloop import command, kit, veriloga
from virtloop.checks import hbts, raw, reference

ROOT = Path(__file__).resolve().parents[2]
CELL = "muldiv"
SOURCE = ROOT / "views" / "muldiv.va"
OSDI = ROOT / "build" / "views" / "muldiv.osdi"
NETLIST = ROOT / "netlist" / "muldiv.spice"
DECK = ROOT / "benches" / "transfer.sp"
CONFIG = "signoff/muldiv.toml"
LIMITS = ROOT / "signoff" / "muldiv.limits.toml"
BENCH = "transfer"
CORNER = "typical"
WORK = ROOT / "build" / "model"
KIT_INIT = Path("libs.tech/ngspice/.spiceinit")

LIMIT_PCT = 1.0
INPUTS = ("i(vin1)", "i(vin2)", "i(vin3)")
OUTPUT = "i(vout)"
MODEL_RAW = "model.raw"
CELL_RAW = "cell.raw"


class ModelCheckError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    index: int
    i1: float
    i2: float
    i3: float
    model: float
    cell: float

    @property
    def error(self):
        return self.model / self.cell - 1


def check_ports(source, netlist=NETLIST, cell=CELL):
    """The subcircuit's ports, which the module must take in the same order."""
    module, ports = veriloga.module_ports(source)
    try:
        cells = hbts.read(netlist).subcircuits
    except hbts.NetlistError as error:
        raise ModelCheckError(str(error)) from None
    if cell not in cells:
        raise ModelCheckError(f"{netlist} holds no subcircuit {cell}")
    wanted = [port.upper() for port in cells[cell].ports]
    if module != cell:
        raise ModelCheckError(f"{source}: the module is {module}, not {cell}")
    given = [port.upper() for port in ports]
    if given == wanted:
        return list(cells[cell].ports)
    missing = [p for p in wanted if p not in given]
    extra = [p for p in given if p not in wanted]
    if missing or extra:
        words = [f"lacks {' '.join(missing)}" if missing else "", f"adds {' '.join(extra)}" if extra else ""]
        raise ModelCheckError(f"{source}: module {module} {' and '.join(w for w in words if w)} "
                              f"against subcircuit {cell} of {netlist}")
    at = next(n for n, (a, b) in enumerate(zip(given, wanted)) if a != b)
    raise ModelCheckError(f"{source}: port {at + 1} of module {module} is {ports[at]}, where subcircuit {cell} "
                          f"of {netlist} has {wanted[at]}")


def typical_corner(limits=LIMITS):
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelCheckError(f"cannot read the corners of {limits}: {error}") from None
    for corner in corners:
        if corner.get("name") == CORNER:
            try:
                return float(corner["vdd"]), float(corner["temp"])
            except (KeyError, TypeError, ValueError):
                raise ModelCheckError(f"{limits}: corner {CORNER} gives no numeric vdd and temp") from None
    raise ModelCheckError(f"{limits} has no corner {CORNER}")


def model_deck(deck, ports, module, vdd, temp):
    """The bench's own sources and sweep, with the cell replaced by the compiled model."""
    deck = Path(deck)
    if not deck.is_file():
        raise ModelCheckError(f"{deck}: no such bench deck")
    lines = deck.read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not lines or not starts:
        raise ModelCheckError(f"{deck} has no .control block")
    body = lines[1:starts[0]]
    sweeps = [line.strip() for line in lines[starts[0]:] if line.strip().lower().startswith("dc ")]
    if len(sweeps) != 1:
        raise ModelCheckError(f"{deck} holds {len(sweeps)} dc sweeps in its .control block, not one")
    nodes = " ".join(ports)
    return "\n".join([
        f"{lines[0].strip()}, Verilog-A model",
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        f".model {module}_model {module}",
        f".subckt {CELL} {nodes}",
        f"Nmodel {nodes} {module}_model",
        ".ends",
        *body,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        sweeps[0],
        f"write {MODEL_RAW} {' '.join(INPUTS)} {OUTPUT}",
        ".endc",
        ".end",
        "",
    ])


def simulate_model(source, osdi, work, deck=DECK, netlist=NETLIST):
    """Runs the bench's sweep on the compiled model in ngspice; returns the raw file's plot."""
    source, osdi, work = Path(source), Path(osdi), Path(work)
    ports = check_ports(source, netlist)
    module, _ = veriloga.module_ports(source)
    if not osdi.is_file():
        raise ModelCheckError(f"{osdi}: no compiled model there; python -m virtloop.build {CELL} writes it")
    if osdi.stat().st_mtime < source.stat().st_mtime:
        raise ModelCheckError(f"{osdi} is older than {source}; python -m virtloop.build {CELL} compiles it again")
    setup = kit.path(KIT_INIT)
    command = shutil.which("ngspice")
    if command is None:
        raise ModelCheckError("ngspice is not on PATH")

    work.mkdir(parents=True, exist_ok=True)
    (work / MODEL_RAW).unlink(missing_ok=True)
    init = setup.read_text().rstrip("\n") + f"\nosdi '{osdi.resolve()}'\n"
    (work / ".spiceinit").write_text(init)
    vdd, temp = typical_corner()
    (work / "model.sp").write_text(model_deck(deck, ports, module, vdd, temp))
    env = kit.environment(PDK=kit.NAME)
    done = subprocess.run([command, "-b", "model.sp"], cwd=work, env=env, capture_output=True, text=True)
    said = done.stdout + done.stderr
    (work / "model.log").write_text(said)
    errors = [line.strip() for line in said.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        cause = errors[0] if errors else f"exit {done.returncode}"
        raise ModelCheckError(f"ngspice failed on the model in {work / 'model.sp'}: {cause}")
    return only_plot(work / MODEL_RAW)


def simulate_cell(work):
    """Runs the transfer bench on the signed-off extraction at the typical corner and 27 C; returns its raw file."""
    command = shutil.which("signoff")
    if command is None:
        raise ModelCheckError("signoff is not on PATH, so the cell can't be simulated")
    _, temp = typical_corner()
    env = kit.environment(PDK=kit.NAME)

    # Run into a folder of the check's own, because signoff sim empties its --out folder first and
    # its default is the sign-off run's build/signoff/muldiv.
    folder = (Path(work) / "cell").resolve()
    done = subprocess.run([command, "sim", CONFIG, BENCH, "--corner", CORNER, "--at", f"temp={temp:g}",
                           "--out", str(folder)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip().splitlines()
    if done.returncode != 0:
        raise ModelCheckError(f"signoff sim of the {BENCH} bench exited with {done.returncode}: "
                              f"{said[-1] if said else 'no output'}")
    found = sorted(folder.glob(f"spec/{BENCH}/{CORNER}*/{BENCH}.raw"))
    if len(found) != 1:
        raise ModelCheckError(f"{len(found)} raw files of the {BENCH} bench at {CORNER} under {folder}, not one")
    Path(work).mkdir(parents=True, exist_ok=True)
    kept = Path(work) / CELL_RAW
    raw.write(kept, raw.read(found[0]), list(INPUTS) + [OUTPUT])
    return kept


def only_plot(path):
    plots = raw.read(path)
    if len(plots) != 1:
        raise ModelCheckError(f"{path} holds {len(plots)} plots, not the one of a transfer sweep")
    return plots[0]


def compare(model, cell):
    """Each point of the two sweeps, matched by its input currents."""
    model, cell = (reference.whole_points(plot) for plot in (model, cell))
    if model.points != cell.points:
        raise ModelCheckError(f"{model.source} holds {model.points} points and {cell.source} {cell.points}")
    drawn = {}
    for name in INPUTS:
        ours, theirs = model[name], cell[name]
        apart = np.flatnonzero(~np.isclose(ours, theirs, rtol=1e-6, atol=0))
        if apart.size:
            at = apart[0]
            raise ModelCheckError(f"{cell.source}: {name} is {theirs[at]:.6g} A at point {at}, where "
                                  f"{model.source} has {ours[at]:.6g} A")
        drawn[name] = theirs
    points = []
    for index, (i1, i2, i3, ours, theirs) in enumerate(zip(*drawn.values(), -model[OUTPUT], -cell[OUTPUT])):
        for current, source in ((theirs, cell.source), (ours, model.source)):
            if not (math.isfinite(current) and current > 0):
                raise ModelCheckError(f"{source}: I4 is {current:.4g} A at point {index}, not a current into the pin")
        points.append(Point(index, i1, i2, i3, ours, theirs))
    return points


def worst(points):
    if not points:
        raise ModelCheckError("no points to compare")
    return max(points, key=lambda p: abs(p.error))


def describe(point):
    return (f"point {point.index}, I1 = {point.i1 * 1e6:.4g} uA, I2 = {point.i2 * 1e6:.4g} uA, "
            f"I3 = {point.i3 * 1e6:.4g} uA: I4 is {point.model * 1e6:.6g} uA in the model and "
            f"{point.cell * 1e6:.6g} uA in the cell")


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.checks.model",
                                     description="Compares the Verilog-A model of muldiv with the extracted cell "
                                                 "over the transfer grid at the typical corner.")
    parser.add_argument("--source", type=Path, default=SOURCE, help="the Verilog-A model")
    parser.add_argument("--osdi", type=Path, default=OSDI, help="the model compiled by OpenVAF")
    parser.add_argument("--cell-raw", type=Path,
                        help="a raw file of the transfer bench on the cell at the typical corner and 27 C "
                             "(default: run signoff sim for it)")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the schematic that holds subcircuit muldiv")
    parser.add_argument("--work", type=Path, default=WORK, help="the folder for the model's run")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)

    with command.reported("model", args.debug):
        model = simulate_model(args.source, args.osdi, args.work, netlist=args.netlist)
        cell = only_plot(args.cell_raw if args.cell_raw else simulate_cell(args.work))
        found = worst(compare(model, cell))

        figure = 100 * found.error
        print(f"model_error_pct = {figure:.6g}")
        print(f"model_error_pct is at {describe(found)}")
        if abs(figure) > LIMIT_PCT:
            print(f"model: the model is {figure:+.3f} % off the cell at {describe(found)}, "
                  f"past the limit of {LIMIT_PCT:g} %", file=sys.stderr)
            return 1
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
