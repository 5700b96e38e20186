import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import core_op  # noqa: E402
from measure import MeasureError  # noqa: E402
from vco import (  # noqa: E402
    COUNT_HZ, NoOscillation, bands_in_use, code_estimate, curve_at, decision_targets, drift_room, fm_sideband_dbc,
    kvco, late_frequency, least_margin, lock_drives, lock_vctrl, lowest_code, nearest_candidates, netlist, overlap_pct,
    range_edges, spread_pct, tone, unit_instances,
    worst_stress,
)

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


def test_late_frequency_ignores_a_settling_swing():
    f = late_frequency(*sine(7.7e9, 0.5, stop=3e-9, growth=0.6))
    assert f == pytest.approx(7.7e9, rel=2e-4)


def test_late_frequency_needs_an_oscillation_and_a_window():
    with pytest.raises(NoOscillation):
        late_frequency(*sine(8e9, 0.01, stop=3e-9))
    with pytest.raises(MeasureError):
        late_frequency(*sine(8e9, 0.8, stop=0.5e-9))
    time, vd = sine(8e9, 0.8, stop=3e-9)
    with pytest.raises(MeasureError):
        late_frequency(time, vd[:-3])


# overlap and range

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


def test_range_edges_are_the_extremes_of_every_band_in_either_order():
    # the second band reaches lower than the first, the second-last higher than the last
    low = [7.30e9, 7.28e9, 7.40e9, 7.50e9]
    high = [7.45e9, 7.50e9, 8.72e9, 8.70e9]
    assert range_edges(low, high) == (pytest.approx(7.28e9), pytest.approx(8.72e9), 1, 2)
    assert range_edges(low[::-1], high[::-1]) == (pytest.approx(7.28e9), pytest.approx(8.72e9), 2, 1)


def test_range_edges_are_not_the_table_ends():
    f_low, f_high, _, _ = range_edges([7.35e9, 7.31e9], [7.50e9, 7.49e9])
    assert f_low != pytest.approx(7.35e9)
    assert f_high == pytest.approx(7.50e9)


def test_range_edges_reject_bad_edges():
    with pytest.raises(MeasureError):
        range_edges([], [])
    with pytest.raises(MeasureError):
        range_edges([7.3e9, np.nan], [7.5e9, 7.6e9])
    with pytest.raises(MeasureError):
        range_edges([7.3e9, 7.4e9], [7.5e9])
    with pytest.raises(MeasureError):
        range_edges([7.6e9], [7.5e9])


# tuning curve

CURVE_V = np.array([0.353, 0.404, 0.607, 0.806, 0.857])


def test_curve_read_back_at_the_drive_values():
    freq = 7.9e9 + 400e6 * (CURVE_V - 0.35)
    assert curve_at(CURVE_V, freq, 0.6) == pytest.approx(7.9e9 + 400e6 * 0.25)
    assert curve_at(CURVE_V[::-1], freq[::-1], 0.4) == pytest.approx(7.9e9 + 400e6 * 0.05)


def test_curve_continues_its_end_segments_a_little():
    freq = 7.9e9 + 400e6 * (CURVE_V - 0.35) + 200e6 * (CURVE_V - 0.35) ** 2
    slope = (freq[1] - freq[0]) / (CURVE_V[1] - CURVE_V[0])
    assert curve_at(CURVE_V, freq, 0.35) == pytest.approx(freq[0] - 0.003 * slope)
    with pytest.raises(MeasureError):
        curve_at(CURVE_V, freq, 0.30)


def test_curve_rejects_garbled_points():
    freq = 7.9e9 + 400e6 * CURVE_V
    with pytest.raises(MeasureError):
        curve_at(CURVE_V[:-1], freq, 0.6)
    with pytest.raises(MeasureError):
        curve_at(np.array([0.4, 0.4, 0.6]), freq[:3], 0.5)
    bad = freq.copy()
    bad[2] = np.nan
    with pytest.raises(MeasureError):
        curve_at(CURVE_V, bad, 0.6)


# kvco

DRIVES = np.array([0.35, 0.45, 0.55, 0.6, 0.65, 0.75, 0.85])
MEASURED = DRIVES + np.array([0.004, 0.003, 0.003, 0.002, 0.002, 0.001, 0.001])


def test_kvco_is_the_slope_over_the_measured_vctrl():
    freq = 7.9e9 + 400e6 * (MEASURED - 0.35) + 100e6 * (MEASURED - 0.35) ** 2
    expected = 400e6 + 100e6 * (MEASURED[4] + MEASURED[2] - 0.7)
    assert kvco(MEASURED, freq, DRIVES, 0.6) == pytest.approx(expected)
    assert kvco(MEASURED[::-1], freq[::-1], DRIVES[::-1], 0.6) == pytest.approx(expected)


def test_kvco_keeps_its_sign():
    freq = 8.1e9 - 250e6 * MEASURED
    assert kvco(MEASURED, freq, DRIVES, 0.8) == pytest.approx(-250e6)


def test_kvco_needs_both_runs():
    freq = 7.9e9 + 400e6 * MEASURED
    with pytest.raises(MeasureError):
        kvco(MEASURED[:-1], freq[:-1], DRIVES[:-1], 0.8)
    with pytest.raises(MeasureError):
        kvco(MEASURED, freq[:-1], DRIVES, 0.6)


def test_spread_is_the_largest_departure_from_the_mean():
    assert spread_pct([400e6, 440e6, 360e6]) == pytest.approx(10.0)
    assert spread_pct([360e6, 400e6, 440e6]) == pytest.approx(10.0)
    assert spread_pct([400e6, 400e6, 460e6]) == pytest.approx(100 * 40 / 420)


def test_spread_rejects_bad_values():
    with pytest.raises(MeasureError):
        spread_pct([400e6])
    with pytest.raises(MeasureError):
        spread_pct([400e6, np.nan])
    with pytest.raises(MeasureError):
        spread_pct([-400e6, -380e6])


# drift room

def test_lock_vctrl_inside_and_beyond_the_curve():
    vctrl = np.array([0.4, 0.6, 0.8])
    freq = np.array([7.90e9, 7.98e9, 8.05e9])
    assert lock_vctrl(vctrl, freq, 7.94e9) == pytest.approx(0.5)
    assert lock_vctrl(vctrl, freq, 8.085e9) == pytest.approx(0.9)
    assert lock_vctrl(vctrl[::-1], freq[::-1], 7.86e9) == pytest.approx(0.3)


def test_lock_vctrl_rejects_a_falling_or_garbled_curve():
    with pytest.raises(MeasureError):
        lock_vctrl(np.array([0.4, 0.6, 0.8]), np.array([8.0e9, 7.9e9, 7.8e9]), 7.9e9)
    with pytest.raises(MeasureError):
        lock_vctrl(np.array([0.4, 0.6]), np.array([7.9e9, np.nan]), 7.9e9)
    with pytest.raises(MeasureError):
        lock_vctrl(np.array([0.4]), np.array([7.9e9]), 7.9e9)


# bands 3 to 8 at the preset vctrl where the codes were chosen; the steps are unequal, 82 MHz between
# bands 5 and 6 and 78 MHz elsewhere
PRESET = {3: 7.722e9, 4: 7.800e9, 5: 7.878e9, 6: 7.960e9, 7: 8.038e9, 8: 8.116e9}
GAIN = 400e6


def curves(drift):
    vctrl = np.array([0.4, 0.6, 0.8])
    return {band: (vctrl, f + drift + GAIN * (vctrl - 0.6)) for band, f in PRESET.items()}


def test_decision_points_one_count_either_side_within_the_range():
    c = COUNT_HZ
    expected = [(7.839e9 + c, 4, 5), (7.919e9 - c, 5, 6), (7.919e9 + c, 5, 6), (7.999e9 - c, 6, 7),
                (7.999e9 + c, 6, 7), (8.077e9 - c, 7, 8), (8.077e9 + c, 7, 8)]
    targets = decision_targets(PRESET)
    assert [(lower, upper) for _, lower, upper in targets] == [(lower, upper) for _, lower, upper in expected]
    assert [t for t, _, _ in targets] == pytest.approx([t for t, _, _ in expected])
    assert bands_in_use(PRESET) == [4, 5, 6, 7, 8]


def test_drift_room_cold_to_hot():
    # the tank runs 20 MHz low at the other end, so the lower band at the widest step's upper target is worst:
    # band 5 locks at 7.919e9 + 3.906e6 with its 0.6 V point at 7.858e9
    room, band, target = drift_room(PRESET, curves(-20e6))
    expected_v = 0.6 + (7.919e9 + COUNT_HZ - (7.878e9 - 20e6)) / GAIN
    assert band == 5
    assert target == pytest.approx(7.919e9 + COUNT_HZ)
    assert room == pytest.approx(0.8 - expected_v)
    assert room == pytest.approx(0.2 - (41e6 + COUNT_HZ + 20e6) / GAIN)


def test_drift_room_hot_to_cold():
    # the tank runs 20 MHz high, so the upper band at the widest step's lower target is worst
    room, band, target = drift_room(PRESET, curves(20e6))
    assert band == 6
    assert target == pytest.approx(7.919e9 - COUNT_HZ)
    assert room == pytest.approx(0.6 - (7.960e9 + 20e6 - 7.919e9 + COUNT_HZ) / GAIN - 0.4)


def test_drift_room_goes_negative_when_lock_leaves_the_span():
    room, _, _ = drift_room(PRESET, curves(-60e6))
    assert room == pytest.approx(0.2 - (41e6 + COUNT_HZ + 60e6) / GAIN)
    assert room < 0


def test_drift_room_needs_every_band_in_use():
    partial = curves(0.0)
    del partial[6]
    with pytest.raises(MeasureError, match="band 6"):
        drift_room(PRESET, partial)


# drives of the drift runs

def test_lock_drives_run_the_preset_first_and_then_the_side_of_each_target():
    assert lock_drives({}, [8.0e9]) == [0.6]
    assert lock_drives({0.6: 7.98e9}, [8.03e9]) == [0.8]
    assert lock_drives({0.6: 7.98e9}, [7.93e9]) == [0.4]
    assert lock_drives({0.6: 7.98e9}, [8.03e9, 7.93e9]) == [0.4, 0.8]
    assert lock_drives({0.6: 7.98e9, 0.8: 8.05e9}, [8.03e9, 8.2e9]) == []
    assert lock_drives({0.4: 7.90e9, 0.6: 7.98e9}, [7.7e9]) == []


def test_lock_drives_take_the_far_end_of_an_end_segment():
    # the table's 0.35 and 0.85 V points already hold, and a target below both needs the 0.4 V point
    known = {0.35: 7.88e9, 0.85: 8.08e9}
    assert lock_drives(known, [7.8e9]) == [0.4]
    assert lock_drives(known, [8.2e9]) == [0.8]
    assert lock_drives(known, [7.98e9]) == [0.6]
    assert lock_drives({0.4: 7.9e9}, [7.7e9]) == [0.6]
    assert lock_drives({0.8: 8.05e9}, [8.2e9]) == [0.6]


def whole_curve(drives, start, slope, bend):
    return {v: start + slope * (v - 0.35) + bend * (v - 0.35) ** 2 for v in drives}


def test_lock_drives_give_the_whole_curve_lock_vctrl_with_fewer_runs():
    generator = np.random.default_rng(7)
    saved = 0
    for _ in range(300):
        table = generator.random() < 0.5
        drives = (0.35, 0.4, 0.6, 0.8, 0.85) if table else (0.4, 0.6, 0.8)
        curve = whole_curve(drives, 7.8e9 + 0.3e9 * generator.random(), 3e8 + 2e8 * generator.random(),
                            -2e8 * generator.random())
        targets = list(7.7e9 + 0.6e9 * generator.random(generator.integers(1, 5)))
        known = {v: curve[v] for v in (0.35, 0.85) if table}
        while True:
            wanted = lock_drives(known, targets)
            if not wanted:
                break
            assert not set(wanted) & set(known)
            known.update({v: curve[v] for v in wanted})
        whole = (np.array(list(curve)), np.array(list(curve.values())))
        part = (np.array(list(known)), np.array(list(known.values())))
        for target in targets:
            assert lock_vctrl(*part, target) == lock_vctrl(*whole, target)
        saved += len(curve) - len(known)
    assert saved > 150


def test_lock_drives_reject_a_garbled_curve():
    with pytest.raises(MeasureError):
        lock_drives({0.6: np.nan}, [8.0e9])
    with pytest.raises(MeasureError):
        lock_drives({}, [8.0e9], drives=(0.6,))


def test_decision_points_lie_between_bands_adjacent_in_frequency():
    # a bank whose band 4 lands above band 5 still gives decision points between frequency neighbours
    targets = decision_targets({3: 7.80e9, 4: 8.00e9, 5: 7.90e9})
    assert [(lower, upper) for _, lower, upper in targets] == [(3, 5), (3, 5), (5, 4), (5, 4)]
    assert targets[0][0] == pytest.approx(7.85e9 - COUNT_HZ)
    assert targets[3][0] == pytest.approx(7.95e9 + COUNT_HZ)


def test_drift_room_rejects_a_bad_preset_table():
    with pytest.raises(MeasureError):
        decision_targets({3: 7.8e9, 5: 7.9e9})
    with pytest.raises(MeasureError):
        decision_targets({3: 7.0e9, 4: 7.08e9})
    with pytest.raises(MeasureError):
        decision_targets({3: 7.9e9, 4: np.nan})


# supply sideband

def fm(beta, f_mod=62.5e6, stop=20e-9, amplitude=0.7):
    """A carrier that settles in frequency after start-up, with and without a phase modulation."""
    time = np.arange(0, stop, STEP)
    settling = 2 * np.pi * 3e6 * 2e-9 * (1 - np.exp(-time / 2e-9))
    phase = 2 * np.pi * 8.01e9 * time + settling
    return time, amplitude * np.sin(phase + beta * np.sin(2 * np.pi * f_mod * time + 0.7)), amplitude * np.sin(phase)


def test_sideband_of_a_known_modulation_index():
    # beta = 2e-3 rad puts each sideband at J1/J0 = 1e-3 of the carrier, -60 dBc
    time, rippled, clean = fm(2e-3)
    assert fm_sideband_dbc(time, rippled, time, clean, 62.5e6, 4e-9, 20e-9) == pytest.approx(-60.0, abs=0.1)
    time, rippled, clean = fm(2e-2)
    assert fm_sideband_dbc(time, rippled, time, clean, 62.5e6, 4e-9, 20e-9) == pytest.approx(-40.0, abs=0.1)


def test_sideband_at_another_rate_is_not_counted():
    time, rippled, clean = fm(2e-3, f_mod=125e6)
    assert fm_sideband_dbc(time, rippled, time, clean, 62.5e6, 4e-9, 20e-9) < -100


def test_sideband_needs_a_modulation_and_a_whole_cycle():
    time, rippled, clean = fm(2e-3)
    with pytest.raises(MeasureError):
        fm_sideband_dbc(time, clean, time, clean, 62.5e6, 4e-9, 20e-9)
    with pytest.raises(MeasureError):
        fm_sideband_dbc(time, rippled, time, clean, 62.5e6, 12e-9, 20e-9)
    with pytest.raises(MeasureError):
        fm_sideband_dbc(time[:3000], rippled[:3000], time[:3000], clean[:3000], 62.5e6, 4e-9, 20e-9)


def test_sideband_rejects_runs_that_lost_step():
    time, rippled, clean = fm(2e-3)
    with pytest.raises(MeasureError):
        fm_sideband_dbc(time, rippled, time, -clean, 62.5e6, 4e-9, 20e-9)


# stress and margin

def test_stress_is_the_largest_voltage_between_any_two_terminals():
    time = np.linspace(0, 1e-9, 200)
    swing = np.sin(2 * np.pi * 8e9 * time)
    waves = {"d1": 0.6 + 0.3 * swing, "g1": np.zeros_like(time), "s1": 0.6 - 0.3 * swing,
             "d2": 1.1 + 0.2 * swing, "g2": 0.4 - 0.2 * swing, "s2": np.full_like(time, 0.5)}
    devices = [("d1", "g1", "s1", "0"), ("d2", "g2", "s2", "s2")]
    across, index = worst_stress(waves, devices)
    assert index == 1
    assert across == pytest.approx(1.1 - 0.4 + 0.4, abs=2e-3)
    across, index = worst_stress(waves, devices[::-1])
    assert index == 0
    assert worst_stress(waves, devices[:1])[0] == pytest.approx(0.9, abs=2e-3)


def test_stress_rejects_missing_or_garbled_nodes():
    waves = {"d": np.zeros(5), "g": np.ones(5)}
    with pytest.raises(MeasureError):
        worst_stress(waves, [("d", "g", "s", "0")])
    waves["s"] = np.array([0.0, 0.0, np.nan, 0.0, 0.0])
    with pytest.raises(MeasureError):
        worst_stress(waves, [("d", "g", "s", "0")])
    with pytest.raises(MeasureError):
        worst_stress(waves, [])


def test_margin_is_the_least_excess_of_vds_over_vdsat():
    vds = np.array([0.25, 0.20, 0.22, 0.30])
    vdsat = np.array([0.15, 0.16, 0.15, 0.14])
    assert least_margin(vds, vdsat) == pytest.approx(0.04)
    assert least_margin(vds[::-1], vdsat[::-1]) == pytest.approx(0.04)
    assert least_margin(vds - 0.1, vdsat) == pytest.approx(-0.06)


def test_margin_rejects_garbled_input():
    with pytest.raises(MeasureError):
        least_margin([0.2, 0.3], [0.1])
    with pytest.raises(MeasureError):
        least_margin([0.2, np.nan], [0.1, 0.1])
    with pytest.raises(MeasureError):
        least_margin([], [])


# calibration search

def test_lowest_code_from_a_guess_either_side():
    for guess, most in ((13, 2), (14, 2), (15, 4), (3, 8), (29, 10)):
        calls = []

        def swing_of(code):
            calls.append(code)
            return 0.05 * code

        assert lowest_code(swing_of, 0.7, guess) == 14
        assert 0 not in calls
        assert len(set(calls)) <= most


def test_lowest_code_at_the_ends():
    assert lowest_code(lambda code: 1.0, 0.7, 10) == 1
    assert lowest_code(lambda code: 0.7 if code == 31 else 0.0, 0.7, 10) == 31
    assert lowest_code(lambda code: 0.7 if code == 31 else 0.0, 0.7, 31) == 31


def test_lowest_code_out_of_reach_fails():
    with pytest.raises(MeasureError):
        lowest_code(lambda code: 0.02 * code, 0.7, 16)
    with pytest.raises(MeasureError):
        lowest_code(lambda code: 0.02 * code, 0.7, 31)


def test_lowest_code_takes_three_runs_on_a_swing_near_proportion():
    # swing per code rising from 56 to 59 mV, as the drawn core's at tt
    for guess in (5, 10, 13, 15, 20, 31):
        calls = []

        def swing_of(code):
            calls.append(code)
            return code * (0.0545 + 0.0003 * code)

        assert lowest_code(swing_of, 0.7, guess) == 13
        assert len(calls) <= (4 if guess == 31 else 3)


def test_lowest_code_halves_when_the_line_misleads():
    # the swing is far from proportion to code, so the search falls back on halving
    for guess in (1, 4, 16, 31):
        calls = []

        def swing_of(code):
            calls.append(code)
            return 0.0 if code < 20 else 0.7 + 0.001 * code

        assert lowest_code(swing_of, 0.7, guess) == 20
        assert len(calls) <= 10
        assert len(set(calls)) == len(calls)


def test_code_estimate_from_one_or_two_runs():
    assert code_estimate([(10, 0.5)], 0.7) == 14
    assert code_estimate([(10, 0.5), (14, 0.66)], 0.7) == 15
    assert code_estimate([(14, 0.66), (10, 0.5)], 0.7) == 15
    assert code_estimate([(10, 0.7)], 0.7) == 10
    assert code_estimate([(6, 0.0)], 0.7) == 12
    assert code_estimate([(6, 0.0), (8, 0.0)], 0.7) == 16


# band nearest 8 GHz

def test_nearest_candidates_are_the_bands_whose_edges_come_near_enough():
    edges = {0: (7.70e9, 7.88e9), 1: (7.76e9, 7.95e9), 2: (7.83e9, 8.02e9), 3: (7.90e9, 8.09e9),
             4: (7.97e9, 8.16e9), 5: (8.04e9, 8.23e9)}
    assert nearest_candidates(edges, 8e9, 0.0) == [2, 3, 4]
    assert nearest_candidates(edges, 8e9, 45e6) == [2, 3, 4, 5]
    assert nearest_candidates(edges, 8e9, 55e6) == [1, 2, 3, 4, 5]
    assert nearest_candidates(edges, 8e9, 125e6) == [0, 1, 2, 3, 4, 5]
    flipped = {band: (high, low) for band, (low, high) in edges.items()}
    assert nearest_candidates(flipped, 8e9, 45e6) == [2, 3, 4, 5]


def test_nearest_candidates_reject_a_missing_edge():
    with pytest.raises(MeasureError):
        nearest_candidates({0: (7.9e9, np.nan)}, 8e9, 10e6)


def nearest_band_of(target, freq):
    """Band nearest target and the preset runs that Bench.nearest_band made, on a table whose run at
    (band, vctrl) settles at freq(band, vctrl) with vctrl 2 mV above its drive."""
    import vco

    where = vco.Temperature(None, "27 C")
    where.code = 13
    made = []

    def run(self, where, runs, stem):
        for item in runs:
            item.freq, item.vctrl_mean = freq(item.band, item.vctrl), item.vctrl + 0.002
        made.extend(runs)
        where.add(runs)
        return runs

    bench = object.__new__(vco.Bench)
    run(bench, where, [vco.Run(band, 13, v) for band in range(vco.BANDS) for v in (0.35, 0.85)], "edges")
    made.clear()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(vco.Bench, "run", run)
        band = bench.nearest_band(where, target)
    presets = {band: curve_at(*where.curve(band, 13), 0.6) for band in range(vco.BANDS)
               if (band, 13, 0.6) in where.runs}
    return band, made, presets


def test_nearest_band_runs_few_presets_and_finds_the_nearest():
    def freq(band, vctrl):
        return 7.30e9 + 68e6 * band + 400e6 * (vctrl - 0.35) - 150e6 * (vctrl - 0.35) ** 2

    for target in np.linspace(7.6e9, 8.4e9, 17):
        band, made, presets = nearest_band_of(target, freq)
        vctrl = np.array([0.352, 0.602, 0.852])
        every = [abs(curve_at(vctrl, freq(b, vctrl - 0.002), 0.6) - target) for b in range(16)]
        assert band == int(np.argmin(every))
        assert all(run.vctrl == 0.6 for run in made)
        assert len(made) <= 5
        assert abs(presets[band] - target) == pytest.approx(min(every))


def test_nearest_band_beyond_every_band_is_the_outer_one():
    def freq(band, vctrl):
        return 7.30e9 + 68e6 * band + 400e6 * (vctrl - 0.35)

    assert nearest_band_of(9.5e9, freq)[0] == 15
    assert nearest_band_of(6.5e9, freq)[0] == 0


def test_curve_takes_only_the_runs_at_the_given_drives():
    import vco

    where = vco.Temperature(None, "27 C")
    runs = [vco.Run(3, 13, v) for v in (0.35, 0.4, 0.45, 0.6, 0.8, 0.85)]
    for run in runs:
        run.freq, run.vctrl_mean = 7.9e9 + 400e6 * run.vctrl, run.vctrl + 0.002
    where.add(runs + [vco.Run(3, 12, 0.5), vco.Run(4, 13, 0.5)])
    vctrl, freq = where.curve(3, 13, vco.VCTRL)
    assert vctrl == pytest.approx([0.352, 0.402, 0.602, 0.802, 0.852])
    assert freq == pytest.approx(7.9e9 + 400e6 * (vctrl - 0.002))
    assert len(where.curve(3, 13)[0]) == 6
    with pytest.raises(MeasureError):
        where.curve(3, 13, (0.5, 0.55))


# deck

def test_deck_guides_vvar_and_the_detector_below_vcc():
    guesses = [line for line in netlist(1.425, 1.14).splitlines() if line.startswith(".nodeset")]
    assert len(guesses) == 1
    assert guesses[0].startswith(core_op.start_line() + " v(xpeak.rect)=0.681 ")
    assert "v(th_hi)=0.891" in guesses[0]


def test_dac_units_are_found_by_their_nets_in_any_netlist(tmp_path):
    schematic = (Path(__file__).resolve().parents[1] / "analog" / "osc_core.sp")
    assert unit_instances(schematic) == [f"xmt{k}" for k in range(5)]
    merged = tmp_path / "merged.spice"
    merged.write_text(".subckt osc_core tail vss\n"
                      + "".join(f"X{k + 2} tail gate{k} vss vss sg13_lv_nmos w=1.8u l=0.36u\n+ m={11 << k}\n"
                                for k in range(5))
                      + "X9 vss code_n0 gate0 vss sg13_lv_nmos w=1u l=0.13u\n.ends osc_core\n"
                      + ".subckt other tail vss\nX1 tail gate0 vss vss sg13_lv_nmos w=1u l=1u\n.ends other\n")
    assert unit_instances(merged) == [f"x{k + 2}" for k in range(5)]
    with pytest.raises(MeasureError):
        unit_instances(merged, cell="other")


# tries of a deck of several runs

def write_run(path, stop, freq=8e9):
    time = np.linspace(0, stop, int(round(stop / STEP)) + 1)
    vd = 0.8 * np.sin(2 * np.pi * freq * time)
    rows = "\n".join(f"{t:.6e} {v:.6e} 3e-3 0.6" for t, v in zip(time, vd))
    path.write_text(f"time vd icore vctrl\n{rows}\n")


def test_a_try_that_stops_partway_leaves_only_the_unfinished_runs(tmp_path, monkeypatch):
    import vco
    from spice import SimulationError

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SPICE_SOLVER", "klu")
    stop = 3e-9
    runs = [vco.Run(band, 10, 0.6, stop=stop) for band in range(3)]
    decks = []

    def fake(name, deck, control, may_fail=()):
        decks.append((name, deck, control))
        if len(decks) == 1:
            write_run(tmp_path / "t_0.txt", stop)
            write_run(tmp_path / "t_1.txt", stop / 2)
            raise SimulationError("t: Transient op failed, timestep too small")
        for index in range(3):
            if f"t_{index}.txt" in control:
                write_run(tmp_path / f"t_{index}.txt", stop, 7.9e9)

    monkeypatch.setattr(vco, "simulate", fake)
    vco.transients("t", runs, "* deck", 1.5, 1.2)
    assert [name for name, _, _ in decks] == ["t", "t_try1"]
    assert ".options klu" in decks[0][1] and ".options klu" not in decks[1][1]
    assert "t_0.txt" not in decks[1][2] and "t_1.txt" in decks[1][2] and "t_2.txt" in decks[1][2]
    assert all("save tank_p tank_n vctrl i(vcore) i(vcoil)\n" in control for _, _, control in decks)
    assert runs[0].freq == pytest.approx(8e9, rel=1e-3)
    assert runs[1].freq == pytest.approx(7.9e9, rel=1e-3)


def test_every_try_failing_names_each(tmp_path, monkeypatch):
    import vco
    from spice import SimulationError

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SPICE_SOLVER", "klu")

    def fake(name, deck, control, may_fail=()):
        raise SimulationError(f"{name}: Transient op failed")

    monkeypatch.setattr(vco, "simulate", fake)
    with pytest.raises(SimulationError, match="klu.*then default solver.*then default solver with the shunt"):
        vco.transients("t", [vco.Run(0, 10, 0.6, stop=3e-9)], "* deck", 1.5, 1.2)


def test_a_swing_still_moving_is_run_once_more_for_twice_as_long(tmp_path, monkeypatch):
    import vco

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stop = 4.5e-9
    runs = [vco.Run(15, 16, 0.6, stop=stop, settle=True), vco.Run(15, 17, 0.6, stop=stop, settle=True)]
    decks = []

    def fake(name, deck, control, may_fail=()):
        decks.append((name, control))
        for index in range(2):
            if f"{name}_{index}.txt" not in control:
                continue
            run_stop = float(control.split("tran ")[index + 1].split()[1])
            time = np.linspace(0, run_stop, int(round(run_stop / STEP)) + 1)
            growth = 0.3 if name == "t" and index == 0 else 0.0
            vd = 0.7 * (1 + growth * time / run_stop) * np.sin(2 * np.pi * 8.2e9 * time)
            rows = "\n".join(f"{t:.6e} {v:.6e} 3e-3 0.6" for t, v in zip(time, vd))
            (tmp_path / f"{name}_{index}.txt").write_text(f"time vd icore vctrl\n{rows}\n")

    monkeypatch.setattr(vco, "simulate", fake)
    vco.transients("t", runs, "* deck", 1.5, 1.2)
    assert [name for name, _ in decks] == ["t", "t_longer"]
    assert f"tran {vco.STEP} {2 * stop}" in decks[1][1]
    assert runs[0].stop == pytest.approx(2 * stop) and runs[1].stop == pytest.approx(stop)
    assert runs[0].swing == pytest.approx(0.7, rel=0.02)


def test_a_swing_that_still_moves_when_run_longer_fails(tmp_path, monkeypatch):
    import vco

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fake(name, deck, control, may_fail=()):
        run_stop = float(control.split("tran ")[1].split()[1])
        time = np.linspace(0, run_stop, int(round(run_stop / STEP)) + 1)
        vd = 0.7 * (1 + 1.0 * time / run_stop) * np.sin(2 * np.pi * 8.2e9 * time)
        rows = "\n".join(f"{t:.6e} {v:.6e} 3e-3 0.6" for t, v in zip(time, vd))
        (tmp_path / f"{name}_0.txt").write_text(f"time vd icore vctrl\n{rows}\n")

    monkeypatch.setattr(vco, "simulate", fake)
    with pytest.raises(vco.StillMoving, match="band 15 code 16"):
        vco.transients("t", [vco.Run(15, 16, 0.6, stop=4.5e-9, settle=True)], "* deck", 1.5, 1.2)
