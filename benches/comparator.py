import math
import sys

import numpy as np

from measure import MeasureError, average, crossings
from spice import corner_value, simulate, write_vectors

PERIOD = 16e-9
FIRST_FALL = 4e-9
EDGE = 50e-12
SOURCE_OHM = 2000
EDGE_LIMIT = 3e-9
SMALL = 2e-3

# common mode and inp - inn for each cycle, with every 2 mV case after a decision of the other sign
CASES = (
    [(0.9, -50e-3)]
    + [(0.9, d * 1e-3) for d in (2, -2, 2, -2, 50, -2, -50, 2, 10, -2, -10, 2, 50, -50, 10, -10, 2, -2)]
    + [(0.7, d * 1e-3) for d in (2, -2, 2)]
    + [(1.1, d * 1e-3) for d in (-2, 2, -2)]
)


def clock_edges(time, clock, level):
    """Rising and falling edges of the clock, checked to alternate."""
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("the clock has no rising or no falling edge")
    edges = np.sort(np.concatenate((rises, falls)))
    kinds = np.isin(edges, falls)
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("clock edges do not alternate")
    return rises, falls


def falling_edge_only(rises, falls, transitions, limit):
    """1 when the output moves and every transition comes within limit after a falling clock edge, else 0."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if transitions.size == 0:
        return 0
    for edge in transitions:
        last_fall = falls[falls < edge]
        last_rise = rises[rises < edge]
        if last_fall.size == 0:
            return 0
        if last_rise.size and last_rise[-1] > last_fall[-1]:
            return 0
        if edge - last_fall[-1] > limit:
            return 0
    return 1


def decisions(time, out, level, falls, hold):
    """Output state, 1 or 0, sampled hold after each falling clock edge."""
    falls = np.asarray(falls, dtype=float)
    samples = falls + hold
    if samples.size == 0 or samples[-1] > time[-1]:
        raise MeasureError("the run ends before the last decision can be sampled")
    return (np.interp(samples, time, out) > level).astype(int)


def wrong_decisions(states, differences):
    """Count of decisions whose state does not match the sign of inp - inn."""
    states = np.asarray(states)
    differences = np.asarray(differences, dtype=float)
    if states.shape != differences.shape:
        raise MeasureError(f"{states.size} decisions for {differences.size} input cases")
    if np.any(differences == 0):
        raise MeasureError("a case without a sign has no right decision")
    return int(np.count_nonzero(states != (differences > 0)))


def worst_delay(falls, transitions, chosen, period):
    """Longest delay from a chosen falling edge to the output transition that follows it within a period."""
    falls = np.asarray(falls, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    delays = []
    for index in chosen:
        after = transitions[(transitions > falls[index]) & (transitions < falls[index] + period)]
        if after.size == 0:
            raise MeasureError(f"no output transition after the falling edge at {falls[index]:.4e} s")
        delays.append(after[0] - falls[index])
    if not delays:
        raise MeasureError("no decision chosen for the delay")
    return float(max(delays))


def stimulus():
    lines = []
    for name, sign in (("p", 1), ("n", -1)):
        points = []
        for index, (common, difference) in enumerate(CASES):
            value = common + sign * difference / 2
            start = index * PERIOD
            if index:
                points.append(f"{start:.6e} {previous:.6f}")
            points.append(f"{start + EDGE:.6e} {value:.6f}")
            previous = value
        lines.append(f"vsrc_{name} src_{name} 0 pwl({' '.join(points)})")
        lines.append(f"rsrc_{name} src_{name} in{name} {SOURCE_OHM}")
    return "\n".join(lines)


def circuit():
    half = PERIOD / 2 - EDGE
    return f"""
vdd vdd 0 {{vdd}}
vsup vdd vdd_comp 0
vclk clk_src 0 pulse({{vdd}} 0 {FIRST_FALL} {EDGE} {EDGE} {half} {PERIOD})
rclk clk_src clk 1k
{stimulus()}
xcomp inp inn clk out vdd_comp 0 comparator

* the operating point leaves the latch balanced, so it starts from the state of the first case
.ic v(xcomp.qb)={{vdd}} v(xcomp.q)=0

* flop input and wire
cflop out 0 5f
cw_out out 0 10f
"""


def control():
    stop = len(CASES) * PERIOD + FIRST_FALL
    return "\n".join([f"tran 2p {stop} 0 50p", write_vectors("comparator.txt", ["v(clk)", "v(out)", "i(vsup)"])])


def main():
    level = corner_value("vdd") / 2
    result = simulate("comparator", circuit(), control())
    waves = result.waves("comparator.txt")
    time, out = waves["time"], waves["v(out)"]

    rises, falls = clock_edges(time, waves["v(clk)"], level)
    if falls.size != len(CASES):
        raise MeasureError(f"{falls.size} falling clock edges for {len(CASES)} cases")
    transitions = np.sort(np.concatenate((crossings(time, out, level, "rise"), crossings(time, out, level, "fall"))))
    differences = [difference for _, difference in CASES]
    states = decisions(time, out, level, falls, PERIOD * 0.75)
    small = [index for index, difference in enumerate(differences) if math.isclose(abs(difference), SMALL) and index > 0]
    moved = [index for index in small if states[index] == (differences[index] > 0) and states[index] != states[index - 1]]

    figures = {
        "falling_edge": falling_edge_only(rises, falls, transitions, EDGE_LIMIT),
        "decision_ns": 1e9 * worst_delay(falls, transitions, moved, PERIOD),
        "errors": wrong_decisions(states, differences),
        "supply_ua": 1e6 * average(time, waves["i(vsup)"], falls[0], falls[-1]),
        "cpu_s": result.cpu_s,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"comparator: {error}")
