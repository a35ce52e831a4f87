import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from virtloop import build
from virtloop.checks import hbts, raw, vce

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


def test_the_walker_resolves_nets_through_the_hierarchy():
    devices = {d.path: d for d in find("vce_cell.spice")}
    assert sorted(devices) == ["xdut.xloop.xd0", "xdut.xloop.xq1_1", "xdut.xloop.xq2_1", "xdut.xloop.xq3_1",
                               "xdut.xloop.xq4_1", "xdut.xrpq"]
    assert devices["xdut.xloop.xq1_1"] == hbts.Hbt("xdut.xloop.xq1_1", "xdut.c1n", "xdut.a", "xdut.e", "0")
    assert devices["xdut.xloop.xq2_1"] == hbts.Hbt("xdut.xloop.xq2_1", "xdut.b", "xdut.b", "xdut.f", "0")
    assert devices["xdut.xrpq"] == hbts.Hbt("xdut.xrpq", "xdut.rpb", "xdut.rpb", "xdut.f", "0")
    assert devices["xdut.xloop.xd0"] == hbts.Hbt("xdut.xloop.xd0", "0", "0", "0", "0")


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
    with pytest.raises(hbts.NetlistError, match="no netlist"):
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
                         text=True, timeout=300)
    figures = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, run.stdout.splitlines()) if m}
    return run, figures


def test_the_check_covers_the_output_pin_and_input_ranges(tmp_path):
    # Q4 is greatest with the I4 pin at VDD, and Q1 least at I1 = 100 uA, 3.0 - 2.5 - 0.2 V
    run, figures = check(tmp_path, CASES / "vce_standin.spice")
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures == {"max_v": pytest.approx(2.8, abs=1e-6), "loop_min_v": pytest.approx(0.3, abs=1e-6),
                       "loop_min_wide_v": pytest.approx(0.3, abs=1e-6)}
    assert "on xdut.xq4, a unit of Q4," in run.stdout
    assert "on xdut.xq1, a unit of Q1, with I1 100 uA" in run.stdout


def test_the_check_fails_on_an_ngspice_error(tmp_path):
    netlist = tmp_path / "standin.spice"
    netlist.write_text((CASES / "vce_standin.spice").read_text().replace("RB VDD IBIAS 100k", "RB VDD IBIAS rbogus"))
    run, figures = check(tmp_path, netlist)
    assert run.returncode != 0
    assert "ngspice" in run.stderr
    assert figures == {}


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
    assert vce.main() == 1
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
    deck = tmp_path / "op.sp"
    deck.write_text(f"""muldiv at I1 = I2 = I3 = 10 uA
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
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
    vce.simulate(deck, timeout=120)
    plot = raw.read(tmp_path / "op.raw")[0]
    v = {name[2:-1].removeprefix("xdut."): plot[name][0] for name in plot.names if name.startswith("v(")}

    assert vce.collector_emitter(q3, plot)[0] == pytest.approx(v["a"] - v["f"], abs=1e-3)
    assert vce.collector_emitter(q3, plot)[0] == pytest.approx(plot["vbe3"][0], abs=1e-3)
    expected = v["c1n"] - v["f"] - (v["a"] - v["f"]) + (v["a"] - v["e"])
    assert vce.collector_emitter(q1, plot)[0] == pytest.approx(expected, abs=1e-3)
