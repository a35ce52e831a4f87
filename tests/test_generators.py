import shutil
from pathlib import Path

import pytest

from virtloop import build, schematic
from virtloop.primitives import hv_mirror
from virtloop.primitives.common_centroid import PlacementError, centroid, paired_rows

NETLIST = Path(build.ROOT) / "netlist"


def test_the_same_source_gives_the_same_gds(tmp_path):
    build.main(["--out", str(tmp_path / "first")])
    build.main(["--out", str(tmp_path / "second")])
    for cell in build.CELLS:
        first = (tmp_path / "first" / f"{cell}.gds").read_bytes()
        second = (tmp_path / "second" / f"{cell}.gds").read_bytes()
        assert first == second, cell


def test_an_unfit_unit_count_raises_before_any_file(tmp_path):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    quad = netlist / "hbt_quad.spice"
    # one unit of device 2 handed to device 1, so the counts are 3 and 1
    quad.write_text(quad.read_text().replace("XQ2_1_2 C2 B2 E2", "XQ2_1_2 C1 B1 E1"))
    out = tmp_path / "gds"
    with pytest.raises(PlacementError, match="3 and 1"):
        build.main(["hbt_loop", "hbt_quad", "--out", str(out), "--netlist", str(netlist)])
    assert not out.exists() or not any(out.iterdir())


def test_a_missing_dummy_raises(tmp_path):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    loop = netlist / "hbt_loop.spice"
    loop.write_text("".join(line for line in loop.read_text().splitlines(True)
                            if not line.startswith("XD0_0 ")))
    with pytest.raises(PlacementError, match="35 dummies"):
        build.main(["hbt_loop", "--out", str(tmp_path / "gds"), "--netlist", str(netlist)])


def test_a_mirror_schematic_that_differs_raises(tmp_path):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    mirror = netlist / "hv_mirror_p.spice"
    mirror.write_text(mirror.read_text().replace("XB6 N2 IN VDD VDD sg13_hv_pmos w=10u l=3u",
                                                 "XB6 N2 IN VDD VDD sg13_hv_pmos w=10u l=2u"))
    with pytest.raises(PlacementError, match="fingers"):
        build.main(["hv_mirror_p", "--out", str(tmp_path / "gds"), "--netlist", str(netlist)])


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
        sch = schematic.read(path)
        names = [d.name for d in sch.devices]
        assert len(names) == len(set(names))
        for device in sch.devices:
            assert "m" not in {k.lower() for k in device.params}, device.name
