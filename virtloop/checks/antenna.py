import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from virtloop import command, kit


class AntennaError(Exception):
    pass


@dataclass
class Result:
    path: Path
    violations: Counter = field(default_factory=Counter)
    failure: str = None

    @property
    def passed(self):
        return self.failure is None and not self.violations


def script():
    return kit.path("libs.tech", "klayout", "tech", "drc", "run_drc.py")


def read(database):
    """Violations of each rule in a KLayout results database of the antenna deck."""
    try:
        root = ElementTree.parse(database).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise AntennaError(f"{database}: cannot read the results database ({error})") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise AntennaError(f"{database}: the results database has no categories or no items section")
    rules = {(c.findtext("name") or "").strip() for c in categories.findall("category")}
    if not any(rule.startswith("Ant.") for rule in rules):
        raise AntennaError(f"{database}: the results database holds no antenna rule")
    violations = Counter()
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise AntennaError(f"{database}: an item names {rule or 'no rule'}, a rule that the database does not list")
        violations[rule] += int(item.findtext("multiplicity") or 1)
    return violations


def run(path, folder):
    """Runs the kit's antenna deck on one GDS in an empty folder and returns its result."""
    result = Result(Path(path))
    if not result.path.is_file():
        result.failure = "no such file"
        return result
    deck = script()
    python = shutil.which("python3")
    if not deck.is_file():
        result.failure = f"the kit's DRC script {deck} is missing"
        return result
    if python is None:
        result.failure = "python3 is not on PATH, so the kit's DRC script can't run"
        return result

    done = subprocess.run([python, str(deck), f"--path={result.path.resolve()}", "--antenna_only",
                           f"--run_dir={folder}"], env=kit.environment(), capture_output=True, text=True)
    databases = sorted(Path(folder).glob("*_antenna.lyrdb"))
    if len(databases) != 1:
        said = (done.stdout + done.stderr).strip().splitlines()
        result.failure = (f"the antenna run exited with {done.returncode} and wrote {len(databases)} results "
                          f"databases, not one ({said[-1].strip() if said else 'no output'})")
        return result
    try:
        result.violations = read(databases[0])
    except AntennaError as error:
        result.failure = str(error)
        return result

    # The kit's script exits with 1 when it finds a violation, so only an exit without one is a crash.
    if done.returncode != 0 and not result.violations:
        result.failure = f"the antenna run exited with {done.returncode} but its database holds no violation"
    return result


def check(paths, folder=None):
    """Runs the antenna deck on every GDS, each in its own folder under folder or a temporary one."""
    with tempfile.TemporaryDirectory(prefix="virtloop-antenna-") as scratch:
        base = Path(folder or scratch)
        results = []
        for k, path in enumerate(paths):
            run_folder = base / f"{k}_{Path(path).stem}"
            if run_folder.exists():
                shutil.rmtree(run_folder)
            run_folder.mkdir(parents=True)
            results.append(run(path, run_folder))
        return results


def report(results, out=None):
    out = out or sys.stdout
    for result in results:
        if result.failure:
            print(f"FAIL {result.path}: {result.failure}", file=out)
        for rule, count in sorted(result.violations.items()):
            print(f"FAIL {result.path}: {count} violation{'s' * (count != 1)} of {rule}", file=out)
    rows = [("file", "violations", "result")]
    for result in results:
        count = "-" if result.failure else str(sum(result.violations.values()))
        rows.append((str(result.path), count, "pass" if result.passed else "fail"))
    widths = [max(len(row[k]) for row in rows) for k in range(3)]
    print(file=out)
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip(), file=out)
    passed = sum(r.passed for r in results)
    print(f"\nantenna: {passed} of {len(results)} files pass", file=out)


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.checks.antenna",
                            description="Runs the kit's antenna deck on layouts through its DRC script and "
                                        "fails on any violation.")
    parser.add_argument("gds", nargs="+", type=Path, metavar="GDS", help="a layout with one top cell")
    parser.add_argument("--run-dir", type=Path, metavar="FOLDER",
                        help="folder that keeps each layout's run and results database (default: a temporary one)")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)
    with command.reported("antenna", args.debug):
        results = check(args.gds, args.run_dir)
        report(results)
        return 0 if all(r.passed for r in results) else 1
    return 1


if __name__ == "__main__":
    sys.exit(main())
