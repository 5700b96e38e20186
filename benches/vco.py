import sys

import numpy as np

from measure import MeasureError, average, crossings, frequency
from spice import corner_value, simulate, write_vectors

SAFE_CODE = 24
BANDS = 16
CODES = 32
VCTRL = (0.35, 0.6, 0.85)
KVCO_AT = (0.4, 0.6, 0.8)
KVCO_HALF_SPAN = 0.05
TARGET_HZ = 8e9
WINDOW_LOW_V = 0.7

# the varactors are most lossy in inversion, at the low end of vctrl
GAIN_VCTRL = 0.35
AC_POINTS = 226
AC_START_HZ = 6e9
AC_STOP_HZ = 10.5e9

STEP = 2.3e-12
STOP = 5e-9
SEARCH_STOP = 6e-9
SAFE_STOP = 8e-9
TAIL = 1e-9
SETTLED = 0.03
LEAST_SWING_V = 0.05

BIAS_SPARES = ("ib_div2", "ib_div3", "ib_c2c", "ib_bufi", "ib_bufq", "iref")

# inputs of the first divider's next stages at 4 GHz, from .ac at tt of cml_buffer (2.5m, 150 fF out)
# and cml_div2 (1.6m): 29 fF with 6.1 kOhm, and 29 fF with 24 kOhm
BUFFER_INPUT = (29e-15, 6.1e3)
DIVIDER_INPUT = (29e-15, 24e3)


class NoOscillation(MeasureError):
    pass


def tone(time, vd, tail=TAIL, settled=SETTLED):
    """Frequency and differential peak swing over the last `tail` of a run, once the swing holds."""
    time = np.asarray(time, dtype=float)
    vd = np.asarray(vd, dtype=float)
    if time.ndim != 1 or time.shape != vd.shape or time.size < 2:
        raise MeasureError("time and swing differ in shape or hold too few samples")
    if time[-1] - time[0] < 2 * tail:
        raise MeasureError("run is shorter than two measuring windows")
    stop = time[-1]
    last = time >= stop - tail
    before = (time >= stop - 2 * tail) & ~last
    swing = (vd[last].max() - vd[last].min()) / 2
    earlier = (vd[before].max() - vd[before].min()) / 2
    if swing < LEAST_SWING_V:
        raise NoOscillation(f"no oscillation, {swing * 1e3:.1f} mV at the end of the run")
    if abs(swing - earlier) > settled * swing:
        raise MeasureError(f"swing still moving, {earlier * 1e3:.0f} mV then {swing * 1e3:.0f} mV")
    edges = crossings(time[last], vd[last], 0.0, "rise")
    if edges.size < 4:
        raise MeasureError("fewer than four cycles in the measuring window")
    return frequency(edges), swing


def overlap_pct(low, high):
    """Least share, in percent of the narrower band, that adjacent bands have in common, and its lower band."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasureError("band edges are missing or differ in count")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("a band edge is not finite")
    width = high - low
    if np.any(width <= 0):
        raise MeasureError("a band does not tune upward")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    share = 100 * shared / np.minimum(width[:-1], width[1:])
    worst = int(np.argmin(share))
    return float(share[worst]), worst


def slope_at(vctrl, freq, at, half_span=KVCO_HALF_SPAN):
    """Central difference of freq over vctrl at `at`, from the runs at `at` -/+ half_span."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape:
        raise MeasureError("vctrl and frequency differ in shape")
    points = []
    for v in (at - half_span, at + half_span):
        match = np.nonzero(np.isclose(vctrl, v, atol=1e-6))[0]
        if match.size != 1:
            raise MeasureError(f"no single run at vctrl {v:.3f} V")
        points.append(freq[match[0]])
    return (points[1] - points[0]) / (2 * half_span)


def vctrl_at(vctrl, freq, target):
    """vctrl that gives target, by linear interpolation on a rising tuning curve."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape or vctrl.size < 2:
        raise MeasureError("tuning curve is missing or differs in shape")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise with vctrl")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target / 1e9:.3f} GHz lies outside the tuning curve")
    return float(np.interp(target, freq, vctrl))


def loop_gain(freq, y_on, y_off):
    """gm times differential Rp at the resonance of the biased tank, and that frequency.

    y_on is the differential admittance between the tank nodes with the pair biased, y_off with the tail
    off. Their real parts differ by gm/2 of the pair seen through the coupling capacitors, and 1/Re(y_off)
    is Rp with every load attached."""
    freq = np.asarray(freq, dtype=float)
    y_on = np.asarray(y_on, dtype=complex)
    y_off = np.asarray(y_off, dtype=complex)
    if freq.size < 2 or freq.shape != y_on.shape or freq.shape != y_off.shape:
        raise MeasureError("admittance sweeps are missing or differ in length")
    if not (np.all(np.isfinite(y_on)) and np.all(np.isfinite(y_off))):
        raise MeasureError("an admittance is not finite")
    susceptance = y_on.imag
    rise = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rise.size != 1:
        raise MeasureError(f"{rise.size} resonances in the sweep, expected one")
    i = rise[0]
    f0 = freq[i] - susceptance[i] * (freq[i + 1] - freq[i]) / (susceptance[i + 1] - susceptance[i])
    g_on = np.interp(f0, freq, y_on.real)
    g_off = np.interp(f0, freq, y_off.real)
    if g_off <= 0:
        raise MeasureError("the tank with the tail off is not lossy")
    return float(2 * (g_off - g_on) / g_off), float(f0)


def lowest_code(swing_of, threshold, low=0, high=CODES - 1):
    """Lowest code above `low` whose swing reaches threshold, by bisection.

    swing_of(code) must rise with code, and `low` is taken to fall short without a run."""
    if swing_of(high) < threshold:
        raise MeasureError(f"code {high} does not reach {threshold * 1e3:.0f} mV")
    for _ in range(int(np.ceil(np.log2(max(high - low, 1))))):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if swing_of(middle) >= threshold:
            high = middle
        else:
            low = middle
    return high


def netlist(vcc, vdd):
    drives = []
    for name in [f"band{k}" for k in range(4)] + [f"code{k}" for k in range(5)]:
        drives.append(f"v{name} {name}_drive 0 dc 0")
        drives.append(f"r{name} {name}_drive {name} 1k")
    spares = [f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
              for name in BIAS_SPARES]
    i_farad = BUFFER_INPUT[0] + DIVIDER_INPUT[0]
    i_ohm = 1 / (1 / BUFFER_INPUT[1] + 1 / DIVIDER_INPUT[1])
    q_farad, q_ohm = BUFFER_INPUT
    return f"""
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vctrl vctrl 0 0.6
ven en_drive 0 {vdd}
ren en_drive en 1k
rsel0 pre_sel0 0 1k
rsel1 pre_sel1 0 1k
{chr(10).join(drives)}

* bias, spare outputs into consumer diodes
xbias en pre_sel0 pre_sel1 vpre ib_osc ib_div1 ib_div2 ib_div3 ib_c2c ib_wck ib_bufi ib_bufq ib_pk ithr iref
+ vbase vvar vcc vdd 0 bias
{chr(10).join(spares)}
xvpre 0 vpre 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tank
vcore vcc core_vcc 0
vcoil vcc coil_ct 0
xcoil tank_p tank_n coil_ct coil_pi
xcore tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ib_osc vbase vvar
+ core_vcc vdd 0 osc_core
cw_tank_p tank_p 0 6f
cw_tank_n tank_n 0 6f
cw_vctrl vctrl 0 10f

* wck buffer into the phy
xwck tank_p tank_n wck_p wck_n ib_wck vcc 0 cml_buffer itail=4m
cphy_wck_p wck_p 0 150f
cphy_wck_n wck_n 0 150f

* peak detector into the comparator gates
xpeak tank_p tank_n pk th_lo th_hi ithr ib_pk vcc 0 peak_detector
cgate_pk pk 0 4f
cgate_th_lo th_lo 0 2f
cgate_th_hi th_hi 0 2f

* first divider, its next stages as their inputs
xdiv1 tank_p tank_n d4i_p d4i_n d4q_p d4q_n ib_div1 vcc 0 cml_div2 itail=3m
cnext_i_p d4i_p 0 {i_farad}
cnext_i_n d4i_n 0 {i_farad}
rnext_i_p d4i_p 0 {i_ohm}
rnext_i_n d4i_n 0 {i_ohm}
cnext_q_p d4q_p 0 {q_farad}
cnext_q_n d4q_n 0 {q_farad}
rnext_q_p d4q_p 0 {q_ohm}
rnext_q_n d4q_n 0 {q_ohm}
cw_d4i_p d4i_p 0 8f
cw_d4i_n d4i_n 0 8f
cw_d4q_p d4q_p 0 8f
cw_d4q_n d4q_n 0 8f
"""


def settings(band, code, vctrl, vdd):
    lines = [f"alter vband{k} dc = {vdd * ((band >> k) & 1)}" for k in range(4)]
    lines += [f"alter vcode{k} dc = {vdd * ((code >> k) & 1)}" for k in range(5)]
    lines.append(f"alter vctrl dc = {vctrl}")
    return lines


def transients(name, points, circuit, vcc, vdd, stop=STOP):
    """Frequency, swing and core current of every (band, code, vctrl) point, each started from a small imbalance."""
    control = []
    for index, (band, code, vctrl) in enumerate(points):
        control += settings(band, code, vctrl, vdd)
        control += [
            f"tran {STEP} {stop} 0 {STEP}",
            "let vd = v(tank_p) - v(tank_n)",
            "let icore = i(vcore) + i(vcoil)",
            write_vectors(f"{name}_{index}.txt", ["vd", "icore"]),
            "destroy all",
        ]
    kick = f".ic v(tank_p)={vcc + 5e-3} v(tank_n)={vcc - 5e-3}\n.options method=trap\n"
    result = simulate(name, circuit + kick, "\n".join(control))
    runs = []
    for index, (band, code, vctrl) in enumerate(points):
        waves = result.waves(f"{name}_{index}.txt")
        try:
            f, swing = tone(waves["time"], waves["vd"])
        except MeasureError as error:
            raise type(error)(f"band {band} code {code} vctrl {vctrl}: {error}") from None
        end = waves["time"][-1]
        runs.append((f, swing, average(waves["time"], waves["icore"], end - TAIL, end)))
    return result, runs


def admittances(circuit, vdd):
    """Loop gain and resonance of every band at the safe code."""
    points = [(band, code, GAIN_VCTRL) for band in range(BANDS) for code in (SAFE_CODE, 0)]
    control = []
    for index, (band, code, vctrl) in enumerate(points):
        control += settings(band, code, vctrl, vdd)
        control += [
            f"ac lin {AC_POINTS} {AC_START_HZ} {AC_STOP_HZ}",
            "let y = 1/(v(tank_p) - v(tank_n))",
            "let yr = real(y)",
            "let yi = imag(y)",
            write_vectors(f"gain_{index}.txt", ["yr", "yi"]),
            "destroy all",
        ]
    # unit current between the tank nodes, the loop stays closed
    inject = "iinject tank_n tank_p dc 0 ac 1\n"
    result = simulate("vco_gain", circuit + inject, "\n".join(control))
    sweeps = {}
    for index, (band, code, _) in enumerate(points):
        waves = result.waves(f"gain_{index}.txt")
        sweeps[band, code] = (waves["frequency"], waves["yr"] + 1j * waves["yi"])
    gains = {}
    for band in range(BANDS):
        freq, y_on = sweeps[band, SAFE_CODE]
        gains[band] = loop_gain(freq, y_on, sweeps[band, 0][1])
    return result, gains


def main():
    vcc = corner_value("vcc")
    vdd = corner_value("vdd")
    circuit = netlist(vcc, vdd)
    cpu = 0.0

    # start-up gain
    gain_run, gains = admittances(circuit, vdd)
    cpu += gain_run.cpu_s
    weakest = min(gains, key=lambda band: gains[band][0])

    # calibration in the band whose small-signal resonance lies nearest the target
    cal_band = min(gains, key=lambda band: abs(gains[band][1] - TARGET_HZ))
    searched = {}

    def swing_of(code):
        nonlocal cpu
        if code not in searched:
            try:
                run, (searched[code],) = transients(f"vco_code{code}", [(cal_band, code, 0.6)], circuit, vcc, vdd,
                                                    stop=SEARCH_STOP)
                cpu += run.cpu_s
            except NoOscillation:
                searched[code] = (0.0, 0.0, 0.0)
        return searched[code][1]

    cal_code = lowest_code(swing_of, WINDOW_LOW_V)
    _, cal_swing, cal_current = searched[cal_code]

    # bands
    points = [(band, cal_code, vctrl) for band in range(BANDS) for vctrl in VCTRL]
    sweep_run, sweep = transients("vco_bands", points, circuit, vcc, vdd)
    cpu += sweep_run.cpu_s
    table = {(band, vctrl): run[0] for (band, _, vctrl), run in zip(points, sweep)}
    low = [min(table[band, v] for v in VCTRL) for band in range(BANDS)]
    high = [max(table[band, v] for v in VCTRL) for band in range(BANDS)]
    overlap, pair = overlap_pct(low, high)
    with open(sweep_run.workdir / "bands.csv", "w") as table_file:
        table_file.write("band,vctrl_v,f_ghz\n")
        for (band, vctrl), frequency in sorted(table.items()):
            table_file.write(f"{band},{vctrl},{frequency / 1e9:.6f}\n")

    # gain around the lock points, near 8 GHz
    band_8g = min(range(BANDS), key=lambda band: abs(table[band, 0.6] - TARGET_HZ))
    extra = sorted({round(at + side * KVCO_HALF_SPAN, 3) for at in KVCO_AT for side in (-1, 1)} - set(VCTRL))
    detail_run, detail = transients("vco_detail", [(band_8g, cal_code, v) for v in extra], circuit, vcc, vdd)
    cpu += detail_run.cpu_s
    curve = {v: table[band_8g, v] for v in VCTRL}
    curve.update({v: run[0] for v, run in zip(extra, detail)})
    vctrl_points = np.array(sorted(curve))
    freq_points = np.array([curve[v] for v in vctrl_points])

    # the safe code drives the pair into saturation, which settles more slowly
    safe_run, ((_, safe_swing, _),) = transients("vco_safe", [(band_8g, SAFE_CODE, 0.6)], circuit, vcc, vdd,
                                                 stop=SAFE_STOP)
    cpu += safe_run.cpu_s

    print(f"f_low_ghz = {table[0, VCTRL[0]] / 1e9:.4f}")
    print(f"f_high_ghz = {table[BANDS - 1, VCTRL[-1]] / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_band = {pair}")
    print(f"safe_gain = {gains[weakest][0]:.3f}")
    print(f"safe_gain_band = {weakest}")
    print(f"safe_code = {SAFE_CODE}")
    print(f"band_8g = {band_8g}")
    for at in KVCO_AT:
        print(f"kvco_mhz_v_{round(at * 100):03d} = {slope_at(vctrl_points, freq_points, at) / 1e6:.1f}")
    print(f"vctrl_8g_v = {vctrl_at(vctrl_points, freq_points, TARGET_HZ):.4f}")
    print(f"cal_band = {cal_band}")
    print(f"cal_code = {cal_code}")
    print(f"swing_cal_mv = {cal_swing * 1e3:.1f}")
    print(f"swing_safe_mv = {safe_swing * 1e3:.1f}")
    print(f"core_ma = {cal_current * 1e3:.3f}")
    print(f"sweep_cpu_s_per_ns = {sweep_run.cpu_s / (len(points) * STOP * 1e9):.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"vco: {error}")
