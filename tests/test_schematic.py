import random
import re
import shutil
from pathlib import Path

import pytest

from virtloop import kit, schematic
from virtloop.checks import hbts


def test_reads_ports_and_devices(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text("* pair\n.subckt pair C B E VSS\nXQ1 C B E VSS npn13G2 Nx=1\n.ends\n")
    sch = schematic.read(path)
    assert sch.ports == ["C", "B", "E", "VSS"]
    assert [(d.name, d.nodes, d.model) for d in sch.devices] == [("XQ1", ["C", "B", "E", "VSS"], "npn13G2")]


def test_a_multiplier_is_refused(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text("* pair\n.subckt pair C B E VSS\nXQ1 C B E VSS npn13G2 Nx=1 m=2\n.ends\n")
    with pytest.raises(schematic.SchematicError, match="m="):
        schematic.read(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no such file"):
        schematic.read(tmp_path / "absent.spice")


def test_a_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text("* other\n.subckt other A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(schematic.SchematicError):
        schematic.read(path, "pair")


def test_an_empty_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* empty\n.subckt empty A B\n.ends\n")
    with pytest.raises(schematic.SchematicError, match="no devices"):
        schematic.read(path)


NETLIST = Path(schematic.__file__).resolve().parent.parent / "netlist"


def copied(tmp_path):
    folder = tmp_path / "netlist"
    shutil.copytree(NETLIST, folder)
    return folder


def replaced(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_the_kit_table_holds_the_ports_of_the_kit_s_models():
    models = kit.path("libs.tech", "ngspice", "models")
    found = {}
    for library in models.glob("*.lib"):
        for line in library.read_text(errors="replace").splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                found[words[1].lower()] = tuple(word.lower() for word in words[2:] if "=" not in word)
    for cell, ports in hbts.KIT_PORTS.items():
        assert found.get(cell) == ports, cell


@pytest.mark.parametrize("old, new, message", [
    ("XA1 N1 IN VDD VDD", "XA1 N1 IN VDD", ":3: XA1 has 3 nodes where sg13_hv_pmos has 4 (d g s b)"),
    ("XCB2 OUT VCAS N2 VDD", "XCB2 OUT VCAS N2 VDD VDD", ":18: XCB2 has 5 nodes where sg13_hv_pmos has 4 (d g s b)"),
])
def test_an_instance_with_the_wrong_node_count_is_refused(tmp_path, old, new, message):
    folder = copied(tmp_path)
    mirror = folder / "hv_mirror_p.spice"
    replaced(mirror, old, new)
    with pytest.raises(schematic.SchematicError) as error:
        schematic.read(mirror, "hv_mirror_p")
    assert str(error.value) == f"{mirror}{message}"


def test_a_subcircuit_instance_is_counted_against_the_subcircuit_s_ports(tmp_path):
    folder = copied(tmp_path)
    cell = folder / "muldiv.spice"
    replaced(cell, "Xloop C1N A E B B F A A F C4N B E VSS hbt_loop", "Xloop C1N A E B B F A A F C4N B E hbt_loop")
    with pytest.raises(schematic.SchematicError) as error:
        schematic.read(cell, "muldiv")
    assert str(error.value) == (f"{cell}:5: Xloop has 12 nodes where hbt_loop has 13 "
                                "(C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS)")


def test_a_broken_subcircuit_is_reported_in_its_own_file(tmp_path):
    folder = copied(tmp_path)
    replaced(folder / "hv_mirror_p.spice", "XA1 N1 IN VDD VDD", "XA1 N1 IN VDD")
    with pytest.raises(schematic.SchematicError, match=r"hv_mirror_p.spice:3: XA1 has 3 nodes"):
        schematic.read(folder / "muldiv.spice", "muldiv")


def test_a_resistor_of_two_nodes_is_refused(tmp_path):
    folder = copied(tmp_path)
    replaced(folder / "muldiv.spice", "XRC X XC VSS rppd", "XRC X XC rppd")
    with pytest.raises(schematic.SchematicError, match=r"muldiv.spice:\d+: XRC has 2 nodes where rppd has 3 \(1 2 bn\)"):
        schematic.read(folder / "muldiv.spice", "muldiv")


def test_an_unknown_cell_is_refused(tmp_path):
    folder = copied(tmp_path)
    replaced(folder / "muldiv.spice", "Xcomp XC VSS cmim_array", "Xcomp XC VSS nokit_array")
    with pytest.raises(schematic.SchematicError, match="Xcomp instantiates nokit_array, which is neither"):
        schematic.read(folder / "muldiv.spice", "muldiv")


def quad_lines(tmp_path):
    path = copied(tmp_path) / "hbt_quad.spice"
    return path, path.read_text().splitlines(True)


def test_a_truncated_file_is_refused_at_its_subckt_line(tmp_path):
    path, _ = quad_lines(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) * 2 // 3])
    with pytest.raises(schematic.SchematicError) as error:
        schematic.read(path, "hbt_quad")
    assert str(error.value) == f"{path}:2: subcircuit hbt_quad has no .ends before the file ends at line 13"


@pytest.mark.parametrize("line, text, message", [
    (4, "XQ1_2_2 C1 B1 E1 VSS npn13G2 Nx=1 )(*&\n", "cannot read ')(*&' among the parameters of XQ1_2_2"),
    (4, "XQ1_2_2 C1 B1 E1 VSS npn13G2 Nx=1%%\n", "cannot read the value '1%%' of Nx of XQ1_2_2"),
    (4, "XQ1_2_2 C1 B1 E1 VSS npn13G2 Nx={1\n", "cannot read 'XQ1_2_2 C1 B1 E1 VSS npn13G2 Nx={1', "
                                                "whose braces or quotes are not closed"),
    (4, "XQ1_2_2 C1 B\x01 E1 VSS npn13G2 Nx=1\n", "cannot read the character '\\x01'"),
    (19, ".ends hbt_quad junk\n", "'.ends hbt_quad junk' does not close subcircuit hbt_quad"),
    (5, "XQ1_1_1 C2 B2 E2 VSS npn13G2 Nx=1\n", "XQ1_1_1 is named again, first at line 3"),
    (5, ".param unit=1\n", "cannot read .param, a schematic here holds only .subckt, .ends and the elements "
                           "between them"),
    (5, "Q1 C2 B2 E2 npn13G2\n", "cannot read Q1, which is neither an X instance nor an R, C or L element"),
    (5, "R1 C2 B2 1k\n", "R1 is a resistor element, and the generators place only X instances of the kit's "
                         "devices and of subcircuits"),
])
def test_a_line_that_cannot_be_read_is_refused(tmp_path, line, text, message):
    path, lines = quad_lines(tmp_path)
    lines[line - 1] = text
    path.write_text("".join(lines))
    with pytest.raises(schematic.SchematicError) as error:
        schematic.read(path, "hbt_quad")
    assert str(error.value) == f"{path}:{line}: {message}"


def test_random_bytes_are_refused_at_their_line(tmp_path):
    path, lines = quad_lines(tmp_path)
    data = "".join(lines[:5]).encode() + random.Random(0).randbytes(200)
    path.write_bytes(data)
    with pytest.raises(schematic.SchematicError, match=rf"^{re.escape(str(path))}:6: byte 0x[0-9a-f]{{2}} is not UTF-8 text$"):
        schematic.read(path, "hbt_quad")
