from pathlib import Path

import numpy as np
import pytest

from divider import (
    CHAIN,
    TRANSISTORS,
    check_cells,
    defined_subcircuits,
    divides_by_two,
    halves,
    iq_error_deg,
    judge,
    least_vce,
    quadrature_lags,
    rising_edges,
    worst_iq_error,
)
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
CLOCK = 8e9


def sine(frequency, stop=10e-9, delay=0.0, amplitude=0.3, points_per_cycle=100):
    time = np.linspace(0, stop, int(stop * CLOCK * points_per_cycle) + 1)
    return time, amplitude * np.sin(2 * np.pi * frequency * (time - delay))


def chain_waves(i_lag_deg=0.0, q_lag_deg=90.0, ratio=2):
    time, clock = sine(CLOCK)
    period = ratio / CLOCK
    waves = {"time": time, "input": clock}
    waves["out_i"] = sine(CLOCK / ratio, delay=i_lag_deg / 360 * period)[1]
    waves["out_q"] = sine(CLOCK / ratio, delay=(i_lag_deg + q_lag_deg) / 360 * period)[1]
    waves["out_2"] = sine(CLOCK / ratio / 2)[1]
    waves["out_3"] = sine(CLOCK / ratio / 4)[1]
    for index, device in enumerate(TRANSISTORS):
        waves[f"vce_{device}"] = np.full(time.size, 0.6 + 0.01 * index)
    return waves


def test_rising_edges_of_a_sine():
    time, values = sine(1e9, stop=3.5e-9)
    edges = rising_edges(time, values + 1e-6)
    assert edges == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)


def test_rising_edges_ignore_ripple_inside_the_band():
    time, values = sine(1e9, stop=3.5e-9)
    ripple = values + 0.01 * np.sin(2 * np.pi * 40e9 * time)
    assert rising_edges(time, ripple).size == 3
    assert rising_edges(time, ripple, band=0.0).size > 3


def test_rising_edges_reject_garbled_input():
    time, values = sine(1e9, stop=2e-9)
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        rising_edges(time, broken)
    with pytest.raises(MeasureError):
        rising_edges(time, values[:-1])
    with pytest.raises(MeasureError):
        rising_edges(time[::-1], values)


def test_quadrature_lag_of_a_known_delay():
    waves = chain_waves(q_lag_deg=108.0)
    i_edges = rising_edges(waves["time"], waves["out_i"])
    q_edges = rising_edges(waves["time"], waves["out_q"])
    assert quadrature_lags(i_edges, q_edges) == pytest.approx(np.full(i_edges.size - 1, 108.0), abs=0.2)


def test_iq_error_is_a_magnitude_either_side():
    for lag in (96.0, 84.0):
        waves = chain_waves(q_lag_deg=lag)
        i_edges = rising_edges(waves["time"], waves["out_i"])
        q_edges = rising_edges(waves["time"], waves["out_q"])
        assert iq_error_deg(i_edges, q_edges) == pytest.approx(6.0, abs=0.2)


def test_division_by_two_with_the_right_order():
    run = judge(chain_waves())
    assert run["first"] and run["chain"]


def test_swapped_i_and_q_do_not_divide():
    run = judge(chain_waves(q_lag_deg=270.0))
    assert not run["first"]
    assert not run["chain"]


def test_wrong_ratio_does_not_divide():
    assert not judge(chain_waves(ratio=3))["first"]
    assert not judge(chain_waves(ratio=1))["first"]


def test_chain_fails_when_a_later_stage_stops():
    waves = chain_waves()
    waves["out_3"] = np.full(waves["time"].size, 0.15)
    run = judge(waves)
    assert run["first"] and not run["chain"]


def test_halves_needs_edges():
    assert halves(np.arange(9) * 1.0, np.arange(0, 9, 2) * 1.0)
    assert not halves(np.arange(9) * 1.0, np.array([1.0]))
    assert not divides_by_two(np.arange(9) * 1.0, np.arange(0, 9, 2) * 1.0, np.array([]))


def test_least_vce_picks_the_lowest_device_in_either_order():
    for low, high in (("q2", "q7"), ("q7", "q2")):
        waves = chain_waves()
        waves[f"vce_{low}"] = np.full(waves["time"].size, 0.31)
        waves[f"vce_{high}"] = np.full(waves["time"].size, 0.45)
        assert least_vce(waves, 3e-9) == pytest.approx(0.31)


def test_least_vce_skips_the_settling_time():
    waves = chain_waves()
    dip = waves["vce_q4"].copy()
    dip[waves["time"] < 2e-9] = 0.05
    dip[waves["time"] > 5e-9] = 0.42
    waves["vce_q4"] = dip
    assert least_vce(waves, 3e-9) == pytest.approx(0.42)


def test_missing_or_garbled_vectors_fail():
    waves = chain_waves()
    del waves["vce_q5"]
    with pytest.raises(MeasureError):
        least_vce(waves, 3e-9)
    waves = chain_waves()
    del waves["out_q"]
    with pytest.raises(MeasureError):
        judge(waves)
    waves = chain_waves()
    waves["vce_q1"] = waves["vce_q1"][:-5]
    with pytest.raises(MeasureError):
        least_vce(waves, 3e-9)


def test_worst_iq_error_in_either_order():
    assert worst_iq_error({"a": 1.2, "b": 2.7}) == (2.7, "b")
    assert worst_iq_error({"b": 2.7, "a": 1.2}) == (2.7, "b")
    with pytest.raises(MeasureError):
        worst_iq_error({})


def test_cells_found_in_the_netlist():
    assert defined_subcircuits(CASES / "divider_netlist.sp") == {"cml_div2", "cml_buffer"}
    assert CHAIN in defined_subcircuits(CASES / "divider_top.sp")


def test_missing_load_cell_fails():
    with pytest.raises(MeasureError, match="cml2cmos, tspc_div4"):
        check_cells(CASES / "divider_netlist.sp", CASES / "divider_top.sp")


def test_complete_netlist_passes_and_a_top_without_the_chain_fails():
    check_cells(CASES / "divider_cells.sp", CASES / "divider_top.sp")
    with pytest.raises(MeasureError, match=CHAIN):
        check_cells(CASES / "divider_cells.sp", CASES / "divider_netlist.sp")


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        check_cells(CASES / "divider_missing.sp", CASES / "divider_top.sp")
