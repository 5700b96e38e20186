import math
import sys

import numpy as np

from measure import MeasureError, average
from spice import simulate, write_vectors

FREQUENCY = 8e9
SOURCE_OHM = 100
CLOCK_PERIOD = 16e-9
SEGMENT = 2 * CLOCK_PERIOD
FIRST = 5 * CLOCK_PERIOD
LEVELS = [0.31 + 0.02 * index for index in range(10)]
CODE_LOW = 0.3875
CODE_HIGH = 0.4125
CODE_SEGMENT = 8 * CLOCK_PERIOD
TOLERANCE = 1e-3
TRIP_LOW = 0.7
TRIP_HIGH = 0.9
AC_AMPLITUDE = 0.5
CONSUMERS = ["ib_osc", "ib_div1", "ib_div2", "ib_div3", "ib_c2c", "ib_wck", "ib_bufi", "ib_bufq"]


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


def crossing_amplitude(amplitudes, differences):
    """Amplitude at which the difference rises through zero, by linear interpolation.

    The difference must start negative, end positive and change sign once."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if amplitudes.size < 2 or amplitudes.shape != differences.shape:
        raise MeasureError("too few points for a crossing")
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes do not increase")
    if not np.all(np.isfinite(differences)):
        raise MeasureError("difference holds a non-finite value")
    above = differences > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if above[0] or not above[-1] or changes.size != 1:
        raise MeasureError("difference does not rise through zero exactly once in the sweep")
    index = changes[0]
    a0, a1 = amplitudes[index], amplitudes[index + 1]
    d0, d1 = differences[index], differences[index + 1]
    return float(a0 - d0 * (a1 - a0) / (d1 - d0))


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


def schedule():
    """Amplitude steps a side as (start time, amplitude), with the code steps at the end.

    Steps fall a quarter period after a rising clock edge, because a breakpoint of the amplitude that
    coincides with a clock edge stops ngspice with a timestep too small."""
    steps = [(0.0, LEVELS[0])]
    time = FIRST + CLOCK_PERIOD / 4
    for level in LEVELS[1:]:
        steps.append((time, level))
        time += SEGMENT
    code = [(time, CODE_LOW), (time + SEGMENT, CODE_HIGH), (time + SEGMENT + CODE_SEGMENT, CODE_LOW)]
    return steps + code, time + SEGMENT + 2 * CODE_SEGMENT


def level_samples():
    """The last comparator decision of each level of the sweep."""
    ends = [FIRST + CLOCK_PERIOD / 4 + SEGMENT * index for index in range(len(LEVELS))]
    return [decisions(end - CLOCK_PERIOD, end)[-1] for end in ends]


def decisions(start, stop):
    """Comparator decision instants, just ahead of each falling clock edge, in (start, stop)."""
    first = math.ceil((start - CLOCK_PERIOD / 2) / CLOCK_PERIOD)
    edges = (np.arange(first, first + round((stop - start) / CLOCK_PERIOD) + 2) + 0.5) * CLOCK_PERIOD - 0.1e-9
    return edges[(edges > start) & (edges < stop)]


def amplitude_source(steps):
    points = []
    for index, (time, level) in enumerate(steps):
        if index:
            points.append(f"{time:.6e} {steps[index - 1][1]:.4f}")
        points.append(f"{time + 50e-12:.6e} {level:.4f}")
    return "vamp amp 0 pwl(" + " ".join(points) + ")"


def bias():
    """The bias cell on its own inputs, ib_pk and ithr metered into the detector, every other output
    into a load like its consumer's."""
    ports = ["en", "pre_sel0", "pre_sel1", "vpre"] + CONSUMERS + ["ib_pk", "ithr", "iref", "vbase", "vvar",
                                                                   "vcc", "vdd", "0"]
    lines = [
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
        "rsel0 0 pre_sel0 1k",
        "rsel1 0 pre_sel1 1k",
        "xbias " + " ".join(ports) + " bias",
        "vm_ib_pk ib_pk ibias 0",
        "vm_ithr ithr ithr_pin 0",
    ]
    for name in CONSUMERS + ["iref"]:
        lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 "
                     "as=0.68p ad=0.68p ps=4.68u pd=4.68u")
    lines += [
        "xcbase vbase 0 cap_cmim w=80u l=80u",
        "xcvar vvar 0 cap_cmim w=20u l=20u",
        "xgate 0 vpre 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    ]
    return "\n".join(lines)


def comparators(clock):
    return f"""
{clock}
rclk clk_src clk 1k
xlo pk th_lo clk swing_lo vdd 0 comparator
xhi pk th_hi clk swing_hi vdd 0 comparator
clo swing_lo 0 5f
chi swing_hi 0 5f
"""


def circuit(steps):
    return f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vsup vcc vcc_pk 0
{bias()}

{amplitude_source(steps)}
bsp src_p 0 v = v(vcc) + v(amp)*sin(2*pi*{FREQUENCY}*time)
bsn src_n 0 v = v(vcc) - v(amp)*sin(2*pi*{FREQUENCY}*time)
rsp src_p in_p {SOURCE_OHM}
rsn src_n in_n {SOURCE_OHM}
xdet in_p in_n pk th_lo th_hi ithr_pin ibias vcc_pk 0 peak_detector
{comparators(f"vclk clk_src 0 pulse(0 {{vdd}} 0 50p 50p {CLOCK_PERIOD / 2 - 50e-12:.4e} {CLOCK_PERIOD:.4e})")}
"""


def ac_circuit():
    return f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
{bias()}

vac_p in_p 0 dc {{vcc}} ac {AC_AMPLITUDE}
vac_n in_n 0 dc {{vcc}} ac {AC_AMPLITUDE} 180
xdet in_p in_n pk th_lo th_hi ithr_pin ibias vcc 0 peak_detector
{comparators("vclk clk_src 0 dc 0")}
"""


def control(stop):
    vectors = ["v(pk)", "v(th_lo)", "v(th_hi)", "i(vsup)"]
    return "\n".join([
        "op",
        "let ithr_ua = i(vm_ithr)*1e6",
        "let ib_pk_ua = i(vm_ib_pk)*1e6",
        "print ithr_ua ib_pk_ua",
        f"tran 1p {stop:.6e} 0 2p",
        write_vectors("peak.txt", vectors),
    ])


def ac_control():
    return "\n".join([
        "op",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let in_current = imag(-i(vac_p))",
        "print in_current",
    ])


def main():
    steps, stop = schedule()
    result = simulate("peak", circuit(steps), control(stop))
    small_signal = simulate("peak_ac", ac_circuit(), ac_control())
    waves = result.waves("peak.txt")
    for vector in ("time", "v(pk)", "v(th_lo)", "v(th_hi)", "i(vsup)"):
        if vector not in waves:
            raise MeasureError(f"vector {vector} missing from peak.txt")
    time, pk = waves["time"], waves["v(pk)"]

    instants = level_samples()
    amplitudes = 2 * np.array(LEVELS)
    low = sample(time, pk - waves["v(th_lo)"], instants)
    high = sample(time, pk - waves["v(th_hi)"], instants)
    trip_low = crossing_amplitude(amplitudes, low)
    trip_high = crossing_amplitude(amplitudes, high)

    code_start = steps[-3][0]
    up = code_start + SEGMENT
    down = up + CODE_SEGMENT
    settle = worst_settling(time, pk, [up, down], stop)
    pk_ripple = ripple(time, pk, down - CLOCK_PERIOD, down)
    capacitance = small_signal["in_current"] / (2 * math.pi * FREQUENCY * AC_AMPLITUDE)
    supply = average(time, waves["i(vsup)"], FIRST, code_start)

    print(f"trip_lo_mv = {trip_low * 1e3:.1f}")
    print(f"trip_hi_mv = {trip_high * 1e3:.1f}")
    print(f"trip_lo_error_mv = {(trip_low - TRIP_LOW) * 1e3:.1f}")
    print(f"trip_hi_error_mv = {(trip_high - TRIP_HIGH) * 1e3:.1f}")
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"ripple_mv = {pk_ripple * 1e3:.3f}")
    print(f"input_ff = {capacitance * 1e15:.2f}")
    print(f"supply_ma = {supply * 1e3:.4f}")
    print(f"ithr_ua = {result['ithr_ua']:.3f}")
    print(f"ib_pk_ua = {result['ib_pk_ua']:.3f}")
    print(f"cpu_s = {result.cpu_s + small_signal.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"peak: {error}")
