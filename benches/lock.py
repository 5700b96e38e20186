import sys

import measure
from loop import (PERIOD, WINDOW_CYCLES, Loop, LoopError, check_settled, check_start, comparator_states, drift,
                  cpu_figures, lock_figures, print_figures, window_edges)
from spice import SimulationError, corner_value

PHASE_STEP = 20e-12
SETTLE = 300e-9


def settle(loop, vctrl, first_fb, name="loop"):
    """The closed loop for SETTLE from the reference PHASE_STEP ahead of the first feedback edge: the
    figures of its last ten cycles and the phase errors of the last twenty."""
    ref_edge = first_fb - PHASE_STEP
    stop = ref_edge + SETTLE + PERIOD / 2
    waves = loop.closed_loop(name, vctrl, ref_edge, stop)
    vdd = corner_value("vdd")
    figures = lock_figures(waves, stop, vdd, corner_value("vcc"))
    ref_edges, fb_edges = window_edges(waves, stop, vdd)
    errors = measure.phase_errors(ref_edges[-2 * WINDOW_CYCLES:], fb_edges)
    figures["drift_ps"] = drift(errors) * 1e12
    return figures, errors


def main():
    loop = Loop(initial=comparator_states("xtop.xlo", "xtop.xhi"))
    report, vctrl, frequency, first_fb = loop.start_in_lock()
    try:
        check_start(frequency)
    except LoopError:
        print_figures(report)
        raise
    figures, errors = settle(loop, vctrl, first_fb)
    report.update(figures)
    report.update(cpu_figures(loop))
    print_figures(report)
    check_settled(errors)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, SimulationError, measure.MeasureError) as error:
        sys.exit(f"lock: {error}")
