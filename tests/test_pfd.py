import numpy as np
import pytest

from measure import MeasureError
from pfd import level, overlap, pulses, skew, worst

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
