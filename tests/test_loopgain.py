import numpy as np
import pytest

import loopgain
from measure import MeasureError

FREQUENCY = np.logspace(4, 9, 2001)


def second_order(natural_hz, damping):
    """Type-II loop gain (2 zeta wn s + wn^2) / s^2 and its closed-form figures."""
    s = 2j * np.pi * FREQUENCY
    wn = 2 * np.pi * natural_hz
    gain = (2 * damping * wn * s + wn**2) / s**2
    a = 1 + 2 * damping**2
    bandwidth = natural_hz * np.sqrt(a + np.sqrt(a**2 + 1))
    unity = natural_hz * np.sqrt(2 * damping**2 + np.sqrt(4 * damping**4 + 1))
    margin = np.degrees(np.arctan(2 * damping * unity / natural_hz))
    # |H|^2 = (1 + 4 zeta^2 x) / ((1 - x)^2 + 4 zeta^2 x) peaks at 4 zeta^2 x^2 + 2x - 2 = 0
    k = 4 * damping**2
    x = (-1 + np.sqrt(1 + 2 * k)) / k
    peaking = 10 * np.log10((1 + k * x) / ((1 - x) ** 2 + k * x))
    return gain, bandwidth, unity, margin, peaking


@pytest.mark.parametrize("natural_hz, damping", [(2e6, 0.707), (3e6, 1.2)])
def test_second_order_loop(natural_hz, damping):
    gain, bandwidth, unity, margin, peaking = second_order(natural_hz, damping)
    assert loopgain.bandwidth(FREQUENCY, gain) == pytest.approx(bandwidth, rel=2e-3)
    measured_unity, measured_margin = loopgain.crossover(FREQUENCY, gain)
    assert measured_unity == pytest.approx(unity, rel=2e-3)
    assert measured_margin == pytest.approx(margin, abs=0.2)
    assert loopgain.peaking(FREQUENCY, gain) == pytest.approx(peaking, abs=0.01)


def test_delay_lowers_the_margin():
    unity = 3e6
    delay = 20e-9
    s = 2j * np.pi * FREQUENCY
    gain = 2 * np.pi * unity / s * np.exp(-s * delay)
    measured_unity, margin = loopgain.crossover(FREQUENCY, gain)
    assert measured_unity == pytest.approx(unity, rel=2e-3)
    assert margin == pytest.approx(90 - 360 * unity * delay, abs=0.2)


def test_first_order_loop_has_no_peaking():
    s = 2j * np.pi * FREQUENCY
    gain = 2 * np.pi * 5e6 / s
    assert loopgain.bandwidth(FREQUENCY, gain) == pytest.approx(5e6, rel=2e-3)
    assert loopgain.peaking(FREQUENCY, gain) == 0.0


def test_open_loop_scales_with_pump_and_divider():
    frequency = np.array([1e6, 2e6, 4e6])
    resistor = np.full(3, 1e3 + 0j)
    gain = loopgain.open_loop(frequency, resistor, 100e-6, 200e6, 20, 0.0)
    expected = 100e-6 * 200e6 * 1e3 / (20 * 2j * np.pi * frequency)
    assert np.allclose(gain, expected)
    delayed = loopgain.open_loop(frequency, resistor, 100e-6, 200e6, 20, 50e-9)
    assert np.angle(delayed[0] / gain[0]) == pytest.approx(-2 * np.pi * 1e6 * 50e-9)


def test_loop_that_never_crosses_unity_fails():
    s = 2j * np.pi * FREQUENCY
    gain = 1e20 / s**2
    with pytest.raises(MeasureError):
        loopgain.crossover(FREQUENCY, gain)
    with pytest.raises(MeasureError):
        loopgain.bandwidth(FREQUENCY, gain)


def test_weak_loop_fails():
    s = 2j * np.pi * FREQUENCY
    gain = 2 * np.pi * 1e3 / s
    with pytest.raises(MeasureError):
        loopgain.crossover(FREQUENCY, gain)
    with pytest.raises(MeasureError):
        loopgain.bandwidth(FREQUENCY, gain)


def test_garbled_input_fails():
    gain, *_ = second_order(2e6, 0.707)
    with pytest.raises(MeasureError):
        loopgain.crossover(FREQUENCY[:-1], gain)
    broken = gain.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        loopgain.bandwidth(FREQUENCY, broken)
    with pytest.raises(MeasureError):
        loopgain.peaking(FREQUENCY[::-1], gain)
