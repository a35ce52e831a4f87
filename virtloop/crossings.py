import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from virtloop import build, command

ROOT = Path(build.ROOT)
BENCH = "transfer"
CONFIG = ROOT / "crossings" / "muldiv.toml"
ROWS = (ROOT / "signoff" / "muldiv.limits.toml", ROOT / "signoff" / "muldiv.toml")
FIGURES = ("error_pct", "pin_min_v", "x_headroom_v", "reference_error_pct", "predicted_error_pct")
LOGS = ("run.log", "post.log")
FIELDS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
FOLDER = re.compile(r"^(?P<corner>\w+?)_ibias_(?P<ibias>[^_\s]+)_temp_(?P<temp>[-+]?[\d.]+)$")
WHERE = re.compile(r"^(?P<corner>\w+) ibias=(?P<ibias>\S+) temp=(?P<temp>[-+]?[\d.]+)$")


class CrossingsError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    limit: float
    upper: bool
    unit: str

    def margin(self, value):
        return self.limit - value if self.upper else value - self.limit

    @property
    def words(self):
        return f"{'at most' if self.upper else 'at least'} {self.limit:g} {self.unit}"


@dataclass(frozen=True)
class Run:
    corner: str
    ibias: str
    temp: float
    figures: dict


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None


def crossings(config):
    """The corners that the configuration adds to those of its included limits, in its order."""
    corners = read_toml(config).get("corner", [])
    if not corners:
        raise CrossingsError(f"{config}: no [[corner]] entries")
    for corner in corners:
        missing = [key for key in ("name", "process", "hbt", "res", "cap", "vdd") if key not in corner]
        if missing:
            raise CrossingsError(f"{config}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
    return corners


def bench_rows(paths):
    """The rows that read a figure of the bench, and the temperatures at which they hold."""
    rows, temps = [], set()
    for path in paths:
        for spec in read_toml(path).get("spec", []):
            figure = spec.get("figure", "")
            if not figure.startswith(f"{BENCH}.") or spec.get("samples"):
                continue
            limits = [key for key in ("max", "min") if key in spec]
            if len(limits) != 1:
                raise CrossingsError(f"{path}: row {spec.get('name')} needs one of max and min")
            rows.append(Row(spec["name"], figure.split(".", 1)[1], float(spec[limits[0]]), limits[0] == "max",
                            spec.get("unit", "")))
            temps.update(float(temp) for temp in spec.get("at", {}).get("temp", []))
    if not rows:
        raise CrossingsError(f"{', '.join(map(str, paths))}: no row reads a figure of the {BENCH} bench")
    if not temps:
        raise CrossingsError(f"{', '.join(map(str, paths))}: the {BENCH} rows name no temperatures")
    return rows, sorted(temps)


def figures_of(folder):
    """Every NAME = VALUE that the run's deck and its post command printed."""
    found = {}
    for name in LOGS:
        log = folder / name
        if not log.is_file():
            raise CrossingsError(f"{log}: no log, so the run did not finish")
        for count, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match[2].strip())
            except ValueError:
                raise CrossingsError(f"{log}:{count}: cannot read '{match[2].strip()}' as {match[1]}") from None
            if not math.isfinite(value):
                raise CrossingsError(f"{log}:{count}: {match[1]} is {match[2].strip()}")
            if match[1] in found:
                raise CrossingsError(f"{log}:{count}: {match[1]} is printed a second time")
            found[match[1]] = value
    return found


def measured(out, row):
    """The runs for which signoff's values file holds a value of the row, as corner, IBIAS and temperature."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise CrossingsError(f"{path}: no values file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != FIELDS:
        raise CrossingsError(f"{path}: the header is not {','.join(FIELDS)}")
    held = set()
    for count, line in enumerate(lines[1:], 2):
        if len(line) != len(FIELDS):
            raise CrossingsError(f"{path}:{count}: {len(line)} fields, not {len(FIELDS)}")
        if line[0] != row.name:
            continue
        where = WHERE.match(line[1])
        if not where:
            raise CrossingsError(f"{path}:{count}: cannot read the run '{line[1]}'")
        if line[4] != "layout":
            raise CrossingsError(f"{path}:{count}: the run {line[1]} simulated the {line[4]} netlist, not the layout")
        held.add((where["corner"], where["ibias"], float(where["temp"])))
    return held


def read_runs(out, corners, ibias, temps, rows):
    base = out / "spec" / BENCH
    if not base.is_dir():
        raise CrossingsError(f"{base}: no runs of the {BENCH} bench")
    folders = {}
    for folder in base.iterdir():
        match = FOLDER.match(folder.name)
        if not match:
            raise CrossingsError(f"{folder}: not a run at a corner, an IBIAS and a temperature")
        folders[(match["corner"], match["ibias"], float(match["temp"]))] = folder
    held = measured(out, rows[0])
    runs = []
    for corner in corners:
        for temp in temps:
            for bias in ibias:
                key = (corner["name"], bias, temp)
                label = f"{corner['name']} at {temp:g} C and IBIAS = {bias}"
                if key not in folders:
                    raise CrossingsError(f"{base}: no run of {label}")
                if key not in held:
                    raise CrossingsError(f"{out / 'spec' / 'values.csv'}: no value of {rows[0].name} for "
                                         f"{label}, so signoff voided the run")
                figures = figures_of(folders[key])
                missing = [name for name in FIGURES if name not in figures]
                if missing:
                    raise CrossingsError(f"{folders[key]}: the run prints no {', '.join(missing)}")
                runs.append(Run(corner["name"], bias, temp, figures))
    return runs


def misses(runs, rows):
    return [(run, row) for run in runs for row in rows if row.margin(run.figures[row.figure]) < 0]


def report(runs, rows, corners, out, config):
    least = {row.name: min(runs, key=lambda run: row.margin(run.figures[row.figure])) for row in rows}
    headroom = min(runs, key=lambda run: run.figures["x_headroom_v"])
    missed = misses(runs, rows)
    lines = [
        "# Crossings of the multiply-divide cell",
        "",
        f"Generated by `python -m virtloop.crossings` from the runs of `signoff sim {config} {BENCH}` in "
        f"{out}, on the extracted cell. Each crossing runs at the temperatures of the {BENCH} rows and at "
        f"each IBIAS of the table.",
        "",
        "| Crossing | MOS | HBT | Resistors | Capacitors | VDD (V) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['hbt']} | {corner['res']} | "
                     f"{corner['cap']} | {corner['vdd']:g} |")
    header = ["Crossing", "Temp (C)", "IBIAS"]
    for row in rows:
        header += [f"{row.figure} ({row.unit})", f"Margin to {row.name} ({row.unit})"]
    header += ["x_headroom_v (V)", "reference_error_pct (%)", "predicted_error_pct (%)"]
    lines += ["", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for run in runs:
        cells = [run.corner, f"{run.temp:g}", run.ibias]
        for row in rows:
            margin = row.margin(run.figures[row.figure])
            cells += [f"{run.figures[row.figure]:.4g}", f"{margin:+.4g}{' (miss)' * (margin < 0)}"]
        cells += [f"{run.figures[name]:.4g}" for name in ("x_headroom_v", "reference_error_pct", "predicted_error_pct")]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "| Row | Limit | Least margin | Where |", "|---|---|---|---|"]
    for row in rows:
        run = least[row.name]
        lines.append(f"| {row.name} | {row.words} | {row.margin(run.figures[row.figure]):+.4g} {row.unit} | "
                     f"{run.corner} at {run.temp:g} C, IBIAS = {run.ibias} |")
    lines += [
        "",
        f"The least VDD - V(X) is {headroom.figures['x_headroom_v']:.4g} V, at {headroom.corner}, "
        f"{headroom.temp:g} C and IBIAS = {headroom.ibias}. The saturation currents that the reference prints "
        f"stay in each run's post.log.",
        "",
    ]
    if missed:
        lines.append("The runs below miss a row.")
        lines += ["", "| Crossing | Temp (C) | IBIAS | Row | Figure |", "|---|---|---|---|---|"]
        lines += [f"| {run.corner} | {run.temp:g} | {run.ibias} | {row.name}, {row.words} | "
                  f"{run.figures[row.figure]:.4g} {row.unit} |" for run, row in missed]
    else:
        lines.append("No run misses a row.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.crossings",
                                     description="Tabulates the transfer bench's figures at the crossings of a "
                                                 "configuration, with their margins to the rows.")
    parser.add_argument("out", type=Path, nargs="?", help="the --out folder of the signoff sim run")
    parser.add_argument("--config", type=Path, default=CONFIG, help="the configuration that holds the crossings")
    parser.add_argument("--rows", type=Path, nargs="+", default=list(ROWS), help="files that hold the bench's rows")
    parser.add_argument("--ibias", default="5u", help="the IBIAS values of the run, with commas between them")
    parser.add_argument("--report", type=Path, help="Markdown report to write")
    parser.add_argument("--names", action="store_true", help="print the crossings' names, with commas between them")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)

    with command.reported("crossings", args.debug):
        corners = crossings(args.config)
        if args.names:
            print(",".join(corner["name"] for corner in corners))
            return 0
        if args.out is None:
            raise CrossingsError("no run folder")
        ibias = [value.strip() for value in args.ibias.split(",")]
        if not all(ibias):
            raise CrossingsError(f"cannot read the IBIAS values '{args.ibias}'")
        rows, temps = bench_rows(args.rows)
        runs = read_runs(args.out, corners, ibias, temps, rows)

        text = report(runs, rows, corners, args.out, args.config)
        if args.report:
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(text)
        for run in runs:
            print(f"{run.corner:<20} {run.temp:>5g} C {run.ibias:>4}  "
                  + "  ".join(f"{name} {run.figures[name]:.4g}" for name in FIGURES))
        for run, row in misses(runs, rows):
            print(f"crossings: {run.corner} at {run.temp:g} C and IBIAS = {run.ibias} misses {row.name}, "
                  f"{run.figures[row.figure]:.4g} {row.unit} against {row.words}")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
