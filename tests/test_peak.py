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


def decay(step, final, start, tau, instants):
    return final + (start - final) * np.exp(-(instants - step) / tau)


def test_settle_time_of_known_decay():
    instants = peak.decisions(0.0, 200e-9)
    values = decay(0.0, 0.9, 0.925, 15e-9, instants)
    # 25 mV falls under 1 mV after 15 ns * ln 25 = 48.3 ns, so the 55.9 ns decision is the first inside
    assert peak.settle_time(instants, values, 0.0, 1e-3) == pytest.approx(55.9e-9, abs=1e-12)


def test_settle_time_is_the_same_for_a_rising_step():
    instants = peak.decisions(0.0, 200e-9)
    values = decay(0.0, 0.925, 0.9, 15e-9, instants)
    assert peak.settle_time(instants, values, 0.0, 1e-3) == pytest.approx(55.9e-9, abs=1e-12)


def test_worst_settling_in_both_orders():
    instants = peak.decisions(0.0, 200e-9)
    slow = peak.settle_time(instants, decay(0.0, 0.9, 0.925, 30e-9, instants), 0.0, 1e-3)
    fast = peak.settle_time(instants, decay(0.0, 0.9, 0.925, 5e-9, instants), 0.0, 1e-3)
    assert slow > fast
    assert max(slow, fast) == max(fast, slow) == slow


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
