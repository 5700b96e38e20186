import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402
from vco import NoOscillation, loop_gain, lowest_code, overlap_pct, slope_at, tone, vctrl_at  # noqa: E402

STEP = 2.3e-12


def sine(freq, amplitude, stop=5e-9, growth=0.0):
    time = np.arange(0, stop, STEP)
    return time, amplitude * (1 + growth * time / stop) * np.sin(2 * np.pi * freq * time + 0.3)


# tone

def test_tone_reads_frequency_and_peak_swing():
    f, swing = tone(*sine(8.1e9, 0.8))
    assert f == pytest.approx(8.1e9, rel=2e-4)
    assert swing == pytest.approx(0.8, rel=5e-3)


def test_tone_tells_half_the_frequency():
    f, _ = tone(*sine(4.05e9, 0.8))
    assert f == pytest.approx(4.05e9, rel=2e-4)


def test_tone_rejects_a_growing_swing():
    with pytest.raises(MeasureError, match="still moving"):
        tone(*sine(8e9, 0.5, growth=0.5))


def test_tone_reports_no_oscillation():
    time, vd = sine(8e9, 0.01)
    with pytest.raises(NoOscillation):
        tone(time, vd)


def test_tone_rejects_a_short_run():
    with pytest.raises(MeasureError):
        tone(*sine(8e9, 0.8, stop=1.5e-9))


def test_tone_rejects_a_garbled_run():
    time, vd = sine(8e9, 0.8)
    vd[-100] = np.nan
    with pytest.raises(MeasureError):
        tone(time, vd)
    with pytest.raises(MeasureError):
        tone(time, vd[:-1])


# overlap

def test_overlap_of_equal_bands():
    share, pair = overlap_pct([7.0e9, 7.1e9], [7.2e9, 7.3e9])
    assert share == pytest.approx(50.0)
    assert pair == 0


def test_overlap_is_a_share_of_the_narrower_band_in_both_orders():
    wide_first, _ = overlap_pct([7.0e9, 7.2e9], [7.3e9, 7.4e9])
    narrow_first, _ = overlap_pct([7.0e9, 7.1e9], [7.2e9, 7.4e9])
    assert wide_first == pytest.approx(50.0)
    assert narrow_first == pytest.approx(50.0)


def test_overlap_picks_the_worst_pair_wherever_it_lies():
    late, late_pair = overlap_pct([7.0e9, 7.1e9, 7.28e9], [7.2e9, 7.3e9, 7.48e9])
    early, early_pair = overlap_pct([7.0e9, 7.18e9, 7.28e9], [7.2e9, 7.38e9, 7.48e9])
    assert late == pytest.approx(10.0)
    assert late_pair == 1
    assert early == pytest.approx(10.0)
    assert early_pair == 0


def test_a_gap_between_bands_is_negative():
    share, _ = overlap_pct([7.0e9, 7.3e9], [7.2e9, 7.5e9])
    assert share == pytest.approx(-50.0)


def test_overlap_rejects_bad_edges():
    with pytest.raises(MeasureError):
        overlap_pct([7.0e9], [7.2e9])
    with pytest.raises(MeasureError):
        overlap_pct([7.0e9, 7.1e9], [7.2e9])
    with pytest.raises(MeasureError):
        overlap_pct([7.0e9, np.nan], [7.2e9, 7.3e9])
    with pytest.raises(MeasureError):
        overlap_pct([7.2e9, 7.1e9], [7.0e9, 7.3e9])


# kvco

VCTRL = np.array([0.35, 0.45, 0.55, 0.6, 0.65, 0.75, 0.85])


def test_slope_is_the_central_difference():
    freq = 7.9e9 + 280e6 * (VCTRL - 0.35) + 100e6 * (VCTRL - 0.35) ** 2
    assert slope_at(VCTRL, freq, 0.6) == pytest.approx(280e6 + 200e6 * 0.25)
    assert slope_at(VCTRL, freq, 0.4) == pytest.approx(280e6 + 200e6 * 0.05)


def test_slope_keeps_its_sign():
    freq = 8.1e9 - 250e6 * VCTRL
    assert slope_at(VCTRL, freq, 0.8) == pytest.approx(-250e6)


def test_slope_needs_both_points():
    with pytest.raises(MeasureError):
        slope_at(VCTRL[:-1], (8e9 + 280e6 * VCTRL)[:-1], 0.8)
    with pytest.raises(MeasureError):
        slope_at(VCTRL, (8e9 + 280e6 * VCTRL)[:-1], 0.6)


def test_vctrl_for_a_frequency():
    freq = 7.9e9 + 280e6 * (VCTRL - 0.35)
    assert vctrl_at(VCTRL, freq, 8.0e9) == pytest.approx(0.35 + 0.1e9 / 280e6)
    assert vctrl_at(VCTRL[::-1], freq[::-1], 8.0e9) == pytest.approx(0.35 + 0.1e9 / 280e6)


def test_vctrl_for_a_frequency_out_of_reach_fails():
    freq = 7.9e9 + 280e6 * (VCTRL - 0.35)
    with pytest.raises(MeasureError):
        vctrl_at(VCTRL, freq, 8.2e9)
    with pytest.raises(MeasureError):
        vctrl_at(VCTRL, freq[::-1], 8.0e9)


# start-up gain

def tank(freq, conductance, inductance=0.8e-9, capacitance=0.5e-12):
    omega = 2 * np.pi * freq
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_loop_gain_is_gm_times_rp():
    freq = np.linspace(6e9, 10.5e9, 226)
    rp, gm = 300.0, 0.02
    y_off = tank(freq, 1 / rp)
    gain, f0 = loop_gain(freq, y_off - gm / 2, y_off)
    assert gain == pytest.approx(gm * rp, rel=1e-9)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(0.8e-9 * 0.5e-12)), rel=1e-3)


def test_loop_gain_of_a_lossy_pair_is_below_one():
    freq = np.linspace(6e9, 10.5e9, 226)
    y_off = tank(freq, 1 / 300)
    gain, _ = loop_gain(freq, y_off + 0.001, y_off)
    assert gain == pytest.approx(-0.6)


def test_loop_gain_needs_one_resonance_and_a_lossy_tank():
    freq = np.linspace(6e9, 10.5e9, 226)
    with pytest.raises(MeasureError):
        loop_gain(freq, tank(freq, 0.001, capacitance=0.1e-12), tank(freq, 0.002, capacitance=0.1e-12))
    with pytest.raises(MeasureError):
        loop_gain(freq, tank(freq, -0.01), tank(freq, -0.001))
    with pytest.raises(MeasureError):
        loop_gain(freq, tank(freq, 0.001)[:-1], tank(freq, 0.002))
    with pytest.raises(MeasureError):
        y = tank(freq, 0.001)
        y[5] = np.nan
        loop_gain(freq, y, tank(freq, 0.002))


# calibration search

def test_lowest_code_reaching_the_window():
    calls = []

    def swing_of(code):
        calls.append(code)
        return 0.05 * code

    assert lowest_code(swing_of, 0.7) == 14
    assert 0 not in calls
    assert len(set(calls)) <= 6


def test_lowest_code_at_the_ends():
    assert lowest_code(lambda code: 1.0, 0.7) == 1
    assert lowest_code(lambda code: 0.7 if code == 31 else 0.0, 0.7) == 31


def test_lowest_code_out_of_reach_fails():
    with pytest.raises(MeasureError):
        lowest_code(lambda code: 0.02 * code, 0.7)
