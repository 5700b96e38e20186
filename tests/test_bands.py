import math

import numpy as np
import pytest

from bands import band_steps
from measure import MeasureError
from startup import resonance

INDUCTANCE = 0.8e-9
FIXED_F = 330e-15
UNIT_F = 10e-15


def bank_table(weights=(1, 2, 4, 8), unit=UNIT_F):
    """Resonance of each band of an ideal bank whose set bit takes its capacitor out of the tank."""
    table = {}
    for band in range(16):
        out = sum(weight for bit, weight in enumerate(weights) if (band >> bit) & 1)
        capacitance = FIXED_F + (sum(weights) - out) * unit
        table[band] = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))
    return table


def tank_admittance(freq, capacitance, inductance=INDUCTANCE, rp=300.0):
    omega = 2 * np.pi * np.asarray(freq)
    return 1 / rp + 1j * omega * capacitance + 1 / (1j * omega * inductance)


# band steps

def test_steps_of_a_worked_table():
    # steps of 0.1, 0.2 and 0.15 GHz against a mean of 0.15 GHz
    least, least_band, most, most_band = band_steps({0: 7.0e9, 1: 7.1e9, 2: 7.3e9, 3: 7.45e9})
    assert least == pytest.approx(2 / 3)
    assert least_band == 0
    assert most == pytest.approx(4 / 3)
    assert most_band == 1


def test_steps_of_a_binary_bank_grow_with_frequency():
    # the step goes as f cubed, so the least is the first and the greatest the last
    least, least_band, most, most_band = band_steps(bank_table())
    table = bank_table()
    mean = (table[15] - table[0]) / 15
    assert least == pytest.approx((table[1] - table[0]) / mean)
    assert least_band == 0
    assert most_band == 14
    assert 0.7 < least < 1 < most < 1.5


def test_steps_read_the_table_in_either_order():
    table = bank_table()
    backwards = {band: table[band] for band in sorted(table, reverse=True)}
    assert band_steps(backwards) == band_steps(table)


def test_swapped_bits_make_a_band_fall_below_the_one_before():
    # the bank_weights fault: bits 1 and 2 swap their capacitors, so bands 4 and 12 fall back three units
    # below bands 3 and 11, and the fall is the larger in hertz at the higher frequency
    least, least_band, _, _ = band_steps(bank_table(weights=(1, 4, 2, 8)))
    table = bank_table(weights=(1, 4, 2, 8))
    assert table[4] < table[3] and table[12] < table[11]
    assert least == pytest.approx((table[12] - table[11]) / ((table[15] - table[0]) / 15))
    assert least < -2
    assert least_band == 11


def test_a_weak_bit_shows_as_a_short_step():
    # the msb at 7.3 units instead of 8: band 8 lies only 0.3 of a unit above band 7
    least, least_band, _, _ = band_steps(bank_table(weights=(1, 2, 4, 7.3)))
    assert 0.2 < least < 0.4
    assert least_band == 7


def test_steps_refuse_a_garbled_table():
    table = bank_table()
    with pytest.raises(MeasureError):
        band_steps({})
    with pytest.raises(MeasureError):
        band_steps({0: 7e9})
    gap = dict(table)
    del gap[5]
    with pytest.raises(MeasureError, match="gap"):
        band_steps(gap)
    with pytest.raises(MeasureError):
        band_steps({band + 1: f for band, f in table.items()})
    for bad in (float("nan"), float("inf"), -1.0):
        garbled = dict(table)
        garbled[3] = bad
        with pytest.raises(MeasureError):
            band_steps(garbled)


def test_steps_refuse_a_bank_that_falls_with_the_band_code():
    table = bank_table()
    with pytest.raises(MeasureError, match="does not resonate above"):
        band_steps({band: table[15 - band] for band in table})


# resonance of an admittance sweep

FREQ = np.linspace(6e9, 10.5e9, 226)


def test_resonance_of_a_parallel_tank():
    capacitance = 0.5e-12
    expected = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))
    assert resonance(FREQ, tank_admittance(FREQ, capacitance)) == pytest.approx(expected, rel=1e-4)


def test_resonance_refuses_a_garbled_sweep():
    y = tank_admittance(FREQ, 0.5e-12)
    with pytest.raises(MeasureError):
        resonance(FREQ[:-1], y)
    with pytest.raises(MeasureError):
        resonance(FREQ[::-1], y[::-1])
    bad = y.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        resonance(FREQ, bad)
    # no crossing in the sweep, and two crossings
    with pytest.raises(MeasureError, match="0 resonances"):
        resonance(FREQ, tank_admittance(FREQ, 0.1e-12))
    twice = np.concatenate([tank_admittance(FREQ[:113], 0.5e-12), tank_admittance(FREQ[113:], 0.3e-12)])
    with pytest.raises(MeasureError, match="2 resonances"):
        resonance(FREQ, twice)
