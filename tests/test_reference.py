import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import sympy

from virtloop.checks import hbts, raw, reference

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORNERS = Path("ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib")
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")

# Every case was run at the typical corner (tt, 3.3 V, 27 C) on the schematic. reference_typical
# is signoff's run of benches/transfer.sp, trimmed whole with --trim, and its .printed.txt holds
# the two figures that the bench printed. The fault cases were made by hand from the deck of that
# run (run.sp, as signoff wrote it): netlist/ copied to a scratch folder, `patch -p1 <
# tests/faults/NAME.patch`, the patched muldiv.spice, hbt_loop.spice and hv_mirror_p.spice joined
# into cells.spice, and the deck run in plain ngspice with PDK=ihp-sg13g2 beside a copy of the
# kit's .spiceinit. Their raws keep only the sweep at IBIAS = 5 uA (--plot 2). The raws are named
# .raw.txt because .gitignore drops *.raw.
TEMP = 27

# how closely a fault run must follow its own prediction, in %
AGREEMENT_PCT = 1.0


def case(name):
    return CASES / f"reference_{name}.raw.txt", CASES / f"reference_{name}.spice"


def evaluated(name, **options):
    transfer, netlist = case(name)
    return reference.run(transfer, netlist, TEMP, **options)


def model():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the npn13G2 model card cannot be read")
    return reference.card(reference.model_path(None))


def library_parameters(path, section):
    """The .param values of one .LIB section of a corner library."""
    text = Path(path).read_text()
    body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert body is not None, f"{path} has no section {section}"
    return {name.lower(): float(value)
            for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", body.group(1), re.MULTILINE)}


def card_saturation_current():
    """The card's is of one Nx = 1 npn13G2 at the typical HBT corner, at tnom = 27 C."""
    kit = model()
    assert float(kit.parameters["tnom"]) == TEMP
    corner = library_parameters(Path(os.environ["PDK_ROOT"]) / CORNERS, "hbt_typ")
    value = sympy.sympify(kit.parameters["is"]).subs({"Nx": 1, "vbic_is": corner["vbic_is"]})
    assert not value.free_symbols, f"is = {kit.parameters['is']} names more than Nx and vbic_is"
    return float(value)


def printed(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        assert match, f"cannot read '{line}' in {path}"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def typical():
    return evaluated("typical")


def test_the_recomputed_figures_are_the_bench_figures(typical):
    figures, _ = typical
    bench = printed(CASES / "reference_typical.printed.txt")
    assert figures["reference_error_pct"] == pytest.approx(bench["error_pct"], abs=0.05)
    assert figures["reference_divide_error_pct"] == pytest.approx(bench["divide_error_pct"], abs=0.05)


def test_every_case_is_built_of_nx1_units():
    for name in ("typical", "double_area", "i3_mirror_2to1"):
        _, netlist = case(name)
        units = [line for line in netlist.read_text().splitlines()
                 if not line.startswith("*") and re.search(r"\snpn13g2\s", line, re.I)]
        assert units and all(re.search(r"\snx=1\s*$", line, re.I) for line in units), netlist


# A listed miss: the kit's VBIC card divides the collector current by q_b, which its reverse
# Early voltage VER of 5.3 V puts near 1.12 at 0.65 V, so each junction reads 9 to 12 % below
# the card's is. The bound of 2 % stays.
@pytest.mark.xfail(strict=True, reason="VBIC q_b with VER = 5.3 V puts I_S 9 to 12 % below the card's is")
@pytest.mark.parametrize("junction", ["q1", "q2", "q3", "q4"])
def test_each_saturation_current_is_the_card_value_times_the_unit_count(typical, junction):
    _, points = typical
    # I1 = I2 = 1 uA, I3 = 10 uA, IBIAS = 5 uA: at most 0.6 uA in any unit
    point = reference.named(points, reference.POINT)
    units = len(reference.junctions(case("typical")[1])[junction].units)
    assert units == 16
    expected = units * card_saturation_current()
    deviation = point.saturation[junction] / expected - 1
    assert abs(deviation) <= 0.02, (f"I_S of {junction} is {point.saturation[junction]:.4e} A, "
                                    f"{100 * deviation:+.2f} % from {units} x the card's {expected / units:.4e} A")


def test_halving_the_saturation_current_of_q4_gives_a_predicted_error_of_100_percent(tmp_path, typical):
    transfer, netlist = case("typical")
    plots = raw.read(transfer)
    for plot in plots:
        for name in reference.junctions(netlist)["q4"].collectors(model().element):
            plot.values[:, plot.names.index(name)] *= 0.5
    halved = tmp_path / "halved.raw"
    raw.write(halved, plots)

    _, before = typical
    _, after = reference.run(halved, netlist, TEMP)
    assert len(after) == len(before) == 99
    for old, new in zip(before, after):
        assert new.saturation["q4"] == pytest.approx(old.saturation["q4"] / 2, rel=1e-12)
        assert new.predicted_error == pytest.approx(2 * (1 + old.predicted_error) - 1, rel=1e-9)
        assert 100 * new.predicted_error == pytest.approx(100, abs=AGREEMENT_PCT)


def judged(points, where):
    chosen = [p for p in points if p.grid == (where == "grid")]
    assert chosen, f"no {where} points"
    return chosen


@pytest.mark.parametrize("where", ["grid", "divide"])
def test_the_doubled_i3_copy_gives_half_the_predicted_output(where):
    _, points = evaluated("i3_mirror_2to1")
    for point in judged(points, where):
        assert point.predicted / point.i4 == pytest.approx(2, rel=AGREEMENT_PCT / 100), (
            f"plot {point.plot} point {point.index}: I1 = {point.i1 * 1e6:.3g} uA, I2 = {point.i2 * 1e6:.3g} uA, "
            f"I3 = {point.i3 * 1e6:.3g} uA")


def test_the_double_area_case_has_the_extra_q4_units():
    loop = reference.junctions(case("double_area")[1])
    assert {name: len(j.units) for name, j in loop.items()} == {"q1": 16, "q2": 16, "q3": 16, "q4": 32}
    assert sum(path.startswith("xdut.xq4x") for path in loop["q4"].units) == 16


# A listed miss at the divide points: Q4's base current, doubled with its units, no longer
# cancels Q1's, and the run lies 2.0 to 2.8 % from its prediction there.
@pytest.mark.parametrize("where", ["grid", pytest.param("divide", marks=pytest.mark.xfail(
    strict=True, reason="uncancelled base current of the doubled Q4, 2.0 to 2.8 % at the divide points"))])
def test_the_doubled_q4_follows_its_own_prediction(where):
    _, points = evaluated("double_area")
    for point in judged(points, where):
        assert point.i4 / point.ideal > 1.5
        assert 100 * point.predicted_error == pytest.approx(0, abs=AGREEMENT_PCT), (
            f"plot {point.plot} point {point.index}: I1 = {point.i1 * 1e6:.3g} uA, I2 = {point.i2 * 1e6:.3g} uA, "
            f"I3 = {point.i3 * 1e6:.3g} uA")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(hbts.NetlistError):
        reference.run(case("typical")[0], tmp_path / "cells.spice", TEMP)


@pytest.mark.parametrize("absent", ["v(xdut.e)", "i(vin3)", "i(vout)", "i(@q.xdut.xloop.xq4_2_2.qnpn13g2[ic])"])
def test_a_raw_without_a_needed_vector_fails(tmp_path, absent):
    transfer, netlist = case("typical")
    plots = raw.read(transfer)
    short = tmp_path / "short.raw"
    raw.write(short, plots, [name for name in plots[0].names if name != absent])
    with pytest.raises(raw.RawError, match=re.escape(f"plot 1 has no vector {absent}")):
        reference.run(short, netlist, TEMP)


def test_units_that_the_raw_lacks_fail():
    transfer, _ = case("typical")
    with pytest.raises(raw.RawError, match=r"plot 1 has no vector i\(@q\.xdut\.xq4x1\."):
        reference.run(transfer, case("double_area")[1], TEMP)


def test_a_named_point_that_the_raw_lacks_fails():
    with pytest.raises(reference.ReferenceCheckError, match="0 points have"):
        evaluated("typical", point=(3e-6, 3e-6, 10e-6, 5e-6))


def command(*args, env=None):
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_TEMP"}
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "virtloop.checks.reference", *map(str, args)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_the_command_prints_the_figures_and_writes_a_trimmed_raw(tmp_path, typical):
    transfer, netlist = case("typical")
    trimmed = tmp_path / "trimmed.raw"
    run = command(transfer, netlist, "--trim", trimmed, env={"SIGNOFF_TEMP": "27"})
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"cannot read '{line}'"
        figures[match.group(1)] = float(match.group(2))
    assert set(figures) == {"reference_error_pct", "reference_divide_error_pct", "predicted_error_pct",
                            "predicted_divide_error_pct", "is_q1_aa", "is_q2_aa", "is_q3_aa", "is_q4_aa"}
    for name, value in typical[0].items():
        assert figures[name] == pytest.approx(value, rel=1e-9)

    again = raw.read(trimmed)
    assert [p.names for p in again] == [p.names for p in raw.read(transfer)]
    assert reference.run(trimmed, netlist, TEMP)[0] == pytest.approx(typical[0], rel=1e-12)


@pytest.mark.parametrize("args, message", [
    (["absent.raw", "tests/cases/reference_typical.spice", "--temp", "27"], "absent.raw: no such raw file"),
    (["tests/cases/reference_typical.raw.txt", "tests/cases/reference_typical.spice"], "SIGNOFF_TEMP is not set"),
    (["tests/cases/reference_typical.raw.txt", "absent.spice", "--temp", "27"], "absent.spice: no such netlist"),
    (["tests/cases/reference_typical.raw.txt", "tests/cases/reference_typical.spice", "--temp", "27", "--plot", "10"],
     "no plot 10"),
])
def test_the_command_fails_without_its_inputs(args, message):
    run = command(*args)
    assert run.returncode != 0
    assert message in run.stderr
    assert not FIGURE.search(run.stdout)


def test_the_command_fails_on_a_truncated_raw(tmp_path):
    transfer, netlist = case("typical")
    lines = transfer.read_text().splitlines(keepends=True)
    values = [n for n, line in enumerate(lines) if line.startswith("Values:")]
    cut = tmp_path / "cut.raw"
    cut.write_text("".join(lines[:values[1] + 100]))
    trimmed = tmp_path / "trimmed.raw"
    run = command(cut, netlist, "--temp", "27", "--trim", trimmed)
    assert run.returncode == 1
    assert re.match(r"reference: \S+cut\.raw: plot 2 is truncated", run.stderr), run.stderr
    assert run.stdout == ""
    assert not trimmed.exists()


def synthetic(tmp_path, grid_errors, divide_errors, ramp_error=None):
    """A raw of one grid plot and one divide plot with the given transfer and predicted errors.

    Each error pair is (transfer error, predicted error) at one point. Every junction sits at
    0.7 V, and the collector currents set I_S4 so that the prediction misses I4 by exactly the
    predicted error. A ramp error puts a row at half a step after the first grid point.
    """
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt muldiv I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS\n"
                       "XQ1 C1N A E VSS npn13G2 Nx=1\nXQ2 B B F VSS npn13G2 Nx=1\n"
                       "XQ3 A A F VSS npn13G2 Nx=1\nXQ4 C4N B E VSS npn13G2 Nx=1\n.ends muldiv\n")
    kit = model()
    collectors = [f"i(@q.xdut.xq{n}.{kit.element}[ic])" for n in range(1, 5)]
    names = ["v(v-sweep)", "i(vin1)", "i(vin2)", "i(vin3)", "i(vout)", "i(@ibias[current])",
             "v(xdut.a)", "v(xdut.b)", "v(xdut.e)", "v(xdut.f)"] + collectors
    scale = math.exp(0.7 / (reference.emission(kit) * reference.thermal_voltage(TEMP)))
    saturation = 1e-16

    plots = []
    for number, (currents, errors) in enumerate([
        ([(1e-6, 1e-6, 10e-6), (20e-6, 20e-6, 10e-6)], grid_errors),
        ([(20e-6, 20e-6, 1e-6), (1e-6, 1e-6, 20e-6)], divide_errors),
    ], 1):
        steps = list(enumerate(zip(currents, errors)))
        if number == 1 and ramp_error is not None:
            steps.insert(1, (0.5, ((2e-6, 2e-6, 10e-6), (ramp_error, ramp_error))))
        rows = []
        for step, ((i1, i2, i3), (transfer, predicted)) in steps:
            i4 = i1 * i2 / i3 * (1 + transfer)
            q4 = saturation * (1 + transfer) / (1 + predicted)
            rows.append([step, i1, i2, i3, -i4, 5e-6, 0.9, 0.9, 0.2, 0.2,
                         saturation * scale, saturation * scale, saturation * scale, q4 * scale])
        header = [("Title", "synthetic"), ("Plotname", "DC transfer characteristic"), ("Flags", "real"),
                  ("No. Variables", 0), ("No. Points", 0)]
        plots.append(raw.Plot(header, names, ["voltage"] * len(names), np.array(rows), number, "synthetic"))
    transfer = tmp_path / "transfer.raw"
    raw.write(transfer, plots)
    return transfer, netlist


@pytest.mark.parametrize("first, second", [(0.003, 0.005), (0.005, 0.003), (-0.005, 0.003), (0.003, -0.005)])
def test_each_figure_is_the_greatest_magnitude(tmp_path, first, second):
    grid = [(first, 0.4 * second), (second, 0.4 * first)]
    divide = [(2 * first, 0.8 * second), (2 * second, 0.8 * first)]
    transfer, netlist = synthetic(tmp_path, grid, divide)
    figures, points = reference.run(transfer, netlist, TEMP)
    assert [p.grid for p in points] == [True, True, False, False]
    assert figures["reference_error_pct"] == pytest.approx(0.5, rel=1e-9)
    assert figures["predicted_error_pct"] == pytest.approx(0.2, rel=1e-9)
    assert figures["reference_divide_error_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["predicted_divide_error_pct"] == pytest.approx(0.4, rel=1e-9)
    assert figures["is_q1_aa"] == pytest.approx(100, rel=1e-9)


def test_rows_between_whole_sweep_values_are_not_points(tmp_path):
    transfer, netlist = synthetic(tmp_path, [(0.001, 0.001), (0.002, 0.002)], [(0.001, 0.001), (0.002, 0.002)], 0.5)
    assert raw.read(transfer)[0].points == 3
    figures, points = reference.run(transfer, netlist, TEMP)
    assert len(points) == 4
    assert figures["reference_error_pct"] == pytest.approx(0.2, rel=1e-9)
    assert figures["predicted_error_pct"] == pytest.approx(0.2, rel=1e-9)
