import math

import numpy as np
import pytest

import core_op
from measure import MeasureError
from pump import (charges, fundamental, gain_and_lock, loop_circuit, oscillator_circuit, predict_band, spur_dbc,
                  tank_tone, zero_offset)

PERIOD = 4e-9
ICP = 250e-6


def pulse_train(time, start, width, amplitude):
    values = np.zeros_like(time)
    for cycle in range(int(time[-1] / PERIOD) + 1):
        edge = start + cycle * PERIOD
        values[(time >= edge) & (time < edge + width)] += amplitude
    return values


def test_charges_of_up_and_down_pulses():
    time = np.linspace(0, 5 * PERIOD, 500001)
    current = pulse_train(time, 1e-9, 200e-12, ICP) - pulse_train(time, 1e-9, 150e-12, 240e-6)
    # 250 uA for 200 ps less 240 uA for 150 ps is 14 fC a cycle
    starts = np.array([0.5e-9, 0.5e-9 + PERIOD, 0.5e-9 + 2 * PERIOD])
    assert charges(time, current, starts, PERIOD) == pytest.approx([14e-15] * 3, rel=1e-3)
    assert charges(time, -current, starts, PERIOD) == pytest.approx([-14e-15] * 3, rel=1e-3)


def test_charges_outside_or_garbled_fail():
    time = np.linspace(0, 2 * PERIOD, 2001)
    current = np.zeros_like(time)
    with pytest.raises(MeasureError):
        charges(time, current, np.array([1.5 * PERIOD]), PERIOD)
    with pytest.raises(MeasureError):
        charges(time, current, np.array([]), PERIOD)
    with pytest.raises(MeasureError):
        charges(time[::-1], current, np.array([0.0]), PERIOD)
    with pytest.raises(MeasureError):
        charges(time, current[:-1], np.array([0.0]), PERIOD)


@pytest.mark.parametrize("root", [7e-12, -7e-12])
def test_zero_offset_of_a_line_either_side(root):
    offsets = np.array([-30e-12, -2e-12, 4e-12, 25e-12])
    line = ICP * (offsets - root)
    assert zero_offset(offsets, line) == pytest.approx(root, abs=1e-15)
    assert zero_offset(offsets[::-1], line[::-1]) == pytest.approx(root, abs=1e-15)


def test_zero_offset_uses_the_runs_nearest_zero():
    # a kink at zero offset, 5 % more slope with fb leading; the root at -3 ps is found on the near side
    offsets = np.array([-40e-12, -10e-12, -1e-12, 60e-12])
    line = np.where(offsets < 0, 1.05 * ICP, ICP) * (offsets + 3e-12)
    assert zero_offset(offsets, line) == pytest.approx(-3e-12, abs=1e-16)


def test_zero_offset_fails_without_a_rising_line():
    with pytest.raises(MeasureError):
        zero_offset([1e-12], [1e-15])
    with pytest.raises(MeasureError):
        zero_offset([0.0, 1e-12], [2e-15, 1e-15])
    with pytest.raises(MeasureError):
        zero_offset([0.0, 1e-12], [1e-15, 1e-15])
    with pytest.raises(MeasureError):
        zero_offset([0.0, math.nan], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        zero_offset([0.0, 1e-12, 2e-12], [1e-15, 2e-15])


def ripple(time, first):
    return (0.6 + 2e-6 * time / PERIOD
            + first * np.sin(2 * np.pi * time / PERIOD + 0.7)
            + 5 * first * np.sin(4 * np.pi * time / PERIOD)
            + 3 * first * np.cos(6 * np.pi * time / PERIOD + 1.1)
            + 2 * first * np.sin(20 * np.pi * time / PERIOD))


def test_fundamental_picks_fref_among_harmonics_and_drift():
    time = np.linspace(0, 6 * PERIOD, 60001)
    values = ripple(time, 100e-6)
    assert fundamental(time, values, PERIOD, 1.3e-9, 3) == pytest.approx(100e-6, rel=1e-3)
    assert fundamental(time, values, PERIOD / 2, 1.3e-9, 6) == pytest.approx(500e-6, rel=1e-3)


def test_fundamental_outside_or_garbled_fails():
    time = np.linspace(0, 2 * PERIOD, 2001)
    values = ripple(time, 1e-6)
    with pytest.raises(MeasureError):
        fundamental(time, values, PERIOD, 0.5e-9, 2)
    with pytest.raises(MeasureError):
        fundamental(time, values[:-1], PERIOD, 0, 1)
    with pytest.raises(MeasureError):
        fundamental(time, np.where(time > 1e-9, math.nan, values), PERIOD, 0, 1)
    with pytest.raises(MeasureError):
        fundamental(time, values, PERIOD, 0, 0)


def test_spur_of_a_known_ripple_and_gain():
    # 400 MHz/V and 100 uV at 250 MHz: modulation index 1.6e-4, sideband 8e-5, -81.94 dBc
    time = np.linspace(0, 6 * PERIOD, 60001)
    amplitude = fundamental(time, ripple(time, 100e-6), PERIOD, 0.2e-9, 4)
    assert spur_dbc(400e6, amplitude, 250e6) == pytest.approx(-81.94, abs=0.02)
    assert spur_dbc(400e6, 10e-3, 250e6) == pytest.approx(-41.94, abs=0.01)


def test_spur_of_nothing_fails():
    with pytest.raises(MeasureError):
        spur_dbc(400e6, 0.0)
    with pytest.raises(MeasureError):
        spur_dbc(-400e6, 1e-4)
    with pytest.raises(MeasureError):
        spur_dbc(math.nan, 1e-4)


def test_tank_tone_of_a_sine():
    time = np.arange(0, 4e-9, 2e-12)
    vd = 0.8 * np.sin(2 * np.pi * 8.05e9 * time)
    vctrl = np.full_like(time, 0.62)
    frequency, swing, level = tank_tone(time, vd, vctrl, 1e-9)
    assert frequency == pytest.approx(8.05e9, rel=1e-4)
    assert swing == pytest.approx(0.8, rel=1e-3)
    assert level == pytest.approx(0.62)


def test_tank_tone_without_oscillation_fails():
    time = np.arange(0, 4e-9, 2e-12)
    with pytest.raises(MeasureError):
        tank_tone(time, 1e-3 * np.sin(2 * np.pi * 8e9 * time), np.zeros_like(time), 1e-9)
    with pytest.raises(MeasureError):
        tank_tone(time, np.sin(2 * np.pi * 8e9 * time), np.zeros_like(time), 3e-9)
    with pytest.raises(MeasureError):
        tank_tone(time, np.sin(2 * np.pi * 8e9 * time), np.zeros(time.size - 1), 1e-9)


def test_gain_and_lock_on_a_line():
    vctrl = np.array([0.55, 0.65, 0.75])
    freq = 7.9e9 + 410e6 * (vctrl - 0.5)
    kvco, lock = gain_and_lock(vctrl, freq, 8e9)
    assert kvco == pytest.approx(410e6)
    assert lock == pytest.approx(0.5 + 0.1e9 / 410e6)
    assert gain_and_lock(vctrl[::-1], freq[::-1], 8e9) == pytest.approx((kvco, lock))


def test_gain_uses_the_runs_nearest_the_target():
    vctrl = np.array([0.4, 0.6, 0.7])
    freq = np.array([7.80e9, 7.96e9, 8.00e9])
    kvco, lock = gain_and_lock(vctrl, freq, 7.98e9)
    assert kvco == pytest.approx(400e6)
    assert lock == pytest.approx(0.65)


def test_gain_fails_on_a_falling_or_short_curve():
    with pytest.raises(MeasureError):
        gain_and_lock([0.5, 0.6], [8.0e9, 7.9e9])
    with pytest.raises(MeasureError):
        gain_and_lock([0.5], [8.0e9])
    with pytest.raises(MeasureError):
        gain_and_lock([0.5, 0.5], [7.9e9, 8.0e9])


def bank(band):
    inductance = 0.8e-9
    largest = 1 / ((2 * np.pi * 7.3e9) ** 2 * inductance)
    smallest = 1 / ((2 * np.pi * 8.7e9) ** 2 * inductance)
    return 1 / (2 * np.pi * np.sqrt(inductance * (largest - band * (largest - smallest) / 15)))


def test_predict_band_of_a_linear_bank():
    frequencies = np.array([bank(band) for band in range(16)])
    for target in (8.0e9, 7.5e9, 8.55e9, 8.015e9):
        expected = int(np.argmin(np.abs(frequencies - target)))
        assert predict_band([4, 12], [bank(4), bank(12)], target) == pytest.approx((expected, frequencies[expected]))
        assert predict_band([12, 4], [bank(12), bank(4)], target) == pytest.approx((expected, frequencies[expected]))
    # 8.015 GHz lies nearer band 9 of this bank, where a straight line through bands 4 and 12 gives band 8
    assert predict_band([4, 12], [bank(4), bank(12)], 8.015e9)[0] == 9


def test_predict_band_fails_on_bad_runs():
    with pytest.raises(MeasureError):
        predict_band([8], [8e9])
    with pytest.raises(MeasureError):
        predict_band([8, 8], [7.9e9, 8.0e9])
    with pytest.raises(MeasureError):
        predict_band([4, 12], [8.3e9, 7.6e9])
    with pytest.raises(MeasureError):
        predict_band([4, 12], [7.6e9, math.nan])


def test_decks_with_the_core_take_its_guesses():
    guess = core_op.start_line()
    assert oscillator_circuit(8, 16, 0.6, 1.2, 1.5).splitlines().count(guess) == 1
    assert "nodeset" not in loop_circuit(1.2, 1.5, 0.6)


def test_loop_deck_with_the_core_guides_the_tank_and_holds_only_the_filter():
    lines = loop_circuit(1.2, 1.425, 0.6, band=8).splitlines()
    guesses = [line for line in lines if line.startswith(".nodeset")]
    holds = [line for line in lines if line.startswith(".ic")]
    assert guesses == [core_op.start_line(extra=("v(tank_p)=1.425", "v(tank_n)=1.425"))]
    assert guesses[0].endswith(" v(tank_p)=1.425 v(tank_n)=1.425")
    assert holds == [".ic v(cp)=0.600000 v(vctrl)=0.600000"]
    # the solver and shunt come with each try, not with the deck
    assert core_op.SHUNT not in lines and core_op.KLU not in lines
