import random

import klayout.db as db
import pytest

import virtloop
from virtloop import build, templates
from virtloop.checks import geometry
from virtloop.primitives import hv_mirror

# emitter centres of the quad's core units in nm, from the unit pitch of 6.30 x 6.75 um
# and the emitter at (3150, 3150) in the unit frame; device 1 sits at (1,1) and (2,2)
QUAD_UNITS = {(1, 1): (9450, 9900), (1, 2): (15750, 9900), (2, 1): (9450, 16650), (2, 2): (15750, 16650)}

# the capacitor's two MIM units of 25.88 um sit at a pitch of 27 um from (450, 450) nm, and its
# bottom plate reaches 600 nm past them on every side
CAPACITOR_CENTRE = (450 + 25880 / 2, (450 + 27450 + 25880) / 2)


@pytest.fixture(scope="module")
def every_cell(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    build.main(["--out", str(out)])
    return out


@pytest.fixture(scope="module")
def quad(every_cell):
    return every_cell / "hbt_quad.gds"


@pytest.fixture(scope="module")
def capacitor(every_cell):
    return every_cell / "cmim_array.gds"


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def fails_with(result, text):
    assert not result.passed
    assert any(text in failure for failure in result.failures), result.failures


def test_the_quad_centroids_are_the_hand_computed_ones(quad):
    x = (QUAD_UNITS[1, 1][0] + QUAD_UNITS[2, 2][0]) / 2
    y = (QUAD_UNITS[1, 1][1] + QUAD_UNITS[2, 2][1]) / 2
    assert (x, y) == (12600, 13275)

    result = geometry.measure(quad)
    assert result.passed, result.failures
    assert [g.names for g in result.groups] == [["B1", "C1", "E1"], ["B2", "C2", "E2"]]
    for group in result.groups:
        assert len(group.devices) == 2
        assert group.centroid == pytest.approx((12600, 13275), abs=1e-6)
    assert result.greatest["npn13G2"] == pytest.approx(0, abs=1e-6)
    assert result.inside == len(result.devices) == 16


def test_the_command_passes_the_quad(quad, capsys):
    assert geometry.main([str(quad)]) == 0
    assert "1 of 1 files pass" in capsys.readouterr().out


def test_a_quad_without_its_ring_fails(quad, tmp_path, capsys):
    def delete_ring(layout, top):
        for cell in [c for c in layout.each_cell() if c.name.startswith("ptap1")]:
            layout.prune_cell(cell.cell_index(), -1)

    copy = edited(quad, tmp_path / "hbt_quad.gds", delete_ring)
    fails_with(geometry.measure(copy), "no ring")
    assert geometry.main([str(copy)]) == 1
    assert "no ring" in capsys.readouterr().out


def test_a_quad_with_one_side_bar_gone_fails(quad, tmp_path):
    def open_row(layout, top):
        # the left side bar of the first core row, between the bars at y = 6750 and 13500 nm
        bars = [i for i in top.each_inst()
                if i.cell.name.startswith("ptap1") and i.bbox().right < 1000 and 7000 < i.bbox().center().y < 13000]
        assert len(bars) == 1
        bars[0].delete()

    result = geometry.measure(edited(quad, tmp_path / "hbt_quad.gds", open_row))
    fails_with(result, "lie in no closed hole")
    assert result.inside == 12


def test_a_unit_moved_by_one_pitch_fails(quad, tmp_path):
    def move(layout, top):
        units = [i for i in top.each_inst()
                 if i.cell.name == "npn13G2" and (i.trans.disp.x, i.trans.disp.y) == QUAD_UNITS[1, 1]]
        assert len(units) == 1
        units[0].transform(db.Trans(450, 0))

    result = geometry.measure(edited(quad, tmp_path / "hbt_quad.gds", move))
    fails_with(result, "more than 5 nm")
    assert result.greatest["npn13G2"] == pytest.approx(225)


def test_the_capacitor_units_centre_on_their_plate(capacitor):
    plate = ((-150 + 26930) / 2, (-150 + 53930) / 2)
    assert plate == CAPACITOR_CENTRE == (13390, 26890)

    result = geometry.measure(capacitor)
    assert result.passed, result.failures
    assert [g.names for g in result.groups] == [["T", "VSS"]]
    assert len(result.groups[0].devices) == 2
    assert result.groups[0].centroid == pytest.approx(CAPACITOR_CENTRE, abs=1e-6)
    assert result.greatest["cmim"] == pytest.approx(0, abs=1e-6)


def test_a_capacitor_unit_moved_by_one_pitch_fails(capacitor, tmp_path):
    def move(layout, top):
        units = [i for i in top.each_inst() if i.cell.name == "cmim"]
        assert len(units) == 2
        max(units, key=lambda i: i.trans.disp.y).transform(db.Trans(450, 0))

    result = geometry.measure(edited(capacitor, tmp_path / "cmim_array.gds", move))
    fails_with(result, "more than 5 nm")
    assert result.greatest["cmim"] == pytest.approx(225)


def test_unequal_centroids_fail_in_both_orders():
    larger, smaller = ("E1", (12610.0, 13275.0)), ("E2", (12600.0, 13275.0))
    for order in ([larger, smaller], [smaller, larger]):
        greatest, failure = geometry.compare(dict(order))
        assert greatest == pytest.approx(10)
        assert "E1" in failure and "E2" in failure


def test_the_greatest_of_three_centroids_is_reported():
    centroids = {"A": (0.0, 0.0), "B": (0.0, 3.0), "C": (0.0, 7.0)}
    greatest, failure = geometry.compare(centroids)
    assert greatest == pytest.approx(7)
    assert "A" in failure and "C" in failure and "1 of 3 pairs" in failure


@pytest.mark.parametrize("offset, fails", [
    ((5.001, 0.0), True),
    ((4.999, 0.0), False),
    ((3.0, 4.001), True),
    ((3.0, 3.999), False),
])
def test_the_five_nm_limit(offset, fails):
    greatest, failure = geometry.compare({"A": (12600.0, 13275.0), "B": (12600.0 + offset[0], 13275.0 + offset[1])})
    assert (failure is not None) == fails
    assert (greatest > geometry.LIMIT_NM) == fails


def test_a_missing_file_fails(tmp_path, capsys):
    missing = tmp_path / "hbt_quad.gds"
    fails_with(geometry.measure(missing), "no such file")
    assert geometry.main([str(missing)]) == 1
    assert "no such file" in capsys.readouterr().out


def test_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "hbt_quad.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    fails_with(geometry.measure(garbled), "cannot read the GDS")
    assert geometry.main([str(garbled)]) == 1


def test_a_gds_with_two_top_cells_fails(quad, tmp_path):
    copy = edited(quad, tmp_path / "hbt_quad.gds", lambda layout, top: layout.create_cell("stray"))
    fails_with(geometry.measure(copy), "2 top cells")


def test_a_cell_with_one_device_group_fails(quad, tmp_path):
    def drop_device_two(layout, top):
        for inst in [i for i in top.each_inst() if i.cell.name == "npn13G2"]:
            if (inst.trans.disp.x, inst.trans.disp.y) in (QUAD_UNITS[1, 2], QUAD_UNITS[2, 1]):
                inst.delete()

    fails_with(geometry.measure(edited(quad, tmp_path / "hbt_quad.gds", drop_device_two)), "fewer than two")


def test_a_good_file_beside_a_bad_one_still_fails(quad, tmp_path):
    assert geometry.main([str(quad), str(tmp_path / "absent.gds")]) == 1


@pytest.mark.parametrize("cell", list(build.PRIMITIVES))
def test_every_built_primitive_passes(every_cell, cell):
    if cell.startswith("guard_ring"):
        _, width, height = build.ring_size(build.ROOT / "netlist", cell)
        result = geometry.measure(every_cell / f"{cell}.gds", (0, 0, width, height))
        assert result.passed, f"{cell} fails the geometry check: {result.failures}"
        assert (result.devices, result.holes) == ([], 1)
        return
    result = geometry.measure(every_cell / f"{cell}.gds")
    assert result.passed, f"{cell} fails the geometry check: {result.failures}"
    ringed = [d for d in result.devices if d.kind != "mim"]
    assert result.devices
    assert result.inside == len(ringed), f"{cell}: {result.inside} of {len(ringed)} devices in a ring"


def test_the_nmos_mirror_sides_share_their_centroid_at_unequal_counts(every_cell):
    result = geometry.measure(every_cell / "hv_mirror_n.gds")
    assert result.passed, result.failures
    counts = {(g.variant, tuple(g.names)): len(g.devices) for g in result.groups}
    assert sorted(counts.values()) == [4, 4, 8, 8]
    for variant in ("nmosHV", "nmosHV$1"):
        assert result.greatest[variant] == pytest.approx(0, abs=1e-6)
    assert result.inside == len(result.devices) == 28


def lumped(fingers, ratio=1):
    return ["dummy"] + ["A"] * fingers + ["B"] * (ratio * fingers) + ["dummy"]


@pytest.mark.parametrize("pattern", [lumped, lambda fingers, ratio=1: lumped(fingers, ratio)[::-1]],
                         ids=["diode side first", "output side first"])
def test_an_nmos_mirror_with_its_sides_apart_fails_in_both_orders(monkeypatch, pattern):
    monkeypatch.setattr(hv_mirror, "interdigitated", pattern)
    cell = virtloop.hv_mirror_n(name="hv_mirror_n_apart")
    layout, top = cell.layout()
    result = geometry.measure_layout(layout, top, "hv_mirror_n_apart.gds")
    pitch = {variant: hv_mirror._pitch(templates.mos("nmos", hv_mirror.UNIT_WIDTH, length))
             for variant, length in (("nmosHV", 10000), ("nmosHV$1", 1000))}
    for variant, step in pitch.items():
        assert any(failure.startswith(f"{variant}: centroids of ") for failure in result.failures), result.failures
        # the four diode fingers and the eight output fingers stand six fingers apart
        assert result.greatest[variant] == pytest.approx(6 * step)
    assert result.inside == len(result.devices)


# A 1:2 row of 2/20 um units reads dummy B A B dummy at a pitch of 3.15 um from x = 0, each
# body 2 um wide from its unit's x and 20 um tall from y = 0.
SMALL_ROW = {"A": [6300 + 1000], "B": [3150 + 1000, 9450 + 1000]}


@pytest.fixture(scope="module")
def small_row(tmp_path_factory):
    return virtloop.rppd_array(a=1, b=2).write_gds(tmp_path_factory.mktemp("row") / "rppd_array_1_2.gds")


def test_the_resistor_centroids_are_the_hand_computed_ones(small_row):
    a = sum(SMALL_ROW["A"]) / len(SMALL_ROW["A"])
    b = sum(SMALL_ROW["B"]) / len(SMALL_ROW["B"])
    assert a == b == 7300

    result = geometry.measure(small_row)
    assert result.passed, result.failures
    assert [(g.names, len(g.devices)) for g in result.groups] == [(["A1", "A2"], 1), (["B1", "B2"], 2)]
    for group in result.groups:
        assert group.centroid == pytest.approx((7300, 10000), abs=1e-6)
    assert result.inside == len(result.devices) == 5


@pytest.mark.parametrize("shift, fails", [(10, True), (4, False)])
def test_a_resistor_unit_moved_fails_past_the_limit(small_row, tmp_path, shift, fails):
    def move(layout, top):
        # the first B unit, whose body's left edge is at x = 3150 nm
        units = [i for i in top.each_inst() if i.cell.name.startswith("rppd") and i.trans.disp.x == 3150]
        assert len(units) == 1
        units[0].transform(db.Trans(shift, 0))

    result = geometry.measure(edited(small_row, tmp_path / "rppd_array_1_2.gds", move))
    assert result.greatest["rppd"] == pytest.approx(shift / 2)
    assert result.passed != fails
    if fails:
        fails_with(result, "more than 5 nm")


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    cell = virtloop.guard_ring(width=10, height=10)
    return cell.write_gds(tmp_path_factory.mktemp("ring") / f"{cell.name}.gds"), cell.box


def test_a_lone_ring_is_closed_round_its_box(ring):
    path, box = ring
    assert box == (0, 0, 10000, 10000)
    result = geometry.measure(path, box)
    assert result.passed, result.failures
    assert result.holes == 1
    assert geometry.main([str(path), "--box", *map(str, box)]) == 0


def test_a_ring_with_a_gap_of_one_grid_step_fails(ring, tmp_path, capsys):
    def open_corner(layout, top):
        bars = [i for i in top.each_inst() if i.cell.name.startswith("ptap1") and i.bbox().height() > i.bbox().width()]
        right = max(bars, key=lambda i: i.bbox().left)
        right.transform(db.Trans(0, 450))

    path, box = ring
    copy = edited(path, tmp_path / "guard_ring.gds", open_corner)
    fails_with(geometry.measure(copy, box), "ring is open")
    assert geometry.main([str(copy)]) == 1
    assert "ring is open" in capsys.readouterr().out


@pytest.mark.parametrize("box", [(0, 0, 10701, 10000), (-351, 0, 10000, 10000), (0, 0, 10000, 10701)])
def test_a_box_past_the_ring_fails(ring, box):
    path, _ = ring
    fails_with(geometry.measure(path, box), "is not inside the ring's hole")
