import numpy as np

from measure import MeasureError
from spice import corner_value, simulate, write_vectors

CODES = range(8)
LEVELS = (0.4, 0.5, 0.6, 0.7, 0.8)
MIDDLE = LEVELS.index(0.6)
NOMINAL_CODE = 4
PRESET_STEPS = ((0.1e-6, 0.8), (1.6e-6, 0.6), (3.1e-6, 0.4))
PRESET_STOP = 4.6e-6
SETTLE_BAND = 5e-3

SUPPLIES = """
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* iref as bias makes it, the bandgap voltage over an rppd
vbandgap bandgap 0 0.6
vsense bandgap sense 0
xrref sense 0 0 rppd w=1u l=116.5u
firef vcc iref vsense 1
"""

LOGIC = """
vup up_drive 0 0
rup up_drive up 1k
vupb upb_drive 0 {vdd}
rupb upb_drive upb 1k
vdn dn_drive 0 0
rdn dn_drive dn 1k
vdnb dnb_drive 0 {vdd}
rdnb dnb_drive dnb 1k
vicp0 icp0_drive 0 0
ricp0 icp0_drive icp0 1k
vicp1 icp1_drive 0 0
ricp1 icp1_drive icp1 1k
vicp2 icp2_drive 0 {vdd}
ricp2 icp2_drive icp2 1k
vicp3 icp3_drive 0 0
ricp3 icp3_drive icp3 1k
"""

STATIC = SUPPLIES + LOGIC + """
vpreset preset_drive 0 0
rpreset preset_drive preset 1k
vpre vpre_source 0 0.6
rpre vpre_source vpre 5k

xpump up upb dn dnb cp preset vpre icp0 icp1 icp2 icp3 iref vdd 0 pump
xfilter cp vctrl 0 loop_filter

* cp held at a vctrl level
vcp cp 0 0.6
"""

PRESET = SUPPLIES + LOGIC + """
vpreset preset_drive 0 {vdd}
rpreset preset_drive preset 1k
vpre vpre_source 0 pwl(0 0.4 {steps})
rpre vpre_source vpre 5k

xpump up upb dn dnb cp preset vpre icp0 icp1 icp2 icp3 iref vdd 0 pump
xfilter cp vctrl 0 loop_filter
"""


def mismatch_pct(up, dn):
    """Largest |up - dn| as a share of their mean, in percent."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.size == 0:
        raise MeasureError("up and down currents differ in shape or are empty")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise MeasureError("a pump current is not finite")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("a pump current is not positive")
    return float(np.max(np.abs(up - dn) / ((up + dn) / 2)) * 100)


def steps_pct(currents):
    """Step from each code to the next, in percent of the lower code."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise MeasureError("fewer than two codes")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("a code current is not positive")
    return (currents[1:] / currents[:-1] - 1) * 100


def settle_time(time, values, start, stop, band):
    """Time after start until values stay within band of their value at stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time and values are garbled")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("settling window lies outside the waveform")
    final = np.interp(stop, time, values)
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(np.abs(values[inside] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = time[inside][outside[-1]]
    if last >= time[inside][-1]:
        raise MeasureError("values never settle within the band")
    return float(last - start)


def logic(value, vdd):
    return f"{vdd if value else 0:g}"


def static_control(vdd):
    lines = []
    for code in CODES:
        for bit in range(3):
            lines.append(f"alter vicp{bit} dc={logic(code >> bit & 1, vdd)}")
        for name, up, dn in (("up", 1, 0), ("dn", 0, 1), ("off", 0, 0)):
            if name == "off" and code != NOMINAL_CODE:
                continue
            lines += [
                f"alter vup dc={logic(up, vdd)}",
                f"alter vupb dc={logic(not up, vdd)}",
                f"alter vdn dc={logic(dn, vdd)}",
                f"alter vdnb dc={logic(not dn, vdd)}",
                f"dc vcp {LEVELS[0]} {LEVELS[-1] + 1e-3} 0.1",
                "let pumped = i(vcp)",
                "let drawn = -i(vdd)",
            ]
            for index in range(len(LEVELS)):
                lines += [f"let point = pumped[{index}]", f"echo {name}_c{code}_v{index} = $&point"]
            if name == "off":
                for index in range(len(LEVELS)):
                    lines += [f"let point = drawn[{index}]", f"echo supply_v{index} = $&point"]
                lines += ["let point = i(vsense)[0]", "echo iref_a = $&point"]
    return "\n".join(lines)


def series(result, name, code):
    return np.array([result[f"{name}_c{code}_v{index}"] for index in range(len(LEVELS))])


def main():
    vdd = corner_value("vdd")
    vcc = corner_value("vcc")
    supplies = {"vdd": f"{vdd:g}", "vcc": f"{vcc:g}"}

    # currents at every code and level
    static = simulate("pump_static", STATIC.format(**supplies), static_control(vdd))
    up = {code: series(static, "up", code) for code in CODES}
    dn = {code: -series(static, "dn", code) for code in CODES}
    middle = np.array([(up[code][MIDDLE] + dn[code][MIDDLE]) / 2 for code in CODES])
    leakage = series(static, "off", NOMINAL_CODE)
    supply = static[f"supply_v{MIDDLE}"] - up[NOMINAL_CODE][MIDDLE]

    # preset steps into the filter
    points = []
    previous = 0.4
    for time, level in PRESET_STEPS:
        points += [f"{time:.4g} {previous:g}", f"{time + 50e-12:.6g} {level:g}"]
        previous = level
    steps = " ".join(points)
    control = f"tran 1n {PRESET_STOP:g}\n" + write_vectors("pump_preset.txt", ["v(vctrl)", "v(vpre)"])
    preset = simulate("pump_preset", PRESET.format(steps=steps, **supplies), control)
    waves = preset.waves("pump_preset.txt")
    time, vctrl, vpre = waves["time"], waves["v(vctrl)"], waves["v(vpre)"]

    errors, settling = [], []
    ends = [start for start, _ in PRESET_STEPS[1:]] + [PRESET_STOP]
    for (start, _), stop in zip(PRESET_STEPS, ends):
        end = stop - 2e-9
        errors.append(abs(np.interp(end, time, vctrl) - np.interp(end, time, vpre)))
        settling.append(settle_time(time, vctrl, start, end, SETTLE_BAND))

    for code in CODES:
        print(f"icp_ua_code{code} = {middle[code] * 1e6:.2f}")
    print(f"mismatch_pct = {mismatch_pct(up[NOMINAL_CODE], dn[NOMINAL_CODE]):.3f}")
    print(f"mismatch_all_codes_pct = {max(mismatch_pct(up[code], dn[code]) for code in CODES):.3f}")
    print(f"icp_step_pct = {steps_pct(middle).max():.2f}")
    print(f"icp_step_least_pct = {steps_pct(middle).min():.2f}")
    print(f"preset_error_mv = {max(errors) * 1e3:.2f}")
    print(f"preset_settle_ns = {max(settling) * 1e9:.0f}")
    print(f"leak_na = {np.max(np.abs(leakage)) * 1e9:.2f}")
    print(f"iref_ua = {static['iref_a'] * 1e6:.2f}")
    print(f"supply_ua = {supply * 1e6:.1f}")
    print(f"cpu_s = {static.cpu_s + preset.cpu_s:.2f}")


if __name__ == "__main__":
    main()
