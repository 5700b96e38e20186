import sys

import numpy as np

from measure import MeasureError, average, crossings, window
from pump import PERIOD, REF_EDGE, RELEASE, feedback_guess, loop_circuit
from spice import SimulationError, corner_value, simulate, write_vectors

# fb less ref in ps, a segment of cycles each; the first segment gives the pulses
SEGMENTS_PS = (0, -300, -200, 200, 300)
CYCLES = 3
# the first cycle of each segment is left out: at ss_hot phase_ok was still on its way low a quarter period
# after the first reference edge 300 ps behind fb
SETTLING_CYCLES = 1
VCTRL = 0.6
STEP = 5e-12
OFFSET_TOLERANCE = 2e-12
# phase_ok is read a quarter period after the reference edge, once both edges of the cycle are past
SAMPLE_DELAY = PERIOD / 4
# the run ends this long after the last cycle's feedback and phase_ok sample
STOP_MARGIN = 0.2e-9


def level(time, values, samples, threshold):
    """Logic level of values at every sample time, which must agree."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0:
        raise MeasureError("no sample time")
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time and values are garbled")
    if samples.min() < time[0] or samples.max() > time[-1]:
        raise MeasureError("a sample time lies outside the waveform")
    high = np.interp(samples, time, values) > threshold
    if high.min() != high.max():
        raise MeasureError("the level is not held from cycle to cycle")
    return int(high[0])


def pulses(rises, falls, start):
    """Pairs of a rise after start and the first fall after it."""
    rises = window(rises, start)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    if not pairs:
        raise MeasureError("no complete pulse after the start")
    return np.array(pairs)


def overlap(up_pulses, dn_pulses):
    """Mean time that an up pulse and the down pulse nearest to it are both high."""
    up_pulses = np.asarray(up_pulses, dtype=float)
    dn_pulses = np.asarray(dn_pulses, dtype=float)
    if up_pulses.size == 0 or dn_pulses.size == 0:
        raise MeasureError("no pulse to overlap")
    widths = []
    for rise, fall in up_pulses:
        nearest = dn_pulses[np.argmin(np.abs(dn_pulses[:, 0] - rise))]
        width = min(fall, nearest[1]) - max(rise, nearest[0])
        if width <= 0:
            raise MeasureError(f"the up pulse at {rise:.4e} s has no down pulse beside it")
        widths.append(width)
    return float(np.mean(widths))


def skew(first, second):
    """Mean of each first edge less the second edge nearest to it."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or second.size == 0:
        raise MeasureError("no edge to compare")
    return float(np.mean([edge - second[np.argmin(np.abs(second - edge))] for edge in first]))


def width_difference(first_pulses, second_pulses):
    """Mean width of the first pulses less that of the second."""
    first_pulses = np.asarray(first_pulses, dtype=float)
    second_pulses = np.asarray(second_pulses, dtype=float)
    if first_pulses.size == 0 or second_pulses.size == 0 or first_pulses.ndim != 2 or second_pulses.ndim != 2:
        raise MeasureError("no pulses to compare")
    widths = [np.diff(train, axis=1) for train in (first_pulses, second_pulses)]
    if min(width.min() for width in widths) <= 0:
        raise MeasureError("a pulse ends before it starts")
    return float(widths[0].mean() - widths[1].mean())


def worst(*values):
    """Value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("nothing to compare")
    return max(values, key=abs)


def segment_cycles(index, cycles=CYCLES, settling=SETTLING_CYCLES):
    """First and last cycle that segment index reads, the segment's settling cycles left out."""
    first = index * cycles + settling
    last = (index + 1) * cycles - 1
    if first > last:
        raise MeasureError(f"segment {index} has no cycle after the settling")
    return first, last


def reference_wave(feedback_edges, offsets, vdd, pin_delay):
    """PWL of a reference whose rising edge k reaches the pin offsets[k] ahead of feedback edge k."""
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if feedback_edges.shape != offsets.shape or feedback_edges.size == 0:
        raise MeasureError("feedback edges and offsets differ in count")
    points = [(0.0, 0.0)]
    for edge, offset in zip(feedback_edges, offsets):
        rise = edge - offset - pin_delay
        fall = rise + PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd),
                   (fall + REF_EDGE / 2, 0.0)]
    times = [time for time, _ in points]
    if np.any(np.diff(times) <= 0):
        raise MeasureError("reference edges overlap")
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def main():
    vdd = corner_value("vdd")
    vcc = corner_value("vcc")
    half = vdd / 2
    cpu = 0.0

    # first feedback edge, and the delay from the ref source to the pin, with the reference far from fb.
    # The pump and filter load only the PFD's outputs, so the probe leaves them out.
    probe_ref = feedback_guess() + PERIOD / 4
    probe = loop_circuit(vdd, vcc, VCTRL, reference=f"pwl(0 0 {probe_ref - REF_EDGE / 2:.6e} 0 "
                                                    f"{probe_ref + REF_EDGE / 2:.6e} {vdd:g})", feedback_only=True)
    result = simulate("pfd_probe", probe, f"tran {STEP:g} {probe_ref + 0.5e-9:.6e}\n"
                      + write_vectors("pfd_probe.txt", ["v(ref)", "v(fb)"]))
    cpu += result.cpu_s
    waves = result.waves("pfd_probe.txt")
    fb_first = window(crossings(waves["time"], waves["v(fb)"], half, "rise"), RELEASE)
    ref_first = crossings(waves["time"], waves["v(ref)"], half, "rise")
    if fb_first.size == 0 or ref_first.size != 1:
        raise MeasureError("the probe run gave no feedback edge or no single reference edge")
    pin_delay = ref_first[0] - probe_ref

    # every offset in turn
    offsets = np.repeat(np.array(SEGMENTS_PS) * 1e-12, CYCLES)
    fb_edges = fb_first[0] + PERIOD * np.arange(offsets.size)
    stop = max(fb_edges[-1], fb_edges[-1] - offsets[-1]) + SAMPLE_DELAY + STOP_MARGIN
    circuit = loop_circuit(vdd, vcc, VCTRL, reference=reference_wave(fb_edges, offsets, vdd, pin_delay))
    vectors = ["v(ref)", "v(fb)", "v(phase_ok)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vpfd)"]
    result = simulate("pfd", circuit, f"tran {STEP:g} {stop:.6e}\n" + write_vectors("pfd.txt", vectors))
    cpu += result.cpu_s
    waves = result.waves("pfd.txt")
    time = waves["time"]

    ref_rises = window(crossings(time, waves["v(ref)"], half, "rise"), RELEASE)
    fb_rises = window(crossings(time, waves["v(fb)"], half, "rise"), RELEASE)
    if ref_rises.size != offsets.size or fb_rises.size < offsets.size:
        raise MeasureError(f"{ref_rises.size} reference and {fb_rises.size} feedback edges for {offsets.size} cycles")
    achieved = fb_rises[:offsets.size] - ref_rises
    if np.max(np.abs(achieved - offsets)) > OFFSET_TOLERANCE:
        raise MeasureError(f"an offset missed its aim by {np.max(np.abs(achieved - offsets)) * 1e12:.1f} ps")

    for index, offset in enumerate(SEGMENTS_PS):
        if offset == 0:
            continue
        first, last = segment_cycles(index)
        cycles = ref_rises[first:last + 1]
        name = f"phase_ok_{'m' if offset < 0 else 'p'}{abs(offset)}"
        print(f"{name} = {level(time, waves['v(phase_ok)'], cycles + SAMPLE_DELAY, half)}")

    first, last = segment_cycles(SEGMENTS_PS.index(0))
    start = ref_rises[first] - PERIOD / 4
    end = ref_rises[last] + PERIOD * 3 / 4
    edges = {}
    for name in ("up", "upb", "dn", "dnb"):
        values = waves[f"v({name})"]
        edges[name] = (window(crossings(time, values, half, "rise"), start, end),
                       window(crossings(time, values, half, "fall"), start, end))
    # the pump switches to cp on the falling edge of upb and the rising edge of dn
    up_pulses = pulses(edges["upb"][1], edges["upb"][0], start)
    dn_pulses = pulses(*edges["dn"], start)
    on_skew = skew(edges["upb"][1], edges["dn"][0])
    off_skew = skew(edges["upb"][0], edges["dn"][1])
    supply = average(time, waves["i(vpfd)"], start, start + (last - first + 1) * PERIOD)

    print(f"reset_ps = {overlap(up_pulses, dn_pulses) * 1e12:.1f}")
    print(f"on_skew_ps = {on_skew * 1e12:.1f}")
    print(f"off_skew_ps = {off_skew * 1e12:.1f}")
    print(f"up_dn_skew_ps = {abs(worst(on_skew, off_skew)) * 1e12:.1f}")
    # the pump's charge follows the widths, so a skew that moves both edges alike costs nothing
    print(f"width_skew_ps = {width_difference(up_pulses, dn_pulses) * 1e12:.1f}")
    print(f"supply_ua = {supply * 1e6:.1f}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        sys.exit(f"pfd: {error}")
