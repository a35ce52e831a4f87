import math
import re
from pathlib import Path

import pytest

from virtloop import build
from virtloop.checks import deck_vce, hbts

ROOT = Path(build.ROOT)
CASES = Path(__file__).parent / "cases" / "deck_vce"
CELLS = CASES / "cells.spice"
BENCH = CASES / "bench.sp"
LOOPS_DECK = ROOT / "benches" / "loops_vce.sp"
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
    assert len(devices) == 2 * 101
    assert needed <= saved, sorted(needed - saved)
