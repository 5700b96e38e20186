import numpy as np
import pytest

from fit import PumpFit, edge_times, shortest_pulses
from loop import OscillatorFit
from measure import MeasureError


def parabola(vctrl):
    return 8e9 + 400e6 * (vctrl - 0.6) - 100e6 * (vctrl - 0.6) ** 2


def fitted(points=(0.4, 0.6, 0.8), model=parabola):
    return OscillatorFit(8, 15, points, tuple(model(np.array(points))))


def test_oscillator_fit_recovers_a_parabola():
    fit = fitted()
    assert fit.frequency(0.7) == pytest.approx(parabola(0.7), rel=1e-12)
    assert fit.kvco(0.6) == pytest.approx(400e6, rel=1e-9)
    assert fit.kvco(0.8) == pytest.approx(360e6, rel=1e-9)
    assert fit.vctrl_of(parabola(0.53)) == pytest.approx(0.53, abs=1e-9)


def test_oscillator_fit_takes_the_points_in_any_order():
    forward = fitted((0.4, 0.6, 0.8))
    backward = fitted((0.8, 0.4, 0.6))
    assert backward.vctrl == (0.4, 0.6, 0.8)
    assert np.allclose(forward.coefficients, backward.coefficients)


def test_oscillator_fit_rejects_falling_or_garbled_points():
    with pytest.raises(MeasureError):
        fitted(model=lambda v: 8e9 - 400e6 * (v - 0.6))
    with pytest.raises(MeasureError):
        OscillatorFit(8, 15, (0.4, 0.6, 0.8), (7.9e9, float("nan"), 8.1e9))
    with pytest.raises(MeasureError):
        OscillatorFit(8, 15, (0.4, 0.6), (7.9e9, 8.0e9))
    with pytest.raises(MeasureError):
        OscillatorFit(8, 15, (0.4, 0.6, 0.6), (7.9e9, 8.0e9, 8.1e9))
    with pytest.raises(MeasureError):
        OscillatorFit(8, 15, (0.4, 0.6, 0.8), (-7.9e9, 8.0e9, 8.1e9))


def test_target_beyond_the_fit_fails():
    with pytest.raises(MeasureError):
        fitted().vctrl_of(20e9)


def test_shortest_pulses_sort_by_the_side_that_leads():
    # fb lags in the first cycle, so the down pulse is the reset path; it leads in the second
    up = np.array([[1.00e-9, 1.25e-9], [5.20e-9, 5.34e-9]])
    down = np.array([[1.10e-9, 1.26e-9], [5.00e-9, 5.35e-9]])
    up_short, down_short = shortest_pulses(up, down)
    assert up_short == pytest.approx([140e-12])
    assert down_short == pytest.approx([160e-12])
    down_swapped, up_swapped = shortest_pulses(down, up)
    assert up_swapped == pytest.approx([140e-12])
    assert down_swapped == pytest.approx([160e-12])


def test_shortest_pulses_without_a_partner_fail():
    with pytest.raises(MeasureError):
        shortest_pulses(np.array([[1e-9, 1.2e-9]]), np.array([[4e-9, 4.2e-9]]))
    with pytest.raises(MeasureError):
        shortest_pulses(np.empty((0, 2)), np.array([[1e-9, 1.2e-9]]))
    with pytest.raises(MeasureError):
        shortest_pulses(np.array([[1.2e-9, 1e-9]]), np.array([[1e-9, 1.2e-9]]))


def trapezoid(rise, fall, period=1e-9, stop=10e-9, step=0.1e-12):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    values = np.clip(phase / rise, 0, 1)
    values = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / fall, 0, 1), values)
    return time, 1.2 * values


def test_edge_times_of_a_trapezoid():
    time, values = trapezoid(30e-12, 50e-12)
    rise, fall = edge_times(time, values, 0.24, 0.96, 2e-9, 8e-9)
    assert rise == pytest.approx(0.6 * 30e-12, rel=1e-3)
    assert fall == pytest.approx(0.6 * 50e-12, rel=1e-3)
    rise, fall = edge_times(time, 1.2 - values, 0.24, 0.96, 2e-9, 8e-9)
    assert rise == pytest.approx(0.6 * 50e-12, rel=1e-3)
    assert fall == pytest.approx(0.6 * 30e-12, rel=1e-3)


def test_edge_times_without_edges_or_levels_fail():
    time, values = trapezoid(30e-12, 50e-12)
    with pytest.raises(MeasureError):
        edge_times(time, np.zeros_like(time), 0.24, 0.96, 2e-9, 8e-9)
    with pytest.raises(MeasureError):
        edge_times(time, values, 0.96, 0.24, 2e-9, 8e-9)
    with pytest.raises(MeasureError):
        edge_times(time[::-1], values, 0.24, 0.96, 2e-9, 8e-9)


def test_pump_fit_mismatch_keeps_its_sign():
    fit = PumpFit(0.6, {6: 255e-6, 7: 260e-6}, {6: 245e-6, 7: 270e-6})
    assert fit.current(6) == pytest.approx(250e-6)
    assert fit.mismatch(6) == pytest.approx(0.04)
    assert fit.mismatch(7) == pytest.approx(-10 / 265)
    with pytest.raises(KeyError):
        fit.current(8)
