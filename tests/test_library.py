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


def test_the_nmos_mirror_holds_its_ratio():
    cell = virtloop.hv_mirror_n()
    result = cell.check()
    assert cell.name == "hv_mirror_n_4_4_1to2"
    assert sorted(len(group.devices) for group in result.groups) == [4, 4, 8, 8]
    for row in ("main", "cascode"):
        assert (cell.placement[row].count("A"), cell.placement[row].count("B")) == (4, 8)
    assert virtloop.hv_mirror_p(fingers=2, ratio=3).check().passed


def test_a_size_off_the_grid_writes_no_file(tmp_path):
    with pytest.raises(PlacementError):
        virtloop.hv_mirror_n(length=3.333).write_gds(tmp_path / "mirror.gds")
    assert not any(tmp_path.iterdir())


SIGNED_OFF = {
    "hbt_quad": lambda: virtloop.hbt_array(name="hbt_quad"),
    "hbt_loop": lambda: virtloop.hbt_array(rows=8, columns=8, counts=[16, 16, 16, 16], name="hbt_loop"),
    "hv_mirror_p": lambda: virtloop.hv_mirror_p(name="hv_mirror_p"),
    "hv_mirror_n": lambda: virtloop.hv_mirror_n(name="hv_mirror_n"),
    "cmim_array": lambda: virtloop.cmim_array(name="cmim_array"),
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
    on_file = geometry.measure(cell.write_gds(tmp_path / f"{name}.gds"))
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
    (lambda: virtloop.hv_mirror_n(ratio=1.5),
     "a ratio of 1.5 is not a whole number of output fingers for each diode finger, so the row cannot hold it"),
    (lambda: virtloop.hv_mirror_n(ratio=0),
     "a ratio of 0 is not a whole number of output fingers for each diode finger, so the row cannot hold it"),
    (lambda: virtloop.hv_mirror_n(fingers=3), "3 fingers per device do not make an A B B A pattern"),
    (lambda: virtloop.hv_mirror_n(length=10.005), "a length of 10.005 um is off the kit's 10 nm grid of finger lengths"),
    (lambda: virtloop.hv_mirror_p(cascode_length=0.995),
     "a cascode length of 0.995 um is off the kit's 10 nm grid of finger lengths"),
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
