import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from virtloop import build

ROOT = Path(build.ROOT)
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")


def simulate(tmp_path, bench, standin, params):
    """Runs a bench deck in plain ngspice on a stand-in cell and returns its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, rest = (ROOT / "benches" / bench).read_text().split("\n", 1)
    values = " ".join(f"{name}={value}" for name, value in params.items())
    deck = tmp_path / bench
    # solve the stand-ins far below the default reltol, so that their arithmetic comes out exact
    deck.write_text(f"{title}\n.param vdd=3.3 {values}\n.option reltol=1e-7\n.include {CASES / standin}\n{rest}")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return run, figures


def mirror(tmp_path, low, mid, high):
    run, figures = simulate(tmp_path, "mirror.sp", "mirror_standin.spice", {"low": low, "mid": mid, "high": high})
    assert run.returncode == 0, run.stdout + run.stderr
    return figures


def test_the_mirror_figures_are_the_errors_put_in(tmp_path):
    figures = mirror(tmp_path, 0.002, -0.003, 0.004)
    assert figures["err_1u_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["err_10u_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["err_20u_pct"] == pytest.approx(0.4, abs=1e-6)
    assert figures["mc_error_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["vcas_drop_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["vsd_main_20u_v"] == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("low, mid, high, worst", [
    (0.00501, 0.001, 0.002, 0.501),
    (0.002, 0.001, 0.00501, 0.501),
    (0.001, -0.00501, 0.002, 0.501),
    (0.0049, 0.001, -0.0048, 0.49),
])
def test_the_mirror_ratio_error_is_the_greatest_magnitude(tmp_path, low, mid, high, worst):
    assert mirror(tmp_path, low, mid, high)["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_the_mirror_bench_without_its_cell_fails(tmp_path):
    run, figures = simulate(tmp_path, "mirror.sp", "absent.spice", {"low": 0, "mid": 0, "high": 0})
    assert run.returncode != 0
    assert "ratio_error_pct" not in figures


def loop(tmp_path, is1, is2, is3, is4):
    params = {"is1": is1, "is2": is2, "is3": is3, "is4": is4}
    run, figures = simulate(tmp_path, "hbtloop.sp", "hbtloop_standin.spice", params)
    assert run.returncode == 0, run.stdout + run.stderr
    return figures


def test_the_loop_figure_is_the_saturation_current_product(tmp_path):
    # Ideal diodes at 27 C have a slope of kT/q, which ngspice's default tolerances meet to
    # about 0.1 %, and the product is 1.1 * 1.05 / (0.9 * 1) - 1.
    figures = loop(tmp_path, 0.9e-16, 1e-16, 1.1e-16, 1.05e-16)
    assert figures["slope_mv"] == pytest.approx(1000 * 1.380649e-23 * 300.15 / 1.602176634e-19, rel=2e-3)
    assert figures["is_ratio_pct"] == pytest.approx(100 * (1.1 * 1.05 / 0.9 - 1), abs=0.05)


@pytest.mark.parametrize("areas, expected", [
    ((1, 1, 1.065, 1), 6.5),
    ((1.065, 1, 1, 1), 100 * (1 / 1.065 - 1)),
    ((1, 1, 1, 1.065), 6.5),
    ((1, 1.065, 1, 1), 100 * (1 / 1.065 - 1)),
])
def test_the_loop_figure_has_its_sign(tmp_path, areas, expected):
    figures = loop(tmp_path, *(a * 1e-16 for a in areas))
    assert figures["is_ratio_pct"] == pytest.approx(expected, abs=0.01)
    assert math.copysign(1, figures["is_ratio_pct"]) == math.copysign(1, expected)


def test_the_loop_bench_without_its_cell_fails(tmp_path):
    run, figures = simulate(tmp_path, "hbtloop.sp", "absent.spice", {"is1": 1e-16})
    assert run.returncode != 0
    assert "is_ratio_pct" not in figures


def test_the_loop_bench_on_a_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt hbt_loop C1 B1\nD1 B1 diode1 is=\n.ends hbt_loop extra\n")
    run, figures = simulate(tmp_path, "hbtloop.sp", garbled, {"is1": 1e-16})
    assert run.returncode != 0
    assert "is_ratio_pct" not in figures


def mirror_n(tmp_path, low, mid, high):
    params = {"low": low, "mid": mid, "high": high}
    run, figures = simulate(tmp_path, "mirror_n.sp", "mirror_n_standin.spice", params)
    assert run.returncode == 0, run.stdout + run.stderr
    return figures


def test_the_nmos_mirror_figures_are_the_errors_put_in(tmp_path):
    figures = mirror_n(tmp_path, 0.002, -0.003, 0.004)
    assert [figures[f"iin_{point}_ua"] for point in "abc"] == pytest.approx([1, 10, 20], abs=1e-6)
    assert figures["err_1u_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["err_10u_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["err_20u_pct"] == pytest.approx(0.4, abs=1e-6)
    assert figures["mc_error_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["vcas_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["vds_main_20u_v"] == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("low, mid, high, worst", [
    (0.00501, 0.001, 0.002, 0.501),
    (0.002, 0.001, 0.00501, 0.501),
    (0.001, -0.00501, 0.002, 0.501),
    (0.0049, 0.001, -0.0048, 0.49),
])
def test_the_nmos_mirror_ratio_error_is_the_greatest_magnitude(tmp_path, low, mid, high, worst):
    assert mirror_n(tmp_path, low, mid, high)["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("mid", [0.01501, -0.01501])
def test_the_nmos_mirror_mismatch_figure_keeps_its_sign_past_the_limit(tmp_path, mid):
    assert mirror_n(tmp_path, 0, mid, 0)["mc_error_pct"] == pytest.approx(100 * mid, abs=1e-6)


def test_the_nmos_mirror_bench_without_its_cell_fails(tmp_path):
    run, figures = simulate(tmp_path, "mirror_n.sp", "absent.spice", {"low": 0, "mid": 0, "high": 0})
    assert run.returncode != 0
    assert "ratio_error_pct" not in figures


def test_the_nmos_mirror_bench_on_a_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt hv_mirror_n IN OUT\nBout OUT IN I = 2*\n.ends hv_mirror_n extra\n")
    run, figures = simulate(tmp_path, "mirror_n.sp", garbled, {"low": 0, "mid": 0, "high": 0})
    assert run.returncode != 0
    assert "ratio_error_pct" not in figures


def resistor(tmp_path, low, high):
    run, figures = simulate(tmp_path, "resistor.sp", "resistor_standin.spice", {"low": low, "high": high})
    assert run.returncode == 0, run.stdout + run.stderr
    return figures


def test_the_resistor_figures_are_the_errors_put_in(tmp_path):
    figures = resistor(tmp_path, 0.002, -0.003)
    assert figures["ra_5u_kohm"] == pytest.approx(4, rel=1e-9)
    assert figures["rb_10u_kohm"] == pytest.approx(15 * 0.997, rel=1e-9)
    assert figures["err_5u_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["err_10u_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["mc_error_pct"] == pytest.approx(-0.3, abs=1e-6)


@pytest.mark.parametrize("low, high, worst", [
    (0.00501, 0.001, 0.501),
    (0.001, 0.00501, 0.501),
    (-0.00501, 0.002, 0.501),
    (0.002, -0.00501, 0.501),
    (0.0049, -0.0048, 0.49),
])
def test_the_resistor_ratio_error_is_the_greatest_magnitude(tmp_path, low, high, worst):
    assert resistor(tmp_path, low, high)["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("high", [0.01001, -0.01001])
def test_the_resistor_mismatch_figure_keeps_its_sign_past_the_limit(tmp_path, high):
    figures = resistor(tmp_path, 0, high)
    assert figures["mc_error_pct"] == pytest.approx(100 * high, abs=1e-6)
    assert abs(figures["mc_error_pct"]) > 1


def test_the_resistor_bench_without_its_cell_fails(tmp_path):
    run, figures = simulate(tmp_path, "resistor.sp", "absent.spice", {"low": 0, "high": 0})
    assert run.returncode != 0
    assert "ratio_error_pct" not in figures


def test_the_resistor_bench_on_a_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt rppd_array A1 A2 B1\nRA A1 A2\n.ends rppd_array extra\n")
    run, figures = simulate(tmp_path, "resistor.sp", garbled, {"low": 0, "high": 0})
    assert run.returncode != 0
    assert "ratio_error_pct" not in figures
