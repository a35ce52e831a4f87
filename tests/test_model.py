import os
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from virtloop import build, kit, veriloga
from virtloop.checks import model, raw

ROOT = Path(build.ROOT)
CASES = Path(__file__).parent / "cases"
SOURCE = ROOT / "views" / "muldiv.va"
LAW = "ideal = scale * i1 * i2 / (copy * (i3 + input_floor));"
HEADER = "module muldiv(I1, I2, I3, I4, IBIAS, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS);"
INOUT = "inout I1, I2, I3, I4, IBIAS, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VDD, VSS;"


def patched(tmp_path, old, new):
    """A copy of the committed model with one edit, compiled next to it."""
    text = SOURCE.read_text()
    assert text.count(old) == 1, f"the model no longer holds '{old}' once"
    source = tmp_path / "muldiv.va"
    source.write_text(text.replace(old, new))
    osdi = veriloga.compile_model(source, tmp_path / "muldiv.osdi")
    return source, osdi


def checked(capsys, *args):
    status = model.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return status, out, err


@pytest.fixture(scope="session")
def cell_run(tmp_path_factory):
    """The committed model against a fresh transfer run of the cell at typical, once per session."""
    work = tmp_path_factory.mktemp("model")
    start = time.perf_counter()
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "virtloop.checks.model", "--work", str(work)],
                          cwd=ROOT, capture_output=True, text=True)
    return done, work / model.CELL_RAW, time.perf_counter() - start


def test_the_committed_model_is_within_the_limit_of_the_cell(cell_run):
    done, kept, seconds = cell_run
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("model_error_pct = ")
    assert abs(float(lines[0].split("=")[1])) <= model.LIMIT_PCT
    assert lines[1].startswith("model_error_pct is at point ")
    assert len(model.only_plot(kept)[model.OUTPUT]) == 97
    print(f"the cell's typical run and the comparison took {seconds:.1f} s")


def test_the_cell_run_stays_in_the_work_folder(cell_run):
    _, kept, _ = cell_run
    assert sorted(path.name for path in (kept.parent / "cell" / "spec" / "transfer").iterdir()) == ["typical_temp_27.0"]


def test_a_model_two_percent_high_fails(tmp_path, capsys, cell_run):
    source, osdi = patched(tmp_path, LAW, LAW.replace("scale *", "1.02 * scale *"))
    status, out, err = checked(capsys, "--source", source, "--osdi", osdi, "--cell-raw", cell_run[1],
                               "--work", tmp_path / "run")
    assert status == 1
    figure = float(out.splitlines()[0].split("=")[1])
    assert 1.5 < figure < 2.5
    assert err.startswith("model: the model is +") and "past the limit of 1 %" in err


def test_a_model_with_two_ports_swapped_fails(tmp_path, capsys, cell_run):
    # I1 and I2 enter the law alike, so only the port list shows the swap
    source, osdi = patched(tmp_path, HEADER, HEADER.replace("I1, I2,", "I2, I1,"))
    status, out, err = checked(capsys, "--source", source, "--osdi", osdi, "--cell-raw", cell_run[1],
                               "--work", tmp_path / "run")
    assert (status, out) == (1, "")
    assert err.strip() == (f"model: {source}: port 1 of module muldiv is I2, where subcircuit muldiv "
                           f"of {model.NETLIST} has I1")


def test_a_model_without_a_pin_fails(tmp_path, capsys, cell_run):
    source = tmp_path / "muldiv.va"
    text = SOURCE.read_text().replace(HEADER, HEADER.replace(" TRIM0,", "")).replace(INOUT, INOUT.replace(" TRIM0,", ""))
    source.write_text(text)
    osdi = veriloga.compile_model(source, tmp_path / "muldiv.osdi")
    status, out, err = checked(capsys, "--source", source, "--osdi", osdi, "--cell-raw", cell_run[1],
                               "--work", tmp_path / "run")
    assert (status, out) == (1, "")
    assert err.strip() == f"model: {source}: module muldiv lacks TRIM0 against subcircuit muldiv of {model.NETLIST}"


def test_a_garbled_model_does_not_compile(tmp_path):
    source = tmp_path / "muldiv.va"
    source.write_text(SOURCE.read_text().replace(LAW, LAW.rstrip(";")))
    with pytest.raises(veriloga.ModelError, match=rf"^openvaf failed on {source} with exit \d+: .*error"):
        veriloga.compile_model(source, tmp_path / "muldiv.osdi")
    assert not (tmp_path / "muldiv.osdi").exists()


def test_a_missing_compiled_model_fails(tmp_path, capsys):
    status, out, err = checked(capsys, "--osdi", tmp_path / "muldiv.osdi", "--work", tmp_path / "run")
    assert (status, out) == (1, "")
    assert err.strip().startswith(f"model: {tmp_path / 'muldiv.osdi'}: no compiled model there;")


def test_a_compiled_model_older_than_its_source_fails(tmp_path, capsys):
    source, osdi = patched(tmp_path, LAW, LAW)
    past = source.stat().st_mtime - 10
    os.utime(osdi, (past, past))
    status, out, err = checked(capsys, "--source", source, "--osdi", osdi, "--work", tmp_path / "run")
    assert (status, out) == (1, "")
    assert err.strip().startswith(f"model: {osdi} is older than {source};")


@pytest.mark.parametrize("case, cause", [
    ("model_cell_garbled.raw.txt", ":18: cannot read '-1.0O2760000000000e-07' as the value of i(vout) at point 0"),
    ("model_cell_short.raw.txt", " 1"),
    ("model_cell_absent.raw.txt", ""),
])
def test_a_missing_short_or_garbled_cell_run_fails(tmp_path, capsys, case, cause):
    if case == "model_cell_absent.raw.txt":
        expected = f"model: {CASES / case}: no such raw file"
    elif case == "model_cell_short.raw.txt":
        expected = f"model: {tmp_path / 'run' / model.MODEL_RAW} holds 25 points and {CASES / case}{cause}"
    else:
        expected = f"model: {CASES / case}{cause}"
    status, out, err = checked(capsys, "--cell-raw", CASES / case, "--work", tmp_path / "run")
    assert (status, out, err.strip()) == (1, "", expected)


def sweep(i4, i1=None, source="run"):
    count = len(i4)
    i1 = np.full(count, 1e-6) if i1 is None else np.asarray(i1, float)
    columns = {"v(v-sweep)": np.arange(count, dtype=float), "i(vin1)": i1, "i(vin2)": np.full(count, 2e-6),
               "i(vin3)": np.full(count, 10e-6), "i(vout)": -np.asarray(i4, float)}
    names = list(columns)
    values = np.array([columns[name] for name in names]).T
    return raw.Plot([("Flags", "real")], names, ["current"] * len(names), values, 1, source)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_the_limit_is_one_percent_either_way(ratio, passes):
    cell = np.array([2e-7, 2e-7])
    found = model.worst(model.compare(sweep(cell * [1, ratio], source="model"), sweep(cell, source="cell")))
    assert found.index == 1 and found.error == pytest.approx(ratio - 1, abs=1e-12)
    assert (abs(100 * found.error) <= model.LIMIT_PCT) == passes


@pytest.mark.parametrize("errors", [(0.005, -0.008), (-0.008, 0.005)])
def test_the_worst_point_is_the_largest_error_of_either_sign(errors):
    cell = np.array([2e-7, 4e-7])
    found = model.worst(model.compare(sweep(cell * (1 + np.array(errors))), sweep(cell)))
    assert found.index == errors.index(-0.008)
    assert found.error == pytest.approx(-0.008, abs=1e-12)


def test_points_with_other_input_currents_fail():
    with pytest.raises(model.ModelCheckError, match=r"^cell: i\(vin1\) is 1\.1e-06 A at point 1, where model has 1e-06 A$"):
        model.compare(sweep([2e-7, 2e-7], source="model"), sweep([2e-7, 2e-7], i1=[1e-6, 1.1e-6], source="cell"))


def test_an_output_current_out_of_the_pin_fails():
    with pytest.raises(model.ModelCheckError, match=r"^cell: I4 is -2e-07 A at point 0, not a current into the pin$"):
        model.compare(sweep([2e-7, 2e-7], source="model"), sweep([-2e-7, 2e-7], source="cell"))


def test_no_points_fail():
    with pytest.raises(model.ModelCheckError, match="no points to compare"):
        model.worst([])


def run_point(tmp_path, trims):
    """I4 of the compiled model at I1 = I2 = I3 = 10 uA, IBIAS = 5 uA and the I4 pin at 1.5 V."""
    levels = " ".join("vdd" if bit == "1" else "0" for bit in trims)
    (tmp_path / ".spiceinit").write_text(
        (kit.root() / model.KIT_INIT).read_text() + f"\nosdi '{model.OSDI}'\n")
    (tmp_path / "point.sp").write_text(f"""muldiv model at one point
.model muldiv_model muldiv
Vdd vdd 0 3.3
Ii1 i1 0 10u
Ii2 i2 0 10u
Ii3 i3 0 10u
Ibias ibias 0 5u
Vout i4 0 1.5
Nmodel i1 i2 i3 i4 ibias {levels} vdd 0 muldiv_model
.control
set num_threads=1
op
print -i(vout)
.endc
.end
""")
    done = subprocess.run([shutil.which("ngspice"), "-b", "point.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line for line in done.stdout.splitlines() if line.strip().startswith("-i(vout) =")]
    assert len(lines) == 1, done.stdout
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("trims, gain", [("000000", 1 / 0.8), ("100000", 1.0), ("111111", 1 / (0.8 + 63 * 0.00625))])
def test_the_trim_code_sets_the_gain_by_hand(tmp_path, trims, gain):
    assert run_point(tmp_path, trims) == pytest.approx(10e-6 * gain, rel=1e-3)


def test_the_build_fails_on_a_model_that_does_not_compile(tmp_path):
    (tmp_path / "views").mkdir()
    (tmp_path / "views" / "muldiv.va").write_text(SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(veriloga.ModelError, match=rf"^openvaf failed on {tmp_path / 'views' / 'muldiv.va'} with exit"):
        veriloga.build("muldiv", tmp_path)
    assert not (tmp_path / "build" / "views" / "muldiv.osdi").exists()
