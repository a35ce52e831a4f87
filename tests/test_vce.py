import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from virtloop import build
from virtloop.checks import hbts, pins, raw, vce

ROOT = Path(build.ROOT)
CASES = Path(__file__).parent / "cases"
SCHEMATIC = [ROOT / "netlist" / name for name in ("muldiv.spice", "hbt_loop.spice", "hv_mirror_p.spice",
                                                  "cmim_array.spice")]
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")


def find(case):
    return hbts.find(CASES / case, "muldiv", "xdut", vce.PORTS)


def write_plots(path, plots):
    """Writes plots, each a dict of vectors by name, as ngspice writes an ascii raw file."""
    lines = []
    for vectors in plots:
        names = list(vectors)
        points = len(vectors[names[0]])
        lines += ["Title: vce test", "Date: Thu Jan  1 00:00:00  1970", "Plotname: DC transfer characteristic",
                  "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
        lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
        lines.append("Values:")
        for point in range(points):
            lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
            lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
            lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def cell_plot(q1, q4, replica):
    """Node voltages of vce_cell.spice that give Q1, Q4 and the replica the V_CE asked for, Q2 0.7 V and Q3 0.65 V."""
    points = len(q1)
    return {"v(xdut.e)": [0.2] * points, "v(xdut.f)": [0.25] * points,
            "v(xdut.a)": [0.9] * points, "v(xdut.b)": [0.95] * points,
            "v(xdut.c1n)": [0.2 + v for v in q1], "v(xdut.c4n)": [0.2 + v for v in q4],
            "v(xdut.rpb)": [0.25 + v for v in replica]}


def reverse_plot(q1, replica):
    """Node voltages of vce_cell.spice that give Q1 and the replica the V_E - V_B asked for, Q4 0.3 V and Q2 0 V."""
    points = len(q1)
    vectors = cell_plot([0.5] * points, [0.5] * points, [0.5] * points)
    vectors |= {"v(xdut.e)": [1.3] * points, "v(xdut.f)": [1.0] * points, "v(xdut.b)": [1.0] * points,
                "v(xdut.a)": [1.3 - v for v in q1], "v(xdut.rpb)": [1.0 - v for v in replica]}
    return vectors


def swept(tmp_path, changes):
    """Every sweep of vce_cell.spice at the input points as grid keeps them, with changes by IBIAS, k and vector."""
    plots = []
    for sweep in vce.sweeps():
        k = [float(point) for point in range(sweep.first, sweep.last + 1)] * len(sweep.levels)
        m = [float(level) for level in sweep.levels for _ in range(sweep.first, sweep.last + 1)]
        vectors = {"v(k)": k, "v(m)": m, vce.BIAS_METER: [sweep.bias] * len(k),
                   **cell_plot([0.5] * len(k), [0.5] * len(k), [0.5] * len(k)),
                   **{pin: [2.0] * len(k) for pin in pins.PINS}}
        for (bias, point, vector), value in changes.items():
            if bias == sweep.bias:
                vectors[vector] = [value if row == point else v for row, v in zip(k, vectors[vector])]
        plots.append(vectors)
    return raw.read(write_plots(tmp_path / "vce.raw", plots))


def simulated():
    """Every sweep as ngspice writes it, with each substep of k and the IBIAS meter."""
    plots = []
    for number, sweep in enumerate(vce.sweeps()):
        k = np.tile(sweep.first + np.arange(sweep.steps()) / sweep.substeps, len(sweep.levels))
        m = np.repeat(np.array(sweep.levels, float), sweep.steps())
        values = np.column_stack([k, m, np.full(k.size, sweep.bias)])
        plots.append(raw.Plot([], ["v(k)", "v(m)", vce.BIAS_METER], ["voltage", "voltage", "current"], values,
                              number + 1, "test"))
    return plots


def figures_of(lines):
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, lines) if m}


def test_the_walker_resolves_nets_through_the_hierarchy():
    devices = {d.path: d for d in find("vce_cell.spice")}
    assert sorted(devices) == ["xdut.xloop.xd0", "xdut.xloop.xq1_1", "xdut.xloop.xq2_1", "xdut.xloop.xq3_1",
                               "xdut.xloop.xq4_1", "xdut.xrpq"]
    assert devices["xdut.xloop.xq1_1"] == hbts.Hbt("xdut.xloop.xq1_1", "xdut.c1n", "xdut.a", "xdut.e", "0")
    assert devices["xdut.xloop.xq2_1"] == hbts.Hbt("xdut.xloop.xq2_1", "xdut.b", "xdut.b", "xdut.f", "0")
    assert devices["xdut.xrpq"] == hbts.Hbt("xdut.xrpq", "xdut.rpb", "xdut.rpb", "xdut.f", "0")
    assert devices["xdut.xloop.xd0"] == hbts.Hbt("xdut.xloop.xd0", "0", "0", "0", "0")


def test_wired_units_are_told_by_the_nets_their_resistors_reach():
    devices = find("vce_wired.spice")
    units = vce.loop_units(devices)
    assert {name: [d.path for d in found] for name, found in units.items()} == {
        "Q1": ["xdut.x1"], "Q2": ["xdut.x2"], "Q3": ["xdut.x3"], "Q4": ["xdut.x4"]}
    q4 = next(d for d in devices if d.path == "xdut.x4")
    assert q4.emitter == "xdut.e_q4_1"
    assert q4.on("xdut.b", "xdut.e") and not q4.on("xdut.a", "xdut.e")


def test_the_walker_maps_ports_to_bench_nets():
    devices = {d.path: d for d in hbts.find(CASES / "vce_standin.spice", "muldiv", "xdut", vce.PORTS)}
    assert devices["xdut.xq4"].collector == "i4"
    assert devices["xdut.xrpq"].collector == "ibias"


def test_the_walker_finds_every_hbt_of_the_schematic():
    written = sum(1 for path in SCHEMATIC for line in path.read_text().splitlines()
                  if line.startswith("X") and "npn13G2" in line.split())
    devices = hbts.find(SCHEMATIC, "muldiv", "xdut", vce.PORTS)
    assert len(devices) == written
    units = vce.loop_units(devices)
    assert all(d.path.startswith(f"xdut.xloop.x{j.lower()}_") for j, found in units.items() for d in found)


def test_a_netlist_without_hbts_fails():
    with pytest.raises(hbts.NetlistError, match="vce_no_hbt.spice holds no npn13G2"):
        find("vce_no_hbt.spice")


def test_a_missing_netlist_fails():
    with pytest.raises(hbts.NetlistError, match="vce_absent.spice: no such netlist"):
        find("vce_absent.spice")


def test_a_garbled_instance_line_fails():
    with pytest.raises(hbts.NetlistError, match="vce_garbled.spice:3"):
        find("vce_garbled.spice")


def test_an_undefined_subcircuit_fails():
    with pytest.raises(hbts.NetlistError, match="hbt_loop"):
        hbts.find(SCHEMATIC[0], "muldiv", "xdut", vce.PORTS)


def test_loop_units_that_cannot_be_told_apart_fail():
    with pytest.raises(vce.CheckError, match="Q4"):
        vce.loop_units(find("vce_no_q4.spice"))


@pytest.mark.parametrize("replica, q4, device", [
    (1.51, 1.49, "xdut.xrpq"),
    (1.49, 1.51, "xdut.xloop.xq4_1"),
])
def test_max_v_is_the_greatest_vce_of_any_hbt(tmp_path, replica, q4, device):
    plots = raw.read(write_plots(tmp_path / "vce.raw", [cell_plot([1.0], [q4], [replica])]))
    greatest = vce.extreme(find("vce_cell.spice"), plots, greatest=True)
    assert greatest.value == pytest.approx(1.51, abs=1e-12)
    assert greatest.device == device


@pytest.mark.parametrize("first, second, plot", [(1.49, 1.51, 1), (1.51, 1.49, 0)])
def test_max_v_is_the_greatest_over_every_sweep(tmp_path, first, second, plot):
    plots = raw.read(write_plots(tmp_path / "vce.raw", [cell_plot([1.0], [first], [1.0]),
                                                        cell_plot([1.0], [second], [1.0])]))
    greatest = vce.extreme(find("vce_cell.spice"), plots, greatest=True)
    assert (greatest.value, greatest.plot) == (pytest.approx(1.51, abs=1e-12), plot)


@pytest.mark.parametrize("q1, q4, device", [
    ([0.29, 0.5], [0.31, 0.5], "xdut.xloop.xq1_1"),
    ([0.5, 0.31], [0.5, 0.29], "xdut.xloop.xq4_1"),
])
def test_loop_min_v_is_the_least_vce_of_the_loop_units(tmp_path, q1, q4, device):
    # the replica at 0.1 V and the dummy at 0 V lie below both and must not be taken
    plots = raw.read(write_plots(tmp_path / "vce.raw", [cell_plot(q1, q4, [0.1, 0.1])]))
    units = vce.loop_units(find("vce_cell.spice"))
    least = vce.extreme([d for found in units.values() for d in found], plots, greatest=False)
    assert least.value == pytest.approx(0.29, abs=1e-12)
    assert least.device == device


def test_loop_min_v_leaves_out_the_rows_outside_the_rated_range(tmp_path):
    plots = raw.read(write_plots(tmp_path / "vce.raw", [cell_plot([0.29, 0.31], [0.5, 0.5], [0.1, 0.1])]))
    units = vce.loop_units(find("vce_cell.spice"))
    loop = [d for found in units.values() for d in found]
    least = vce.extreme(loop, plots, greatest=False, rows=[vce.np.array([False, True])])
    assert (least.value, least.row) == (pytest.approx(0.31, abs=1e-12), 1)
    with pytest.raises(vce.CheckError, match="no point"):
        vce.extreme(loop, plots, greatest=False, rows=[vce.np.array([False, False])])


@pytest.mark.parametrize("q1, replica, device", [
    (0.89, 0.91, "xdut.xrpq"),
    (0.91, 0.89, "xdut.xloop.xq1_1"),
])
def test_reverse_veb_v_is_the_greatest_of_any_hbt(tmp_path, q1, replica, device):
    plots = raw.read(write_plots(tmp_path / "vce.raw", [reverse_plot([q1], [replica])]))
    reverse = vce.extreme(find("vce_cell.spice"), plots, greatest=True, across=vce.emitter_base)
    assert reverse.value == pytest.approx(0.91, abs=1e-12)
    assert reverse.device == device


def test_reverse_veb_is_positive_with_the_emitter_above_the_base(tmp_path):
    vectors = cell_plot([0.5], [0.5], [0.5]) | {"v(xdut.e)": [1.3], "v(xdut.b)": [1.0]}
    plot = raw.read(write_plots(tmp_path / "vce.raw", [vectors]))[0]
    devices = {d.path: d for d in find("vce_cell.spice")}
    assert vce.emitter_base(devices["xdut.xloop.xq4_1"], plot)[0] == pytest.approx(0.3, abs=1e-12)
    assert vce.emitter_base(devices["xdut.xloop.xq2_1"], plot)[0] == pytest.approx(0.25 - 1.0, abs=1e-12)
    assert vce.emitter_base(devices["xdut.xloop.xq3_1"], plot)[0] == pytest.approx(0.25 - 0.9, abs=1e-12)


def test_pin_min_v_leaves_out_the_sweeps_at_no_bias(tmp_path):
    plots = swept(tmp_path, {(5e-6, 45, "v(i2)"): 1.25, (vce.ABSENT, 5, "v(i1)"): 1.0, (vce.ABSENT, 22, "v(i3)"): 0.5})
    devices = find("vce_cell.spice")
    lines = vce.figures(plots, devices, vce.loop_units(devices), 3.0)
    assert figures_of(lines)["pin_min_v"] == pytest.approx(1.25, abs=1e-12)
    assert ("pin_min_v is 1.2500 V on v(i2) with I1 100 nA, I2 10 uA, I3 10 uA, IBIAS 5 uA and the I4 pin at 1 V"
            in lines)


def test_pin_min_v_covers_the_zero_points_at_each_bias(tmp_path):
    plots = swept(tmp_path, {(5e-6, 27, "v(i2)"): 1.25, (6e-6, 11, "v(i1)"): 1.15})
    devices = find("vce_cell.spice")
    lines = vce.figures(plots, devices, vce.loop_units(devices), 3.0)
    assert figures_of(lines)["pin_min_v"] == pytest.approx(1.15, abs=1e-12)
    assert ("pin_min_v is 1.1500 V on v(i1) with I1 10 uA, I2 0 A, I3 10 uA, IBIAS 6 uA and the I4 pin at 1 V"
            in lines)


def test_reverse_veb_v_covers_no_bias_and_no_input_current(tmp_path):
    plots = swept(tmp_path, {(vce.ABSENT, 5, "v(xdut.rpb)"): 0.25 - 0.91, (6e-6, 36, "v(xdut.rpb)"): 0.25 - 0.89})
    devices = find("vce_cell.spice")
    lines = vce.figures(plots, devices, vce.loop_units(devices), 3.0)
    assert figures_of(lines)["reverse_veb_v"] == pytest.approx(0.91, abs=1e-12)
    assert ("reverse_veb_v is 0.9100 V on xdut.xrpq, outside the loop, with I1 0 A, I2 10 uA, I3 10 uA, IBIAS 1 nA "
            "and the I4 pin at 1 V" in lines)


def test_vce_leaves_out_no_bias_and_no_input_current(tmp_path):
    # Of these, only Q1 at 0.9 V with I1 at 10 nA, Q4 at 0.3 V with I1 at 100 nA and Q4 at 0.45 V on
    # a divide point lie in the range judged.
    plots = swept(tmp_path, {(4e-6, 44, "v(xdut.c1n)"): 0.2 + 0.9, (6e-6, 45, "v(xdut.c4n)"): 0.2 + 0.3,
                             (4e-6, 41, "v(xdut.c4n)"): 0.2 + 0.45,
                             (4e-6, 5, "v(xdut.c1n)"): 0.2 + 1.7, (vce.ABSENT, 0, "v(xdut.c4n)"): 0.2 + 1.6,
                             (5e-6, 11, "v(xdut.c1n)"): 0.2 + 0.1, (vce.ABSENT, 22, "v(xdut.c4n)"): 0.2 + 0.05})
    devices = find("vce_cell.spice")
    lines = vce.figures(plots, devices, vce.loop_units(devices), 3.0)
    figures = figures_of(lines)
    assert figures["max_v"] == pytest.approx(0.9, abs=1e-12)
    assert figures["loop_min_wide_v"] == pytest.approx(0.3, abs=1e-12)
    assert figures["loop_min_v"] == pytest.approx(0.45, abs=1e-12)
    assert ("loop_min_v is 0.4500 V on xdut.xloop.xq4_1, a unit of Q4, with I1 1 uA, I2 20 uA, I3 20 uA, "
            "IBIAS 4 uA and the I4 pin at 1.2 V" in lines)
    assert lines[-1] == "6 HBTs, of which 4 loop units, over 31 sweeps of 269 points in all"


def test_the_end_of_the_path_reads_as_its_first_point(tmp_path):
    plots = swept(tmp_path, {(6e-6, 47, "v(xdut.c1n)"): 0.2 + 1.2})
    devices = find("vce_cell.spice")
    lines = vce.figures(plots, devices, vce.loop_units(devices), 3.0)
    assert figures_of(lines)["max_v"] == pytest.approx(1.2, abs=1e-12)
    assert ("max_v is 1.2000 V on xdut.xloop.xq1_1, a unit of Q1, with I1 10 uA, I2 10 uA, I3 10 uA, IBIAS 6 uA "
            "and the I4 pin at 1 V" in lines)


def test_the_path_holds_every_nonzero_point_once_and_ends_on_its_first():
    path = vce.path_points()
    assert len(path) == 22 and path[-1] == path[0] == (10e-6, 10e-6, 10e-6)
    assert len(set(path)) == 21 and min(min(point) for point in path) == 10e-9
    assert path[:2] == [(current, 10e-6, 10e-6) for current in (10e-6, 100e-6)]
    assert path[2:6] == [(10e-6, current, 10e-6) for current in (10e-9, 100e-9, 1e-6, 100e-6)]
    assert path[6:10] == [(10e-6, 10e-6, current) for current in (10e-9, 100e-9, 1e-6, 100e-6)]
    assert path[10:18] == [(a, b, c) for c in (1e-6, 20e-6) for a in (1e-6, 20e-6) for b in (1e-6, 20e-6)]
    assert path[18:21] == [(current, 10e-6, 10e-6) for current in (10e-9, 100e-9, 1e-6)]


def test_each_segment_steps_an_input_down_the_decades_to_zero():
    segments = vce.segments()
    assert list(segments) == ["I1", "I2", "I3", "divide"]
    assert segments["I1"] == [(100e-6, 10e-6, 10e-6), (10e-6, 10e-6, 10e-6), (1e-6, 10e-6, 10e-6),
                              (100e-9, 10e-6, 10e-6), (10e-9, 10e-6, 10e-6), (0.0, 10e-6, 10e-6)]
    assert segments["I3"][0] == (10e-6, 10e-6, 100e-6) and segments["I3"][-1] == (10e-6, 10e-6, 0.0)
    assert segments["divide"][0] == (20e-6, 20e-6, 20e-6)
    assert sorted(segments["divide"]) == sorted(vce.path_points()[10:18])
    assert vce.spans() == {"I1": (0, 5), "I2": (6, 11), "I3": (12, 17), "divide": (18, 25), "path": (26, 47)}
    points = vce.input_points()
    assert points[26:] == vce.path_points()
    assert [k for k, point in enumerate(points) if 0.0 in point] == [5, 11, 17]
    assert vce.exponents([1e-8, 0.0, 1e-5]) == [-8, -15, -5]


def test_the_path_is_swept_at_each_bias_then_the_falls_and_the_segments():
    sweeps = vce.sweeps()
    assert len(sweeps) == 31
    assert sweeps[:3] == [vce.Sweep("the path", bias, (0, 1, 2), 26, 47) for bias in (4e-6, 5e-6, 6e-6)]
    falls = [(sweep.name, sweep.bias, sweep.levels, sweep.first, sweep.last) for sweep in sweeps[3:27]]
    assert falls == [(f"the {name} fall", bias, (level,), first, first + 1) for level in (0, 2)
                     for bias in (4e-6, 5e-6, 6e-6, vce.ABSENT) for name, first in (("I1", 4), ("I2", 10), ("I3", 16))]
    segments = [(sweep.name, sweep.first, sweep.last) for sweep in sweeps[27:31]]
    assert segments == [("the I1 segment", 0, 4), ("the I2 segment", 6, 10), ("the I3 segment", 12, 16),
                        ("the divide segment", 18, 25)]
    assert {sweep.bias for sweep in sweeps[27:]} == {vce.ABSENT}
    assert [sweep.levels for sweep in sweeps[27:]] == [(0,)] * 4
    assert [sweep.substeps for sweep in sweeps] == [16] * 27 + [64] * 4


def test_only_the_falls_reach_a_zero_point_and_none_leaves_one():
    points = vce.input_points()
    for sweep in vce.sweeps():
        zeros = [k for k in range(sweep.first, sweep.last + 1) if 0.0 in points[k]]
        if sweep.name.endswith("fall"):
            assert zeros == [sweep.last]
            assert sorted(points[sweep.first]) == [10e-9, 10e-6, 10e-6]
        else:
            assert zeros == []


def test_the_deck_resets_before_each_sweep_and_writes_base_nets_and_pins():
    devices = [hbts.Hbt("xdut.xq", "xdut.c", "xdut.b", "xdut.e", "0")]
    assert vce.nets_of(devices) == ["xdut.b", "xdut.c", "xdut.e"]
    text = vce.deck("header.spice", "cells.spice", 3.0, vce.nets_of(devices))
    write = "write vce.raw v(k) v(m) i(vbias) v(i1) v(i2) v(i3) v(xdut.b) v(xdut.c) v(xdut.e)\n"

    def run(level, bias, first, last, steps=""):
        return (f"alterparam pin_level = {level}\nalterparam bias_level = {bias}\nreset\n"
                f"dc Vk {first} {last} 0.0625{steps}\n{write}")

    path = "\n".join(run(0, bias, 26, 47, " Vm 0 2 1") for bias in ("4e-06", "5e-06", "6e-06"))
    assert f"ended.\n{path}\n* Reach each zero point" in text
    falls = "\n".join(run(level, bias, first, first + 1) for level in (0, 2)
                      for bias in ("4e-06", "5e-06", "6e-06", "1e-09") for first in (4, 10, 16))
    segments = "\n".join(run(0, "1e-09", first, last).replace("0.0625", "0.015625")
                         for first, last in ((0, 4), (6, 10), (12, 16), (18, 25)))
    assert f"{falls}\n* nonzero points without IBIAS\n{segments}.endc\n" in text
    assert text.count("\ndc ") == 31 and text.count("\nreset\n") == 31 and text.count("write ") == 31
    assert "alter Ibias" not in text
    assert [line for line in text.splitlines() if "option" in line] == [".option itl2=200"]
    assert ".param pin_level = 0\n.param bias_level = 0\nVk k 0 0\nVm m 0 {pin_level}\n" in text
    assert "Ibias ibiass 0 {bias_level}\n" in text
    assert "Bout i4 0 V = pwl(v(m), 0, 1, 1, 1.2, 2, 3)\n" in text
    assert "Bi1 i1s 0 I = pow(10, pwl(v(k), 0, -4, 1, -5, 2, -6, 3, -7, 4, -8, 5, -15, 6, -5," in text
    assert ", 25, -6, 26, -5, 27, -4, 28, -5, 29, -5, 30, -5, 31, -5," in text
    assert "* pwl(v(k), 0, 1, 1, 1, 2, 1, 3, 1, 4, 1, 5, 0, 6, 1," in text
    assert "Bi2 i2s 0 I = pow(10, pwl(v(k), 0, -5, 1, -5, 2, -5, 3, -5, 4, -5, 5, -5, 6, -4, 7, -5, 8, -6," in text


def test_the_grid_keeps_the_input_points_of_every_sweep():
    kept = vce.grid(simulated())
    assert [plot.points for plot in kept] == [66] * 3 + [2] * 24 + [5, 5, 5, 8]
    assert list(kept[1]["v(k)"]) == list(range(26, 48)) * 3
    assert list(kept[1]["v(m)"]) == [0.0] * 22 + [1.0] * 22 + [2.0] * 22
    assert list(kept[16]["v(k)"]) == [10.0, 11.0]
    assert list(kept[16]["v(m)"]) == [2.0] * 2
    assert list(kept[28]["v(k)"]) == [6.0, 7.0, 8.0, 9.0, 10.0]


def test_the_grid_wants_the_path_at_each_bias_the_falls_and_the_segments():
    with pytest.raises(vce.CheckError, match="gave 30 sweeps, not 31, the path at each of 3 IBIAS values, at each "
                                             "of 2 output pin levels 12 falls to a zero point, and at 1 output pin "
                                             "level 4 segments at IBIAS 1 nA"):
        vce.grid(simulated()[:30])


def test_the_grid_fails_on_a_sweep_cut_short():
    plots = simulated()
    cut = plots[2]
    plots[2] = raw.Plot(cut.header, cut.names, cut.kinds, cut.values[:-1], cut.number, cut.source)
    with pytest.raises(vce.CheckError, match="sweep 3, of the path at IBIAS 6 uA, holds 1010 of 1011 points"):
        vce.grid(plots)


def test_the_grid_fails_on_a_fall_left_out():
    plots = simulated()
    del plots[13]
    with pytest.raises(vce.CheckError, match="gave 30 sweeps, not 31"):
        vce.grid(plots)
    plots.append(plots[-1])
    with pytest.raises(vce.CheckError, match="sweep 14, of the I2 fall at IBIAS 1 nA and pin level 0, does not step k "
                                             "from 10 to 11 in order"):
        vce.grid(plots)


def test_the_grid_fails_on_sweeps_out_of_order():
    plots = simulated()
    plots[28], plots[30] = plots[30], plots[28]
    with pytest.raises(vce.CheckError, match="sweep 29, of the I2 segment at IBIAS 1 nA and pin level 0, holds 449 of "
                                             "257 points"):
        vce.grid(plots)
    plots = simulated()
    plots[3], plots[4] = plots[4], plots[3]
    with pytest.raises(vce.CheckError, match="sweep 4, of the I1 fall at IBIAS 4 uA and pin level 0, does not step k "
                                             "from 4 to 5"):
        vce.grid(plots)


def test_the_grid_fails_on_a_sweep_at_the_wrong_pin_level():
    plots = simulated()
    plots[4], plots[16] = plots[16], plots[4]
    with pytest.raises(vce.CheckError, match="sweep 5, of the I2 fall at IBIAS 4 uA and pin level 0, does not "
                                             "hold m at 0"):
        vce.grid(plots)


def test_the_grid_fails_on_a_path_whose_pin_levels_are_out_of_order():
    plots = simulated()
    path = plots[0]
    steps = vce.sweeps()[0].steps()
    values = path.values.copy()
    values[:steps, 1], values[steps:2 * steps, 1] = 1.0, 0.0
    plots[0] = raw.Plot(path.header, path.names, path.kinds, values, path.number, path.source)
    with pytest.raises(vce.CheckError, match="sweep 1, of the path at IBIAS 4 uA, does not step m through 0, 1, 2 "
                                             "in order"):
        vce.grid(plots)


@pytest.mark.parametrize("number, bias, message", [
    (0, 5e-6, "sweep 1, of the path at IBIAS 4 uA, draws 5 uA from the IBIAS pin at row 0"),
    (9, 0.0, "sweep 10, of the I1 fall at IBIAS 6 uA and pin level 0, draws 0 A from the IBIAS pin at row 0"),
    (12, 4e-6, "sweep 13, of the I1 fall at IBIAS 1 nA and pin level 0, draws 4 uA from the IBIAS pin at row 0"),
    (30, 6e-6, "sweep 31, of the divide segment at IBIAS 1 nA and pin level 0, draws 6 uA from the IBIAS pin at row 0"),
])
def test_the_grid_fails_on_a_sweep_at_the_wrong_bias(number, bias, message):
    plots = simulated()
    plot = plots[number]
    values = plot.values.copy()
    values[:, 2] = bias
    plots[number] = raw.Plot(plot.header, plot.names, plot.kinds, values, plot.number, plot.source)
    with pytest.raises(vce.CheckError, match=message):
        vce.grid(plots)


def test_a_missing_vector_fails(tmp_path):
    vectors = cell_plot([0.3], [0.3], [0.3])
    del vectors["v(xdut.c4n)"]
    plots = raw.read(write_plots(tmp_path / "vce.raw", [vectors]))
    with pytest.raises(raw.RawError, match="plot 1 has no vector v\\(xdut.c4n\\)"):
        vce.extreme(find("vce_cell.spice"), plots, greatest=True)


def check(tmp_path, netlist, vdd="3.0"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n.temp 27\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_VDD=vdd)
    env.pop("SPICE_USERINIT_DIR", None)
    run = subprocess.run([sys.executable, "-m", "virtloop.checks.vce"], cwd=ROOT, env=env, capture_output=True,
                         text=True)
    figures = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, run.stdout.splitlines()) if m}
    return run, figures


def test_the_check_covers_the_output_pin_and_input_ranges(tmp_path):
    # Q4 is greatest with the I4 pin at VDD, and Q1 least at I1 = 100 uA, 3.0 - 2.5 - 0.2 V
    run, figures = check(tmp_path, CASES / "vce_standin.spice")
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures == {"max_v": pytest.approx(2.8, abs=1e-6), "loop_min_v": pytest.approx(0.3, abs=1e-6),
                       "loop_min_wide_v": pytest.approx(0.3, abs=1e-6), "reverse_veb_v": pytest.approx(0, abs=1e-6),
                       "pin_min_v": pytest.approx(0.5, abs=1e-6)}
    assert "on xdut.xq4, a unit of Q4," in run.stdout
    assert "on xdut.xq1, a unit of Q1, with I1 100 uA" in run.stdout
    assert "pin_min_v is 0.5000 V on v(i1) with I1 100 uA, I2 10 uA, I3 10 uA, IBIAS 4 uA" in run.stdout
    assert "over 31 sweeps of 269 points in all" in run.stdout


def test_the_check_takes_the_currents_to_zero(tmp_path):
    run, figures = check(tmp_path, CASES / "vce_standin_reverse.spice")
    assert run.returncode == 0, run.stdout + run.stderr
    # the IBIAS pin of the stand-in sits 1 nA times 100 kOhm below VDD
    assert figures["reverse_veb_v"] == pytest.approx(2.8 - 1e-4, abs=1e-6)
    line = next(line for line in run.stdout.splitlines() if line.startswith("reverse_veb_v is "))
    assert line.startswith("reverse_veb_v is 2.7999 V on xdut.xrb, outside the loop, with ")
    assert ", IBIAS 1 nA and the I4 pin at " in line

    # the I1 pin, 25 kohm below VDD, on the I1 fall at IBIAS 4 uA and at no bias, where halfway
    # down the current is half of 10^-11.5 A
    plots = raw.read(tmp_path / "vce.raw")
    for number, bias in ((3, 4e-6), (12, vce.ABSENT)):
        plot = plots[number]
        assert list(plot["v(k)"][::8]) == [4.0, 4.5, 5.0] and set(plot["v(m)"]) == {0.0}
        assert list(plot["v(i1)"][::8]) == pytest.approx([3.0 - 25e3 * 10e-9, 3.0 - 25e3 * 0.5 * 10**-11.5, 3.0], abs=1e-6)
        assert plot[vce.BIAS_METER] == pytest.approx(bias, abs=1e-12)


def test_the_check_fails_on_an_ngspice_error(tmp_path):
    netlist = tmp_path / "standin.spice"
    netlist.write_text((CASES / "vce_standin.spice").read_text().replace("RB VDD IBIAS 100k", "RB VDD IBIAS rbogus"))
    run, figures = check(tmp_path, netlist)
    assert run.returncode != 0
    assert "ngspice" in run.stderr
    assert figures == {}


@pytest.mark.parametrize("code, failure", [
    (1, "ngspice exited with 1"),
    (0, "ngspice reported 'Error: Transient op failed, timestep too small'"),
])
def test_a_sweep_that_stops_is_named(tmp_path, monkeypatch, code, failure):
    log = ("Warning: source stepping failed\n"
           "Error: Transient op failed, timestep too small\n"
           "doAnalyses: DC:  Timestep too small;  vk = 5:  vm = 0: trouble with q.xdut.xq1\n")

    def run(command, **options):
        return subprocess.CompletedProcess(command, code, log, "")

    monkeypatch.setattr(vce.subprocess, "run", run)
    with pytest.raises(vce.CheckError, match=rf"{re.escape(failure)} on \S+vce.sp at 'doAnalyses: DC: Timestep too "
                                             r"small; vk = 5: vm = 0: trouble with q.xdut.xq1', see \S+vce.log"):
        vce.simulate(tmp_path / "vce.sp")


def test_the_check_fails_without_its_netlist(tmp_path):
    run, figures = check(tmp_path, tmp_path / "absent.spice")
    assert run.returncode != 0
    assert "absent.spice" in run.stderr
    assert figures == {}


def test_the_check_fails_on_an_unreadable_supply(tmp_path):
    run, figures = check(tmp_path, CASES / "vce_standin.spice", vdd="3,0")
    assert run.returncode != 0
    assert figures == {}


def test_the_check_fails_on_a_cut_off_raw_file(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n.temp 27\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", CASES / "vce_standin.spice"), ("SIGNOFF_VDD", "3.0")):
        monkeypatch.setenv(name, str(value))

    # ngspice replaced by a run whose vce.raw ends one point short
    def simulate(deck):
        path = write_plots(deck.parent / "vce.raw", [{"v(k)": [0.0, 0.0625], "v(m)": [0.0, 0.0]}])
        path.write_text(path.read_text().rsplit(" 1\t", 1)[0])

    monkeypatch.setattr(vce, "simulate", simulate)
    assert vce.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert re.match(r"vce: \S+vce\.raw: plot 1 is truncated: 3 of 6 entries", err), err


def test_vce_of_the_real_cell_is_the_sum_of_its_junction_voltages(tmp_path, monkeypatch):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        pytest.fail(f"no ihp-sg13g2 kit at {kit}")
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)

    devices = hbts.find(SCHEMATIC, "muldiv", "xdut", vce.PORTS)
    units = vce.loop_units(devices)
    q1, q3 = units["Q1"][0], units["Q3"][0]
    includes = "\n".join(f".include {path}" for path in SCHEMATIC)
    vectors = " ".join(f"v({net})" for net in sorted(set(vce.nets_of(devices)) | {"xdut.a"}))

    # take the cell's simulator options, without which this operating point does not converge
    with open(ROOT / "signoff" / "muldiv.toml", "rb") as configuration:
        options = tomllib.load(configuration)["spice"]["options"]
    deck = tmp_path / "op.sp"
    deck.write_text(f"""muldiv at I1 = I2 = I3 = 10 uA
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option {options}
{includes}
Vdd vdd 0 3.3
Ii1 i1 0 10u
Ii2 i2 0 10u
Ii3 i3 0 10u
Ibias ibias 0 5u
Vout i4 0 1.5
Xdut i1 i2 i3 i4 ibias vdd 0 0 0 0 0 vdd 0 muldiv
.control
set num_threads=1
set filetype=ascii
op
let vbe3 = @q.{q3.path}.qnpn13g2[vbe]
write op.raw {vectors} vbe3
.endc
.end
""")
    vce.simulate(deck)
    plot = raw.read(tmp_path / "op.raw")[0]
    v = {name[2:-1].removeprefix("xdut."): plot[name][0] for name in plot.names if name.startswith("v(")}

    assert vce.collector_emitter(q3, plot)[0] == pytest.approx(v["a"] - v["f"], abs=1e-3)
    assert vce.collector_emitter(q3, plot)[0] == pytest.approx(plot["vbe3"][0], abs=1e-3)
    assert vce.emitter_base(q3, plot)[0] == pytest.approx(-plot["vbe3"][0], abs=1e-3)
    expected = v["c1n"] - v["f"] - (v["a"] - v["f"]) + (v["a"] - v["e"])
    assert vce.collector_emitter(q1, plot)[0] == pytest.approx(expected, abs=1e-3)
