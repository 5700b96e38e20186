import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

import core_op
import filter as loop_filter
import fit
import loopgain
import measure
import taps
from loop import (DETECTOR, DRIFT_LIMIT, FIRST_CODE, FREF, FREQUENCY_STOP, FREQUENCY_WINDOW, ICP_CODES, METER,
                  OSCILLATOR_DROPS, PERIOD, PRESET_VCTRL, SIDE_RUNS, STEP as TIME_STEP, TANK, TARGET, TOP_FILE,
                  WINDOW_CYCLES, Loop, LoopError, check_settled, comparator_states, core_path, cpu_figures,
                  derived_subckt, drift, flat_elements, gain_code, lock_figures, metered_top, print_figures,
                  read_subckt, side_by_side, step_figures, subckt_table)
from settle import Session, phase_errors_so_far, run_until_still
from spice import SimulationError, corner_value, environment, simulate, write_vectors
from startup import SAFE_CODE

ROOT = Path(__file__).resolve().parents[1]
VA_SOURCE = ROOT / "model" / "vco_model.va"
RTL = ROOT / "rtl"
DIVISION = 32

# cases of the loop equations
LOCK_POINTS = (0.4, 0.6, 0.8)
# references across the specification's range: the gain step's icp moves in steps, so the widest case can lie
# between the ends
REFERENCES = tuple(1e6 * np.arange(245, 256))
COUNT_OFFSETS = (-2, 0, 2)
BANDWIDTH_CENTRE = 5e6

# the core on vctrl: an AC run of the oscillator deck with cp held at the lock point through an inductor,
# up to 100 MHz, over ten times the widest loop's unity gain
CORE_AC = "dec 200 1e4 1e8"
HOLD_HENRY = 1e3
# the behavioural core's three elements are fitted to the transimpedance ratio over the loop's band
CORE_FIT_BAND = (0.7e6, 8e6)
CORE_SHARES = np.arange(0.0, 0.3, 0.005)
CORE_TAUS = np.logspace(-8, -5.5, 51)
CORE_LOADS = np.arange(0.0, 4e-12, 0.1e-12)
FILTER_R3 = 2e3
FILTER_C3 = 0.31e-12

# the pump's charge a cycle for the gain is taken once its pulses have run for PUMP_GAIN_SETTLE cycles, by
# when its bias has settled to about 1 % at ss_hot (within 7 % after two)
PUMP_GAIN_SETTLE = 8
# the loop equations take the pump's small-signal gain: its net charge a cycle against the offset between two
# runs BALANCE_SPAN either side of the offset of zero charge at each lock point, re-centred on that zero when
# it lies more than BALANCE_SPAN from their middle
BALANCE_SPAN = 10e-12
BALANCE_TRIES = 3

# behavioural phase detector and pump
SAWTOOTH_SHARPNESS = 0.98
WINDOW = 250e-12
WINDOW_EDGE = 10e-12
PRESET_CONDUCTANCE = 1e-3
SWING_EDGE = 1e-3

# cold start; the feedback phase at the release of preset is held a quarter of a reference period
# behind, half the reach of the sawtooth, so that the start is neither trivially in lock nor balanced
# on the sawtooth's unstable point
START_PHASE = -0.25
RESET_RELEASE = 100e-9

# at ss_hot on the extracted core the band search ran again after the code search and RECHECK once more,
# so the gain step's three 131 us windows ended near 720 us
COLD_STOP = 900e-6
COLD_STEP = 1e-9
AFTER_LOCK = 6e-6
SETTLED_BAND = 10e-12
SETTLED_TAIL = 1e-6

# the varactor taps reach the varactors through low-passes and rise from 0 V when bias_en comes on. The
# band search's first window opens 9.2 us after bias on, when their deficit is below 1e-3 at every corner,
# so the excess is fitted at small deficits; near 0 V the varactors pass their capacitance minimum and the
# excess falls again, which the quadratic does not follow
TAP_DEFICITS = (0.1, 0.3)
TAP_PRELOAD_TOLERANCE = 1e-3
TAP_FRACTION_TOLERANCE = 1e-3

# phase step against the transistors: each loop runs in lock until its ten-cycle mean stops moving, which
# is its settled value, then every later reference edge comes STEP earlier. The transistor loop starts in
# lock, at the settled phase that the pfd and pump runs predict, and what that prediction and the start's
# frequency miss settles before the step
STEP = 100e-12
# the step response is compared over 150 ns after the step; the comparison is left out unless both
# trajectories have crossed their settled values by then, so the window holds the whole first swing of
# each and the undershoot after it. In compare runs of commit 0f8a11d at tt and ss_hot they crossed at 92
# to 104 ns and differed most at 52 ns, giving the 12.80 and 11.89 % that 200 ns comparisons gave on
# commits ac90093 (tt) and e76ea2d (ss_hot)
STEP_SPAN = 150e-9
# the transistor loop takes the step once its drift is within DRIFT_LIMIT or after BEFORE_LIMIT cycles,
# whichever comes first, and its drift is a row of its own
BEFORE_SEGMENT = 2
BEFORE_LIMIT = 40
MODEL_BEFORE = 1e-6
MODEL_STEP_TIME = 0.05e-9
MODEL_STEP_WIDTH = 50e-12


class ModelError(RuntimeError):
    pass


@dataclass
class Case:
    lock_v: float
    fref: float
    offset: int
    icp: int = 0
    kvco: float = 0.0
    current: float = 0.0
    bandwidth: float = 0.0
    margin: float = 0.0


def cases(oscillator):
    """Every case with the tuning curve moved so that 32 fref falls at its lock point."""
    result = []
    for lock_v in LOCK_POINTS:
        for fref in REFERENCES:
            shift = DIVISION * fref - float(oscillator.frequency(lock_v))
            for offset in COUNT_OFFSETS:
                icp, _ = gain_code(lambda v: oscillator.frequency(v) + shift, fref, offset)
                result.append(Case(lock_v, fref, offset, icp, float(oscillator.kvco(lock_v))))
    return result


def worst(items, key):
    """The item of largest key, the first of equals."""
    items = list(items)
    if not items:
        raise measure.MeasureError("no case to choose from")
    values = [key(item) for item in items]
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a case has no finite figure")
    return items[int(np.argmax(values))]


def worst_bandwidth(items):
    return worst(items, lambda case: abs(case.bandwidth - BANDWIDTH_CENTRE))


def worst_margin(items):
    return worst(items, lambda case: -case.margin)


def evaluate(case, frequency, impedance, delay):
    gain = loopgain.open_loop(frequency, impedance, case.current, case.kvco, DIVISION, delay)
    case.bandwidth = loopgain.bandwidth(frequency, gain)
    case.margin = loopgain.crossover(frequency, gain)[1]
    return case


def filter_transimpedance():
    result = simulate("model_filter", loop_filter.CIRCUIT,
                      loop_filter.CONTROL + write_vectors("model_filter.txt", ["zr", "zi"]))
    return loop_filter.transimpedance(result.waves("model_filter.txt")) + (result.cpu_s,)


# phase error figures

def lock_time(time, error, release, locked_rise, band=SETTLED_BAND, tail=SETTLED_TAIL):
    """Time from release to the later of locked rising and the last sample outside band of the
    settled error, the mean of the final tail."""
    time, error = measure.check_waveform(time, error)
    if locked_rise is None or not np.isfinite(locked_rise):
        raise measure.MeasureError("locked never rose")
    if time[-1] - tail <= release or locked_rise < release:
        raise measure.MeasureError("the run does not reach past the release by the settled tail")
    settled = float(np.mean(error[time >= time[-1] - tail]))
    after = time >= release
    outside = np.nonzero(after & (np.abs(error - settled) > band))[0]
    settle = time[outside[-1] + 1] if outside.size else release
    if outside.size and outside[-1] + 1 >= time.size:
        raise measure.MeasureError("the error never settles within the run")
    return max(locked_rise, settle) - release, settled


def code_error(chosen, lowest):
    for value in (chosen, lowest):
        if value is None or int(value) != value or not 0 <= value < 32:
            raise measure.MeasureError(f"code {value} is not a tail code")
    return abs(int(chosen) - int(lowest))


def step_error(error, settled, model_error, model_settled, step):
    """Largest difference of the transistor and model phase-error trajectories after the step, per
    reference edge matched by order, each taken from its own settled value, as a share of the step in
    percent."""
    if not np.isfinite(step) or step == 0:
        raise measure.MeasureError("the step must be finite and not zero")
    error = np.asarray(error, dtype=float)
    model_error = np.asarray(model_error, dtype=float)
    values = [error, model_error, np.array([settled, model_settled], dtype=float)]
    if any(value.ndim != 1 or not np.all(np.isfinite(value)) for value in values):
        raise measure.MeasureError("a trajectory or settled value is missing or not finite")
    count = min(error.size, model_error.size)
    if count < 10:
        raise measure.MeasureError("too few reference edges to compare")
    difference = (error[:count] - settled) - (model_error[:count] - model_settled)
    return float(np.max(np.abs(difference)) / abs(step) * 100)


def first_crossing(edges, error, settled):
    """Time from the first edge to the first edge at which the error, less its settled value, has left
    the sign that the step gave it; fails when it never does within the edges."""
    edges = np.asarray(edges, dtype=float)
    error = np.asarray(error, dtype=float) - settled
    if edges.ndim != 1 or edges.shape != error.shape or edges.size < 2 or not np.all(np.isfinite(error)):
        raise measure.MeasureError("a trajectory or its edges are missing or not finite")
    if error[0] == 0:
        raise measure.MeasureError("the trajectory starts at its settled value, with no step to follow")
    crossed = np.nonzero(np.sign(error) != np.sign(error[0]))[0]
    if crossed.size == 0:
        raise measure.MeasureError(f"the trajectory has not crossed its settled value within "
                                   f"{(edges[-1] - edges[0]) * 1e9:.0f} ns of the step")
    return float(edges[crossed[0]] - edges[0])


def settled_value(errors, cycles=WINDOW_CYCLES):
    """Mean of the last `cycles` phase errors, which must lie within DRIFT_LIMIT of the mean of the
    `cycles` before them, and that drift."""
    moving = check_settled(errors, cycles=cycles)
    return float(np.mean(np.asarray(errors, dtype=float)[-cycles:])), moving


# behavioural loop in ngspice

def compile_model(workdir):
    target = workdir / "vco_model.osdi"
    proc = subprocess.run(["openvaf", str(VA_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if proc.returncode != 0 or not target.exists():
        raise SimulationError(f"openvaf failed: {proc.stdout}{proc.stderr}")
    return target


def compile_logic(workdir):
    sources = sorted(RTL.glob("*.sv"))
    if not (RTL / "pll_ctrl.sv").exists():
        raise SimulationError("rtl/pll_ctrl.sv is missing")
    wrapper = workdir / "pll_ctrl_cosim.sv"
    wrapper.write_text(COSIM_WRAPPER)
    target = workdir / "pll_ctrl_cosim.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "pll_ctrl_cosim", "-o", str(target), str(wrapper),
                           *map(str, sources)], capture_output=True, text=True)
    if proc.returncode != 0 or not target.exists():
        raise SimulationError(f"iverilog failed: {proc.stdout}{proc.stderr}")
    return target


# d_cosim takes one input and one output vector, listed from the top bit down
LOGIC_INPUTS = ("clk_ctl", "clk_cnt", "rst_n", "swing_lo", "swing_hi", "phase_ok")
LOGIC_OUTPUTS = ("band3", "band2", "band1", "band0", "code4", "code3", "code2", "code1", "code0",
                 "icp3", "icp2", "icp1", "icp0", "preset", "pre_sel1", "pre_sel0", "bias_en", "div_rstb",
                 "locked", "cal_fail")

COSIM_WRAPPER = """`timescale 1ns/1ps
module pll_ctrl_cosim(input logic [5:0] in, output logic [19:0] out);
    logic [7:0] reg_rdata;

    pll_ctrl control (
        .clk_ctl(in[5]), .clk_cnt(in[4]), .rst_n(in[3]), .swing_lo(in[2]), .swing_hi(in[1]),
        .phase_ok(in[0]), .reg_addr(4'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(reg_rdata),
        .band(out[19:16]), .code(out[15:11]), .icp(out[10:7]), .preset(out[6]), .pre_sel(out[5:4]),
        .bias_en(out[3]), .div_rstb(out[2]), .locked(out[1]), .cal_fail(out[0])
    );
endmodule
"""


@dataclass
class Model:
    """Fitted parameters of the behavioural loop at the corner."""
    coefficients: tuple
    band_a0: float
    band_a1: float
    band: int
    code: int
    code_slope: float
    up: tuple
    down: tuple
    reset: float
    margin_low: tuple
    threshold_gap: float
    vdd: float
    core: tuple = (0.0, 1e-7, 0.0)
    pump_gain: float = 1.0
    taps: tuple = (0.0, 0.0)

    def oscillator_line(self, theta0, fref=FREF):
        c2, c1, c0 = self.coefficients
        tap_a1, tap_a2 = self.taps
        return (f".model vco_fit vco_model c0={c0:.9e} c1={c1:.9e} c2={c2:.9e} band_a0={self.band_a0:.9e} "
                f"band_a1={self.band_a1:.9e} band_ref={self.band} code_ref={self.code} "
                f"code_slope={self.code_slope:.6e} tap_a1={tap_a1:.9e} tap_a2={tap_a2:.9e} fref={fref:.9e} "
                f"vdd={self.vdd} theta0={theta0:.9e}")

    def behaviour(self, fref=FREF, start_hold=0.0):
        """Phase detector, pump, preset and detector as behavioural sources on analog nets.

        With start_hold, preset is held for that long from the start whatever the logic drives, so that
        cp has a DC path at the operating point, before the logic's outputs are known."""
        vdd = self.vdd
        r = SAWTOOTH_SHARPNESS
        hold = f"1-time/{start_hold:.3e}" if start_hold else "0"
        bits = lambda prefix, count: " + ".join(f"{2 ** k}*v({prefix}{k})/{vdd}" for k in range(count))
        up0, up1 = (self.pump_gain * value for value in self.up)
        down0, down1 = (self.pump_gain * value for value in self.down)
        code_fail, margin_fail, margin_pass = self.margin_low
        share, tau, load = self.core
        window = WINDOW * fref
        sharp = 1 / (2 * window * WINDOW_EDGE * fref)
        return "\n".join([
            f"b_icp icp_code 0 v={bits('icp', 4)}",
            f"b_code code_value 0 v={bits('code', 5)}",
            f"b_hold hold 0 v={vdd}*min(max(max(v(preset)/{vdd}, {hold}), 0), 1)",

            # smooth sawtooth of the phase in feedback cycles, slope 1 within half a cycle
            f"b_error pd_error 0 v=atan({r}*sin(2*pi*v(phase))/(1+{r}*cos(2*pi*v(phase))))*{(1 + r) / (2 * np.pi * r)}",
            f"b_up iup 0 v={up0:.6e}+{up1:.6e}*v(icp_code)",
            f"b_down idn 0 v={down0:.6e}+{down1:.6e}*v(icp_code)",
            f"b_pump 0 cp i=(1-v(hold)/{vdd})*(-v(pd_error)*(v(iup)+v(idn))/2+abs(v(pd_error))*(v(iup)-v(idn))/2"
            f"+(v(iup)-v(idn))*{self.reset * fref:.6e})+v(hold)/{vdd}*{PRESET_CONDUCTANCE}*(v(vpre)-v(cp))",
            f"b_vpre vpre 0 v=0.4+0.2*min(v(pre_sel0)/{vdd}+2*v(pre_sel1)/{vdd}, 2)",
            f"b_ok ok 0 v={vdd / 2}*(1+tanh(({window ** 2:.6e}-v(pd_error)*v(pd_error))*{sharp:.6e}))",
            f"b_margin margin 0 v={margin_fail:.6e}+(v(code_value)-{code_fail})*{margin_pass - margin_fail:.6e}",
            f"b_lo swing_lo 0 v={vdd / 2}*(1+tanh(v(margin)/{SWING_EDGE}))",
            f"b_hi swing_hi 0 v={vdd / 2}*(1+tanh((v(margin)-{self.threshold_gap:.6e})/{SWING_EDGE}))",

            # the core's load on vctrl, and the varactor gates that follow vctrl by share and creep back
            f"c_core vctrl 0 {load:.6e}",
            "b_track track 0 v=v(vctrl)",
            f"r_track track lag {tau / 1e-12:.6e}",
            "c_track lag 0 1p",
            f"b_tune tune 0 v=v(vctrl)-{share:.6e}*(v(vctrl)-v(lag))",
        ])


def osc_instance():
    return ("n_vco tune band0 band1 band2 band3 code0 code1 code2 code3 code4 hold div_rstb taps clk_cnt phase "
            "vco_fit")


def tap_lines(vdd, tau=None):
    """The taps' settled fraction: a lag of bias_en with time constant tau from 0 at the start, or 1 without
    tau."""
    if tau is None:
        return ["v_taps taps 0 1"]
    if not (np.isfinite(tau) and tau > 0):
        raise measure.MeasureError(f"the taps' time constant {tau} s is not a positive time")
    return [f"b_bias bias_level 0 v=v(bias_en)/{vdd}",
            f"r_taps bias_level taps {tau / 1e-12:.6e}",
            "c_taps taps 0 1p",
            ".ic v(taps)=0"]


def cold_start_deck(model, fref=FREF, tap_tau=None):
    vdd = model.vdd
    period_ctl = 4 / fref
    adc = f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12"
    dac = f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1e-10 t_fall=1e-10"
    outputs = " ".join(LOGIC_OUTPUTS)
    return "\n".join([
        model.oscillator_line(START_PHASE, fref),
        osc_instance(),
        *tap_lines(vdd, tap_tau),
        "xfilter cp vctrl 0 loop_filter",
        model.behaviour(fref, RESET_RELEASE),
        f"v_ctl clk_ctl 0 sin({vdd / 2} {vdd / 2} {1 / period_ctl:.9e})",
        f"v_rst rst_n 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 1e-10:.3e} {vdd})",
        f"a_in [{' '.join(LOGIC_INPUTS).replace('phase_ok', 'ok')}] "
        f"[{' '.join('d_' + name for name in LOGIC_INPUTS)}] to_logic",
        adc,
        f"a_logic [{' '.join('d_' + name for name in LOGIC_INPUTS)}] [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] "
        "pll_ctrl",
        '.model pll_ctrl d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"]',
        f"a_out [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] [{outputs}] to_analog",
        dac,

        # the kit's rppd near zero current away from 27 C cuts the time step to a crawl at the default
        # tolerances while preset holds the filter still; 0.1 nA and 10 uV are far below the loop's scale.
        # Gear, because trap still crawled at ff_cold with R1 ten times too small
        ".option method=gear abstol=1e-10 vntol=1e-5",
    ])


COLD_VECTORS = ("v(vctrl)", "v(pd_error)", "v(preset)", "v(locked)", "v(cal_fail)", "v(code_value)",
                "v(band_value)", "v(taps)")


def cold_control(name, vdd):
    """The cold start's transient and its output. The run stops AFTER_LOCK after locked rises, which comes
    after the release of preset, and runs on to COLD_STOP only where locked never rises."""
    return [
        f"stop when v(locked) > {vdd / 2:g}",
        f"tran {PERIOD:.6e} {COLD_STOP:.6e} 0 {COLD_STEP:.3e}",
        f"if time[length(time) - 1] < {COLD_STOP - PERIOD:.6e}",
        f"let lock_end = time[length(time) - 1] + {AFTER_LOCK:.6e}",
        "delete all",
        "stop when time > $&lock_end",
        "resume",
        "end",
        write_vectors(f"{name}.txt", COLD_VECTORS),
    ]


def run_cold_start(model, loop, workdir, name="model_cold_start", tap_tau=None):
    compile_model(workdir)
    compile_logic(workdir)
    band = " + ".join(f"{2 ** k}*v(band{k})/{model.vdd}" for k in range(4))

    # output points fall on the reference edges, so each written error is the error of one edge
    circuit = "\n".join([cold_start_deck(model, tap_tau=tap_tau), f"b_band band_value 0 v={band}", ".options interp"])
    control = "\n".join(["pre_osdi vco_model.osdi", *cold_control(name, model.vdd)])
    result = simulate(name, circuit, control)
    loop.spent(name.removeprefix("model_"), result.cpu_s)
    return result.waves(f"{name}.txt")


# varactor taps' settling

def tap_fit(deficits, excess):
    """tap_a1 and tap_a2 of the excess a1 d + a2 d^2 in the deficit d, least squares."""
    deficits = np.asarray(deficits, dtype=float)
    excess = np.asarray(excess, dtype=float)
    if deficits.ndim != 1 or deficits.shape != excess.shape or np.unique(deficits).size < 2:
        raise measure.MeasureError("two deficits or more, each with its excess, are needed")
    if not (np.all(np.isfinite(deficits)) and np.all(np.isfinite(excess))):
        raise measure.MeasureError("a deficit or an excess is not finite")
    if np.any(deficits <= 0) or np.any(deficits > 1):
        raise measure.MeasureError("a deficit lies outside 0 to 1")
    (a1, a2), *_ = np.linalg.lstsq(np.column_stack([deficits, deficits ** 2]), excess, rcond=None)
    return float(a1), float(a2)


def tap_run(loop, name, band, code, nets, start, vctrl=PRESET_VCTRL):
    """Frequency of one oscillator run at band and code with the filtered taps started at start, by net, and
    the taps at its first point."""
    initial = {**loop.kick(), **loop.preload(vctrl), **start}
    waves = loop.transient(name, FREQUENCY_STOP, [f"v({node})" for node in (*TANK, *nets)], kind="taps_oscillator",
                           top="oscillator_top", definitions=loop.oscillator_deck(), band=band, code=code,
                           release=None, initial=initial)
    levels = {net: float(waves[f"v({net})"][0]) for net in nets}
    return loop.oscillator_frequency(waves, FREQUENCY_STOP - FREQUENCY_WINDOW, FREQUENCY_STOP), levels


def tap_excess(loop, band, code, deficits=TAP_DEFICITS, vctrl=PRESET_VCTRL):
    """tap_a1 and tap_a2 from oscillator runs at band and code: one from the operating point, whose first
    point gives the taps' levels, and one for each deficit with the filtered taps started that share below
    their levels."""
    core = core_path("oscillator_top", loop.oscillator_deck())
    if core is None:
        raise ModelError("the oscillator deck holds no core")
    nets = [f"{core}.{net}" for net in taps.NETS]
    settled, levels = tap_run(loop, "model_taps_settled", band, code, nets, {}, vctrl)
    if min(levels.values()) <= 0:
        raise ModelError("a varactor tap does not stand above 0 V at the operating point")
    excess = []
    for deficit in deficits:
        start = {net: (1 - deficit) * level for net, level in levels.items()}
        hertz, began = tap_run(loop, f"model_taps_{deficit * 100:.0f}pct", band, code, nets, start, vctrl)
        off = max(abs(began[net] - start[net]) for net in nets)
        if off > TAP_PRELOAD_TOLERANCE:
            raise ModelError(f"a tap started {off * 1e3:.1f} mV from its preload at deficit {deficit}")
        excess.append(hertz - settled)
    return tap_fit(deficits, excess)


def tap_figures(waves, model, lowest, settled, tau):
    """Band and code that the logic chose with the taps settling, and their distances from those of the
    settled start."""
    fraction = waves["v(taps)"]
    if not (abs(fraction[0]) < TAP_FRACTION_TOLERANCE and abs(fraction[-1] - 1) < TAP_FRACTION_TOLERANCE):
        raise ModelError(f"the taps' fraction runs from {fraction[0]:.3g} to {fraction[-1]:.3g}, not from 0 to 1")
    chosen = cold_start_figures(waves, model, lowest)
    return {
        "taps_band_chosen": chosen["band_chosen"],
        "taps_code_chosen": chosen["code_chosen"],
        "taps_band_shift": abs(chosen["band_chosen"] - settled["band_chosen"]),
        "taps_code_shift": abs(chosen["code_chosen"] - settled["code_chosen"]),
        "taps_tau_us": tau * 1e6,
        "taps_excess_10pct_mhz": (model.taps[0] * 0.1 + model.taps[1] * 0.01) / 1e6,
    }


# fits at the corner

def threshold_gap(loop):
    """th_hi less th_lo of the detector at rest."""
    vectors = [f"v({DETECTOR['th_lo']})", "v(xtop.th_hi)"]
    waves = loop.transient("model_thresholds", 2e-12, vectors, step=1e-12, kind="oscillator", top="oscillator_top",
                           definitions=loop.oscillator_deck(), release=None, initial=loop.preload(PRESET_VCTRL))
    gap = float(waves["v(xtop.th_hi)"][0] - waves[f"v({DETECTOR['th_lo']})"][0])
    if not gap > 0:
        raise measure.MeasureError(f"th_hi lies {gap * 1e3:.1f} mV from th_lo, not above it")
    return gap


def band_curve(points, band, code, vctrl=PRESET_VCTRL):
    """1/f^2 linear in band through the bands run at one code, least squares."""
    bands = sorted(key[0] for key in points if key[1] == code and abs(key[2] - vctrl) < 1e-9)
    if len(bands) < 2:
        raise measure.MeasureError(f"{len(bands)} bands were run at code {code}, two are needed")
    inverse = [points[(b, code, round(vctrl, 6))][0] ** -2 for b in bands]
    slope, intercept = np.polyfit(bands, inverse, 1)
    if not slope < 0:
        raise measure.MeasureError("frequency does not rise with the band")
    return float(intercept), float(slope), bands


def code_curve(points, band, vctrl=PRESET_VCTRL):
    codes = sorted(key[1] for key in points if key[0] == band and abs(key[2] - vctrl) < 1e-9)
    if len(codes) < 2:
        raise measure.MeasureError(f"{len(codes)} codes were run in band {band}, two are needed")
    slope, _ = np.polyfit(codes, [points[(band, c, round(vctrl, 6))][0] for c in codes], 1)
    return float(slope), codes


def trip_codes(points, band, code, vctrl=PRESET_VCTRL):
    """Detector margins of the lowest passing code and the code below it."""
    below = points.get((band, code - 1, round(vctrl, 6)))
    at = points.get((band, code, round(vctrl, 6)))
    if below is None or at is None or below[2] is None or at[2] is None:
        raise measure.MeasureError(f"no detector margins at codes {code - 1} and {code} in band {band}")
    if not (below[2] < 0 <= at[2]):
        raise measure.MeasureError(f"codes {code - 1} and {code} do not bracket the low trip point")
    return code - 1, below[2], at[2]


def pump_line(currents):
    codes = sorted(currents.up)
    if len(codes) < 2:
        raise measure.MeasureError("two pump codes are needed for the line")
    up = np.polyfit(codes, [currents.up[c] for c in codes], 1)
    down = np.polyfit(codes, [currents.down[c] for c in codes], 1)
    return (float(up[1]), float(up[0])), (float(down[1]), float(down[0]))


def varactor_gates(flat, control="vctrl"):
    """Gate nets of the varactors among flat elements (instance, model, nets), the MOS devices with drain,
    source and bulk on control, and how many devices each gate has."""
    gates = {}
    for _, model_name, nets in flat:
        if model_name.startswith("sg13_lv_") and len(nets) == 4 and nets[0] == nets[2] == nets[3] == control:
            gates[nets[1]] = gates.get(nets[1], 0) + 1
    if not gates:
        raise measure.MeasureError(f"no varactor has its drain, source and bulk on {control}")
    return gates


def core_transimpedance(loop, vctrl):
    """Control voltage of the varactors (vctrl less the mean of their gates) per ampere into cp, from an
    AC run of the oscillator deck at the calibrated codes with cp held at vctrl through an inductor: the
    frequencies, the effective transimpedance and that of vctrl alone."""
    ports, _ = read_subckt(TOP_FILE, "pll_top")
    table = subckt_table([environment()["netlist"], TOP_FILE])
    weights = varactor_gates(flat_elements(table, "pll_top", "xtop.", {port: "0" if port == "vss" else port
                                                                       for port in ports}))
    gates = sorted(weights)
    deck = derived_subckt(TOP_FILE, "pll_top", "core_ac_top", drop=OSCILLATOR_DROPS,
                          extra=["i_inject vss cp dc 0 ac 1", f"v_hold hold vss {vctrl:.6f}",
                                 f"l_hold hold cp {HOLD_HENRY:g}"])
    circuit = loop.circuit(top="core_ac_top", definitions=[deck], release=None, initial={})
    nets = ["vctrl", *gates]
    lets = []
    for index, net in enumerate(nets):
        lets += [f"let re{index} = real(v({net}))", f"let im{index} = imag(v({net}))"]
    columns = [f"re{index}" for index in range(len(nets))] + [f"im{index}" for index in range(len(nets))]
    # the .ac takes its own operating point, so an op before it would only repeat it
    control = "\n".join([f"ac {CORE_AC}", *lets, write_vectors("model_core_ac.txt", columns)])
    result = core_op.simulate("model_core_ac", circuit, control, analysis="ac")
    loop.spent("core_ac", result.cpu_s, result.fallbacks)
    waves = result.waves("model_core_ac.txt")
    voltage = {net: waves[f"re{index}"] + 1j * waves[f"im{index}"] for index, net in enumerate(nets)}
    total = sum(weights.values())
    gate_mean = sum(weights[gate] * voltage[gate] for gate in gates) / total
    return np.asarray(waves["frequency"], dtype=float), voltage["vctrl"] - gate_mean, voltage["vctrl"]


def core_elements(frequency, effective, filter_frequency, impedance, band=CORE_FIT_BAND):
    """Share and time constant of the varactor gates' following, and the load on vctrl, of the
    behavioural core whose transimpedance ratio to the bare filter best matches the measured one over
    band: the largest complex distance there and the three elements."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance)
    bare = np.interp(frequency, filter_frequency, impedance.real) + 1j * np.interp(frequency, filter_frequency,
                                                                                    impedance.imag)
    ratio = np.asarray(effective) / bare
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3 or not np.all(np.isfinite(ratio[inside])):
        raise measure.MeasureError("too few usable points of the core's transimpedance in the loop's band")
    s = 2j * np.pi * frequency[inside]
    best = None
    for share in CORE_SHARES:
        for tau in CORE_TAUS:
            following = 1 - share * s * tau / (1 + s * tau)
            loads = CORE_LOADS[:, None]
            fitted = following * (1 + s * FILTER_R3 * FILTER_C3) / (1 + s * FILTER_R3 * (FILTER_C3 + loads))
            distance = np.max(np.abs(fitted - ratio[inside]), axis=1)
            index = int(np.argmin(distance))
            if best is None or distance[index] < best[0]:
                best = (float(distance[index]), (float(share), float(tau), float(CORE_LOADS[index])))
    return best


def core_figures(core, distance):
    share, tau, load = core
    return {"core_gate_share": share, "core_gate_tau_ns": tau * 1e9, "core_load_pf": load * 1e12,
            "core_fit_distance": distance}


def pump_gain(loop, vctrl, currents):
    """Net pump charge per second of offset from the settled phase to STEP beyond it, in the pump bench's
    deck at the loop's icp with cp at vctrl, against the static current at that code."""
    if loop.static_runs is None:
        loop.static_phase(vctrl)
    fb_edge, runs, settled, lead = loop.static_runs
    offset, charge = loop.static_charge("static_gain", vctrl, fb_edge, lead + STEP, settle=PUMP_GAIN_SETTLE)
    near_offset, near_charge = min(runs, key=lambda run: abs(run[0] - settled))
    if not offset - near_offset > STEP / 2:
        raise measure.MeasureError(f"the gain run sits {(offset - near_offset) * 1e12:.1f} ps from the settled one")
    return (charge - near_charge) / (offset - near_offset) / currents.current(loop.icp)


def balance_line(first, second, span=BALANCE_SPAN):
    """Slope of net charge against offset through two (offset, charge) runs, in either order, and the offset
    of zero charge on that line. The runs must lie at least span apart."""
    try:
        runs = np.array([first, second], dtype=float)
    except (TypeError, ValueError):
        runs = np.array([])
    if runs.shape != (2, 2) or not np.all(np.isfinite(runs)):
        raise measure.MeasureError("two runs, each of a finite offset and charge, are needed")
    (low_offset, low_charge), (high_offset, high_charge) = runs[np.argsort(runs[:, 0])]
    if not high_offset - low_offset >= span:
        raise measure.MeasureError(f"the runs lie {(high_offset - low_offset) * 1e12:.2f} ps apart, "
                                   f"under {span * 1e12:.0f} ps")
    slope = (high_charge - low_charge) / (high_offset - low_offset)
    if not slope > 0:
        raise measure.MeasureError("net charge does not rise with the offset")
    return float(slope), float(low_offset - low_charge / slope)


def balance_gain(loop, vctrl, current, span=BALANCE_SPAN, tries=BALANCE_TRIES):
    """The pump's small-signal gain at vctrl: net charge per second of offset through two runs of the pump
    bench's deck at the loop's icp with cp at vctrl, span either side of the offset of zero charge, over
    current (the static current at that code and vctrl). The runs start about the settled lead at
    PRESET_VCTRL and move by what the line through them puts between their middle and its zero. Returns the
    gain and that zero."""
    if loop.static_runs is None:
        loop.static_phase(PRESET_VCTRL)
    fb_edge, _, _, lead = loop.static_runs
    name = f"balance_{vctrl * 1e3:.0f}mv"
    for attempt in range(tries):
        early = loop.static_charge(f"{name}_{attempt}_early", vctrl, fb_edge, lead - span, settle=PUMP_GAIN_SETTLE)
        late = loop.static_charge(f"{name}_{attempt}_late", vctrl, fb_edge, lead + span, settle=PUMP_GAIN_SETTLE)
        slope, zero = balance_line(early, late, span)
        middle = (early[0] + late[0]) / 2
        if abs(zero - middle) <= span:
            return slope / current, zero
        lead += zero - middle
    raise measure.MeasureError(f"the pump's zero of charge at {vctrl} V stayed more than {span * 1e12:.0f} ps "
                               f"from its runs after {tries} tries")


def fitted_model(loop, oscillator, currents, pulse, core=(0.0, 1e-7, 0.0), pump_gain=1.0):
    loop.oscillator(oscillator.band, SAFE_CODE)
    a0, a1, bands = band_curve(loop.points, oscillator.band, FIRST_CODE)
    slope, codes = code_curve(loop.points, oscillator.band)
    up, down = pump_line(currents)
    model = Model(tuple(float(c) for c in oscillator.coefficients), a0, a1, oscillator.band, oscillator.code, slope,
                  up, down, pulse.reset, trip_codes(loop.points, oscillator.band, oscillator.code),
                  threshold_gap(loop), corner_value("vdd"), core, pump_gain)
    return model, bands, codes


# cold start figures

def rise_time(time, values, level, after=0.0):
    edges = measure.window(measure.crossings(time, values, level, "rise"), after)
    return float(edges[0]) if edges.size else None


def cold_start_figures(waves, model, lowest):
    time = waves["time"]
    vdd = model.vdd
    half = vdd / 2
    if rise_time(time, waves["v(cal_fail)"], half) is not None:
        raise ModelError("cal_fail rose in the cold start")
    falls = measure.crossings(time, waves["v(preset)"], half, "fall")
    if falls.size == 0:
        raise ModelError("preset never fell, calibration did not finish")
    release = float(falls[-1])
    if time[-1] - release < AFTER_LOCK:
        raise ModelError(f"calibration ended at {release * 1e6:.1f} us, too late for the run")
    locked = rise_time(time, waves["v(locked)"], half, release)
    error_s = -waves["v(pd_error)"] / FREF
    lock_s, settled = lock_time(time, error_s, release, locked)
    index = np.searchsorted(time, release)
    chosen = int(round(float(waves["v(code_value)"][index])))
    return {
        "lock_us": lock_s * 1e6,
        "code_error": code_error(chosen, lowest),
        "code_chosen": chosen,
        "code_lowest": lowest,
        "band_chosen": int(round(float(waves["v(band_value)"][index]))),
        "calibration_us": release * 1e6,
        "locked_after_us": (locked - release) * 1e6,
        "settled_error_ps": settled * 1e12,
        "vctrl_locked_v": float(waves["v(vctrl)"][-1]),
    }


# runs

def loop_cases(loop, oscillator, pulse):
    """Every case of the loop equations, with the transimpedance of the filter loaded by the core at its
    lock point and the pump current at its code and lock point times the pump's small-signal gain at that lock
    point: the cases, the pump fit at PRESET_VCTRL, the gains and the core's transimpedances by lock point."""
    every = cases(oscillator)

    # each case's code at its lock point, the loop's code at every lock point for the gain, and the ends of the
    # pump line at PRESET_VCTRL
    points = [(case.lock_v, case.icp) for case in every]
    points += [(lock_v, loop.icp) for lock_v in LOCK_POINTS]
    points += [(PRESET_VCTRL, code) for code in (0, ICP_CODES - 1)]
    fits = fit.pump_points(loop, points)
    gains = {lock_v: balance_gain(loop, lock_v, fits[lock_v].current(loop.icp))[0] for lock_v in LOCK_POINTS}
    cores = {lock_v: core_transimpedance(loop, lock_v) for lock_v in LOCK_POINTS}

    # the PFD samples once a reference period, which acts as half a period of delay, and its reset pulse
    # delays the pump charge by about its own width
    for case in every:
        case.current = gains[case.lock_v] * fits[case.lock_v].current(case.icp)
        frequency, effective, _ = cores[case.lock_v]
        evaluate(case, frequency, effective, 0.5 / case.fref + pulse.reset)
    return every, fits[PRESET_VCTRL], gains, cores


def case_figures(prefix, case):
    return {
        f"{prefix}_lock_v": case.lock_v,
        f"{prefix}_fref_mhz": case.fref / 1e6,
        f"{prefix}_count_offset": case.offset,
        f"{prefix}_icp": case.icp,
        f"{prefix}_icp_ua": case.current * 1e6,
        f"{prefix}_kvco_mhz_v": case.kvco / 1e6,
    }


def loop_equations(loop):
    """Band, code and icp by the logic's rules, the pfd, pump and core fits, and the figures of the loop
    equations over every case: the figures, the oscillator fit, the pfd fit, the pump fit at PRESET_VCTRL and
    the fitted core."""
    oscillator = fit.oscillator_fit(loop)
    loop.icp, _ = gain_code(oscillator.frequency)
    pulse = fit.pfd_fit(loop)
    every, currents, gains, cores = loop_cases(loop, oscillator, pulse)
    widest = worst_bandwidth(every)
    lowest = worst_margin(every)

    figures = {"band": oscillator.band, "code": oscillator.code, "icp": loop.icp}
    figures["bandwidth_mhz"] = widest.bandwidth / 1e6
    figures.update(case_figures("bandwidth_worst", widest))
    figures["phase_margin_deg"] = lowest.margin
    figures.update(case_figures("margin_worst", lowest))
    figures["bandwidth_least_mhz"] = min(case.bandwidth for case in every) / 1e6
    figures["bandwidth_most_mhz"] = max(case.bandwidth for case in every) / 1e6
    figures["cases"] = len(every)
    figures["pfd_reset_ps"] = pulse.reset * 1e12
    frequency, effective, _ = cores[lowest.lock_v]
    bare = evaluate(Case(lowest.lock_v, lowest.fref, lowest.offset, lowest.icp, lowest.kvco, lowest.current),
                    frequency, effective, 0.5 / lowest.fref)
    figures["reset_margin_cost_deg"] = bare.margin - lowest.margin
    figures.update({f"pump_slope_gain_{lock_v * 1e3:.0f}mv": gain for lock_v, gain in gains.items()})

    # the same cases on the bare filter with the static pump current, the loop equations before the core's
    # load and the pump's gain were fitted
    filter_frequency, impedance, cpu_s = filter_transimpedance()
    loop.spent("filter", cpu_s)
    plain = [evaluate(Case(case.lock_v, case.fref, case.offset, case.icp, case.kvco, case.current / gains[case.lock_v]),
                      filter_frequency, impedance, 0.5 / case.fref + pulse.reset) for case in every]
    figures["bandwidth_bare_mhz"] = worst_bandwidth(plain).bandwidth / 1e6
    figures["phase_margin_bare_deg"] = worst_margin(plain).margin
    distance, core = core_elements(frequency, cores[PRESET_VCTRL][1], filter_frequency, impedance)
    figures.update(core_figures(core, distance))
    return figures, oscillator, pulse, currents, core


def bandwidth_bench():
    loop = Loop(initial=comparator_states("xtop.xlo", "xtop.xhi"))
    figures = loop_equations(loop)[0]
    figures.update(cpu_figures(loop))
    print_figures(figures)


def model_bench():
    workdir = environment()["workdir"]
    loop = Loop(initial=comparator_states("xtop.xlo", "xtop.xhi"))
    figures, oscillator, pulse, currents, core = loop_equations(loop)

    # the cold start takes the pump's large-signal gain, the secant over STEP beyond the settled phase
    gain = pump_gain(loop, PRESET_VCTRL, currents)
    figures["pump_gain"] = gain
    print_figures(figures)

    model, bands, codes = fitted_model(loop, oscillator, currents, pulse, core, gain)
    print_figures({"model_bands_fitted": len(bands), "model_codes_fitted": len(codes),
                   "model_code_slope_mhz": model.code_slope / 1e6, "threshold_gap_mv": model.threshold_gap * 1e3})
    waves = run_cold_start(model, loop, workdir)
    cold = cold_start_figures(waves, model, oscillator.code)
    print_figures(cold)

    # the same start with the varactor taps rising from bias on, their time constant from the core
    settling = taps.settling()
    loop.spent("taps_settling", settling.cpu_s)
    tapped = replace(model, taps=tap_excess(loop, oscillator.band, oscillator.code))
    waves = run_cold_start(tapped, loop, workdir, "model_taps_start", settling.tau_s)
    figures = tap_figures(waves, tapped, oscillator.code, cold, settling.tau_s)
    figures.update(cpu_figures(loop))
    print_figures(figures)


def step_deck(model, vctrl, icp, step_time, fref=FREF):
    """The fitted loop at its lock point, with the reference phase stepped by STEP just before the
    reference edge at step_time: a charge of STEP fref drawn from the oscillator's phase node, whose
    unit capacitance holds the phase in feedback cycles."""
    vdd = model.vdd
    levels = {f"band{k}": (model.band >> k) & 1 for k in range(4)}
    levels.update({f"code{k}": (model.code >> k) & 1 for k in range(5)})
    levels.update({f"icp{k}": (icp >> k) & 1 for k in range(4)})
    levels.update({"preset": 0, "div_rstb": 1, "pre_sel0": 1, "pre_sel1": 0})
    lines = [model.oscillator_line(0.0, fref), osc_instance(), *tap_lines(vdd), "xfilter cp vctrl 0 loop_filter",
             model.behaviour(fref)]
    lines += [f"v_{name} {name} 0 {vdd * bit}" for name, bit in levels.items()]
    start, end = step_time - 2 * MODEL_STEP_WIDTH, step_time - MODEL_STEP_WIDTH
    current = STEP * fref / (end - start)
    lines.append(f"i_step phase 0 pwl(0 0 {start:.6e} 0 {start + 1e-12:.6e} {current:.6e} {end:.6e} {current:.6e} "
                 f"{end + 1e-12:.6e} 0)")
    lines += [".option method=trap", ".options interp",
              f".ic v(cp)={vctrl:.6f} v(xfilter.zero)={vctrl:.6f} v(vctrl)={vctrl:.6f} v(lag)={vctrl:.6f}"]
    return "\n".join(lines)


def model_step(model, vctrl, icp, loop, workdir, name="model_step"):
    """Phase error of the model at each reference period, from MODEL_BEFORE in lock to STEP_SPAN after the
    step: the errors before the step and from it on, in s."""
    compile_model(workdir)
    step_time = round(MODEL_BEFORE / PERIOD) * PERIOD
    control = "\n".join([
        "pre_osdi vco_model.osdi",
        f"tran {PERIOD:.6e} {step_time + STEP_SPAN + PERIOD / 2:.6e} 0 {MODEL_STEP_TIME:.3e}",
        write_vectors(f"{name}.txt", ["v(pd_error)", "v(vctrl)"]),
    ])
    result = simulate(name, step_deck(model, vctrl, icp, step_time), control)
    loop.spent("model_step", result.cpu_s)
    waves = result.waves(f"{name}.txt")
    time, error = waves["time"], -waves["v(pd_error)"] / FREF
    after = (time >= step_time - PERIOD / 4) & (time <= step_time + STEP_SPAN + PERIOD / 4)
    return error[time < step_time - PERIOD / 4], error[after]


def transistor_step(loop, vctrl, first_fb, lead):
    """The whole transistor loop, metered_top, with the first reference edge lead ahead of the first feedback
    edge. The run goes on in segments of BEFORE_SEGMENT cycles from twice WINDOW_CYCLES until the ten-cycle
    mean no longer drifts or BEFORE_LIMIT cycles have passed, then every later reference edge comes STEP
    earlier for STEP_SPAN: the waves and errors up to the step, the waves to the end, the first reference
    edge after the step, and the reference edges from the step on with their errors."""
    vdd = corner_value("vdd")
    ref_edge = first_fb - lead
    stop = ref_edge + BEFORE_LIMIT * PERIOD + STEP_SPAN + PERIOD
    initial = {**loop.initial, **loop.kick(), **loop.preload(vctrl), **loop.handover}
    vectors = [f"v({node})" for node in TANK] + ["v(ref)", "v(fb)", "v(vctrl)", "i(vvdd)", "i(vvcc)", METER]
    pulse = f"50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e}"

    # each try on its solver and shunt (core_op.py)
    def attempt(start):
        session = None
        try:
            deck = "\n".join([loop.circuit(top="metered_top", definitions=[metered_top()], ref_edge=ref_edge,
                                           initial=initial), *start.lines()])
            session = Session("loop", deck, vectors, TIME_STEP, stop)
            counts = range(2 * WINDOW_CYCLES, BEFORE_LIMIT + 1, BEFORE_SEGMENT)
            locked, cycles, _, before, moving = run_until_still(session, ref_edge, vdd, counts, DRIFT_LIMIT,
                                                                end=-PERIOD / 4)
            if moving is None:
                raise LoopError(f"fewer than {2 * WINDOW_CYCLES} phase errors after {cycles} cycles")

            # the reference is low a quarter period before its next edge, so moving its pulse leaves no jump
            step_edge = ref_edge + cycles * PERIOD - STEP
            session.command(f"alter @v_ref[pulse] = [ 0 {vdd:g} {ref_edge - 25e-12 - STEP:.6e} {pulse} ]")
            waves = session.run_to(step_edge + STEP_SPAN + 0.75 * PERIOD)
            ref_edges, errors = phase_errors_so_far(waves, step_edge - PERIOD / 4, vdd)
            span = ref_edges <= step_edge + STEP_SPAN + PERIOD / 4
            return locked, before, waves, step_edge, ref_edges[span], errors[span]
        finally:
            if session is not None:
                loop.spent("loop", session.close())

    result, failed, _ = core_op.first_run(attempt, core_op.starts())
    loop.fallbacks += failed
    return result


def loop_bench():
    workdir = environment()["workdir"]
    vdd, vcc = corner_value("vdd"), corner_value("vcc")
    loop = Loop(initial=comparator_states("xtop.xlo", "xtop.xhi"), side_runs=SIDE_RUNS)
    oscillator = fit.oscillator_fit(loop)
    loop.icp, _ = gain_code(oscillator.frequency)
    lock_v = float(oscillator.vctrl_of(TARGET))

    # the transistor loop starts within LOCKED_START_LIMIT and near the settled phase that the pfd and
    # pump runs predict, so that its run before the step is about as short as the drift check allows.
    # Beside its start, a copy of the loop at the same codes fits the model's pfd, pump and core at the
    # lock point; their runs are the same one at a time or side by side
    fitting = loop.side()

    def fits():
        pulse = fit.pfd_fit(fitting)
        currents = fit.pump_points(fitting, [(lock_v, code) for code in (fitting.icp, 0, ICP_CODES - 1)])[lock_v]
        frequency, effective, _ = core_transimpedance(fitting, lock_v)
        filter_frequency, impedance, cpu_s = filter_transimpedance()
        fitting.spent("filter", cpu_s)
        return pulse, currents, core_elements(frequency, effective, filter_frequency, impedance)

    try:
        (report, vctrl, first_fb, lead), (pulse, currents, (distance, core)) = side_by_side(loop.start_settled, fits)
    finally:
        loop.join(fitting)
    report.update(core_figures(core, distance))
    report.update({"icp_up_ua": currents.up[loop.icp] * 1e6, "icp_dn_ua": currents.down[loop.icp] * 1e6})

    # beside the transistor step, a second copy, which holds the start's static runs, measures the pump's
    # gain and runs the model's step, on the fitted core and filter and on the bare filter with the
    # static pump current
    modelling = loop.side()

    def models():
        gain = pump_gain(modelling, vctrl, currents)
        model, _, _ = fitted_model(modelling, oscillator, currents, pulse, core, gain)
        fitted = model_step(model, lock_v, modelling.icp, modelling, workdir)
        plain, _, _ = fitted_model(modelling, oscillator, currents, pulse)
        bare = model_step(plain, lock_v, modelling.icp, modelling, workdir, "model_step_bare")
        return gain, fitted, bare

    def outcome(call):
        try:
            return call(), None
        except Exception as error:
            return None, error

    try:
        (result, failure), (modelled, model_failure) = side_by_side(
            lambda: outcome(lambda: transistor_step(loop, vctrl, first_fb, lead)),
            lambda: outcome(models))
    finally:
        loop.join(modelling)
    if isinstance(failure, LoopError):
        if model_failure is None:
            report["pump_gain"] = modelled[0]
        report.update(cpu_figures(loop))
        print_figures(report)
    if failure is not None:
        raise failure

    # in lock before the step, and the ten cycles after it
    locked, before, waves, step_edge, edges, errors = result
    settled, moving = float(np.mean(before[-WINDOW_CYCLES:])), drift(before)
    report.update(lock_figures(locked, locked["time"][-1], vdd, vcc))
    report["drift_ps"] = moving * 1e12
    report["cycles_before_step"] = before.size
    icp = currents.current(loop.icp)
    report.update(step_figures(waves, step_edge - PERIOD / 4, settled, icp, vdd))
    if model_failure is None:
        report["pump_gain"] = modelled[0]

    # the step against the model; a comparison that cannot be measured leaves out its own figures, and
    # only a failed simulation stops the bench
    stop = None
    try:
        if model_failure is not None:
            raise model_failure
        figures, table = comparison(edges, errors, settled, modelled[1:])
        report.update(figures)
        report["vctrl_model_v"] = lock_v
        np.savetxt(workdir / "step_errors.txt", table,
                   header="time_s transistors_s model_s bare_model_s, each less its settled value")
    except (measure.MeasureError, ModelError, LoopError) as error:
        print(f"comparison left out: {error}")
    except SimulationError as error:
        stop = error
    report.update(cpu_figures(loop))
    print_figures(report)
    if stop is not None:
        raise stop


def comparison(edges, errors, settled, modelled):
    """Figures of the transistor step (reference edges and errors from the step on, and the settled value
    before it) against the model's fitted and bare steps, and the table of the three trajectories, each
    less its settled value."""
    (model_before, model_errors), (plain_before, plain_errors) = modelled
    model_settled, model_drift = settled_value(model_before)
    plain_settled, _ = settled_value(plain_before)
    share = step_error(errors, settled, model_errors, model_settled, STEP)
    compared = min(len(errors), len(model_errors))
    crossing = first_crossing(edges[:compared], errors[:compared], settled)
    model_crossing = first_crossing(edges[0] + PERIOD * np.arange(compared), model_errors[:compared], model_settled)

    # the same trajectories against the model on the bare filter with the static pump current
    plain_share = step_error(errors, settled, plain_errors, plain_settled, STEP)
    figures = {
        "step_ps": STEP * 1e12,
        "step_error_pct": share,
        "step_error_bare_pct": plain_share,
        "settled_transistors_ps": settled * 1e12,
        "settled_model_ps": model_settled * 1e12,
        "drift_model_ps": model_drift * 1e12,
        "first_error_transistors_ps": errors[0] * 1e12,
        "first_error_model_ps": model_errors[0] * 1e12,
        "edges_compared": compared,
        "crossing_transistors_ns": crossing * 1e9,
        "crossing_model_ns": model_crossing * 1e9,
    }
    count = min(len(errors), len(model_errors), len(plain_errors))
    table = np.column_stack([edges[:count] - edges[0], errors[:count] - settled,
                             model_errors[:count] - model_settled, plain_errors[:count] - plain_settled])
    return figures, table


def main():
    if sys.argv[1:] == ["loop"]:
        loop_bench()
    elif sys.argv[1:] == ["bandwidth"]:
        bandwidth_bench()
    elif sys.argv[1:]:
        raise SystemExit(f"model: unknown argument {' '.join(sys.argv[1:])}")
    else:
        model_bench()


if __name__ == "__main__":
    try:
        main()
    except (ModelError, LoopError, SimulationError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")
