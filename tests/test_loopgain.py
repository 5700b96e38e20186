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
    # 20 ns at 3 MHz is 21.6 degrees of phase, taken from the 90 degrees of an integrator
    s = 2j * np.pi * FREQUENCY
    gain = 2 * np.pi * 3e6 / s * np.exp(-s * 20e-9)
    measured_unity, margin = loopgain.crossover(FREQUENCY, gain)
    assert measured_unity == pytest.approx(3e6, rel=2e-3)
    assert margin == pytest.approx(68.4, abs=0.2)


def test_first_order_loop_has_no_peaking():
    s = 2j * np.pi * FREQUENCY
    gain = 2 * np.pi * 5e6 / s
    assert loopgain.bandwidth(FREQUENCY, gain) == pytest.approx(5e6, rel=2e-3)
    assert loopgain.peaking(FREQUENCY, gain) == 0.0


def test_open_loop_of_a_known_pump_oscillator_and_divider():
    # 100 uA, 200 MHz/V and 1 kOhm over 20 give 1e6 per second, an integrator of 0.159 at 1 MHz
    frequency = np.array([1e6, 2e6, 4e6])
    resistor = np.full(3, 1e3 + 0j)
    gain = loopgain.open_loop(frequency, resistor, 100e-6, 200e6, 20, 0.0)
    assert gain == pytest.approx([-0.159155j, -0.0795775j, -0.0397887j], rel=1e-5)

    # 50 ns at 1 MHz adds -18 degrees to the -90 of the integrator
    delayed = loopgain.open_loop(frequency, resistor, 100e-6, 200e6, 20, 50e-9)
    assert delayed[0] == pytest.approx(-0.0491816 - 0.151365j, rel=1e-5)
    assert abs(delayed[2]) == pytest.approx(0.0397887, rel=1e-5)


def test_open_loop_scales_with_pump_and_divider():
    frequency = np.array([1e6, 2e6, 4e6])
    resistor = np.full(3, 1e3 + 0j)
    base = loopgain.open_loop(frequency, resistor, 100e-6, 200e6, 20, 0.0)
    assert loopgain.open_loop(frequency, resistor, 300e-6, 200e6, 20, 0.0) == pytest.approx(3 * base)
    assert loopgain.open_loop(frequency, resistor, 100e-6, 400e6, 20, 0.0) == pytest.approx(2 * base)
    assert loopgain.open_loop(frequency, resistor, 100e-6, 200e6, 80, 0.0) == pytest.approx(base / 4)


def test_series_filter_gives_the_second_order_loop():
    # 100 uA and 200 MHz/V over 20 is 1000 A/V/s, which on 4 pi kOhm and 1/(4 pi^2) nF (25.3 pF) puts
    # the natural frequency at 1 MHz with a damping of 1, so the crossover is sqrt(2 + sqrt 5) = 2.0582 MHz
    # and the margin atan(2 x 2.0582) = 76.35 degrees
    s = 2j * np.pi * FREQUENCY
    filter_ohm = 4e3 * np.pi + 1 / (s * 1e-9 / (4 * np.pi**2))
    gain = loopgain.open_loop(FREQUENCY, filter_ohm, 100e-6, 200e6, 20, 0.0)
    unity, margin = loopgain.crossover(FREQUENCY, gain)
    assert unity == pytest.approx(2.0582e6, rel=2e-3)
    assert margin == pytest.approx(76.35, abs=0.2)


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
