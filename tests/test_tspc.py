from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from spice import SimulationError, read_waves
from measure import duty_pct
from tspc import latency, reset_edges

CASES = Path(__file__).resolve().parent / "cases"


def square(period, duty, stop, delay=0.0, step=0.5e-12, high=1.2):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period) / period
    return time, np.where(phase < duty, high, 0.0)


def test_duty_of_a_known_square():
    time, values = square(1e-9, 0.3, 20e-9, delay=0.25e-9)
    assert duty_pct(time, values, 0.6, 2e-9, 18e-9) == pytest.approx(30.0, abs=0.1)


def test_duty_is_not_the_complement():
    time, values = square(1e-9, 0.3, 20e-9, delay=0.25e-9)
    assert duty_pct(time, 1.2 - values, 0.6, 2e-9, 18e-9) == pytest.approx(70.0, abs=0.1)


def test_duty_without_edges_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        duty_pct(time, np.full_like(time, 1.2), 0.6, 0, 10e-9)


def test_duty_of_a_garbled_wave_fails():
    time, values = square(1e-9, 0.5, 10e-9)
    values[100] = np.nan
    with pytest.raises(MeasureError):
        duty_pct(time, values, 0.6, 0, 10e-9)


def test_reset_edges_counts_up_to_the_first_output_rise():
    inputs = np.arange(1, 20) * 1e-9
    assert reset_edges(inputs, 2.5e-9, np.array([4.3e-9, 8.3e-9])) == 2
    assert reset_edges(inputs, 2.5e-9, np.array([6.3e-9, 10.3e-9])) == 4


def test_reset_edges_fails_when_the_output_rose_during_reset():
    inputs = np.arange(1, 20) * 1e-9
    with pytest.raises(MeasureError):
        reset_edges(inputs, 2.5e-9, np.array([1.3e-9, 4.3e-9]))


def test_reset_edges_fails_without_an_output_rise():
    with pytest.raises(MeasureError):
        reset_edges(np.arange(1, 20) * 1e-9, 2.5e-9, np.array([]))


def test_reset_edges_fails_on_a_missing_release():
    with pytest.raises(MeasureError):
        reset_edges(np.arange(1, 20) * 1e-9, float("nan"), np.array([4.3e-9]))


def test_latency_takes_the_latest_earlier_cause():
    causes = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    assert latency(causes, np.array([0.3, 1.3, 2.3]) * 1e-9) == pytest.approx(0.3e-9)
    assert latency(causes, np.array([0.9]) * 1e-9) == pytest.approx(0.9e-9)
    assert latency(np.array([0.0, 0.5]) * 1e-9, np.array([0.9]) * 1e-9) == pytest.approx(0.4e-9)


def test_latency_is_a_mean_in_either_order():
    causes = np.array([0.0, 1.0]) * 1e-9
    assert latency(causes, np.array([0.2, 1.6]) * 1e-9) == pytest.approx(0.4e-9)
    assert latency(causes, np.array([0.6, 1.2]) * 1e-9) == pytest.approx(0.4e-9)


def test_latency_without_an_earlier_cause_fails():
    with pytest.raises(MeasureError):
        latency(np.array([1e-9]), np.array([0.5e-9]))
    with pytest.raises(MeasureError):
        latency(np.array([1e-9]), np.array([]))


def test_garbled_wave_file_fails():
    with pytest.raises(SimulationError):
        read_waves(CASES / "tspc_garbled.txt")
