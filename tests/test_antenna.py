import subprocess
import sys
from pathlib import Path

import pytest

from virtloop.checks import antenna

CASES = Path(__file__).parent / "cases"


def gate(tmp_path, wire):
    path = tmp_path / f"antenna_gate_{wire:g}.gds"
    done = subprocess.run([sys.executable, str(CASES / "antenna_gate.py"), str(path), "--wire", str(wire)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


def test_a_long_metal2_wire_on_a_lone_gate_fails(tmp_path):
    [result] = antenna.check([gate(tmp_path, 200)], tmp_path / "runs")
    assert not result.passed
    assert result.failure is None
    assert result.violations["Ant.b_Metal2"] == 1


def test_a_short_wire_on_the_same_gate_passes(tmp_path):
    [result] = antenna.check([gate(tmp_path, 2)], tmp_path / "runs")
    assert result.passed, (result.failure, result.violations)


def test_a_missing_layout_fails(tmp_path):
    [result] = antenna.check([tmp_path / "absent.gds"], tmp_path / "runs")
    assert result.failure == "no such file"
    assert not result.passed


def test_the_command_fails_on_a_violation_and_a_missing_layout(tmp_path, capsys):
    layouts = [gate(tmp_path, 200), gate(tmp_path, 2), tmp_path / "absent.gds"]
    assert antenna.main([str(p) for p in layouts] + ["--run-dir", str(tmp_path / "runs")]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {layouts[0]}: 1 violation of Ant.b_Metal2\n" in out
    assert f"FAIL {layouts[2]}: no such file\n" in out
    assert out.endswith("antenna: 1 of 3 files pass\n")


ITEMS = "<items><item><category>'Ant.b_Metal2'</category><multiplicity>1</multiplicity></item></items>"
CATEGORIES = "<categories><category><name>Ant.b_Metal2</name></category></categories>"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the results database"),
    ("<report-database><categories>", "cannot read the results database"),
    (f"<report-database>{CATEGORIES}</report-database>", "has no categories or no items section"),
    (f"<report-database><categories/>{ITEMS}</report-database>", "holds no antenna rule"),
    (f"<report-database>{CATEGORIES}<items><item><category>'Ant.x'</category></item></items></report-database>",
     "an item names Ant.x, a rule that the database does not list"),
])
def test_a_missing_or_unreadable_database_fails(tmp_path, text, message):
    database = tmp_path / "cell_cell_antenna.lyrdb"
    if text is not None:
        database.write_text(text)
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.read(database)


def test_a_database_reads_its_violations(tmp_path):
    database = tmp_path / "cell_cell_antenna.lyrdb"
    database.write_text(f"<report-database>{CATEGORIES}{ITEMS}</report-database>")
    assert antenna.read(database) == {"Ant.b_Metal2": 1}


def test_a_run_that_writes_no_database_fails(tmp_path, monkeypatch):
    script = tmp_path / "run_drc.py"
    script.write_text("import sys\nprint('no deck here')\nsys.exit(3)\n")
    monkeypatch.setattr(antenna, "script", lambda: script)
    [result] = antenna.check([gate(tmp_path, 2)], tmp_path / "runs")
    assert result.failure == "the antenna run exited with 3 and wrote 0 results databases, not one (no deck here)"


def test_a_run_that_exits_non_zero_without_a_violation_fails(tmp_path, monkeypatch):
    clean = tmp_path / "clean.lyrdb"
    clean.write_text(f"<report-database>{CATEGORIES}<items/></report-database>")
    script = tmp_path / "run_drc.py"
    script.write_text("import shutil, sys\n"
                      "folder = sys.argv[3].removeprefix('--run_dir=')\n"
                      f"shutil.copy({str(clean)!r}, folder + '/cell_cell_antenna.lyrdb')\n"
                      "sys.exit(2)\n")
    monkeypatch.setattr(antenna, "script", lambda: script)
    [result] = antenna.check([gate(tmp_path, 2)], tmp_path / "runs")
    assert result.failure == "the antenna run exited with 2 but its database holds no violation"
