import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from virtloop import build

ROOT = Path(build.ROOT)


def extract(tmp_path, cell, config="signoff/primitives.toml", defines=()):
    """Runs `signoff extract` on a copy of the project and reads back the cell's devices."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for folder in ("signoff", "netlist", "views"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    assert build.main([cell, "--project", str(tmp_path)]) == 0
    run = subprocess.run(["signoff", "extract", config, cell, *defines], cwd=tmp_path,
                         capture_output=True, text=True, env=dict(os.environ))
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = tmp_path / "build" / "extracted" / f"{cell}.spice"
    devices = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "=" not in words[0]:
            model = [w for w in words[1:] if "=" not in w][-1]
            nodes = words[1:words.index(model)]
            devices.append((model.lower(), tuple(nodes)))
    if not devices:
        pytest.fail(f"no devices read from {netlist}")
    return devices


def test_every_loop_unit_stays_its_own_instance(tmp_path):
    devices = extract(tmp_path, "hbt_loop")
    assert {model for model, _ in devices} == {"npn13g2"}
    emitters = Counter(nodes[2] for _, nodes in devices)
    assert emitters == {"E1": 16, "E2": 16, "E3": 16, "E4": 16, "VSS": 36}


def test_every_mirror_finger_stays_its_own_instance(tmp_path):
    devices = extract(tmp_path, "hv_mirror_p")
    drains = Counter((model, nodes[0], nodes[1]) for model, nodes in devices)
    assert drains[("sg13_hv_pmos", "n1", "IN")] == 6
    assert drains[("sg13_hv_pmos", "n2", "IN")] == 6
    assert drains[("sg13_hv_pmos", "IN", "VCAS")] == 2
    assert drains[("sg13_hv_pmos", "OUT", "VCAS")] == 2
    assert sum(drains.values()) == 20


def test_every_nmos_mirror_finger_stays_its_own_instance(tmp_path):
    devices = extract(tmp_path, "hv_mirror_n")
    drains = Counter((model, nodes[0], nodes[1]) for model, nodes in devices)
    assert drains[("sg13_hv_nmos", "n1", "IN")] == 4
    assert drains[("sg13_hv_nmos", "n2", "IN")] == 8
    assert drains[("sg13_hv_nmos", "IN", "VCAS")] == 4
    assert drains[("sg13_hv_nmos", "OUT", "VCAS")] == 8
    assert sum(drains.values()) == 28


def test_every_loop_unit_of_the_cell_stays_its_own_instance(tmp_path):
    # rc extraction names a net's other pieces NET__..., so nets are compared by their stem
    # -D wired= takes the wired netlist away, so that signoff extract writes Magic's
    devices = extract(tmp_path, "muldiv", "signoff/muldiv.toml", ["-D", "wired="])
    npn = Counter(tuple(node.split("__")[0].lower() for node in nodes[:3])
                  for model, nodes in devices if model == "npn13g2")
    assert npn == {("c1n", "a", "e"): 16, ("b", "b", "f"): 16, ("a", "a", "f"): 16,
                   ("c4n", "b", "e"): 16, ("rpb", "rpb", "f"): 1, ("vss", "vss", "vss"): 36}
