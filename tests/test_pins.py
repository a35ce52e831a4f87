import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from virtloop import build
from virtloop.checks import pins, raw

ROOT = Path(build.ROOT)
CASES = Path(__file__).parent / "cases"


def plot(columns, number=1):
    names = list(columns)
    values = np.array([columns[name] for name in names], float).T
    return raw.Plot([("Flags", "real")], names, ["voltage"] * len(names), values, number, "test")


@pytest.mark.parametrize("case, pin, other", [
    ("pins_i1_lower.raw.txt", "v(i1)", "v(i2)"),
    ("pins_i2_lower.raw.txt", "v(i2)", "v(i1)"),
])
def test_the_least_pin_voltage_is_found_on_either_pin(case, pin, other):
    plots = raw.read(CASES / case)
    lowest = pins.least(plots)
    assert lowest == pins.Lowest(pytest.approx(1.19, abs=1e-12), pin, 1, 2)
    assert plots[1][other].min() == pytest.approx(1.21, abs=1e-12)


def test_the_place_names_the_pin_plot_and_sweep_value(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pins.main([str(CASES / "pins_i2_lower.raw.txt")]) == 0
    out, err = capsys.readouterr()
    assert out.splitlines() == ["pin_min_v = 1.19",
                                "pin_min_v is 1.1900 V on v(i2) in plot 2 of pins_i2_lower.raw.txt, at v(v-sweep) 2"]
    assert err == ""


def test_the_file_is_read_from_the_run_folder(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert pins.main(["pins_i1_lower.raw.txt"]) == 0
    assert capsys.readouterr().out.startswith("pin_min_v = 1.19\n")


def test_a_missing_pin_vector_fails():
    plots = raw.read(CASES / "pins_no_i3.raw.txt")
    with pytest.raises(raw.RawError, match=r"plot 1 has no vector v\(i3\)"):
        pins.least(plots)


def test_a_garbled_raw_file_fails(capsys):
    assert pins.main([str(CASES / "pins_garbled.raw.txt")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("pins: ") and "pins_garbled.raw.txt:56: cannot read '1.19000000000000Oe+00'" in err


def test_no_plots_fail():
    with pytest.raises(pins.PinCheckError, match="no plots"):
        pins.least([])


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_a_value_that_is_not_finite_fails(bad):
    built = plot({"v(v-sweep)": [0, 1], "v(i1)": [1.3, 1.3], "v(i2)": [1.3, bad], "v(i3)": [1.3, 1.3]})
    with pytest.raises(pins.PinCheckError, match=r"plot 1 holds .* for v\(i2\) at row 1"):
        pins.least([built])


def test_the_window_skips_an_earlier_lower_value(capsys):
    plots = raw.read(CASES / "pins_transient.raw.txt")
    assert pins.least(plots).value == 0.0
    lowest = pins.least(plots, after=1e-6)
    assert (lowest.value, lowest.pin, lowest.row) == (pytest.approx(1.19, abs=1e-12), "v(i1)", 3)

    assert pins.main([str(CASES / "pins_transient.raw.txt"), "--after", "1e-6"]) == 0
    assert capsys.readouterr().out.splitlines()[1].endswith("at time 1.5e-06 s")


def test_a_window_after_the_last_row_fails():
    with pytest.raises(pins.PinCheckError, match="plot 1 has no rows at or after 3e-06 s"):
        pins.least(raw.read(CASES / "pins_transient.raw.txt"), after=3e-6)


def test_a_window_on_a_dc_plot_fails(capsys):
    assert pins.main([str(CASES / "pins_i1_lower.raw.txt"), "--after", "1e-6"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "plot 1 is swept over v(v-sweep), not time" in err


def test_help_needs_no_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as done:
        pins.main(["--help"])
    assert done.value.code == 0
    assert "--after SECONDS" in capsys.readouterr().out


def test_a_missing_file_fails_on_the_command_line(tmp_path):
    run = subprocess.run([sys.executable, "-m", "virtloop.checks.pins", "absent.raw"], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True,
                         text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == f"pins: {tmp_path / 'absent.raw'}: no such raw file\n"
