import re
import subprocess
import sys
from pathlib import Path

import pytest

import virtloop
from virtloop import build
from virtloop.checks import geometry
from virtloop.primitives.common_centroid import PlacementError

ROOT = Path(build.ROOT)


def readme_example():
    """The Python block of the README's section Building a primitive."""
    text = (ROOT / "README.md").read_text()
    section = text.split("\n## Building a primitive\n", 1)[1].split("\n## ", 1)[0]
    blocks = re.findall(r"```python\n(.*?)```", section, re.DOTALL)
    assert len(blocks) == 1
    return blocks[0]


def test_the_readme_example_runs_as_written(tmp_path):
    done = subprocess.run([sys.executable, "-c", readme_example()], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == ("gds/hbt_array_4x4.gds centroids 0.0 nm apart\n"
                           "gds/hv_mirror_p_4_2.gds centroids 0.0 nm apart\n")
    for name in ("hbt_array_4x4", "hv_mirror_p_4_2"):
        result = geometry.measure(tmp_path / "gds" / f"{name}.gds")
        assert result.passed, result.failures
        assert result.cell == name


def test_the_array_of_the_example_holds_its_units():
    cell = virtloop.hbt_array(rows=4, columns=4)
    result = cell.check()
    assert [len(group.devices) for group in result.groups] == [8, 8]
    assert result.inside == 36
    assert [sorted(set(row)) for row in cell.placement] == [[0, 1]] * 4


def test_the_mirror_of_the_example_holds_its_fingers():
    cell = virtloop.hv_mirror_p(fingers=4)
    result = cell.check()
    assert sorted(len(group.devices) for group in result.groups) == [2, 2, 4, 4]
    assert cell.placement["main"] == ["dummy", "A", "B", "B", "A", "A", "B", "B", "A", "dummy"]


SIGNED_OFF = {
    "hbt_quad": lambda: virtloop.hbt_array(name="hbt_quad"),
    "hbt_loop": lambda: virtloop.hbt_array(rows=8, columns=8, counts=[16, 16, 16, 16], name="hbt_loop"),
    "hv_mirror_p": lambda: virtloop.hv_mirror_p(name="hv_mirror_p"),
    "cmim_array": lambda: virtloop.cmim_array(name="cmim_array"),
    "rppd_array": lambda: virtloop.rppd_array(name="rppd_array"),
    "guard_ring_p": lambda: virtloop.guard_ring(name="guard_ring_p"),
    "guard_ring_n": lambda: virtloop.guard_ring(kind="n", name="guard_ring_n"),
}


def test_the_functions_draw_the_signed_off_cells_as_the_readme_gives_them(tmp_path):
    out = tmp_path / "built"
    assert build.main([*SIGNED_OFF, "--out", str(out)]) == 0
    for name, made in SIGNED_OFF.items():
        path = made().write_gds(tmp_path / "made" / f"{name}.gds")
        assert path.read_bytes() == (out / f"{name}.gds").read_bytes(), name


@pytest.mark.parametrize("name", sorted(SIGNED_OFF))
def test_the_check_in_memory_agrees_with_the_check_of_the_file(tmp_path, name):
    cell = SIGNED_OFF[name]()
    in_memory = cell.check()
    on_file = geometry.measure(cell.write_gds(tmp_path / f"{name}.gds"), cell.box)
    assert on_file.passed
    assert (in_memory.cell, in_memory.holes, in_memory.inside, in_memory.greatest) == \
           (on_file.cell, on_file.holes, on_file.inside, on_file.greatest)
    assert [(g.variant, g.names, len(g.devices)) for g in in_memory.groups] == \
           [(g.variant, g.names, len(g.devices)) for g in on_file.groups]


def test_a_cell_without_its_ring_fails_its_check(tmp_path):
    cell = virtloop.hbt_array()
    for name in [name for name, inst in cell.design.instances.items() if inst.cellname == "ptap1"]:
        cell.design.instances.pop(name)
        cell.design.elements.pop(name)
    with pytest.raises(geometry.GeometryError, match="^hbt_array_2x2: no ring"):
        cell.check()


@pytest.mark.parametrize("made, message", [
    (lambda: virtloop.hbt_array(rows=3), "a 3 x 2 array has no row mirror for every row"),
    (lambda: virtloop.hbt_array(counts=[3, 1]), "devices 0 and 1 have 3 and 1 units, not equal"),
    (lambda: virtloop.hv_mirror_p(fingers=3), "3 fingers per device do not make an A B B A pattern"),
    (lambda: virtloop.cmim_array(rows=0), "an array of 0 x 1 units has no units"),
    (lambda: virtloop.rppd_array(a=3, b=5), "3 and 5 units are both odd, so one unit of each would need the "
                                           "row's centre and the two resistors can't share a centroid"),
    (lambda: virtloop.rppd_array(a=0, b=4), "resistors of 0 and 4 units; each needs at least one"),
    (lambda: virtloop.rppd_array(width=1.003), "a unit of 1003 x 20000 nm is off the kit's 5 nm grid; the width "
                                               "takes whole 10 nm steps, so that the unit's centre is on the grid"),
    (lambda: virtloop.rppd_array(length=0.4), "a unit length of 400 nm is below the kit's 500 nm"),
    (lambda: virtloop.rppd_array(connection="ladder"), "no connection 'ladder'; units are joined in series or parallel"),
    (lambda: virtloop.guard_ring(width=0), "a box of 0 x 10000 nm is empty, and a ring needs one to enclose"),
    (lambda: virtloop.guard_ring(kind="x"), "no guard ring of kind 'x'; a ring is of kind 'p' (ptap1) or 'n' (ntap1)"),
])
def test_a_size_that_cannot_be_drawn_raises(made, message):
    with pytest.raises(PlacementError, match=f"^{re.escape(message)}$"):
        made()


def test_the_package_loads_the_primitives_only_when_asked():
    code = ("import sys, virtloop; assert 'laygo2' not in sys.modules; "
            "from virtloop import hbt_array; assert 'laygo2' in sys.modules; print(hbt_array.__module__)")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "virtloop.library\n"
    with pytest.raises(AttributeError, match="no attribute 'nokit_array'"):
        virtloop.nokit_array


@pytest.mark.parametrize("made", [
    lambda: virtloop.rppd_array(a=3, b=5),
    lambda: virtloop.guard_ring(height=-1),
])
def test_a_refused_size_writes_no_file(tmp_path, made):
    with pytest.raises(PlacementError):
        made().write_gds(tmp_path / "cell.gds")
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("a, b, pattern", [
    (1, 2, "BAB"),
    (1, 8, "BBBBABBBB"),
    (2, 2, "BAAB"),
    (4, 15, "BBABBBABBBBBABBBABB"),
    (6, 3, "AABABABAA"),
])
def test_the_row_reads_the_same_from_both_ends(a, b, pattern):
    cell = virtloop.rppd_array(a=a, b=b)
    row = "".join(unit.device[0] for unit in cell.placement[1:-1])
    assert row == row[::-1]
    assert (row.count("A"), row.count("B")) == (a, b)
    assert row == pattern
    assert cell.placement[0].device == cell.placement[-1].device == "dummy"


@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_both_connections_group_each_resistor_alone(connection):
    result = virtloop.rppd_array(a=2, b=4, connection=connection).check()
    assert [(g.names, len(g.devices)) for g in result.groups] == [(["A1", "A2"], 2), (["B1", "B2"], 4)]
    assert result.greatest["rppd"] == pytest.approx(0, abs=1e-6)
