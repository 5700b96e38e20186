import numpy as np
import pytest

from comparator import (
    CASES,
    SMALL,
    clock_edges,
    decisions,
    falling_edge_only,
    worst_delay,
    wrong_decisions,
)
from measure import MeasureError, crossings

NS = 1e-9


def clock(stop=40 * NS, step=1e-12):
    # high at the start, falls at 4, 20 and 36 ns, rises at 12 and 28 ns
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - 4 * NS, 16 * NS)
    return time, np.where(phase < 8 * NS, 0.0, 1.2)


def test_clock_edges_of_a_known_clock():
    time, values = clock()
    rises, falls = clock_edges(time, values, 0.6)
    assert rises == pytest.approx([12 * NS, 28 * NS], abs=2e-12)
    assert falls == pytest.approx([4 * NS, 20 * NS, 36 * NS], abs=2e-12)


def test_clock_without_a_falling_edge_fails():
    time = np.linspace(0, 10 * NS, 1001)
    with pytest.raises(MeasureError):
        clock_edges(time, np.where(time > 5 * NS, 1.2, 0.0), 0.6)


def test_garbled_clock_fails():
    time, values = clock()
    values[5000] = np.inf
    with pytest.raises(MeasureError):
        clock_edges(time, values, 0.6)


def test_transitions_after_falling_edges_pass():
    rises, falls = np.array([12, 28]) * NS, np.array([4, 20, 36]) * NS
    assert falling_edge_only(rises, falls, np.array([4.6, 22.9, 36.1]) * NS, 3 * NS) == 1


def test_transition_after_a_rising_edge_fails():
    rises, falls = np.array([12, 28]) * NS, np.array([4, 20, 36]) * NS
    assert falling_edge_only(rises, falls, np.array([4.6, 12.5]) * NS, 3 * NS) == 0


def test_late_or_early_transition_fails():
    rises, falls = np.array([12, 28]) * NS, np.array([4, 20, 36]) * NS
    assert falling_edge_only(rises, falls, np.array([7.2]) * NS, 3 * NS) == 0
    assert falling_edge_only(rises, falls, np.array([2.0]) * NS, 3 * NS) == 0


def test_output_that_never_moves_fails():
    rises, falls = np.array([12, 28]) * NS, np.array([4, 20, 36]) * NS
    assert falling_edge_only(rises, falls, np.array([]), 3 * NS) == 0


def test_output_stuck_in_a_simulated_run_fails():
    time, values = clock()
    rises, falls = clock_edges(time, values, 0.6)
    for level in (0.0, 1.2):
        out = np.full(time.size, level)
        transitions = np.concatenate((crossings(time, out, 0.6, "rise"), crossings(time, out, 0.6, "fall")))
        assert falling_edge_only(rises, falls, transitions, 3 * NS) == 0


def test_decisions_are_sampled_after_each_falling_edge():
    time = np.arange(0.0, 50 * NS, 1e-12)
    out = np.where((time > 4.5 * NS) & (time < 20.7 * NS), 1.2, 0.0)
    falls = np.array([4, 20, 36]) * NS
    assert list(decisions(time, out, 0.6, falls, 12 * NS)) == [1, 0, 0]


def test_decisions_past_the_run_fail():
    time = np.arange(0.0, 30 * NS, 1e-12)
    with pytest.raises(MeasureError):
        decisions(time, np.zeros_like(time), 0.6, np.array([4, 20]) * NS, 12 * NS)


def test_wrong_decisions_follow_the_sign():
    assert wrong_decisions([1, 0, 1], [2e-3, -2e-3, 2e-3]) == 0
    assert wrong_decisions([1, 0, 1], [2e-3, -2e-3, -2e-3]) == 1
    assert wrong_decisions([0, 1, 1], [2e-3, -2e-3, 2e-3]) == 2


def test_wrong_decisions_with_a_missing_case_fail():
    with pytest.raises(MeasureError):
        wrong_decisions([1, 0], [2e-3, -2e-3, 2e-3])
    with pytest.raises(MeasureError):
        wrong_decisions([1, 0], [2e-3, 0.0])


def test_worst_delay_in_either_order():
    falls = np.array([4, 20, 36]) * NS
    first = np.array([4.9, 20.5, 36.7]) * NS
    second = np.array([4.5, 20.9, 36.7]) * NS
    assert worst_delay(falls, first, [0, 1], 16 * NS) == pytest.approx(0.9 * NS)
    assert worst_delay(falls, second, [0, 1], 16 * NS) == pytest.approx(0.9 * NS)
    assert worst_delay(falls, first, [1, 2], 16 * NS) == pytest.approx(0.7 * NS)


def test_worst_delay_without_a_transition_fails():
    falls = np.array([4, 20, 36]) * NS
    with pytest.raises(MeasureError):
        worst_delay(falls, np.array([4.9]) * NS, [0, 1], 16 * NS)
    with pytest.raises(MeasureError):
        worst_delay(falls, np.array([4.9]) * NS, [], 16 * NS)


def test_every_small_case_follows_a_decision_of_the_other_sign():
    differences = [difference for _, difference in CASES]
    assert abs(differences[0]) > SMALL
    small = [index for index, difference in enumerate(differences) if abs(difference) == pytest.approx(SMALL)]
    assert len(small) >= 10
    for index in small:
        assert differences[index] * differences[index - 1] < 0
