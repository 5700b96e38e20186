import math

import numpy as np
import pytest

import buffer
from measure import MeasureError, duty_pct


def sine(amplitude, frequency=8e9, offset=1.2, points=4000, stop=2e-9):
    time = np.linspace(0, stop, points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


def pulses(high_share, frequency=4e9, points=20000, stop=2e-9):
    time = np.linspace(0, stop, points)
    phase = (time * frequency + 0.1) % 1.0
    return time, np.where(phase < high_share, 0.2, -0.2)


def test_swing_of_sine_is_twice_its_amplitude():
    time, values = sine(0.2)
    assert buffer.swing(time, values, 0.5e-9, 2e-9) == pytest.approx(0.4, rel=1e-3)


def test_swing_sees_only_its_window():
    time, values = sine(0.2)
    values = np.where(time < 1e-9, values * 3, values)
    assert buffer.swing(time, values, 1e-9, 2e-9) == pytest.approx(0.4, rel=1e-3)


def test_swing_fails_on_empty_window():
    time, values = sine(0.2)
    with pytest.raises(MeasureError):
        buffer.swing(time, values, 3e-9, 4e-9)


def test_swing_fails_on_garbled_wave():
    time, values = sine(0.2)
    values[100] = np.nan
    with pytest.raises(MeasureError):
        buffer.swing(time, values, 0, 2e-9)


def test_duty_reads_high_share_not_low_share():
    time, values = pulses(0.3)
    assert duty_pct(time, values, 0.0, 0.2e-9, 1.9e-9) == pytest.approx(30, abs=0.2)
    assert duty_pct(time, -values, 0.0, 0.2e-9, 1.9e-9) == pytest.approx(70, abs=0.2)


def test_duty_fails_without_edges():
    time = np.linspace(0, 2e-9, 100)
    with pytest.raises(MeasureError):
        duty_pct(time, np.full(100, 0.1), 0.0, 0, 2e-9)


def test_worst_duty_in_both_orders():
    assert buffer.worst_duty([49.0, 53.0]) == 53.0
    assert buffer.worst_duty([53.0, 49.0]) == 53.0
    assert buffer.worst_duty([52.0, 47.0]) == 47.0
    assert buffer.worst_duty([47.0, 52.0]) == 47.0


def test_worst_duty_fails_on_nothing():
    with pytest.raises(MeasureError):
        buffer.worst_duty([])


def test_input_capacitance_of_known_current():
    current = 2 * math.pi * 8e9 * 20e-15 * 0.5
    assert buffer.input_capacitance(8e9, current, 0.5) == pytest.approx(20e-15, rel=1e-9)


def test_input_capacitance_fails_on_garbled_current():
    with pytest.raises(MeasureError):
        buffer.input_capacitance(8e9, float("nan"), 0.5)
    with pytest.raises(MeasureError):
        buffer.input_capacitance(0, 1e-3, 0.5)
