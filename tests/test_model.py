import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

import model
from fit import PumpFit
from loop import OscillatorFit
from measure import MeasureError
from spice import read_waves


# worst case

def case(bandwidth, margin):
    return model.Case(0.6, 250e6, 0, 6, 4e8, 2.5e-4, bandwidth, margin)


def test_worst_bandwidth_is_farthest_from_5_mhz_in_both_orders():
    low, high = case(4.2e6, 60), case(5.5e6, 60)
    assert model.worst_bandwidth([low, high]) is low
    assert model.worst_bandwidth([high, low]) is low
    low, high = case(4.8e6, 60), case(5.9e6, 60)
    assert model.worst_bandwidth([low, high]) is high
    assert model.worst_bandwidth([high, low]) is high


def test_worst_margin_is_the_least_in_both_orders():
    small, large = case(5e6, 58), case(5e6, 66)
    assert model.worst_margin([small, large]) is small
    assert model.worst_margin([large, small]) is small


def test_worst_needs_cases():
    with pytest.raises(MeasureError):
        model.worst_margin([])
    with pytest.raises(MeasureError):
        model.worst_bandwidth([case(float("nan"), 60)])


# lock time

def decay(release=1e-6, start=100e-12, tau=200e-9, settled=2e-12, stop=10e-6):
    time = np.arange(0, stop, 4e-9)
    error = np.where(time < release, start, settled + start * np.exp(-(time - release) / tau))
    return time, error


def test_lock_time_of_a_decay():
    time, error = decay()
    crossing = 200e-9 * np.log(10)
    lock, settled = model.lock_time(time, error, 1e-6, 1.1e-6)
    assert settled == pytest.approx(2e-12, abs=1e-15)
    assert lock == pytest.approx(crossing, abs=4e-9)


def test_lock_time_takes_the_later_locked_flag():
    time, error = decay()
    assert model.lock_time(time, error, 1e-6, 3e-6)[0] == pytest.approx(2e-6)


def test_lock_time_of_a_negative_error():
    time, error = decay(start=-100e-12, settled=-2e-12)
    assert model.lock_time(time, error, 1e-6, 1.1e-6)[0] == pytest.approx(200e-9 * np.log(10), abs=4e-9)


def test_lock_time_needs_the_flag_and_data():
    time, error = decay()
    with pytest.raises(MeasureError):
        model.lock_time(time, error, 1e-6, None)
    with pytest.raises(MeasureError):
        model.lock_time(time[:10], error[:10], 1e-6, 1.1e-6)
    error[50] = np.nan
    with pytest.raises(MeasureError):
        model.lock_time(time, error, 1e-6, 1.1e-6)


# code error

def test_code_error_is_a_magnitude():
    assert model.code_error(14, 14) == 0
    assert model.code_error(15, 14) == 1
    assert model.code_error(13, 14) == 1
    assert model.code_error(10, 14) == 4


def test_code_error_needs_codes():
    for chosen in (None, 32, -1, 13.5):
        with pytest.raises(MeasureError):
            model.code_error(chosen, 14)


# step error

def step_response(step=100e-12, scale=1.0, offset=0.0, edges=51):
    time = np.arange(edges) * 4e-9
    ring = 0.7 * np.exp(-time / 15e-9) * np.cos(2 * np.pi * time / 150e-9)
    error = offset + step * scale * (0.3 * np.exp(-time / 150e-9) + ring)
    return time, error


def test_step_error_of_equal_trajectories_about_their_own_settled_values():
    _, transistors = step_response(offset=3e-12)
    _, model_errors = step_response(offset=-1e-12)
    assert model.step_error(transistors, 3e-12, model_errors, -1e-12, 100e-12) == pytest.approx(0, abs=1e-9)


def test_step_error_shows_a_constant_offset_in_full():
    _, model_errors = step_response()
    transistors = model_errors + 20e-12
    assert model.step_error(transistors, 0.0, model_errors, 0.0, 100e-12) == pytest.approx(20, rel=1e-9)
    assert model.step_error(model_errors, 0.0, transistors, 0.0, 100e-12) == pytest.approx(20, rel=1e-9)
    # the same trajectories, each from a settled value 1.2 ps off its own
    assert model.step_error(transistors, -1.2e-12, model_errors, 0.0, 100e-12) == pytest.approx(21.2, rel=1e-9)


def test_step_error_of_a_larger_response_in_both_orders():
    _, small = step_response()
    _, large = step_response(scale=1.1)
    first = model.step_error(large, 0.0, small, 0.0, 100e-12)
    second = model.step_error(small, 0.0, large, 0.0, 100e-12)
    assert first == pytest.approx(10, rel=1e-9)
    assert second == pytest.approx(first, rel=1e-9)


def test_step_error_of_a_response_twice_as_large():
    _, single = step_response()
    _, double = step_response(scale=2)
    assert model.step_error(double, 0.0, single, 0.0, 100e-12) == pytest.approx(100, rel=1e-9)


def test_step_error_compares_the_common_edges():
    _, short = step_response(edges=20)
    _, long = step_response(edges=51)
    assert model.step_error(short, 0.0, long, 0.0, 100e-12) == pytest.approx(0, abs=1e-9)


def test_step_error_needs_a_step_and_edges():
    _, error = step_response()
    with pytest.raises(MeasureError):
        model.step_error(error, 0.0, error, 0.0, 0)
    with pytest.raises(MeasureError):
        model.step_error(error[:5], 0.0, error[:5], 0.0, 100e-12)
    with pytest.raises(MeasureError):
        model.step_error(error, 0.0, error, float("nan"), 100e-12)
    broken = error.copy()
    broken[3] = np.inf
    with pytest.raises(MeasureError):
        model.step_error(broken, 0.0, error, 0.0, 100e-12)


def test_settled_value_is_the_last_ten_cycles_once_still():
    errors = np.concatenate([np.full(10, 5.2e-12), np.full(10, 5.0e-12)])
    settled, moving = model.settled_value(errors)
    assert settled == pytest.approx(5.0e-12) and moving == pytest.approx(-0.2e-12)


def test_settled_value_of_a_moving_error_fails():
    with pytest.raises(model.LoopError):
        model.settled_value(np.linspace(10e-12, 0, 20))
    with pytest.raises(MeasureError):
        model.settled_value(np.zeros(12))


# the core on vctrl

def core_ratio(frequency, share, tau, load):
    s = 2j * np.pi * frequency
    return (1 - share * s * tau / (1 + s * tau)) * (1 + s * model.FILTER_R3 * model.FILTER_C3) / (
        1 + s * model.FILTER_R3 * (model.FILTER_C3 + load))


def test_core_elements_recover_a_known_core():
    frequency = np.logspace(4, 9, 1001)
    impedance = 1e4 / (1 + 1j * frequency / 1e6)
    effective = impedance * core_ratio(frequency, 0.12, 2e-7, 1.5e-12)
    distance, (share, tau, load) = model.core_elements(frequency, effective, frequency, impedance)
    assert distance < 0.005
    assert share == pytest.approx(0.12, abs=0.01)
    assert load == pytest.approx(1.5e-12, abs=0.15e-12)
    assert tau == pytest.approx(2e-7, rel=0.3)
    distance, (share, _, load) = model.core_elements(frequency, impedance, frequency, impedance)
    assert distance < 1e-9 and share == 0 and load == 0


def test_core_elements_need_points_in_the_band():
    frequency = np.logspace(4, 5, 11)
    with pytest.raises(MeasureError):
        model.core_elements(frequency, np.ones(11), frequency, np.ones(11))
    frequency = np.logspace(4, 9, 101)
    broken = np.ones(101, dtype=complex)
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        model.core_elements(frequency, broken, frequency, np.ones(101))


def test_varactor_gates_are_the_devices_on_vctrl():
    flat = [
        ("xtop.xcore.xmv0a", "sg13_lv_nmos", ["vctrl", "xtop.xcore.var_p0", "vctrl", "vctrl"]),
        ("xtop.xcore.xmv0b", "sg13_lv_nmos", ["vctrl", "xtop.xcore.var_p0", "vctrl", "vctrl"]),
        ("xtop.xcore.xmv1a", "sg13_lv_nmos", ["vctrl", "xtop.xcore.var_n1", "vctrl", "vctrl"]),
        ("xtop.xcore.xsw", "sg13_lv_nmos", ["vctrl", "xtop.xcore.gate", "xtop.xcore.plate", "0"]),
        ("xtop.xcore.xck", "cap_cmim", ["xtop.tank_p", "xtop.xcore.var_p0"]),
    ]
    assert model.varactor_gates(flat) == {"xtop.xcore.var_p0": 2, "xtop.xcore.var_n1": 1}
    with pytest.raises(MeasureError):
        model.varactor_gates(flat[3:])


def test_model_step_draws_the_step_as_charge_from_the_phase_node():
    fitted = model.Model((0.0, 4e8, 7.76e9), 1.5625e-20, -1e-22, 8, 15, 0.0, (1e-5, 4e-5), (1e-5, 4e-5), 1e-10,
                         (14, -0.01, 0.01), 0.2, 1.2)
    deck = fitted.behaviour() + "\n" + model.step_deck(fitted, 0.6, 6, 1e-6)
    line = next(line for line in deck.splitlines() if line.startswith("i_step phase 0 pwl("))
    values = [float(value) for value in line[len("i_step phase 0 pwl("):-1].split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)) == pytest.approx(model.STEP * 250e6, rel=1e-9)
    assert time[-1] < 1e-6
    assert "c_core vctrl 0 0.000000e+00" in deck and "n_vco tune" in deck


def test_pump_gain_is_the_charge_slope_over_the_static_current():
    class Bench:
        icp = 7
        static_runs = (3e-9, [(-5.4e-12, 0.02e-15), (-2.2e-12, 0.85e-15)], -5.5e-12, -3.2e-12)

        def static_charge(self, name, vctrl, fb_edge, lead, settle):
            assert settle == model.PUMP_GAIN_SETTLE and lead == pytest.approx(-3.2e-12 + model.STEP)
            return lead - 2.3e-12, 0.24e-3 * (lead - 2.3e-12 + 5.5e-12)

    currents = model.fit.PumpFit(0.6, {7: 0.255e-3}, {7: 0.245e-3})
    assert model.pump_gain(Bench(), 0.6, currents) == pytest.approx(0.24 / 0.25, rel=0.01)


# the pump's small-signal gain about its balance

def test_balance_line_of_two_runs_in_either_order():
    early, late = (-15e-12, -2.5e-3 * 12e-12), (5e-12, 2.5e-3 * 8e-12)
    for first, second in ((early, late), (late, early)):
        slope, zero = model.balance_line(first, second)
        assert slope == pytest.approx(2.5e-3, rel=1e-9)
        assert zero == pytest.approx(-3e-12, abs=1e-18)


def test_balance_line_fails_on_runs_too_close_falling_or_garbled():
    with pytest.raises(MeasureError):
        model.balance_line((0.0, -1e-15), (5e-12, 1e-15))
    with pytest.raises(MeasureError):
        model.balance_line((-10e-12, 1e-15), (10e-12, -1e-15))
    with pytest.raises(MeasureError):
        model.balance_line((-10e-12, float("nan")), (10e-12, 1e-15))
    with pytest.raises(MeasureError):
        model.balance_line((-10e-12, 1e-15), (10e-12,))


class BalanceBench:
    """A pump whose charge a cycle is slope (offset - zero), with the offset 1.5 ps beyond the lead."""
    icp = 9
    static_runs = (3e-9, [(-4e-12, 0.0)], -4e-12, -5.5e-12)

    def __init__(self, slope, zero):
        self.slope, self.zero, self.leads = slope, zero, []

    def static_charge(self, name, vctrl, fb_edge, lead, settle):
        assert settle == model.PUMP_GAIN_SETTLE and fb_edge == 3e-9
        self.leads.append(lead)
        offset = lead + 1.5e-12
        return offset, self.slope * (offset - self.zero)


def test_balance_gain_is_the_slope_about_the_zero_over_the_static_current():
    bench = BalanceBench(0.3e-3, -4e-12)
    gain, zero = model.balance_gain(bench, 0.6, 0.25e-3)
    assert gain == pytest.approx(1.2, rel=1e-9) and zero == pytest.approx(-4e-12, abs=1e-18)
    # two runs, BALANCE_SPAN either side of the settled lead
    assert bench.leads == [pytest.approx(-15.5e-12), pytest.approx(4.5e-12)]


def test_balance_gain_moves_its_runs_onto_a_distant_zero():
    bench = BalanceBench(0.2e-3, 26e-12)
    gain, zero = model.balance_gain(bench, 0.4, 0.25e-3)
    assert gain == pytest.approx(0.8, rel=1e-9) and zero == pytest.approx(26e-12, abs=1e-18)
    assert len(bench.leads) == 4 and bench.leads[2] == pytest.approx(24.5e-12 - model.BALANCE_SPAN)
    with pytest.raises(MeasureError):
        model.balance_gain(BalanceBench(0.2e-3, 26e-12), 0.4, 0.25e-3, tries=1)


def ringing(start, settled=0.0, cycles=50, period=4e-9, tau=60e-9, zero=100e-9):
    edges = 1e-6 + period * np.arange(cycles)
    time = edges - edges[0]
    return edges, settled + start * np.exp(-time / tau) * np.cos(np.pi / 2 * time / zero)


def test_first_crossing_of_a_ringing_step_in_both_signs():
    edges, error = ringing(100e-12, settled=3e-12, zero=102e-9)
    assert model.first_crossing(edges, error, 3e-12) == pytest.approx(104e-9, abs=1e-15)
    edges, error = ringing(-100e-12, settled=-2e-12, zero=62e-9)
    assert model.first_crossing(edges, error, -2e-12) == pytest.approx(64e-9, abs=1e-15)


def test_first_crossing_is_taken_from_the_settled_value():
    edges, error = ringing(100e-12, settled=0.0)
    # measured from 20 ps higher, the same trajectory crosses earlier
    assert model.first_crossing(edges, error, 20e-12) < model.first_crossing(edges, error, 0.0)


def test_first_crossing_fails_without_a_crossing_or_with_garbled_input():
    edges, error = ringing(100e-12, cycles=20)
    with pytest.raises(MeasureError):
        model.first_crossing(edges, error, 0.0)
    with pytest.raises(MeasureError):
        model.first_crossing(edges[:-1], ringing(100e-12)[1], 0.0)
    broken = ringing(100e-12)[1].copy()
    broken[3] = float("nan")
    with pytest.raises(MeasureError):
        model.first_crossing(ringing(100e-12)[0], broken, 0.0)
    with pytest.raises(MeasureError):
        model.first_crossing(edges, np.zeros(edges.size), 0.0)


# varactor taps' settling

def test_tap_fit_recovers_a_known_quadratic():
    deficits = np.array([0.1, 0.3])
    assert model.tap_fit(deficits, 4e8 * deficits + 1e8 * deficits ** 2) == pytest.approx((4e8, 1e8), rel=1e-9)
    deficits = np.array([0.05, 0.1, 0.3, 1.0])
    assert model.tap_fit(deficits, 6e8 * deficits - 4.5e8 * deficits ** 2) == pytest.approx((6e8, -4.5e8), rel=1e-9)


def test_tap_fit_needs_two_deficits_within_0_to_1():
    for deficits, excess in [([0.1], [4e7]), ([0.1, 0.1], [4e7, 4e7]), ([0.1, 0.3], [4e7]),
                             ([0.0, 0.3], [0.0, 1.3e8]), ([0.1, 1.5], [4e7, 6e8]), ([0.1, 0.3], [4e7, np.nan]),
                             ([np.nan, 0.3], [4e7, 1.3e8])]:
        with pytest.raises(MeasureError):
            model.tap_fit(deficits, excess)


def test_tap_lines_hold_the_settled_fraction_or_lag_bias_en():
    assert model.tap_lines(1.2) == ["v_taps taps 0 1"]
    lines = model.tap_lines(1.2, 1.06e-6)
    assert "b_bias bias_level 0 v=v(bias_en)/1.2" in lines
    assert "r_taps bias_level taps 1.060000e+06" in lines and "c_taps taps 0 1p" in lines
    assert ".ic v(taps)=0" in lines
    for tau in (0.0, -1e-6, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            model.tap_lines(1.2, tau)


def fitted(taps=(0.0, 0.0)):
    return model.Model((0.0, 4e8, 7.76e9), 1.5625e-20, -1e-22, 8, 15, 0.0, (1e-5, 4e-5), (1e-5, 4e-5), 1e-10,
                       (14, -0.01, 0.01), 0.2, 1.2, taps=taps)


def test_oscillator_line_carries_the_tap_excess():
    assert "tap_a1=0.000000000e+00 tap_a2=0.000000000e+00" in fitted().oscillator_line(0.0)
    assert "tap_a1=4.000000000e+08 tap_a2=1.000000000e+08" in fitted((4e8, 1e8)).oscillator_line(0.0)
    assert "hold div_rstb taps clk_cnt phase" in model.osc_instance()


class TapBench:
    """Oscillator runs whose frequency follows the taps' start, 8 GHz + 400 MHz d + 100 MHz d^2."""
    levels = {"xtop.xtank.xcore.var_tap0": 0.52, "xtop.xtank.xcore.var_tap1": 0.75,
              "xtop.xtank.xcore.var_tap2": 1.0, "xtop.xtank.xcore.var_tap3": 1.22}

    def __init__(self, preload_taken=True):
        self.preload_taken = preload_taken
        self.names = []

    def oscillator_deck(self):
        return [".subckt oscillator_top tank_p tank_n vctrl vss\nxtank tank_p tank_n vctrl vss tank_loaded\n"
                ".ends oscillator_top"]

    def kick(self):
        return {"xtop.tank_p": 1.525, "xtop.tank_n": 1.475}

    def preload(self, vctrl):
        return {"vctrl": vctrl}

    def transient(self, name, stop, vectors, initial, **kwargs):
        self.names.append(name)
        waves = {"time": np.array([0.0, stop])}
        for net, level in self.levels.items():
            start = initial.get(net, level) if self.preload_taken else level
            waves[f"v({net})"] = np.array([start, level])
        return waves

    def oscillator_frequency(self, waves, start, stop):
        net = "xtop.xtank.xcore.var_tap2"
        deficit = 1 - waves[f"v({net})"][0] / self.levels[net]
        return 8e9 + 4e8 * deficit + 1e8 * deficit ** 2


def test_tap_excess_starts_the_filtered_taps_below_their_operating_point():
    bench = TapBench()
    assert model.tap_excess(bench, 9, 14) == pytest.approx((4e8, 1e8), rel=1e-6)
    assert bench.names == ["model_taps_settled", "model_taps_10pct", "model_taps_30pct"]


def test_tap_excess_fails_where_the_taps_ignore_their_preload():
    with pytest.raises(model.ModelError):
        model.tap_excess(TapBench(preload_taken=False), 9, 14)


def start_waves(fraction, band=9, code=14):
    time = np.arange(0, 20e-6, 4e-9)
    preset = np.where(time < 10e-6, 1.2, 0.0)
    locked = np.where(time < 11e-6, 0.0, 1.2)
    return {"time": time, "v(cal_fail)": np.zeros(time.size), "v(preset)": preset, "v(locked)": locked,
            "v(pd_error)": np.zeros(time.size), "v(code_value)": np.full(time.size, float(code)),
            "v(band_value)": np.full(time.size, float(band)), "v(vctrl)": np.full(time.size, 0.6),
            "v(taps)": fraction(time)}


def test_tap_figures_against_the_settled_start():
    waves = start_waves(lambda time: 1 - np.exp(-time / 1e-6), band=8, code=15)
    figures = model.tap_figures(waves, fitted((4e8, 1e8)), 14, {"band_chosen": 9, "code_chosen": 14}, 1.06e-6)
    assert figures == pytest.approx({"taps_band_chosen": 8, "taps_code_chosen": 15, "taps_band_shift": 1,
                                     "taps_code_shift": 1, "taps_tau_us": 1.06, "taps_excess_10pct_mhz": 41})


def test_tap_figures_need_the_taps_to_rise_from_0_to_1():
    for fraction in (lambda time: np.ones(time.size), lambda time: np.zeros(time.size)):
        with pytest.raises(model.ModelError):
            model.tap_figures(start_waves(fraction), fitted(), 14, {"band_chosen": 9, "code_chosen": 14}, 1e-6)


def ring_down(count, settled, amplitude=100e-12):
    k = np.arange(count)
    return settled + amplitude * np.exp(-k / 12) * np.cos(k / 7)


def test_comparison_of_a_step_against_two_models():
    edges = 4e-9 * np.arange(38)
    transistors = ring_down(38, -2e-12)
    model_run = (np.full(20, 1e-12), ring_down(38, 1e-12, 90e-12))
    bare_run = (np.full(20, 0.0), ring_down(38, 0.0, 120e-12))
    figures, table = model.comparison(edges, transistors, -2e-12, (model_run, bare_run))
    assert figures["step_error_pct"] == pytest.approx(10.0)
    assert figures["step_error_bare_pct"] == pytest.approx(20.0)
    assert figures["settled_model_ps"] == pytest.approx(1.0)
    assert figures["edges_compared"] == 38
    assert figures["crossing_transistors_ns"] == pytest.approx(44.0)
    assert figures["crossing_model_ns"] == pytest.approx(44.0)
    assert table.shape == (38, 4)
    assert table[0, 1] == pytest.approx(100e-12) and table[0, 2] == pytest.approx(90e-12)


def test_comparison_fails_where_a_model_has_not_settled_or_a_trajectory_does_not_cross():
    edges = 4e-9 * np.arange(38)
    transistors = ring_down(38, 0.0)
    settled_run = (np.zeros(20), ring_down(38, 0.0, 90e-12))
    moving_run = (np.linspace(0, 5e-12, 20), ring_down(38, 0.0, 90e-12))
    with pytest.raises(model.LoopError):
        model.comparison(edges, transistors, 0.0, (moving_run, settled_run))
    with pytest.raises(MeasureError):
        model.comparison(edges, 100e-12 * np.exp(-np.arange(38) / 12), 0.0, (settled_run, settled_run))


# cold start run

def test_cold_start_stops_after_lock(tmp_path):
    """A deck whose locked rises at 3 us: the run ends AFTER_LOCK after the first output point with locked
    high, not at COLD_STOP."""
    lines = ["* cold start", "v_locked locked 0 pwl(0 0 3e-6 0 3.001e-6 1.2)"]
    lines += [f"v_{vector[2:-1]} {vector[2:-1]} 0 0.3" for vector in model.COLD_VECTORS if vector != "v(locked)"]
    lines += [".options interp", ".control", "set num_threads=1", *model.cold_control("cold", 1.2), ".endc", ".end"]
    (tmp_path / "cold.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "cold.sp"], cwd=tmp_path, capture_output=True, timeout=120)
    waves = read_waves(tmp_path / "cold.txt")
    assert waves["time"][-1] == pytest.approx(3.004e-6 + model.AFTER_LOCK, abs=model.PERIOD)
    assert np.all(np.diff(waves["time"]) > 0)
    assert waves["v(locked)"][-1] == pytest.approx(1.2)


# pump points of the loop equations

def test_loop_cases_measure_only_the_codes_that_a_figure_uses(monkeypatch):
    oscillator = OscillatorFit(9, 14, (0.4, 0.6, 0.8), (7.93e9, 8.0e9, 8.06e9))
    every = model.cases(oscillator)
    asked = []

    def pump_points(loop, points):
        asked.extend(points)
        codes = {vctrl: {code for at, code in points if at == vctrl} for vctrl, _ in points}
        return {vctrl: PumpFit(vctrl, {code: 1e-6 * (code + 1) for code in codes[vctrl]},
                               {code: 1e-6 * (code + 3) for code in codes[vctrl]}) for vctrl in codes}

    frequency = np.logspace(4, 9, 11)
    gains = {0.4: 1.2, 0.6: 1.1, 0.8: 0.9}
    balanced = []

    def balance_gain(loop, vctrl, current):
        balanced.append((vctrl, current))
        return gains[vctrl], -3e-12

    monkeypatch.setattr(model.fit, "pump_points", pump_points)
    monkeypatch.setattr(model, "balance_gain", balance_gain)
    monkeypatch.setattr(model, "core_transimpedance", lambda loop, vctrl: (frequency, frequency * 0j, frequency * 0j))
    monkeypatch.setattr(model, "evaluate", lambda case, *args: case)
    loop = SimpleNamespace(icp=3)
    assert all(case.icp != 3 for case in every)
    result, currents, measured, _ = model.loop_cases(loop, oscillator, SimpleNamespace(reset=100e-12))
    expected = ({(case.lock_v, case.icp) for case in every} | {(v, 3) for v in model.LOCK_POINTS}
                | {(0.6, 0), (0.6, 15)})
    assert set(asked) == expected
    assert measured == gains and sorted(currents.up) == sorted({code for vctrl, code in expected if vctrl == 0.6})
    # each gain is taken against the static current of the loop's code at its own lock point
    assert balanced == [(v, pytest.approx(1e-6 * 5)) for v in model.LOCK_POINTS]
    for case in result:
        assert case.current == pytest.approx(gains[case.lock_v] * 1e-6 * (case.icp + 2))


def test_cases_run_the_references_across_the_range():
    oscillator = OscillatorFit(9, 14, (0.4, 0.6, 0.8), (7.93e9, 8.0e9, 8.06e9))
    every = model.cases(oscillator)
    references = sorted({case.fref for case in every})
    assert references[0] == pytest.approx(245e6) and references[-1] == pytest.approx(255e6)
    assert len(references) == 11 and np.allclose(np.diff(references), 1e6)
    assert len(every) == 11 * len(model.LOCK_POINTS) * len(model.COUNT_OFFSETS)
