import shutil
from pathlib import Path

import numpy as np
import pytest

from virtloop import datasheet
from virtloop.checks import raw
from virtloop.datasheet import DatasheetError, Row

CASES = Path(__file__).parent / "cases"


def row(low=None, high=None, stretch=False):
    return Row("r", "b.f", "%", "", low, high, stretch, None, ())


def run_folder(tmp_path, table="datasheet_table.md", values="datasheet_values.csv"):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / table, spec / "table.md")
    shutil.copy(CASES / values, spec / "values.csv")
    return tmp_path / "run"


@pytest.mark.parametrize("values", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_greatest_value_of_a_max_row_in_both_orders(values):
    result = datasheet.judge(row(high=5), values)
    assert (result.worst, result.where) == (2.0, "b")
    assert result.margin == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[("a", 6.0), ("b", 7.0)], [("b", 7.0), ("a", 6.0)]])
def test_least_value_of_a_min_row_in_both_orders(values):
    result = datasheet.judge(row(low=5), values)
    assert (result.worst, result.where) == (6.0, "a")
    assert result.margin == pytest.approx(1.0)


def test_just_past_each_limit_is_missed():
    assert datasheet.judge(row(high=5), [("a", 5.001)]).status == "missed"
    assert datasheet.judge(row(low=5), [("a", 4.999)]).status == "missed"
    assert datasheet.judge(row(high=5), [("a", 5.0)]).status == "met"
    assert datasheet.judge(row(low=5, stretch=True), [("a", 4.999)]).status == "missed, stretch"


def test_row_without_value_fails():
    with pytest.raises(DatasheetError, match="no value"):
        datasheet.judge(row(high=5), [])


def test_case_run_gives_every_row(tmp_path):
    rows, corners = datasheet.read_config(CASES / "datasheet_config.toml")
    run = run_folder(tmp_path)
    judged = datasheet.results(rows, datasheet.read_table(run / "spec" / "table.md"),
                               datasheet.read_values(run / "spec" / "values.csv"), run)
    found = {r.row.name: (r.worst, r.where, r.status) for r in judged}
    assert found["transfer_error"] == (1.82, "slow_cold temp -40", "met")
    assert found["bandwidth"] == (6.47, "fast_hot_high", "met")
    assert found["bandwidth_low"] == (0.999, "fast_hot_high", "missed, stretch")
    assert found["mismatch_3sigma"][0] == 2.93
    assert [c["name"] for c in corners] == ["typical"]
    text = datasheet.specification_rst(judged, "a case run")
    assert "``bandwidth_low (stretch)``" in text and "from a case run." in text
    assert "greatest \\|I4/(I1\\*I2/I3) - 1\\| over the grid" in text


def test_worst_that_disagrees_with_the_table_fails(tmp_path):
    run = run_folder(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("slow_cold temp -40,1.82", "slow_cold temp -40,1.5"))
    rows, _ = datasheet.read_config(CASES / "datasheet_config.toml")
    with pytest.raises(DatasheetError, match="transfer_error is worst at 1.5"):
        datasheet.results(rows, datasheet.read_table(run / "spec" / "table.md"), datasheet.read_values(values), run)


def test_row_missing_from_the_table_fails(tmp_path):
    run = run_folder(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text("".join(line + "\n" for line in table.read_text().splitlines() if "-3 dB" not in line))
    rows, _ = datasheet.read_config(CASES / "datasheet_config.toml")
    with pytest.raises(DatasheetError, match="no line for row bandwidth"):
        datasheet.results(rows, datasheet.read_table(table), datasheet.read_values(run / "spec" / "values.csv"), run)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read '1.8x'"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(DatasheetError, match="no such values file"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="no such table"):
        datasheet.read_table(tmp_path / "table.md")
    short = tmp_path / "short.md"
    short.write_text((CASES / "datasheet_table.md").read_text() + "| cut | at most 5 |\n")
    with pytest.raises(DatasheetError, match="short.md:7: cannot read"):
        datasheet.read_table(short)
    with pytest.raises(DatasheetError, match="no such configuration"):
        datasheet.read_config(tmp_path / "none.toml")


def test_wrdata_blocks_and_a_garbled_line():
    blocks = datasheet.read_columns(CASES / "datasheet_response.txt", ["frequency", "response"])
    assert len(blocks) == 2
    assert list(blocks[1]["response"]) == [0.0, -0.6]


def test_wrdata_garbled_line_fails(tmp_path):
    bad = tmp_path / "response.txt"
    bad.write_text((CASES / "datasheet_response.txt").read_text().replace("-0.6 -11.0", "-0.6"))
    with pytest.raises(DatasheetError, match="response.txt:6: cannot read"):
        datasheet.read_columns(bad, ["frequency", "response"])
    with pytest.raises(DatasheetError, match="no column phase"):
        datasheet.read_columns(CASES / "datasheet_response.txt", ["frequency", "phase"])


def test_command_line_fails_in_one_line_on_a_missing_run(tmp_path, capsys):
    status = datasheet.main(["--run", str(tmp_path), "--source", "none", "--out", str(tmp_path / "out")])
    assert status == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no such table" in error[0]
    assert not (tmp_path / "out").exists()


def test_knee_against_a_hand_interpolation():
    voltage = [3.0, 2.0, 1.0, 0.0]
    current = [10.0, 10.0, 9.95, 9.85]
    assert datasheet.knee(np.array(voltage), np.array(current)) == pytest.approx(0.5)
    with pytest.raises(DatasheetError, match="never falls"):
        datasheet.knee(np.array(voltage), np.array([10.0] * 4))


def compliance_run(folder, knee="0.5"):
    """A compliance run of one sweep, written here because .raw and .log files are not committed."""
    folder.mkdir(parents=True)
    voltage = np.array([3.0, 2.0, 1.0, 0.0])
    current = -np.array([10e-6, 10e-6, 9.95e-6, 9.85e-6])
    header = [("Title", "muldiv output current against the I4 pin voltage"), ("Date", "none"),
              ("Plotname", "DC transfer characteristic"), ("Flags", "real"), ("No. Variables", 3),
              ("No. Points", 4)]
    plot = raw.Plot(header, ["v-sweep", "v(i4)", "i(vout)"], ["voltage", "voltage", "current"],
                    np.column_stack([voltage, voltage, current]), 1, "case")
    raw.write(folder / "compliance.raw", [plot])
    (folder / "run.log").write_text(f'"point i1=10u i2=10u i3=10u i4_at_vdd=1e-05 knee_v={knee}"\n')
    return folder


def test_compliance_case_and_a_knee_that_disagrees(tmp_path):
    sweeps = datasheet.compliance(compliance_run(tmp_path / "good"))
    assert [(label, round(found, 6)) for label, _, _, found in sweeps] == [("i1=10u i2=10u i3=10u", 0.5)]
    with pytest.raises(DatasheetError, match="0.500 V in the raw file but 0.520 V"):
        datasheet.compliance(compliance_run(tmp_path / "far", knee="0.52"))
    log = compliance_run(tmp_path / "silent") / "run.log"
    log.write_text("")
    with pytest.raises(DatasheetError, match="0 knees printed for 1 sweeps"):
        datasheet.compliance(log.parent)


def test_markdown_report_as_list_table(tmp_path):
    text = datasheet.markdown_rst(CASES / "datasheet_report.md", "a case run")
    assert "Generated by python -m virtloop.datasheet from a case run." in text
    assert "   * - untrimmed\n     - 300\n     - 0.4" in text
    assert "# Mismatch" not in text
    ragged = tmp_path / "ragged.md"
    ragged.write_text((CASES / "datasheet_report.md").read_text() + "| cut | 300 |\n")
    with pytest.raises(DatasheetError, match="row 3 of a table has 2 cells, not 3"):
        datasheet.markdown_rst(ragged, "x")
    with pytest.raises(DatasheetError, match="no such report"):
        datasheet.markdown_rst(tmp_path / "none.md", "x")
    prose = tmp_path / "prose.md"
    prose.write_text("no table here\n")
    with pytest.raises(DatasheetError, match="holds no table"):
        datasheet.markdown_rst(prose, "x")
