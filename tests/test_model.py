import numpy as np
import pytest

import model
from measure import MeasureError


def line(f06, kvco):
    return lambda vctrl: f06 + kvco * (vctrl - 0.6)


# gain step

def test_counts_at_the_target():
    assert model.gain_counts(line(8e9, 410e6), 250e6) == (8108, 8192, 8275)


def test_counts_scale_with_the_reference():
    # 82 MHz over 7.84 GHz is 1.046 % at 245 MHz
    assert model.gain_counts(line(7.84e9, 410e6), 245e6) == (8106, 8192, 8277)
    assert model.gain_counts(line(8e9, 410e6), 255e6)[1] == 8031


def test_count_offset_moves_the_far_counts_apart():
    assert model.gain_counts(line(8e9, 410e6), 250e6, 2) == (8106, 8192, 8277)
    assert model.gain_counts(line(8e9, 410e6), 250e6, -2) == (8110, 8192, 8273)


def test_counts_need_a_frequency():
    with pytest.raises(MeasureError):
        model.gain_counts(lambda vctrl: float("nan"), 250e6)
    with pytest.raises(MeasureError):
        model.gain_counts(lambda vctrl: -1.0, 250e6)


def test_icp_of_the_nominal_slope():
    assert model.icp_code((8108, 8192, 8275)) == 6


def test_icp_takes_the_lower_segment_when_fast():
    # 93 counts below 0.6 V and 108 above
    assert model.icp_code((8100, 8193, 8301)) == 4
    assert model.icp_code((8100, 8192, 8300)) == 1


def test_icp_of_a_slope_half_as_steep():
    assert model.icp_code((8150, 8192, 8234)) == 15
    assert model.icp_code((8192 - 83, 8192, 8192 + 83)) == 6
    assert model.icp_code((8192 - 166, 8192, 8192 + 166)) == 0


def test_icp_needs_rising_counts():
    with pytest.raises(MeasureError):
        model.icp_code((8300, 8192, 8100))
    with pytest.raises(MeasureError):
        model.icp_code((8108, 8192))


# worst case

def case(bandwidth, margin):
    return model.Case(0.6, 250e6, 0, 6, 4e8, 2.5e-4, bandwidth, margin)


def test_worst_bandwidth_is_farthest_from_5_mhz_in_both_orders():
    low, high = case(4.2e6, 60), case(5.5e6, 60)
    assert model.worst_bandwidth([low, high]) is low
    assert model.worst_bandwidth([high, low]) is low
    low, high = case(4.8e6, 60), case(5.9e6, 60)
    assert model.worst_bandwidth([low, high]) is high
    assert model.worst_bandwidth([high, low]) is high


def test_worst_margin_is_the_least_in_both_orders():
    small, large = case(5e6, 58), case(5e6, 66)
    assert model.worst_margin([small, large]) is small
    assert model.worst_margin([large, small]) is small


def test_worst_needs_cases():
    with pytest.raises(MeasureError):
        model.worst_margin([])
    with pytest.raises(MeasureError):
        model.worst_bandwidth([case(float("nan"), 60)])


# lock time

def decay(release=1e-6, start=100e-12, tau=200e-9, settled=2e-12, stop=10e-6):
    time = np.arange(0, stop, 4e-9)
    error = np.where(time < release, start, settled + start * np.exp(-(time - release) / tau))
    return time, error


def test_lock_time_of_a_decay():
    time, error = decay()
    crossing = 200e-9 * np.log(10)
    lock, settled = model.lock_time(time, error, 1e-6, 1.1e-6)
    assert settled == pytest.approx(2e-12, abs=1e-15)
    assert lock == pytest.approx(crossing, abs=4e-9)


def test_lock_time_takes_the_later_locked_flag():
    time, error = decay()
    assert model.lock_time(time, error, 1e-6, 3e-6)[0] == pytest.approx(2e-6)


def test_lock_time_of_a_negative_error():
    time, error = decay(start=-100e-12, settled=-2e-12)
    assert model.lock_time(time, error, 1e-6, 1.1e-6)[0] == pytest.approx(200e-9 * np.log(10), abs=4e-9)


def test_lock_time_needs_the_flag_and_data():
    time, error = decay()
    with pytest.raises(MeasureError):
        model.lock_time(time, error, 1e-6, None)
    with pytest.raises(MeasureError):
        model.lock_time(time[:10], error[:10], 1e-6, 1.1e-6)
    error[50] = np.nan
    with pytest.raises(MeasureError):
        model.lock_time(time, error, 1e-6, 1.1e-6)


# code error

def test_code_error_is_a_magnitude():
    assert model.code_error(14, 14) == 0
    assert model.code_error(15, 14) == 1
    assert model.code_error(13, 14) == 1
    assert model.code_error(10, 14) == 4


def test_code_error_needs_codes():
    for chosen in (None, 32, -1, 13.5):
        with pytest.raises(MeasureError):
            model.code_error(chosen, 14)


# step error

def step_response(step=100e-12, scale=1.0, offset=0.0, edges=51):
    time = np.arange(edges) * 4e-9
    ring = 0.7 * np.exp(-time / 15e-9) * np.cos(2 * np.pi * time / 150e-9)
    error = offset + step * scale * (0.3 * np.exp(-time / 150e-9) + ring)
    return time, error


def test_step_error_of_equal_trajectories_from_different_offsets():
    time, transistors = step_response(offset=3e-12)
    _, model_errors = step_response(offset=-1e-12)
    share, settled = model.step_error(time, transistors, model_errors, -1e-12, 100e-12)
    assert share == pytest.approx(0, abs=0.01)
    assert settled == pytest.approx(3e-12, abs=0.01e-12)


def test_step_error_of_a_larger_response_in_both_orders():
    time, small = step_response()
    _, large = step_response(scale=1.1)
    first = model.step_error(time, large, small, 0.0, 100e-12)[0]
    second = model.step_error(time, small, large, 0.0, 100e-12)[0]
    assert 7 < first <= 10
    assert second == pytest.approx(first, rel=1e-9)


def test_step_error_of_a_response_twice_as_large():
    time, single = step_response()
    _, double = step_response(scale=2)
    assert 70 < model.step_error(time, double, single, 0.0, 100e-12)[0] <= 100


def test_step_error_needs_a_step_and_edges():
    time, error = step_response()
    with pytest.raises(MeasureError):
        model.step_error(time, error, error, 0.0, 0)
    with pytest.raises(MeasureError):
        model.step_error(time[:5], error[:5], error[:5], 0.0, 100e-12)
    with pytest.raises(MeasureError):
        model.step_error(time, error, error, float("nan"), 100e-12)
    broken = error.copy()
    broken[3] = np.inf
    with pytest.raises(MeasureError):
        model.step_error(time, broken, error, 0.0, 100e-12)
