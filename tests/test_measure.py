import numpy as np
import pytest

from measure import (
    MeasureError,
    average,
    crossings,
    cycle_ratio,
    frequency,
    mean_magnitude,
    phase_errors,
    wander,
    window,
)


def square(frequency_hz, stop, delay=0.0, points_per_cycle=200):
    time = np.linspace(0, stop, int(stop * frequency_hz * points_per_cycle) + 1)
    return time, 0.6 + 0.6 * np.tanh(20 * np.sin(2 * np.pi * frequency_hz * (time - delay)))


def test_crossings_of_a_sine_rise_and_fall():
    time = np.linspace(0.13e-12, 3.9e-9, 39001)
    values = np.sin(2 * np.pi * 1e9 * time)
    rising = crossings(time, values, 0.0, "rise")
    falling = crossings(time, values, 0.0, "fall")
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-14)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=1e-14)


def test_crossing_level_is_respected():
    time = np.linspace(0, 1e-9, 1001)
    ramp = time / 1e-9
    assert crossings(time, ramp, 0.25, "rise") == pytest.approx([0.25e-9], rel=1e-9)
    assert crossings(time, ramp, 0.75, "rise") == pytest.approx([0.75e-9], rel=1e-9)


def test_frequency_of_known_square():
    time, values = square(8e9, 5e-9)
    assert frequency(crossings(time, values, 0.6)) == pytest.approx(8e9, rel=1e-6)


def test_window_keeps_edges_inside():
    assert list(window([1.0, 2.0, 3.0, 4.0], 2.0, 3.5)) == [2.0, 3.0]
    assert list(window([1.0, 2.0, 3.0], 2.5)) == [3.0]


def test_phase_error_sign_follows_feedback_lag():
    ref = np.arange(10) * 4e-9 + 1e-9
    late = phase_errors(ref, ref + 20e-12)
    early = phase_errors(ref, ref - 35e-12)
    assert late == pytest.approx(np.full(10, 20e-12), abs=1e-18)
    assert early == pytest.approx(np.full(10, -35e-12), abs=1e-18)


def test_phase_error_from_waveforms():
    ref_time, ref_wave = square(250e6, 40e-9, delay=1e-9)
    fb_time, fb_wave = square(250e6, 40e-9, delay=1e-9 + 15e-12)
    errors = phase_errors(crossings(ref_time, ref_wave, 0.6), crossings(fb_time, fb_wave, 0.6))
    assert errors == pytest.approx(np.full(errors.size, 15e-12), abs=0.5e-12)


def test_phase_error_refuses_an_unlocked_pair():
    ref = np.arange(10) * 4e-9
    with pytest.raises(MeasureError):
        phase_errors(ref, ref[:3] + 1e-12)


def test_wander_and_mean_magnitude():
    errors = np.array([3e-12, -1e-12, 2e-12, -2e-12])
    assert wander(errors) == pytest.approx(5e-12)
    assert wander(errors[::-1]) == pytest.approx(5e-12)
    assert mean_magnitude(errors) == pytest.approx(2e-12)
    assert mean_magnitude(-errors) == pytest.approx(2e-12)


def test_cycle_ratio_counts_fast_edges():
    slow = np.arange(11) * 4e-9
    fast = np.arange(0, 40e-9, 0.125e-9) + 0.01e-9
    assert cycle_ratio(fast, slow) == pytest.approx(32)
    assert cycle_ratio(fast[::2], slow) == pytest.approx(16)


def test_cycle_ratio_catches_a_missing_edge():
    slow = np.arange(11) * 4e-9
    fast = np.delete(np.arange(0, 40e-9, 0.125e-9) + 0.01e-9, 100)
    assert cycle_ratio(fast, slow) == pytest.approx(31.9)


def test_average_of_known_waveforms():
    time = np.linspace(0, 1e-6, 10001)
    assert average(time, np.full(time.size, 3.0), 0.2e-6, 0.8e-6) == pytest.approx(3.0)
    assert average(time, time / 1e-6, 0.0, 1e-6) == pytest.approx(0.5)
    assert average(time, time / 1e-6, 0.5e-6, 1e-6) == pytest.approx(0.75)


@pytest.mark.parametrize(
    "time, values",
    [
        ([], []),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ],
)
def test_garbled_waveforms_fail(time, values):
    with pytest.raises(MeasureError):
        crossings(time, values, 0.5)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        frequency([1e-9])
    with pytest.raises(MeasureError):
        wander([1e-12])
    with pytest.raises(MeasureError):
        cycle_ratio([1.0, 2.0], [0.5])
    with pytest.raises(MeasureError):
        average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
