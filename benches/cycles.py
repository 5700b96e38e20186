import sys

import numpy as np

import core_op
import measure
from loop import (PERIOD, TANK, TOP_FILE, WINDOW_CYCLES, Loop, LoopError, check_start, comparator_states,
                  correction, cpu_figures, derived_subckt, print_figures)
from spice import SimulationError, corner_value

# 80 ps is eight times the static offset of the pfd and pump (up to about 10 ps), but the loop takes out
# about half of it within the ten cycles, so such an offset still moves the correction by about a quarter
PHASE_STEP = 80e-12
END_MARGIN = 0.5e-9
METER = "v.xtop.v_meter_cp#branch"


def metered_top():
    """pll_top with a 0 V source between the pump output and the filter to meter the pump current."""
    return derived_subckt(TOP_FILE, "pll_top", "metered_top", rewire={"xfilter": {"cp": "cp_filter"}},
                          extra=["v_meter_cp cp cp_filter 0"])


def pump_currents(loop, vctrl):
    """UP and DN current of the pump in pll_top at the loop's code, with cp held at vctrl and the pfd
    replaced by static levels."""
    steering = {"up": "{vdd}", "upb": "0", "dn": "0", "dnb": "{vdd}"}
    extra = [f"v_{net} {net} vss {level}" for net, level in steering.items()]
    extra.append(f"v_hold_cp cp vss {vctrl:.6f}")
    deck = derived_subckt(TOP_FILE, "pll_top", "pump_top", drop=("xpfd", "xfilter"), extra=extra)
    vdd = corner_value("vdd")
    control = "\n".join([
        "op",
        "let icp_up = i(v.xtop.v_hold_cp)",
        "print icp_up",
        "alter v.xtop.v_up dc = 0",
        f"alter v.xtop.v_upb dc = {vdd}",
        f"alter v.xtop.v_dn dc = {vdd}",
        "alter v.xtop.v_dnb dc = 0",
        "op",
        "let icp_dn = -i(v.xtop.v_hold_cp)",
        "print icp_dn",
    ])
    circuit = loop.circuit(top="pump_top", definitions=[deck], release=None, initial={})
    result = core_op.simulate("pump_static", circuit, control, analysis="op")
    loop.spent("pump", result.cpu_s, result.fallbacks)
    currents = result["icp_up"], result["icp_dn"]
    if min(currents) <= 0:
        raise measure.MeasureError(f"pump currents {currents[0]:.3e} and {currents[1]:.3e} A do not pump")
    return currents


def main():
    loop = Loop(initial=comparator_states("xtop.xlo", "xtop.xhi"))
    report, vctrl, frequency, first_fb = loop.start_in_lock()
    try:
        check_start(frequency)
    except LoopError:
        print_figures(report)
        raise
    icp_up, icp_dn = pump_currents(loop, vctrl)
    icp = (icp_up + icp_dn) / 2

    # ten reference cycles from lock, the reference leading the first feedback edge
    ref_edge = first_fb - PHASE_STEP
    stop = ref_edge + WINDOW_CYCLES * PERIOD + END_MARGIN
    waves = loop.closed_loop("cycles", vctrl, ref_edge, stop, vectors=[METER], top="metered_top",
                             definitions=[metered_top()])
    time = waves["time"]
    vdd = corner_value("vdd")
    ref_edges = measure.crossings(time, waves["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(time, waves["v(fb)"], vdd / 2)
    if ref_edges.size < WINDOW_CYCLES + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {WINDOW_CYCLES + 1} are needed")
    window = ref_edges[:WINDOW_CYCLES + 1]
    errors = measure.phase_errors(window, fb_edges)
    tank_edges = measure.crossings(time, waves[f"v({TANK[0]})"] - waves[f"v({TANK[1]})"], 0.0, "rise")
    ratio = measure.cycle_ratio(tank_edges, window + errors)
    figure, charge = correction(time, waves[METER], window[:-1], errors[:-1], icp)

    report.update({
        "ratio": ratio,
        "correction": figure,
        "charge_fc": charge * 1e15,
        "error_sum_ps": float(np.sum(errors[:-1])) * 1e12,
        "start_phase_ps": errors[0] * 1e12,
        "end_phase_ps": errors[-1] * 1e12,
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_dn * 1e6,
    })
    report.update(cpu_figures(loop))
    print_figures(report)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, SimulationError, measure.MeasureError) as error:
        sys.exit(f"cycles: {error}")
