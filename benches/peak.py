import math
import sys

import numpy as np

import core_op
import measure
from loop import (FIRST_BANDS, OP_RETRY, TOP_FILE, NetlistError, band_bracket, derived_subckt, lowest_code,
                  read_subckt, record_band, settled_level)
from measure import MeasureError, average
from spice import SimulationError, corner_value, simulate, write_vectors

TRIP_LOW = 0.7
TRIP_HIGH = 0.9

# sine drive, flat common mode, for settling, ripple, supply and input capacitance
FREQUENCY = 8e9
SOURCE_OHM = 100
CLOCK_PERIOD = 16e-9
FIRST = 2 * CLOCK_PERIOD
CODE_LOW = 0.3875
CODE_HIGH = 0.4125
CODE_SEGMENT = 3 * CLOCK_PERIOD
TOLERANCE = 1e-3
AC_AMPLITUDE = 0.5

# 14 steps a cycle of the drive. Against 55 a cycle the ripple reads 0.3 % lower, the supply current
# 0.02 % lower and every other figure the same.
SINE_STEP = 9.0908e-12

# loaded tank
TARGET = 8e9
FIRST_CODE = 16
BANDS = 16
CODES = 32
STEP = 2.2727e-12
TANK_KICK = 0.05
PRESET_VCTRL = 0.6

# against 5 ns read over the last 2.5 ns, the band search made the same runs and chose the same band and
# first code at tt, ss_hot and ff_cold, with each frequency within 0.9 MHz
FREQUENCY_STOP = 4e-9
FREQUENCY_WINDOW = 2e-9

# against windows at 6.5, 10 and 13.5 ns, the trip errors read 0.14 to 0.51 mV higher at tt, ss_hot and ff_cold
SWING_STOP = 12e-9
SWING_SAMPLES = (5e-9, 8e-9, 11e-9)
SWING_AVERAGE = 1e-9

# the tank's envelope wanders by about 1 mV over a run at some codes, which a one-pole fit would
# stretch into an error of several mV, so a trace that does not decay is taken as it stands
SWING_STILL = 2e-3
SWING_SLOWEST = 10e-9

# the detector's own pole is near 4.5 ns, so a pk trace that turns back is extrapolated at no
# more than twice that rather than at the slowest pole of the loop benches
DETECTOR_SLOWEST = 9e-9

# the rectifier reads about a third of the differential swing, so the code search starts from that slope
SENSITIVITY = 0.31

# a band beside the nearest one is not run where the line of 1/f^2 puts it farther from the target by
# more than this share of the target. The line came within 0.02 % of every such band run at tt, ss_hot
# and ff_cold.
BAND_GUARD = 5e-4

CONSUMERS = ["ib_osc", "ib_div1", "ib_div2", "ib_div3", "ib_c2c", "ib_wck", "ib_bufi", "ib_bufq", "iref"]
FILTER_NODES = ("cp", "xfilter.zero", "vctrl")
DETECTOR_NODES = ("pk", "xtank.xpeak.hold")

# the first divider without the rest of the chain; its outputs keep their wires and dummies
DIVIDER_DROPS = ("xdiv2", "xdiv3", "xc2c", "xbufi", "xbufq")
TANK_NETS = {"tank_p", "tank_n", "vctrl", "ib_osc", "ib_wck", "ib_pk", "ithr", "vbase", "vvar", "wck_p", "wck_n",
             "pk", "th_lo", "th_hi", "vcc", "vdd", "vss"} | {f"band{k}" for k in range(4)} | {f"code{k}" for k in range(5)}
DIVIDER_NETS = {"tank_p", "tank_n", "i_p", "i_n", "q_p", "q_n", "c1g", "ib_div1", "ib_div2", "ib_div3", "ib_bufi",
                "ib_bufq", "ib_c2c", "vcc", "vdd", "vss"}


def instance(name, subckt, nets, definition=None):
    """An instance of a subcircuit of pll_top.sp, each port on the bench net of its own name."""
    ports, _ = read_subckt(TOP_FILE, subckt)
    unknown = sorted(set(ports) - nets)
    if unknown:
        raise NetlistError(f"{subckt} port {', '.join(unknown)} has no place in the peak bench")
    return f"{name} {' '.join('0' if port == 'vss' else port for port in ports)} {definition or subckt}"


def sample(time, values, instants):
    """Values interpolated at the given instants, which must lie inside the waveform."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values differ in shape or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a non-finite sample")
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, values)


def trip_swing(swings, differences):
    """Swing at which the difference (pk less a threshold) rises through zero, by linear interpolation
    between the two runs that bracket it, the runs given in any order.

    Sorted by swing, the difference must change sign exactly once, from negative to positive."""
    swings = np.asarray(swings, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if swings.ndim != 1 or swings.size < 2 or swings.shape != differences.shape:
        raise MeasureError("too few runs for a crossing, or swings and differences differ in count")
    if not (np.all(np.isfinite(swings)) and np.all(np.isfinite(differences))):
        raise MeasureError("a swing or a difference is not finite")
    order = np.argsort(swings)
    swings, differences = swings[order], differences[order]
    if np.any(np.diff(swings) <= 0):
        raise MeasureError("two runs have the same swing")
    above = differences >= 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if above[0] or not above[-1] or changes.size != 1:
        raise MeasureError("difference does not rise through zero exactly once over the runs")
    index = changes[0]
    s0, s1 = swings[index], swings[index + 1]
    d0, d1 = differences[index], differences[index + 1]
    return float(s0 - d0 * (s1 - s0) / (d1 - d0))


def envelope(time, vd):
    """Half the peak-to-peak of vd in each cycle, rising zero crossing to the next, at the cycle's middle."""
    time, vd = measure.check_waveform(time, vd)
    edges = measure.crossings(time, vd, 0.0, "rise")
    if edges.size < 3:
        raise MeasureError("fewer than two cycles for an envelope")
    centres, swings = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = vd[(time >= start) & (time <= stop)]
        if inside.size < 4:
            raise MeasureError(f"cycle from {start:.4e} s holds too few samples")
        centres.append((start + stop) / 2)
        swings.append((inside.max() - inside.min()) / 2)
    return np.array(centres), np.array(swings)


def settled_swing(time, vd, centres, width=SWING_AVERAGE, still=SWING_STILL, slowest=SWING_SLOWEST):
    """Final differential peak from the means of its cycle-by-cycle envelope in three equally spaced windows.

    A decay (two steps of one sign, the second smaller) is extrapolated as one pole, no slower than
    slowest. Any other trace is taken at its last window, provided that its last step is under still."""
    cycle_time, swing = envelope(time, vd)
    centres = np.asarray(centres, dtype=float)
    if centres.size != 3 or centres[1] <= centres[0] or not np.isclose(centres[2] - centres[1],
                                                                        centres[1] - centres[0], rtol=1e-6, atol=0):
        raise MeasureError("three equally spaced sample times are needed")
    means = [average(cycle_time, swing, centre - width / 2, centre + width / 2) for centre in centres]
    first, second = means[1] - means[0], means[2] - means[1]
    if first and 0 < second / first < 1:
        ratio = min(second / first, math.exp(-(centres[1] - centres[0]) / slowest))
        return float(means[2] + second * ratio / (1 - ratio))
    if abs(second) < still:
        return float(means[2])
    raise MeasureError(f"swing still moves by {second * 1e3:.2f} mV between the last windows")


def settle_time(instants, values, step, tolerance):
    """Time from step to the first decision instant after which every sample stays within
    tolerance of the last one."""
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    if instants.shape != values.shape or instants.size < 3:
        raise MeasureError("too few decision instants to judge settling")
    if np.any(np.diff(instants) <= 0) or instants[0] <= step:
        raise MeasureError("decision instants must follow the step in order")
    if not np.all(np.isfinite(values)):
        raise MeasureError("sample holds a non-finite value")
    outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    if outside.size == 0:
        return float(instants[0] - step)
    if outside[-1] >= instants.size - 2:
        raise MeasureError(f"no settling after the step at {step:.3e} s")
    return float(instants[outside[-1] + 1] - step)


def worst_settling(time, values, steps, stop):
    """Longest settle_time over code steps, each judged from its step to the next step or to stop."""
    if len(steps) < 1:
        raise MeasureError("no code step to judge")
    ends = list(steps[1:]) + [stop]
    times = []
    for step, end in zip(steps, ends):
        instants = decisions(step, end)
        times.append(settle_time(instants, sample(time, values, instants), step, TOLERANCE))
    return max(times)


def ripple(time, values, start, stop):
    """Peak-to-peak value inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("waveform is garbled")
    inside = values[(time >= start) & (time <= stop)]
    if inside.size < 10:
        raise MeasureError("too few samples in the ripple window")
    return float(inside.max() - inside.min())


def decisions(start, stop):
    """Comparator decision instants, just ahead of each falling clock edge, in (start, stop)."""
    first = math.ceil((start - CLOCK_PERIOD / 2) / CLOCK_PERIOD)
    edges = (np.arange(first, first + round((stop - start) / CLOCK_PERIOD) + 2) + 0.5) * CLOCK_PERIOD - 0.1e-9
    return edges[(edges > start) & (edges < stop)]


def wrong_decisions(time, out, instants, expected, level):
    """Comparator outputs that differ from the expected state at the given instants."""
    states = sample(time, out, instants) > level
    return int(np.count_nonzero(states != bool(expected)))


def bias(used, metered=()):
    """The bias cell on its own inputs. The outputs in used go to the bench's blocks, those in metered
    through a 0 V meter, and every other output into a load like its consumer's."""
    ports = (["en", "pre_sel0", "pre_sel1", "vpre"] + CONSUMERS[:-1] + ["ib_pk", "ithr", "iref", "vbase", "vvar",
                                                                          "vcc", "vdd", "0"])
    lines = [
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
        "rsel0 0 pre_sel0 1k",
        "rsel1 0 pre_sel1 1k",
        "xbias " + " ".join(f"{port}_out" if port in metered else port for port in ports) + " bias",
        "xgate 0 vpre 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    ]
    lines += [f"vm_{name} {name}_out {name} 0" for name in metered]
    for name in CONSUMERS:
        if name not in used:
            lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 "
                         "as=0.68p ad=0.68p ps=4.68u pd=4.68u")
    return "\n".join(lines)


# sine drive

def schedule():
    """Amplitude a side as (start time, amplitude): a code step up and back down, and the end of the run.

    Steps fall a quarter period after a rising clock edge, because a breakpoint of the amplitude that
    coincides with a clock edge stops ngspice with a timestep too small."""
    up = FIRST + CLOCK_PERIOD / 4
    down = up + CODE_SEGMENT
    return [(0.0, CODE_LOW), (up, CODE_HIGH), (down, CODE_LOW)], down + CODE_SEGMENT


def amplitude_source(steps):
    points = []
    for index, (time, level) in enumerate(steps):
        if index:
            points.append(f"{time:.6e} {steps[index - 1][1]:.4f}")
        points.append(f"{time + 50e-12:.6e} {level:.4f}")
    return "vamp amp 0 pwl(" + " ".join(points) + ")"


def comparators(clock):
    return f"""
{clock}
rclk clk_src clk 1k
xlo pk th_lo clk swing_lo vdd 0 comparator
xhi pk th_hi clk swing_hi vdd 0 comparator
clo swing_lo 0 5f
chi swing_hi 0 5f
"""


def sine_circuit(steps):
    return f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vsup vcc vcc_pk 0
{bias(used=(), metered=("ib_pk", "ithr"))}
xcbase vbase 0 cap_cmim w=80u l=80u
xcvar vvar 0 cap_cmim w=20u l=20u
.option method=trap
.options klu

{amplitude_source(steps)}
bsp src_p 0 v = v(vcc) + v(amp)*sin(2*pi*{FREQUENCY}*time)
bsn src_n 0 v = v(vcc) - v(amp)*sin(2*pi*{FREQUENCY}*time)
rsp src_p in_p {SOURCE_OHM}
rsn src_n in_n {SOURCE_OHM}
xdet in_p in_n pk th_lo th_hi ithr ib_pk vcc_pk 0 peak_detector
{comparators(f"vclk clk_src 0 pulse(0 {{vdd}} 0 50p 50p {CLOCK_PERIOD / 2 - 50e-12:.4e} {CLOCK_PERIOD:.4e})")}
"""


def sine_control(stop):
    return "\n".join([
        "op",
        "let ithr_ua = i(vm_ithr)*1e6",
        "let ib_pk_ua = i(vm_ib_pk)*1e6",
        "print ithr_ua ib_pk_ua",
        f"tran {SINE_STEP:.4e} {stop:.6e} 0 {SINE_STEP:.4e}",
        write_vectors("peak.txt", ["v(pk)", "i(vsup)", "v(swing_lo)", "v(swing_hi)"]),
    ])


def ac_circuit():
    return f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
{bias(used=(), metered=("ib_pk", "ithr"))}
xcbase vbase 0 cap_cmim w=80u l=80u
xcvar vvar 0 cap_cmim w=20u l=20u

vac_p in_p 0 dc {{vcc}} ac {AC_AMPLITUDE}
vac_n in_n 0 dc {{vcc}} ac {AC_AMPLITUDE} 180
xdet in_p in_n pk th_lo th_hi ithr ib_pk vcc 0 peak_detector
{comparators("vclk clk_src 0 dc 0")}
"""


def ac_control():
    return "\n".join([
        "op",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let in_current = imag(-i(vac_p))",
        "print in_current",
    ])


def sine_figures():
    steps, stop = schedule()
    result = simulate("peak", sine_circuit(steps), sine_control(stop), may_fail=OP_RETRY)
    small_signal = simulate("peak_ac", ac_circuit(), ac_control(), may_fail=OP_RETRY)
    waves = result.waves("peak.txt")
    for vector in ("time", "v(pk)", "i(vsup)", "v(swing_lo)", "v(swing_hi)"):
        if vector not in waves:
            raise MeasureError(f"vector {vector} missing from peak.txt")
    time, pk = waves["time"], waves["v(pk)"]
    up, down = steps[1][0], steps[2][0]

    # both sine levels lie between the trip points, so after the first decisions swing_lo must be high
    # and swing_hi low; each output is read just before the next decision
    instants = decisions(FIRST, stop)
    level = corner_value("vdd") / 2
    errors = (wrong_decisions(time, waves["v(swing_lo)"], instants, 1, level)
              + wrong_decisions(time, waves["v(swing_hi)"], instants, 0, level))
    figures = {
        "settle_ns": worst_settling(time, pk, [up, down], stop) * 1e9,
        "ripple_mv": ripple(time, pk, down - CLOCK_PERIOD, down) * 1e3,
        "input_ff": small_signal["in_current"] / (2 * math.pi * FREQUENCY * AC_AMPLITUDE) * 1e15,
        "supply_ma": average(time, waves["i(vsup)"], CLOCK_PERIOD, up) * 1e3,
        "decision_errors": errors,
        "ithr_ua": result["ithr_ua"],
        "ib_pk_ua": result["ib_pk_ua"],
    }
    return figures, result.cpu_s + small_signal.cpu_s


# loaded tank

def line_frequency(measured, band):
    """Frequency of band on the line of 1/f^2 against band through the two measured bands nearest it."""
    if len(measured) < 2:
        raise MeasureError("a line needs two measured bands")
    b0, b1 = sorted(sorted(measured, key=lambda b: (abs(b - band), b))[:2])
    x0, x1 = measured[b0] ** -2, measured[b1] ** -2
    x = x0 + (x1 - x0) * (band - b0) / (b1 - b0)
    if x <= 0:
        raise MeasureError(f"the line of the bank leaves no frequency for band {band}")
    return float(x ** -0.5)


def nearest_band(frequency_of, target, bands=BANDS, first=FIRST_BANDS, guard=BAND_GUARD):
    """Band whose frequency lies nearest target; the lower band on an exact tie.

    frequency_of(band) must rise with band, and 1/f^2 goes about linearly with it (a binary-weighted
    bank). Each run is the band that the line through the measured bands puts next to the target. The
    search stops once two adjacent bands bracket the target, or once the line puts the unmeasured band
    across the target from a measured one farther away than that one by more than guard of the target."""
    measured = {}
    for band in first:
        record_band(measured, band, frequency_of(band))
    for _ in range(bands):
        chosen, low, high = band_bracket(measured, target, bands)
        if chosen is not None:
            return chosen

        # the pair that the line puts around the target, inside the measured bracket
        b0, b1 = sorted(sorted(measured, key=lambda b: abs(measured[b] - target))[:2])
        x0, x1 = measured[b0] ** -2, measured[b1] ** -2
        k = int(np.clip(np.floor(b0 + (x0 - target ** -2) / (x0 - x1) * (b1 - b0)), low, high - 1))
        pair = [b for b in (k, k + 1) if 0 <= b < bands]
        known = [b for b in pair if b in measured]
        unknown = [b for b in pair if b not in measured]
        if known:
            margin = abs(line_frequency(measured, unknown[0]) - target) - abs(measured[known[0]] - target)
            if margin > guard * target:
                return known[0]
        band = min(unknown, key=lambda b: abs(line_frequency(measured, b) - target))
        record_band(measured, band, frequency_of(band))
    raise MeasureError("band search did not close")


class Tank:
    """The oscillator with coil_pi, the WCK buffer into the PHY, the first divider and the detector,
    vctrl through the loop filter held at the preset, all biased by the bias cell."""

    def __init__(self):
        self.runs = {}
        self.probes = {}
        self.rest = None
        self.cpu_s = 0.0
        self.fallbacks = 0

    def circuit(self, band, code, initial):
        vdd = corner_value("vdd")
        divider = derived_subckt(TOP_FILE, "divider_chain", "first_divider", drop=DIVIDER_DROPS)
        lines = [f".include {TOP_FILE}", divider, ".option method=trap", core_op.start_line("xtank.xcore")]
        lines += ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", bias(used=("ib_osc", "ib_wck", "ib_div1"))]
        for index in range(4):
            lines += [f"v_band{index} band{index}_drive 0 {vdd * ((band >> index) & 1)}",
                      f"r_band{index} band{index}_drive band{index} 1k"]
        for index in range(5):
            lines += [f"v_code{index} code{index}_drive 0 {vdd * ((code >> index) & 1)}",
                      f"r_code{index} code{index}_drive code{index} 1k"]
        lines += [
            instance("xtank", "tank_loaded", TANK_NETS),
            instance("xdiv", "divider_chain", DIVIDER_NETS, "first_divider"),
            "c_phy_wck_p wck_p 0 150f",
            "c_phy_wck_n wck_n 0 150f",

            # the pump is absent, so the filter holds its preload
            "xfilter cp vctrl 0 loop_filter",
            "r_tie_cp cp 0 1g",

            # comparator inputs, two gates on pk and one on each threshold
            "c_gate_pk pk 0 6f",
            "c_gate_th_lo th_lo 0 3f",
            "c_gate_th_hi th_hi 0 3f",
        ]
        lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
        return "\n".join(lines)

    def initial(self, preload=None):
        vcc = corner_value("vcc")
        values = {"tank_p": vcc + TANK_KICK / 2, "tank_n": vcc - TANK_KICK / 2}
        values.update({node: PRESET_VCTRL for node in FILTER_NODES})
        if preload is not None:
            values.update({node: preload for node in DETECTOR_NODES})
        return values

    def transient(self, name, band, code, stop, preload=None):
        vectors = ["v(tank_p)", "v(tank_n)", "v(pk)", "v(th_lo)", "v(th_hi)"]
        control = "\n".join([
            "save " + " ".join(vectors),
            f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
            write_vectors(f"{name}.dat", vectors),
        ])
        result = core_op.simulate(name, self.circuit(band, code, self.initial(preload)), control)
        self.fallbacks += result.fallbacks
        self.cpu_s += result.cpu_s
        waves = result.waves(f"{name}.dat")
        for vector in ["time"] + vectors:
            if vector not in waves:
                raise MeasureError(f"vector {vector} missing from {name}.dat")
        return waves

    def frequency(self, band, code=FIRST_CODE):
        """Oscillator frequency of a short run. The frequency and the mean swing over the window go into
        probes, and the run's first point gives the detector's rest levels."""
        waves = self.transient(f"frequency_b{band}_c{code}", band, code, FREQUENCY_STOP)
        if self.rest is None:
            self.rest = {name: float(waves[f"v({name})"][0]) for name in ("pk", "th_lo", "th_hi")}
        time = waves["time"]
        vd = waves["v(tank_p)"] - waves["v(tank_n)"]
        start = FREQUENCY_STOP - FREQUENCY_WINDOW
        edges = measure.window(measure.crossings(time, vd, 0.0, "rise"), start)
        centres, swings = envelope(time, vd)
        self.probes[(band, code)] = {"frequency": measure.frequency(edges),
                                     "swing": float(np.mean(swings[centres >= start]))}
        return self.probes[(band, code)]["frequency"]

    def swing(self, band, code):
        """Settled differential peak, pk less th_lo and pk less th_hi, and frequency of one run.

        pk and hold start at a prediction of their final level (th_lo before two runs are known), so
        that the detector's pole of about 5 ns starts near its end and three windows resolve it."""
        key = (band, code)
        if key in self.runs:
            return self.runs[key]
        name = f"swing_b{band}_c{code}"
        waves = self.transient(name, band, code, SWING_STOP, preload=self.predicted_pk(band, code))
        time = waves["time"]
        vd = waves["v(tank_p)"] - waves["v(tank_n)"]
        try:
            swing = settled_swing(time, vd, SWING_SAMPLES)
            low = settled_level(time, waves["v(pk)"] - waves["v(th_lo)"], SWING_SAMPLES, width=SWING_AVERAGE,
                                slowest=DETECTOR_SLOWEST)
            high = settled_level(time, waves["v(pk)"] - waves["v(th_hi)"], SWING_SAMPLES, width=SWING_AVERAGE,
                                 slowest=DETECTOR_SLOWEST)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        edges = measure.window(measure.crossings(time, vd, 0.0, "rise"), SWING_STOP - 2 * SWING_AVERAGE)
        th_lo = float(np.mean(waves["v(th_lo)"][time >= SWING_STOP - SWING_AVERAGE]))
        self.runs[key] = {"swing": swing, "low": low, "high": high, "pk": th_lo + low,
                          "frequency": measure.frequency(edges)}
        return self.runs[key]

    def predicted_pk(self, band, code):
        known = sorted((c, run["pk"]) for (b, c), run in self.runs.items() if b == band)
        if len(known) < 2:
            return self.rest["th_lo"]
        codes, levels = np.array(known).T
        slope, offset = np.polyfit(codes, levels, 1)
        return float(slope * code + offset)

    def predicted_code(self, band, margin):
        """Lowest code at which the margin ("low" or "high") is predicted to pass, on the line through
        the two runs of the band nearest its zero."""
        known = sorted((abs(run[margin]), c, run[margin]) for (b, c), run in self.runs.items() if b == band)
        if len(known) < 2:
            raise MeasureError(f"band {band} has too few runs to predict a code")
        (_, c0, m0), (_, c1, m1) = known[:2]
        if m0 == m1:
            raise MeasureError(f"codes {c0} and {c1} give the same {margin} margin")
        return int(np.clip(np.ceil(c0 - m0 * (c1 - c0) / (m1 - m0)), 0, CODES - 1))


def tank_figures():
    tank = Tank()
    band = nearest_band(tank.frequency, TARGET)
    probe = tank.probes[(band, FIRST_CODE)]

    # the swing goes about as the tail code, so the search starts where it reaches the low trip point
    slope = SENSITIVITY * probe["swing"] / FIRST_CODE
    first = int(np.clip(np.ceil(FIRST_CODE * TRIP_LOW / probe["swing"]), 0, CODES - 1))
    code_low = lowest_code(lambda c: tank.swing(band, c)["low"], codes=CODES, first=first, slope=slope)
    first = tank.predicted_code(band, "high")
    code_high = lowest_code(lambda c: tank.swing(band, c)["high"], codes=CODES, first=first, slope=slope)

    runs = [run for (b, _), run in sorted(tank.runs.items()) if b == band]
    swings = [run["swing"] for run in runs]
    trip_low = trip_swing(swings, [run["low"] for run in runs])
    trip_high = trip_swing(swings, [run["high"] for run in runs])
    if (band, code_low - 1) not in tank.runs:
        raise MeasureError(f"code {code_low} passes th_lo with no code below it")
    step = tank.runs[(band, code_low)]["swing"] - tank.runs[(band, code_low - 1)]["swing"]
    return {
        "band": band,
        "f_band_ghz": probe["frequency"] / 1e9,
        "code_lo": code_low,
        "code_hi": code_high,
        "swing_step_mv": step * 1e3,
        "trip_lo_mv": trip_low * 1e3,
        "trip_hi_mv": trip_high * 1e3,
        "trip_lo_error_mv": (trip_low - TRIP_LOW) * 1e3,
        "trip_hi_error_mv": (trip_high - TRIP_HIGH) * 1e3,
        "tank_runs": len(tank.runs),
        "klu_fallbacks": tank.fallbacks,
    }, tank.cpu_s


def main():
    tank, tank_cpu = tank_figures()
    sine, sine_cpu = sine_figures()
    for name, value in tank.items():
        print(f"{name} = {value:.6g}")
    for name, value in sine.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_tank_s = {tank_cpu:.1f}")
    print(f"cpu_sine_s = {sine_cpu:.1f}")
    print(f"cpu_s = {tank_cpu + sine_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"peak: {error}")
