import numpy as np
import pytest

import taps
from measure import MeasureError

TIME = np.linspace(0, taps.STOP, 3001)


def rise(level, tau, delay=0.0):
    return np.where(TIME > delay, level * (1 - np.exp(-(TIME - delay) / tau)), 0.0)


def test_time_constant_of_an_exponential():
    assert taps.time_constant(TIME, rise(1.2, 1.1e-6), 1.2) == pytest.approx(1.1e-6, rel=0.01)


def test_time_constant_ignores_a_delay():
    assert taps.time_constant(TIME, rise(0.5, 0.8e-6, delay=0.3e-6), 0.5) == pytest.approx(0.8e-6, rel=0.01)


def test_error_at_the_window_end():
    values = rise(1.0, 1.0e-6)
    expected = np.exp(-taps.WINDOW_OPENS / 1.0e-6)
    assert taps.error_at(TIME, values, 1.0, taps.WINDOW_OPENS) == pytest.approx(expected, rel=0.02)


def test_settled_level_is_the_final_mean():
    assert taps.settled_level(TIME, rise(0.7, 1e-6)) == pytest.approx(0.7, abs=1e-6)


def test_a_tap_still_moving_fails():
    with pytest.raises(MeasureError, match="still moves"):
        taps.settled_level(TIME, rise(0.7, 10e-6))


def test_a_tap_that_never_rises_fails():
    with pytest.raises(MeasureError):
        taps.time_constant(TIME, np.zeros_like(TIME), 0.5)


def test_garbled_waveform_fails():
    values = rise(1.0, 1e-6)
    values[100] = np.nan
    with pytest.raises(MeasureError):
        taps.summary(TIME, [values] * taps.TAPS)


def test_missing_tap_fails():
    with pytest.raises(MeasureError, match="3 tap waveforms"):
        taps.summary(TIME, [rise(1.0, 1e-6)] * 3)


@pytest.mark.parametrize("slow", [0, 3])
def test_worst_tap_in_either_order(slow):
    columns = [rise(0.5 + 0.2 * k, 1.2e-6 if k == slow else 0.8e-6) for k in range(taps.TAPS)]
    result = taps.summary(TIME, columns)
    assert result.worst_tap == slow
    assert result.tau_s == pytest.approx(1.2e-6, rel=0.01)
    level = 0.5 + 0.2 * slow
    assert result.error_mv == pytest.approx(1e3 * level * np.exp(-taps.WINDOW_OPENS / 1.2e-6), rel=0.05)
