import math
import sys

import numpy as np

from measure import MeasureError, check_waveform
from spice import corner_value, simulate, write_vectors

CURRENTS = ["ib_osc", "ib_div1", "ib_div2", "ib_div3", "ib_c2c", "ib_wck", "ib_bufi", "ib_bufq", "ib_pk",
            "ithr", "iref"]
VOLTAGES = ["vbase", "vvar", "vpre", "vbg"]
RAMP = 1e-6
ENABLE_AT = 3e-6
STOP = 6e-6
SETTLE_BAND = 0.01
STARTUP_LIMIT = 2e-6
SLOPE_STEP_K = 5.0

# every operating point with npn13G2 misses its first newton solve (its thermal limiter sees NaN), and
# the gmin stepping that follows can pass one singular step before it converges. only that warning is
# allowed, because the start-up check compares the operating point with the end of both transients.
GMIN_STEP = [r"singular matrix:\s+check nodes q\.xdut\.xq\w*\.qnpn13g2#"]


def settle_time(time, values, target, tolerance):
    """First time after which values stay within tolerance (relative) of target, inf if they never do."""
    time, values = check_waveform(time, values)
    band = tolerance * abs(target)
    if not (math.isfinite(band) and band > 0):
        raise MeasureError(f"no settling band around {target}")

    outside = np.abs(values - target) > band
    if outside[-1]:
        return math.inf
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def latest_settle(waves, targets, tolerance, trigger):
    """Settling time after trigger of the slowest signal, inf if one never settles."""
    if not targets:
        raise MeasureError("no signal to judge")
    if "time" not in waves:
        raise MeasureError("waveform has no time column")
    times = []
    for name, target in targets.items():
        if name not in waves:
            raise MeasureError(f"vector {name} is missing")
        times.append(settle_time(waves["time"], waves[name], target, tolerance))
    return max(max(times) - trigger, 0.0)


def compliance(currents):
    """Largest change of any output current over the pin sweep, in percent of its smallest value."""
    if not currents:
        raise MeasureError("no output current to judge")
    changes = []
    for name, values in currents.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise MeasureError(f"current {name} is missing or garbled")
        if values.min() <= 0:
            raise MeasureError(f"current {name} does not flow out of the pin")
        changes.append(100.0 * (values.max() - values.min()) / values.min())
    return max(changes)


def dut():
    ports = ["en", "pre_sel0", "pre_sel1", "vpre"] + CURRENTS + ["vbase", "vvar", "vcc", "vdd", "0"]
    return "xdut " + " ".join(ports) + " bias"


def loads(pin=None):
    lines = []
    for name in CURRENTS:
        if pin:
            lines.append(f"vm_{name} {name} {pin} 0")
        else:
            # consumer input diode
            lines.append(f"vm_{name} {name} load_{name} 0")
            lines.append(f"xload_{name} load_{name} load_{name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 "
                         "as=0.68p ad=0.68p ps=4.68u pd=4.68u")
    lines += [
        "* oscillator decoupling, varactor bias decoupling, pump replica gate",
        "xcbase vbase 0 cap_cmim w=80u l=80u",
        "xcvar vvar 0 cap_cmim w=20u l=20u",
        "xgate 0 vpre 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    ]
    return "\n".join(lines)


def supplies(vcc, vdd, enable):
    return f"""
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven en_source 0 {enable}
ren en_source en 1k
vsel0 sel0_source 0 dc 0
rsel0 sel0_source pre_sel0 1k
vsel1 sel1_source 0 dc 0
rsel1 sel1_source pre_sel1 1k
"""


def operating_point(vcc, vdd, temperature):
    circuit = "\n".join([
        supplies(f"dc {vcc}", f"dc {vdd}", f"dc {vdd}"),
        dut(),
        loads(),
        "* threshold reference, same geometry and density as the vvar replica",
        "ivth vdd nvth 10u",
        "xvth nvth nvth 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u",
    ])

    def currents(prefix):
        lines = [f"let {prefix}{name} = i(vm_{name})*1e6" for name in CURRENTS]
        lines.append(f"print {' '.join(prefix + name for name in CURRENTS)}")
        return lines

    control = ["op"] + currents("on_") + [
        "let vbase_v = v(vbase)",
        "let vvar_v = v(vvar)",
        "let vpre_040_v = v(vpre)",
        "let vbg_v = v(xdut.vbg)",
        "let supply_ua = -i(vcc)*1e6",
        "let vth_v = @n.xvth.nsg13_lv_nmos[vth]",
        "print vbase_v vvar_v vpre_040_v vbg_v supply_ua vth_v",
        "tf v(vbase) vcc",
        "let vbase_kohm = output_impedance_at_v(vbase)/1e3",
        "print vbase_kohm",
        "tf v(vvar) vcc",
        "let vvar_kohm = output_impedance_at_v(vvar)/1e3",
        "print vvar_kohm",

        "* pre_sel 1 and 2",
        f"alter vsel0 dc = {vdd}",
        "op",
        "let vpre_060_v = v(vpre)",
        "print vpre_060_v",
        "alter vsel0 dc = 0",
        f"alter vsel1 dc = {vdd}",
        "op",
        "let vpre_080_v = v(vpre)",
        "print vpre_080_v",
        "alter vsel1 dc = 0",

        "* temperature slopes",
        f"set temp = {temperature - SLOPE_STEP_K}",
        "op",
    ] + currents("cold_") + [
        f"set temp = {temperature + SLOPE_STEP_K}",
        "op",
    ] + currents("hot_") + [
        f"set temp = {temperature}",

        "* disabled",
        "alter ven dc = 0",
        "op",
    ] + currents("off_") + [
        "let supply_off_ua = -i(vcc)*1e6",
        "print supply_off_ua",
    ]
    return simulate("bias_op", circuit, "\n".join(control), may_fail=GMIN_STEP)


def compliance_sweep(vcc, vdd):
    circuit = "\n".join([
        supplies(f"dc {vcc}", f"dc {vdd}", f"dc {vdd}"),
        dut(),
        loads(pin="pin"),
        "vpin pin 0 dc 0.55",
    ])
    control = ["dc vpin 0.3 0.8 0.01"]
    control += [f"let i_{name} = i(vm_{name})" for name in CURRENTS]
    control.append(write_vectors("bias_compliance.txt", [f"i_{name}" for name in CURRENTS]))
    result = simulate("bias_compliance", circuit, "\n".join(control), may_fail=GMIN_STEP)
    waves = result.waves("bias_compliance.txt")
    missing = [name for name in CURRENTS if f"i_{name}" not in waves]
    if missing:
        raise MeasureError(f"compliance sweep lacks {', '.join(missing)}")
    return result, {name: waves[f"i_{name}"] for name in CURRENTS}


def startup(name, vcc, vdd, enable):
    circuit = "\n".join([
        supplies(f"pwl(0 0 {RAMP} {vcc})", f"pwl(0 0 {RAMP} {vdd})", enable),
        dut(),
        loads(),
    ])
    control = [f"tran 2n {STOP} 0 2n"]
    control += [f"let i_{current} = i(vm_{current})*1e6" for current in CURRENTS]
    control += ["let vbg = v(xdut.vbg)"]
    control.append(write_vectors(f"{name}.txt", [f"i_{current}" for current in CURRENTS] + VOLTAGES))
    result = simulate(name, circuit, "\n".join(control))
    return result, result.waves(f"{name}.txt")


def main():
    vcc = corner_value("vcc")
    vdd = corner_value("vdd")
    temperature = corner_value("temp")

    point = operating_point(vcc, vdd, temperature)
    sweep, swept = compliance_sweep(vcc, vdd)
    ramp, ramp_waves = startup("bias_ramp", vcc, vdd, f"pwl(0 0 {RAMP} {vdd})")
    late, late_waves = startup("bias_enable", vcc, vdd, f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 50e-12} {vdd})")

    targets = {f"i_{name}": point[f"on_{name}"] for name in CURRENTS}
    targets.update({"vbase": point["vbase_v"], "vvar": point["vvar_v"], "vpre": point["vpre_040_v"],
                    "vbg": point["vbg_v"]})
    settle = max(latest_settle(ramp_waves, targets, SETTLE_BAND, RAMP),
                 latest_settle(late_waves, targets, SETTLE_BAND, ENABLE_AT))

    for name in CURRENTS:
        print(f"{name}_ua = {point[f'on_{name}']:.3f}")
    for name in ("vbase_v", "vvar_v", "vpre_040_v"):
        print(f"{name} = {point[name]:.4f}")
    print(f"vpre_060_v = {point['vpre_060_v']:.4f}")
    print(f"vpre_080_v = {point['vpre_080_v']:.4f}")
    print(f"vbg_v = {point['vbg_v']:.4f}")
    print(f"vth_v = {point['vth_v']:.4f}")
    print(f"vbase_kohm = {point['vbase_kohm']:.3f}")
    print(f"vvar_kohm = {point['vvar_kohm']:.3f}")

    span = 2 * SLOPE_STEP_K
    print(f"ithr_slope_ua_per_k = {(point['hot_ithr'] - point['cold_ithr']) / span:.5f}")
    tempco = (point["hot_iref"] - point["cold_iref"]) / span / point["on_iref"] * 1e6
    print(f"iref_tempco_ppm_per_k = {tempco:.1f}")
    print(f"compliance_pct = {compliance(swept):.3f}")

    print(f"startup_ok = {int(settle <= STARTUP_LIMIT)}")
    if math.isfinite(settle):
        print(f"startup_us = {settle * 1e6:.3f}")
    else:
        print("bias: an output never settled within 1 % after the ramp or the enable edge", file=sys.stderr)

    print(f"supply_ua = {point['supply_ua']:.2f}")
    print(f"supply_off_ua = {point['supply_off_ua']:.4f}")
    print(f"ib_off_ua = {max(abs(point[f'off_{name}']) for name in CURRENTS):.4f}")
    print(f"cpu_s = {point.cpu_s + sweep.cpu_s + ramp.cpu_s + late.cpu_s:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"bias: {error}")
