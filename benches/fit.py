import sys
from dataclasses import dataclass

import numpy as np

import core_op
import measure
import pump
import pfd
import tspc
from loop import (GAIN_POINTS, ICP_CODES, OP_RETRY, TARGET, TOP_FILE, Loop, comparator_states, cpu_figures,
                  derived_subckt, gain_code, print_figures)
from spice import SimulationError, corner_value, simulate, write_vectors

# pfd run: the reference alternately leads and lags the expected feedback edge, so that each pump
# switch gives its shortest pulse in every other cycle
PFD_OFFSET = 250e-12
PFD_CYCLES = 4
PFD_VCTRL = 0.6
PFD_STEP = 5e-12

# feedback clock run
CLOCK_STOP = 40e-9
CLOCK_SETTLED = 24e-9
CLOCK_STEP = 5e-12
EDGE_LOW = 0.2
EDGE_HIGH = 0.8


def oscillator_fit(loop, vctrl_points=GAIN_POINTS):
    """Band and code by the logic's rules (Loop.calibrate), then one oscillator run at each vctrl
    point at those codes, vctrl driven through the filter. Returns an OscillatorFit."""
    loop.calibrate()
    return loop.oscillator_fit(vctrl_points)


@dataclass
class PumpFit:
    """UP and DN currents of the pump in A by icp code, cp held at vctrl."""
    vctrl: float
    up: dict
    down: dict

    def current(self, code):
        return (self.up[code] + self.down[code]) / 2

    def mismatch(self, code):
        return (self.up[code] - self.down[code]) / self.current(code)


def pump_points(loop, points):
    """UP and DN current of the pump in pll_top at each (vctrl, code) of points, cp held at vctrl and the
    pfd replaced by static levels: a PumpFit for each vctrl.

    Every point is an operating point of one deck, its code, steering and vctrl set by alter. An op of a deck
    with the extracted core spends most of its time factoring, which KLU does about twice as fast as the
    default solver with the same currents to six digits, so KLU is tried first."""
    points = sorted(set(points))
    if not points:
        raise measure.MeasureError("no pump point to run")
    vdd = corner_value("vdd")
    extra = ["v_up up vss {vdd}", "v_upb upb vss 0", "v_dn dn vss 0", "v_dnb dnb vss {vdd}",
             f"v_hold_cp cp vss {points[0][0]:.6f}"]
    deck = derived_subckt(TOP_FILE, "pll_top", "pump_top", drop=("xpfd", "xfilter"), extra=extra)
    circuit = loop.circuit(top="pump_top", definitions=[deck], release=None, initial={})

    control = []
    for index, (vctrl, code) in enumerate(points):
        if not 0 <= code < ICP_CODES or int(code) != code:
            raise measure.MeasureError(f"{code} is not a pump code")
        control.append(f"alter v.xtop.v_hold_cp dc = {vctrl:.6f}")
        control += [f"alter v_icp{bit} dc = {vdd if (int(code) >> bit) & 1 else 0}" for bit in range(4)]
        for side, levels, sign in (("up", (vdd, 0, 0, vdd), ""), ("dn", (0, vdd, vdd, 0), "-")):
            control += [f"alter v.xtop.v_{net} dc = {level}" for net, level in zip(("up", "upb", "dn", "dnb"), levels)]
            control += ["op", f"let icp_{side}_{index} = {sign}i(v.xtop.v_hold_cp)", f"print icp_{side}_{index}"]

    def attempt(start):
        return simulate("pump_points", "\n".join([circuit, *start.lines()]), "\n".join(control), may_fail=OP_RETRY)

    tries = ((core_op.Start(klu=True),) if core_op.solver() == "klu" else ()) + core_op.starts("op")
    result, failed, lost = core_op.first_run(attempt, tries)
    loop.spent("pump", result.cpu_s + lost, failed)

    fits = {}
    for index, (vctrl, code) in enumerate(points):
        up, down = result[f"icp_up_{index}"], result[f"icp_dn_{index}"]
        if min(up, down) <= 0:
            raise measure.MeasureError(f"pump currents {up:.3e} and {down:.3e} A at code {code} do not pump")
        fit = fits.setdefault(vctrl, PumpFit(vctrl, {}, {}))
        fit.up[int(code)], fit.down[int(code)] = up, down
    return fits


def shortest_pulses(up_pulses, down_pulses, period=pump.PERIOD):
    """Width of the UP pulses that are shorter than their DN pulse, and of the DN pulses that are
    shorter than their UP pulse, pairing each UP pulse with the DN pulse that starts nearest to it
    within half a period."""
    up_pulses = np.asarray(up_pulses, dtype=float)
    down_pulses = np.asarray(down_pulses, dtype=float)
    if up_pulses.ndim != 2 or down_pulses.ndim != 2 or up_pulses.size == 0 or down_pulses.size == 0:
        raise measure.MeasureError("no pulses to pair")
    up_short, down_short = [], []
    for rise, fall in up_pulses:
        nearest = down_pulses[np.argmin(np.abs(down_pulses[:, 0] - rise))]
        if abs(nearest[0] - rise) >= period / 2:
            raise measure.MeasureError(f"the up pulse at {rise:.4e} s has no down pulse in its cycle")
        up_width, down_width = fall - rise, nearest[1] - nearest[0]
        if min(up_width, down_width) <= 0:
            raise measure.MeasureError("a pulse ends before it starts")
        if up_width < down_width:
            up_short.append(up_width)
        else:
            down_short.append(down_width)
    return np.array(up_short), np.array(down_short)


@dataclass
class PfdFit:
    """Shortest UP and DN pulse of the pfd in s, each the reset path seen from that side."""
    up: float
    down: float
    cpu_s: float

    @property
    def reset(self):
        return (self.up + self.down) / 2


def pfd_fit(loop=None):
    """Shortest UP and DN pulses of the transistor pfd in the pfd bench's deck (fb from a tspc_div4,
    ref through 50 ohm), from one run in which the reference alternately leads and lags fb."""
    vdd = corner_value("vdd")
    vcc = corner_value("vcc")
    half = vdd / 2
    offsets = PFD_OFFSET * np.where(np.arange(PFD_CYCLES) % 2, -1.0, 1.0)
    fb_edges = pump.feedback_guess() + pump.PERIOD * np.arange(PFD_CYCLES)
    reference = pfd.reference_wave(fb_edges, offsets, vdd, 0.0)
    stop = fb_edges[-1] + pump.PERIOD / 2
    vectors = ["v(ref)", "v(fb)", "v(upb)", "v(dn)"]
    result = simulate("fit_pfd", pump.loop_circuit(vdd, vcc, PFD_VCTRL, reference=reference),
                      f"tran {PFD_STEP:g} {stop:.6e}\n" + write_vectors("fit_pfd.txt", vectors))
    if loop is not None:
        loop.spent("pfd", result.cpu_s)
    waves = result.waves("fit_pfd.txt")
    time = waves["time"]

    # the pump switches to cp on the falling edge of upb and the rising edge of dn
    start = pump.RELEASE
    up_pulses = pfd.pulses(measure.crossings(time, waves["v(upb)"], half, "fall"),
                           measure.crossings(time, waves["v(upb)"], half, "rise"), start)
    down_pulses = pfd.pulses(measure.crossings(time, waves["v(dn)"], half, "rise"),
                             measure.crossings(time, waves["v(dn)"], half, "fall"), start)
    up_short, down_short = shortest_pulses(up_pulses, down_pulses)
    if up_short.size == 0 or down_short.size == 0:
        raise measure.MeasureError("the reference did not both lead and lag the feedback")
    return PfdFit(float(np.min(up_short)), float(np.min(down_short)), result.cpu_s)


def edge_times(time, values, low, high, start, stop):
    """Mean rise and fall time from low to high level (and back) of the edges that start within
    [start, stop]."""
    if not low < high:
        raise measure.MeasureError("the low level must lie below the high level")
    times = {}
    for edge, first, second in (("rise", low, high), ("fall", high, low)):
        begins = measure.window(measure.crossings(time, values, first, edge), start, stop)
        ends = measure.crossings(time, values, second, edge)
        widths = []
        for begin in begins:
            later = ends[ends > begin]
            if later.size == 0:
                break
            widths.append(later[0] - begin)
        if not widths:
            raise measure.MeasureError(f"no complete {edge} edge in the window")
        times[edge] = float(np.mean(widths))
    return times["rise"], times["fall"]


@dataclass
class FeedbackFit:
    """The 1 GHz CMOS clock from cml2cmos into the feedback tspc_div4: 20 to 80 % rise and fall
    times in s, duty in percent and the swing's rails in V."""
    rise: float
    fall: float
    duty_pct: float
    low: float
    high: float
    cpu_s: float


def feedback_fit(loop=None):
    """Edges of c1g from the tspc bench's deck (cml2cmos driven by the third divider's swing through
    its loads, the three tspc_div4 behind it), over a short run."""
    vdd = corner_value("vdd")
    vectors = ["v(c1g)"]
    result = simulate("fit_clock", tspc.circuit(), f"tran 1p {CLOCK_STOP:g} 0 {CLOCK_STEP:g}\n"
                      + write_vectors("fit_clock.txt", vectors))
    if loop is not None:
        loop.spent("clock", result.cpu_s)
    waves = result.waves("fit_clock.txt")
    time, values = measure.check_waveform(waves["time"], waves["v(c1g)"])
    late = time >= CLOCK_SETTLED
    low, high = float(values[late].min()), float(values[late].max())
    if high - low < vdd / 2:
        raise measure.MeasureError(f"c1g swings {high - low:.3f} V, not a CMOS clock")
    rise, fall = edge_times(time, values, low + EDGE_LOW * (high - low), low + EDGE_HIGH * (high - low),
                            CLOCK_SETTLED, CLOCK_STOP)
    duty = measure.duty_pct(time, values, vdd / 2, CLOCK_SETTLED, CLOCK_STOP)
    return FeedbackFit(rise, fall, duty, low, high, result.cpu_s)


def main():
    loop = Loop(initial=comparator_states("xtop.xlo", "xtop.xhi"))
    oscillator = oscillator_fit(loop)
    icp, counts = gain_code(oscillator.frequency)
    lock = oscillator.vctrl_of(TARGET)
    currents = pump_points(loop, [(lock, icp)])[lock]
    pulse = pfd_fit(loop)
    clock = feedback_fit(loop)
    figures = {"band": oscillator.band, "code": oscillator.code}
    for vctrl, hertz in zip(oscillator.vctrl, oscillator.hertz):
        figures[f"f_{round(vctrl * 1e3)}mv_mhz"] = hertz / 1e6
    figures.update({
        "vctrl_lock_v": lock,
        "kvco_lock_mhz_v": oscillator.kvco(lock) / 1e6,
        "gain_count_040": counts[0],
        "gain_count_060": counts[1],
        "gain_count_080": counts[2],
        "icp": icp,
        "icp_up_ua": currents.up[icp] * 1e6,
        "icp_dn_ua": currents.down[icp] * 1e6,
        "pulse_up_ps": pulse.up * 1e12,
        "pulse_dn_ps": pulse.down * 1e12,
        "clock_rise_ps": clock.rise * 1e12,
        "clock_fall_ps": clock.fall * 1e12,
        "clock_duty_pct": clock.duty_pct,
    })
    figures.update(cpu_figures(loop))
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"fit: {error}")
