import sys

from virtloop import command
from virtloop.mite import fraction, read, render, rows, synthesize, write


def table(found):
    inputs = found[0].inputs
    lines = [("output", *inputs, "sum", "d", "p")]
    for row in found:
        lines.append((row.output, *map(fraction, row.powers), fraction(row.total), str(row.denominator),
                      " ".join(map(str, row.counts))))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def run(args):
    network = read(args.file)
    found = rows(network, args.reference)
    print(f"Lambda = W_out W_in^-1 of {network.name}, with each row's sum, d and p = d Lambda")
    for line in table(found):
        print(line)
    if args.netlist is None:
        for row in found:
            if row.total != 1 and not args.reference:
                print(f"{row.output} sums to {fraction(row.total)}, not 1, and is written only with --reference")
        return

    circuit = synthesize(network, args.reference)
    write(render(circuit), args.netlist)
    counts = ", ".join(f"{circuit.count(cell)} {cell}" for cell in ("muldiv", "copy_in", "copy_out"))
    print(f"wrote {args.netlist}, {counts}")


def main(argv=None):
    parser = command.Parser(
        prog="python -m virtloop.mite",
        description="Computes Lambda = W_out W_in^-1 of a MITE network described in TOML and writes the "
                    "network as a subcircuit of muldiv cores and current copies.")
    parser.add_argument("file", metavar="FILE",
                        help="the network description, with w_in, w_out and optionally name, inputs and outputs")
    parser.add_argument("--netlist", metavar="OUT",
                        help="write the subcircuit to OUT, whose folder must exist; nothing is written on an error")
    parser.add_argument("--reference", action="store_true",
                        help="add a reference input current IREF with the power 1 minus the sum to each row "
                             "that does not sum to 1, instead of refusing the netlist")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)

    with command.reported("virtloop.mite", args.debug):
        run(args)
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
