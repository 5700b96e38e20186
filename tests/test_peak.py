import numpy as np
import pytest

import peak
from measure import MeasureError


def test_sample_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 30.0])
    assert peak.sample(time, values, [0.5, 1.5]) == pytest.approx([5.0, 20.0])


def test_sample_fails_outside_or_garbled():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        peak.sample(time, np.array([0.0, 1.0, 2.0]), [3.0])
    with pytest.raises(MeasureError):
        peak.sample(time, np.array([0.0, np.nan, 2.0]), [0.5])


def test_crossing_of_known_line():
    amplitudes = np.array([0.6, 0.7, 0.8, 0.9])
    differences = 0.9 * (amplitudes - 0.72)
    assert peak.crossing_amplitude(amplitudes, differences) == pytest.approx(0.72, abs=1e-9)


def test_crossing_refuses_a_falling_difference():
    amplitudes = np.array([0.6, 0.7, 0.8])
    with pytest.raises(MeasureError):
        peak.crossing_amplitude(amplitudes, -(amplitudes - 0.72))


def test_crossing_refuses_no_crossing_or_two():
    amplitudes = np.array([0.6, 0.7, 0.8, 0.9])
    with pytest.raises(MeasureError):
        peak.crossing_amplitude(amplitudes, amplitudes - 0.5)
    with pytest.raises(MeasureError):
        peak.crossing_amplitude(amplitudes, np.array([-1.0, 1.0, -1.0, 1.0]))
    with pytest.raises(MeasureError):
        peak.crossing_amplitude(amplitudes[:1], np.array([-1.0]))


def decay(start_value, final, tau, step=0.0, stop=200e-9):
    """An exponential step from start_value toward final from step on, densely sampled."""
    time = np.linspace(0.0, stop, 200001)
    after = np.clip(time - step, 0.0, None)
    return time, final + (start_value - final) * np.exp(-after / tau)


def settled(time, values, step=0.0, stop=200e-9):
    instants = peak.decisions(step, stop)
    return peak.settle_time(instants, peak.sample(time, values, instants), step, 1e-3)


def test_settle_time_of_known_decay():
    # 25 mV with 15 ns falls under 1 mV after 15 ns x ln 25 = 48.3 ns; the decisions sit at
    # 7.9, 23.9, 39.9 and 55.9 ns, and at 39.9 ns 1.75 mV is left, so 55.9 ns is the first inside
    time, values = decay(0.925, 0.9, 15e-9)
    assert settled(time, values) == pytest.approx(55.9e-9, abs=1e-12)


def test_settle_time_is_the_same_for_a_rising_step():
    time, values = decay(0.9, 0.925, 15e-9)
    assert settled(time, values) == pytest.approx(55.9e-9, abs=1e-12)


def test_settle_time_counts_from_the_step():
    # a step at 100 ns crosses 1 mV at 148.3 ns, and the next decision is at 151.9 ns
    time, values = decay(0.925, 0.9, 15e-9, step=100e-9, stop=300e-9)
    assert settled(time, values, step=100e-9, stop=300e-9) == pytest.approx(51.9e-9, abs=1e-12)


def test_settle_time_of_slow_and_fast_decays():
    # 30 ns x ln 25 = 96.6 ns, next decision 103.9 ns; 5 ns x ln 25 = 16.1 ns, next decision 23.9 ns
    slow = settled(*decay(0.925, 0.9, 30e-9))
    fast = settled(*decay(0.925, 0.9, 5e-9))
    assert slow == pytest.approx(103.9e-9, abs=1e-12)
    assert fast == pytest.approx(23.9e-9, abs=1e-12)
    assert max(slow, fast) == max(fast, slow) == slow


def two_steps(first_tau, second_tau):
    """Steps at 0 and 192 ns, on the decision grid, each an exponential of its own time constant."""
    time = np.linspace(0.0, 400e-9, 400001)
    values = np.where(time < 192e-9, 0.9 + 0.025 * np.exp(-time / first_tau),
                      0.925 - 0.025 * np.exp(-np.clip(time - 192e-9, 0.0, None) / second_tau))
    return time, values


def test_worst_settling_in_both_orders():
    # 30 ns settles at 103.9 ns after its step, 5 ns at 23.9 ns, whichever step comes first
    assert peak.worst_settling(*two_steps(30e-9, 5e-9), [0.0, 192e-9], 400e-9) == pytest.approx(103.9e-9, abs=1e-12)
    assert peak.worst_settling(*two_steps(5e-9, 30e-9), [0.0, 192e-9], 400e-9) == pytest.approx(103.9e-9, abs=1e-12)


def test_worst_settling_needs_a_step():
    time, values = two_steps(5e-9, 5e-9)
    with pytest.raises(MeasureError):
        peak.worst_settling(time, values, [], 400e-9)


def test_step_settled_before_the_first_decision():
    # 1.5 mV with 1 ns is 0.6 uV off at the first decision, so the time is that decision's, 7.9 ns
    time, values = decay(0.9015, 0.9, 1e-9)
    assert settled(time, values) == pytest.approx(7.9e-9, abs=1e-12)


def test_settle_time_fails_without_settling():
    instants = peak.decisions(0.0, 200e-9)
    values = 0.9 + 0.01 * np.arange(instants.size)
    with pytest.raises(MeasureError):
        peak.settle_time(instants, values, 0.0, 1e-3)


def test_settle_time_fails_on_garbled_input():
    instants = peak.decisions(0.0, 200e-9)
    values = np.full(instants.size, 0.9)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        peak.settle_time(instants, values, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        peak.settle_time(instants[:2], values[:2], 0.0, 1e-3)


def test_decisions_sit_just_before_falling_edges():
    instants = peak.decisions(0.0, 64e-9)
    assert instants == pytest.approx([7.9e-9, 23.9e-9, 39.9e-9, 55.9e-9])


def test_ripple_of_known_sine():
    time = np.linspace(0, 16e-9, 4000)
    values = 0.9 + 0.002 * np.sin(2 * np.pi * 16e9 * time)
    assert peak.ripple(time, values, 0, 16e-9) == pytest.approx(0.004, rel=1e-3)


def test_ripple_fails_on_empty_window():
    time = np.linspace(0, 16e-9, 4000)
    with pytest.raises(MeasureError):
        peak.ripple(time, np.full(4000, 0.9), 20e-9, 30e-9)
