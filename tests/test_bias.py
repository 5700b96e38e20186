import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bias  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import SimulationError, read_waves  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def approach(tau, final=1.0, stop=10e-6, points=100001):
    time = np.linspace(0, stop, points)
    return time, final * (1 - np.exp(-time / tau))


def test_exponential_settles_after_ln100_time_constants():
    time, values = approach(0.2e-6)
    assert bias.settle_time(time, values, 1.0, 0.01) == pytest.approx(0.2e-6 * math.log(100), abs=2e-10)
    assert bias.settle_time(time, values, 1.0, 0.02) == pytest.approx(0.2e-6 * math.log(50), abs=2e-10)


def test_negative_target_uses_its_magnitude():
    time, values = approach(0.1e-6, final=-2.0)
    assert bias.settle_time(time, values, -2.0, 0.01) == pytest.approx(0.1e-6 * math.log(100), abs=2e-10)


def test_signal_that_ends_outside_never_settles():
    time, values = approach(0.2e-6)
    assert bias.settle_time(time, values, 1.1, 0.01) == math.inf
    values = values.copy()
    values[-1] = 0.5
    assert bias.settle_time(time, values, 1.0, 0.01) == math.inf


def test_signal_always_inside_settles_at_start():
    time = np.linspace(0, 1e-6, 11)
    assert bias.settle_time(time, np.full(11, 0.6), 0.6, 0.01) == 0.0


def test_late_excursion_moves_the_settling_time():
    time, values = approach(0.1e-6)
    values = values.copy()
    values[(time > 5e-6) & (time < 5.5e-6)] = 0.9
    assert bias.settle_time(time, values, 1.0, 0.01) == pytest.approx(5.5e-6, abs=2e-10)


def test_garbled_or_degenerate_input_fails():
    time, values = approach(0.2e-6)
    with pytest.raises(MeasureError):
        bias.settle_time(time[:-1], values, 1.0, 0.01)
    with pytest.raises(MeasureError):
        bias.settle_time(time[::-1], values, 1.0, 0.01)
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        bias.settle_time(time, broken, 1.0, 0.01)
    with pytest.raises(MeasureError):
        bias.settle_time(time, values, 0.0, 0.01)


def test_latest_settle_picks_the_slower_signal_in_either_order():
    time, fast = approach(0.1e-6)
    _, slow = approach(0.3e-6)
    expected = 0.3e-6 * math.log(100) - 0.5e-6
    waves = {"time": time, "fast": fast, "slow": slow}
    assert bias.latest_settle(waves, {"fast": 1.0, "slow": 1.0}, 0.01, 0.5e-6) == pytest.approx(expected, abs=2e-10)
    assert bias.latest_settle(waves, {"slow": 1.0, "fast": 1.0}, 0.01, 0.5e-6) == pytest.approx(expected, abs=2e-10)


def test_latest_settle_is_never_before_the_trigger():
    time = np.linspace(0, 1e-6, 11)
    waves = {"time": time, "flat": np.ones(11)}
    assert bias.latest_settle(waves, {"flat": 1.0}, 0.01, 0.5e-6) == 0.0


def test_latest_settle_reads_a_written_startup():
    # exponential rises from 1 us, 0.2 us for the current and 0.1 us for vbg, sampled every 0.1 us
    waves = read_waves(CASES / "bias_startup.txt")
    targets = {"i_ib_osc": 20.0, "vbg": 0.6}
    assert bias.latest_settle(waves, targets, 0.01, 1e-6) == pytest.approx(1.0e-6, abs=1e-12)
    assert bias.latest_settle(waves, {"vbg": 0.6}, 0.01, 1e-6) == pytest.approx(0.5e-6, abs=1e-12)


def test_latest_settle_fails_on_missing_input():
    waves = read_waves(CASES / "bias_startup.txt")
    with pytest.raises(MeasureError):
        bias.latest_settle(waves, {"vbase": 1.0}, 0.01, 1e-6)
    with pytest.raises(MeasureError):
        bias.latest_settle(waves, {}, 0.01, 1e-6)
    with pytest.raises(MeasureError):
        bias.latest_settle({"vbg": waves["vbg"]}, {"vbg": 0.6}, 0.01, 1e-6)


def test_garbled_startup_file_fails():
    with pytest.raises(SimulationError):
        read_waves(CASES / "bias_startup_garbled.txt")


def test_compliance_is_the_worst_change_in_either_order():
    pin = np.linspace(0.3, 0.8, 51)
    gentle = 20e-6 * (1 - 0.02 * (pin - 0.3))
    steep = 20e-6 * (1 - 0.06 * (pin - 0.3))
    expected = 100 * 0.03 / 0.97
    assert bias.compliance({"gentle": gentle, "steep": steep}) == pytest.approx(expected, rel=1e-9)
    assert bias.compliance({"steep": steep, "gentle": gentle}) == pytest.approx(expected, rel=1e-9)


def test_compliance_of_a_two_percent_step():
    assert bias.compliance({"out": np.array([20e-6, 20.2e-6, 20.4e-6])}) == pytest.approx(2.0, rel=1e-9)


def test_compliance_fails_on_bad_currents():
    with pytest.raises(MeasureError):
        bias.compliance({})
    with pytest.raises(MeasureError):
        bias.compliance({"sinking": np.array([-20e-6, -19e-6])})
    with pytest.raises(MeasureError):
        bias.compliance({"off": np.array([0.0, 1e-9])})
    with pytest.raises(MeasureError):
        bias.compliance({"garbled": np.array([20e-6, np.nan])})
    with pytest.raises(MeasureError):
        bias.compliance({"single": np.array([20e-6])})
