import sys

import measure
from loop import (PERIOD, WINDOW_CYCLES, Loop, LoopError, check_settled, comparator_states, cpu_figures, drift,
                  lock_figures, print_figures, window_edges)
from spice import SimulationError, corner_value

# The loop keeps what the start puts into its slow mode (135 ns at tt), where 1 MHz of frequency error
# counts as much as 17 ps of phase, and it settles to its static error, not to zero. The run therefore
# starts within 0.2 MHz with the reference PHASE_STEP from the settled phase that the pfd and pump runs
# predict, from which the drift check holds with twice its margin after about 200 ns.
PHASE_STEP = 5e-12
SETTLE = 300e-9


def settle(loop, vctrl, first_fb, name="loop", lead=PHASE_STEP):
    """The closed loop for SETTLE from the reference lead ahead of the first feedback edge: the figures of
    its last ten cycles and the phase errors of the last twenty."""
    ref_edge = first_fb - lead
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
    report, vctrl, first_fb, lead = loop.start_settled()
    figures, errors = settle(loop, vctrl, first_fb, lead=lead + PHASE_STEP)
    report.update(figures)
    report.update(cpu_figures(loop))
    print_figures(report)
    check_settled(errors)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, SimulationError, measure.MeasureError) as error:
        sys.exit(f"lock: {error}")
