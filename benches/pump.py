import math
import sys

import numpy as np

import core_op
import pump_static
from measure import MeasureError, check_waveform, crossings, frequency, window
from spice import SimulationError, corner_value, write_vectors

# pump code for about 250 uA
ICP_CODE = 6

FREF = 250e6
PERIOD = 1 / FREF
TARGET_HZ = 32 * FREF
CLOCK_PERIOD = PERIOD / 4
REF_EDGE = 50e-12
CLOCK_EDGE = 40e-12
# about the on-resistance of the cml2cmos output inverter
CLOCK_SOURCE_OHM = 1e3
CLOCK_START = 0.5e-9
RELEASE = 1.25e-9
# the pump bench's own decks release the dividers 0.2 ns before the first clock edge, the shared decks 0.2 ns
# before the second, so that every loop run of the bench ends a nanosecond sooner
BENCH_RELEASE = 0.25e-9
# after one reference cycle the feedback edges repeat and the net charge a cycle stays within 0.03 fC
SETTLE_CYCLES = 1
CHARGE_CYCLES = 2
# a longer step moves the divider's and the pump's edges by up to 5 ps
LOOP_STEP = 5e-12

DIVIDER_DELAY_GUESS = 0.4e-9
# net charge a cycle against offset near lock, for the first step only; the secant takes over after it.
# An offset lengthens one pump pulse against the other, so the slope is about the pump current, 250 uA at
# ICP_CODE (0.26 fC/ps measured at tt on the extracted core). The 0.8 mC/s taken before moved the first
# step a third of the way, which cost a third run in most samples and let a first run within 0.5 ps of its
# own short target stand for an offset up to 1.5 ps away.
SLOPE_GUESS = 0.25e-3
OFFSET_TOLERANCE = 0.5e-12
VCTRL_DRIFT = 0.01
SEARCH_RUNS = 6

SEARCH_BANDS = (4, 12)
START_CODE = 16
BANDS = 16
CODES = 32
QUIET_CODE = 1
STILL_TANK_V = 0.01
VCTRL_MIDDLE = 0.6
VCTRL_LOW = 0.35
VCTRL_HIGH = 0.85
WINDOW_LOW_V = 0.7
KVCO_GUESS = 400e6
KVCO_HALF_SPAN = 0.05
OSC_STEP = 2.3e-12
BAND_STOP = 3.5e-9
# the last nanosecond of a 4 ns run gave Kvco within 0.2 % and the lock point within 1 mV of a 4.5 ns run's
GAIN_STOP = 4e-9
TONE_WINDOW = 1e-9
LEAST_SWING_V = 0.05

# nodes of the loop deck that its .ic holds, directly or through the sense source; a guess on them as
# well stopped KLU's operating point at ss_hot
HELD_NODES = ("cp", "vctrl", "pump_out")

# the KLU tries of the loop deck skip source stepping. None of 89 KLU runs of that deck that kept their
# operating point needed it, and one that lost it spent 35 of its 93 CPU s in it before the default
# solver's try.
KLU_STEPPING = ".options srcsteps=0"

BIAS_PORTS = ("en pre_sel0 pre_sel1 vpre ib_osc ib_div1 ib_div2 ib_div3 ib_c2c ib_wck ib_bufi ib_bufq ib_pk ithr "
              "iref vbase vvar vcc vdd 0")


def charges(time, current, starts, period=PERIOD):
    """Charge of current over each window [start, start + period], trapezoidal."""
    time, current = check_waveform(time, current)
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0:
        raise MeasureError("no charge window")
    result = []
    for start in starts:
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"charge window from {start:.4e} s lies outside the waveform")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
        result.append(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)
    return np.array(result)


def edge_offsets(ref_edges, fb_edges, reach=PERIOD / 4):
    """Feedback edge less reference edge for each reference edge, from the feedback edge nearest it."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    offsets = []
    for edge in np.asarray(ref_edges, dtype=float):
        if fb_edges.size == 0 or np.min(np.abs(fb_edges - edge)) > reach:
            raise MeasureError(f"no feedback edge near the reference edge at {edge:.4e} s")
        offsets.append(fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge)
    return np.array(offsets)


def zero_offset(offsets, charges):
    """Offset of zero net charge on the line through the two runs of least charge."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError("need at least two runs of offset and charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or charge is not finite")
    first, second = np.argsort(np.abs(charges))[:2]
    if offsets[first] == offsets[second] or charges[first] == charges[second]:
        raise MeasureError("the two runs nearest zero charge do not define a line")
    slope = (charges[second] - charges[first]) / (offsets[second] - offsets[first])
    if slope <= 0:
        raise MeasureError("net charge does not rise with the offset")
    return float(offsets[first] - charges[first] / slope)


def fundamental(time, values, period, start, cycles):
    """Amplitude of the component at 1/period over whole cycles from start, with the linear drift removed."""
    time, values = check_waveform(time, values)
    if period <= 0 or cycles < 1:
        raise MeasureError("period and cycle count must be positive")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the analysis window lies outside the waveform")
    grid = np.linspace(start, stop, 4096 * cycles + 1)
    sampled = np.interp(grid, time, values)
    sampled = sampled - (sampled[-1] - sampled[0]) * (grid - start) / (stop - start)
    weights = np.full(grid.size, 1.0)
    weights[0] = weights[-1] = 0.5
    phase = np.exp(-2j * np.pi * (grid - start) / period)
    coefficient = 2 * np.sum(weights * sampled * phase) * (grid[1] - grid[0]) / (stop - start)
    return float(abs(coefficient))


def spur_dbc(kvco, amplitude, fref=FREF):
    """Sideband of a narrowband FM carrier whose control carries a tone of amplitude at fref."""
    if not (math.isfinite(kvco) and math.isfinite(amplitude)) or kvco <= 0 or amplitude <= 0 or fref <= 0:
        raise MeasureError("gain, ripple and reference must be positive and finite")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def tank_tone(time, vd, vctrl, window_length=TONE_WINDOW):
    """Frequency, differential peak swing and mean vctrl over the last window of an oscillator run."""
    time, vd = check_waveform(time, vd)
    time, vctrl = check_waveform(time, vctrl)
    if time[-1] - time[0] < 2 * window_length:
        raise MeasureError("oscillator run is shorter than two windows")
    last = time >= time[-1] - window_length
    swing = (vd[last].max() - vd[last].min()) / 2
    if swing < LEAST_SWING_V:
        raise MeasureError(f"no oscillation, {swing * 1e3:.1f} mV at the end of the run")
    edges = crossings(time[last], vd[last], 0.0, "rise")
    if edges.size < 4:
        raise MeasureError("fewer than four cycles in the window")
    return frequency(edges), swing, float(np.mean(vctrl[last]))


def gain_and_lock(vctrl, freq, target=TARGET_HZ):
    """Local gain and the vctrl of target, from the two runs nearest the target."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 2:
        raise MeasureError("need at least two oscillator runs")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise MeasureError("a run is not finite")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise with vctrl")
    nearest = np.sort(np.argsort(np.abs(freq - target))[:2])
    (v0, v1), (f0, f1) = vctrl[nearest], freq[nearest]
    slope = (f1 - f0) / (v1 - v0)
    return float(slope), float(v0 + (target - f0) / slope)


def predict_band(bands, freqs, target=TARGET_HZ):
    """Band nearest the target and its frequency, from two runs, taking 1/f^2 as linear in the band code."""
    bands = np.asarray(bands, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if bands.shape != (2,) or freqs.shape != (2,):
        raise MeasureError("need runs in exactly two bands")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0) or bands[0] == bands[1]:
        raise MeasureError("band runs are garbled")
    inverse = freqs ** -2.0
    slope = (inverse[1] - inverse[0]) / (bands[1] - bands[0])
    if slope >= 0:
        raise MeasureError("frequency does not rise with the band")
    candidates = np.arange(BANDS)
    predicted = 1 / np.sqrt(inverse[0] + slope * (candidates - bands[0]))
    band = int(candidates[np.argmin(np.abs(predicted - target))])
    return band, float(predicted[band])


def logic(name, bit, vdd):
    return [f"v{name} {name}_drive 0 {vdd if bit else 0:g}", f"r{name} {name}_drive {name} 1k"]


def codes(band, code, vdd):
    lines = []
    for index in range(4):
        lines += logic(f"band{index}", (band >> index) & 1, vdd)
    for index in range(5):
        lines += logic(f"code{index}", (code >> index) & 1, vdd)
    return lines


def sink(name):
    return f"xsink_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"


def bias(vdd, spares):
    lines = logic("en", 1, vdd) + logic("pre_sel0", 1, vdd) + logic("pre_sel1", 0, vdd)
    lines.append(f"xbias {BIAS_PORTS} bias")
    lines += [sink(name) for name in spares]
    return lines


def oscillator_circuit(band, code, vctrl, vdd, vcc):
    lines = [f"vdd vdd 0 {vdd:g}", f"vcc vcc 0 {vcc:g}"]
    lines += codes(band, code, vdd)
    lines += bias(vdd, ["ib_div3", "ib_c2c", "iref"])
    lines.append("xvpre 0 vpre 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u")
    lines += [
        "",
        "* tank",
        "xcoil tank_p tank_n vcc coil_pi",
        "xcore tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ib_osc vbase vvar vcc vdd 0",
        "+ osc_core",
        "cw_tank_p tank_p 0 6f",
        "cw_tank_n tank_n 0 6f",
        "",
        "* vctrl through the filter, preloaded",
        "xfilter cp vctrl 0 loop_filter",
        "",
        "* wck buffer into the phy",
        "xwck tank_p tank_n wck_p wck_n ib_wck vcc 0 cml_buffer itail=4m",
        "cphy_wck_p wck_p 0 150f",
        "cphy_wck_n wck_n 0 150f",
        "",
        "* peak detector into the comparator gates",
        "xpeak tank_p tank_n pk th_lo th_hi ithr ib_pk vcc 0 peak_detector",
        "cgate_pk pk 0 4f",
        "cgate_th_lo th_lo 0 2f",
        "cgate_th_hi th_hi 0 2f",
        "",
        "* first divider and its own next stages",
        "* the chain past the second divider is left off, since the tank sees it through two cml stages",
        "xdiv1 tank_p tank_n d4i_p d4i_n d4q_p d4q_n ib_div1 vcc 0 cml_div2 itail=3m",
        "xbufi d4i_p d4i_n i_p i_n ib_bufi vcc 0 cml_buffer itail=2.5m",
        "xbufq d4q_p d4q_n q_p q_n ib_bufq vcc 0 cml_buffer itail=2.5m",
        "xdiv2 d4i_p d4i_n d2_p d2_n d2q_p d2q_n ib_div2 vcc 0 cml_div2 itail=1.6m",
        "cphy_i_p i_p 0 150f",
        "cphy_i_n i_n 0 150f",
        "cphy_q_p q_p 0 150f",
        "cphy_q_n q_n 0 150f",
        "cw_d4i_p d4i_p 0 8f",
        "cw_d4i_n d4i_n 0 8f",
        "cw_d4q_p d4q_p 0 8f",
        "cw_d4q_n d4q_n 0 8f",
        "cw_d2_p d2_p 0 4f",
        "cw_d2_n d2_n 0 4f",
        "cw_d2q_p d2q_p 0 4f",
        "cw_d2q_n d2q_n 0 4f",
        "",
        f".ic v(tank_p)={vcc + 5e-3:g} v(tank_n)={vcc - 5e-3:g} v(cp)={vctrl:.6f} v(vctrl)={vctrl:.6f}",
        core_op.start_line(),
        ".options method=trap",
    ]
    return "\n".join(lines)


def loop_circuit(vdd, vcc, vctrl, band=None, reference=None, icp=ICP_CODE, release=RELEASE, feedback_only=False):
    """PFD, pump at code icp and filter preloaded to vctrl, fb from the last divider and ref through 50 ohm.

    With a band, the core loads vctrl; reference is the waveform of the ref source, a pulse at time 0 unless
    given, which the control section can move. The dividers leave reset at release. With feedback_only the deck
    ends at the PFD, and its devices draw the same mismatch as in the deck with the band."""
    half = PERIOD / 2 - REF_EDGE
    clock_half = CLOCK_PERIOD / 2 - CLOCK_EDGE
    reference = reference or f"pulse(0 {vdd:g} 0 {REF_EDGE:g} {REF_EDGE:g} {half:.6e} {PERIOD:.6e})"
    spares = ["ib_div1", "ib_div2", "ib_div3", "ib_c2c", "ib_wck", "ib_bufi", "ib_bufq", "ib_pk", "ithr"]
    lines = [f"vdd vdd 0 {vdd:g}", f"vcc vcc 0 {vcc:g}"]
    for index in range(4):
        lines += logic(f"icp{index}", (icp >> index) & 1, vdd)
    lines += logic("preset", 0, vdd)
    lines += bias(vdd, spares if band is not None or feedback_only else ["ib_osc"] + spares)
    lines += [
        "",
        "* divider resets",
        f"vrst rst_drive 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd:g})",
        "rdiv rst_drive div_rstb 1k",
        "rpor rst_drive por_n 1k",
        "",
        "* feedback from the last divider, loaded by the count divider",
        f"vclock clock_source 0 pulse(0 {vdd:g} {CLOCK_START:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {clock_half:.6e} "
        f"{CLOCK_PERIOD:.6e})",
        f"rclock clock_source c1g {CLOCK_SOURCE_OHM:g}",
        "cw_c1g c1g 0 3f",
        "xfbdiv c1g div_rstb fb vdd 0 tspc_div4",
        "xcntdiv fb div_rstb clk_cnt vdd 0 tspc_div4",
        "cw_fb fb 0 20f",
        "clogic_cnt clk_cnt 0 5f",
        "",
        "* reference through 50 ohm, loaded by the logic's divider",
        f"vref ref_source 0 {reference}",
        "rref ref_source ref 50",
        "xctldiv ref por_n clk_ctl vdd 0 tspc_div4",
        "cw_ref ref 0 10f",
        "clogic_ctl clk_ctl 0 5f",
        "",
        "* pfd, pump and filter",
        "vpfd vdd pfd_vdd 0",
        "xpfd ref fb up upb dn dnb phase_ok pfd_vdd 0 pfd",
        "clogic_ok phase_ok 0 5f",
    ]
    if feedback_only:
        # mismatch is drawn device by device in the order of the deck, so the core's bias current goes into a
        # sink after the pfd rather than among the spares
        lines += ["", "* the core's bias current", sink("ib_osc"), "", ".options method=trap"]
        return "\n".join(lines)
    lines += [
        "xpump up upb dn dnb pump_out preset vpre icp0 icp1 icp2 icp3 iref vdd 0 pump",
        "vsense pump_out cp 0",
        "xfilter cp vctrl 0 loop_filter",
    ]
    preload = f".ic v(cp)={vctrl:.6f} v(vctrl)={vctrl:.6f}"
    if band is not None:
        lines += [""] + codes(band, QUIET_CODE, vdd)
        lines += [
            "",
            "* the varactors load vctrl",
            "* the tail runs at its least code, far below start-up, so the tank stays still; with the tail off the",
            "* pair's emitters float and the operating point can fail",
            "xcore tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ib_osc vbase vvar vcc vdd 0",
            "+ osc_core",
            "xcoil tank_p tank_n vcc coil_pi",
        ]
        # the operating point fails at ss_hot unless the tank nodes start at vcc
        lines.append(core_op.start_line(extra=(f"v(tank_p)={vcc:g}", f"v(tank_n)={vcc:g}")))
    lines += ["", preload, ".options method=trap"]
    return "\n".join(lines)


def loop_figures(waves, ref_source, cycles, vdd):
    """Offset, charge, charge spread, vctrl ripple and mean vctrl of a loop run over the cycles after the
    settling ones, the first reference edge of the source at ref_source."""
    time = waves["time"]
    if np.max(np.abs(waves["vd"])) > STILL_TANK_V:
        raise MeasureError("the tank started at the quiet code")
    level = vdd / 2
    ref_edges = window(crossings(time, waves["v(ref)"], level, "rise"), ref_source - PERIOD / 4)
    fb_edges = crossings(time, waves["v(fb)"], level, "rise")
    if ref_edges.size < SETTLE_CYCLES + cycles:
        raise MeasureError(f"{ref_edges.size} reference edges, too few")
    measured = ref_edges[SETTLE_CYCLES:SETTLE_CYCLES + cycles]
    offsets = edge_offsets(measured, fb_edges)
    cycle = charges(time, waves["i(vsense)"], measured - PERIOD / 2)
    return {
        "source": ref_source,
        "cycles": cycles,
        "offset": float(np.mean(offsets)),
        "charge": float(np.mean(cycle)),
        "charge_spread": float(np.ptp(cycle)),
        "ripple": fundamental(time, waves["v(vctrl)"], PERIOD, measured[0] - PERIOD / 2, cycles),
        "vctrl": float(np.mean(waves["v(vctrl)"][time >= measured[0]])),
    }


def search_step(runs, slope=SLOPE_GUESS, tolerance=OFFSET_TOLERANCE):
    """Offset of zero net charge from the loop runs so far, and the run that measures there or None.

    One run steps along slope, more lie on the line through the two of least charge (zero_offset). The run
    nearest the target measures there when it lies within tolerance and ran CHARGE_CYCLES cycles."""
    if not runs:
        raise MeasureError("no loop run to search from")
    if len(runs) == 1:
        target = runs[0]["offset"] - runs[0]["charge"] / slope
    else:
        target = zero_offset([run["offset"] for run in runs], [run["charge"] for run in runs])
    whole = [run for run in runs if run["cycles"] == CHARGE_CYCLES]
    if not whole:
        return target, None
    nearest = min(whole, key=lambda run: abs(run["offset"] - target))
    return target, nearest if abs(nearest["offset"] - target) < tolerance else None


def feedback_guess(release=RELEASE):
    """First feedback edge: two clock edges after the release, then the divider's delay."""
    first = CLOCK_START + math.ceil((release - CLOCK_START) / CLOCK_PERIOD) * CLOCK_PERIOD
    return first + CLOCK_PERIOD + DIVIDER_DELAY_GUESS


class Bench:
    def __init__(self):
        self.vdd = corner_value("vdd")
        self.vcc = corner_value("vcc")
        self.cpu_s = 0.0
        self.oscillator_cpu_s = 0.0
        self.runs = 0
        self.oscillator_runs = 0
        self.search_runs = 0
        self.fallbacks = 0
        self.guesses = ""
        self.klu = True

    def oscillate(self, band, code, vctrl, stop):
        name = f"osc{self.runs}"
        self.runs += 1
        self.oscillator_runs += 1
        control = "\n".join([
            "save v(tank_p) v(tank_n) v(vctrl)",
            f"tran {OSC_STEP} {stop} 0 {OSC_STEP}",
            "let vd = v(tank_p) - v(tank_n)",
            write_vectors(f"{name}.txt", ["vd", "v(vctrl)"]),
        ])
        result = core_op.simulate(name, oscillator_circuit(band, code, vctrl, self.vdd, self.vcc), control)
        self.fallbacks += result.fallbacks
        self.cpu_s += result.cpu_s
        self.oscillator_cpu_s += result.cpu_s
        waves = result.waves(f"{name}.txt")
        try:
            return tank_tone(waves["time"], waves["vd"], waves["v(vctrl)"])
        except MeasureError as error:
            raise MeasureError(f"band {band} code {code} vctrl {vctrl:.3f} V: {error}") from None

    def choose_band(self):
        """Band nearest the target at the middle of vctrl, and the tail code that reaches the window there."""
        runs = [self.oscillate(band, START_CODE, VCTRL_MIDDLE, BAND_STOP) for band in SEARCH_BANDS]
        band, frequency = predict_band(SEARCH_BANDS, [run[0] for run in runs], TARGET_HZ)
        # the swing goes with the tail current, and between the two bands with the band
        swing = np.interp(band, SEARCH_BANDS, [run[1] for run in runs])
        code = int(np.clip(math.ceil(START_CODE * WINDOW_LOW_V / swing), 1, CODES - 1))
        return band, code, frequency

    def gain(self, band, code, f_middle):
        """Kvco and the vctrl of the target, from runs either side of the predicted lock point."""
        guess = float(np.clip(VCTRL_MIDDLE + (TARGET_HZ - f_middle) / KVCO_GUESS,
                              VCTRL_LOW + KVCO_HALF_SPAN, VCTRL_HIGH - KVCO_HALF_SPAN))
        runs = [self.oscillate(band, code, vctrl, GAIN_STOP) for vctrl in (guess - KVCO_HALF_SPAN,
                                                                           guess + KVCO_HALF_SPAN)]
        kvco, lock = gain_and_lock([run[2] for run in runs], [run[0] for run in runs])
        if abs(lock - guess) > 2 * KVCO_HALF_SPAN:
            runs.append(self.oscillate(band, code, float(np.clip(lock, VCTRL_LOW, VCTRL_HIGH)), GAIN_STOP))
            kvco, lock = gain_and_lock([run[2] for run in runs], [run[0] for run in runs])
        if not VCTRL_LOW <= lock <= VCTRL_HIGH:
            raise MeasureError(f"the lock point {lock:.3f} V lies outside the vctrl working range")
        return kvco, lock

    def quiet(self, name, circuit, control):
        """A run of the loop deck with the core at its quiet code. At that code the pair's emitters hang on a
        DAC that is nearly off, and mismatch samples 3 and 5 at ss_hot lost the operating point to NaN whether
        the tank was held or guided, so every try has the shunt (core_op.SHUNT)."""
        result = core_op.simulate(name, circuit, control, shunt=True, klu_guesses=self.guesses, klu=self.klu)
        self.cpu_s += result.cpu_s
        self.fallbacks += result.fallbacks
        if result.fallbacks:
            # where KLU lost this deck's operating point, it lost it in every later run of the sample, at about
            # a minute a try, so the sample's later runs take the default solver at once
            self.klu = False
        return result

    def loop(self, circuit, ref_source, cycles=CHARGE_CYCLES):
        """One run with the first reference edge of the source at ref_source: offset, charge and vctrl ripple
        over the cycles after the settling ones."""
        name = f"loop{self.runs}"
        self.runs += 1
        self.search_runs += 1
        last = ref_source + (SETTLE_CYCLES + cycles - 1) * PERIOD
        stop = last + PERIOD / 2 + 0.1e-9
        half = PERIOD / 2 - REF_EDGE
        vectors = ["v(ref)", "v(fb)", "i(vsense)", "v(vctrl)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "vd"]
        control = "\n".join([
            f"alter @vref[pulse] = [ 0 {self.vdd:g} {ref_source - REF_EDGE / 2:.6e} {REF_EDGE:g} {REF_EDGE:g} "
            f"{half:.6e} {PERIOD:.6e} ]",
            "save " + " ".join([*vectors[:-1], "v(tank_p)", "v(tank_n)"]),
            f"tran {LOOP_STEP:g} {stop:.6e}",
            "let vd = v(tank_p) - v(tank_n)",
            write_vectors(f"{name}.txt", vectors),
        ])
        result = self.quiet(name, circuit, control)
        try:
            return loop_figures(result.waves(f"{name}.txt"), ref_source, cycles, self.vdd)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    def probe(self, band, vctrl):
        """Time of the first feedback edge, with the reference held low. The deck ends at the PFD, at a third
        of the whole deck's time, and its edge came within 0.8 ps of the whole deck's."""
        name = f"probe{self.runs}"
        self.runs += 1
        stop = feedback_guess(BENCH_RELEASE) + CLOCK_PERIOD
        control = "\n".join([
            f"alter @vref[pulse] = [ 0 {self.vdd:g} 1 {REF_EDGE:g} {REF_EDGE:g} {PERIOD / 2:.6e} {PERIOD:.6e} ]",
            "save v(fb)",
            f"tran {LOOP_STEP:g} {stop:.6e}",
            write_vectors(f"{name}.txt", ["v(fb)"]),
        ])
        circuit = loop_circuit(self.vdd, self.vcc, vctrl, band, release=BENCH_RELEASE, feedback_only=True)
        result = core_op.simulate(name, circuit, control)
        self.cpu_s += result.cpu_s
        self.fallbacks += result.fallbacks
        waves = result.waves(f"{name}.txt")
        edges = window(crossings(waves["time"], waves["v(fb)"], self.vdd / 2, "rise"), BENCH_RELEASE)
        if edges.size == 0:
            raise MeasureError(f"{name}: no feedback edge within a clock period of the expected one")
        return float(edges[0])

    def start(self, circuit):
        """The loop deck's own operating point, for the KLU tries of its runs. Without it KLU lost the
        operating point to NaN and every run repeated it on the default solver, a third of the sample's
        time."""
        name = f"op{self.runs}"
        self.runs += 1
        guesses, result = core_op.operating_point(name, circuit, shunt=True, held=HELD_NODES)
        self.guesses = "\n".join([guesses, KLU_STEPPING])
        self.cpu_s += result.cpu_s
        self.fallbacks += result.fallbacks

    def search(self, band, vctrl):
        """Offset of zero net charge per reference cycle and the run that measures there. Offsets are fb less
        ref, positive when fb lags."""
        circuit = loop_circuit(self.vdd, self.vcc, vctrl, band, release=BENCH_RELEASE)
        self.start(circuit)
        edge = self.probe(band, vctrl)

        # the first run only gives the search its first point, so it measures one cycle
        runs = [self.loop(circuit, edge, cycles=1)]
        target, _ = search_step(runs)
        if abs(runs[0]["offset"] - target) < OFFSET_TOLERANCE:
            # a second point this near the first would leave the secant's slope to the noise of the charge, so a
            # whole run at the target takes the first run's place
            runs = [self.loop(circuit, edge - (target - runs[0]["offset"]))]

        while True:
            target, nearest = search_step(runs)
            if nearest is not None:
                if abs(nearest["vctrl"] - vctrl) > VCTRL_DRIFT:
                    raise MeasureError(f"vctrl moved from {vctrl:.3f} to {nearest['vctrl']:.3f} V before the charge "
                                       "was measured")
                return target, nearest
            if self.search_runs >= SEARCH_RUNS:
                raise MeasureError(f"offset search did not settle in {SEARCH_RUNS} runs")
            # fb does not depend on ref, so moving the ref source by the offset error lands on the target
            last = runs[-1]
            runs.append(self.loop(circuit, last["source"] - (target - last["offset"])))


def main():
    bench = Bench()
    band, code, f_middle = bench.choose_band()
    kvco, lock = bench.gain(band, code, f_middle)
    root, nearest = bench.search(band, lock)
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"vctrl_lock_v = {lock:.4f}")
    print(f"static_offset_ps = {root * 1e12:.2f}")
    print(f"static_phase_ps = {abs(root) * 1e12:.2f}")
    print(f"ripple_uv = {nearest['ripple'] * 1e6:.3f}")
    print(f"spur_dbc = {spur_dbc(kvco, nearest['ripple']):.1f}")
    print(f"charge_spread_fc = {nearest['charge_spread'] * 1e15:.3f}")
    ratio, ratio_cpu = pump_static.idle_drive_ratio()
    bench.cpu_s += ratio_cpu
    print(f"idle_drive_ratio = {ratio:.3f}")
    print(f"oscillator_runs = {bench.oscillator_runs}")
    print(f"search_runs = {bench.search_runs}")
    print(f"klu_fallbacks = {bench.fallbacks}")
    print(f"oscillator_cpu_s = {bench.oscillator_cpu_s:.1f}")
    print(f"cpu_s = {bench.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"pump: {error}")
