import math
import re
import tomllib

import pytest
from test_benches import ROOT, simulate

from virtloop.checks import pins, raw

POINT = re.compile(r"^point (\d+) at IBIAS \S+: I1 \S+ I2 \S+ I3 \S+ error (\S+) %$")
LIMITS = {row["figure"]: row for row in tomllib.loads((ROOT / "signoff" / "muldiv.limits.toml").read_text())["spec"]}
ROWS = {row["figure"]: row for row in tomllib.loads((ROOT / "signoff" / "muldiv.toml").read_text())["spec"]}
UNUSED = {"i1": 0, "i2": 0, "i3": 0, "ibias": 0, "error": 0}


def point(i1, i2, i3, error, ibias=0):
    return {"i1": i1, "i2": i2, "i3": i3, "ibias": ibias, "error": error}


def run_bench(tmp_path, bench, standin, params):
    run, figures = simulate(tmp_path, bench, standin, params)
    assert run.returncode == 0, run.stdout + run.stderr
    return run, figures


def static(tmp_path, bench, first=UNUSED, second=UNUSED, scale=0):
    params = {"scale": scale}
    params.update({f"first_{name}": value for name, value in first.items()})
    params.update({f"second_{name}": value for name, value in second.items()})
    return run_bench(tmp_path, bench, "muldiv_standin.spice", params)


def signed_largest(values):
    return max(values, key=abs)


def test_the_transfer_error_at_one_point_is_the_printed_figure(tmp_path):
    run, figures = static(tmp_path, "transfer.sp", point(4.5e-6, 20e-6, 10e-6, 0.0123))

    # the stand-in's I4 by hand
    i4 = 4.5e-6 * 20e-6 / 10e-6 * 1.0123
    expected = 100 * (i4 * 10e-6 / (4.5e-6 * 20e-6) - 1)

    rows = [POINT.match(line.strip()) for line in run.stdout.splitlines() if line.startswith("point ")]
    assert len(rows) == 25 and all(rows)
    for row in rows:
        assert float(row.group(2)) == pytest.approx(expected if row.group(1) == "22" else 0, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(expected, abs=1e-6)
    assert "divide_error_pct" not in figures


@pytest.mark.parametrize("early, late, worst", [
    (0.003, -0.0031, 0.31),
    (-0.0031, 0.003, 0.31),
    (0.0031, -0.003, 0.31),
    (-0.003, 0.0031, 0.31),
])
def test_the_transfer_error_is_the_greatest_magnitude_over_the_grid(tmp_path, early, late, worst):
    _, figures = static(tmp_path, "transfer.sp", point(2e-6, 1e-6, 10e-6, early), point(10e-6, 20e-6, 10e-6, late))
    assert figures["error_pct"] == pytest.approx(worst, abs=1e-6)


def test_the_transfer_error_skips_the_ramps_between_points(tmp_path):
    # halfway between 2 and 4.5 uA on the geometric ramps
    first = point(3e-6, 1e-6, 10e-6, 0.05)
    second = point(1e-6, 3e-6, 10e-6, 0.05)
    _, figures = static(tmp_path, "transfer.sp", first, second)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)

    # both errors in the raw file
    plots = raw.read(tmp_path / "transfer.raw")
    assert len(plots) == 1
    for plot in plots:
        errors = [100 * (-i4 * i3 / (i1 * i2) - 1)
                  for i1, i2, i3, i4 in zip(plot["i(vin1)"], plot["i(vin2)"], plot["i(vin3)"], plot["i(vout)"])]
        ramps = [k for k, error in zip(plot["v(k)"], errors) if abs(error - 5) < 1e-6]
        assert ramps == pytest.approx([1.5, 9.5])


@pytest.mark.parametrize("first_ibias, second_ibias", [(4e-6, 6e-6), (6e-6, 4e-6)])
def test_the_transfer_error_is_the_greatest_over_ibias(tmp_path, first_ibias, second_ibias):
    first = point(20e-6, 2e-6, 10e-6, -0.004, first_ibias)
    second = point(1e-6, 4.5e-6, 10e-6, 0.002, second_ibias)
    _, figures = static(tmp_path, "divide.sp", first, second)
    assert figures["error_pct"] == pytest.approx(0.4, abs=1e-6)


def test_the_divide_bench_leaves_the_grid_at_5u_to_the_transfer_bench(tmp_path):
    run, figures = static(tmp_path, "divide.sp", point(20e-6, 20e-6, 10e-6, 0.03, 5e-6),
                          point(1e-6, 1e-6, 20e-6, 0.01, 5e-6))
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["divide_error_pct"] == pytest.approx(1.0, abs=1e-6)
    rows = [POINT.match(line.strip()) for line in run.stdout.splitlines() if line.startswith("point ")]
    assert len(rows) == 2 * 35 + 11 and all(rows)


@pytest.mark.parametrize("margin", [0.01, -0.01])
def test_the_transfer_error_against_its_row(tmp_path, margin):
    limit = LIMITS["transfer.error_pct"]["max"]
    _, figures = static(tmp_path, "transfer.sp", point(20e-6, 20e-6, 10e-6, (limit + margin) / 100))
    assert figures["error_pct"] == pytest.approx(limit + margin, abs=1e-6)
    assert (figures["error_pct"] > limit) == (margin > 0)


@pytest.mark.parametrize("grid_error, divide_error", [(0.005, 0.02), (0.02, 0.005)])
def test_the_divide_figure_reads_only_the_divide_points(tmp_path, grid_error, divide_error):
    grid = point(10e-6, 4.5e-6, 10e-6, grid_error)
    divide = point(20e-6, 1e-6, 1e-6, divide_error)
    _, figures = static(tmp_path, "divide.sp", divide, grid)
    assert figures["error_pct"] == pytest.approx(100 * grid_error, abs=1e-6)
    assert figures["divide_error_pct"] == pytest.approx(100 * divide_error, abs=1e-6)

    _, figures = static(tmp_path, "divide.sp", point(1e-6, 1e-6, 20e-6, divide_error))
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["divide_error_pct"] == pytest.approx(100 * divide_error, abs=1e-6)


@pytest.mark.parametrize("at_50u, at_100u", [(0.021, -0.019), (-0.019, 0.021)])
def test_the_divide_figure_reads_the_points_at_large_i3(tmp_path, at_50u, at_100u):
    _, figures = static(tmp_path, "divide.sp", point(20e-6, 20e-6, 50e-6, at_50u),
                        point(20e-6, 20e-6, 100e-6, at_100u))
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["divide_error_pct"] == pytest.approx(2.1, abs=1e-6)


@pytest.mark.parametrize("margin", [0.01, -0.01])
def test_the_divide_error_against_its_row(tmp_path, margin):
    limit = ROWS["divide.divide_error_pct"]["max"]
    _, figures = static(tmp_path, "divide.sp", point(20e-6, 20e-6, 1e-6, (limit + margin) / 100))
    assert figures["divide_error_pct"] == pytest.approx(limit + margin, abs=1e-6)
    assert (figures["divide_error_pct"] > limit) == (margin > 0)


@pytest.mark.parametrize("bench", ["transfer.sp", "divide.sp"])
@pytest.mark.parametrize("standin", ["absent.spice", "mirror_standin.spice"])
def test_the_transfer_benches_without_their_cell_fail(tmp_path, bench, standin):
    run, figures = simulate(tmp_path, bench, standin, {"scale": 0})
    assert run.returncode != 0
    assert "error_pct" not in figures
    assert "divide_error_pct" not in figures


def trimmed(scale, code):
    return (1 + scale) / (0.8 + code / 160)


@pytest.mark.parametrize("scale, near", [(0.03, 37), (-0.05, 24), (0.1, 48), (0.0, 32), (0.3, 63), (-0.25, 0)])
def test_the_trim_search_cancels_a_scale_error(tmp_path, scale, near):
    _, figures = static(tmp_path, "mc.sp", scale=scale)
    best = min(range(64), key=lambda code: abs(trimmed(scale, code) - 1))
    assert best == near
    assert figures["default_trim_pct"] == pytest.approx(100 * scale, abs=1e-6)
    assert figures["trim_code"] == best
    assert figures["trimmed_point_pct"] == pytest.approx(100 * (trimmed(scale, best) - 1), abs=1e-3)


@pytest.mark.parametrize("scale, early, late", [
    (0.03, 0.02, -0.025),
    (0.03, -0.025, 0.02),
    (-0.03, 0.025, -0.02),
    (-0.03, -0.02, 0.025),
])
def test_the_mc_error_is_the_signed_largest_after_the_trim(tmp_path, scale, early, late):
    _, figures = static(tmp_path, "mc.sp", point(1e-6, 1e-6, 10e-6, early), point(20e-6, 20e-6, 10e-6, late), scale)
    code = round(figures["trim_code"])
    assert code == min(range(64), key=lambda candidate: abs(trimmed(scale, candidate) - 1))

    # point 1, the seven between, point 9
    errors = [early, 0, late]
    after = signed_largest([100 * (trimmed(scale, code) * (1 + error) - 1) for error in errors])
    before = signed_largest([100 * (trimmed(scale, 32) * (1 + error) - 1) for error in errors])
    assert figures["error_pct"] == pytest.approx(after, abs=1e-3)
    assert figures["untrimmed_error_pct"] == pytest.approx(before, abs=1e-3)


def supply(tmp_path, bench, **params):
    values = {"first_from": 0, "first_slope": 0, "second_from": 0, "second_slope": 0,
              "bias_gain": 0, "input_gain": 0, "bow": 0, "bump": 0, "bump_ibias": 0}
    values.update(params)
    return run_bench(tmp_path, bench, "muldiv_standin_supply.spice", values)[1]


def line_sensitivity(first_from, first_slope, second_from, second_slope):
    def i4(vdd):
        return (1 + first_slope * min(max(vdd - first_from, 0), 0.1)
                + second_slope * min(max(vdd - second_from, 0), 0.1))

    supplies = [2.7 + 0.1 * step for step in range(10)]
    return max(abs(i4(high) - i4(low)) / (high - low) / (0.5 * (i4(high) + i4(low))) * 100
               for low, high in zip(supplies, supplies[1:]))


@pytest.mark.parametrize("first_from, first_slope, second_from, second_slope", [
    (2.9, 0.02, 3.3, -0.03),
    (2.9, -0.03, 3.3, 0.02),
    (2.7, 0.025, 3.5, -0.02),
    (2.7, -0.02, 3.5, 0.025),
])
def test_the_line_figure_is_the_steepest_step(tmp_path, first_from, first_slope, second_from, second_slope):
    figures = supply(tmp_path, "line.sp", first_from=first_from, first_slope=first_slope,
                     second_from=second_from, second_slope=second_slope)
    expected = line_sensitivity(first_from, first_slope, second_from, second_slope)
    assert expected == pytest.approx(100 * max(abs(first_slope), abs(second_slope)), rel=0.01)
    assert figures["sens_pct_per_v"] == pytest.approx(expected, rel=1e-5)


def test_the_line_figure_just_past_its_row(tmp_path):
    limit = LIMITS["line.sens_pct_per_v"]["max"]
    slope = (limit + 0.01) / 100
    figures = supply(tmp_path, "line.sp", first_from=3.1, first_slope=slope)
    assert figures["sens_pct_per_v"] == pytest.approx(line_sensitivity(3.1, slope, 0, 0), rel=1e-5)
    assert figures["sens_pct_per_v"] > limit


def quiescent(ibias, bias_gain, input_gain, bow, bump=0, bump_ibias=0):
    def drawn(level):
        extra = bump if math.isclose(ibias, bump_ibias) else 0
        return ibias * (1 + bias_gain) + 3 * level * (1 + input_gain) + bow * (level / 20e-6) ** 2 + extra

    return 1e6 * (20 * drawn(1e-6) - drawn(20e-6)) / 19


# Compare supply currents within 0.02 uA, because at the default reltol the solver leaves about
# 0.006 uA of the bow's square in the extrapolated figure.
def test_the_bias_figure_is_the_extrapolated_supply_current(tmp_path):
    figures = supply(tmp_path, "bias.sp", bias_gain=8, input_gain=0.5, bow=2e-6)

    # by hand at 6 uA
    assert quiescent(6e-6, 8, 0.5, 2e-6) == pytest.approx(54 - 0.1, abs=1e-9)
    assert figures["iq_6u"] == pytest.approx(53.9, abs=0.02)
    assert figures["iq_4u"] == pytest.approx(quiescent(4e-6, 8, 0.5, 2e-6), abs=0.02)
    assert figures["iq_5u"] == pytest.approx(quiescent(5e-6, 8, 0.5, 2e-6), abs=0.02)
    assert figures["iq_ua"] == pytest.approx(53.9, abs=0.02)


@pytest.mark.parametrize("bump, bump_ibias, worst", [
    (20e-6, 4e-6, 4e-6),
    (10e-6, 5e-6, 5e-6),
    (3e-6, 5e-6, 6e-6),
    (3e-6, 6e-6, 6e-6),
])
def test_the_bias_figure_is_the_worst_ibias(tmp_path, bump, bump_ibias, worst):
    figures = supply(tmp_path, "bias.sp", bias_gain=8, input_gain=0.5, bump=bump, bump_ibias=bump_ibias)
    expected = {ibias: quiescent(ibias, 8, 0.5, 0, bump, bump_ibias) for ibias in (4e-6, 5e-6, 6e-6)}
    assert max(expected, key=expected.get) == worst
    assert figures["iq_ua"] == pytest.approx(expected[worst], abs=0.02)


def test_the_bias_figure_just_past_its_row(tmp_path):
    limit = LIMITS["bias.iq_ua"]["max"]
    gain = (limit + 0.01) / 6 - 1
    figures = supply(tmp_path, "bias.sp", bias_gain=gain, input_gain=0.5)
    assert figures["iq_ua"] == pytest.approx(limit + 0.01, abs=0.005)
    assert figures["iq_ua"] > limit


POLE_RESISTANCE = 10e3
POLE_CAPACITANCE = 1.5915e-12


def pole(tmp_path, slow=1, slow_ibias=0, slow_level=0):
    params = {"pole_resistance": POLE_RESISTANCE, "pole_capacitance": POLE_CAPACITANCE,
              "slow": slow, "slow_ibias": slow_ibias, "slow_level": slow_level}
    return run_bench(tmp_path, "ac.sp", "muldiv_standin_pole.spice", params)[1]


def test_the_bandwidth_is_the_put_in_pole(tmp_path):
    figures = pole(tmp_path)
    expected = 1 / (2 * math.pi * POLE_RESISTANCE * POLE_CAPACITANCE) / 1e6
    assert figures["bw_mhz"] == pytest.approx(expected, rel=0.02)
    assert figures["bw_low_mhz"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("slow_ibias, slow_level", [(4e-6, 10e-6), (6e-6, 10e-6), (4e-6, 1e-6), (6e-6, 1e-6)])
def test_the_bandwidth_is_the_least_over_ibias(tmp_path, slow_ibias, slow_level):
    figures = pole(tmp_path, 2, slow_ibias, slow_level)
    fast = 1 / (2 * math.pi * POLE_RESISTANCE * POLE_CAPACITANCE) / 1e6
    slow_figure, fast_figure = ("bw_mhz", "bw_low_mhz") if slow_level == 10e-6 else ("bw_low_mhz", "bw_mhz")
    assert figures[slow_figure] == pytest.approx(fast / 2, rel=0.02)
    assert figures[fast_figure] == pytest.approx(fast, rel=0.02)


# Read overshoots within 1 %, because the 5 ns time step and edge shift the section's 5 MHz
# ringing by about 0.3 % of the overshoot.
def ringing(tmp_path, rise, fall, ring_ibias=0, ring_i3=0, ring_after=0):
    params = {"rise": rise, "fall": fall, "ring_frequency": 5e6, "ring_ibias": ring_ibias, "ring_i3": ring_i3,
              "ring_after": ring_after}
    return run_bench(tmp_path, "step.sp", "muldiv_standin_ringing.spice", params)[1]


# At I3 = 10 uA only cases 0, 2 to 9 and 12 ring, where I4 rises on the first edge and falls on
# the second. At I3 = 20 uA only the falling first edge of case 10 and the rising second edge of
# case 11 ring.
@pytest.mark.parametrize("rise, fall, ring_i3", [
    (0.15, 0.05, 10e-6),
    (0.05, 0.15, 10e-6),
    (0.15, 0.05, 20e-6),
    (0.05, 0.15, 20e-6),
])
def test_the_overshoot_is_the_greatest_over_both_edges(tmp_path, rise, fall, ring_i3):
    assert ringing(tmp_path, rise, fall, ring_i3=ring_i3)["overshoot_pct"] == pytest.approx(15, rel=0.01)


@pytest.mark.parametrize("ring_ibias", [4e-6, 6e-6])
def test_the_overshoot_is_the_greatest_over_ibias(tmp_path, ring_ibias):
    assert ringing(tmp_path, 0.12, 0.08, ring_ibias)["overshoot_pct"] == pytest.approx(12, rel=0.01)


# Case 12, the step of I1 from zero, holds its low level from 18 us, 36 holds of 0.5 us.
@pytest.mark.parametrize("rise, fall", [(0.15, 0.05), (0.05, 0.15)])
def test_the_overshoot_counts_the_step_from_zero(tmp_path, rise, fall):
    assert ringing(tmp_path, rise, fall, ring_after=18e-6)["overshoot_pct"] == pytest.approx(15, rel=0.01)


def test_the_overshoot_after_the_sequence_is_none(tmp_path):
    assert ringing(tmp_path, 0.15, 0.05, ring_after=20e-6)["overshoot_pct"] < 0.1


def test_the_overshoot_just_past_its_row(tmp_path):
    limit = LIMITS["step.overshoot_pct"]["max"]
    figures = ringing(tmp_path, 0.05, (limit + 0.3) / 100)
    assert figures["overshoot_pct"] == pytest.approx(limit + 0.3, rel=0.01)
    assert figures["overshoot_pct"] > limit


@pytest.mark.parametrize("low_i1, low_i2", [(0.04, -0.07), (-0.07, 0.04), (0.07, -0.04), (-0.04, 0.07)])
def test_the_wide_error_is_the_greatest_magnitude_over_both_sweeps(tmp_path, low_i1, low_i2):
    first = point(50e-9, 10e-6, 10e-6, low_i1)
    second = point(10e-6, 200e-9, 10e-6, low_i2)
    _, figures = static(tmp_path, "wide.sp", first, second)
    assert figures["error_pct"] == pytest.approx(7, abs=1e-6)


def powerup(tmp_path, on_peak=0, late_peak=0, settle_error=0):
    params = {"on_peak": on_peak, "late_peak": late_peak, "settle_error": settle_error}
    return run_bench(tmp_path, "powerup.sp", "muldiv_standin_powerup.spice", params)


# Each pulse is read on its flat top and scaled by the greatest IBIAS, 6 uA. The late pulse
# rides on the 10 uA that I4 carries once I3 has arrived.
@pytest.mark.parametrize("on_peak, late_peak, worst", [(500e-6, 300e-6, 600), (300e-6, 500e-6, 610)])
def test_the_powerup_peak_is_the_greatest_over_both_cases(tmp_path, on_peak, late_peak, worst):
    _, figures = powerup(tmp_path, on_peak, late_peak)
    assert figures["peak_i4_ua"] == pytest.approx(worst, rel=0.01)
    assert figures["settled_error_pct"] == pytest.approx(0, abs=1e-6)


def test_the_powerup_peak_just_past_its_row(tmp_path):
    limit = [row for row in tomllib.loads((ROOT / "signoff" / "muldiv.toml").read_text())["spec"]
             if row["name"] == "powerup_peak"][0]["max"]
    _, figures = powerup(tmp_path, on_peak=(limit + 5) * 1e-6 / 1.2)
    assert figures["peak_i4_ua"] == pytest.approx(limit + 5, rel=1e-3)
    assert figures["peak_i4_ua"] > limit


def test_the_powerup_reads_the_output_after_i3(tmp_path):
    run, figures = powerup(tmp_path, settle_error=-0.012)
    assert figures["settled_error_pct"] == pytest.approx(-1.2, abs=1e-6)
    plots = raw.read(tmp_path / "pins.raw")
    assert len(plots) == 6
    assert pins.least(plots, after=2e-6).value == pytest.approx(3.3 - 1.3, abs=1e-9)


def test_the_powerup_bench_without_its_cell_fails(tmp_path):
    run, figures = simulate(tmp_path, "powerup.sp", "absent.spice", {"on_peak": 0, "late_peak": 0, "settle_error": 0})
    assert run.returncode != 0
    assert "peak_i4_ua" not in figures
