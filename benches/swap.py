import os
import sys

import core_op
import measure
from loop import (DRIFT_LIMIT, PERIOD, ROOT, STEP, TANK, TARGET, TOP_FILE, WINDOW_CYCLES, Loop, LoopError,
                  check_start, comparator_states, cpu_figures, drift, element_name, element_nets, find_vctrl,
                  inlined, lock_figures, print_figures, read_subckt)
from settle import Session, run_until_still
from spice import SimulationError, corner_value

STAGES = ["standins", "loop_filter", "pump", "tspc_div4", "cml2cmos", "cml_div2_3", "cml_div2_2", "cml_div2_1",
          "osc_core", "pfd"]

# instances of pll_top, with its tank and divider chain inlined, that each stage puts on transistors
BLOCKS = {
    "loop_filter": ["xfilter"],
    "pump": ["xbias", "xpump"],
    "tspc_div4": ["xfbdiv", "xcntdiv", "xctldiv"],
    "cml2cmos": ["xc2c"],
    "cml_div2_3": ["xdiv3"],
    "cml_div2_2": ["xdiv2"],
    "cml_div2_1": ["xdiv1", "xbufi", "xbufq", "xwck", "xpeak", "xlo", "xhi"],
    "osc_core": ["xcoil", "xcore"],
    "pfd": ["xpfd"],
}

# stand-ins on the nets of the instance that they replace, named by its cell's ports
SAME_PORTS = {"xfilter": "filter_standin", "xpump": "pump_standin", "xpfd": "pfd_standin"}

# divider chain from the feedback end back to the tank: the first block left behavioural drives its
# output from the oscillator phase, and everything ahead of it is left out
CHAIN = [
    ("tspc_div4", "xfbdiv", "xfb phi {rstb} {out} {vdd} fb_standin"),
    ("cml2cmos", "xc2c", "xc1g phi {out} {vdd} cmos_standin ratio=8"),
    ("cml_div2_3", "xdiv3", "xd1 phi {i_p} {i_n} {vcc} cml_standin ratio=8"),
    ("cml_div2_2", "xdiv2", "xd2 phi {i_p} {i_n} {vcc} cml_standin ratio=4"),
    ("cml_div2_1", "xdiv1", "xd4 phi {i_p} {i_n} {vcc} cml_standin ratio=2"),
]
TANK_STANDIN = ["xvco vctrl phi phase_vco", ".ic v(phi)=0", "xtankdrive phi {tank_p} {tank_n} {vcc} tank_standin"]
PASSIVE = ("cw_", "xdummy_")

# The loop keeps what the start puts into its slow mode (135 ns at tt), where 1 MHz of frequency error
# counts as much as 17 ps of phase, and it settles to its static error, not to zero. The run starts with
# the reference PHASE_STEP ahead of the first feedback edge and goes on until the drift is within half its
# limit, so that the check at its end holds with twice its margin.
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


def port_map(line):
    """Port name of the instance's cell to the net it connects, from the cell's own file."""
    nets = element_nets(line)
    cell = line.split()[len(nets) + 1]
    ports, _ = read_subckt(ROOT / "analog" / f"{cell}.sp", cell)
    if len(ports) != len(nets):
        raise LoopError(f"{element_name(line)} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    return dict(zip(ports, nets))


def swap_top(stage):
    """pll_top with the blocks of the first `stage` stages on transistors and the rest behavioural."""
    ports, elements = inlined(TOP_FILE, "pll_top", ["xtank", "xchain"])
    by_name = {element_name(line): line for line in elements}
    named = {name for names in BLOCKS.values() for name in names}
    missing = sorted(named - set(by_name))
    if missing:
        raise LoopError(f"pll_top no longer holds {', '.join(missing)}")
    unplaced = sorted(name for name in by_name if name not in named and not name.startswith(PASSIVE))
    if unplaced:
        raise LoopError(f"no stage places {', '.join(unplaced)} of pll_top")

    real = {name for block in STAGES[1:stage + 1] for name in BLOCKS[block]}
    lines = [by_name[name] for name in by_name if name in real]
    for name, standin in SAME_PORTS.items():
        if name not in real:
            lines.append(" ".join([name] + element_nets(by_name[name]) + [standin]))

    # oscillator
    if "xcore" not in real:
        nets = port_map(by_name["xcore"])
        lines += [line.format(**nets) for line in TANK_STANDIN]

    # dividers
    for block, name, standin in CHAIN:
        if name not in real:
            lines.append(standin.format(**port_map(by_name[name])))
            break

    # wire loads and dummies on the nets that are left
    driven = set()
    for line in lines:
        if not line.startswith("."):
            driven.update(element_nets(line))
    for name, line in by_name.items():
        if name.startswith(PASSIVE) and set(element_nets(line)) - {"vss"} <= driven:
            lines.append(line)

    # ports that nothing drives keep a DC path
    lines += [f"r_rest_{port} {port} vss 1g" for port in ports if port not in ("vcc", "vdd", "vss")]
    return "\n".join([f".subckt swap_top {' '.join(ports)}", *lines, ".ends swap_top"])


def main():
    stage = int(os.environ.get("SWAP_STAGE", "0"))
    if not 0 <= stage < len(STAGES):
        sys.exit(f"SWAP_STAGE must be 0 to {len(STAGES) - 1}")
    real = STAGES[1:stage + 1]
    loop = Loop(top="swap_top", definitions=[swap_top(stage)], includes=[ROOT / "benches" / "standins.sp", TOP_FILE])
    if "cml_div2_1" in real:
        loop.initial.update(comparator_states("xtop.xlo", "xtop.xhi"))

    # a transistor oscillator needs its band and code, found by the logic's rules
    if "osc_core" in real:
        report, vctrl, frequency, first_fb = loop.start_in_lock()
    else:
        (vctrl, frequency, first_fb), tries = find_vctrl(
            lambda attempt, v: loop.open_loop(f"open{attempt}", v), (0.5, 0.7))
        report = {"vctrl_start_v": vctrl, "start_error_mhz": (frequency - TARGET) / 1e6, "search_runs": tries}
    try:
        check_start(frequency)
    except LoopError:
        print_figures(report)
        raise
    figures, _ = settle(loop, vctrl, first_fb)
    report.update(figures)
    report["stage"] = stage
    report.update(cpu_figures(loop))
    print_figures(report)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, SimulationError, measure.MeasureError) as error:
        sys.exit(f"swap: {error}")
