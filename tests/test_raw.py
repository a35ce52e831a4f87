import re
from pathlib import Path

import numpy as np
import pytest

from virtloop.checks import raw

CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "reference_typical.raw.txt"

# each plot of TYPICAL
POINTS = 33
VECTORS = 74


def written(path, plots):
    """Writes plots, each a list of rows of the scale v(k) and one node voltage, through raw.write."""
    names = ["v(k)", "v(xdut.a)"]
    header = [("Title", "raw test"), ("Plotname", "DC transfer characteristic"), ("Flags", "real"),
              ("No. Variables", 0), ("No. Points", 0)]
    raw.write(path, [raw.Plot(header, names, ["voltage"] * len(names), np.array(rows, float), number, "test")
                     for number, rows in enumerate(plots, 1)])
    return path


def line_of(text, index):
    return text.count("\n", 0, index) + 1


def test_written_plots_read_back(tmp_path):
    plots = raw.read(written(tmp_path / "two.raw", [[[0, 0.5], [1, 0.75]], [[0, 0.25]]]))
    assert [p.number for p in plots] == [1, 2]
    assert [p.points for p in plots] == [2, 1]
    assert plots[0].names == ["v(k)", "v(xdut.a)"]
    assert plots[0].kinds == ["voltage", "voltage"]
    assert dict(plots[0].header)["No. Points"] == "2"
    assert list(plots[0]["v(xdut.a)"]) == [0.5, 0.75]
    assert list(plots[1]["V(XDUT.A)"]) == [0.25]


def test_the_committed_case_reads_whole():
    plots = raw.read(TYPICAL)
    assert len(plots) == 3
    assert all((p.points, len(p.names)) == (POINTS, VECTORS) for p in plots)
    assert plots[0].names[0] == "v(v-sweep)"
    assert plots[0]["v(v-sweep)"][0] == 0.0


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="transfer.raw: no such raw file"):
        raw.read(tmp_path / "transfer.raw")


def test_an_empty_raw_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_text("\n\n")
    with pytest.raises(raw.RawError, match="empty.raw holds no plot"):
        raw.read(empty)


def test_a_truncated_plot_fails(tmp_path):
    lines = TYPICAL.read_text().splitlines(keepends=True)
    values = [n for n, line in enumerate(lines) if line.startswith("Values:")]
    cut = tmp_path / "cut.raw"
    cut.write_text("".join(lines[:values[1] + 100]))
    with pytest.raises(raw.RawError, match="plot 2 is truncated"):
        raw.read(cut)


def test_a_plot_cut_before_the_next_plot_fails(tmp_path):
    lines = TYPICAL.read_text().splitlines(keepends=True)
    titles = [n for n, line in enumerate(lines) if line.startswith("Title:")]
    cut = tmp_path / "cut.raw"
    cut.write_text("".join(lines[:titles[1] - 30] + lines[titles[1]:]))
    with pytest.raises(raw.RawError, match="plot 1 is truncated"):
        raw.read(cut)


def test_a_file_cut_off_after_a_whole_point_fails(tmp_path):
    path = written(tmp_path / "cut.raw", [[[0, 0.3], [1, 0.4]]])
    path.write_text(path.read_text().rsplit(" 1\t", 1)[0])
    with pytest.raises(raw.RawError, match=r"plot 1 is truncated: 3 of 6 entries for 2 points of 2 vectors"):
        raw.read(path)


@pytest.mark.parametrize("garble, message", [
    ("4.5e-O6", "cannot read '4.5e-O6' as the value of"),
    ("1.0e-06x", "cannot read '1.0e-06x' as the value of"),
    ("nan", "cannot read 'nan' as the value of"),
    ("inf", "cannot read 'inf' as the value of"),
    ("", "plot 1 is truncated"),
])
def test_a_garbled_value_fails(tmp_path, garble, message):
    text = TYPICAL.read_text()
    line = re.search(r"^\t-?\d\.\d+e[-+]\d+$", text[text.index("Values:"):], re.MULTILINE)
    start = text.index("Values:") + line.start()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text[:start] + f"\t{garble}" + text[start + len(line.group(0)):])
    if garble:
        message = f"garbled.raw:{line_of(text, start)}: {re.escape(message)}"
    with pytest.raises(raw.RawError, match=message):
        raw.read(garbled)


def test_a_misnumbered_point_fails(tmp_path):
    path = written(tmp_path / "misnumbered.raw", [[[0, 0.3], [1, 0.4]]])
    path.write_text(path.read_text().replace(" 1\t", " 2\t", 1))
    with pytest.raises(raw.RawError, match="point 1 is numbered '2'"):
        raw.read(path)


@pytest.mark.parametrize("line, garbled, message", [
    (f"No. Points: {POINTS}", "No. Points: one", "plot 1 has no readable 'No. Points' line"),
    (f"No. Variables: {VECTORS}", f"No. Vectors: {VECTORS}", "plot 1 has no readable 'No. Variables' line"),
    (f"No. Points: {POINTS}", "No. Points: 0", "plot 1 has points 0"),
    ("Flags: real", "Flags: complex", "plot 1 is not a real plot"),
    ("Values:", "Binary:", "plot 1 is binary"),
    ("Values:", "Points:", f"plot 1 has no 'Values:' line after its {VECTORS} variables"),
    ("Plotname: DC transfer characteristic", "DC transfer characteristic",
     "cannot read 'DC transfer characteristic' as a header line"),
    ("\t5\ti(@q.xdut.xloop.xq1_1_8.qnpn13g2[ic])\tcurrent", "\t5\ti(@q.xdut.xloop.xq1_1_8.qnpn13g2[ic])",
     "as variable 5"),
])
def test_a_garbled_header_fails(tmp_path, line, garbled, message):
    text = TYPICAL.read_text()
    assert f"\n{line}\n" in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(f"\n{line}\n", f"\n{garbled}\n", 1))
    with pytest.raises(raw.RawError, match=re.escape(message)):
        raw.read(path)


def test_a_missing_vector_fails(tmp_path):
    plot = raw.read(TYPICAL)[0]
    with pytest.raises(raw.RawError, match=re.escape("reference_typical.raw.txt: plot 1 has no vector v(xdut.x)")):
        plot["v(xdut.x)"]
    with pytest.raises(raw.RawError, match=re.escape("plot 1 has no vector v(xdut.x)")):
        raw.write(tmp_path / "short.raw", [plot], ["v(xdut.a)", "v(xdut.x)"])


@pytest.mark.parametrize("extra", [
    ["\t1.000000000000000e+00\n"],
    [f" {POINTS}\t0.000000000000000e+00\n"] + ["\t1.000000000000000e+00\n"] * (VECTORS - 1) + ["\n"],
])
def test_values_past_the_last_point_fail(tmp_path, extra):
    lines = TYPICAL.read_text().splitlines(keepends=True)
    titles = [n for n, line in enumerate(lines) if line.startswith("Title:")]
    long = tmp_path / "long.raw"
    long.write_text("".join(lines[:titles[1]] + extra + lines[titles[1]:]))
    need = POINTS * (VECTORS + 1)
    entries = need + sum(len(line.split()) for line in extra)
    message = (f"long.raw:{titles[1] + 1}: plot 1 runs on past its last point with '{extra[0].split()[0]}': "
               f"{entries} entries where {POINTS} points of {VECTORS} vectors take {need}")
    with pytest.raises(raw.RawError, match=re.escape(message)):
        raw.read(long)


def test_a_value_past_the_last_point_on_its_line_fails(tmp_path):
    path = written(tmp_path / "long.raw", [[[0, 0.3], [1, 0.4]]])
    path.write_text(path.read_text().rstrip("\n") + "\t5.000000000000000e-01\n\n")
    with pytest.raises(raw.RawError, match="plot 1 runs on past its last point with '5.000000000000000e-01'"):
        raw.read(path)
