import math
import os
import re
import sys
from pathlib import Path

from virtloop import command
from virtloop.checks import hbts, raw
from virtloop.checks.pins import located
from virtloop.checks.vce import CheckError, collector_emitter, environment, extreme, simulate

INCLUDE = re.compile(r"^(\s*\.inc(?:lude)?\s+)(['\"]?)([^'\"\s]+)\2(.*)$", re.IGNORECASE)
SAVED_PER_LINE = 6


def instances(deck, netlist):
    """The deck's top-level instances of the netlist's subcircuits, as (name, nodes, cell)."""
    found = []
    depth = 0
    control = False
    for number, text in hbts.logical_lines(deck):
        words = hbts.tokens(text)
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword.startswith("x") and not control and depth == 0:
            inst = hbts.instance([w.lower() for w in words], f"{deck}:{number}")
            if inst.cell in netlist.subcircuits:
                found.append(inst)
    if not found:
        raise CheckError(f"{deck} instantiates no subcircuit of {', '.join(str(p) for p in netlist.sources)}")
    return found


def devices_of(deck, netlist_path):
    netlist = hbts.read(netlist_path)
    devices = []
    for inst in instances(deck, netlist):
        ports = netlist.subcircuits[inst.cell].ports
        if len(inst.nodes) != len(ports):
            raise CheckError(f"{inst.source}: {inst.name} has {len(inst.nodes)} nodes, "
                             f"{inst.cell} has {len(ports)} ports")
        devices += hbts.find(netlist_path, inst.cell, inst.name, dict(zip(ports, inst.nodes)), required=False)
    if not devices:
        raise CheckError(f"{deck} instantiates no npn13G2 through its cells")
    return devices


def finite(devices, plots):
    """Fails on a value that is not a number on any net that an HBT sits on."""
    nets = sorted({net for d in devices for net in (d.collector, d.emitter)} - {hbts.GROUND})
    for plot in plots:
        for net in nets:
            values = plot[f"v({net})"]
            bad = [index for index, value in enumerate(values) if not math.isfinite(value)]
            if bad:
                raise CheckError(f"{plot.source}: plot {plot.number} holds {values[bad[0]]} for v({net}) "
                                 f"at row {bad[0]}")


def saved(devices):
    """The .save lines of every net on which an HBT's collector or emitter sits."""
    nets = sorted({net for d in devices for net in (d.collector, d.emitter)} - {hbts.GROUND})
    return [".save " + " ".join(f"v({net})" for net in nets[start:start + SAVED_PER_LINE])
            for start in range(0, len(nets), SAVED_PER_LINE)]


def composed(deck, header, netlist, devices):
    """The deck as ngspice runs it from another folder.

    The corner's header and the cells follow the title, the deck's own includes are taken from
    its folder, and the header's parameters and the nets of every HBT come before the control
    section, so that the corner's values hold and its write commands save those nets.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise CheckError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match[3]).is_absolute():
            line = f"{match[1]}{(Path(deck).parent / match[3]).resolve()}{match[4]}"
        body.append(line)
    control = next((k for k, line in enumerate(body) if line.strip().lower().startswith(".control")), None)
    if control is None:
        raise CheckError(f"{deck} has no control section to write its raw files")

    # Repeat the header's parameters after the deck's own, because the last .param wins and the
    # deck holds its defaults for a run by hand.
    parameters = [line for line in Path(header).read_text().splitlines() if line.strip().lower().startswith(".param")]
    body[control:control] = parameters + saved(devices)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run(deck, netlist, devices, raws):
    """Writes the deck into $SIGNOFF_DIR with the corner's header and runs it, after removing old raw files."""
    directory = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    for path in (directory, header):
        if not path.exists():
            raise CheckError(f"{path} does not exist")
    for name in raws:
        (directory / name).unlink(missing_ok=True)
    path = directory / Path(deck).name
    path.write_text(composed(deck, header.resolve(), Path(netlist).resolve(), devices))
    simulate(path)


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.checks.deck_vce",
                                     description="Greatest V_CE of every npn13G2 in the cells that a deck "
                                                 "instantiates, over every plot of its ascii raw files.")
    parser.add_argument("deck", metavar="DECK", help="the bench deck, whose top-level instances are read")
    parser.add_argument("raw", metavar="RAW", nargs="+", help="raw files, in $SIGNOFF_DIR when that is set")
    parser.add_argument("--netlist", metavar="FILE",
                        help="the cells' netlist (default: $SIGNOFF_NETLIST, which signoff sets)")
    parser.add_argument("--run", action="store_true",
                        help="run the deck first in $SIGNOFF_DIR with the header $SIGNOFF_HEADER and the netlist, "
                             "saving the nets of every HBT, as a signoff command bench")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)

    with command.reported("deck_vce", args.debug):
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST", "").strip()
        if not netlist:
            raise CheckError("no netlist: give --netlist or run this as a signoff post script")
        devices = devices_of(Path(args.deck), Path(netlist))
        if args.run:
            run(args.deck, netlist, devices, args.raw)
        plots = [plot for name in args.raw for plot in raw.read(located(name))]
        finite(devices, plots)
        greatest = extreme(devices, plots, greatest=True)

        plot = plots[greatest.plot]
        print(f"max_v = {greatest.value:.6g}")
        print(f"max_v is {greatest.value:.4f} V on {greatest.device} in plot {plot.number} of "
              f"{Path(plot.source).name}, at {plot.names[0]} {plot.values[greatest.row, 0]:g}")
        print(f"{len(devices)} HBTs over {len(plots)} plots of {sum(p.points for p in plots)} points in all")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
