import math
import sys

import numpy as np

from measure import MeasureError, average
from spice import corner_value, simulate, write_vectors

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

# ithr as bias makes it, a bandgap voltage over rppd, with the temperature term it must carry
BANDGAP = 0.6
ITHR_SLOPE = -1.1e-4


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


def circuit(steps):
    temperature = corner_value("temp")
    gain = 1 + ITHR_SLOPE * (temperature - 27)
    return f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vsup vcc vcc_pk 0
ib vcc ibias 20u
vbg bg 0 {BANDGAP}
xrref bg bgs 0 rppd w=1u l=116.5u
vbgs bgs 0 0
fthr vcc ithr vbgs {gain:.6f}

{amplitude_source(steps)}
bsp src_p 0 v = v(vcc) + v(amp)*sin(2*pi*{FREQUENCY}*time)
bsn src_n 0 v = v(vcc) - v(amp)*sin(2*pi*{FREQUENCY}*time)
rsp src_p in_p {SOURCE_OHM}
rsn src_n in_n {SOURCE_OHM}
xdet in_p in_n pk th_lo th_hi ithr ibias vcc_pk 0 peak_detector

vclk clk_src 0 pulse(0 {{vdd}} 0 50p 50p {CLOCK_PERIOD / 2 - 50e-12:.4e} {CLOCK_PERIOD:.4e})
rclk clk_src clk 1k
xlo pk th_lo clk swing_lo vdd 0 comparator
xhi pk th_hi clk swing_hi vdd 0 comparator
clo swing_lo 0 5f
chi swing_hi 0 5f

ib_ac vcc ib_ac 20u
it_ac vcc it_ac 20u
vac_p in_p_ac 0 dc {{vcc}} ac {AC_AMPLITUDE}
vac_n in_n_ac 0 dc {{vcc}} ac {AC_AMPLITUDE} 180
xac in_p_ac in_n_ac pk_ac lo_ac hi_ac it_ac ib_ac vcc 0 peak_detector
"""


def control(stop):
    vectors = ["v(pk)", "v(th_lo)", "v(th_hi)", "i(vsup)"]
    return "\n".join([
        f"tran 1p {stop:.6e} 0 2p",
        write_vectors("peak.txt", vectors),
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let in_current = imag(-i(vac_p))",
        "print in_current",
    ])


def main():
    steps, stop = schedule()
    result = simulate("peak", circuit(steps), control(stop))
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
    settle = max(settle_time(decisions(up, down), sample(time, pk, decisions(up, down)), up, TOLERANCE),
                 settle_time(decisions(down, stop), sample(time, pk, decisions(down, stop)), down, TOLERANCE))
    pk_ripple = ripple(time, pk, down - CLOCK_PERIOD, down)
    capacitance = result["in_current"] / (2 * math.pi * FREQUENCY * AC_AMPLITUDE)
    supply = average(time, waves["i(vsup)"], FIRST, code_start)

    print(f"trip_lo_mv = {trip_low * 1e3:.1f}")
    print(f"trip_hi_mv = {trip_high * 1e3:.1f}")
    print(f"trip_lo_error_mv = {(trip_low - TRIP_LOW) * 1e3:.1f}")
    print(f"trip_hi_error_mv = {(trip_high - TRIP_HIGH) * 1e3:.1f}")
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"ripple_mv = {pk_ripple * 1e3:.3f}")
    print(f"input_ff = {capacitance * 1e15:.2f}")
    print(f"supply_ma = {supply * 1e3:.4f}")
    print(f"cpu_s = {result.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"peak: {error}")
