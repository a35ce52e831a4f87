from pathlib import Path

import pytest

from virtloop import pex

CASES = Path(__file__).parent / "cases"
PEX = CASES / "pex_x.spice"
SIGNOFF = CASES / "signoff_x.spice"


def test_klayout_pex_capacitance_adds_every_capacitor_on_the_net():
    reading = pex.net_capacitance(PEX, "X")
    assert reading.found
    assert reading.capacitors == 3
    assert reading.farad == pytest.approx(17.5e-15)


def test_signoff_capacitance_adds_the_pieces_of_an_rc_net_but_not_the_capacitors_between_them():
    reading = pex.net_capacitance(SIGNOFF, "x")
    assert reading.capacitors == 2
    assert reading.farad == pytest.approx(10e-15)


def test_unequal_values_compare_in_both_orders():
    forward = pex.compare(PEX, SIGNOFF, "X")
    assert forward.pex.farad == pytest.approx(17.5e-15)
    assert forward.signoff.farad == pytest.approx(10e-15)
    assert forward.ratio == pytest.approx(1.75)
    assert forward.within

    backward = pex.compare(SIGNOFF, PEX, "X")
    assert backward.pex.farad == pytest.approx(10e-15)
    assert backward.signoff.farad == pytest.approx(17.5e-15)
    assert backward.ratio == pytest.approx(1 / 1.75)
    assert backward.within


def test_just_past_a_factor_of_two_fails_in_both_directions():
    high = pex.compare(CASES / "pex_x_past.spice", SIGNOFF, "X")
    assert high.ratio == pytest.approx(2.01)
    assert not high.within

    low = pex.compare(SIGNOFF, CASES / "pex_x_past.spice", "X")
    assert low.ratio == pytest.approx(1 / 2.01)
    assert not low.within


def test_just_inside_a_factor_of_two_passes_in_both_directions():
    assert pex.compare(CASES / "pex_x_inside.spice", SIGNOFF, "X").within
    assert pex.compare(SIGNOFF, CASES / "pex_x_inside.spice", "X").within


def test_a_net_in_one_netlist_only_fails_the_comparison():
    comparison = pex.compare(PEX, SIGNOFF, "Y")
    assert comparison.pex.found and not comparison.signoff.found
    assert not comparison.within


def test_a_net_in_neither_netlist_fails():
    with pytest.raises(pex.PexError, match="neither"):
        pex.compare(PEX, SIGNOFF, "Z")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(pex.PexError, match="absent.spice: no such netlist"):
        pex.compare(tmp_path / "absent.spice", SIGNOFF, "X")
    with pytest.raises(pex.PexError, match="absent.spice: no such netlist"):
        pex.compare(PEX, tmp_path / "absent.spice", "X")


@pytest.mark.parametrize("case", ["pex_x_garbled.spice", "pex_x_truncated.spice"])
def test_an_unreadable_capacitor_line_fails(case):
    with pytest.raises(pex.PexError, match="cannot read"):
        pex.compare(CASES / case, SIGNOFF, "X")


def test_an_unreadable_capacitor_line_on_another_net_still_fails():
    with pytest.raises(pex.PexError, match="cannot read"):
        pex.net_capacitance(CASES / "pex_x_garbled.spice", "A")


def test_the_command_fails_past_the_factor_and_writes_the_figures_into_the_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pex, "ROOT", tmp_path)
    report = tmp_path / pex.OUT / "probe.md"
    report.parent.mkdir(parents=True)
    report.write_text("# probe, klayout-pex extraction\n\n## Extraction\n\nText.\n")

    status = pex.main(["probe", "--compare", "X", "--pex", str(CASES / "pex_x_past.spice"),
                       "--signoff", str(SIGNOFF)])
    assert status == 1
    assert "2.010, outside the factor of 2" in capsys.readouterr().out
    text = report.read_text()
    assert "## Extraction\n\nText." in text
    assert "| 20.1 fF | 2 |" in text

    assert pex.main(["probe", "--compare", "X", "--pex", str(PEX), "--signoff", str(SIGNOFF)]) == 0
    text = report.read_text()
    assert text.count("## Capacitance of X against signoff") == 1
    assert "1.750, within the factor of 2" in text


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert pex.main(["probe", "--compare", "X", "--pex", str(tmp_path / "absent.spice"),
                     "--signoff", str(SIGNOFF)]) == 1
    assert "absent.spice: no such netlist" in capsys.readouterr().err


@pytest.mark.parametrize("text, farad", [("10.5476f", 10.5476e-15), ("5.8684e-16", 5.8684e-16), ("2meg", 2e6),
                                         ("1.5P", 1.5e-12)])
def test_spice_numbers(text, farad):
    assert pex.spice_number(text) == pytest.approx(farad)


@pytest.mark.parametrize("text", ["5.0.1f", "f", "", "1e-15x", "abc"])
def test_garbled_spice_numbers_are_refused(text):
    with pytest.raises(ValueError):
        pex.spice_number(text)


def pair():
    extraction = pex.read_kpex(CASES / "kpex_pair.spice", "pair")
    ports, devices = pex.read_schematic([CASES / "kpex_pair_schematic.spice"], "pair")
    return extraction, ports, devices


def test_the_netlist_takes_the_schematic_port_order_and_ties_the_substrate_to_vss():
    extraction, ports, devices = pair()
    names, tied, floating = pex.match_nets("pair", extraction, ports, devices)
    text, dropped = pex.rewrite(extraction, names, floating, ports, "0.6.12")
    lines = text.splitlines()
    assert tied == "VSS"
    assert lines[1] == ".subckt pair C B E VSS"
    assert "X1 C B E VSS npn13G2 le=9e-07 we=7e-08 Nx=1 m=1" in lines
    assert "C2 floating1 VSS 0.2f" in lines
    assert "C3 E VSS 0.75f" in lines
    assert dropped == 1
    assert floating == ["floating1"]
    assert "Rfloating1 floating1 0 1e15" in lines


def test_a_size_that_differs_from_the_schematic_fails():
    extraction, ports, devices = pair()
    devices[2].parameters["w"] = "3u"
    with pytest.raises(pex.PexError, match="do not match its schematic"):
        pex.match_nets("pair", extraction, ports, devices)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project with one labelled cell, its schematic and its configuration, and a stale result."""
    monkeypatch.setattr(pex, "ROOT", tmp_path)
    for folder in ("signoff", "netlist", "build/gds", "build/pex"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "signoff" / "probe.toml").write_text(
        '[library]\ncells = ["probe"]\nschematic = "netlist/{cell}.spice"\n')
    (tmp_path / "netlist" / "probe.spice").write_text(
        ".subckt probe A VSS\nXR A VSS VSS rppd w=1u l=10u\n.ends\n")
    layout = pex.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layout.layer(8, 0)).insert(pex.db.Box(0, 0, 1000, 1000))
    top.shapes(layout.layer(8, 2)).insert(pex.db.Text("A", pex.db.Trans(500, 500)))
    layout.write(str(tmp_path / "build" / "gds" / "probe.gds"))
    for name in ("probe.spice", "probe.md"):
        (tmp_path / "build" / "pex" / name).write_text("* stale\n")
    return tmp_path


def fake_kpex(path, body):
    path.write_text(f'#!/bin/sh\nif [ "$1" = "--version" ]; then echo "kpex 0.6.12"; exit 0; fi\n{body}\n')
    path.chmod(0o755)
    return path


def assert_no_result(project):
    assert not (project / "build" / "pex" / "probe.spice").exists()
    assert not (project / "build" / "pex" / "probe.md").exists()


def test_a_missing_kpex_fails_and_leaves_no_netlist(project, monkeypatch):
    monkeypatch.setattr(pex, "KPEX", project / "absent" / "kpex")
    with pytest.raises(pex.PexError, match="not installed"):
        pex.extract("probe")
    assert_no_result(project)


def test_a_failing_kpex_fails_and_leaves_no_netlist(project, monkeypatch):
    monkeypatch.setattr(pex, "KPEX", fake_kpex(project / "kpex", "echo broken; exit 3"))
    with pytest.raises(pex.PexError, match="exit code 3"):
        pex.extract("probe")
    assert_no_result(project)


def test_a_kpex_that_writes_no_netlist_fails(project, monkeypatch):
    monkeypatch.setattr(pex, "KPEX", fake_kpex(project / "kpex", "exit 0"))
    with pytest.raises(pex.PexError, match="wrote no netlist"):
        pex.extract("probe")
    assert_no_result(project)


def test_a_missing_layout_fails_and_leaves_no_netlist(project):
    (project / "build" / "gds" / "probe.gds").unlink()
    with pytest.raises(pex.PexError, match="probe.gds: no such layout"):
        pex.extract("probe")
    assert_no_result(project)
