from pathlib import Path

import numpy as np
import pytest

from core_op import saved_nodeset
from measure import MeasureError
from pump_static import (
    code_lines,
    coded_name,
    drive_ratio,
    filter_r1,
    held_nodes,
    linearity_steps,
    mismatch_pct,
    one_sided_circuit,
    one_sided_pct,
    one_sided_pulses,
    pulse_charges,
    pulse_currents,
    release_time,
    settle_time,
    step_error_steps,
)

CASES = Path(__file__).parent / "cases"
STEP = 175e-6 / 15


def code_table():
    return 175e-6 + STEP * np.arange(16)


def test_mismatch_is_the_worst_share_of_the_mean():
    up = np.array([360e-6, 362e-6, 360e-6])
    down = np.array([360e-6, 358e-6, 367.2e-6])
    assert mismatch_pct(up, down) == pytest.approx(7.2e-6 / 363.6e-6 * 100)
    assert mismatch_pct(down, up) == pytest.approx(7.2e-6 / 363.6e-6 * 100)
    assert mismatch_pct(up[::-1], down[::-1]) == pytest.approx(7.2e-6 / 363.6e-6 * 100)


def test_mismatch_of_a_dead_or_missing_current_fails():
    with pytest.raises(MeasureError):
        mismatch_pct(np.array([360e-6, 0.0]), np.array([360e-6, 360e-6]))
    with pytest.raises(MeasureError):
        mismatch_pct(np.array([360e-6]), np.array([360e-6, 360e-6]))
    with pytest.raises(MeasureError):
        mismatch_pct(np.array([np.nan]), np.array([360e-6]))


def test_linearity_of_a_straight_table_is_zero():
    assert linearity_steps(code_table()) == pytest.approx(0, abs=1e-9)


def test_linearity_finds_the_worst_code_either_way():
    table = code_table()
    table[4] += 0.3 * STEP
    table[11] -= 0.45 * STEP
    assert linearity_steps(table) == pytest.approx(0.45)
    table = code_table()
    table[4] += 0.45 * STEP
    table[11] -= 0.3 * STEP
    assert linearity_steps(table) == pytest.approx(0.45)


def test_linearity_is_taken_from_the_line_through_the_end_codes():
    # code 0 raised by 0.6 step tilts the line to a step of 0.96, and code 1 then sits 0.56 below it
    table = np.arange(16, dtype=float) * STEP + 175e-6
    table[0] += 0.6 * STEP
    assert linearity_steps(table) == pytest.approx(0.56 / 0.96)


def test_step_error_finds_the_odd_step():
    # one step of 1.3 among fourteen of 1 makes a mean of 1.02
    steps = np.ones(15)
    steps[7] = 1.3
    table = 175e-6 + STEP * np.concatenate(([0], np.cumsum(steps)))
    assert step_error_steps(table) == pytest.approx(0.28 / 1.02)
    steps[7] = 0.7
    table = 175e-6 + STEP * np.concatenate(([0], np.cumsum(steps)))
    assert step_error_steps(table) == pytest.approx(0.28 / 0.98)


def test_code_table_that_falls_is_short_or_is_dead_fails():
    with pytest.raises(MeasureError):
        linearity_steps(code_table()[::-1])
    with pytest.raises(MeasureError):
        linearity_steps(code_table()[:2])
    table = code_table()
    table[3] = np.nan
    with pytest.raises(MeasureError):
        linearity_steps(table)
    table[3] = -1e-6
    with pytest.raises(MeasureError):
        step_error_steps(table)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    values = 0.8 - 0.4 * np.exp(-np.maximum(time - 0.1e-6, 0) / 100e-9)
    values[time < 0.1e-6] = 0.4
    # 0.4 exp(-t / 100 ns) falls to 5 mV after 100 ns ln(80)
    assert settle_time(time, values, 0.1e-6, 1.9e-6, 5e-3) == pytest.approx(100e-9 * np.log(80), rel=1e-3)


def test_settle_time_of_a_flat_or_broken_wave():
    time = np.linspace(0, 1e-6, 101)
    assert settle_time(time, np.full_like(time, 0.6), 0.1e-6, 0.9e-6, 5e-3) == 0.0
    with pytest.raises(MeasureError):
        settle_time(time, np.full_like(time, 0.6), 0.5e-6, 1.5e-6, 5e-3)
    with pytest.raises(MeasureError):
        settle_time(time[::-1], np.full_like(time, 0.6), 0.1e-6, 0.9e-6, 5e-3)


def pulse_train(amplitudes, period=4e-9, start=1e-9, width=0.5e-9, edge=50e-12):
    """Trapezoid pulses, one a period, on a 10 ps grid; each holds amplitude x width of charge."""
    time = np.arange(0, period * len(amplitudes) + 1e-15, 10e-12)
    current = np.zeros_like(time)
    for index, amplitude in enumerate(amplitudes):
        rise = index * period + start
        shape = np.interp(time, [rise, rise + edge, rise + width, rise + width + edge], [0, 1, 1, 0], left=0, right=0)
        current += amplitude * shape
    return time, current


def test_pulse_charges_hold_amplitude_times_width():
    time, current = pulse_train([250e-6, 100e-6, -175e-6])
    starts, charges = pulse_charges(time, current, 0, 4e-9, 12e-9)
    assert starts == pytest.approx([0, 4e-9, 8e-9])
    # a trapezoid of 0.5 ns from the start of its rise to the start of its fall holds amplitude x 0.5 ns
    assert charges == pytest.approx(np.array([250e-6, 100e-6, -175e-6]) * 0.5e-9, rel=1e-6)


def release_amplitudes(late):
    # periods 0 to 12 in preset, release at 50.5 ns, then periods 13 to 16 off by the given shares
    return [0.1] * 13 + [1 + share for share in late] + [1.0] * 33


def test_release_time_is_the_end_of_the_last_period_off_by_more_than_the_share():
    # the period from 64 ns is 6 % off and ends at 68 ns, 17.5 ns after release
    for late in ([-0.4, -0.2, -0.08, -0.06, -0.04], [0.4, 0.2, 0.08, 0.06, 0.04]):
        time, current = pulse_train(np.array(release_amplitudes(late)) * 250e-6)
        assert release_time(time, current, 50.5e-9, 0, 4e-9, time[-1], 0.05) == pytest.approx(17.5e-9)
        assert release_time(time, -current, 50.5e-9, 0, 4e-9, time[-1], 0.05) == pytest.approx(17.5e-9)


def test_release_that_is_settled_at_once_gives_zero():
    time, current = pulse_train(np.array(release_amplitudes([0.03, -0.02])) * 250e-6)
    assert release_time(time, current, 50.5e-9, 0, 4e-9, time[-1], 0.05) == 0.0


def test_release_that_never_settles_or_lies_outside_fails():
    amplitudes = [0.1] * 13 + [1.0, 0.5] * 18
    time, current = pulse_train(np.array(amplitudes) * 250e-6)
    with pytest.raises(MeasureError):
        release_time(time, current, 50.5e-9, 0, 4e-9, time[-1], 0.05)
    time, current = pulse_train(np.array(release_amplitudes([])) * 250e-6)
    with pytest.raises(MeasureError):
        release_time(time, current, 300e-9, 0, 4e-9, time[-1], 0.05)
    with pytest.raises(MeasureError):
        release_time(time[::-1], current, 50.5e-9, 0, 4e-9, time[-1], 0.05)
    with pytest.raises(MeasureError):
        release_time(time, np.zeros_like(current), 50.5e-9, 0, 4e-9, time[-1], 0.05)


def test_filter_r1_copies_the_filter_resistor():
    line = filter_r1(CASES / "pump_filter_netlist.sp")
    assert "rppd w=2u l=52.4u" in line
    assert line.startswith("xr1copy r1_top 0 0 ")


def test_filter_r1_without_the_filter_or_its_rppd_fails():
    with pytest.raises(MeasureError):
        filter_r1(CASES / "pump_filter_no_r1.sp")
    with pytest.raises(MeasureError):
        filter_r1(CASES / "divider_netlist.sp")
    with pytest.raises(FileNotFoundError):
        filter_r1(CASES / "no_such_netlist.sp")


def one_sided_train(amplitudes, pulses, edge=50e-12):
    time = np.arange(int(pulses[-1][3] / 10e-12) + 2) * 10e-12
    current = np.zeros_like(time)
    for amplitude, (rise, width, _, _) in zip(amplitudes, pulses):
        current += amplitude * np.interp(time, [rise, rise + edge, rise + width, rise + width + edge], [0, 1, 1, 0])
    return time, current


def test_one_sided_pulses_fit_their_windows():
    pulses = one_sided_pulses()
    widths = sorted({width for _, width, _, _ in pulses})
    assert widths == pytest.approx([0.5e-9, 2e-9, 4e-9])
    for (rise, width, first, last), following in zip(pulses, pulses[1:] + [None]):
        assert first < rise and rise + width + 50e-12 < last
        if following:
            assert following[2] == pytest.approx(last)


def test_pulse_currents_give_the_amplitude_of_every_width():
    pulses = one_sided_pulses()
    amplitudes = np.full(len(pulses), -350e-6)
    amplitudes[5] = -175e-6
    time, current = one_sided_train(amplitudes, pulses)
    assert pulse_currents(time, current, pulses) == pytest.approx(amplitudes, rel=1e-6)


def test_pulse_currents_of_a_short_or_garbled_wave_fail():
    pulses = one_sided_pulses()
    time, current = one_sided_train(np.full(len(pulses), 350e-6), pulses)
    with pytest.raises(MeasureError):
        pulse_currents(time[: time.size // 2], current[: time.size // 2], pulses)
    with pytest.raises(MeasureError):
        pulse_currents(time, current[:-1], pulses)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        pulse_currents(time, current, pulses)


def test_one_sided_pct_is_the_worst_departure_from_the_first_pulse():
    # 42 % low and 3 % high against the first pulse, either order, either sign of current
    currents = np.array([350e-6, 203e-6, 360.5e-6, 350e-6])
    assert one_sided_pct(currents) == pytest.approx(42)
    assert one_sided_pct(-currents) == pytest.approx(42)
    assert one_sided_pct(np.array([350e-6, 360.5e-6, 343e-6])) == pytest.approx(3)
    assert one_sided_pct(np.array([350e-6, 343e-6, 360.5e-6])) == pytest.approx(3)
    assert one_sided_pct(np.full(16, 250e-6)) == 0


def test_one_sided_pct_without_a_reference_fails():
    with pytest.raises(MeasureError):
        one_sided_pct(np.array([350e-6]))
    with pytest.raises(MeasureError):
        one_sided_pct(np.array([0.0, 350e-6]))
    with pytest.raises(MeasureError):
        one_sided_pct(np.array([350e-6, np.inf]))


def test_drive_ratio_takes_the_weaker_side():
    assert drive_ratio([600e-6, 500e-6], [-700e-6, -800e-6], 400e-6) == pytest.approx(1.25)
    assert drive_ratio([800e-6, 700e-6], [-500e-6, -600e-6], 400e-6) == pytest.approx(1.25)


def test_drive_ratio_of_a_stage_driving_the_wrong_way_or_missing_fails():
    with pytest.raises(MeasureError):
        drive_ratio([-600e-6], [-700e-6], 400e-6)
    with pytest.raises(MeasureError):
        drive_ratio([600e-6], [700e-6], 400e-6)
    with pytest.raises(MeasureError):
        drive_ratio([], [], 400e-6)
    with pytest.raises(MeasureError):
        drive_ratio([600e-6], [-700e-6, -800e-6], 400e-6)
    with pytest.raises(MeasureError):
        drive_ratio([600e-6], [-700e-6], 0.0)


def test_code_lines_set_each_bit_of_each_cell():
    # code 5 is bits 0 and 2, code 10 bits 1 and 3
    assert code_lines(["upv4"], 5, 1.2) == ["alter vicp0upv4 dc=1.2", "alter vicp1upv4 dc=0",
                                            "alter vicp2upv4 dc=1.2", "alter vicp3upv4 dc=0"]
    lines = code_lines(["upv4", "dnv8"], 10, 1.2)
    assert lines[:4] == ["alter vicp0upv4 dc=0", "alter vicp1upv4 dc=1.2",
                         "alter vicp2upv4 dc=0", "alter vicp3upv4 dc=1.2"]
    assert lines[4:] == [line.replace("upv4", "dnv8") for line in lines[:4]]


def test_one_sided_cells_hold_the_sources_the_code_lines_alter():
    cells, names = one_sided_circuit(1.2, one_sided_pulses())
    assert names == ["upv4", "upv6", "upv8", "dnv4", "dnv6", "dnv8"]
    sources = {line.split()[0] for line in cells.splitlines() if line.startswith("v")}
    assert {line.split()[1] for line in code_lines(names, 15, 1.2)} <= sources
    assert "vcpdnv8 cpdnv8 0 0.8" in cells


def test_coded_name_puts_the_code_between_side_and_level():
    assert coded_name("upv4", 15) == "up15v4"
    assert coded_name("dnv8", 0) == "dn0v8"
    with pytest.raises(MeasureError):
        coded_name("up15v4", 15)
    with pytest.raises(MeasureError):
        coded_name("offv6", 3)


def test_held_nodes_keep_guesses_on_the_pumps_alone():
    text = "\n".join([
        "* Intermediate Transient Solution",
        ".ic v(vdd) = 1.2",
        ".ic v(cpupv4) = 0.4",
        ".ic v(icp2upv4) = 1.2",
        ".ic v(xpumpupv4.vbp) = 0.634",
        ".ic v(xpumpupv4.idle) = 0.402",
        ".ic v(xpumpupv4.gate2) = 0.45",
        ".ic v(xpumpupv4.icp3b) = 1.2",
        ".ic v(xpumpupv4.dn1_x) = 0.16",
        ".ic v(xpumpupv4.rd0_x) = 0.16",
        ".ic v(xpumpdnv8.xrz.dt) = 0",
    ])
    held = held_nodes(text)
    assert held == {"vdd", "cpupv4", "icp2upv4", "xpumpupv4.gate2", "xpumpupv4.icp3b", "xpumpupv4.dn1_x",
                    "xpumpupv4.rd0_x"}
    assert saved_nodeset(text, held) == ".nodeset v(xpumpupv4.vbp)=0.634 v(xpumpupv4.idle)=0.402 v(xpumpdnv8.xrz.dt)=0"


def test_held_nodes_of_an_empty_text_hold_nothing():
    assert held_nodes("* no nodes\n") == set()
