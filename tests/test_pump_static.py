import numpy as np
import pytest

from measure import MeasureError
from pump_static import mismatch_pct, settle_time, steps_pct


def test_mismatch_is_the_worst_share_of_the_mean():
    up = np.array([360e-6, 362e-6, 360e-6])
    down = np.array([360e-6, 358e-6, 367.2e-6])
    assert mismatch_pct(up, down) == pytest.approx(7.2e-6 / 363.6e-6 * 100)
    assert mismatch_pct(down, up) == pytest.approx(7.2e-6 / 363.6e-6 * 100)
    assert mismatch_pct(up[::-1], down[::-1]) == pytest.approx(7.2e-6 / 363.6e-6 * 100)


def test_mismatch_of_a_dead_or_missing_current_fails():
    with pytest.raises(MeasureError):
        mismatch_pct(np.array([360e-6, 0.0]), np.array([360e-6, 360e-6]))
    with pytest.raises(MeasureError):
        mismatch_pct(np.array([360e-6]), np.array([360e-6, 360e-6]))
    with pytest.raises(MeasureError):
        mismatch_pct(np.array([np.nan]), np.array([360e-6]))


def test_steps_follow_code_order():
    steps = steps_pct(np.array([260e-6, 286e-6, 343.2e-6]))
    assert steps == pytest.approx([10.0, 20.0])
    falling = steps_pct(np.array([343.2e-6, 286e-6]))
    assert falling[0] == pytest.approx(-16.6667, abs=1e-3)
    with pytest.raises(MeasureError):
        steps_pct(np.array([360e-6]))
    with pytest.raises(MeasureError):
        steps_pct(np.array([360e-6, -1e-6]))


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    values = 0.8 - 0.4 * np.exp(-np.maximum(time - 0.1e-6, 0) / 100e-9)
    values[time < 0.1e-6] = 0.4
    # 0.4 exp(-t / 100 ns) falls to 5 mV after 100 ns ln(80)
    assert settle_time(time, values, 0.1e-6, 1.9e-6, 5e-3) == pytest.approx(100e-9 * np.log(80), rel=1e-3)


def test_settle_time_of_a_flat_or_broken_wave():
    time = np.linspace(0, 1e-6, 101)
    assert settle_time(time, np.full_like(time, 0.6), 0.1e-6, 0.9e-6, 5e-3) == 0.0
    with pytest.raises(MeasureError):
        settle_time(time, np.full_like(time, 0.6), 0.5e-6, 1.5e-6, 5e-3)
    with pytest.raises(MeasureError):
        settle_time(time[::-1], np.full_like(time, 0.6), 0.1e-6, 0.9e-6, 5e-3)
