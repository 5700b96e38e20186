import numpy as np
import pytest

import peak
from measure import MeasureError


def test_sample_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 30.0])
    assert peak.sample(time, values, [0.5, 1.5]) == pytest.approx([5.0, 20.0])


def test_sample_fails_outside_or_garbled():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        peak.sample(time, np.array([0.0, 1.0, 2.0]), [3.0])
    with pytest.raises(MeasureError):
        peak.sample(time, np.array([0.0, np.nan, 2.0]), [0.5])


def test_trip_of_two_runs_with_a_known_crossing():
    # from -10 mV at 0.68 V to +6.5 mV at 0.73 V, zero lies 10/16.5 of the way: 0.710303 V
    assert peak.trip_swing([0.68, 0.73], [-0.010, 0.0065]) == pytest.approx(0.710303, abs=1e-6)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_trip_in_both_orders_of_codes(order):
    # a third of the swing less 237 mV trips at 0.711 V; the codes come rising or falling
    swings = np.array([0.62, 0.67, 0.72, 0.77, 0.83, 0.88, 0.93])
    differences = swings / 3 - 0.237
    assert peak.trip_swing(swings[order], differences[order]) == pytest.approx(0.711, abs=1e-9)


def test_trip_uses_the_bracketing_runs_only():
    # a bent curve: only the pair around zero sets the answer, 0.70 + 0.05 * 4/(4+6) = 0.72
    swings = [0.60, 0.70, 0.75, 0.95]
    differences = [-0.050, -0.004, 0.006, 0.200]
    assert peak.trip_swing(swings, differences) == pytest.approx(0.72, abs=1e-9)


def test_trip_fails_without_exactly_one_rising_crossing():
    swings = [0.6, 0.7, 0.8, 0.9]
    with pytest.raises(MeasureError):
        peak.trip_swing(swings, [0.01, 0.02, 0.03, 0.04])
    with pytest.raises(MeasureError):
        peak.trip_swing(swings, [-0.04, -0.03, -0.02, -0.01])
    with pytest.raises(MeasureError):
        peak.trip_swing(swings, [0.02, 0.01, -0.01, -0.02])
    with pytest.raises(MeasureError):
        peak.trip_swing(swings, [-0.01, 0.01, -0.01, 0.01])


def test_trip_fails_on_missing_or_garbled_runs():
    with pytest.raises(MeasureError):
        peak.trip_swing([0.7], [-0.01])
    with pytest.raises(MeasureError):
        peak.trip_swing([0.6, 0.7, 0.8], [-0.01, 0.01])
    with pytest.raises(MeasureError):
        peak.trip_swing([0.6, np.nan, 0.8], [-0.02, -0.01, 0.01])
    with pytest.raises(MeasureError):
        peak.trip_swing([0.6, 0.7, 0.7], [-0.02, -0.01, 0.01])


def tank_swing(amplitude, frequency=8e9, stop=20e-9, step=0.5e-12):
    """Differential tank voltage at 8 GHz with the given envelope."""
    time = np.arange(0.0, stop, step)
    vd = amplitude(time) * np.sin(2 * np.pi * frequency * time)
    return time, vd


def test_envelope_of_a_steady_sine():
    time, vd = tank_swing(lambda t: np.full(t.size, 0.39))
    centres, swings = peak.envelope(time, vd)
    assert swings == pytest.approx(np.full(swings.size, 0.39), abs=1e-4)
    assert np.diff(centres) == pytest.approx(np.full(centres.size - 1, 125e-12), abs=1e-15)


def test_envelope_follows_a_step_of_swing():
    # 0.35 V up to 10 ns, then 0.45 V: every whole cycle reads its own amplitude
    time, vd = tank_swing(lambda t: np.where(t < 10e-9, 0.35, 0.45))
    centres, swings = peak.envelope(time, vd)
    assert swings[centres < 9.8e-9] == pytest.approx(0.35, abs=1e-4)
    assert swings[centres > 10.2e-9] == pytest.approx(0.45, abs=1e-4)


@pytest.mark.parametrize("start", [0.74, 0.84])
def test_settled_swing_of_a_decaying_envelope(start):
    # 0.78 V approached with 3 ns from above or below reads 0.78 V, not the 15.5 ns level
    time, vd = tank_swing(lambda t: 0.78 + (start - 0.78) * np.exp(-t / 3e-9))
    assert peak.settled_swing(time, vd, (6.5e-9, 11e-9, 15.5e-9)) == pytest.approx(0.78, abs=2e-4)


def steps_of_swing(levels, edges=(9e-9, 13.5e-9)):
    """An envelope that holds each level between the edges, which fall between the sampling windows.

    The step of 0.25 ps puts a sample on every crest, so the envelope reads each level exactly."""
    return tank_swing(lambda t: np.select([t < edges[0], t < edges[1]], levels[:2], levels[2]), step=0.25e-12)


def test_settled_swing_takes_a_wandering_envelope_as_it_stands():
    # up 1.2 mV, then back 0.7 mV: no decay to extrapolate, and the last window reads 0.9255 V
    time, vd = steps_of_swing((0.925, 0.9262, 0.9255))
    assert peak.settled_swing(time, vd, (6.5e-9, 11e-9, 15.5e-9)) == pytest.approx(0.9255, abs=1e-5)


def test_settled_swing_caps_a_slow_decay_at_the_slowest_pole():
    # steps of -1 and -0.9 mV would be a 43 ns pole; at 10 ns the ratio is exp(-0.45) = 0.6376, so
    # the final level is 0.9281 - 0.9 mV x 0.6376 / 0.3624 = 0.926517 V
    time, vd = steps_of_swing((0.930, 0.929, 0.9281))
    assert peak.settled_swing(time, vd, (6.5e-9, 11e-9, 15.5e-9)) == pytest.approx(0.926517, abs=2e-6)


@pytest.mark.parametrize("levels", [(0.925, 0.930, 0.9265), (0.920, 0.921, 0.925)])
def test_settled_swing_fails_while_the_envelope_still_moves(levels):
    # back by 3.5 mV after a hump, or a rise that grows to 4 mV, both above the 2 mV of still
    time, vd = steps_of_swing(levels)
    with pytest.raises(MeasureError):
        peak.settled_swing(time, vd, (6.5e-9, 11e-9, 15.5e-9))


def test_settled_swing_needs_three_equal_spacings():
    time, vd = steps_of_swing((0.925, 0.925, 0.925))
    with pytest.raises(MeasureError):
        peak.settled_swing(time, vd, (6.5e-9, 11e-9, 17e-9))
    with pytest.raises(MeasureError):
        peak.settled_swing(time, vd, (6.5e-9, 11e-9))


def test_envelope_fails_on_garbled_or_short_input():
    time, vd = tank_swing(lambda t: np.full(t.size, 0.4))
    garbled = vd.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        peak.envelope(time, garbled)
    with pytest.raises(MeasureError):
        peak.envelope(time[:300], vd[:300])
    with pytest.raises(MeasureError):
        peak.envelope(time, vd[:-1])
    with pytest.raises(MeasureError):
        peak.envelope(time, np.full(time.size, 0.4))


def test_bench_decks_follow_pll_top():
    line = peak.instance("xtank", "tank_loaded", peak.TANK_NETS)
    assert line.split()[1:3] == ["tank_p", "tank_n"] and line.split()[-1] == "tank_loaded"
    divider = peak.derived_subckt(peak.TOP_FILE, "divider_chain", "first_divider", drop=peak.DIVIDER_DROPS)
    assert "xdiv1" in divider and "xdiv2" not in divider
    with pytest.raises(peak.NetlistError):
        peak.instance("xtank", "tank_loaded", peak.TANK_NETS - {"ithr"})


def decay(start_value, final, tau, step=0.0, stop=200e-9):
    """An exponential step from start_value toward final from step on, densely sampled."""
    time = np.linspace(0.0, stop, 200001)
    after = np.clip(time - step, 0.0, None)
    return time, final + (start_value - final) * np.exp(-after / tau)


def settled(time, values, step=0.0, stop=200e-9):
    instants = peak.decisions(step, stop)
    return peak.settle_time(instants, peak.sample(time, values, instants), step, 1e-3)


def test_settle_time_of_known_decay():
    # 25 mV with 15 ns falls under 1 mV after 15 ns x ln 25 = 48.3 ns; the decisions sit at
    # 7.9, 23.9, 39.9 and 55.9 ns, and at 39.9 ns 1.75 mV is left, so 55.9 ns is the first inside
    time, values = decay(0.925, 0.9, 15e-9)
    assert settled(time, values) == pytest.approx(55.9e-9, abs=1e-12)


def test_settle_time_is_the_same_for_a_rising_step():
    time, values = decay(0.9, 0.925, 15e-9)
    assert settled(time, values) == pytest.approx(55.9e-9, abs=1e-12)


def test_settle_time_counts_from_the_step():
    # a step at 100 ns crosses 1 mV at 148.3 ns, and the next decision is at 151.9 ns
    time, values = decay(0.925, 0.9, 15e-9, step=100e-9, stop=300e-9)
    assert settled(time, values, step=100e-9, stop=300e-9) == pytest.approx(51.9e-9, abs=1e-12)


def test_settle_time_of_slow_and_fast_decays():
    # 30 ns x ln 25 = 96.6 ns, next decision 103.9 ns; 5 ns x ln 25 = 16.1 ns, next decision 23.9 ns
    slow = settled(*decay(0.925, 0.9, 30e-9))
    fast = settled(*decay(0.925, 0.9, 5e-9))
    assert slow == pytest.approx(103.9e-9, abs=1e-12)
    assert fast == pytest.approx(23.9e-9, abs=1e-12)
    assert max(slow, fast) == max(fast, slow) == slow


def two_steps(first_tau, second_tau):
    """Steps at 0 and 192 ns, on the decision grid, each an exponential of its own time constant."""
    time = np.linspace(0.0, 400e-9, 400001)
    values = np.where(time < 192e-9, 0.9 + 0.025 * np.exp(-time / first_tau),
                      0.925 - 0.025 * np.exp(-np.clip(time - 192e-9, 0.0, None) / second_tau))
    return time, values


def test_worst_settling_in_both_orders():
    # 30 ns settles at 103.9 ns after its step, 5 ns at 23.9 ns, whichever step comes first
    assert peak.worst_settling(*two_steps(30e-9, 5e-9), [0.0, 192e-9], 400e-9) == pytest.approx(103.9e-9, abs=1e-12)
    assert peak.worst_settling(*two_steps(5e-9, 30e-9), [0.0, 192e-9], 400e-9) == pytest.approx(103.9e-9, abs=1e-12)


def test_worst_settling_needs_a_step():
    time, values = two_steps(5e-9, 5e-9)
    with pytest.raises(MeasureError):
        peak.worst_settling(time, values, [], 400e-9)


def test_step_settled_before_the_first_decision():
    # 1.5 mV with 1 ns is 0.6 uV off at the first decision, so the time is that decision's, 7.9 ns
    time, values = decay(0.9015, 0.9, 1e-9)
    assert settled(time, values) == pytest.approx(7.9e-9, abs=1e-12)


def test_settle_time_fails_without_settling():
    instants = peak.decisions(0.0, 200e-9)
    values = 0.9 + 0.01 * np.arange(instants.size)
    with pytest.raises(MeasureError):
        peak.settle_time(instants, values, 0.0, 1e-3)


def test_settle_time_fails_on_garbled_input():
    instants = peak.decisions(0.0, 200e-9)
    values = np.full(instants.size, 0.9)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        peak.settle_time(instants, values, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        peak.settle_time(instants[:2], values[:2], 0.0, 1e-3)


def test_decisions_sit_just_before_falling_edges():
    instants = peak.decisions(0.0, 64e-9)
    assert instants == pytest.approx([7.9e-9, 23.9e-9, 39.9e-9, 55.9e-9])


def test_wrong_decisions_counts_each_mismatch():
    # high until 40 ns, low after: read at 7.9, 23.9, 39.9, 55.9 and 71.9 ns, two reads are low
    time = np.linspace(0.0, 80e-9, 8001)
    out = np.where(time < 40e-9, 1.2, 0.0)
    instants = peak.decisions(0.0, 80e-9)
    assert peak.wrong_decisions(time, out, instants, 1, 0.6) == 2
    assert peak.wrong_decisions(time, out, instants, 0, 0.6) == 3


def test_wrong_decisions_fail_outside_the_waveform():
    time = np.linspace(0.0, 80e-9, 8001)
    with pytest.raises(MeasureError):
        peak.wrong_decisions(time, np.zeros(time.size), [90e-9], 0, 0.6)


def test_ripple_of_known_sine():
    time = np.linspace(0, 16e-9, 4000)
    values = 0.9 + 0.002 * np.sin(2 * np.pi * 16e9 * time)
    assert peak.ripple(time, values, 0, 16e-9) == pytest.approx(0.004, rel=1e-3)


def test_ripple_fails_on_empty_window():
    time = np.linspace(0, 16e-9, 4000)
    with pytest.raises(MeasureError):
        peak.ripple(time, np.full(4000, 0.9), 20e-9, 30e-9)


def test_ripple_fails_on_garbled_input():
    time = np.linspace(0, 16e-9, 4000)
    values = np.full(4000, 0.9)
    values[10] = np.nan
    with pytest.raises(MeasureError):
        peak.ripple(time, values, 0, 16e-9)
    with pytest.raises(MeasureError):
        peak.ripple(time, values[:-1], 0, 16e-9)


def linear_bank(band):
    """A bank whose 1/f^2 falls by 1.6 % of band 0's a band, 7.5 GHz at band 0."""
    return 7.5e9 / np.sqrt(1 - 0.016 * band)


def test_line_frequency_of_a_linear_bank_is_exact():
    measured = {2: linear_bank(2), 6: linear_bank(6)}
    assert peak.line_frequency(measured, 4) == pytest.approx(linear_bank(4), rel=1e-12)
    assert peak.line_frequency(measured, 9) == pytest.approx(linear_bank(9), rel=1e-12)


def test_line_frequency_takes_the_two_bands_nearest():
    # band 11 is 50 MHz off the line; band 3 is read from 2 and 6 whatever band 11 says
    measured = {2: linear_bank(2), 6: linear_bank(6), 11: linear_bank(11) + 50e6}
    assert peak.line_frequency(measured, 3) == pytest.approx(linear_bank(3), rel=1e-12)
    with pytest.raises(MeasureError):
        peak.line_frequency({2: linear_bank(2)}, 3)


def searched(table, target=8e9, **options):
    """Band that nearest_band picks from a table of frequencies, and the bands it ran in order."""
    runs = []

    def frequency_of(band):
        runs.append(band)
        return table[band]

    return peak.nearest_band(frequency_of, target, **options), runs


# frequencies that the runs at code 16 gave at three corners
CORNER_BANKS = {
    "tt": ({4: 7.66889e9, 9: 7.9964e9, 10: 8.0657e9, 11: 8.13665e9}, 9, [4, 11, 9]),
    "ss_hot": ({4: 7.34661e9, 11: 7.81512e9, 13: 7.96468e9, 14: 8.04201e9}, 13, [4, 11, 13]),
    "ff_cold": ({3: 7.96442e9, 4: 8.02465e9, 11: 8.47788e9}, 4, [4, 11]),
}


@pytest.mark.parametrize("corner", sorted(CORNER_BANKS))
def test_nearest_band_of_measured_banks(corner):
    # tt: band 9 is 3.6 MHz under 8 GHz, and the line puts band 10 65.6 MHz over it, so 10 is not run
    table, band, runs = CORNER_BANKS[corner]
    assert searched(table) == (band, runs)


def test_nearest_band_runs_a_neighbour_the_guard_does_not_clear():
    # at ss_hot the line puts band 14 only 7.3 MHz farther than band 13; with a guard of 10 MHz it is run
    table, _, _ = CORNER_BANKS["ss_hot"]
    assert searched(table, guard=1.25e-3) == (13, [4, 11, 13, 14])


@pytest.mark.parametrize("offset", [-1e6, 1e6])
def test_nearest_band_either_side_of_a_midpoint(offset):
    # 1 MHz under the midpoint of bands 6 and 7 is band 6, 1 MHz over it band 7; both are run
    table = {band: linear_bank(band) for band in range(16)}
    middle = (table[6] + table[7]) / 2
    band, runs = searched(table, target=middle + offset)
    assert band == (6 if offset < 0 else 7)
    assert {6, 7} <= set(runs)


def test_nearest_band_takes_the_lower_band_on_a_tie():
    # 62.5 MHz a band keeps the midpoint of bands 6 and 7, 7.90625 GHz, exact
    table = {band: 7.5e9 + 62.5e6 * band for band in range(16)}
    assert searched(table, target=7.90625e9)[0] == 6


def test_nearest_band_beyond_the_bank():
    table = {band: linear_bank(band) for band in range(16)}
    assert searched(table, target=7e9)[0] == 0
    assert searched(table, target=9.5e9)[0] == 15


def test_nearest_band_of_a_garbled_bank_fails():
    table = {band: linear_bank(band) for band in range(16)}
    table[11] = table[3]
    with pytest.raises(MeasureError):
        searched(table)
    table[11] = np.nan
    with pytest.raises(MeasureError):
        searched(table)


def tank_with_runs(runs, band=9):
    tank = peak.Tank()
    for code, margin in runs:
        tank.runs[(band, code)] = {"high": margin}
    return tank


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_predicted_code_from_two_failing_runs(order):
    # -70 mV at code 13 and -52 mV at 14 rise 18 mV a code, so zero comes at 16.9 and code 17 passes
    runs = [(13, -0.070), (14, -0.052)][order]
    assert tank_with_runs(runs).predicted_code(9, "high") == 17


def test_predicted_code_uses_the_runs_nearest_zero():
    # codes 15 and 16 straddle zero at 15.9, so 16; with the far run at 10, 15 would put it at 22.5
    tank = tank_with_runs([(10, -0.030), (15, -0.018), (16, 0.002)])
    assert tank.predicted_code(9, "high") == 16


def test_predicted_code_needs_two_distinct_runs():
    with pytest.raises(MeasureError):
        tank_with_runs([(13, -0.070)]).predicted_code(9, "high")
    with pytest.raises(MeasureError):
        tank_with_runs([(13, -0.070), (14, -0.070)]).predicted_code(9, "high")
    with pytest.raises(MeasureError):
        tank_with_runs([(13, -0.070), (14, -0.052)], band=4).predicted_code(9, "high")


def probe_waves(frequency=8.1e9, early=1.4, late=0.84, stop=peak.FREQUENCY_STOP):
    """A short run whose differential swing is early up to 1.5 ns and late after it."""
    time = np.arange(0.0, stop, 2.2727e-12)
    vd = np.where(time < 1.5e-9, early, late) * np.sin(2 * np.pi * frequency * time)
    flat = np.full(time.size, 0.83)
    return {"time": time, "v(tank_p)": 1.5 + vd / 2, "v(tank_n)": 1.5 - vd / 2, "v(pk)": flat, "v(th_lo)": flat - 0.004,
            "v(th_hi)": flat + 0.057}


def test_probe_keeps_the_frequency_and_swing_of_its_window(monkeypatch):
    # the window starts at 2 ns, so the 1.4 V of the start does not reach the 0.84 V read
    tank = peak.Tank()
    monkeypatch.setattr(tank, "transient", lambda *args, **options: probe_waves())
    assert tank.frequency(9) == pytest.approx(8.1e9, rel=1e-5)
    assert tank.probes[(9, peak.FIRST_CODE)]["frequency"] == pytest.approx(8.1e9, rel=1e-5)
    assert tank.probes[(9, peak.FIRST_CODE)]["swing"] == pytest.approx(0.84, abs=1e-3)
    assert tank.rest == pytest.approx({"pk": 0.83, "th_lo": 0.826, "th_hi": 0.887})


def test_probe_of_a_garbled_run_fails(monkeypatch):
    waves = probe_waves()
    waves["v(tank_p)"][1500] = np.nan
    tank = peak.Tank()
    monkeypatch.setattr(tank, "transient", lambda *args, **options: waves)
    with pytest.raises(MeasureError):
        tank.frequency(9)


def test_windows_lie_inside_their_runs():
    assert peak.SWING_SAMPLES[0] - peak.SWING_AVERAGE / 2 > 0
    assert peak.SWING_SAMPLES[-1] + peak.SWING_AVERAGE / 2 < peak.SWING_STOP
    assert 0 < peak.FREQUENCY_WINDOW < peak.FREQUENCY_STOP
