import numpy as np
import pytest

from measure import MeasureError, crossings
from pfd import level, overlap, pulses, reference_wave, segment_cycles, skew, width_difference, worst

TIME = np.linspace(0, 20e-9, 20001)


def square(high_from, high_to):
    values = np.zeros_like(TIME)
    for start, stop in zip(high_from, high_to):
        values[(TIME >= start) & (TIME < stop)] = 1.2
    return values


def test_level_reads_a_held_high_and_low():
    samples = np.array([5e-9, 9e-9, 13e-9])
    assert level(TIME, np.full_like(TIME, 1.2), samples, 0.6) == 1
    assert level(TIME, np.zeros_like(TIME), samples, 0.6) == 0


def test_level_that_toggles_fails():
    values = square([4e-9, 12e-9], [8e-9, 16e-9])
    with pytest.raises(MeasureError):
        level(TIME, values, np.array([5e-9, 9e-9, 13e-9]), 0.6)


def test_level_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        level(TIME, np.zeros_like(TIME), np.array([25e-9]), 0.6)
    with pytest.raises(MeasureError):
        level(TIME, np.zeros_like(TIME), np.array([]), 0.6)
    with pytest.raises(MeasureError):
        level(TIME[::-1], np.zeros_like(TIME), np.array([5e-9]), 0.6)


def test_pulses_pair_each_rise_with_the_next_fall():
    rises = np.array([1e-9, 5e-9, 9e-9])
    falls = np.array([0.5e-9, 1.2e-9, 5.3e-9])
    assert pulses(rises, falls, 2e-9).tolist() == [[5e-9, 5.3e-9]]
    with pytest.raises(MeasureError):
        pulses(rises, falls, 6e-9)


def test_overlap_of_offset_pulses():
    up = np.array([[1.00e-9, 1.15e-9], [5.00e-9, 5.15e-9]])
    down = np.array([[1.02e-9, 1.16e-9], [5.02e-9, 5.16e-9]])
    assert overlap(up, down) == pytest.approx(130e-12)
    assert overlap(down, up) == pytest.approx(130e-12)


def test_pulses_that_never_meet_fail():
    up = np.array([[1.0e-9, 1.1e-9]])
    down = np.array([[1.2e-9, 1.3e-9]])
    with pytest.raises(MeasureError):
        overlap(up, down)
    with pytest.raises(MeasureError):
        overlap(np.empty((0, 2)), down)


def test_skew_keeps_its_sign():
    first = np.array([1.010e-9, 5.010e-9])
    second = np.array([1.000e-9, 5.000e-9, 9.000e-9])
    assert skew(first, second) == pytest.approx(10e-12)
    assert skew(second[:2], first) == pytest.approx(-10e-12)
    with pytest.raises(MeasureError):
        skew(np.array([]), second)


def test_worst_keeps_the_larger_magnitude_in_either_order():
    assert worst(-12e-12, 5e-12) == -12e-12
    assert worst(5e-12, -12e-12) == -12e-12
    assert worst(3e-12, 7e-12) == 7e-12
    assert worst(7e-12, 3e-12) == 7e-12
    with pytest.raises(MeasureError):
        worst()


def test_reference_wave_places_each_edge_ahead_of_its_feedback_edge():
    wave = reference_wave([10e-9, 14e-9], [0.0, -300e-12], 1.2, 2e-12)
    numbers = [float(word) for word in wave[len("pwl("):-1].split()]
    time, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    rises = crossings(time, values, 0.6, "rise")
    # a feedback edge 300 ps early needs the reference 300 ps later, and the pin delay is taken off
    assert rises == pytest.approx([10e-9 - 2e-12, 14.3e-9 - 2e-12], abs=1e-16)
    assert crossings(time, values, 0.6, "fall") == pytest.approx(rises + 2e-9, abs=1e-16)


def test_reference_wave_fails_on_bad_edges():
    with pytest.raises(MeasureError):
        reference_wave([10e-9, 14e-9], [0.0], 1.2, 0.0)
    with pytest.raises(MeasureError):
        reference_wave([10e-9, 14e-9], [0.0, 3e-9], 1.2, 0.0)
    with pytest.raises(MeasureError):
        reference_wave([], [], 1.2, 0.0)


def test_width_difference_keeps_its_sign():
    up = np.array([[1.00e-9, 1.16e-9], [5.00e-9, 5.16e-9]])
    down = np.array([[1.02e-9, 1.15e-9], [5.02e-9, 5.15e-9]])
    assert width_difference(up, down) == pytest.approx(30e-12)
    assert width_difference(down, up) == pytest.approx(-30e-12)


def test_width_difference_of_bad_pulses_fails():
    with pytest.raises(MeasureError):
        width_difference(np.empty((0, 2)), np.array([[1e-9, 2e-9]]))
    with pytest.raises(MeasureError):
        width_difference(np.array([[2e-9, 1e-9]]), np.array([[1e-9, 2e-9]]))


def test_segment_cycles_leave_out_each_segment_s_settling_cycle():
    assert segment_cycles(0, cycles=3, settling=1) == (1, 2)
    assert segment_cycles(1, cycles=3, settling=1) == (4, 5)
    assert segment_cycles(4, cycles=3, settling=1) == (13, 14)
    assert segment_cycles(2, cycles=2, settling=1) == (5, 5)
    assert segment_cycles(0, cycles=3, settling=0) == (0, 2)


def test_segment_without_a_cycle_after_the_settling_fails():
    with pytest.raises(MeasureError):
        segment_cycles(0, cycles=1, settling=1)
