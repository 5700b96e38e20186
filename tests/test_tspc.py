from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from spice import SimulationError, read_waves
from measure import duty_pct
from tspc import (EXTREME_CYCLES, EXTREME_STEPS, EXTREMES, OUTPUT_CYCLES, OUTPUT_PERIOD, SETTLED, STOP,
                  extremes_circuit, extremes_control, latency, reset_edges)
from tspc import control as main_control

CASES = Path(__file__).resolve().parent / "cases"


def square(period, duty, stop, delay=0.0, step=0.5e-12, high=1.2):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period) / period
    return time, np.where(phase < duty, high, 0.0)


def test_duty_of_a_known_square():
    time, values = square(1e-9, 0.3, 20e-9, delay=0.25e-9)
    assert duty_pct(time, values, 0.6, 2e-9, 18e-9) == pytest.approx(30.0, abs=0.1)


def test_duty_is_not_the_complement():
    time, values = square(1e-9, 0.3, 20e-9, delay=0.25e-9)
    assert duty_pct(time, 1.2 - values, 0.6, 2e-9, 18e-9) == pytest.approx(70.0, abs=0.1)


def test_duty_without_edges_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        duty_pct(time, np.full_like(time, 1.2), 0.6, 0, 10e-9)


def test_duty_of_a_garbled_wave_fails():
    time, values = square(1e-9, 0.5, 10e-9)
    values[100] = np.nan
    with pytest.raises(MeasureError):
        duty_pct(time, values, 0.6, 0, 10e-9)


def test_reset_edges_counts_up_to_the_first_output_rise():
    inputs = np.arange(1, 20) * 1e-9
    assert reset_edges(inputs, 2.5e-9, np.array([4.3e-9, 8.3e-9])) == 2
    assert reset_edges(inputs, 2.5e-9, np.array([6.3e-9, 10.3e-9])) == 4


def test_reset_edges_fails_when_the_output_rose_during_reset():
    inputs = np.arange(1, 20) * 1e-9
    with pytest.raises(MeasureError):
        reset_edges(inputs, 2.5e-9, np.array([1.3e-9, 4.3e-9]))


def test_reset_edges_fails_without_an_output_rise():
    with pytest.raises(MeasureError):
        reset_edges(np.arange(1, 20) * 1e-9, 2.5e-9, np.array([]))


def test_reset_edges_fails_on_a_missing_release():
    with pytest.raises(MeasureError):
        reset_edges(np.arange(1, 20) * 1e-9, float("nan"), np.array([4.3e-9]))


def test_latency_takes_the_latest_earlier_cause():
    causes = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    assert latency(causes, np.array([0.3, 1.3, 2.3]) * 1e-9) == pytest.approx(0.3e-9)
    assert latency(causes, np.array([0.9]) * 1e-9) == pytest.approx(0.9e-9)
    assert latency(np.array([0.0, 0.5]) * 1e-9, np.array([0.9]) * 1e-9) == pytest.approx(0.4e-9)


def test_latency_is_a_mean_in_either_order():
    causes = np.array([0.0, 1.0]) * 1e-9
    assert latency(causes, np.array([0.2, 1.6]) * 1e-9) == pytest.approx(0.4e-9)
    assert latency(causes, np.array([0.6, 1.2]) * 1e-9) == pytest.approx(0.4e-9)


def test_latency_without_an_earlier_cause_fails():
    with pytest.raises(MeasureError):
        latency(np.array([1e-9]), np.array([0.5e-9]))
    with pytest.raises(MeasureError):
        latency(np.array([1e-9]), np.array([]))


def test_garbled_wave_file_fails():
    with pytest.raises(SimulationError):
        read_waves(CASES / "tspc_garbled.txt")


def test_each_extreme_runs_its_own_divider():
    for name, (period, _) in EXTREMES.items():
        circuit = extremes_circuit(name, period)
        assert circuit.count("tspc_div4") == 1 and f"x{name} clk_{name} rstb out_{name}" in circuit
        assert f" {period})" in circuit


def test_extreme_runs_cover_the_settling_and_the_judged_cycles():
    period = 1e-9
    control = extremes_control("fast", period, 20)
    tran = next(line for line in control.splitlines() if line.startswith("tran"))
    _, step, stop, _, max_step = tran.split()
    assert float(stop) == pytest.approx((20 + EXTREME_CYCLES) * period)
    assert float(max_step) == pytest.approx(period / EXTREME_STEPS)
    assert "tspc_fast.txt v(clk_fast) v(out_fast)" in control
    slow = extremes_control("slow", 16e-9, 4)
    assert float(next(line for line in slow.splitlines() if line.startswith("tran")).split()[2]) > float(stop)


def test_main_run_holds_the_supply_cycles_and_one_more_output_edge():
    tran = next(line for line in main_control().splitlines() if line.startswith("tran")).split()
    assert float(tran[2]) == pytest.approx(STOP)
    assert float(tran[4]) == pytest.approx(1e-9 / 100)
    assert OUTPUT_PERIOD == pytest.approx(16e-9)
    # the third output rise after SETTLED comes about 1 ns past the two cycles at every corner
    assert SETTLED + OUTPUT_CYCLES * OUTPUT_PERIOD + 1.4e-9 < STOP
