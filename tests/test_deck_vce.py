import math
import os
import re
import shutil
from pathlib import Path

import pytest

from virtloop import build
from virtloop.checks import deck_vce, hbts

ROOT = Path(build.ROOT)
CASES = Path(__file__).parent / "cases" / "deck_vce"
CELLS = CASES / "cells.spice"
BENCH = CASES / "bench.sp"
LOOPS_DECK = ROOT / "benches" / "loops_vce.sp"
CHAINED = ROOT / "benches" / "chained.sp"
SCHEMATIC = [ROOT / "netlist" / name for name in ("muldiv.spice", "hbt_loop.spice", "hv_mirror_p.spice",
                                                  "cmim_array.spice")]
LOOPS = [ROOT / "build" / "netlist" / "geomean.spice", ROOT / "build" / "netlist" / "sqrecip.spice"] + [
    ROOT / "netlist" / name for name in ("muldiv.spice", "hbt_loop.spice", "hv_mirror_p.spice",
                                         "cmim_array.spice", "copy_in.spice", "copy_out.spice")]


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: deck_vce test", "Date: Thu Jan  1 00:00:00  1970", "Plotname: DC transfer characteristic",
             "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\tv(v-sweep)\tvoltage"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, 1)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{float(point):.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def plot(first, second, middle=0.7):
    """Nets of the stand-in bench that give the first cell's Q1 and the second cell's Q1 the V_CE asked for."""
    return {"v(a1)": [0.9, 0.9], "v(a2)": [0.9 + first, 1.0], "v(b1)": [0.8, 0.8], "v(b2)": [1.0, 0.8 + second],
            "v(xb.mid)": [middle, middle]}


def run(capsys, tmp_path, vectors, bench=BENCH, cells=CELLS):
    raw_path = write_raw(tmp_path / "vce.raw", vectors) if vectors is not None else tmp_path / "vce.raw"
    status = deck_vce.main([str(bench), str(raw_path), "--netlist", str(cells)])
    out, err = capsys.readouterr()
    return status, out, err


def figure(out):
    return float(re.search(r"^max_v = (\S+)$", out, re.MULTILINE).group(1))


def test_a_hand_value(capsys, tmp_path):
    status, out, _ = run(capsys, tmp_path, plot(1.1, 0.3))
    assert status == 0
    assert figure(out) == pytest.approx(1.1, abs=1e-6)
    assert "xa.xc.xq1" in out
    assert "4 HBTs" in out


@pytest.mark.parametrize("first, second, device", [(1.2, 1.4, "xb.xc.xq1"), (1.4, 1.2, "xa.xc.xq1")])
def test_the_greatest_in_either_order(capsys, tmp_path, first, second, device):
    status, out, _ = run(capsys, tmp_path, plot(first, second))
    assert status == 0
    assert figure(out) == pytest.approx(max(first, second), abs=1e-6)
    assert device in out


def test_an_inner_net_counts(capsys, tmp_path):
    status, out, _ = run(capsys, tmp_path, plot(0.5, 0.5, middle=1.6))
    assert status == 0
    assert figure(out) == pytest.approx(1.6, abs=1e-6)
    assert "xb.xc.xq2" in out


def test_just_past_the_row(capsys, tmp_path):
    status, out, _ = run(capsys, tmp_path, plot(1.501, 0.5))
    assert status == 0
    assert figure(out) > 1.5


@pytest.mark.parametrize("case, cause", [
    ("missing raw", "no such raw file"),
    ("garbled raw", "cannot read"),
    ("missing net", "no vector v(xb.mid)"),
    ("not a number", "nan"),
])
def test_a_bad_raw_file_fails(capsys, tmp_path, case, cause):
    vectors = plot(1.0, 1.0)
    if case == "missing raw":
        vectors = None
    elif case == "missing net":
        del vectors["v(xb.mid)"]
    elif case == "not a number":
        vectors["v(b2)"][1] = math.nan
    status, out, err = run(capsys, tmp_path, vectors)
    if case == "garbled raw":
        path = tmp_path / "vce.raw"
        path.write_text(path.read_text().replace("1.000000000000000e+00", "1.0x", 1))
        status = deck_vce.main([str(BENCH), str(path), "--netlist", str(CELLS)])
        out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert cause in err.lower()


@pytest.mark.parametrize("bench, cells, cause", [
    (CASES / "bench_none.sp", CELLS, "instantiates no subcircuit"),
    (CASES / "bench_short.sp", CELLS, "has 2 nodes, first has 3 ports"),
    (BENCH, CASES / "cells_differ.spice", "the two differ"),
    (BENCH, CASES / "absent.spice", "absent.spice: no such netlist"),
])
def test_a_bad_bench_or_netlist_fails(capsys, tmp_path, bench, cells, cause):
    status, out, err = run(capsys, tmp_path, plot(1.0, 1.0), bench=bench, cells=cells)
    assert status == 1
    assert cause in err


def test_no_netlist_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status = deck_vce.main([str(BENCH), str(write_raw(tmp_path / "vce.raw", plot(1.0, 1.0)))])
    assert status == 1
    assert "no netlist" in capsys.readouterr().err


def test_the_loops_bench_saves_every_net_it_needs():
    saved = set()
    for _, text in hbts.logical_lines(LOOPS_DECK):
        words = hbts.tokens(text)
        if words[0].lower() == ".save":
            saved.update(word.lower() for word in words[1:])
    devices = deck_vce.devices_of(LOOPS_DECK, LOOPS)
    needed = {f"v({net})" for d in devices for net in (d.collector, d.emitter)} - {f"v({hbts.GROUND})"}
    assert len(devices) == 3 * 101
    assert needed <= saved, sorted(needed - saved)


def test_an_instance_without_hbts_is_passed_over(capsys, tmp_path):
    devices = deck_vce.devices_of(CASES / "run.sp", CELLS)
    assert sorted(d.path for d in devices) == ["xa.xc.xq1", "xa.xc.xq2"]


def test_a_deck_whose_cells_hold_no_hbt_fails(capsys, tmp_path):
    status, out, err = run(capsys, tmp_path, plot(1.0, 1.0), bench=CASES / "bench_plain.sp")
    assert status == 1
    assert "instantiates no npn13G2 through its cells" in err


def test_a_cell_without_hbts_is_empty_only_where_asked():
    assert hbts.find(CELLS, "plain", "xp", {"a": "vdd", "b": "0"}, required=False) == []
    with pytest.raises(hbts.NetlistError, match="holds no npn13G2 under plain"):
        hbts.find(CELLS, "plain", "xp", {"a": "vdd", "b": "0"})


def signoff_run(monkeypatch, tmp_path, bench=CASES / "run.sp", raw_name="run.raw", header=None):
    """Runs the check as signoff runs a command bench, with a header that loads the kit's HBT models."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not models.is_dir():
        pytest.fail(f"no ihp-sg13g2 models at {models}")
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text(f"* stand-in corner\n.lib {models}/cornerHBT.lib hbt_typ\n.temp 27\n.param level=1.3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return deck_vce.main(["--run", str(bench), raw_name, "--netlist", str(CELLS)])


def test_a_run_takes_the_corner_parameters_and_the_deck_folder(capsys, monkeypatch, tmp_path):
    status = signoff_run(monkeypatch, tmp_path)
    out, err = capsys.readouterr()
    assert status == 0, err
    # V_CE of Q1 in the first cell is V(a2) - V(a1), the header's 1.3 V less the least 0.2 V
    assert figure(out) == pytest.approx(1.1, abs=1e-6)
    assert "xa.xc.xq1" in out
    written = (tmp_path / "run.sp").read_text()
    assert f".include {(CASES / 'load.spice').resolve()}" in written


def test_a_run_removes_the_raw_file_of_the_last(capsys, monkeypatch, tmp_path):
    write_raw(tmp_path / "run.raw", {"v(a1)": [0.0], "v(a2)": [5.0]})
    status = signoff_run(monkeypatch, tmp_path)
    out, err = capsys.readouterr()
    assert status == 0, err
    assert figure(out) == pytest.approx(1.1, abs=1e-6)
    assert "over 1 plots" in out


@pytest.mark.parametrize("bench, cause", [
    (CASES / "run_nocontrol.sp", "has no control section"),
    (CASES / "run_error.sp", "ngspice"),
])
def test_a_run_that_cannot_be_made_fails(capsys, monkeypatch, tmp_path, bench, cause):
    status = signoff_run(monkeypatch, tmp_path, bench=bench)
    out, err = capsys.readouterr()
    assert status == 1
    assert out == ""
    assert cause in err


def test_a_run_without_its_header_fails(capsys, monkeypatch, tmp_path):
    status = signoff_run(monkeypatch, tmp_path, header=tmp_path / "absent.spice")
    assert status == 1
    assert "absent.spice does not exist" in capsys.readouterr().err


def test_a_run_outside_signoff_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = deck_vce.main(["--run", str(CASES / "run.sp"), "run.raw", "--netlist", str(CELLS)])
    assert status == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_the_chained_bench_saves_every_hbt_net_and_takes_the_corner_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in corner\n.temp -40\n.param vdd=2.7\n.param ibias=6u\n")
    devices = deck_vce.devices_of(CHAINED, SCHEMATIC)
    lines = deck_vce.composed(CHAINED, header, "cells.spice", devices).splitlines()
    control = lines.index(".control")
    saved = {word for line in lines[:control] if line.startswith(".save ") for word in line.split()[1:]}
    needed = {f"v({net})" for d in devices for net in (d.collector, d.emitter)} - {f"v({hbts.GROUND})"}
    assert needed == saved
    assert len(devices) == 101
    parameters = [line for line in lines[:control] if line.startswith(".param ibias")]
    assert parameters == [".param ibias=5u", ".param ibias=6u"]
    include = next(line for line in lines if line.startswith(".include") and "copy_in" in line)
    assert Path(include.split()[1]) == (ROOT / "netlist" / "copy_in.spice").resolve()
