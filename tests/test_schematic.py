import pytest

from virtloop import schematic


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
    with pytest.raises(schematic.SchematicError, match="no schematic"):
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
