import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from virtloop import build, command

BENCH = "mc"
CORNER = "typical"
CODE = "trim_code"
LIMITS = Path(build.ROOT) / "signoff" / "muldiv.limits.toml"
CONFIDENCE = 0.99
FIELDS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")


@dataclass(frozen=True)
class Figure:
    label: str
    name: str
    row: str


FIGURES = (Figure("trimmed", "error_pct", "mismatch_3sigma"),
           Figure("untrimmed", "untrimmed_error_pct", "mismatch_untrimmed"))


class SampleCheckError(Exception):
    pass


@dataclass(frozen=True)
class Spread:
    samples: int
    mean: float
    sigma: float
    least: float
    greatest: float

    @property
    def three_sigma(self):
        """The 3σ figure about the mean, the larger magnitude of mean - 3σ and mean + 3σ."""
        return max(abs(self.mean - 3 * self.sigma), abs(self.mean + 3 * self.sigma))


@dataclass(frozen=True)
class Bounds:
    low: float
    high: float

    def hold(self, value):
        return self.low <= value <= self.high


@dataclass(frozen=True)
class Comparison:
    figure: Figure
    large: Spread
    small: Spread
    sigma_bounds: Bounds
    mean_bounds: Bounds

    @property
    def within(self):
        return self.sigma_bounds.hold(self.small.sigma) and self.mean_bounds.hold(self.small.mean)


def number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise SampleCheckError(f"{where}: cannot read '{text}' as {name}") from None
    if not math.isfinite(value):
        raise SampleCheckError(f"{where}: {name} is {text}")
    return value


def printed(log, names):
    """The figures of one run's log that the bench prints as NAME = VALUE, for the names asked for."""
    if not log.is_file():
        raise SampleCheckError(f"{log}: no run log")
    found = {}
    for count, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise SampleCheckError(f"{log}:{count}: {match[1]} is printed a second time")
        found[match[1]] = number(match[2].strip(), f"{log}:{count}", match[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise SampleCheckError(f"{log}: the sample has no value of {', '.join(missing)}")
    return found


def sample_folders(run, count):
    """The folders of samples 1 to count of the bench at the corner, refusing a gap or a sample past the count."""
    base = run / "spec" / BENCH
    if not base.is_dir():
        raise SampleCheckError(f"{base}: no runs of the {BENCH} bench")
    pattern = re.compile(rf"{CORNER}_sample_(\d+)")
    numbers = set()
    for folder in base.iterdir():
        match = pattern.fullmatch(folder.name)
        if not match:
            raise SampleCheckError(f"{folder}: not a sample of the {CORNER} corner")
        numbers.add(int(match[1]))
    missing = sorted(set(range(1, count + 1)) - numbers)
    if missing:
        raise SampleCheckError(f"{base}: sample {missing[0]} of {count} has no run")
    extra = sorted(numbers - set(range(1, count + 1)))
    if extra:
        raise SampleCheckError(f"{base}: sample {extra[0]} lies past the {count} samples asked for")
    return [base / f"{CORNER}_sample_{index}" for index in range(1, count + 1)]


def read_table(run):
    """Checks that the run's spec/values.csv is signoff's table and that its mismatch rows came from the layout."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SampleCheckError(f"{path}: no values file")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != FIELDS:
        raise SampleCheckError(f"{path}: the header is not {','.join(FIELDS)}")
    netlists = {}
    for count, row in enumerate(rows[1:], 2):
        if len(row) != len(FIELDS):
            raise SampleCheckError(f"{path}:{count}: {len(row)} fields, not {len(FIELDS)}")
        number(row[2], f"{path}:{count}", row[0])
        netlists.setdefault(row[0], set()).add(row[4])
    for figure in FIGURES:
        if figure.row not in netlists:
            raise SampleCheckError(f"{path}: no row {figure.row}")
        if netlists[figure.row] != {"layout"}:
            raise SampleCheckError(f"{path}: row {figure.row} was simulated on the "
                                   f"{' and '.join(sorted(netlists[figure.row]))} netlist, not the layout")


def read_run(run, count):
    """Per sample, the trimmed and untrimmed figures and the trim code, in the order of the samples."""
    if not run.is_dir():
        raise SampleCheckError(f"{run}: no run folder")
    names = [figure.name for figure in FIGURES] + [CODE]
    values = [printed(folder / "run.log", names) for folder in sample_folders(run, count)]
    read_table(run)
    return values


def spread(values):
    values = np.asarray(values, float)
    if values.size < 2:
        raise SampleCheckError(f"{values.size} sample, too few for a σ")
    return Spread(int(values.size), float(values.mean()), float(values.std(ddof=1)),
                  float(values.min()), float(values.max()))


def bounds(large, samples, confidence=CONFIDENCE):
    """The bounds of σ and of the mean that an estimate from this many samples keeps at the confidence,
    taking the large run's σ and mean as the population's."""
    tail = (1 - confidence) / 2
    freedom = samples - 1
    sigma = Bounds(large.sigma * math.sqrt(stats.chi2.ppf(tail, freedom) / freedom),
                   large.sigma * math.sqrt(stats.chi2.ppf(1 - tail, freedom) / freedom))
    half = stats.norm.ppf(1 - tail) * large.sigma / math.sqrt(samples)
    return sigma, Bounds(large.mean - half, large.mean + half)


def compare(large_values, small_values):
    comparisons = []
    for figure in FIGURES:
        large = spread([sample[figure.name] for sample in large_values])
        small = spread([sample[figure.name] for sample in small_values])
        sigma, mean = bounds(large, small.samples)
        comparisons.append(Comparison(figure, large, small, sigma, mean))
    return comparisons


def limit_rows(path=LIMITS):
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SampleCheckError(f"{path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SampleCheckError(f"{path}: {error}") from None
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    for figure in FIGURES:
        row = rows.get(figure.row)
        if row is None or "max" not in row or row.get("statistic") != "3sigma":
            raise SampleCheckError(f"{path}: no 3sigma row {figure.row} with a max")
    return {figure.row: rows[figure.row] for figure in FIGURES}


def repeated(large_values, small_values):
    """The greatest difference between the small run's samples and the same samples of the large run."""
    return max(abs(large[figure.name] - small[figure.name])
               for large, small in zip(large_values, small_values) for figure in FIGURES)


def report(comparisons, rows, runs, difference):
    large_run, small_run = runs
    large_count = comparisons[0].large.samples
    small_count = comparisons[0].small.samples
    within = all(comparison.within for comparison in comparisons)
    agreement = "repeat theirs exactly" if difference == 0 else f"differ from theirs by at most {difference:.3g} %"
    lines = [
        "# Mismatch of the multiply-divide cell",
        "",
        f"Generated by `python -m virtloop.checks.samples` from the mc bench's runs at the typical corner on "
        f"the extracted cell, {large_count} samples in {large_run} and the sign-off run's {small_count} "
        f"samples in {small_run}. Each sample's figures are read from its run log. The trimmed figure is "
        f"mc.error_pct after the trim search, and the untrimmed figure mc.untrimmed_error_pct at the "
        f"default code 100000.",
        "",
        "## Spread",
        "",
        "| Figure | Samples | Mean (%) | σ (%) | 3σ (%) | Least (%) | Greatest (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for comparison in comparisons:
        for figures in (comparison.large, comparison.small):
            lines.append(f"| {comparison.figure.label} | {figures.samples} | {figures.mean:+.3f} | "
                         f"{figures.sigma:.3f} | {figures.three_sigma:.3f} | {figures.least:+.3f} | "
                         f"{figures.greatest:+.3f} |")
    lines += [
        "",
        "The 3σ figure is the larger magnitude of mean - 3σ and mean + 3σ, with σ the sample "
        "standard deviation, as the specification's 3sigma rows define it.",
        "",
        "## Rows of the specification",
        "",
        f"| Row | Limit (%) | 3σ of {large_count} samples (%) | Margin (%) | Status |",
        "|---|---|---|---|---|",
    ]
    for comparison in comparisons:
        row = rows[comparison.figure.row]
        figure = comparison.large.three_sigma
        status = "met" if figure <= row["max"] else "missed"
        lines.append(f"| {comparison.figure.row} | at most {row['max']:g} | {figure:.3f} | "
                     f"{row['max'] - figure:+.3f} | {status}{' (stretch)' * bool(row.get('stretch'))} |")
    lines += [
        "",
        "## Cross-check",
        "",
        f"The {large_count}-sample σ and mean are taken as the population's. An estimate from "
        f"{small_count} samples then keeps its σ within the {CONFIDENCE:.0%} bounds of the chi-square "
        f"distribution with {small_count - 1} degrees of freedom, and its mean within the normal bounds "
        f"of {stats.norm.ppf(0.5 + CONFIDENCE / 2):.3f} σ/sqrt({small_count}) about the large run's mean.",
        "",
        f"| Figure | σ of {small_count} (%) | Bounds of σ (%) | Mean of {small_count} (%) | Bounds of the mean (%) | Within |",
        "|---|---|---|---|---|---|",
    ]
    for comparison in comparisons:
        sigma, mean = comparison.sigma_bounds, comparison.mean_bounds
        lines.append(f"| {comparison.figure.label} | {comparison.small.sigma:.3f} | {sigma.low:.3f} to "
                     f"{sigma.high:.3f} | {comparison.small.mean:+.3f} | {mean.low:+.3f} to {mean.high:+.3f} | "
                     f"{'yes' if comparison.within else 'no'} |")
    lines += [
        "",
        f"The sign-off run draws its samples with the seeds of the first {small_count} samples of the large "
        f"run, and its figures {agreement}. The bounds therefore test how well {small_count} samples "
        f"estimate the spread, and the two runs are not independent draws.",
        "",
        f"Verdict: {'within' if within else 'outside'} the bounds.",
    ]
    return "\n".join(lines) + "\n"


def write_values(path, values):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["sample", "trimmed_error_pct", "untrimmed_error_pct", "trim_code"])
        for index, sample in enumerate(values, 1):
            table.writerow([index, f"{sample['error_pct']:.6g}", f"{sample['untrimmed_error_pct']:.6g}",
                            f"{sample[CODE]:.0f}"])


def printed_table(comparisons):
    lines = [f"{'figure':<10} {'samples':>7} {'mean':>8} {'sigma':>7} {'3sigma':>7} {'least':>8} {'greatest':>8}"]
    for comparison in comparisons:
        for figures in (comparison.large, comparison.small):
            lines.append(f"{comparison.figure.label:<10} {figures.samples:>7} {figures.mean:>+8.3f} "
                         f"{figures.sigma:>7.3f} {figures.three_sigma:>7.3f} {figures.least:>+8.3f} "
                         f"{figures.greatest:>+8.3f}")
    for comparison in comparisons:
        sigma, mean = comparison.sigma_bounds, comparison.mean_bounds
        lines.append(f"{comparison.figure.label}: sigma {comparison.small.sigma:.3f} in {sigma.low:.3f} to "
                     f"{sigma.high:.3f}, mean {comparison.small.mean:+.3f} in {mean.low:+.3f} to {mean.high:+.3f}, "
                     f"{'within' if comparison.within else 'outside'}")
    return "\n".join(lines)


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.checks.samples",
                                     description="Checks the σ and mean of a small mismatch run of the mc bench "
                                                 "against the bounds that a large run gives for it.")
    parser.add_argument("large", type=Path, help="the --out folder of the large signoff sim run")
    parser.add_argument("small", type=Path, help="the --out folder of the sign-off run's samples")
    parser.add_argument("--samples", type=int, nargs=2, default=[300, 40], metavar=("LARGE", "SMALL"),
                        help="the samples of each run")
    parser.add_argument("--report", type=Path, help="Markdown report to write")
    parser.add_argument("--values", type=Path, help="CSV of the large run's samples to write")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the limits file that holds the rows")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)

    large_count, small_count = args.samples
    with command.reported("samples", args.debug):
        if not 2 <= small_count < large_count:
            raise SampleCheckError(f"the small run's {small_count} samples must be 2 or more and fewer than "
                                   f"the large run's {large_count}")
        rows = limit_rows(args.limits)
        large_values = read_run(args.large, large_count)
        small_values = read_run(args.small, small_count)
        comparisons = compare(large_values, small_values)

        print(printed_table(comparisons))
        within = all(comparison.within for comparison in comparisons)
        if args.report:
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(report(comparisons, rows, (args.large, args.small),
                                          repeated(large_values, small_values)))
        if args.values:
            args.values.parent.mkdir(parents=True, exist_ok=True)
            write_values(args.values, large_values)
        if not within:
            missed = ", ".join(comparison.figure.label for comparison in comparisons if not comparison.within)
            print(f"samples: the {small_count}-sample figures of {missed} lie outside the bounds of the "
                  f"{large_count}-sample run", file=sys.stderr)
            return 1
        print("samples: within the bounds")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
