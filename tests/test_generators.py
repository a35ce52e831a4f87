import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from virtloop import build, export, schematic, tech
from virtloop.cells import muldiv
from virtloop.primitives import cmim_array, hv_mirror
from virtloop.primitives.common_centroid import PlacementError, centroid, paired_rows

NETLIST = Path(build.ROOT) / "netlist"


def test_the_same_source_gives_the_same_gds(tmp_path):
    build.main(["--out", str(tmp_path / "first")])
    build.main(["--out", str(tmp_path / "second")])
    for cell in build.CELLS:
        first = (tmp_path / "first" / f"{cell}.gds").read_bytes()
        second = (tmp_path / "second" / f"{cell}.gds").read_bytes()
        assert first == second, cell


def refused(argv, capsys, out):
    """Runs the build, which must fail in one line before it writes any file; returns the line."""
    assert build.main(argv) == 1
    captured = capsys.readouterr()
    assert not out.exists() or not any(out.iterdir())
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("build: "), captured.err
    return lines[0]


def test_an_unfit_unit_count_fails_before_any_file(tmp_path, capsys):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    quad = netlist / "hbt_quad.spice"
    # one unit of device 2 handed to device 1, so the counts are 3 and 1
    quad.write_text(quad.read_text().replace("XQ2_1_2 C2 B2 E2", "XQ2_1_2 C1 B1 E1"))
    out = tmp_path / "gds"
    line = refused(["hbt_loop", "hbt_quad", "--out", str(out), "--netlist", str(netlist)], capsys, out)
    assert line == f"build: {quad}: devices 0 and 1 have 3 and 1 units, not equal"


def test_a_missing_dummy_fails(tmp_path, capsys):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    loop = netlist / "hbt_loop.spice"
    loop.write_text("".join(line for line in loop.read_text().splitlines(True)
                            if not line.startswith("XD0_0 ")))
    line = refused(["hbt_loop", "--out", str(tmp_path / "gds"), "--netlist", str(netlist)], capsys, tmp_path / "gds")
    assert line == f"build: {loop}: 35 dummies in the schematic, the ring holds 36"


def test_a_mirror_schematic_that_differs_fails(tmp_path, capsys):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    mirror = netlist / "hv_mirror_p.spice"
    mirror.write_text(mirror.read_text().replace("XB6 N2 IN VDD VDD sg13_hv_pmos w=10u l=3u",
                                                 "XB6 N2 IN VDD VDD sg13_hv_pmos w=10u l=2u"))
    line = refused(["hv_mirror_p", "--out", str(tmp_path / "gds"), "--netlist", str(netlist)], capsys, tmp_path / "gds")
    assert line.startswith(f"build: {mirror}: the schematic's fingers ")


def test_capacitor_units_of_two_sizes_fail(tmp_path, capsys):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    capacitor = netlist / "cmim_array.spice"
    capacitor.write_text(capacitor.read_text().replace("XC2 T VSS cap_cmim w=25.88u l=25.88u",
                                                       "XC2 T VSS cap_cmim w=20u l=20u"))
    line = refused(["cmim_array", "--out", str(tmp_path / "gds"), "--netlist", str(netlist)], capsys, tmp_path / "gds")
    assert line == (f"build: {capacitor}: the units differ in size, "
                    "{(25880, 25880): 1, (20000, 20000): 1} (w, l in nm)")


def test_the_capacitor_ports_end_below_every_other_shape():
    design, ports = cmim_array.generate("cmim_array", 2, 1, 25880)
    layout = export.new_layout()
    top = export.Exporter(layout).design(design, "cmim_array")
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("Metal3")))).merged()
    others = db.Region()
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != tech.layer("Metal3")[0]:
            others += db.Region(top.begin_shapes_rec(index))

    assert sorted(ports) == ["T", "VSS"]
    for x, y in ports.values():
        assert x % tech.PITCH == 0
        assert y == top.bbox().bottom < others.bbox().bottom
        segment = metal3.interacting(db.Region(db.Box(x - 1, y, x + 1, y + 1))).bbox()
        assert (segment.left, segment.bottom, segment.width()) == (x - 100, y, 200)
        assert segment.height() >= 1000


@pytest.mark.parametrize("rows, columns, counts, message", [
    (2, 2, [2, 1], "do not fill"),
    (2, 2, [3, 1], "not equal"),
    (2, 2, [4], "at least two"),
    (3, 2, [3, 3], "row mirror"),
    (8, 8, [32, 16, 16], "cannot be paired"),
    (4, 4, [6, 6, 2, 2], "odd number of rows"),
])
def test_placements_that_cannot_match_raise(rows, columns, counts, message):
    with pytest.raises(PlacementError, match=message):
        if len(counts) < 2:
            from virtloop.primitives import hbt_array
            hbt_array.generate("bad", rows, columns, counts)
        else:
            paired_rows(rows, columns, counts)


def test_the_loop_places_four_devices_about_one_centre():
    rows = paired_rows(8, 8, [16, 16, 16, 16])
    centres = {d: centroid(rows, d) for d in range(4)}
    assert len(set(centres.values())) == 1


def test_the_mirror_pattern_is_symmetric():
    assert hv_mirror.interdigitated(2) == ["dummy", "A", "B", "B", "A", "dummy"]
    with pytest.raises(PlacementError):
        hv_mirror.interdigitated(3)
    positions = hv_mirror.finger_positions()
    for device in "AB":
        xs = [x for d, x in positions if d == device]
        assert len(xs) == 6
    mean = {d: sum(x for e, x in positions if e == d) / 6 for d in "AB"}
    assert mean["A"] == mean["B"]


def test_every_schematic_unit_is_its_own_instance():
    for path in sorted(NETLIST.glob("*.spice")):
        sch = schematic.read(path, empty=True)
        names = [d.name for d in sch.devices]
        assert len(names) == len(set(names))
        for device in sch.devices:
            assert "m" not in {k.lower() for k in device.params}, device.name


@pytest.mark.parametrize("patch", sorted((Path(build.ROOT) / "tests" / "faults").glob("*.patch")))
def test_every_fault_patch_applies_to_the_sources(patch):
    run = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=build.ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


def muldiv_with(tmp_path, old, new):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    cell = netlist / "muldiv.spice"
    text = cell.read_text()
    assert old in text
    cell.write_text(text.replace(old, new))
    return ["muldiv", "--out", str(tmp_path / "gds"), "--netlist", str(netlist)]


def test_a_cell_device_that_no_row_holds_fails(tmp_path, capsys):
    argv = muldiv_with(tmp_path, "XFOL VDD X S VSS", "XFOLLOWER VDD X S VSS")
    line = refused(argv, capsys, tmp_path / "gds")
    assert line.startswith(f"build: {tmp_path / 'netlist' / 'muldiv.spice'}: ") and "no instance XFOL" in line


def test_a_cell_device_outside_every_row_fails(tmp_path, capsys):
    argv = muldiv_with(tmp_path, "XFOL VDD X S VSS sg13_hv_nmos w=4u l=1u ng=1\n",
                       "XFOL VDD X S VSS sg13_hv_nmos w=4u l=1u ng=1\nXSPARE VDD X S VSS sg13_hv_nmos w=4u l=1u ng=1\n")
    line = refused(argv, capsys, tmp_path / "gds")
    assert line.startswith(f"build: {tmp_path / 'netlist' / 'muldiv.spice'}: ") and "no row holds XSPARE" in line


def test_parallel_fingers_of_unequal_size_fail(tmp_path, capsys):
    argv = muldiv_with(tmp_path, "XI3A10 N3I I3 VDD VDD sg13_hv_pmos w=6u", "XI3A10 N3I I3 VDD VDD sg13_hv_pmos w=5u")
    line = refused(argv, capsys, tmp_path / "gds")
    assert line.startswith(f"build: {tmp_path / 'netlist' / 'muldiv.spice'}: ") and "unequal sizes" in line


def test_a_broken_series_chain_fails(tmp_path, capsys):
    argv = muldiv_with(tmp_path, "XT0C T0M3 T0G T0M2 VDD", "XT0C T0M3 T0G T0M1 VDD")
    line = refused(argv, capsys, tmp_path / "gds")
    assert line.startswith(f"build: {tmp_path / 'netlist' / 'muldiv.spice'}: ") and "does not continue the chain" in line


def test_the_cell_holds_every_schematic_device_once():
    sch = schematic.read(NETLIST / "muldiv.spice", "muldiv")
    design, _ = muldiv.generate(NETLIST, build.build_hbt(NETLIST, "hbt_loop", 8, 8, 4),
                                   build.build_mirror(NETLIST, "hv_mirror_p", 6, 2),
                                   build.build_cmim(NETLIST, "cmim_array", 2))
    fingers = sum(int(inst.params["pcell"]["ng"]) for inst in design.instances.values()
                  if inst.cellname in ("nmosHV", "pmosHV") and "pcell" in inst.params)
    mirrors = 2 * len(schematic.read(NETLIST / "hv_mirror_p.spice", "hv_mirror_p").devices)
    own = sum(int(d.params.get("ng", 1)) for d in sch.devices if d.model.startswith("sg13_hv"))
    assert fingers == own + mirrors


@pytest.mark.parametrize("fingers, ratio", [(2, 2), (4, 2), (4, 3), (2, 5)])
def test_a_ratio_mirror_pattern_shares_one_centre(fingers, ratio):
    row = hv_mirror.interdigitated(fingers, ratio)
    assert row[0] == row[-1] == "dummy"
    assert row == row[::-1]
    assert (row.count("A"), row.count("B")) == (fingers, ratio * fingers)
    positions = hv_mirror.finger_positions(fingers, 10000, "nmos", ratio)
    mean = {d: sum(x for e, x in positions if e == d) / row.count(d) for d in "AB"}
    assert mean["A"] == mean["B"]


def test_an_nmos_mirror_schematic_that_differs_fails(tmp_path, capsys):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    mirror = netlist / "hv_mirror_n.spice"
    # one output finger fewer, so the ratio is 7:4
    mirror.write_text("".join(line for line in mirror.read_text().splitlines(True) if not line.startswith("XB8 ")))
    line = refused(["hv_mirror_n", "--out", str(tmp_path / "gds"), "--netlist", str(netlist)], capsys, tmp_path / "gds")
    assert line.startswith(f"build: {mirror}: the schematic's fingers ")
    assert "('N2', 'IN', 10000): 7" in line


def test_an_nmos_mirror_schematic_of_pmos_fingers_fails(tmp_path, capsys):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    mirror = netlist / "hv_mirror_n.spice"
    mirror.write_text(mirror.read_text().replace("XA1 N1 IN VSS VSS sg13_hv_nmos", "XA1 N1 IN VSS VSS sg13_hv_pmos"))
    line = refused(["hv_mirror_n", "--out", str(tmp_path / "gds"), "--netlist", str(netlist)], capsys, tmp_path / "gds")
    assert line == f"build: {mirror}: XA1 is sg13_hv_pmos, not sg13_hv_nmos"


@pytest.mark.parametrize("old, new, message", [
    ("w=2u l=20u", "w=2.003u l=20u", "a unit of 2003 x 20000 nm is off the kit's 5 nm grid; the width takes whole "
                                     "10 nm steps, so that the unit's centre is on the grid"),
    ("XD2 VSS VSS VSS", "XD2 A2 VSS VSS", "1 dummies in the schematic, the row has one at each end"),
    ("XB3 NB2 NB3", "XB3 NA2 NB3", "XB3 between NA2 and NB3 is a unit of neither A nor B alone"),
    ("XA4 A2 NA3", "XA4 NA4 NA3", "the chain of resistor A ends at NA4, not A2"),
])
def test_an_unfit_resistor_row_fails_before_any_file(tmp_path, capsys, old, new, message):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    source = netlist / "rppd_array.spice"
    text = source.read_text()
    assert old in text
    source.write_text(text.replace(old, new))
    out = tmp_path / "gds"
    line = refused(["hbt_quad", "rppd_array", "--out", str(out), "--netlist", str(netlist)], capsys, out)
    assert line == f"build: {source}: {message}"


@pytest.mark.parametrize("old, new, message", [
    ("width=10u", "width=0u", "a box of 0 x 10000 nm is empty, and a ring needs one to enclose"),
    ("height=10u", "", "the .subckt line has no readable width and height ('height')"),
    (".subckt guard_ring_p VSS", ".subckt guard_ring_p VSS VDD", "a ring's one port is VSS or VDD, not VSS VDD"),
])
def test_an_unfit_ring_fails_before_any_file(tmp_path, capsys, old, new, message):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    source = netlist / "guard_ring_p.spice"
    source.write_text(source.read_text().replace(old, new))
    out = tmp_path / "gds"
    line = refused(["hbt_quad", "guard_ring_p", "--out", str(out), "--netlist", str(netlist)], capsys, out)
    assert line == f"build: {source}: {message}"


def test_the_built_row_is_the_schematic_row():
    sch = schematic.read(NETLIST / "rppd_array.spice", "rppd_array")
    assert build.rppd_units(sch) == (4, 15, "series", 2000, 20000)
    assert [d.name for d in sch.devices if d.nodes[:2] == ["VSS", "VSS"]] == ["XD1", "XD2"]
