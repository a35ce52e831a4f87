from pathlib import Path

from virtloop.checks import table

CASES = Path(__file__).parent / "cases"


def test_met_and_stretch_misses_pass(capsys):
    assert table.main([str(CASES / "datasheet_table.md")]) == 0
    assert "every binding row" in capsys.readouterr().out


def test_a_binding_miss_fails(tmp_path, capsys):
    copy = tmp_path / "table.md"
    copy.write_text((CASES / "datasheet_table.md").read_text().replace("| 6.47 | 7.5 | met |", "| 6.47 | 7.5 | missed |"))
    assert table.main([str(copy)]) == 1
    assert "table: missed, -3 dB frequency of I4" in capsys.readouterr().out


def test_unknown_status_garbled_and_missing_tables_fail(tmp_path, capsys):
    copy = tmp_path / "table.md"
    copy.write_text((CASES / "datasheet_table.md").read_text().replace("| 6.47 | 7.5 | met |", "| 6.47 | 7.5 | fine |"))
    assert table.main([str(copy)]) == 1
    assert "has the status 'fine'" in capsys.readouterr().err
    copy.write_text("no table\n")
    assert table.main([str(copy)]) == 1
    assert "holds no Markdown table" in capsys.readouterr().err
    assert table.main([str(tmp_path / "none.md")]) == 1
    assert "no such table" in capsys.readouterr().err


def test_schematic_statuses_are_read(tmp_path):
    copy = tmp_path / "table.md"
    copy.write_text((CASES / "datasheet_table.md").read_text().replace("| met |", "| met on the schematic |")
                    .replace("| missed (stretch) |", "| missed on the schematic (stretch) |"))
    assert table.main([str(copy)]) == 0
    copy.write_text(copy.read_text().replace("| 6.47 | 7.5 | met on the schematic |", "| 6.47 | 7.5 | missed on the schematic |"))
    assert table.main([str(copy)]) == 1
