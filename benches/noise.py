import re
import sys
from pathlib import Path

import numpy as np

import core_op
import fit
import loopgain
import measure
from loop import (DIVISION, FREF, FREQUENCY_STOP, FREQUENCY_WINDOW, OSCILLATOR_DROPS, PRESET_VCTRL, TARGET,
                  TOP_FILE, Loop, LoopError, comparator_states, cpu_figures, derived_subckt, flat_elements,
                  print_figures, read_subckt, subckt_table)
from model import filter_transimpedance
from spice import SimulationError, environment

ROOT = Path(__file__).resolve().parents[1]
COIL_FILE = ROOT / "analog" / "coil_pi.sp"

BAND = (1e4, 1e8)
NOISE_SWEEP = "dec 10 1e4 1e8"
CARRIER_POINTS = 5
CARRIER_SPAN = 0.04

# impulse sensitivity: one transient at 200 steps a cycle, the kicks ISF_SPACING cycles apart and each
# a further 1/ISF_KICKS of a cycle later in phase. 20 kicks 3 cycles apart after 2.5 ns of start-up make
# a 10.1 ns run. The isf is interpolated linearly between kicks, so fewer kicks read its rms lower: at tt
# 16 kicks gave an rms 0.8 % and a jitter 0.5 % below those of 24 kicks.
# The phase after a kick is read from 1.5 cycles on, once the tank's amplitude has mostly recovered.
ISF_KICKS = 20
ISF_SPACING = 3
ISF_START = 2.5e-9
ISF_STEPS = 200
ISF_WAIT = 1.5
KICK_CHARGE = 6e-15
KICK_WIDTH = 2e-12
GRID = 256

# tap gain from two oscillator runs with vvar moved either way
TAP_SHIFT = 20e-3

# the noise decks hold cp at vctrl through an inductor, open over the whole sweep
HOLD_HENRY = 1e3

CORE = "xtop.xtank.xcore."
OSCILLATOR_GROUPS = ("pair", "bank", "varactor", "tank")
TAIL_GROUPS = ("tail", "bias")
PUMP_GROUPS = ("pump", "filter", "bias")
SOURCES = ("pair", "tail", "bank", "varactor", "tank", "taps", "bias", "filter", "pump")


class NoiseError(RuntimeError):
    pass


# ascii raw files of ngspice

def read_raw(path):
    """Vectors of the first plot of an ascii raw file, by name; names may hold spaces."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise measure.MeasureError(f"{path.name} is not an ascii raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3:
            raise measure.MeasureError(f"{path.name}: cannot read the variable line '{line}'")
        names.append(fields[2])
    tokens = " ".join(lines[values_at:]).split()
    if count < 1 or points < 1 or len(tokens) != points * (count + 1):
        raise measure.MeasureError(f"{path.name} holds {len(tokens)} values, not {points} points of {count}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise measure.MeasureError(f"{path.name} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path.name} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Output noise density of each device, by element name, from the vectors of a noise plot."""
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        parts = [index for index, char in enumerate(name) if char == "_"]
        if any(name[:index] in names for index in parts):
            continue
        totals[name] = vectors[f"onoise_{name}"]
    if not totals:
        raise measure.MeasureError("the noise plot holds no device contribution")
    return totals


def element_path(name, instances):
    """Instance of the netlist that a noise generator's element name lies in, or None."""
    path = name.split(".", 1)[1] if "." in name else name
    while path:
        if path in instances:
            return path
        if "." not in path:
            return None
        path = path.rsplit(".", 1)[0]
    return None


# sources

def core_group(model, nets):
    local = [net.rsplit(".", 1)[-1] for net in nets]
    if model.startswith("sg13_lv_") and len(local) == 4 and local[0] == local[2] == local[3] == "vctrl":
        return "varactor"
    if model.startswith("npn13g2") or {"base_p", "base_n"} & set(local):
        return "pair"
    if any(net.startswith(("var_tap", "var_top", "str_", "sink_cas", "var_p", "var_n")) or net == "vvar"
           for net in local):
        return "taps"
    if any(net.startswith(("tail", "gate", "code_", "mirror", "ibias")) or net == "ib_osc" for net in local):
        return "tail"
    if any(net.startswith(("bank_", "plate", "clamp", "band_")) or net == "vdd_bits" for net in local):
        return "bank"
    return "tank"


def source_of(path, model, nets):
    """Noise source group of one element of pll_top, by its place and nets; None for the bench's own."""
    if path.startswith(CORE):
        return core_group(model, nets)
    for prefix, group in (("xtop.xtank.", "tank"), ("xtop.xchain.", "tank"), ("xtop.xfbdiv.", "tank"),
                          ("xtop.xbias.", "bias"), ("xtop.xfilter.", "filter"), ("xtop.xpump.", "pump")):
        if path.startswith(prefix):
            return group
    return None


def top_elements():
    ports, _ = read_subckt(TOP_FILE, "pll_top")
    table = subckt_table([environment()["netlist"], TOP_FILE])
    flat = flat_elements(table, "pll_top", "xtop.", {port: "0" if port == "vss" else port for port in ports})
    return {path: (model, nets) for path, model, nets in flat}


def grouped(totals, instances, groups, scale=None):
    """Sum of squared densities by group; scale, where given, multiplies each density first."""
    length = len(next(iter(totals.values())))
    sums = {group: np.zeros(length) for group in groups}
    for name, density in totals.items():
        path = element_path(name, instances)
        if path is None:
            continue
        group = source_of(path, *instances[path])
        if group in sums:
            value = density if scale is None else density * scale
            sums[group] = sums[group] + np.asarray(value, dtype=float) ** 2
    return sums


def referred(vectors):
    """Device densities referred to the input source: output density over the transfer."""
    output = vectors.get("onoise_spectrum")
    source = vectors.get("inoise_spectrum")
    if output is None or source is None:
        raise measure.MeasureError("the noise plot has no total spectra")
    if np.any(output <= 0) or np.any(source <= 0):
        raise measure.MeasureError("a total noise density is not positive")
    return source / output


# impulse sensitivity

def kick_shifts(times, rising, kicks, wait, end=None):
    """Phase of each kick in the cycle (rad, 0 at a rising crossing) and the phase step it gave (rad,
    positive for an advance).

    times are the zero crossings of the tank, both edges in order, rising marks the rising ones. Around
    each kick a line with one slope (the half period) and two intercepts is fitted to the crossings from
    wait after the kick before it up to the kick, and from wait after the kick up to the next one."""
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    kicks = np.asarray(kicks, dtype=float)
    if times.ndim != 1 or times.shape != rising.shape or times.size < 8:
        raise measure.MeasureError("too few zero crossings for the impulse sensitivity")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the zero crossings are not finite and increasing")
    if kicks.size < 1 or not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise measure.MeasureError("the kick times are missing or not increasing")
    if np.any(rising[1:] == rising[:-1]):
        raise measure.MeasureError("the crossings do not alternate between rising and falling")
    half = float(np.median(np.diff(times)))
    if np.any(np.abs(np.diff(times) / half - 1) > 0.2):
        raise measure.MeasureError("a half cycle of the tank is missing or far off")
    wait_s = wait * 2 * half
    end = times[-1] + half if end is None else end
    index = np.arange(times.size)
    phases, steps = [], []
    for k, kick in enumerate(kicks):
        start = kicks[k - 1] + wait_s if k else kick - 2 * wait_s
        stop = kicks[k + 1] if k + 1 < kicks.size else end
        before = (times > start) & (times < kick)
        after = (times > kick + wait_s) & (times < stop)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise measure.MeasureError(f"kick {k}: too few crossings either side")
        rows = np.flatnonzero(before | after)
        design = np.column_stack([before[rows], after[rows], index[rows]]).astype(float)
        (first, second, slope), *_ = np.linalg.lstsq(design, times[rows], rcond=None)
        last_rise = index[before & rising]
        if last_rise.size == 0:
            last_rise = index[before & ~rising] - 1
        reference = first + slope * last_rise[-1]
        phases.append(float(np.mod(np.pi * (kick - reference) / slope, 2 * np.pi)))
        steps.append(float(-np.pi * (second - first) / slope))
    return np.array(phases), np.array(steps)


def on_grid(x, values, points=GRID):
    """Samples over one cycle, periodic, interpolated onto a uniform grid from 0 to 2 pi."""
    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != values.shape or x.size < 3:
        raise measure.MeasureError("too few samples over the cycle")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("a sample over the cycle is not finite")
    grid = np.arange(points) * 2 * np.pi / points
    return grid, np.interp(grid, np.mod(x, 2 * np.pi), values, period=2 * np.pi)


def rms_and_dc(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def pair_weight(collector_1, collector_2, rest):
    """Noise modulating function of the pair, squared: the pair's noise reaches the tank as g1 g2 / (g1 + g2),
    so with each device's noise going as its current the weight is i1 i2 / (i1 + i2) over its value at the
    operating point, where each carries rest."""
    collector_1 = np.clip(np.asarray(collector_1, dtype=float), 0, None)
    collector_2 = np.clip(np.asarray(collector_2, dtype=float), 0, None)
    total = collector_1 + collector_2
    if rest <= 0 or np.any(total <= 0):
        raise measure.MeasureError("the pair carries no current")
    return collector_1 * collector_2 / total / (rest / 2)


def pushing(points, band, code, tail_current, vctrl=PRESET_VCTRL):
    """Oscillator gain (Hz/A) at the tail current, from the oscillator runs at code and code - 1 in band, the
    tail DAC's step taken as tail_current / code."""
    if code < 1 or tail_current <= 0 or not np.isfinite(tail_current):
        raise measure.MeasureError(f"no tail step below code {code} at {tail_current:.3e} A")
    runs = [points.get((band, value, round(vctrl, 6))) for value in (code - 1, code)]
    if any(run is None for run in runs):
        raise measure.MeasureError(f"no oscillator runs at codes {code - 1} and {code} in band {band}")
    below, at = (float(run[0]) for run in runs)
    if not (np.isfinite(below) and np.isfinite(at)):
        raise measure.MeasureError("an oscillator run has no frequency")
    return (at - below) / (tail_current / code)


def tail_weight(collector_1, collector_2):
    """Share of a tail current step that reaches the tank as differential current; the collectors draw
    from the tank, so the sign is that of a kick into tank_n."""
    collector_1 = np.asarray(collector_1, dtype=float)
    collector_2 = np.asarray(collector_2, dtype=float)
    total = collector_1 + collector_2
    if np.any(total <= 0):
        raise measure.MeasureError("the pair carries no current")
    return -(collector_1 - collector_2) / (2 * total)


# spectra

def spectrum(frequency, values):
    """Frequencies and densities as arrays, once both are whole, finite and not negative."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise measure.MeasureError("a noise spectrum is missing or differs in length from its frequencies")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(frequency))) or np.any(values < 0):
        raise measure.MeasureError("a noise spectrum holds a negative or non-finite value")
    return frequency, values


def white_and_flicker(frequency, density_squared):
    """White floor (the least density over the sweep) and the flicker excess above it, A^2/Hz or V^2/Hz."""
    frequency, values = spectrum(frequency, density_squared)
    floor = float(np.min(values))
    return floor, values - floor


def log_interp(frequency, source_frequency, values):
    values = np.asarray(values, dtype=float)
    return np.exp(np.interp(np.log(frequency), np.log(source_frequency), np.log(np.maximum(values, 1e-300))))


def oscillator_noise(offset, white, flicker, gamma_rms, gamma_dc, q_max):
    """Single-sideband phase noise (1/Hz) of a current into the tank, white A^2/Hz and flicker A^2/Hz
    at each offset, through the ISF's rms and dc (A General Theory of Phase Noise in Electrical
    Oscillators, Hajimiri and Lee, on white and 1/f noise and on cyclostationary sources)."""
    omega = 2 * np.pi * np.asarray(offset, dtype=float)
    return (white * gamma_rms ** 2 + np.asarray(flicker) * gamma_dc ** 2) / (2 * q_max ** 2 * omega ** 2)


def fm_noise(offset, voltage_squared, gain):
    """Single-sideband phase noise (1/Hz) of a voltage (V^2/Hz) on a node of gain Hz/V."""
    offset = np.asarray(offset, dtype=float)
    return gain ** 2 * np.asarray(voltage_squared) / offset ** 2 / 2


def in_loop_noise(current_squared, closed, icp, divide=DIVISION):
    """Single-sideband phase noise (1/Hz) at the output of a noise current (A^2/Hz) into cp."""
    return np.asarray(current_squared) * (2 * np.pi * divide / icp) ** 2 * np.abs(closed) ** 2 / 2


def integrated_jitter(offset, ssb, carrier, band=BAND):
    """rms jitter in s of a single-sideband spectrum (1/Hz) over band, trapezoidal."""
    offset, ssb = spectrum(offset, ssb)
    if np.any(np.diff(offset) <= 0) or offset[0] > band[0] * 1.0001 or offset[-1] < band[1] * 0.9999:
        raise measure.MeasureError("the offsets do not cover the band")
    inside = (offset >= band[0] * 0.9999) & (offset <= band[1] * 1.0001)
    f, value = offset[inside], ssb[inside]
    variance = 2 * float(np.sum((value[1:] + value[:-1]) * np.diff(f)) / 2)
    return np.sqrt(variance) / (2 * np.pi * carrier)


def coil_inductance(path=COIL_FILE):
    """Differential inductance of the coil, twice its lhalf."""
    match = re.search(r"lhalf\s*=\s*([0-9.eE+-]+)n\b", Path(path).read_text())
    if not match:
        raise NoiseError("no lhalf in the coil's netlist")
    return 2 * float(match.group(1)) * 1e-9


# runs

def isf_run(loop, vctrl, frequency, instances):
    period = 1 / frequency
    kicks = ISF_START + np.arange(ISF_KICKS) * (ISF_SPACING + 1 / ISF_KICKS) * period
    stop = kicks[-1] + ISF_SPACING * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick:.6e} 0", f"{kick + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{kick + KICK_WIDTH:.6e} 0"]
    deck = derived_subckt(TOP_FILE, "pll_top", "isf_top", drop=OSCILLATOR_DROPS,
                          extra=[f"i_kick tank_n tank_p pwl({' '.join(points)})"])
    pair = pair_devices(instances)
    vectors = ["v(xtop.tank_p)", "v(xtop.tank_n)"] + [f"@q.{path}.qnpn13g2[ic]" for path in pair]
    initial = {**loop.kick(), **loop.preload(vctrl)}
    waves = loop.transient("isf", stop, vectors, step=period / ISF_STEPS, kind="isf", top="isf_top",
                           definitions=[deck], release=None, initial=initial)
    return waves, kicks, stop, pair


def pair_devices(instances):
    """The two pair transistors, the one on tank_p first."""
    found = {}
    for path, (model, nets) in instances.items():
        if path.startswith(CORE) and model.startswith("npn13g2") and nets[0] in ("xtop.tank_p", "xtop.tank_n"):
            found[nets[0]] = path
    if len(found) != 2:
        raise NoiseError(f"{len(found)} pair transistors on the tank, two are needed")
    return [found["xtop.tank_p"], found["xtop.tank_n"]]


def isf_figures(waves, kicks, stop, pair, frequency):
    time = waves["time"]
    tank = waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"]
    rises = measure.crossings(time, tank, 0.0, "rise")
    falls = measure.crossings(time, tank, 0.0, "fall")
    times = np.concatenate([rises, falls])
    order = np.argsort(times)
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])[order]
    times = times[order]
    settled = times > ISF_START / 2
    phases, steps = kick_shifts(times[settled], rising[settled], kicks, ISF_WAIT, stop)

    # one cycle before the first kick for the swing and the pair's currents
    cycle_rises = rises[(rises < kicks[0]) & (rises > ISF_START / 2)]
    if cycle_rises.size < 2:
        raise measure.MeasureError("no whole cycle before the first kick")
    first, last = cycle_rises[-2], cycle_rises[-1]
    inside = (time >= first) & (time <= last)
    swing = float(np.ptp(tank[inside])) / 2
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * coil_inductance())
    q_max = capacitance * swing
    gamma = steps * q_max / KICK_CHARGE
    x = 2 * np.pi * (time[inside] - first) / (last - first)
    currents = [waves[f"@q.{path}.qnpn13g2[ic]"][inside] for path in pair]
    return phases, gamma, q_max, swing, x, currents


def tap_gain(loop, vctrl):
    """Oscillator gain (Hz/V) at vvar, which moves every varactor tap with it, from runs at either side."""
    hertz = []
    for sign in (-1, 1):
        shift = sign * TAP_SHIFT
        deck = derived_subckt(TOP_FILE, "pll_top", "tap_top", drop=OSCILLATOR_DROPS,
                              rewire={"xbias": {"vvar": "vvar_bias"}}, extra=[f"v_tap vvar vvar_bias dc {shift:.4f}"])
        name = f"tap_{'up' if sign > 0 else 'down'}"
        waves = loop.transient(name, FREQUENCY_STOP, ["v(xtop.tank_p)", "v(xtop.tank_n)"], kind="tap",
                               top="tap_top", definitions=[deck], release=None,
                               initial={**loop.kick(), **loop.preload(vctrl)})
        hertz.append(loop.oscillator_frequency(waves, FREQUENCY_STOP - FREQUENCY_WINDOW, FREQUENCY_STOP))
    return (hertz[1] - hertz[0]) / (2 * TAP_SHIFT)


def varactor_taps(instances):
    """Varactor count of each tap's gate net, as (gate net, count), the gate nets on the tank_p side."""
    counts = {}
    for path, (model, nets) in instances.items():
        if path.startswith(CORE) and core_group(model, nets) == "varactor":
            gate = nets[1]
            if gate.rsplit(".", 1)[-1].startswith("var_p"):
                counts[gate] = counts.get(gate, 0) + 1
    if not counts:
        raise NoiseError("no varactor gate on the tank_p side")
    return sorted(counts.items())


def core_noise(loop, vctrl, frequency, gates):
    """Noise runs of the oscillator deck at its operating point, cp held at vctrl: the tank's differential
    voltage near the carrier and over the band, the tail node over the band, and each varactor gate."""
    extra = ["i_kick tank_n tank_p dc 0 ac 1", f"v_hold hold vss {vctrl:.6f}", f"l_hold hold cp {HOLD_HENRY:g}"]
    deck = derived_subckt(TOP_FILE, "pll_top", "noise_top", drop=OSCILLATOR_DROPS, extra=extra)
    circuit = "\n".join([loop.circuit(top="noise_top", definitions=[deck], release=None, initial={}),
                         f"i_tail 0 {CORE}tail dc 0 ac 1"])
    carrier = f"lin {CARRIER_POINTS} {frequency * (1 - CARRIER_SPAN):.6e} {frequency * (1 + CARRIER_SPAN):.6e}"
    runs = [("core_carrier", "v(xtop.tank_p,xtop.tank_n)", "i.xtop.i_kick", carrier),
            ("core_tank", "v(xtop.tank_p,xtop.tank_n)", "i.xtop.i_kick", NOISE_SWEEP),
            ("core_tail", f"v({CORE}tail)", "i_tail", NOISE_SWEEP)]
    runs += [(f"core_gate{index}", f"v({gate})", "i.xtop.i_kick", NOISE_SWEEP) for index, (gate, _) in enumerate(gates)]
    control = ["set filetype=ascii"]
    for index, (name, output, source, sweep) in enumerate(runs):
        control += [f"noise {output} {source} {sweep} 1", f"setplot noise{2 * index + 1}", f"write {name}.raw all"]
    result = core_op.simulate("core_noise", circuit, "\n".join(control), analysis="ac")
    loop.spent("noise", result.cpu_s, result.fallbacks)
    return {name: read_raw(result.workdir / f"{name}.raw") for name, *_ in runs}


def pump_noise(loop, vctrl):
    """Noise run of the pump, filter and bias with both pump switches on and cp held at vctrl, referred to
    a current into cp."""
    steering = {"up": "{vdd}", "upb": "0", "dn": "{vdd}", "dnb": "0"}
    extra = [f"v_{net} {net} vss {level}" for net, level in steering.items()]
    extra += ["i_test vss cp dc 0 ac 1", f"v_hold hold vss {vctrl:.6f}", f"l_hold hold cp {HOLD_HENRY:g}"]
    drop = ("xpfd", "xtank", "xlo", "xhi", "xchain", "xfbdiv", "xcntdiv", "xctldiv")
    deck = derived_subckt(TOP_FILE, "pll_top", "pump_noise_top", drop=drop, extra=extra)
    circuit = loop.circuit(top="pump_noise_top", definitions=[deck], release=None, initial={})
    control = ["set filetype=ascii", f"noise v(vctrl) i.xtop.i_test {NOISE_SWEEP} 1", "setplot noise1",
               "write pump_noise.raw all"]
    result = core_op.simulate("pump_noise", circuit, "\n".join(control), analysis="ac")
    loop.spent("noise", result.cpu_s, result.fallbacks)
    return read_raw(result.workdir / "pump_noise.raw")


def plot(path, offset, spectra, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5))
    for name, ssb in spectra.items():
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axes.semilogx(offset, 10 * np.log10(np.maximum(ssb, 1e-30)), label=name, **style)
    axes.set_xlabel("offset from 8 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(bottom=-200)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    axes.set_title(f"Phase noise by source at {corner}, an estimate from simulated sensitivities and device "
                   "noise\n(extracted osc_core, the other blocks schematic; reference excluded)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main():
    env = environment()
    loop = Loop(initial=comparator_states("xtop.xlo", "xtop.xhi"))

    # calibration by the logic's rules
    loop.calibrate()
    oscillator, _ = loop.gain_step()
    vctrl = float(oscillator.vctrl_of(TARGET))
    kvco = float(oscillator.kvco(vctrl))
    carrier = TARGET

    # impulse sensitivity, and the noise runs and fits on a copy of the loop at the same codes, one after the
    # other (Loop.together); their runs are the same one at a time or side by side
    instances = top_elements()
    gates = varactor_taps(instances)
    side = loop.side()

    def sources():
        # device noise is taken at the core's dc operating point; only the pair's is weighted along the
        # cycle (by its collector currents), the other devices' is taken as stationary
        runs = core_noise(side, vctrl, carrier, gates)
        gain = tap_gain(side, vctrl)
        pump = pump_noise(side, vctrl)
        pulse = fit.pfd_fit(side)
        currents_fit = fit.pump_points(side, [(vctrl, side.icp)])[vctrl]
        offset, impedance, cpu_s = filter_transimpedance()
        side.spent("filter", cpu_s)
        return runs, gain, pump, pulse, currents_fit, offset, impedance

    try:
        (waves, kicks, stop, pair), (runs, gain, pump, pulse, currents_fit, offset, impedance) = loop.together(
            lambda: isf_run(loop, vctrl, carrier, instances), sources)
    finally:
        loop.join(side)
    phases, gamma, q_max, swing, x, currents = isf_figures(waves, kicks, stop, pair, carrier)
    _, gamma_grid = on_grid(phases, gamma)
    _, pair_grid = on_grid(x, pair_weight(*currents, rest=np.mean(currents[0] + currents[1]) / 2))
    _, tail_grid = on_grid(x, tail_weight(*currents))
    gamma_rms, gamma_dc = rms_and_dc(gamma_grid)
    pair_rms, pair_dc = rms_and_dc(gamma_grid * np.sqrt(pair_grid))
    tail_rms, tail_dc = rms_and_dc(gamma_grid * tail_grid)
    icp = currents_fit.current(loop.icp)

    # loop transfer from the model's equations
    inside = (offset >= BAND[0] * 0.9999) & (offset <= BAND[1] * 1.0001)
    offset, impedance = offset[inside], impedance[inside]
    open_gain = loopgain.open_loop(offset, impedance, icp, kvco, DIVISION, 0.5 / FREF + pulse.reset)
    closed = loopgain.closed_loop(open_gain)
    error = np.abs(1 - closed) ** 2
    spectra = {name: np.zeros_like(offset) for name in SOURCES}

    # tank currents: white from the carrier run, flicker from the band run, each through its isf
    carrier_run, tank_run = runs["core_carrier"], runs["core_tank"]
    white = grouped(device_totals(carrier_run), instances, OSCILLATOR_GROUPS, referred(carrier_run))
    low = grouped(device_totals(tank_run), instances, OSCILLATOR_GROUPS, referred(tank_run))
    for group in OSCILLATOR_GROUPS:
        rms, dc = (pair_rms, pair_dc) if group == "pair" else (gamma_rms, gamma_dc)
        _, flicker = white_and_flicker(tank_run["frequency"], low[group])
        spectra[group] += error * oscillator_noise(offset, float(np.median(white[group])),
                                                   log_interp(offset, tank_run["frequency"], flicker), rms, dc, q_max)

    # tail current: its white part commutated into the tank by the pair, its flicker as fm through the
    # pushing that the calibration's runs at the chosen code and the one below show. The isf's dc term of
    # the commutated current is the small difference of large terms, so it is not used for the flicker.
    tail_run = runs["core_tail"]
    tail = grouped(device_totals(tail_run), instances, TAIL_GROUPS, referred(tail_run))
    tail_current = float(np.mean(currents[0] + currents[1]))
    push = pushing(loop.points, loop.band, loop.code, tail_current)
    for group in TAIL_GROUPS:
        floor, flicker = white_and_flicker(tail_run["frequency"], tail[group])
        spectra[group] += error * (oscillator_noise(offset, floor, 0.0, tail_rms, tail_dc, q_max)
                                   + fm_noise(offset, log_interp(offset, tail_run["frequency"], flicker), push))

    # every device's noise on the varactor gates as fm; each gate's share of the tap gain is taken as its
    # share of the varactors, and a device's noise on the four gates as in phase
    total = sum(count for _, count in gates)
    weighted = None
    for index, (_, count) in enumerate(gates):
        totals = device_totals(runs[f"core_gate{index}"])
        term = {name: density * count / total for name, density in totals.items()}
        weighted = term if weighted is None else {name: weighted.get(name, 0) + term.get(name, 0)
                                                   for name in set(weighted) | set(term)}
    taps = grouped(weighted, instances, SOURCES)
    for group in SOURCES:
        spectra[group] += error * fm_noise(offset, log_interp(offset, runs["core_gate0"]["frequency"], taps[group]),
                                           gain)

    # pump, filter and the pump's bias as current into cp; the pump's devices are on for the reset pulse
    # alone, so their density is scaled by its share of the period
    duty = pulse.reset * FREF
    cp = grouped(device_totals(pump), instances, PUMP_GROUPS, referred(pump))
    for group in PUMP_GROUPS:
        share = 1.0 if group == "filter" else duty
        spectra[group] += in_loop_noise(share * log_interp(offset, pump["frequency"], cp[group]), closed, icp)

    # the edge noise of the pfd and of the divider chain is not estimated: neither has a .noise run here,
    # so the total leaves both out
    total_ssb = sum(spectra.values())
    jitter = integrated_jitter(offset, total_ssb, carrier)
    figures = {"jitter_ps": jitter * 1e12}
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = integrated_jitter(offset, spectra[name], carrier) * 1e12
    figures["taps_share_pct"] = 100 * (figures["jitter_taps_ps"] / figures["jitter_ps"]) ** 2
    for label, point in (("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7)):
        figures[f"phase_noise_{label}_dbc"] = float(10 * np.log10(np.interp(point, offset, total_ssb)))
    figures.update({
        "band": loop.band,
        "code": loop.code,
        "icp": loop.icp,
        "icp_ua": icp * 1e6,
        "vctrl_v": vctrl,
        "kvco_mhz_v": kvco / 1e6,
        "tap_gain_mhz_v": gain / 1e6,
        "pfd_reset_ps": pulse.reset * 1e12,
        "bandwidth_mhz": loopgain.bandwidth(offset, open_gain) / 1e6,
        "swing_v": swing,
        "q_max_fc": q_max * 1e15,
        "isf_kicks": len(phases),
        "isf_rms": gamma_rms,
        "isf_dc": gamma_dc,
        "isf_pair_rms": pair_rms,
        "isf_tail_rms": tail_rms,
        "tail_ma": tail_current * 1e3,
        "pushing_mhz_ma": push / 1e9,
    })
    figures.update(cpu_figures(loop))
    print_figures(figures)

    np.savetxt(env["workdir"] / "isf.txt", np.column_stack([phases, gamma]), header="phase_rad isf")
    plot(env["workdir"] / "phase_noise.png", offset, {**spectra, "total": total_ssb}, env["corner"])


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, LoopError, SimulationError, measure.MeasureError) as error:
        sys.exit(f"noise: {error}")
