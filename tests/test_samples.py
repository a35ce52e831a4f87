import csv
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from cases.samples import make_cases

from virtloop import build
from virtloop.checks import samples

ROOT = Path(build.ROOT)
COUNTS = ["--samples", "12", "4"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("samples")
    make_cases.write(root)
    return root


def check(runs, case, *extra):
    return samples.main([str(runs / "large"), str(runs / case), *COUNTS, *extra])


def comparison(runs, case, label):
    large = samples.read_run(runs / "large", 12)
    small = samples.read_run(runs / case, 4)
    return next(item for item in samples.compare(large, small) if item.figure.label == label)


def test_a_small_run_inside_the_bounds_passes(runs, tmp_path, capsys):
    report, values = tmp_path / "report.md", tmp_path / "samples.csv"
    assert check(runs, "inside", "--report", str(report), "--values", str(values)) == 0
    out, err = capsys.readouterr()
    assert out.splitlines()[-1] == "samples: within the bounds"
    assert err == ""
    assert "Verdict: within the bounds." in report.read_text()

    with open(values, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 12
    assert rows[0] == {"sample": "1", "trimmed_error_pct": "0.9", "untrimmed_error_pct": "4.1", "trim_code": "37"}


@pytest.mark.parametrize("case, label, side", [
    ("sigma_high", "trimmed", "high"),
    ("sigma_low", "trimmed", "low"),
    ("untrimmed_sigma_high", "untrimmed", "high"),
])
def test_a_sigma_just_past_a_bound_fails(runs, case, label, side, capsys):
    found = comparison(runs, case, label)
    bound = getattr(found.sigma_bounds, side)
    assert found.small.sigma / bound == pytest.approx(1.01 if side == "high" else 0.99, abs=1e-4)
    assert not found.within
    assert check(runs, case) == 1
    assert f"of {label} lie outside the bounds" in capsys.readouterr().err


@pytest.mark.parametrize("case, side", [("mean_high", "high"), ("mean_low", "low")])
def test_a_mean_just_past_a_bound_fails(runs, case, side):
    found = comparison(runs, case, "trimmed")
    assert found.small.mean - getattr(found.mean_bounds, side) == pytest.approx(0.01 if side == "high" else -0.01,
                                                                                abs=1e-6)
    assert found.sigma_bounds.hold(found.small.sigma)
    assert check(runs, case) == 1


def test_the_bounds_are_those_of_chi_square_and_the_normal_distribution():
    large = samples.Spread(300, 0.1, 1.0, -3.0, 3.0)
    sigma, mean = samples.bounds(large, 40)
    # the 0.5 % and 99.5 % points of chi-square with 39 degrees of freedom are 19.996 and 65.476
    assert sigma.low == pytest.approx((19.996 / 39) ** 0.5, rel=1e-4)
    assert sigma.high == pytest.approx((65.476 / 39) ** 0.5, rel=1e-4)
    assert mean.high - 0.1 == pytest.approx(2.5758 / 40 ** 0.5, rel=1e-4)
    assert mean.low == pytest.approx(0.1 - (mean.high - 0.1))


@pytest.mark.parametrize("values", [[-1.5, 0.25, 2.0, 0.75], [0.75, 2.0, 0.25, -1.5]])
def test_the_least_and_greatest_are_found_in_either_order(values):
    found = samples.spread(values)
    assert (found.least, found.greatest) == (-1.5, 2.0)


@pytest.mark.parametrize("values, expected", [([1.0, 2.0, 3.0], 5.0), ([-1.0, -2.0, -3.0], 5.0)])
def test_the_3sigma_figure_is_the_larger_side_about_the_mean(values, expected):
    assert samples.spread(values).three_sigma == pytest.approx(expected)


def test_the_3sigma_figure_follows_the_row_of_the_specification():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "muldiv.limits.toml").read_text())["spec"]}
    for figure in samples.FIGURES:
        assert rows[figure.row]["figure"] == f"{samples.BENCH}.{figure.name}"
        assert rows[figure.row]["statistic"] == "3sigma"


def test_a_sample_without_a_value_fails(runs, capsys):
    assert check(runs, "no_value") == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == (f"samples: {runs / 'no_value/spec/mc/typical_sample_2/run.log'}: "
                   f"the sample has no value of untrimmed_error_pct\n")


def test_a_garbled_value_fails(runs, capsys):
    assert check(runs, "garbled") == 1
    assert capsys.readouterr().err == (f"samples: {runs / 'garbled/spec/mc/typical_sample_3/run.log'}:6: "
                                       f"cannot read '0.5O7.9893435260e-01' as error_pct\n")


def test_a_missing_values_file_fails(runs, capsys):
    assert check(runs, "no_values_file") == 1
    assert capsys.readouterr().err == f"samples: {runs / 'no_values_file/spec/values.csv'}: no values file\n"


def test_a_garbled_values_file_fails(runs, capsys):
    assert check(runs, "garbled_values_file") == 1
    assert capsys.readouterr().err.startswith(f"samples: {runs / 'garbled_values_file/spec/values.csv'}: "
                                              f"the header is not")


def test_a_sample_missing_from_the_count_fails(runs, capsys):
    assert samples.main([str(runs / "large"), str(runs / "inside"), "--samples", "12", "5"]) == 1
    assert "sample 5 of 5 has no run" in capsys.readouterr().err


def test_a_sample_past_the_count_fails(runs, capsys):
    assert samples.main([str(runs / "large"), str(runs / "inside"), "--samples", "12", "3"]) == 1
    assert "sample 4 lies past the 3 samples asked for" in capsys.readouterr().err


def test_a_missing_run_folder_fails_on_the_command_line(runs, tmp_path):
    run = subprocess.run([sys.executable, "-m", "virtloop.checks.samples", str(runs / "large"),
                          str(tmp_path / "absent"), *COUNTS], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == f"samples: {tmp_path / 'absent'}: no run folder\n"


@pytest.mark.parametrize("shift", [(0.0, 0.25), (0.25, 0.0)])
def test_the_repetition_of_the_shared_samples_is_the_greatest_difference(shift):
    large = [{"error_pct": 1.0, "untrimmed_error_pct": -2.0}, {"error_pct": 0.5, "untrimmed_error_pct": 3.0}]
    small = [{"error_pct": 1.0 + shift[0], "untrimmed_error_pct": -2.0},
             {"error_pct": 0.5, "untrimmed_error_pct": 3.0 - shift[1]}]
    assert samples.repeated(large, small) == pytest.approx(0.25)
    assert samples.repeated(large, large) == 0
