# ------------------------------------------------------------------
# test_noise_budget.py   known answers for the noise budget
# ------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import noise_budget as budget  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def exact(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0.0)


# ------------------------------------------------------------------
# Band integration
# ------------------------------------------------------------------

def test_white_psd_over_a_band():
    frequency = [1e3, 1e5, 1e7, 1e9]
    psd = [4e-20] * 4
    assert budget.integrate_psd(frequency, psd, 2e3, 5e8) == exact(4e-20 * (5e8 - 2e3))


def test_flicker_psd_over_a_band():
    frequency = [1e3, 1e4, 1e5, 1e6]
    psd = [1e-12 / f for f in frequency]
    assert budget.integrate_psd(frequency, psd, 1e3, 1e6) == exact(1e-12 * math.log(1e3))


def test_band_outside_the_table_fails():
    with pytest.raises(budget.BudgetError):
        budget.integrate_psd([1e3, 1e6], [1.0, 1.0], 1e2, 1e5)


def test_empty_band_fails():
    with pytest.raises(budget.BudgetError):
        budget.integrate_psd([1e3, 1e6], [1.0, 1.0], 1e5, 1e4)


# ------------------------------------------------------------------
# Loop and line filters
# ------------------------------------------------------------------

def test_highpass_at_its_corner_and_far_from_it():
    assert budget.loop_highpass(4e6, 4e6) == exact(0.5)
    assert budget.loop_highpass(4e4, 4e6) == exact(1e-4, rel=1e-3)
    assert budget.loop_highpass(4e9, 4e6) == exact(1.0, rel=1e-5)


def test_white_noise_through_the_highpass():
    corner, top, white = 4e6, 1e9, 3e-20
    grid = budget.log_grid(1e3, top, 200)
    psd = [white * budget.loop_highpass(f, corner) for f in grid]
    expected = white * ((top - 1e3) - corner * (math.atan(top / corner) - math.atan(1e3 / corner)))
    assert budget.integrate_psd(grid, psd, 1e3, top) == exact(expected, rel=1e-3)


def test_line_average_is_coherent_low_and_null_at_the_transit():
    assert budget.line_average(1e3, 16, 312.5e-12) == exact(1.0, rel=1e-6)
    assert budget.line_average(200e6, 16, 312.5e-12) == pytest.approx(0.0, abs=1e-12)
    assert budget.line_average(100e6, 16, 312.5e-12) < 0.45


def test_band_step_edge():
    assert budget.band_step(0.999e6, 1e6) == 0.0
    assert budget.band_step(1e6, 1e6) == 1.0


# ------------------------------------------------------------------
# Noise to timing
# ------------------------------------------------------------------

def rectangle(height, width, step=1e-12):
    times = [-width / 2 - step, -width / 2] + [-width / 2 + k * step for k in range(1, int(width / step))]
    times += [width / 2, width / 2 + step]
    values = [0.0] + [height] * (len(times) - 2) + [0.0]
    return times, values


def test_white_isf_variance_of_a_rectangle():
    # sigma^2 = S/2 h^2 w with one-sided S
    times, values = [0.0, 0.0, 200e-12, 200e-12], [0.0, 2e4, 2e4, 0.0]
    assert budget.white_isf_variance(1e-22, times, values) == exact(0.5 * 1e-22 * 4e8 * 200e-12)


def test_isf_transform_at_zero_is_the_area():
    times, values = [-100e-12, 0.0, 100e-12], [0.0, 3e4, 0.0]
    assert budget.isf_transform(times, values, 1.0) == exact((3e4 * 100e-12) ** 2, rel=1e-6)


def test_frequency_and_time_forms_agree_for_white_noise():
    times, values = rectangle(2e4, 300e-12, step=10e-12)
    white = 1e-22
    grid, psd = budget.charge_timing_psd([1e3, 1e12], [white, white], times, values, 1e3, 1e12)
    in_frequency = budget.integrate_psd(grid, psd, 1e3, 1e12)
    in_time = budget.white_isf_variance(white, times, values)
    assert in_frequency == exact(in_time, rel=0.03)


def test_sign_of_the_sensitivity_does_not_change_the_variance():
    times = [-50e-12, 0.0, 50e-12]
    assert budget.isf_transform(times, [0.0, -1e4, 0.0], 2e9) == exact(budget.isf_transform(times, [0.0, 1e4, 0.0], 2e9))


def test_voltage_to_timing_through_a_slope():
    grid, psd = budget.voltage_timing_psd([1e3, 1e9], [1e-16, 1e-16], 2e9, 1e3, 1e9)
    assert psd[0] == exact(1e-16 / 4e18)


# ------------------------------------------------------------------
# Accumulation
# ------------------------------------------------------------------

def test_sixteen_independent_stages_double_twice():
    assert budget.accumulate(0.5e-12, 16, coherent=False) == exact(2e-12)


def test_sixteen_coherent_stages():
    assert budget.accumulate(0.5e-12, 16, coherent=True) == exact(8e-12)


def test_root_sum_square_of_three_and_four():
    assert budget.root_sum_square([3.0, 4.0]) == exact(5.0)
    assert budget.root_sum_square([4.0, 3.0]) == exact(5.0)


def test_no_stage_fails():
    with pytest.raises(budget.BudgetError):
        budget.accumulate(1e-12, 0, coherent=False)


# ------------------------------------------------------------------
# ngspice noise tables
# ------------------------------------------------------------------

def test_device_noise_skips_the_parts():
    columns = budget.read_noise_raw(os.path.join(CASES, "noise_two_devices.spectrum"))
    devices = budget.device_noise(columns)
    assert sorted(devices) == ["rload", "x1.xm_a.msky130_fd_pr__nfet_01v8", "x1.xm_b.msky130_fd_pr__pfet_01v8"]


def test_node_current_divides_by_the_transimpedance():
    columns = budget.read_noise_raw(os.path.join(CASES, "noise_two_devices.spectrum"))
    frequency, psd, picked = budget.node_current_psd(columns, lambda path: path.startswith("x1.xm_a"))
    assert picked == ["x1.xm_a.msky130_fd_pr__nfet_01v8"]
    assert frequency == [1e3, 1e6, 1e9]
    assert psd[0] == exact((4e-8 / 1e4) ** 2, rel=1e-9)
    assert psd[2] == exact((1e-8 / 1e3) ** 2, rel=1e-9)


def test_missing_table_fails():
    with pytest.raises(budget.BudgetError):
        budget.read_noise_raw(os.path.join(CASES, "no_such_noise.spectrum"))


def test_truncated_table_fails():
    with pytest.raises(budget.BudgetError):
        budget.read_noise_raw(os.path.join(CASES, "noise_truncated.spectrum"))


def test_devices_that_do_not_sum_to_the_total_fail():
    columns = budget.read_noise_raw(os.path.join(CASES, "noise_two_devices.spectrum"))
    columns["onoise_spectrum"] = [2 * value for value in columns["onoise_spectrum"]]
    with pytest.raises(budget.BudgetError):
        budget.device_noise(columns)


def test_no_chosen_device_fails():
    columns = budget.read_noise_raw(os.path.join(CASES, "noise_two_devices.spectrum"))
    with pytest.raises(budget.BudgetError):
        budget.node_current_psd(columns, lambda path: path.startswith("x9."))
