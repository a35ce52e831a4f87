import os
import subprocess
import sys
from pathlib import Path

import pytest

from virtloop import kit, tech, templates


def all_templates():
    return [
        templates.npn13g2(),
        templates.tap("ptap1", 900, 900),
        templates.tap("ptap1", 7200, 900),
        templates.tap("ntap1", 1000, 5000),
        templates.mos("pmos", 10000, 3000),
        templates.mos("pmos", 10000, 1000),
        templates.mos("nmos", 10000, 1000),
        templates.mos("pmos", 5000, 1000, fingers=2),
    ]


def crossing_tracks(xy):
    """Tracks of the routing grids that run through a pin far enough from its edges for a cut."""
    (x0, y0), (x1, y1) = xy
    margin = tech.RULES["V1.a"] // 2
    vertical = [x for x in range(0, int(x1) + 1, tech.PITCH) if x0 + margin <= x <= x1 - margin]
    horizontal = [y for y in range(tech.HALF, int(y1) + 1, tech.PITCH) if y0 + margin <= y <= y1 - margin]
    return vertical, horizontal


@pytest.mark.parametrize("template", all_templates(), ids=lambda t: t.name)
def test_every_pin_lies_on_a_routing_track(template):
    pins = template.pins()
    assert pins
    for name, pin in pins.items():
        vertical, horizontal = crossing_tracks(pin.xy.tolist())
        assert vertical or horizontal, f"{template.name} pin {name} at {pin.xy.tolist()} meets no track"


@pytest.mark.parametrize("template", all_templates(), ids=lambda t: t.name)
def test_boundaries_lie_on_the_placement_grid(template):
    (x0, y0), (x1, y1) = template.bbox()
    assert (x0, y0) == (0, 0)
    assert x1 % tech.PITCH == 0 and y1 % tech.PITCH == 0


def test_a_pin_between_tracks_is_caught():
    vertical, horizontal = crossing_tracks([[500, 300], [800, 400]])
    assert not vertical and not horizontal


def test_the_npn_unit_keeps_its_pins():
    unit = templates.npn13g2()
    assert sorted(unit.pins()) == ["B", "C", "E"]
    assert unit.bbox()[1].tolist() == [6300, 6750]


def test_an_off_grid_boundary_raises():
    with pytest.raises(templates.TemplateError, match="off the"):
        templates.PCellTemplate("ptap_off", "ptap1", {"w": "0.5u", "l": "0.5u"}, ["Activ"],
                                ["Metal1"], [["sub"]], boundary=(0, 0, 500, 450))


def test_an_unknown_tap_raises():
    with pytest.raises(templates.TemplateError):
        templates.tap("nokit_tap", 900, 900)


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    templates.kit_library.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="PDK_ROOT must name the folder that holds ihp-sg13g2"):
            templates.kit_library()
    finally:
        templates.kit_library.cache_clear()


def test_the_kit_library_loads_beside_another_build_s_temporary_files(tmp_path):
    # a folder under the name that the kit's loader writes stands for a build running beside this one
    (tmp_path / "via_stack_code_pre.py").mkdir()
    run = subprocess.run([sys.executable, "-c", "from virtloop import templates; templates.kit_library()"],
                         env=dict(os.environ, TMPDIR=str(tmp_path)), capture_output=True, text=True,
                         cwd=Path(__file__).resolve().parent.parent)
    assert run.returncode == 0, run.stdout + run.stderr
    assert [p.name for p in tmp_path.iterdir()] == ["via_stack_code_pre.py"]
