import numpy as np
import pytest

from loop import lock_figures
import measure
from measure import MeasureError

VDD = 1.2
VCC = 1.5


def loop_waves(fb_delay, divide=32, cycles=14, jitter=None, idd=-2e-3, icc=-10e-3):
    """Reference at 250 MHz, feedback delayed, tank at divide times the feedback."""
    period = 4e-9
    time = np.arange(0, cycles * period, 1e-12) + 0.3e-12
    ref = VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * time / period)))
    delay = np.full(time.size, fb_delay)
    if jitter is not None:
        delay = delay + jitter(time)
    fb = VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * (time - delay) / period)))
    tank = 0.4 * np.sin(2 * np.pi * divide * (time - delay) / period)
    return {
        "time": time,
        "v(ref)": ref,
        "v(fb)": fb,
        "v(xtop.tank_p)": VCC + tank,
        "v(xtop.tank_n)": VCC - tank,
        "v(vctrl)": np.full(time.size, 0.6),
        "i(vvdd)": np.full(time.size, idd),
        "i(vvcc)": np.full(time.size, icc),
    }


def test_locked_loop_with_lagging_feedback():
    figures = lock_figures(loop_waves(12e-12), stop=56e-9, vdd=VDD, vcc=VCC)
    assert figures["phase_error_ps"] == pytest.approx(12, abs=0.3)
    assert figures["mean_error_ps"] == pytest.approx(12, abs=0.3)
    assert figures["wander_ps"] == pytest.approx(0, abs=0.3)
    assert figures["ratio"] == 32
    assert figures["power_mw"] == pytest.approx(1.2 * 2 + 1.5 * 10, rel=1e-6)


def test_leading_feedback_gives_a_negative_mean_and_the_same_magnitude():
    figures = lock_figures(loop_waves(-12e-12), stop=56e-9, vdd=VDD, vcc=VCC)
    assert figures["mean_error_ps"] == pytest.approx(-12, abs=0.3)
    assert figures["phase_error_ps"] == pytest.approx(12, abs=0.3)


def test_wander_of_a_slow_phase_ramp():
    figures = lock_figures(loop_waves(0.0, jitter=lambda t: 5e-12 * t / 56e-9), stop=56e-9, vdd=VDD, vcc=VCC)
    assert figures["wander_ps"] == pytest.approx(5 * 40 / 56, abs=0.3)


def test_wrong_division_shows_in_the_ratio():
    assert lock_figures(loop_waves(0.0, divide=31), stop=56e-9, vdd=VDD, vcc=VCC)["ratio"] == 31
    assert lock_figures(loop_waves(0.0, divide=16), stop=56e-9, vdd=VDD, vcc=VCC)["ratio"] == 16


def test_missing_vectors_or_edges_fail():
    waves = loop_waves(0.0)
    del waves["v(fb)"]
    with pytest.raises(KeyError):
        lock_figures(waves, stop=56e-9, vdd=VDD, vcc=VCC)
    with pytest.raises(MeasureError):
        lock_figures(loop_waves(0.0, cycles=5), stop=20e-9, vdd=VDD, vcc=VCC)


# netlist derivation

import math  # noqa: E402
from pathlib import Path  # noqa: E402

import core_op  # noqa: E402
import loop  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "loop_top.sp"


def test_subckt_ports_and_continued_lines():
    ports, elements = loop.read_subckt(CASE, "demo_top")
    assert ports == ["ref", "fb", "ctl", "vdd", "vss"]
    assert "xpump up dn cp vdd vss pump_cell" in elements
    assert "cw_div div vss 10f" in elements
    assert loop.element_nets("xpump up dn cp vdd vss pump_cell") == ["up", "dn", "cp", "vdd", "vss"]
    assert loop.element_nets("xbuf a b buffer itail=4m") == ["a", "b"]


def test_dropped_instance_leaves_ties_on_its_orphaned_nets():
    text = loop.derived_subckt(CASE, "demo_top", "small_top", drop=["xpfd"])
    lines = text.splitlines()
    assert lines[0] == ".subckt small_top ref fb ctl vdd vss"
    assert not any(line.startswith("xpfd") for line in lines)
    assert "r_tie_up up vss 1g" in lines and "r_tie_dn dn vss 1g" in lines
    assert not any(line.startswith(("r_tie_vdd", "r_tie_vss")) for line in lines)
    assert lines[-1] == ".ends small_top"


def test_rewired_filter_input_and_added_meter():
    text = loop.derived_subckt(CASE, "demo_top", "metered", rewire={"xfilter": {"cp": "cp_in"}},
                               extra=["v_meter cp cp_in 0"])
    assert "xfilter cp_in ctl vss filter_cell" in text
    assert "xpump up dn cp vdd vss pump_cell" in text
    assert "v_meter cp cp_in 0" in text
    assert "r_tie" not in text


def test_stale_or_broken_netlists_fail():
    with pytest.raises(loop.NetlistError):
        loop.derived_subckt(CASE, "demo_top", "x", drop=["xlogic"])
    with pytest.raises(loop.NetlistError):
        loop.read_subckt(CASE, "nokit_top")
    with pytest.raises(loop.NetlistError):
        loop.read_subckt(CASE, "no_end")
    with pytest.raises(loop.NetlistError):
        loop.element_nets("xlonely")


def test_inlined_chain_maps_its_ports():
    ports, elements = loop.inlined(CASE, "demo_top", ["xchain"])
    assert ports == ["ref", "fb", "ctl", "vdd", "vss"]
    assert "x1 ref mid vdd vss stage" in elements
    assert "x2 mid div vdd vss stage" in elements
    assert not any(line.startswith("xchain") for line in elements)
    with pytest.raises(loop.NetlistError):
        loop.inlined(CASE, "clash_top", ["xchain"])
    with pytest.raises(loop.NetlistError):
        loop.inlined(CASE, "demo_top", ["xnothing"])


# vctrl search

def quadratic_curve(vctrl):
    return 7.72e9 + 500e6 * vctrl - 100e6 * vctrl ** 2


# 8 GHz on the curve above, by the quadratic formula: 0.6426 V
CURVE_ROOT = (500e6 - math.sqrt(500e6 ** 2 - 4 * 100e6 * 0.28e9)) / (2 * 100e6)


def test_secant_search_reaches_the_target():
    calls = []

    def open_loop(attempt, vctrl):
        calls.append(vctrl)
        return quadratic_curve(vctrl), 1e-9 * attempt

    (vctrl, frequency, _), tries = loop.find_vctrl(open_loop, (0.5, 0.7), tries=5)
    assert abs(frequency - 8e9) < loop.SEARCH_TOLERANCE
    assert vctrl == pytest.approx(CURVE_ROOT, abs=2e-3)
    assert tries == len(calls) <= 4
    assert calls[:2] == [0.5, 0.7]


def test_secant_search_from_one_guess_and_a_slope():
    (vctrl, frequency, _), tries = loop.find_vctrl(lambda _, v: (quadratic_curve(v), 0.0), (0.6,), slope=300e6)
    assert abs(frequency - 8e9) < loop.SEARCH_TOLERANCE
    assert vctrl == pytest.approx(CURVE_ROOT, abs=2e-3)
    with pytest.raises(loop.LoopError):
        loop.find_vctrl(lambda _, v: (quadratic_curve(v), 0.0), (0.6,))
    with pytest.raises(loop.LoopError):
        loop.find_vctrl(lambda _, v: (7.9e9, 0.0), (0.5, 0.7))


@pytest.mark.parametrize("table, nearest", [((8.002e9, 7.997e9), 0), ((7.997e9, 8.002e9), 1)])
def test_search_returns_the_nearest_try(table, nearest):
    def open_loop(attempt, vctrl):
        return table[attempt], float(attempt)

    (_, frequency, first_fb), tries = loop.find_vctrl(open_loop, (0.5, 0.7), tolerance=1e3, tries=2)
    assert tries == 2
    assert frequency == table[nearest] and first_fb == nearest


def test_start_error_above_5_mhz_aborts():
    assert loop.check_start(8.0049e9) == pytest.approx(4.9e6)
    assert loop.check_start(7.9951e9) == pytest.approx(-4.9e6)
    for frequency in (8.0051e9, 7.9949e9, float("nan")):
        with pytest.raises(loop.LoopError):
            loop.check_start(frequency)


# band and code by the logic's rules

def band_table(low=7.3e9, high=8.7e9, bands=16):
    # binary-weighted bank: 1/f^2 falls linearly with the band
    return [(low ** -2 + (high ** -2 - low ** -2) * band / (bands - 1)) ** -0.5 for band in range(bands)]


def brute_nearest(table, target):
    return min(range(len(table)), key=lambda band: (abs(table[band] - target), band))


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_nearest_band_either_side_and_on_a_tie(share):
    table = band_table()
    target = table[8] + share * (table[9] - table[8])
    calls = []

    def frequency_of(band):
        calls.append(band)
        return table[band]

    chosen = loop.nearest_band(frequency_of, target)
    assert chosen == brute_nearest(table, target) == (8 if share < 0.5 else 9)
    assert len(calls) <= 6


def test_nearest_band_at_the_ends_and_an_exact_tie():
    table = band_table()
    assert loop.nearest_band(lambda band: table[band], 7.0e9) == 0
    assert loop.nearest_band(lambda band: table[band], 9.0e9) == 15
    flat = [7.5e9 + 100e6 * band for band in range(16)]
    assert loop.nearest_band(lambda band: flat[band], 7.5e9 + 100e6 * 6.5) == 6


def test_band_search_fails_on_a_garbled_table():
    table = band_table()
    table[7], table[9] = table[9], table[7]
    with pytest.raises(measure.MeasureError):
        loop.nearest_band(lambda band: table[band], table[8] + 1e6, first=(4, 11))
    with pytest.raises(measure.MeasureError):
        loop.nearest_band(lambda band: float("nan"), 8e9)


@pytest.mark.parametrize("threshold, lowest", [(17.4, 18), (18.0, 18), (0.0, 0), (-3.0, 0), (30.5, 31)])
def test_lowest_passing_code(threshold, lowest):
    def margin_of(code):
        return 0.02 * (code - threshold)

    assert loop.lowest_code(margin_of) == lowest
    assert loop.lowest_code(margin_of, slope=0.02) == lowest
    assert loop.lowest_code(margin_of, first=2, slope=0.01) == lowest


def test_code_search_fails_when_nothing_passes_or_the_margin_falls():
    with pytest.raises(measure.MeasureError):
        loop.lowest_code(lambda code: 0.02 * (code - 40))
    with pytest.raises(measure.MeasureError):
        loop.lowest_code(lambda code: 0.02 * (17.5 - code))
    with pytest.raises(measure.MeasureError):
        loop.lowest_code(lambda code: float("nan"))


def test_calibration_rechecks_the_band_at_the_chosen_code():
    table = band_table()
    target = table[8] + 0.55 * (table[9] - table[8])

    # each band rises 4 MHz a code as the tail current falls, so band 9, nearest at code 16, lies
    # farther than band 8 at its own lowest passing code
    def frequency_of(band, code):
        return table[band] - 4e6 * (code - 16)

    def margin_of(band, code):
        return 0.02 * (code - (10.5 if band < 9 else 9.5))

    assert loop.nearest_band(lambda band: frequency_of(band, 16), target) == 9
    band, code = loop.calibrate(frequency_of, margin_of, target)
    assert (band, code) == (8, 11)
    assert band == brute_nearest([frequency_of(b, code) for b in range(16)], target)


def test_calibration_from_a_first_code_guess_ends_at_the_same_codes():
    table = band_table()
    target = table[8] + 0.55 * (table[9] - table[8])
    tried = []

    def margin_of(band, code):
        tried.append((band, code))
        return 0.02 * (code - 10.5)

    plain = loop.calibrate(lambda band, code: table[band], margin_of, target)
    tried.clear()
    guessed = loop.calibrate(lambda band, code: table[band], margin_of, target, first_of=lambda band: 12)
    assert guessed == plain == (9, 11)
    assert tried[0] == (9, 12)
    tried.clear()
    assert loop.calibrate(lambda band, code: table[band], margin_of, target, first_of=lambda band: 40) == (9, 11)
    assert tried[0] == (9, 31)


# detector margin

def swing_time(step=1e-12):
    return np.linspace(0, loop.SWING_STOP, int(round(loop.SWING_STOP / step)) + 1)


def test_swing_samples_lie_inside_the_run():
    first, middle, last = loop.SWING_SAMPLES
    assert middle - first == pytest.approx(last - middle, rel=1e-6)
    assert first - loop.SWING_AVERAGE / 2 > 0
    assert last + loop.SWING_AVERAGE / 2 <= loop.SWING_STOP
    # the swing run stands for the first settled run, whose vctrl samples and handover window end at its stop
    assert loop.SWING_STOP > max(7e-9 + loop.SWING_AVERAGE / 2, loop.SETTLED_WINDOW, loop.FREQUENCY_WINDOW)


def approach(final, start, tau=15e-9, ripple=1e-3):
    time = swing_time()
    values = final + (start - final) * np.exp(-time / tau) + ripple * np.sin(2 * np.pi * 8e9 * time)
    return time, values


@pytest.mark.parametrize("final, start", [(12e-3, -40e-3), (-5e-3, 30e-3), (0.0, 5e-3)])
def test_settled_level_of_one_pole(final, start):
    time, values = approach(final, start)
    assert loop.settled_level(time, values, loop.SWING_SAMPLES) == pytest.approx(final, abs=0.1e-3)


def test_settled_level_caps_slow_poles():
    time, values = approach(0.0, -30e-3, tau=60e-9, ripple=0)
    capped = loop.settled_level(time, values, loop.SWING_SAMPLES)
    last = values[np.searchsorted(time, loop.SWING_SAMPLES[-1])]
    assert last < capped < -2e-3
    assert loop.settled_level(time, values, loop.SWING_SAMPLES, slowest=100e-9) == pytest.approx(0, abs=0.1e-3)


def test_settled_level_of_a_trace_that_turns_back():
    # an early hump, then a 20 ns decay toward +10 mV
    time = swing_time()
    values = 10e-3 + 9e-3 * np.exp(-time / 20e-9) - 20e-3 * np.exp(-time / 2.5e-9)
    means = [values[np.searchsorted(time, centre)] for centre in loop.SWING_SAMPLES]
    assert means[0] < means[1] and means[2] < means[1]
    level = loop.settled_level(time, values, loop.SWING_SAMPLES)
    assert 10e-3 - 1e-3 < level < means[2]


def test_settled_level_follows_a_drift_that_does_not_slow():
    time = swing_time()
    values = 12e-3 - 0.1e-3 * (time / 1e-9) - 0.004e-3 * (time / 1e-9) ** 2
    level = loop.settled_level(time, values, loop.SWING_SAMPLES)
    assert level < values[np.searchsorted(time, loop.SWING_SAMPLES[-1])] - 3e-3


def test_settled_level_at_the_top_of_a_hump():
    # the first step barely moves, the second turns back
    first, middle, _ = loop.SWING_SAMPLES
    spacing = middle - first
    time = swing_time()
    values = 16e-3 - 1e-3 * ((time - first - 0.55 * spacing) / (1.45 * spacing)) ** 2
    means = [values[np.searchsorted(time, centre)] for centre in loop.SWING_SAMPLES]
    level = loop.settled_level(time, values, loop.SWING_SAMPLES)
    assert level < means[2] < means[0]


def test_settled_level_of_a_flat_trace():
    time = swing_time()
    assert loop.settled_level(time, np.full(time.size, 7e-3), loop.SWING_SAMPLES) == pytest.approx(7e-3)


def test_settled_level_rejects_growth_and_garbled_input():
    first, middle, last = loop.SWING_SAMPLES
    spacing = middle - first
    time = swing_time()
    with pytest.raises(measure.MeasureError):
        loop.settled_level(time, 1e-3 * np.exp(time / (0.9 * spacing)), loop.SWING_SAMPLES)
    with pytest.raises(measure.MeasureError):
        loop.settled_level(time, 1e-3 * ((time - first + spacing) / spacing) ** 3, loop.SWING_SAMPLES)
    # under 0.2 mV a step counts as still, and the last window mean stands
    assert loop.settled_level(time, 5e-3 + 1e-4 * time / 18e-9, loop.SWING_SAMPLES) == pytest.approx(
        5e-3 + 1e-4 * last / 18e-9, abs=1e-7)
    with pytest.raises(measure.MeasureError):
        loop.settled_level(time, np.zeros(time.size), (first, middle - 0.5e-9, last))
    with pytest.raises(measure.MeasureError):
        loop.settled_level(time, np.zeros(time.size - 1), loop.SWING_SAMPLES)
    with pytest.raises(measure.MeasureError):
        loop.settled_level(time, np.full(time.size, np.nan), loop.SWING_SAMPLES)
    with pytest.raises(measure.MeasureError):
        loop.settled_level(time, np.zeros(time.size), (middle, last, 2 * last - middle))


# correction

def pump_waves(errors, icp, gain=1.0, period=4e-9):
    """Pump current of a tristate pfd for the error alone, since matched sources cancel in the reset."""
    time = np.arange(0, (len(errors) + 1) * period, 0.1e-12)
    current = np.zeros(time.size)
    edges = period * (1 + np.arange(len(errors)))
    for edge, error in zip(edges, errors):
        first, last = (edge, edge + error) if error > 0 else (edge + error, edge)
        current[(time >= first) & (time < last)] = gain * icp * np.sign(error)
    return time, current, edges


@pytest.mark.parametrize("errors", [[80e-12] * 10, [-50e-12] * 10, [80e-12] * 5 + [-40e-12] * 5])
def test_correction_of_a_matched_pump_is_one(errors):
    time, current, edges = pump_waves(errors, 250e-6)
    figure, charge = loop.correction(time, current, edges, np.array(errors), 250e-6)
    assert figure == pytest.approx(1.0, abs=0.01)
    assert charge == pytest.approx(250e-6 * sum(errors), rel=0.01)


@pytest.mark.parametrize("gain, expected", [(-1.0, -1.0), (0.5, 0.5), (2.0, 2.0)])
def test_correction_sign_and_scale(gain, expected):
    errors = [80e-12] * 10
    time, current, edges = pump_waves(errors, 250e-6, gain=gain)
    figure, _ = loop.correction(time, current, edges, np.array(errors), 250e-6)
    assert figure == pytest.approx(expected, abs=0.01)


def test_correction_fails_on_missing_or_garbled_input():
    errors = np.full(10, 80e-12)
    time, current, edges = pump_waves(errors, 250e-6)
    with pytest.raises(measure.MeasureError):
        loop.correction(time, current, edges[:-1], errors, 250e-6)
    with pytest.raises(measure.MeasureError):
        loop.correction(time, current, edges, errors, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.correction(time, current, edges, np.zeros(10), 250e-6)
    with pytest.raises(measure.MeasureError):
        loop.correction(time, current, edges, np.full(10, np.nan), 250e-6)
    with pytest.raises(measure.MeasureError):
        loop.correction(time, current, edges + 10e-9, errors, 250e-6)
    with pytest.raises(measure.MeasureError):
        loop.correction(time, current[:-1], edges, errors, 250e-6)


# figures after the step

def stepped_waves(settled, departure, gain=1.0, divide=32, icp=250e-6):
    """A loop held at settled plus departure, its pump driving icp times gain for the departure alone."""
    waves = loop_waves(settled + departure, divide=divide)
    time = waves["time"]
    current = np.zeros(time.size)
    for edge in 4e-9 * np.arange(1, 14):
        first, last = sorted((edge, edge + departure))
        current[(time >= first) & (time < last)] = gain * icp * np.sign(departure)
    waves[loop.METER] = current
    return waves


@pytest.mark.parametrize("settled, departure", [(20e-12, 80e-12), (-20e-12, 80e-12), (20e-12, -50e-12),
                                                (-20e-12, -50e-12)])
def test_step_figures_of_a_matched_pump_about_its_settled_value(settled, departure):
    figures = loop.step_figures(stepped_waves(settled, departure), 2e-9, settled, 250e-6, VDD)
    assert figures["step_ratio"] == 32
    assert figures["correction"] == pytest.approx(1.0, abs=0.02)
    assert figures["step_error_sum_ps"] == pytest.approx(10 * departure * 1e12, abs=0.5)


def test_step_figures_show_the_pump_sign_and_scale_and_the_division():
    assert loop.step_figures(stepped_waves(10e-12, 80e-12, gain=-1.0), 2e-9, 10e-12, 250e-6,
                             VDD)["correction"] == pytest.approx(-1.0, abs=0.02)
    assert loop.step_figures(stepped_waves(10e-12, 80e-12, gain=0.5), 2e-9, 10e-12, 250e-6,
                             VDD)["correction"] == pytest.approx(0.5, abs=0.02)
    assert loop.step_figures(stepped_waves(10e-12, 80e-12, divide=31), 2e-9, 10e-12, 250e-6,
                             VDD)["step_ratio"] == 31


def test_step_figures_fail_on_missing_or_garbled_input():
    waves = stepped_waves(10e-12, 80e-12)
    with pytest.raises(MeasureError):
        loop.step_figures(waves, 14e-9, 10e-12, 250e-6, VDD)
    with pytest.raises(MeasureError):
        loop.step_figures(waves, 2e-9, float("nan"), 250e-6, VDD)
    with pytest.raises(MeasureError):
        loop.step_figures(waves, 2e-9, 10e-12, 0.0, VDD)
    del waves[loop.METER]
    with pytest.raises(KeyError):
        loop.step_figures(waves, 2e-9, 10e-12, 250e-6, VDD)


# settled window

def test_drift_of_a_flat_and_a_ramped_error():
    assert loop.drift(np.full(20, 9e-12)) == pytest.approx(0, abs=1e-18)
    ramp = 0.1e-12 * np.arange(25)
    assert loop.drift(ramp) == pytest.approx(1.0e-12)
    assert loop.drift(-ramp) == pytest.approx(-1.0e-12)


@pytest.mark.parametrize("step, settled", [(0.04e-12, True), (-0.04e-12, True), (0.06e-12, False),
                                           (-0.06e-12, False)])
def test_settled_window_check(step, settled):
    errors = 5e-12 + step * np.arange(20)
    if settled:
        assert abs(loop.check_settled(errors)) <= loop.DRIFT_LIMIT
    else:
        with pytest.raises(loop.LoopError):
            loop.check_settled(errors)


def test_drift_fails_on_short_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        loop.drift(np.zeros(19))
    with pytest.raises(measure.MeasureError):
        loop.drift(np.full(20, np.nan))


# decks derived from analog/pll_top.sp

def test_swap_stages_follow_pll_top():
    import swap

    everything = swap.swap_top(len(swap.STAGES) - 1)
    assert "standin" not in everything
    for names in swap.BLOCKS.values():
        for name in names:
            assert f"\n{name} " in everything
    nothing = swap.swap_top(0)
    for standin in ("filter_standin", "pump_standin", "pfd_standin", "phase_vco", "tank_standin", "fb_standin"):
        assert standin in nothing
    assert "\nxcore " not in nothing and "\nxfbdiv " not in nothing
    halfway = swap.swap_top(swap.STAGES.index("cml2cmos"))
    assert "\nxc2c " in halfway and "cmos_standin" not in halfway and "cml_standin ratio=8" in halfway


def test_oscillator_and_metered_decks_follow_pll_top():
    deck = loop.Loop().oscillator_deck()[0]
    for name in loop.OSCILLATOR_DROPS:
        assert f"\n{name} " not in deck
    assert "\nxtank " in deck and "\nxchain " in deck and "\nxfilter cp vctrl vss loop_filter" in deck
    metered = loop.metered_top()
    assert "\nxfilter cp_filter vctrl vss loop_filter" in metered
    assert "\nv_meter_cp cp cp_filter 0" in metered


class FakeResult:
    cpu_s = 1.0

    def waves(self, filename):
        return {"time": np.array([0.0, 1.0])}


def test_a_klu_run_that_fails_is_repeated_with_the_default_solver(monkeypatch):
    decks = []

    def fake_simulate(name, circuit, control, may_fail=(), workdir=None):
        decks.append(circuit)
        if ".options klu" in circuit:
            raise loop.SimulationError(f"{name}: Error: Transient op failed, timestep too small")
        return FakeResult()

    monkeypatch.setattr(core_op, "spice_simulate", fake_simulate)
    monkeypatch.setattr(loop, "corner_value", lambda name: 1.2)
    monkeypatch.delenv("SPICE_SOLVER", raising=False)
    bench = loop.Loop()
    bench.transient("run", 1e-9, ["v(fb)"])
    assert len(decks) == 2 and ".options klu" not in decks[1] and core_op.SHUNT not in decks[1]
    assert bench.fallbacks == 1 and bench.cpu_by_kind["loop"] >= 1.0

    monkeypatch.setattr(core_op, "spice_simulate", lambda *args, **kwargs: (_ for _ in ()).throw(
        loop.SimulationError("run: Error: Transient op failed")))
    with pytest.raises(loop.SimulationError, match="with the shunt"):
        bench.transient("run", 1e-9, ["v(fb)"])


def test_loop_decks_guess_the_core_where_their_top_holds_it():
    bench = loop.Loop()
    guess = core_op.start_line("xtop.xtank.xcore", "xtop.vvar")
    assert guess in bench.circuit().splitlines()
    assert guess in bench.circuit(top="oscillator_top", definitions=bench.oscillator_deck()).splitlines()
    held = loop.derived_subckt(loop.TOP_FILE, "pll_top", "no_tank", drop=("xtank",))
    assert ".nodeset" not in bench.circuit(top="no_tank", definitions=[held])
    inline = ".subckt flat_top a vss\nxcore a b c osc_core\nxwck a b cml_buffer itail=4m\n.ends flat_top"
    assert loop.core_path("flat_top", [inline]) == "xtop.xcore"
    assert loop.core_path("other_top", [inline]) is None


# varactor bias network and its preload

NETWORK = Path(__file__).resolve().parent / "cases" / "loop_network.sp"


def network_flat(top="net_top"):
    table = loop.subckt_table([NETWORK])
    return loop.flat_elements(table, top, "xtop.", {"tank": "tank", "vcc": "vcc", "vss": "0"})


def test_flat_elements_name_nets_as_ngspice_does():
    flat = {instance: (model, nets) for instance, model, nets in network_flat()}
    assert flat["xtop.xcore.xrs0"] == ("rppd", ["xtop.xcore.tap0", "xtop.vbias", "0"])
    assert flat["xtop.xcore.xck"] == ("cap_cmim", ["tank", "xtop.xcore.gate"])
    assert flat["xtop.xbias.xroff"][1] == ["xtop.vbias", "xtop.xbias.vd", "0"]
    assert flat["xtop.r_bleed"][1] == ["xtop.vbias", "xtop.other"]
    assert "xtop.xcore" not in flat and "xtop.xbias" not in flat


def test_resistor_network_stops_at_supplies_and_other_devices():
    nets = loop.resistor_network(network_flat(), "xtop.vbias", {"0", "vcc", "tank"})
    assert nets == ["xtop.other", "xtop.vbias", "xtop.xbias.vd", "xtop.xcore.gate", "xtop.xcore.tap0",
                    "xtop.xcore.tap1"]
    assert loop.resistor_network(network_flat(), "xtop.xcore.tap1", {"0", "vcc", "xtop.vbias"}) == [
        "xtop.xcore.gate", "xtop.xcore.tap0", "xtop.xcore.tap1"]
    assert loop.resistor_network(network_flat(), "xtop.xbias.pg", {"0", "vcc"}) == ["xtop.xbias.pg"]


def test_network_netlists_that_do_not_fit_fail():
    with pytest.raises(loop.NetlistError):
        network_flat("wrong_top")
    with pytest.raises(KeyError):
        network_flat("nokit_top")
    with pytest.raises(loop.NetlistError):
        loop.subckt_table([NETWORK.with_name("loop_network_garbled.sp")])


def network_waves(levels, ripple=None):
    """Nets that end on constant levels over the last 4 ns of 20 ns, one with a 50 mV ripple at 8 GHz."""
    time = np.arange(0, 20e-9 + 1e-12, 2e-12)
    waves = {"time": time}
    for net, level in levels.items():
        waves[f"v({net})"] = np.full(time.size, level)
    if ripple:
        waves[f"v({ripple})"] = waves[f"v({ripple})"] + 0.025 * np.sin(2 * np.pi * 8e9 * time)
    return waves


def test_handover_moves_each_net_by_its_distance_from_rest():
    rest = {"a": 0.5, "b": 1.2}
    waves = network_waves({"a": 0.498, "b": 1.2035})
    levels, worst = loop.handover_levels(waves, ["a", "b"], {"a": 0.505}, rest, 20e-9)
    assert levels["a"] == pytest.approx(0.507, abs=1e-9)
    assert levels["b"] == pytest.approx(1.1965, abs=1e-9)
    assert worst == pytest.approx(3.5e-3, abs=1e-9)
    _, worst = loop.handover_levels(network_waves({"a": 0.4965, "b": 1.202}), ["a", "b"], {}, rest, 20e-9)
    assert worst == pytest.approx(3.5e-3, abs=1e-9)


def test_handover_leaves_out_a_net_that_ripples():
    rest = {"a": 0.5, "gate": 0.8}
    levels, worst = loop.handover_levels(network_waves({"a": 0.499, "gate": 0.7}, ripple="gate"), ["a", "gate"],
                                         {}, rest, 20e-9)
    assert list(levels) == ["a"] and worst == pytest.approx(1e-3, abs=1e-9)


def test_handover_fails_on_missing_or_garbled_input():
    waves = network_waves({"a": 0.5})
    with pytest.raises(KeyError):
        loop.handover_levels(waves, ["a", "b"], {}, {"a": 0.5, "b": 0.5}, 20e-9)
    with pytest.raises(MeasureError):
        loop.handover_levels(waves, ["a"], {}, {}, 20e-9)
    waves["v(a)"][-10] = np.nan
    with pytest.raises(MeasureError):
        loop.handover_levels(waves, ["a"], {}, {"a": 0.5}, 20e-9)
    with pytest.raises(MeasureError):
        loop.handover_levels(network_waves({"a": 0.5}), ["a"], {}, {"a": 0.5}, 25e-9)


def fake_settled(bench, kick, slope=280e6, lock=0.64):
    """Oscillator whose settled frequency falls 1 MHz for each mV the tap ends above rest, the tap keeping
    0.8 of its preload's offset and taking the kick. vctrl ends 1 mV below its preload and settles 1 mV
    above it."""
    runs = []

    def settled_open(name, vctrl):
        tap = bench.handover.get("tap", 0.5)
        distance = 0.8 * (tap - 0.5) + kick
        runs.append((vctrl, tap))
        frequency = 8e9 + slope * (vctrl - lock) - 1e9 * distance
        return frequency - slope * 2e-3, vctrl - 1e-3, vctrl + 1e-3, {"tap": tap - distance}, abs(distance)

    bench.settled_open = settled_open
    return runs


def test_settled_search_reaches_target_and_network_together():
    bench = loop.Loop()
    runs = fake_settled(bench, kick=-5e-3)
    vctrl, frequency, vctrl_end, distance, tries = bench.settled_vctrl(0.62, 280e6, tries=6)
    assert abs(frequency - 8e9) < loop.SEARCH_TOLERANCE / 2 and distance < loop.HANDOVER_TOLERANCE
    assert tries == len(runs) and runs[0] == (0.62, 0.5)
    assert bench.handover["tap"] == runs[-1][1] and vctrl == runs[-1][0] and vctrl_end == vctrl + 1e-3
    assert runs[-1][1] == pytest.approx(0.5 + 5e-3 / 0.8, abs=0.5e-3)


def test_settled_search_keeps_the_last_run_when_tries_run_out():
    bench = loop.Loop()
    runs = fake_settled(bench, kick=-5e-3)
    _, _, _, distance, tries = bench.settled_vctrl(0.62, 280e6, tries=1)
    assert tries == 1 and distance == pytest.approx(5e-3)
    assert bench.handover == {} and runs == [(0.62, 0.5)]


def test_settled_search_runs_beside_each_later_run_from_its_preloads():
    bench = loop.Loop()
    runs = fake_settled(bench, kick=-5e-3)
    besides = []

    def beside(vctrl, handover):
        besides.append((vctrl, handover["tap"]))
        if len(besides) == 1:
            raise loop.SimulationError("a run beside one that does not end the search")
        return vctrl * 2

    vctrl, _, _, _, tries, (value, error) = bench.settled_vctrl(0.62, 280e6, tries=6, beside=beside)
    assert tries == len(runs) == len(besides) + 1 >= 3 and besides == runs[1:]
    assert error is None and value == vctrl * 2 and bench.handover["tap"] == besides[-1][1]

    # a search that ends at its first run has had nothing beside it
    alone = loop.Loop()
    fake_settled(alone, kick=0.0)
    count = len(besides)
    *_, tries, ahead = alone.settled_vctrl(0.64, 280e6, beside=beside)
    assert tries == 1 and ahead is None and len(besides) == count


def starting(kick, side_runs=loop.SIDE_RUNS):
    """A loop calibrated to a linear oscillator through 8 GHz at 0.64 V, its settled runs faked, whose open
    runs note their vctrl and network preload."""
    bench = loop.Loop(side_runs=side_runs)
    fake_settled(bench, kick=kick)
    fit = loop.OscillatorFit(9, 14, (0.4, 0.6, 0.8), tuple(8e9 + 280e6 * (v - 0.64) for v in (0.4, 0.6, 0.8)))
    bench.calibrate = lambda: (9, 14)
    bench.gain_step = lambda: (fit, (8100, 8180, 8260))
    bench.opened = []

    def open_loop(name, vctrl, handover=None):
        bench.opened.append((vctrl, dict(bench.handover if handover is None else handover)))
        return 8e9, 4.2e-9

    bench.open_loop = open_loop
    return bench


@pytest.mark.parametrize("kick", [-5e-3, 0.0])
def test_start_keeps_the_open_run_and_beside_from_the_ending_settled_run(kick):
    bench = starting(kick)
    report, vctrl, frequency, first_fb, (value, error) = bench.start_in_lock(beside=lambda v: ("static", v))
    assert error is None and value == ("static", vctrl) and first_fb == 4.2e-9
    assert bench.opened[-1] == (vctrl, bench.handover) and abs(frequency - 8e9) < loop.LOCKED_START_LIMIT
    assert len(bench.opened) == max(report["search_runs"] - 1, 1)
    assert report["vctrl_start_v"] == vctrl and report["early_error_mhz"] == 0.0


@pytest.mark.parametrize("kick", [-5e-3, 0.0])
def test_start_one_run_at_a_time_opens_once_after_the_search(kick):
    bench = starting(kick, side_runs=1)
    together = starting(kick)
    besides = []
    report, vctrl, frequency, first_fb, (value, error) = bench.start_in_lock(
        beside=lambda v: besides.append(v) or ("static", v))
    assert error is None and value == ("static", vctrl) and besides == [vctrl] and first_fb == 4.2e-9
    assert bench.opened == [(vctrl, bench.handover)]
    expected = together.start_in_lock(beside=lambda v: ("static", v))
    assert (report, vctrl, frequency) == expected[:3] and bench.handover == together.handover


def test_start_raises_an_error_of_the_open_run_and_returns_one_of_beside():
    bench = starting(-5e-3)

    def failing(name, vctrl, handover=None):
        raise loop.SimulationError("open: no feedback edge")

    bench.open_loop = failing
    with pytest.raises(loop.SimulationError, match="no feedback edge"):
        bench.start_in_lock(beside=lambda v: v)
    bench = starting(-5e-3)

    def broken(vctrl):
        raise MeasureError("static: no edge")

    *_, (value, error) = bench.start_in_lock(beside=broken)
    assert value is None and isinstance(error, MeasureError)


# settled phase from the pfd and pump deck

def fake_static(bench, zero=-5.5e-12, placement=-2.3e-12, slope=0.26e-3):
    """Pump deck whose measured offset sits placement from the lead, and whose net charge rises by slope
    from zero charge at zero."""
    leads = []

    def static_run(name, vctrl, ref_source=None, settle=loop.STATIC_SETTLE_CYCLES):
        assert ref_source is None and name == "static_probe"
        time = np.arange(0, 8e-9, 1e-12)
        return {"time": time, "v(fb)": np.where(time > 3e-9, 1.2, 0.0)}

    def static_charge(name, vctrl, fb_edge, lead, settle=loop.STATIC_SETTLE_CYCLES):
        leads.append(lead)
        offset = lead + placement
        return offset, slope * (offset - zero)

    bench.static_run = static_run
    bench.static_charge = static_charge
    return leads


def test_static_phase_corrects_each_lead_by_the_offset_it_gave(monkeypatch):
    monkeypatch.setattr(loop, "corner_value", lambda name: 1.2)
    bench = loop.Loop()
    leads = fake_static(bench)
    settled, lead, runs = bench.static_phase(0.6)
    assert settled == pytest.approx(-5.5e-12, abs=0.5e-12)
    assert lead == pytest.approx(-3.2e-12, abs=0.5e-12)
    assert runs == len(leads) <= 3 and leads[0] == 0.0
    fb_edge, kept, offset, kept_lead = bench.static_runs
    assert fb_edge == pytest.approx(3e-9, abs=2e-12) and len(kept) == runs and kept_lead == lead


def test_static_phase_fails_when_the_charge_does_not_rise(monkeypatch):
    monkeypatch.setattr(loop, "corner_value", lambda name: 1.2)
    bench = loop.Loop()
    fake_static(bench, slope=-0.26e-3)
    with pytest.raises(MeasureError):
        bench.static_phase(0.6)


# runs side by side

import threading  # noqa: E402
import time  # noqa: E402


def test_side_by_side_runs_at_once_and_keeps_the_call_order():
    both = threading.Barrier(2, timeout=5)

    def slow():
        both.wait()
        time.sleep(0.05)
        return "slow"

    def fast():
        both.wait()
        return "fast"

    # each waits for the other at the barrier, so one at a time would time out
    assert loop.side_by_side(slow, fast) == ["slow", "fast"]
    assert loop.side_by_side(fast, slow) == ["fast", "slow"]


def test_side_by_side_raises_the_first_error_in_call_order_after_all_end():
    ended = []

    def first():
        time.sleep(0.05)
        raise ValueError("first")

    def second():
        raise KeyError("second")

    def quiet():
        time.sleep(0.1)
        ended.append(True)

    with pytest.raises(ValueError, match="first"):
        loop.side_by_side(first, second, quiet)
    assert ended == [True]
    with pytest.raises(KeyError):
        loop.side_by_side(second, first)


def test_side_copy_counts_apart_and_joins_back():
    main = loop.Loop(band=7, code=12, icp=9, points={(7, 12, 0.6): (8e9, 0.5, None)})
    main.spent("oscillator", 10.0)
    side = main.side()
    assert (side.band, side.code, side.icp) == (7, 12, 9)
    assert (side.cpu_s, side.runs, side.fallbacks, side.cpu_by_kind) == (0.0, 0, 0, {})

    # a fit that moves the side's icp and adds points leaves the loop's own alone until the join
    side.icp = 15
    side.points[(7, 13, 0.6)] = (8.1e9, 0.6, None)
    side.spent("oscillator", 3.0, fallbacks=1)
    side.spent("pump", 5.0)
    assert main.icp == 9 and (7, 13, 0.6) not in main.points and main.cpu_s == 10.0
    main.join(side)
    assert main.cpu_s == 18.0 and main.runs == 3 and main.fallbacks == 1
    assert main.cpu_by_kind == {"oscillator": 13.0, "pump": 5.0}
    assert main.points[(7, 13, 0.6)] == (8.1e9, 0.6, None) and main.icp == 9


def test_counters_hold_every_run_of_many_threads():
    main = loop.Loop()
    loop.side_by_side(*[lambda: [main.spent("loop", 0.5) for _ in range(2000)] for _ in range(4)])
    assert main.runs == 8000 and main.cpu_s == 4000.0


class _Fetching(loop.Loop):
    """A loop whose oscillator runs give a tank at base plus 10 MHz a band and per_code a code, a peak swing
    in proportion to the code that reaches the trip point at code 13.6 over scale, and a detector margin
    of 20 mV a code from zero at 13.5. Every run notes its key, and how many ran at once."""
    base = 7.903e9
    per_code = 0.1e6
    scale = 1.0

    def oscillator_run(self, band, code, vctrl=loop.PRESET_VCTRL, swing=False):
        with self.guard:
            self.asked.append((band, code, vctrl, swing))
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(0.02)
        with self.guard:
            self.running -= 1
        frequency = self.base + band * 10e6 + code * self.per_code + (vctrl - loop.PRESET_VCTRL) * 400e6
        stop = loop.SWING_STOP if swing else loop.FREQUENCY_STOP
        clock = np.linspace(0, stop, int(stop * frequency * 40) + 1)
        peak = loop.TRIP_PEAK * code / 13.6 * self.scale
        waves = {"time": clock, "v(xtop.tank_p)": 1.5 + peak / 2 * np.sin(2 * np.pi * frequency * clock),
                 "v(xtop.tank_n)": 1.5 - peak / 2 * np.sin(2 * np.pi * frequency * clock)}
        if swing:
            waves.update({"v(xtop.pk)": np.full(clock.size, 0.9 + 0.02 * (code - 13.5)),
                          "v(xtop.th_lo)": np.full(clock.size, 0.9), "v(vctrl)": np.full(clock.size, vctrl),
                          "v(xtop.tap)": np.full(clock.size, 0.5)})
        return waves

    def detector_rest(self):
        with self.guard:
            self.asked.append("rest")
        return {"pk": 0.1, "th_lo": 0.2, "hold": 0.3}


def fetching(monkeypatch, points=None, kind=_Fetching, side_runs=loop.SIDE_RUNS):
    monkeypatch.setattr(loop, "corner_value", lambda name: 1.5)
    probe = kind(points=dict(points or {}), side_runs=side_runs)
    probe.asked, probe.running, probe.most = [], 0, 0
    probe.network = ["xtop.tap"]
    return probe


def test_prefetch_runs_the_missing_points_two_at_a_time(monkeypatch):
    probe = fetching(monkeypatch, {(4, 16, 0.6): (8e9, 0.5, None)})
    probe.prefetch([(4, 16, 0.6), (5, 16, 0.6), (6, 16, 0.6), (5, 16, 0.6), (7, 16, 0.6)])
    assert sorted(probe.asked) == [(5, 16, 0.6, False), (6, 16, 0.6, False), (7, 16, 0.6, False)]
    assert probe.most == 2 and probe.rest is None

    # the waves wait in spare, and the points fill only as they are asked for
    assert (5, 16, 0.6) not in probe.points and len(probe.spare) == 3
    assert probe.oscillator(6, 16)[0] == pytest.approx(7.9646e9, rel=1e-4)
    assert list(probe.points) == [(4, 16, 0.6), (6, 16, 0.6)] and len(probe.asked) == 3
    probe.prefetch([(6, 16, 0.6), (7, 16, 0.6)])
    assert len(probe.asked) == 3


def test_prefetch_puts_the_rest_in_a_free_place_and_before_swing_runs(monkeypatch):
    probe = fetching(monkeypatch)
    probe.prefetch([(11, 16, 0.6), (12, 16, 0.6)], rest=True)
    assert probe.rest is None and "rest" not in probe.asked
    probe.prefetch([(11, 16, 0.6), (12, 16, 0.6), (13, 16, 0.6)], rest=True)
    assert probe.asked[-2:] == [(13, 16, 0.6, False), "rest"] and probe.rest == {"pk": 0.1, "th_lo": 0.2, "hold": 0.3}

    fresh = fetching(monkeypatch)
    fresh.prefetch([(9, 14, 0.6, True), (9, 13, 0.6, True)])
    assert fresh.asked[0] == "rest" and fresh.most == 2 and len(fresh.asked) == 3


def one_at_a_time(probe):
    probe.prefetch = lambda keys, rest=False: None
    return probe


def test_calibration_fetched_ahead_takes_the_same_points_in_the_same_order(monkeypatch):
    ahead = fetching(monkeypatch)
    alone = one_at_a_time(fetching(monkeypatch))
    for probe in (ahead, alone):
        assert probe.calibrate() == (10, 14)
        probe.oscillator_fit()
    assert list(ahead.points) == list(alone.points) and ahead.points == alone.points
    assert ahead.swing_runs == alone.swing_runs
    assert ahead.points[(10, 13, 0.6)][2] < 0 <= ahead.points[(10, 14, 0.6)][2]

    # first bands, then the guess and the band above it, the rest alone, both codes of the code search,
    # the band check with the first gain run, and the last gain run; nothing runs for nothing
    groups = [{(4, 16, 0.6, False), (11, 16, 0.6, False)}, {(9, 16, 0.6, False), (10, 16, 0.6, False)}, {"rest"},
              {(10, 14, 0.6, True), (10, 13, 0.6, True)}, {(9, 14, 0.6, False), (10, 14, 0.4, False)},
              {(10, 14, 0.8, False)}]
    sizes = np.cumsum([0] + [len(group) for group in groups])
    assert [set(ahead.asked[start:end]) for start, end in zip(sizes[:-1], sizes[1:])] == groups
    assert sorted(ahead.asked, key=str) == sorted(alone.asked + ["rest"], key=str)
    assert ahead.spare == {} and ahead.most == 2 and alone.most == 1


def test_calibration_one_run_at_a_time_asks_only_for_what_it_reads(monkeypatch):
    single = fetching(monkeypatch, side_runs=1)
    alone = one_at_a_time(fetching(monkeypatch))
    for probe in (single, alone):
        assert probe.calibrate() == (10, 14)
        probe.oscillator_fit()
    assert list(single.points) == list(alone.points) and single.points == alone.points
    # the same runs in the same order, with the detector's rest before the first swing run
    assert [key for key in single.asked if key != "rest"] == alone.asked and single.asked.count("rest") == 1
    assert single.asked.index("rest") < single.asked.index((10, 14, 0.6, True))
    assert single.spare == {} and single.most == 1


def test_calibration_fetched_ahead_ends_at_the_same_codes_when_guesses_miss(monkeypatch):
    # a larger swing puts the first code at 4, which fails, so the code below it runs for nothing, and
    # at the chosen code the band moves from 8 to 9, so the gain run beside the band check does too
    class Moving(_Fetching):
        base = 7.9e9
        per_code = 1e6
        scale = 4.0

    ahead = fetching(monkeypatch, kind=Moving)
    alone = one_at_a_time(fetching(monkeypatch, kind=Moving))
    for probe in (ahead, alone):
        assert probe.calibrate() == (9, 14)
    assert list(ahead.points) == list(alone.points) and ahead.points == alone.points
    assert set(ahead.spare) == {(8, 3, 0.6, True), (8, 14, 0.4, False)}
    assert sorted(ahead.asked, key=str) == sorted(alone.asked + ["rest", *ahead.spare], key=str)


def test_band_bracket_ends_at_the_nearer_adjacent_band_and_at_the_ends():
    assert loop.band_bracket({8: 7.9e9, 9: 8.1e9}, 8e9, 16) == (8, 8, 9)
    assert loop.band_bracket({8: 7.95e9, 9: 8.1e9}, 8e9, 16) == (8, 8, 9)
    assert loop.band_bracket({8: 7.95e9, 9: 8.05e9}, 8e9, 16) == (8, 8, 9)
    assert loop.band_bracket({8: 7.9e9, 9: 8.05e9}, 8e9, 16) == (9, 8, 9)
    assert loop.band_bracket({4: 7.7e9, 11: 8.2e9}, 8e9, 16) == (None, 4, 11)
    assert loop.band_bracket({15: 7.9e9}, 8e9, 16) == (15, 15, 16)
    assert loop.band_bracket({0: 8.1e9}, 8e9, 16) == (0, -1, 0)
    assert loop.band_bracket({3: 8.1e9}, 8e9, 16) == (None, -1, 3)


def test_record_band_refuses_a_non_frequency_and_a_falling_band():
    measured = {4: 7.7e9}
    loop.record_band(measured, 11, 8.2e9)
    assert measured == {4: 7.7e9, 11: 8.2e9}
    with pytest.raises(MeasureError, match="not a frequency"):
        loop.record_band(dict(measured), 9, float("nan"))
    with pytest.raises(MeasureError, match="does not rise"):
        loop.record_band(dict(measured), 9, 7.6e9)
