import argparse
import importlib
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from virtloop import build, command, kit

ROOT = Path(build.ROOT)
NETLIST = ROOT / "netlist"

# every command that a user runs, by module, with the name that starts its error lines
COMMANDS = {
    "virtloop.build": "build",
    "virtloop.checks.geometry": "geometry",
    "virtloop.checks.antenna": "antenna",
    "virtloop.checks.vce": "vce",
    "virtloop.checks.pins": "pins",
    "virtloop.checks.deck_vce": "deck_vce",
    "virtloop.checks.reference": "reference",
    "virtloop.checks.model": "model",
    "virtloop.checks.samples": "samples",
    "virtloop.checks.table": "table",
    "virtloop.datasheet": "datasheet",
    "virtloop.crossings": "crossings",
    "virtloop.pex": "pex",
    "virtloop.views": "views",
    "virtloop.wiring": "wiring",
    "virtloop.mite": "virtloop.mite",
}


def environment(**extra):
    """The environment of a user's shell, without the variables that signoff sets for its benches."""
    found = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return found | extra


def run(module, *args, cwd=ROOT, **extra):
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=cwd, env=environment(**extra),
                          capture_output=True, text=True)


def refused(done, line):
    """The command failed with exactly this one line and no traceback."""
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr == line + "\n"
    assert "Traceback" not in done.stdout + done.stderr


def copied(tmp_path):
    folder = tmp_path / "netlist"
    shutil.copytree(NETLIST, folder)
    return folder


def test_a_pdk_root_that_names_the_kit_s_folder_is_taken_as_the_kit(tmp_path):
    folder = kit.root()
    assert folder.name == "ihp-sg13g2"
    holding = run("virtloop.build", "hbt_quad", "--out", tmp_path / "holding", PDK_ROOT=str(folder.parent))
    own = run("virtloop.build", "hbt_quad", "--out", tmp_path / "own", PDK_ROOT=str(folder))
    for done in (holding, own):
        assert done.returncode == 0, done.stderr
        assert re.fullmatch(r"hbt_quad: laygo2 placement, klayout\.db export \(\d+\.\d s\)\n", done.stdout)
        assert done.stderr == ""
    assert (tmp_path / "own" / "hbt_quad.gds").read_bytes() == (tmp_path / "holding" / "hbt_quad.gds").read_bytes()


def test_a_pdk_root_without_the_kit_fails_in_one_line(tmp_path):
    done = run("virtloop.build", "hbt_quad", "--out", tmp_path / "gds", PDK_ROOT=str(tmp_path / "nokit"))
    refused(done, f"build: {tmp_path / 'nokit' / 'ihp-sg13g2'}: no such kit folder; PDK_ROOT must name the "
                  f"folder that holds ihp-sg13g2, and it is {tmp_path / 'nokit'}")
    assert not (tmp_path / "gds").exists()


def test_the_build_describes_every_argument():
    done = run("virtloop.build", "--help")
    assert done.returncode == 0
    text = " ".join(done.stdout.split())
    for described in ("CELL a cell to build, one of hbt_quad, hbt_loop, hv_mirror_p, hv_mirror_n, cmim_array, rppd_array, "
                      "guard_ring_p, guard_ring_n, muldiv "
                      "(default: all of them)",
                      "--out FOLDER folder of the GDS files (default: PROJECT/build/gds)",
                      "--netlist FOLDER folder of the schematics, one CELL.spice for each cell "
                      "(default: PROJECT/netlist)",
                      "--project FOLDER the project,",
                      "--debug show the traceback of an error instead of its one line"):
        assert described in text


def test_a_pmos_line_short_of_a_node_stops_the_build_before_any_file(tmp_path):
    folder = copied(tmp_path)
    mirror = folder / "hv_mirror_p.spice"
    mirror.write_text(mirror.read_text().replace("XA1 N1 IN VDD VDD ", "XA1 N1 IN VDD ", 1))
    done = run("virtloop.build", "hv_mirror_p", "--netlist", folder, "--out", tmp_path / "gds")
    refused(done, f"build: {mirror}:3: XA1 has 3 nodes where sg13_hv_pmos has 4 (d g s b)")
    assert not (tmp_path / "gds").exists()


def truncated(path):
    data = path.read_bytes()
    path.write_bytes(data[:len(data) * 2 // 3])


def garbage(path):
    path.write_text(path.read_text().replace("XQ2_1_2 C2 B2 E2 VSS npn13G2 Nx=1\n",
                                             "XQ2_1_2 C2 B2 E2 VSS npn13G2 Nx=1 )(*&\n", 1))


def random_bytes(path):
    lines = path.read_bytes().splitlines(True)
    path.write_bytes(b"".join(lines[:5]) + random.Random(0).randbytes(200) + b"".join(lines[5:]))


@pytest.mark.parametrize("damage, line", [
    (truncated, "{path}:2: subcircuit hbt_quad has no .ends before the file ends at line 13"),
    (garbage, "{path}:5: cannot read ')(*&' among the parameters of XQ2_1_2"),
    (random_bytes, "{path}:6: byte 0xcd is not UTF-8 text"),
])
def test_a_broken_schematic_is_reported_at_its_line_before_any_file(tmp_path, damage, line):
    folder = copied(tmp_path)
    quad = folder / "hbt_quad.spice"
    damage(quad)
    done = run("virtloop.build", "hbt_quad", "--netlist", folder, "--out", tmp_path / "gds")
    refused(done, "build: " + line.format(path=quad))
    assert not (tmp_path / "gds").exists()


def test_the_traceback_stays_behind_debug(tmp_path):
    blocker = tmp_path / "gds"
    blocker.write_text("a file where the folder of the GDS files would be\n")
    refused(run("virtloop.build", "hbt_quad", "--out", blocker), f"build: {blocker}: File exists")
    done = run("virtloop.build", "hbt_quad", "--out", blocker, "--debug")
    assert done.returncode == 1
    assert "Traceback (most recent call last)" in done.stderr
    assert done.stderr.rstrip().splitlines()[-1] == f"FileExistsError: [Errno 17] File exists: '{blocker}'"


def test_the_vce_bench_answers_help_without_signoff_s_variables():
    done = run("virtloop.checks.vce", "--help")
    assert done.returncode == 0, done.stderr
    text = " ".join(done.stdout.split())
    assert text.startswith("usage: python -m virtloop.checks.vce [-h] [--debug] The V_CE bench of muldiv, which "
                           "signoff runs as a command bench. It takes the run folder, the corner's header, the "
                           "netlist and the supply from SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and "
                           "SIGNOFF_VDD, which signoff sets,")


@pytest.mark.parametrize("module", sorted(COMMANDS))
def test_every_command_answers_help(module):
    done = run(module, "--help")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"usage: python -m {module} ")
    assert "--debug" in done.stdout


def parsers(module, monkeypatch):
    """The argument parser of a command's main and those of its subcommands."""
    found = []

    class Parsed(Exception):
        pass

    def parse_args(self, args=None, namespace=None):
        found.append(self)
        raise Parsed

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", parse_args)
    main = importlib.import_module(module if module != "virtloop.mite" else "virtloop.mite.__main__").main
    with pytest.raises(Parsed):
        main([])
    for parser in list(found):
        for action in parser._actions:
            if isinstance(action, argparse._SubParsersAction):
                found += action.choices.values()
    return found


@pytest.mark.parametrize("module", sorted(COMMANDS))
def test_every_command_describes_each_argument(module, monkeypatch):
    found = parsers(module, monkeypatch)
    assert "debug" in [action.dest for action in found[0]._actions]
    for parser in found:
        assert parser.description, parser.prog
        for action in parser._actions:
            assert action.help and action.help != argparse.SUPPRESS, f"{parser.prog} {action.dest}"


@pytest.mark.parametrize("module, args, line", [
    ("virtloop.build", ["nocell"], "no cell nocell; cells are hbt_quad hbt_loop hv_mirror_p hv_mirror_n cmim_array rppd_array "
     "guard_ring_p guard_ring_n muldiv"),
    ("virtloop.checks.vce", [], "SIGNOFF_DIR is not set; run this check as a signoff command bench"),
    ("virtloop.checks.pins", ["absent.raw"], "absent.raw: no such raw file"),
    ("virtloop.checks.deck_vce", ["absent.sp", "absent.raw", "--netlist", "absent.spice"],
     "absent.spice: no such netlist"),
    ("virtloop.checks.reference", ["absent.raw", "absent.spice", "--temp", "27"], "absent.spice: no such netlist"),
    ("virtloop.checks.model", ["--source", "absent.va", "--work", "work"], "absent.va: no such Verilog-A source"),
    ("virtloop.checks.samples", ["absent_large", "absent_small"], "absent_large: no run folder"),
    ("virtloop.checks.table", ["absent.md"], "absent.md: no such table"),
    ("virtloop.datasheet", ["--run", "absent", "--source", "none", "--out", "out"], "absent/spec/table.md: no such table"),
    ("virtloop.crossings", ["absent"], "absent/spec/transfer: no runs of the transfer bench"),
    ("virtloop.pex", ["muldiv", "--compare", "X", "--pex", "absent.spice", "--signoff", "absent.spice"],
     "absent.spice: no such netlist"),
    ("virtloop.views", ["check-lef", "absent.lef"], "{tmp}/absent.lef: no such LEF"),
    ("virtloop.wiring", ["absent.gds"], "absent.gds: no such layout"),
    ("virtloop.mite", ["absent.toml"], "absent.toml: no such file or directory"),
])
def test_every_command_fails_in_one_line_naming_the_file(tmp_path, module, args, line):
    done = run(module, *args, cwd=tmp_path)
    refused(done, f"{COMMANDS[module]}: {line.format(tmp=tmp_path)}")
    assert done.stdout == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == []


def test_the_geometry_check_reports_a_missing_file_as_a_failure(tmp_path):
    done = run("virtloop.checks.geometry", "absent.gds", cwd=tmp_path)
    assert done.returncode == 1
    assert done.stderr == ""
    assert done.stdout.startswith("FAIL absent.gds: no such file\n")
    assert done.stdout.rstrip().splitlines()[-1] == "geometry: 0 of 1 files pass (centroid limit 5 nm)"


def test_the_antenna_check_reports_a_missing_file_as_a_failure(tmp_path):
    done = run("virtloop.checks.antenna", "absent.gds", cwd=tmp_path)
    assert done.returncode == 1
    assert done.stderr == ""
    assert done.stdout.startswith("FAIL absent.gds: no such file\n")
    assert done.stdout.rstrip().splitlines()[-1] == "antenna: 0 of 1 files pass"


def test_the_antenna_check_fails_in_one_line_on_a_run_folder_it_cannot_make(tmp_path):
    (tmp_path / "taken").write_text("")
    done = run("virtloop.checks.antenna", "absent.gds", "--run-dir", "taken", cwd=tmp_path)
    refused(done, "antenna: taken/0_absent: Not a directory")


@pytest.mark.parametrize("error, line", [
    (KeyError("VSS"), "probe: KeyError: 'VSS' (--debug shows where)"),
    (ZeroDivisionError(), "probe: ZeroDivisionError (--debug shows where)"),
    (FileNotFoundError(2, "No such file or directory", "absent.gds"), "probe: absent.gds: No such file or directory"),
    (kit.KitError("absent: first\n  second\n"), "probe: absent: first / second"),
])
def test_an_error_of_any_kind_is_one_line(capsys, error, line):
    with command.reported("probe"):
        raise error
    assert capsys.readouterr().err == line + "\n"


def test_debug_lets_the_error_through():
    with pytest.raises(KeyError):
        with command.reported("probe", debug=True):
            raise KeyError("VSS")


def test_a_usage_error_is_one_line():
    done = run("virtloop.build", "--outt", "gds")
    assert done.returncode == 2
    assert done.stderr == "python -m virtloop.build: unrecognized arguments: --outt; --help describes the arguments\n"
