import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    header: list
    names: list
    kinds: list
    values: np.ndarray
    number: int
    source: str

    @property
    def points(self):
        return self.values.shape[0]

    def __getitem__(self, name):
        name = name.lower()
        if name not in self.names:
            raise RawError(f"{self.source}: plot {self.number} has no vector {name}")
        return self.values[:, self.names.index(name)]


def read(path):
    """Reads every plot of an ngspice ascii raw file, as written with appendwrite."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    plots = []
    at = 0
    while at < len(lines):
        if not lines[at].strip():
            at += 1
            continue
        plot, at = read_plot(path, lines, at, len(plots) + 1)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def read_plot(path, lines, at, number):
    where = f"{path}: plot {number}"

    # header
    header = []
    while True:
        if at >= len(lines):
            raise RawError(f"{where} ends inside its header")
        key, colon, value = lines[at].partition(":")
        if not colon:
            raise RawError(f"{path}:{at + 1}: cannot read '{lines[at].strip()}' as a header line")
        at += 1
        key = key.strip()
        if key == "Variables":
            break
        header.append((key, value.strip()))
    fields = dict(header)
    if "real" not in fields.get("Flags", "").split():
        raise RawError(f"{where} is not a real plot (flags '{fields.get('Flags', '')}')")
    count = header_integer(fields, "No. Variables", where)
    points = header_integer(fields, "No. Points", where)

    # variables
    names, kinds = [], []
    for index in range(count):
        if at >= len(lines):
            raise RawError(f"{where} ends inside its list of variables")
        words = lines[at].split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}:{at + 1}: cannot read '{lines[at].strip()}' as variable {index}")
        names.append(words[1].lower())
        kinds.append(words[2])
        at += 1
    if at < len(lines) and lines[at].strip() == "Binary:":
        raise RawError(f"{where} is binary; the deck must set filetype=ascii")
    if at >= len(lines) or lines[at].strip() != "Values:":
        raise RawError(f"{where} has no 'Values:' line after its {count} variables")
    at += 1

    # Take every entry up to the next plot's title, so that a short plot is not filled from the
    # next one and a long one cannot hide rows past its No. Points.
    need = points * (count + 1)
    words = []
    while at < len(lines) and not lines[at][:1].isalpha():
        words.extend((at + 1, word) for word in lines[at].split())
        at += 1
    if len(words) < need:
        raise RawError(f"{where} is truncated: {len(words)} of {need} entries "
                       f"for {points} points of {count} vectors")
    if len(words) > need:
        line, word = words[need]
        raise RawError(f"{path}:{line}: plot {number} runs on past its last point with '{word}': {len(words)} "
                       f"entries where {points} points of {count} vectors take {need}")

    # values
    values = np.empty((points, count))
    for point in range(points):
        line, word = words[point * (count + 1)]
        if word != str(point):
            raise RawError(f"{path}:{line}: point {point} is numbered '{word}'")
        for index in range(count):
            line, word = words[point * (count + 1) + 1 + index]
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RawError(f"{path}:{line}: cannot read '{word}' as the value of "
                               f"{names[index]} at point {point}")
            values[point, index] = value
    return Plot(header, names, kinds, values, number, str(path)), at


def header_integer(fields, key, where):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"{where} has no readable '{key}' line") from None
    if value < 1:
        raise RawError(f"{where} has {key.lower()[4:]} {value}")
    return value


def write(path, plots, names=None):
    """Writes plots in ngspice's ascii raw format, with only the named vectors after each plot's scale."""
    with open(path, "w") as out:
        for plot in plots:
            if names is not None:
                absent = sorted(set(names) - set(plot.names))
                if absent:
                    raise RawError(f"{plot.source}: plot {plot.number} has no vector {absent[0]}")
            keep = [plot.names[0]] + [n for n in plot.names[1:] if names is None or n in names]
            columns = [plot.names.index(n) for n in keep]

            for key, value in plot.header:
                if key == "No. Variables":
                    value = len(keep)
                elif key == "No. Points":
                    value = plot.points
                out.write(f"{key}: {value}\n")
            out.write("Variables:\n")
            for index, column in enumerate(columns):
                out.write(f"\t{index}\t{plot.names[column]}\t{plot.kinds[column]}\n")
            out.write("Values:\n")
            for point in range(plot.points):
                row = plot.values[point, columns]
                out.write(f" {point}\t{row[0]:.15e}\n")
                out.write("".join(f"\t{value:.15e}\n" for value in row[1:]))
                out.write("\n")
