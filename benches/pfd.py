import numpy as np

from measure import MeasureError, average, crossings, window
from spice import corner_value, simulate, write_vectors

PERIOD = 4e-9
EDGE = 50e-12
FIRST_EDGE = 1e-9
OFFSETS_PS = (-300, -200, 0, 200, 300)
SETTLED = 4 * PERIOD
STOP = 10 * PERIOD
NOMINAL_ICP = 360e-6

CELL = """
vdd{n} vdd{n} 0 {vdd}
vref{n} ref_source{n} 0 pulse(0 {vdd} {first:g} {edge:g} {edge:g} {width:.6g} {period:g})
rref{n} ref_source{n} ref{n} 50
vfb{n} fb_source{n} 0 pulse(0 {vdd} {fb_delay:.6g} {edge:g} {edge:g} {width:.6g} {period:g})
rfb{n} fb_source{n} fb{n} 50
xpfd{n} ref{n} fb{n} up{n} upb{n} dn{n} dnb{n} phase_ok{n} vdd{n} 0 pfd
* input of the synchronising flip-flop in the logic
cok{n} phase_ok{n} 0 5f
xpump{n} up{n} upb{n} dn{n} dnb{n} cp{n} preset vpre icp_low icp_low icp_high icp_low iref{n} vdd 0 pump
xfilter{n} cp{n} vctrl{n} 0 loop_filter
vctrl{n} vctrl{n} 0 0.6
* iref as bias makes it, the bandgap voltage over an rppd
vsense{n} bandgap sense{n} 0
xrref{n} sense{n} 0 0 rppd w=1u l=116.5u
firef{n} vcc iref{n} vsense{n} 1
"""

SHARED = """
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vbandgap bandgap 0 0.6
vpre vpre 0 0.6
vlow icp_low 0 0
vhigh icp_high 0 {vdd}
vpreset preset 0 0
"""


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


def worst(*values):
    """Value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("nothing to compare")
    return max(values, key=abs)


def main():
    vdd = corner_value("vdd")
    vcc = corner_value("vcc")
    width = PERIOD / 2 - EDGE
    common = {"vdd": f"{vdd:g}", "edge": EDGE, "width": width, "period": PERIOD}
    circuit = SHARED.format(vdd=f"{vdd:g}", vcc=f"{vcc:g}")
    for n, offset in enumerate(OFFSETS_PS):
        circuit += CELL.format(n=n, first=FIRST_EDGE, fb_delay=FIRST_EDGE + offset * 1e-12, **common)

    middle = OFFSETS_PS.index(0)
    vectors = [f"v(ref{middle})"] + [f"v(phase_ok{n})" for n in range(len(OFFSETS_PS))]
    vectors += [f"v({name}{middle})" for name in ("up", "upb", "dn", "dnb")]
    vectors += [f"i(vdd{middle})", f"i(vctrl{middle})"]
    control = f"tran 2p {STOP:g}\n" + write_vectors("pfd.txt", vectors)
    result = simulate("pfd", circuit, control)
    waves = result.waves("pfd.txt")
    time = waves["time"]
    half = vdd / 2

    # phase_ok is read just before each reference edge, once the edges of the cycle are past
    ref_rises = window(crossings(time, waves[f"v(ref{middle})"], half, "rise"), SETTLED)
    samples = ref_rises[1:] - 0.1e-9
    for n, offset in enumerate(OFFSETS_PS):
        if offset == 0:
            continue
        name = f"phase_ok_{'m' if offset < 0 else 'p'}{abs(offset)}"
        print(f"{name} = {level(time, waves[f'v(phase_ok{n})'], samples, half)}")

    edges = {}
    for name in ("up", "upb", "dn", "dnb"):
        values = waves[f"v({name}{middle})"]
        edges[name] = (crossings(time, values, half, "rise"), crossings(time, values, half, "fall"))
    # the pump switches to cp on the falling edge of upb and the rising edge of dn
    up_pulses = pulses(edges["upb"][1], edges["upb"][0], SETTLED)
    dn_pulses = pulses(*edges["dn"], SETTLED)
    on_skew = skew(window(edges["upb"][1], SETTLED), window(edges["dn"][0], SETTLED))
    off_skew = skew(window(edges["upb"][0], SETTLED), window(edges["dn"][1], SETTLED))

    stop = SETTLED + int((STOP - SETTLED) / PERIOD) * PERIOD
    supply = -average(time, waves[f"i(vdd{middle})"], SETTLED, stop)
    # the vctrl source takes what the pump puts into the filter, so a net up charge at zero offset
    # means the loop settles with fb leading, which is a negative offset
    charge = average(time, waves[f"i(vctrl{middle})"], SETTLED, stop) * PERIOD

    print(f"reset_ps = {overlap(up_pulses, dn_pulses) * 1e12:.1f}")
    print(f"up_dn_skew_ps = {abs(worst(on_skew, off_skew)) * 1e12:.1f}")
    print(f"static_offset_ps = {-charge / NOMINAL_ICP * 1e12:.2f}")
    print(f"supply_ua = {supply * 1e6:.1f}")
    print(f"cpu_s = {result.cpu_s:.2f}")


if __name__ == "__main__":
    main()
