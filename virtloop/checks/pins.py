import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from virtloop import command
from virtloop.checks import raw

PINS = ("v(i1)", "v(i2)", "v(i3)")
TIME = "time"


class PinCheckError(Exception):
    pass


@dataclass(frozen=True)
class Lowest:
    value: float
    pin: str
    plot: int
    row: int


def selected(plot, after=None):
    """Marks the rows of a plot to read, all of them or those of a transient plot at or after a time."""
    if after is None:
        rows = np.ones(plot.points, bool)
    elif not math.isfinite(after):
        raise PinCheckError(f"cannot select rows after a time of {after}")
    elif plot.names[0] != TIME:
        raise PinCheckError(f"{plot.source}: plot {plot.number} is swept over {plot.names[0]}, not {TIME}, "
                            f"so it has no rows after {after:g} s")
    else:
        # Take a time a rounding error short of the one asked for as equal to it.
        rows = plot[TIME] >= after - 1e-9 * abs(after)
    if not rows.any():
        window = "" if after is None else f" at or after {after:g} s"
        raise PinCheckError(f"{plot.source}: plot {plot.number} has no rows{window}")
    return rows


def least(plots, pins=PINS, after=None):
    """The least voltage on any of the pins over every plot, with the pin, the plot's index in plots and the row."""
    if not plots:
        raise PinCheckError("no plots to read the pin voltages from")
    if not pins:
        raise PinCheckError("no pins to read")
    found = None
    for index, plot in enumerate(plots):
        rows = selected(plot, after)
        for pin in pins:
            voltages = plot[pin]
            bad = np.flatnonzero(~np.isfinite(voltages))
            if bad.size:
                raise PinCheckError(f"{plot.source}: plot {plot.number} holds {voltages[bad[0]]} "
                                    f"for {pin} at row {bad[0]}")
            row = int(np.argmin(np.where(rows, voltages, np.inf)))
            if found is None or voltages[row] < found.value:
                found = Lowest(float(voltages[row]), pin, index, row)
    return found


def where(lowest, plots):
    plot = plots[lowest.plot]
    scale = plot.names[0]
    unit = " s" if scale == TIME else ""
    return (f"{lowest.value:.4f} V on {lowest.pin} in plot {plot.number} of {Path(plot.source).name}, "
            f"at {scale} {plot.values[lowest.row, 0]:g}{unit}")


def located(name):
    directory = os.environ.get("SIGNOFF_DIR", "").strip()
    return Path(directory) / name if directory else Path(name)


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.checks.pins",
                                     description="Least voltage on the input pins I1, I2 and I3 over every plot "
                                                 "of an ngspice ascii raw file.")
    parser.add_argument("raw", metavar="FILE", help="the raw file, in $SIGNOFF_DIR when that is set")
    parser.add_argument("--after", type=float, metavar="SECONDS",
                        help="read only the rows at or after this time, in transient plots alone")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)

    with command.reported("pins", args.debug):
        plots = raw.read(located(args.raw))
        lowest = least(plots, after=args.after)
        print(f"pin_min_v = {lowest.value:.6g}")
        print(f"pin_min_v is {where(lowest, plots)}")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
