import sys

import core_op
import measure
from loop import (DRIFT_LIMIT, PERIOD, STEP, TANK, WINDOW_CYCLES, Loop, LoopError, check_settled, comparator_states,
                  cpu_figures, drift, lock_figures, print_figures)
from settle import Session, run_until_still
from spice import SimulationError, corner_value

# The loop keeps what the start puts into its slow mode (135 ns at tt), where 1 MHz of frequency error
# counts as much as 17 ps of phase, and it settles to its static error, not to zero. The run therefore
# starts within 0.2 MHz with the reference PHASE_STEP from the settled phase that the pfd and pump runs
# predict. It goes on until the drift is within half its limit, so that the check at its end holds with
# twice its margin.
PHASE_STEP = 5e-12
SEGMENT_CYCLES = 5
MAX_CYCLES = 75
SETTLED_DRIFT = DRIFT_LIMIT / 2


def settle(loop, vctrl, first_fb, name="loop", lead=PHASE_STEP):
    """The closed loop from the reference lead ahead of the first feedback edge, in segments of
    SEGMENT_CYCLES from twice WINDOW_CYCLES until the drift is within SETTLED_DRIFT or MAX_CYCLES have
    passed: the figures of its last ten cycles and the phase errors of the last twenty."""
    vdd = corner_value("vdd")
    ref_edge = first_fb - lead
    vectors = [f"v({node})" for node in TANK] + ["v(ref)", "v(fb)", "v(vctrl)", "i(vvdd)", "i(vvcc)"]
    initial = {**loop.initial, **loop.kick(), **loop.preload(vctrl), **loop.handover}

    # each try on its solver and shunt (core_op.py)
    def attempt(start):
        session = None
        try:
            deck = "\n".join([loop.circuit(ref_edge=ref_edge, initial=initial), *start.lines()])
            session = Session(name, deck, vectors, STEP, ref_edge + MAX_CYCLES * PERIOD + PERIOD)
            counts = range(2 * WINDOW_CYCLES, MAX_CYCLES + 1, SEGMENT_CYCLES)
            waves, cycles, _, errors, _ = run_until_still(session, ref_edge, vdd, counts, SETTLED_DRIFT)
            return waves, ref_edge + cycles * PERIOD + PERIOD / 2, cycles, errors
        finally:
            if session is not None:
                loop.spent("loop", session.close())

    (waves, stop, cycles, errors), failed, _ = core_op.first_run(attempt, core_op.starts())
    loop.fallbacks += failed
    figures = lock_figures(waves, stop, vdd, corner_value("vcc"))
    errors = errors[-2 * WINDOW_CYCLES:]
    figures["drift_ps"] = drift(errors) * 1e12
    figures["cycles"] = cycles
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
