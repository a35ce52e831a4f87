import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from cases.crossings import make_cases
from test_benches import FIGURE

from virtloop import build, crossings

ROOT = Path(build.ROOT)
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("crossings")
    make_cases.write(root)
    return root


def report(runs, case, tmp_path=None, ibias="4u,6u"):
    extra = ["--report", str(tmp_path / "report.md")] if tmp_path else []
    return crossings.main([str(runs / case), "--config", str(runs / "config.toml"), "--ibias", ibias, *extra])


def test_runs_inside_the_rows_are_tabulated_without_a_miss(runs, tmp_path, capsys):
    assert report(runs, "inside", tmp_path) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert len(out.splitlines()) == 6
    text = (tmp_path / "report.md").read_text()
    assert "| slow_mos_fast_hbt | -40 | 4u | 4.99 | +0.01 |" in text
    assert "| 1.21 | +0.01 |" in text
    assert "No run misses a row." in text


def test_figures_just_past_each_limit_are_marked_as_misses(runs, tmp_path, capsys):
    assert report(runs, "past", tmp_path) == 0
    out = capsys.readouterr().out
    assert "at -40 C and IBIAS = 4u misses transfer_error, 5.01 % against at most 5 %" in out
    assert "at 125 C and IBIAS = 6u misses pin_transfer, 1.19 V against at least 1.2 V" in out
    text = (tmp_path / "report.md").read_text()
    assert text.count("(miss)") == 2
    assert "| slow_mos_fast_hbt | -40 | 4u | transfer_error, at most 5 % | 5.01 % |" in text
    assert "| slow_mos_fast_hbt | 125 | 6u | pin_transfer, at least 1.2 V | 1.19 V |" in text


def test_the_rows_are_those_of_the_specification():
    rows, temps = crossings.bench_rows(crossings.ROWS)
    limits = {row["name"]: row for path in crossings.ROWS for row in tomllib.loads(path.read_text())["spec"]}
    assert {row.name: (row.limit, row.upper) for row in rows} == {
        "transfer_error": (limits["transfer_error"]["max"], True),
        "pin_transfer": (limits["pin_transfer"]["min"], False)}
    assert temps == sorted(float(temp) for temp in limits["transfer_error"]["at"]["temp"])


def run(corner, temp, error, pin):
    return crossings.Run(corner, "5u", temp, {"error_pct": error, "pin_min_v": pin, "x_headroom_v": 1.0,
                                              "reference_error_pct": error, "predicted_error_pct": error})


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margins_are_found_in_either_order(order):
    rows, _ = crossings.bench_rows(crossings.ROWS)
    runs = [run("first", -40, 4.0, 1.6), run("second", 125, 1.0, 1.3)][::order]
    corners = [{"name": name, "process": "ss", "hbt": "bcs", "res": "bcs", "cap": "bcs", "vdd": 2.7}
               for name in ("first", "second")]
    text = crossings.report(runs, rows, corners, Path("out"), Path("config.toml"))
    assert "| transfer_error | at most 5 % | +1 % | first at -40 C, IBIAS = 5u |" in text
    assert "| pin_transfer | at least 1.2 V | +0.1 V | second at 125 C, IBIAS = 5u |" in text


def test_a_missing_figure_fails(runs, capsys):
    assert report(runs, "missing_figure") == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == (f"crossings: {runs / 'missing_figure/spec/transfer/slow_mos_fast_hbt_ibias_6u_temp_27'}: "
                   f"the run prints no x_headroom_v\n")


def test_a_run_that_failed_fails(runs, capsys):
    assert report(runs, "failed") == 1
    assert capsys.readouterr().err == (f"crossings: {runs / 'failed/spec/values.csv'}: no value of transfer_error "
                                       f"for slow_mos_fast_hbt at 125 C and IBIAS = 4u, so signoff voided the run\n")


def test_a_missing_run_fails(runs, capsys):
    assert report(runs, "no_run") == 1
    assert "no run of slow_mos_fast_hbt at 27 C and IBIAS = 4u" in capsys.readouterr().err


def test_an_ibias_that_did_not_run_fails(runs, capsys):
    assert report(runs, "inside", ibias="4u,5u,6u") == 1
    assert "no run of slow_mos_fast_hbt at -40 C and IBIAS = 5u" in capsys.readouterr().err


def test_a_garbled_figure_fails(runs, capsys):
    assert report(runs, "garbled") == 1
    err = capsys.readouterr().err
    assert err == (f"crossings: {runs / 'garbled/spec/transfer/slow_mos_fast_hbt_ibias_6u_temp_-40/post.log'}:4: "
                   f"cannot read '1.7800000000O+00' as pin_min_v\n")


def test_a_garbled_values_file_fails(runs, capsys):
    assert report(runs, "garbled_values_file") == 1
    assert capsys.readouterr().err == f"crossings: {runs / 'garbled_values_file/spec/values.csv'}:2: 4 fields, not 5\n"


def test_a_missing_run_folder_fails_on_the_command_line(runs, tmp_path):
    done = subprocess.run([sys.executable, "-m", "virtloop.crossings", str(tmp_path),
                           "--config", str(runs / "config.toml")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr == f"crossings: {tmp_path / 'spec' / 'transfer'}: no runs of the transfer bench\n"


def test_the_names_are_the_configurations_own_corners(capsys):
    assert crossings.main(["--names", "--config", str(ROOT / "crossings" / "muldiv.toml")]) == 0
    names = capsys.readouterr().out.strip().split(",")
    limits = tomllib.loads((ROOT / "signoff" / "muldiv.limits.toml").read_text())
    assert names and not set(names) & {corner["name"] for corner in limits["corner"]}


def transfer(tmp_path, monkeypatch, params, after=""):
    """Runs the transfer bench on the stand-in cell, with a .param line after the deck as signoff writes it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        pytest.fail(f"no ihp-sg13g2 kit at {kit}")
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    title, rest = (ROOT / "benches" / "transfer.sp").read_text().split("\n", 1)
    values = " ".join(f"{name}={value}" for name, value in params.items())
    deck = tmp_path / "transfer.sp"
    deck.write_text(f"{title}\n.param vdd=3.3 scale=0 {values}\n.option reltol=1e-7\n"
                    f".include {CASES / 'muldiv_standin.spice'}\n{rest.rstrip()}\n{after}\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done.stdout, figures


@pytest.mark.parametrize("after, bias, error", [("", "5E-06", 0), (".param ibias=4u", "4E-06", 1.0)])
def test_the_transfer_bench_takes_ibias_from_a_parameter_of_5u_by_default(tmp_path, monkeypatch, after, bias, error):
    point = {"first_i1": 20e-6, "first_i2": 20e-6, "first_i3": 10e-6, "first_ibias": 4e-6, "first_error": 0.01}
    point |= {f"second_{name}": 0 for name in ("i1", "i2", "i3", "ibias", "error")}
    out, figures = transfer(tmp_path, monkeypatch, point, after)
    assert figures["error_pct"] == pytest.approx(error, abs=1e-6)
    labels = re.findall(r"^point \d+ at IBIAS (\S+):", out, re.M)
    assert len(labels) == 25 and set(labels) == {bias}
