import subprocess
import sys
import threading

import numpy as np

import core_op
import measure
from fit import EDGE_HIGH, EDGE_LOW, edge_times, feedback_fit, oscillator_fit, pump_points
from loop import (DRIFT_LIMIT, FIRST_EDGE_WAIT, NOMINAL_ICP, OP_RETRY, PERIOD, PRESET_VCTRL, RELEASE, TARGET,
                  TOP_FILE, WINDOW_CYCLES, Loop, LoopError, cpu_figures, derived_subckt, drift, gain_code,
                  print_figures)
from pump import CLOCK_SOURCE_OHM
from spice import SimulationError, check_log, corner_value, environment, read_waves, wait_alone, write_vectors

PHASE_STEP = 100e-12
# the drift is checked every SEGMENT_CYCLES, and the run stops at the first check where the drift of that
# cycle and of the one before both lie within DRIFT_LIMIT. A ringing error's drift passes through zero at
# each turning point and stays within the limit there for one cycle only: in the settle run of commit
# c1a7bb6 (work now in commit 3db119a) at ss_hot it did so at cycle 26, 155 ps from the settled phase
SEGMENT_CYCLES = 5
MAX_CYCLES = 300
# against 5 ps steps, 10 ps moves the phase errors of the first 200 ns by under 0.3 ps and 20 ps by up
# to 3 ps
STEP = 10e-12
SETTLED_BAND = 10e-12
DIVIDE_TO_CLOCK = 8
# seconds that a session's ngspice has to quit before it is killed
QUIT_WAIT = 60

# pll_top keeps its bias, pump, pfd, filter and tspc dividers; the tank, the cml chain and the
# comparators give way to the fitted oscillator and clock
DROPS = ("xtank", "xchain", "xlo", "xhi")
CURRENT_OUTPUTS = ("ib_osc", "ib_div1", "ib_div2", "ib_div3", "ib_c2c", "ib_wck", "ib_bufi", "ib_bufq", "ib_pk",
                   "ithr")
PHASE = "xtop.xclock.phase"
CLOCK = "xtop.c1g"
NETLIST_LINE = ("netlist: oscillator and cml dividers behavioural, fitted at the corner (model); bias, pump, pfd, "
                "loop_filter and tspc_div4 on transistors (schematic)")


def clock_slope(edge, clock_frequency=TARGET / DIVIDE_TO_CLOCK):
    """Slope k of vdd/2 (1 + tanh(k sin(theta))) whose 20 to 80 % edge lasts `edge` seconds."""
    if not np.isfinite(edge) or edge <= 0:
        raise measure.MeasureError("the clock edge must be positive")
    half_angle = np.pi * clock_frequency * edge
    if half_angle >= np.pi / 2:
        raise measure.MeasureError(f"a {edge * 1e12:.1f} ps edge does not fit in the clock's half period")
    return float(np.arctanh(0.6) / np.sin(half_angle))


def fitted_clock(oscillator, clock):
    """Oscillator as a phase integrator following the fitted f(vctrl), and the 1 GHz clock at its
    phase over 8 with the fitted edges, driven through the cml2cmos output resistance.

    The integrator holds only the deviation from the target, in radians of the oscillator, so that the
    node stays within a few hundred volts and keeps its precision over microseconds."""
    c2, c1, c0 = oscillator.coefficients
    deviation = f"{c2:.9e} * v(vctrl) * v(vctrl) + {c1:.9e} * v(vctrl) + {c0 - TARGET:.9e}"
    rise, fall = clock_slope(clock.rise), clock_slope(clock.fall)
    theta = f"(2 * pi * {TARGET / DIVIDE_TO_CLOCK:.9e} * time + v(phase) / {DIVIDE_TO_CLOCK})"
    slope = f"({(rise + fall) / 2:.6f} + {(rise - fall) / 2:.6f} * cos({theta}))"
    return "\n".join([
        ".subckt fitted_clock vctrl out vdd vss",
        f"b_phase vss phase i = 2 * pi * ({deviation})",
        "c_phase phase vss 1",
        f"b_clock drive vss v = v(vdd) / 2 * (1 + tanh({slope} * sin({theta})))",
        f"r_clock drive out {CLOCK_SOURCE_OHM:g}",
        ".ends fitted_clock",
    ])


def settle_top(oscillator, clock):
    """pll_top with the fitted clock driving the feedback tspc_div4 and the preset released at RELEASE,
    and the definition of the fitted clock."""
    extra = [
        "xclock vctrl c1g vdd vss fitted_clock",
        f"v_release release_drive vss pwl(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + 50e-12:.6e} 0)",
        "r_release release_drive preset_held 1k",
    ]

    # spare bias outputs into diode loads
    extra += [f"x_sink_{net} {net} {net} vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
              for net in CURRENT_OUTPUTS]
    top = derived_subckt(TOP_FILE, "pll_top", "settle_top", drop=DROPS, rewire={"xpump": {"preset": "preset_held"}},
                         extra=extra)
    return [fitted_clock(oscillator, clock), top]


def settle_time(ref_edges, errors, band=SETTLED_BAND, cycles=WINDOW_CYCLES):
    """Time from the first reference edge to the edge after which every phase error stays within band
    of the mean of the last `cycles` errors."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.shape != errors.shape or errors.size < cycles + 1:
        raise measure.MeasureError("reference edges and phase errors are missing or differ in count")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(errors))):
        raise measure.MeasureError("a reference edge or phase error is not finite")
    settled = np.mean(errors[-cycles:])
    outside = np.nonzero(np.abs(errors - settled) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= errors.size - cycles:
        raise measure.MeasureError("the phase error leaves the settled band within the last window")
    return float(ref_edges[outside[-1] + 1] - ref_edges[0])


def segment_commands(time, vectors, tran, running):
    """Commands that run a session on to time. ngspice's 'delete all' removes the saves with the
    breakpoints, and a transient started without its saves keeps every node (about 9 GB for the 280 ns
    of the compare bench's whole loop), so the first segment gives its saves after the delete. A
    transient that has started keeps the saves it started with."""
    commands = ["delete all", f"stop when time > {time:.6e}"]
    if running:
        return commands + ["resume"]
    return commands + ["save " + " ".join(vectors), tran]


class Session:
    """One ngspice transient driven in segments through a pipe: each segment runs to a stop time,
    writes its vectors and waits for the next command."""

    def __init__(self, name, circuit, vectors, step, stop):
        env = environment()
        self.name = name
        self.workdir = env["workdir"]
        self.vectors = vectors
        deck = self.workdir / f"{name}.sp"
        deck.write_text(
            f"* {name}\n"
            f".include {env['header']}\n"
            f".include {env['netlist']}\n"
            f"{circuit.strip()}\n"
            ".end\n"
        )
        self.log = []
        self.marks = 0
        self.cpu_s = None
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("set num_threads=1", "set noaskquit", f"source {deck.name}")
        self.tran = f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"
        self.running = False

    def command(self, *lines):
        self.marks += 1
        mark = f"segment_mark_{self.marks}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.name}: ngspice stopped, see {self.name}.log") from None
        text = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            text.append(line)
        else:
            self.close()
            raise SimulationError(f"{self.name}: ngspice stopped, see {self.name}.log")
        text = "".join(text)
        self.log.append(text)
        (self.workdir / f"{self.name}.log").write_text("".join(self.log))
        check_log(self.name, text, OP_RETRY)
        return text

    def run_to(self, time):
        """Run on to time and return the vectors so far."""
        self.command(*segment_commands(time, self.vectors, self.tran, self.running))
        self.running = True
        self.command(write_vectors(f"{self.name}.dat", self.vectors))
        return read_waves(self.workdir / f"{self.name}.dat")

    def close(self):
        """Ends ngspice, killed where it has not quit a minute after being told to: the CPU seconds that
        this session's ngspice spent, its own alone, so that runs side by side count right."""
        if self.cpu_s is not None:
            return self.cpu_s
        killer = threading.Timer(QUIT_WAIT, self.process.kill)
        killer.start()
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            self.process.stdout.read()
        finally:
            _, self.cpu_s = wait_alone(self.process)
            killer.cancel()
        return self.cpu_s


def phase_errors_so_far(waves, start, vdd):
    """Reference edges from start to half a period before the end of the waves, and their phase errors."""
    time = waves["time"]
    ref_edges = measure.window(measure.crossings(time, waves["v(ref)"], vdd / 2), start, time[-1] - PERIOD / 2)
    fb_edges = measure.crossings(time, waves["v(fb)"], vdd / 2)
    return ref_edges, measure.phase_errors(ref_edges, fb_edges)


def run_until_still(session, ref_edge, vdd, counts, limit, end=PERIOD / 2, steady=False):
    """Runs session on to end past each count of reference cycles from ref_edge in turn, until the drift
    of the phase error is within limit, and with steady the drift one cycle earlier as well (steady_drift):
    the waves, the cycles run, the reference edges, their errors and the last drift, which is None where no
    run held two windows and beyond limit where counts ran out."""
    moving = None
    for cycles in counts:
        waves = session.run_to(ref_edge + cycles * PERIOD + end)
        ref_edges, errors = phase_errors_so_far(waves, ref_edge - PERIOD / 4, vdd)
        if steady:
            moving, still = steady_drift(errors, limit)
        elif errors.size < 2 * WINDOW_CYCLES:
            continue
        else:
            moving = drift(errors)
            still = abs(moving) <= limit
        if still:
            break
    return waves, cycles, ref_edges, errors, moving


def steady_drift(errors, limit=DRIFT_LIMIT, cycles=WINDOW_CYCLES):
    """Drift of the phase errors, and whether it and the drift one cycle earlier are both within limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * cycles + 1:
        raise measure.MeasureError(f"{errors.size} phase errors, {2 * cycles + 1} are needed for two drifts")
    moving = drift(errors, cycles)
    return moving, abs(moving) <= limit and abs(drift(errors[:-1], cycles)) <= limit


def segments(loop, ref_edge, initial, vdd):
    """The closed run in segments of SEGMENT_CYCLES until steady_drift holds or MAX_CYCLES have passed:
    waves, reference edges, phase errors and the last drift."""
    stop = ref_edge + MAX_CYCLES * PERIOD + PERIOD / 2
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", f"v({CLOCK})"]
    first = (2 * WINDOW_CYCLES // SEGMENT_CYCLES + 1) * SEGMENT_CYCLES

    # each try on its solver and shunt (core_op.py)
    def attempt(start):
        session = None
        try:
            deck = "\n".join([loop.circuit(ref_edge=ref_edge, initial=initial), *start.lines()])
            session = Session("settle", deck, vectors, STEP, stop)
            counts = range(first, MAX_CYCLES + 1, SEGMENT_CYCLES)
            waves, _, ref_edges, errors, moving = run_until_still(session, ref_edge, vdd, counts, DRIFT_LIMIT,
                                                                  steady=True)
            return waves, ref_edges, errors, moving
        finally:
            if session is not None:
                loop.spent("settle", session.close())

    result, failed, _ = core_op.first_run(attempt, core_op.starts())
    loop.fallbacks += failed
    return result


def settle(loop, oscillator, clock):
    """The settling run from the preset with the reference PHASE_STEP ahead of the first feedback edge,
    in segments of SEGMENT_CYCLES until the error stops moving or MAX_CYCLES have passed: the report,
    and whether the error had stopped moving."""
    vdd = corner_value("vdd")
    icp, counts = gain_code(oscillator.frequency)
    loop.icp = icp
    lock = oscillator.vctrl_of(TARGET)
    currents = pump_points(loop, [(lock, icp)])[lock]

    loop.top = "settle_top"
    loop.definitions = settle_top(oscillator, clock)
    initial = {**loop.preload(PRESET_VCTRL), PHASE: 0.0}

    # first feedback edge with the reference held low
    probe = loop.transient("settle_probe", RELEASE + FIRST_EDGE_WAIT, ["v(fb)"], step=STEP, kind="probe",
                           initial=initial)
    fb_edges = measure.window(measure.crossings(probe["time"], probe["v(fb)"], vdd / 2), RELEASE)
    if fb_edges.size == 0:
        raise SimulationError(f"no feedback edge within {FIRST_EDGE_WAIT * 1e9:.1f} ns of the release")

    # the reference leads the first feedback edge by PHASE_STEP
    ref_edge = fb_edges[0] - PHASE_STEP
    waves, ref_edges, errors, moving = segments(loop, ref_edge, initial, vdd)

    time = waves["time"]
    window = errors[-WINDOW_CYCLES:]
    start, end = ref_edges[-WINDOW_CYCLES], ref_edges[-1]
    clock_rise, clock_fall = edge_times(time, waves[f"v({CLOCK})"], EDGE_LOW * vdd, EDGE_HIGH * vdd, start, end)
    report = {
        "band": oscillator.band,
        "code": oscillator.code,
        "icp": icp,
        "icp_nominal": NOMINAL_ICP,
        "gain_count_040": counts[0],
        "gain_count_060": counts[1],
        "gain_count_080": counts[2],
        "icp_up_ua": currents.up[icp] * 1e6,
        "icp_dn_ua": currents.down[icp] * 1e6,
        "kvco_lock_mhz_v": oscillator.kvco(lock) / 1e6,
        "vctrl_lock_fit_v": lock,
        "start_error_mhz": (oscillator.frequency(PRESET_VCTRL) - TARGET) / 1e6,
        "start_phase_ps": errors[0] * 1e12,
        "clock_rise_fit_ps": clock.rise * 1e12,
        "clock_rise_ps": clock_rise * 1e12,
        "clock_fall_fit_ps": clock.fall * 1e12,
        "clock_fall_ps": clock_fall * 1e12,
        "cycles": errors.size,
        "settle_time_ns": settle_time(ref_edges, errors) * 1e9,
        "drift_ps": moving * 1e12 if moving is not None else float("nan"),
        "wander_ps": measure.wander(window) * 1e12,
        "phase_error_ps": measure.mean_magnitude(window) * 1e12,
        "mean_error_ps": float(np.mean(window)) * 1e12,
        "vctrl_end_v": measure.average(time, waves["v(vctrl)"], start, end),
    }
    return report, moving is not None and abs(moving) <= DRIFT_LIMIT


def main():
    loop = Loop()
    oscillator = oscillator_fit(loop)
    clock = feedback_fit(loop)
    report, settled = settle(loop, oscillator, clock)
    report.update(cpu_figures(loop))
    print(NETLIST_LINE)
    print_figures(report)
    if not settled:
        raise LoopError(f"the phase error still moves after {report['cycles']} cycles")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, SimulationError, measure.MeasureError) as error:
        sys.exit(f"settle: {error}")
