import math
import os

import numpy as np
import pytest

import core_op
import pump
from measure import MeasureError
from pump import (BENCH_RELEASE, CHARGE_CYCLES, RELEASE, charges, edge_offsets, feedback_guess, fundamental,
                  gain_and_lock, loop_circuit, loop_figures, oscillator_circuit, predict_band, search_step, spur_dbc,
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


def test_edge_offsets_take_the_nearest_feedback_edge():
    ref_edges = 2.4e-9 + PERIOD * np.arange(3)
    fb_edges = np.array([0.4e-9, 2.398e-9, 6.4035e-9, 10.4035e-9, 12.4e-9])
    assert edge_offsets(ref_edges, fb_edges) == pytest.approx([-2e-12, 3.5e-12, 3.5e-12], abs=1e-16)
    assert edge_offsets(ref_edges[::-1], fb_edges[::-1]) == pytest.approx([3.5e-12, 3.5e-12, -2e-12], abs=1e-16)


def test_edge_offsets_without_a_feedback_edge_fail():
    with pytest.raises(MeasureError):
        edge_offsets([2.4e-9, 6.4e-9], [2.41e-9])
    with pytest.raises(MeasureError):
        edge_offsets([2.4e-9], [])


def run(offset, charge, cycles=CHARGE_CYCLES):
    return {"offset": offset, "charge": charge, "cycles": cycles}


def test_search_steps_from_one_run_along_the_slope():
    # -0.5 fC at 2 ps against 0.25 fC/ps puts zero charge at 4 ps, which the run is too far from to measure
    target, nearest = search_step([run(2e-12, -0.5e-15)], slope=0.25e-3)
    assert target == pytest.approx(4e-12)
    assert nearest is None
    target, nearest = search_step([run(-2e-12, 0.5e-15)], slope=0.25e-3)
    assert target == pytest.approx(-4e-12)
    assert nearest is None


def test_search_takes_the_line_and_its_whole_run():
    first, second = run(1e-12, ICP * 6e-12, cycles=1), run(-4.8e-12, ICP * 0.2e-12)
    for runs in ([first, second], [second, first]):
        target, nearest = search_step(runs)
        assert target == pytest.approx(-5e-12, abs=1e-16)
        assert nearest is second


def test_search_measures_only_with_a_whole_run_near_the_target():
    # the one-cycle run lies on the root, the whole run 0.6 ps from it
    short, whole = run(-5e-12, 0.0, cycles=1), run(-5.6e-12, ICP * -0.6e-12)
    assert search_step([short, whole]) == (pytest.approx(-5e-12), None)
    assert search_step([short]) == (pytest.approx(-5e-12), None)
    near = run(-5.3e-12, ICP * -0.3e-12)
    assert search_step([short, whole, near])[1] is near


def test_search_without_runs_or_a_rising_line_fails():
    with pytest.raises(MeasureError):
        search_step([])
    with pytest.raises(MeasureError):
        search_step([run(0.0, 1e-15), run(2e-12, 0.5e-15)])
    with pytest.raises(MeasureError):
        search_step([run(0.0, 1e-15), run(math.nan, 0.5e-15)])


def test_feedback_edge_follows_the_release():
    assert feedback_guess() == pytest.approx(2.9e-9)
    assert feedback_guess(BENCH_RELEASE) == pytest.approx(1.9e-9)


def test_loop_deck_releases_the_dividers_when_told():
    shared = [line for line in loop_circuit(1.2, 1.5, 0.6).splitlines() if line.startswith("vrst ")]
    early = [line for line in loop_circuit(1.2, 1.5, 0.6, release=BENCH_RELEASE).splitlines()
             if line.startswith("vrst ")]
    assert shared == [f"vrst rst_drive 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 50e-12:.6e} 1.2)"]
    assert early == ["vrst rst_drive 0 pwl(0 0 2.500000e-10 0 3.000000e-10 1.2)"]


def devices(deck):
    return [line.split()[0] for line in deck.splitlines() if line[:1] in ("x", "r", "c", "v")]


def test_feedback_deck_keeps_the_order_of_the_whole_deck_up_to_the_pfd():
    whole = devices(loop_circuit(1.14, 1.425, 0.58, band=13))
    feedback = devices(loop_circuit(1.14, 1.425, 0.58, band=13, feedback_only=True))
    assert feedback[:-1] == whole[:whole.index("clogic_ok") + 1]
    assert feedback[-1] == "xsink_ib_osc"
    assert whole.count("xsink_ib_osc") == 0
    assert not {"xpump", "xfilter", "xcore", "xcoil"} & set(feedback)


def loop_run(offset, up_width, dn_width, ripple=0.0, swing=0.0, vdd=1.2, source=2e-9, cycles=2):
    """A loop run's vectors: square ref and fb, fb late by offset, pulses of 250 uA up and down per cycle
    starting at the ref edge, and vctrl with a tone of amplitude ripple at fref."""
    time = np.arange(0, source + (cycles + 1.5) * PERIOD, 0.1e-12)
    phase = lambda start: ((time - start) % PERIOD < PERIOD / 2) & (time >= start)
    current = pulse_train(time - source, 0, up_width, ICP) - pulse_train(time - source, 0, dn_width, ICP)
    current[time < source] = 0
    return {
        "time": time,
        "v(ref)": np.where(phase(source), vdd, 0.0),
        "v(fb)": np.where(phase(source + offset), vdd, 0.0),
        "i(vsense)": current,
        "v(vctrl)": 0.6 + ripple * np.sin(2 * np.pi * time / PERIOD),
        "vd": swing * np.sin(2 * np.pi * 8e9 * time),
    }


def test_loop_figures_of_a_known_run():
    # 200 ps up against 180 ps down at 250 uA is 5 fC a cycle
    figures = loop_figures(loop_run(3e-12, 200e-12, 180e-12, ripple=100e-6), 2e-9, 2, 1.2)
    assert figures["offset"] == pytest.approx(3e-12, abs=1e-13)
    assert figures["charge"] == pytest.approx(5e-15, rel=0.01)
    assert figures["charge_spread"] == pytest.approx(0, abs=0.1e-15)
    assert figures["ripple"] == pytest.approx(100e-6, rel=0.01)
    assert figures["vctrl"] == pytest.approx(0.6, abs=30e-6)
    assert figures["cycles"] == 2 and figures["source"] == 2e-9


def test_loop_figures_keep_their_signs():
    early = loop_figures(loop_run(-3e-12, 180e-12, 200e-12), 2e-9, 2, 1.2)
    assert early["offset"] == pytest.approx(-3e-12, abs=1e-13)
    assert early["charge"] == pytest.approx(-5e-15, rel=0.01)


def test_loop_figures_of_a_ringing_tank_or_a_short_run_fail():
    with pytest.raises(MeasureError, match="tank"):
        loop_figures(loop_run(0, 200e-12, 200e-12, swing=0.05), 2e-9, 2, 1.2)
    with pytest.raises(MeasureError):
        loop_figures(loop_run(0, 200e-12, 200e-12, cycles=1), 2e-9, 2, 1.2)
    with pytest.raises(KeyError):
        loop_figures({key: value for key, value in loop_run(0, 1e-10, 1e-10).items() if key != "v(fb)"},
                     2e-9, 2, 1.2)


class Run:
    def __init__(self, fallbacks):
        self.cpu_s = 10.0
        self.fallbacks = fallbacks


def test_quiet_runs_take_the_default_solver_after_klu_fails(monkeypatch):
    bench = pump.Bench.__new__(pump.Bench)
    bench.cpu_s, bench.fallbacks, bench.guesses, bench.klu = 0.0, 0, ".nodeset v(a)=1", True
    tries = []
    monkeypatch.setattr(core_op, "simulate",
                        lambda name, *args, **kwargs: tries.append((name, kwargs["klu"])) or Run(1 - len(tries) // 2))
    solver = os.environ.get("SPICE_SOLVER")
    bench.quiet("loop1", "vdd vdd 0 1.2", "tran 1p 1n")
    bench.quiet("loop2", "vdd vdd 0 1.2", "tran 1p 1n")
    assert tries == [("loop1", True), ("loop2", False)]
    assert bench.klu is False and bench.fallbacks == 1 and bench.cpu_s == 20.0
    assert os.environ.get("SPICE_SOLVER") == solver


def test_quiet_runs_stay_on_klu_while_it_holds(monkeypatch):
    bench = pump.Bench.__new__(pump.Bench)
    bench.cpu_s, bench.fallbacks, bench.guesses, bench.klu = 0.0, 0, "", True
    tries = []
    monkeypatch.setattr(core_op, "simulate", lambda name, *args, **kwargs: tries.append(kwargs) or Run(0))
    bench.quiet("loop1", "vdd vdd 0 1.2", "tran 1p 1n")
    bench.quiet("loop2", "vdd vdd 0 1.2", "tran 1p 1n")
    assert len(tries) == 2 and all(kwargs["shunt"] for kwargs in tries)
    assert bench.klu is True and bench.fallbacks == 0


def test_klu_tries_of_the_loop_deck_skip_source_stepping(monkeypatch):
    bench = pump.Bench.__new__(pump.Bench)
    bench.cpu_s, bench.fallbacks, bench.runs, bench.guesses, bench.klu = 0.0, 0, 4, "", True
    monkeypatch.setattr(core_op, "operating_point", lambda name, circuit, **kwargs: (".nodeset v(a)=1", Run(0)))
    tries = []
    monkeypatch.setattr(core_op, "simulate", lambda name, *args, **kwargs: tries.append(kwargs) or Run(0))
    bench.start("vdd vdd 0 1.2")
    bench.quiet("loop5", "vdd vdd 0 1.2", "tran 1p 1n")
    assert tries[0]["klu_guesses"].splitlines() == [".nodeset v(a)=1", ".options srcsteps=0"]
    assert bench.runs == 5
