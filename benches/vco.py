import math
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import core_op
from loop import NetlistError, read_subckt
from measure import MeasureError, average, crossings, frequency
from spice import SimulationError, corner_value, detector_guesses, environment, read_waves, simulate, write_vectors
from startup import BANDS, CODES, SAFE_CODE, admittances, band_survey, settings, temperature_line, weakest_band

LSB_A = 0.22e-3
VCTRL = (0.35, 0.4, 0.6, 0.8, 0.85)
LOCK_SPAN = (0.4, 0.8)
PRESET = 0.6
KVCO_AT = (0.4, 0.6, 0.8)
KVCO_HALF_SPAN = 0.05
TARGET_HZ = 8e9
TARGET_RANGE = (7.84e9, 8.16e9)
WINDOW_LOW_V = 0.7
TEMPERATURE_ENDS = (-40.0, 105.0)
LOCK_VCTRL = (0.4, 0.6, 0.8)

# one count of the 2048-cycle band windows: fref / 64
COUNT_HZ = 250e6 / 64

# the bench's jobs (corner table, temperature ends, extras, drift) run one at a time, so that a sign-off's
# bench runs hold about one core each beside the whole loop's
JOBS_AT_ONCE = 1

STEP = 2.3e-12
TABLE_STOP = 2.2e-9
SWING_STOP = 4.5e-9
STRESS_STOP = 4.5e-9
SAFE_STOP = 6e-9
KICK_A = 35e-3
TAIL = 1e-9
SETTLED = 0.03
LEAST_SWING_V = 0.05

# pump output during preset, as seen by the filter's cp node
SOURCE_OHM = 10e3

RIPPLE_V = 20e-3
RIPPLE_HZ = 62.5e6
RIPPLE_STOP = 18e-9
RIPPLE_FIT = 16e-9

# the nodes and currents that a run writes; saving no others spares about 4 % of a transient
SAVED = ("tank_p", "tank_n", "vctrl", "i(vcore)", "i(vcoil)")

BIAS_SPARES = ("ib_div2", "ib_div3", "ib_c2c", "ib_bufi", "ib_bufq", "iref")

# inputs of the first divider's next stages at 4 GHz, from .ac at tt of cml_buffer (2.5m, 150 fF out)
# and cml_div2 (1.6m): 29 fF with 6.1 kOhm, and 29 fF with 24 kOhm
BUFFER_INPUT = (29e-15, 6.1e3)
DIVIDER_INPUT = (29e-15, 24e3)

# lv MOS of the core whose terminals are probed for stress, as (drain, gate, source, bulk)
BANK_DEVICES = [(f"bank_p{k}", f"band_n{k}", f"bank_n{k}", "0") for k in range(4)]
VARACTOR_DEVICES = [("vctrl", f"var_{side}{i}", "vctrl", "vctrl") for i in range(4) for side in "pn"]
DAC_DEVICES = ([("tail", f"gate{k}", "0", "0") for k in range(5)]
               + [("tail_bias", f"code_b{k}", f"gate{k}", "0") for k in range(5)]
               + [(f"gate{k}", f"code_n{k}", "0", "0") for k in range(5)])
# the dac units xmt0 to xmt4 of the schematic, by their nets (drain, gate, source, bulk) in the core
DAC_UNITS = [("tail", f"gate{k}", "vss", "vss") for k in range(5)]


class NoOscillation(MeasureError):
    pass


class StillMoving(MeasureError):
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
        raise StillMoving(f"swing still moving, {earlier * 1e3:.0f} mV then {swing * 1e3:.0f} mV")
    edges = crossings(time[last], vd[last], 0.0, "rise")
    if edges.size < 4:
        raise MeasureError("fewer than four cycles in the measuring window")
    return frequency(edges), swing


def late_frequency(time, vd, tail=TAIL):
    """Frequency over the last `tail` of a run whose swing may still be settling."""
    time = np.asarray(time, dtype=float)
    vd = np.asarray(vd, dtype=float)
    if time.ndim != 1 or time.shape != vd.shape or time.size < 2:
        raise MeasureError("time and swing differ in shape or hold too few samples")
    if time[-1] - time[0] < tail:
        raise MeasureError("run is shorter than the measuring window")
    last = time >= time[-1] - tail
    swing = (vd[last].max() - vd[last].min()) / 2
    if swing < LEAST_SWING_V:
        raise NoOscillation(f"no oscillation, {swing * 1e3:.1f} mV at the end of the run")
    edges = crossings(time[last], vd[last], 0.0, "rise")
    if edges.size < 4:
        raise MeasureError("fewer than four cycles in the measuring window")
    return frequency(edges)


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


def range_edges(low, high):
    """Least lower edge and greatest upper edge over all bands, with the bands that hold them."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 1:
        raise MeasureError("band edges are missing or differ in count")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("a band edge is not finite")
    if np.any(high <= low):
        raise MeasureError("a band does not tune upward")
    return float(low.min()), float(high.max()), int(np.argmin(low)), int(np.argmax(high))


def curve_at(vctrl, freq, at, reach=0.03):
    """Frequency at `at` on a tuning curve measured at slightly other vctrl, linear between and past the ends.

    The filter lets vctrl settle a little away from its drive, so the runs are read back at the drive
    values; no point may lie more than `reach` beyond the measured ends."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 2:
        raise MeasureError("tuning curve is missing or differs in shape")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise MeasureError("a tuning point is not finite")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("two tuning points share a vctrl")
    if not vctrl[0] - reach <= at <= vctrl[-1] + reach:
        raise MeasureError(f"vctrl {at:.3f} V lies beyond the measured curve")
    if at < vctrl[0]:
        i = 0
    elif at > vctrl[-1]:
        i = vctrl.size - 2
    else:
        i = min(int(np.searchsorted(vctrl, at, side="right")) - 1, vctrl.size - 2)
    return float(freq[i] + (at - vctrl[i]) * (freq[i + 1] - freq[i]) / (vctrl[i + 1] - vctrl[i]))


def kvco(vctrl, freq, drives, at, half_span=KVCO_HALF_SPAN):
    """Slope of frequency over the measured vctrl between the runs driven at `at` -/+ half_span."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    drives = np.asarray(drives, dtype=float)
    if not (vctrl.shape == freq.shape == drives.shape):
        raise MeasureError("vctrl, frequency and drive differ in shape")
    picked = []
    for v in (at - half_span, at + half_span):
        match = np.nonzero(np.isclose(drives, v, atol=1e-6))[0]
        if match.size != 1:
            raise MeasureError(f"no single run driven at {v:.3f} V")
        picked.append(match[0])
    low, high = picked
    if vctrl[high] <= vctrl[low]:
        raise MeasureError(f"vctrl does not follow its drive around {at:.2f} V")
    return float((freq[high] - freq[low]) / (vctrl[high] - vctrl[low]))


def spread_pct(values):
    """Largest departure from the mean, in percent of the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("too few or non-finite values for a spread")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError("values do not have a positive mean")
    return float(100 * np.max(np.abs(values / mean - 1)))


def lock_vctrl(vctrl, freq, target):
    """vctrl of lock on a rising tuning curve, continued along its end segments beyond the measured ends."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 2:
        raise MeasureError("tuning curve is missing or differs in shape")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise MeasureError("a tuning point is not finite")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(vctrl) <= 0):
        raise MeasureError("frequency does not rise with vctrl")
    i = int(np.clip(np.searchsorted(freq, target) - 1, 0, freq.size - 2))
    return float(vctrl[i] + (target - freq[i]) * (vctrl[i + 1] - vctrl[i]) / (freq[i + 1] - freq[i]))


def decision_targets(preset_freq, count=COUNT_HZ, span=TARGET_RANGE):
    """Targets one count either side of each decision point that lies within span, with both bands there.

    preset_freq maps each band of a run of adjacent bands to its frequency at the preset vctrl. A
    decision point lies midway between two bands adjacent in frequency; within one count of it either
    band can be chosen."""
    bands = sorted(preset_freq)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise MeasureError("decision points need a run of at least two adjacent bands")
    if not all(np.isfinite(preset_freq[band]) for band in bands):
        raise MeasureError("a band frequency is not finite")
    bands.sort(key=lambda band: preset_freq[band])
    targets = []
    for lower, upper in zip(bands[:-1], bands[1:]):
        middle = (preset_freq[lower] + preset_freq[upper]) / 2
        for target in (middle - count, middle + count):
            if span[0] <= target <= span[1]:
                targets.append((float(target), lower, upper))
    if not targets:
        raise MeasureError("no decision point lies within the target range")
    return targets


def drift_room(preset_freq, curves, lock_span=LOCK_SPAN, count=COUNT_HZ, span=TARGET_RANGE):
    """Least distance of the lock vctrl from the nearer end of the lock span, negative outside it.

    Bands are chosen from preset_freq, their frequencies at the preset vctrl where the codes were chosen,
    and lock on curves, band to (vctrl, frequency), measured where the oscillator runs."""
    worst = None
    for target, lower, upper in decision_targets(preset_freq, count, span):
        for band in (lower, upper):
            if band not in curves:
                raise MeasureError(f"band {band} has no tuning curve where the oscillator runs")
            v = lock_vctrl(*curves[band], target)
            room = min(v - lock_span[0], lock_span[1] - v)
            if worst is None or room < worst[0]:
                worst = (room, band, target)
    return worst


def lock_drives(known, targets, drives=LOCK_VCTRL):
    """Drives still to run so that lock_vctrl reads each target on the same segment as on the whole curve.

    known maps each drive already run to its frequency, and the whole curve holds those and `drives`.
    On a rising curve a target lies between the nearest known points below and above it, so a drive not
    yet run matters only between those two, or as the far end of an end segment; of the drives that
    matter to a target the middle one is run first."""
    if not all(math.isfinite(freq) for freq in known.values()):
        raise MeasureError("a tuning point is not finite")
    whole = sorted(set(known) | set(drives))
    if len(whole) < 2:
        raise MeasureError("a tuning curve needs two drives")
    wanted = set()
    for target in targets:
        below = max((v for v in known if known[v] < target), default=-math.inf)
        above = min((v for v in known if known[v] >= target), default=math.inf)
        open_drives = [v for v in whole if below < v < above and v not in known]
        if not open_drives:
            ends = whole[:2] if below == -math.inf else whole[-2:] if above == math.inf else []
            open_drives = [v for v in ends if v not in known]
        if open_drives:
            wanted.add(open_drives[len(open_drives) // 2])
    return sorted(wanted)


def bands_in_use(preset_freq, count=COUNT_HZ, span=TARGET_RANGE):
    return sorted({band for _, lower, upper in decision_targets(preset_freq, count, span) for band in (lower, upper)})


def fm_sideband_dbc(time, vd, clean_time, clean_vd, modulation_hz, start, stop, harmonics=3):
    """Sideband of a narrowband FM, from the phase modulation that the ripple adds to the zero crossings.

    The rising crossings of the run with ripple are taken less those of the same run without it, which
    removes the start-up drift that both share. The difference is fitted with a straight line plus sines
    and cosines at the modulation frequency and its first harmonics, so that these do not leak into the
    fundamental; its phase deviation beta gives beta/2 against the carrier."""
    edges = crossings(time, vd, 0.0, "rise")
    clean = crossings(clean_time, clean_vd, 0.0, "rise")
    if edges.size < 2 or clean.size < 2:
        raise MeasureError("too few edges in the runs with and without ripple")
    if min(edges[-1], clean[-1]) < stop - 1 / modulation_hz / 100:
        raise MeasureError("the runs end before the fit window does")
    at = clean[(clean >= start) & (clean <= stop)]
    if at.size < 16 or (stop - start) * modulation_hz < 0.99:
        raise MeasureError("the fit window holds too few edges or less than one modulation cycle")
    period = float(np.median(np.diff(at)))
    index = np.clip(np.searchsorted(edges, at), 1, edges.size - 1)
    nearest = np.where(np.abs(edges[index] - at) < np.abs(edges[index - 1] - at), edges[index], edges[index - 1])
    shift = nearest - at
    if not np.all(np.abs(shift) < period / 4):
        raise MeasureError("the runs with and without ripple have lost step")
    omega = 2 * np.pi * modulation_hz
    columns = [np.ones_like(at), at - at[0]]
    for order in range(1, harmonics + 1):
        columns += [np.sin(order * omega * at), np.cos(order * omega * at)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), shift, rcond=None)
    beta = 2 * np.pi / period * math.hypot(solution[2], solution[3])
    if beta == 0:
        raise MeasureError("the ripple left the crossings exactly alone, which a real run never gives")
    return float(20 * math.log10(beta / 2))


def worst_stress(waves, devices):
    """Greatest voltage across any two terminals of any device over the run, and the device index."""
    worst = (-1.0, None)
    for index, terminals in enumerate(devices):
        columns = []
        for node in terminals:
            if node == "0":
                continue
            if node not in waves:
                raise MeasureError(f"node {node} was not saved")
            columns.append(np.asarray(waves[node], dtype=float))
        if any(node == "0" for node in terminals):
            columns.append(np.zeros_like(columns[0]))
        stack = np.vstack(columns)
        if not np.all(np.isfinite(stack)):
            raise MeasureError("a probed voltage is not finite")
        across = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
        if across > worst[0]:
            worst = (across, index)
    if worst[1] is None:
        raise MeasureError("no device to judge")
    return worst


def least_margin(vds, vdsat):
    """Least drain-source voltage above saturation over the run."""
    vds = np.asarray(vds, dtype=float)
    vdsat = np.asarray(vdsat, dtype=float)
    if vds.shape != vdsat.shape or vds.size < 1:
        raise MeasureError("drain and saturation voltages differ in shape")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
        raise MeasureError("a drain or saturation voltage is not finite")
    return float(np.min(vds - vdsat))


def lowest_code(swing_of, threshold, guess, low=1, high=CODES - 1, estimated=3):
    """Lowest code in [low, high] whose swing reaches threshold, searched from a guess.

    swing_of(code) must rise with code. Code low - 1 is taken to fall short without a run. The next
    `estimated` codes after the guess are read off a straight line through the last two swings, or
    through the origin and a single one, and kept inside the codes still open; the search then halves
    what is left, so a swing far from a line costs a few runs more than halving alone."""
    if not low <= high:
        raise MeasureError("empty code range")
    failing, passing = low - 1, high + 1
    code = int(min(max(guess, low), high))
    probes = []
    while passing - failing > 1:
        swing = swing_of(code)
        probes.append((code, swing))
        if swing >= threshold:
            passing = code
        else:
            failing = code
        if len(probes) <= estimated:
            code = code_estimate(probes, threshold)
        else:
            code = (failing + passing) // 2
        code = min(max(code, failing + 1), passing - 1)
    if passing > high:
        raise MeasureError(f"code {high} does not reach {threshold * 1e3:.0f} mV")
    return passing


def code_estimate(probes, threshold):
    """Code at which the swing reaches threshold on a line through the last two (code, swing) probes, or
    in proportion to code from a single one; twice the code where nothing oscillated."""
    code, swing = probes[-1]
    if len(probes) > 1 and probes[-2][1] != swing:
        previous_code, previous_swing = probes[-2]
        estimate = code + (threshold - swing) * (code - previous_code) / (swing - previous_swing)
    elif swing > 0:
        estimate = code * threshold / swing
    else:
        return 2 * code
    # a code within rounding of a whole one is that one
    return math.ceil(estimate - 1e-9)


def nearest_candidates(edges, target, nearest):
    """Bands whose frequency between their two edges may lie within `nearest` of the target.

    edges maps a band to its frequencies at the low and the high end of vctrl; a frequency between
    them is taken to lie between those two, as it does on a rising tuning curve."""
    candidates = []
    for band, (low, high) in sorted(edges.items()):
        if not (math.isfinite(low) and math.isfinite(high)):
            raise MeasureError(f"band {band} has an edge that is not finite")
        if max(min(low, high) - target, target - max(low, high), 0.0) <= nearest:
            candidates.append(band)
    return candidates


def unit_instances(path, units=DAC_UNITS, cell="osc_core"):
    """Name in the cell's subcircuit of the first MOS on each unit's nets. An extracted netlist names its
    devices anew (X2 with m=352 in the merged one, one X for each finger in Magic's), so the devices whose
    operating point is probed are found by their nets."""
    try:
        _, elements = read_subckt(path, cell)
    except NetlistError as error:
        raise MeasureError(str(error)) from None
    found = {}
    for line in elements:
        tokens = line.lower().split()
        if len(tokens) > 5 and tokens[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found.setdefault(tuple(tokens[1:5]), tokens[0])
    missing = [nets for nets in units if nets not in found]
    if missing:
        raise MeasureError(f"no MOS on nets {' '.join(missing[0])} in {cell} of {Path(path).name}")
    return [found[nets] for nets in units]


def netlist(vcc, vdd, ripple=None):
    """Core, coil and loads with vctrl driven through the loop filter.

    With ripple = (band, code, amplitude) the logic supply, which feeds the bits and the core's own vdd,
    carries a sine of that amplitude at RIPPLE_HZ and the bits are fixed; otherwise each bit is a
    source that runs set."""
    logic = f"sin({vdd} {ripple[2]} {RIPPLE_HZ})" if ripple else f"dc {vdd}"
    drives = []
    names = [f"band{k}" for k in range(4)] + [f"code{k}" for k in range(5)]
    for name in names:
        if ripple:
            word, bit = (ripple[0], int(name[4:])) if name.startswith("band") else (ripple[1], int(name[4:]))
            level = logic if (word >> bit) & 1 else "dc 0"
        else:
            level = "dc 0"
        drives.append(f"v{name} {name}_drive 0 {level}")
        drives.append(f"r{name} {name}_drive {name} 1k")
    spares = [f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
              for name in BIAS_SPARES]
    i_farad = BUFFER_INPUT[0] + DIVIDER_INPUT[0]
    i_ohm = 1 / (1 / BUFFER_INPUT[1] + 1 / DIVIDER_INPUT[1])
    q_farad, q_ohm = BUFFER_INPUT
    return f"""
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {logic}
ven en_drive 0 {vdd}
ren en_drive en 1k
rsel0 pre_sel0 0 1k
rsel1 pre_sel1 0 1k
{chr(10).join(drives)}

* vctrl through the loop filter from the pump's side
vcp cp_drive 0 dc {PRESET}
rcp cp_drive cp {SOURCE_OHM:g}
xfilter cp vctrl 0 loop_filter

* bias, spare outputs into consumer diodes
xbias en pre_sel0 pre_sel1 vpre ib_osc ib_div1 ib_div2 ib_div3 ib_c2c ib_wck ib_bufi ib_bufq ib_pk ithr iref
+ vbase vvar vcc vdd 0 bias
{chr(10).join(spares)}
xvpre 0 vpre 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* starting values for the operating point (see core_op.py and spice.py)
{core_op.start_line(extra=detector_guesses("xpeak", vcc))}

* tank
vcore vcc core_vcc 0
vcoil vcc coil_ct 0
xcoil tank_p tank_n coil_ct coil_pi
xcore tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ib_osc vbase vvar
+ core_vcc vdd_logic 0 osc_core
cw_tank_p tank_p 0 6f
cw_tank_n tank_n 0 6f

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


def kick():
    """A 0.35 pC charge put across the tank at the start, which brings the swing near its end value at once
    and lets the runs settle within about 2 ns. The solver is core_op.py's."""
    return f"ikick tank_n tank_p pwl(0 0 5p {KICK_A} 10p {KICK_A} 15p 0)\n.options method=trap\n"


class Run:
    def __init__(self, band, code, vctrl, stop=TABLE_STOP, settle=False, probes=()):
        self.band, self.code, self.vctrl = band, code, vctrl
        self.stop, self.settle, self.probes = stop, settle, tuple(probes)
        self.freq = self.swing = self.vctrl_mean = self.current = None
        self.waves = None


def finished(path, stop):
    """Whether a run's vectors reach its stop time."""
    try:
        time = read_waves(path)["time"]
    except (OSError, ValueError, KeyError, SimulationError, MeasureError):
        return False
    return time.size > 1 and time[-1] >= stop * (1 - 1e-6)


def transients(name, runs, circuit, vcc, vdd, temp=None, longer=True):
    """Every run from the kick; frequency, the swing where it must settle, and the mean vctrl. A run whose
    swing still moves at its end is run once more for twice as long."""
    workdir = environment()["workdir"]
    left = list(range(len(runs)))

    # each run's operating point starts from the one before, so at ss_hot a KLU deck lost one 78 runs in;
    # the next try takes only the runs that have not finished
    tries = []

    def attempt(start):
        nonlocal left
        probes = sorted({node for index in left for node in runs[index].probes})
        control = temperature_line(temp) + ["save " + " ".join([*SAVED, *probes])]
        for index in left:
            run = runs[index]
            (workdir / f"{name}_{index}.txt").unlink(missing_ok=True)
            control += settings(run.band, run.code, run.vctrl, vdd)
            vectors = ["vd", "icore", "vctrl"] + [f"v({node})" for node in run.probes]
            control += [
                f"tran {STEP} {run.stop} 0 {STEP}",
                "let vd = v(tank_p) - v(tank_n)",
                "let icore = i(vcore) + i(vcoil)",
                write_vectors(f"{name}_{index}.txt", vectors),
                "destroy all",
            ]
        deck = "\n".join([circuit + kick(), *start.lines()])
        tries.append(start)
        try:
            simulate(name if len(tries) == 1 else f"{name}_try{len(tries) - 1}", deck, "\n".join(control),
                     may_fail=core_op.SINGULAR_STEP)
        except SimulationError:
            left = [index for index in left if not finished(workdir / f"{name}_{index}.txt", runs[index].stop)]
            raise

    core_op.first_run(attempt, core_op.starts())

    # near its start-up threshold the swing can still grow by a few percent at the end of a run (band 15,
    # code 16 at ss_hot)
    moving = []
    for index, run in enumerate(runs):
        waves = read_waves(workdir / f"{name}_{index}.txt")
        time, end = waves["time"], waves["time"][-1]
        where = f"band {run.band} code {run.code} vctrl {run.vctrl}"
        try:
            if run.settle:
                run.freq, run.swing = tone(time, waves["vd"])
            else:
                run.freq = late_frequency(time, waves["vd"])
            run.vctrl_mean = average(time, waves["vctrl"], end - TAIL, end)
            run.current = average(time, waves["icore"], end - TAIL, end)
        except StillMoving as error:
            if not longer:
                raise StillMoving(f"{where}: {error}") from None
            moving.append(run)
            continue
        except MeasureError as error:
            raise type(error)(f"{where}: {error}") from None
        if run.probes:
            run.waves = waves
    if moving:
        for run in moving:
            run.stop *= 2
        transients(f"{name}_longer", moving, circuit, vcc, vdd, temp, longer=False)


class Temperature:
    """What the bench knows of the oscillator at one temperature: its code, the runs of the code search
    and every table run made there."""

    def __init__(self, temp, label):
        self.temp, self.label = temp, label
        self.code = self.cal_band = self.cal_swing = self.cal_current = None
        self.runs = {}
        self.searched = {}
        self.resonance, self.gain, self.rp = {}, {}, {}

    def add(self, runs):
        for run in runs:
            self.runs[run.band, run.code, run.vctrl] = run

    def preset(self, code):
        return {band: run.freq for (band, c, v), run in self.runs.items() if c == code and np.isclose(v, PRESET)}

    def drives(self, band, code):
        return sorted(v for (b, c, v) in self.runs if b == band and c == code)

    def curve(self, band, code, drives=None):
        """Measured vctrl and frequency of a band's runs, of those driven at `drives` where given."""
        points = sorted((run.vctrl_mean, run.freq) for (b, c, v), run in self.runs.items()
                        if b == band and c == code and (drives is None or np.any(np.isclose(v, drives))))
        if len(points) < 2:
            raise MeasureError(f"band {band} code {code} has fewer than two tuning points at {self.label}")
        vctrl, freq = zip(*points)
        return np.array(vctrl), np.array(freq)


class Bench:
    def __init__(self):
        self.vcc = corner_value("vcc")
        self.vdd = corner_value("vdd")
        self.corner_temp = corner_value("temp")
        self.circuit = netlist(self.vcc, self.vdd)
        self.lock = threading.Lock()
        self.names = set()

    def name(self, stem):
        with self.lock:
            index = 0
            while f"{stem}_{index}" in self.names:
                index += 1
            self.names.add(f"{stem}_{index}")
            return f"{stem}_{index}"

    def transients(self, temp, runs, stem):
        transients(self.name(stem), runs, self.circuit, self.vcc, self.vdd, temp=temp)
        return runs

    def run(self, where, runs, stem):
        self.transients(where.temp, runs, stem)
        where.add(runs)
        return runs

    def survey(self, where):
        """Start-up gain, resonance and Rp of every band at the safe code, from .ac."""
        sweeps = admittances(self.circuit, self.vdd, temp=where.temp, name=self.name("vco_gain"))
        where.gain, where.resonance, where.rp = band_survey(sweeps)

    def calibrate(self, where, band, guess):
        """Lowest code whose settled swing at the preset vctrl reaches the detector's low trip point."""

        def swing_of(code):
            if code not in where.searched:
                run = Run(band, code, PRESET, stop=SWING_STOP, settle=True)
                try:
                    self.transients(where.temp, [run], "vco_code")
                except NoOscillation:
                    run.swing = 0.0
                where.searched[code] = run
            return where.searched[code].swing

        where.code = lowest_code(swing_of, WINDOW_LOW_V, guess)
        where.cal_band = band
        where.cal_swing = where.searched[where.code].swing
        where.cal_current = where.searched[where.code].current

    def nearest_band(self, where, target=TARGET_HZ):
        """Band whose frequency at the preset vctrl lies nearest the target, from the table's edges.

        The preset point is run first in the band whose edges centre nearest the target, and then in
        every band that the edges leave closer than the nearest preset found."""
        code = where.code
        edges = {band: (where.runs[band, code, VCTRL[0]].freq, where.runs[band, code, VCTRL[-1]].freq)
                 for band in range(BANDS)}

        def distance(band):
            return abs(curve_at(*where.curve(band, code), PRESET) - target)

        wanted = [min(edges, key=lambda band: abs(sum(edges[band]) / 2 - target))]
        while wanted:
            self.run(where, [Run(band, code, PRESET) for band in wanted], "vco_preset")
            done = [band for band in range(BANDS) if (band, code, PRESET) in where.runs]
            nearest = min(distance(band) for band in done)
            wanted = [band for band in nearest_candidates(edges, target, nearest) if band not in done]
        return min(done, key=distance)

    def preset_table(self, where, estimate):
        """Frequencies at the preset vctrl and calibrated code of every band whose decision points can
        lie in the target range; bands are added until the outer ones lie a count beyond it."""
        code = where.code
        shift = where.searched[code].freq - estimate[where.cal_band]
        middle = sum(TARGET_RANGE) / 2
        wanted = {min(range(BANDS), key=lambda b: abs(estimate[b] + shift - middle))}
        while True:
            missing = sorted(b for b in wanted if (b, code, PRESET) not in where.runs)
            if missing:
                self.run(where, [Run(b, code, PRESET) for b in missing], "vco_preset")
            table = where.preset(code)
            low, high = min(table), max(table)
            grow = set(range(low, high + 1)) - set(table)
            if table[low] > TARGET_RANGE[0] - COUNT_HZ and low > 0:
                grow.add(low - 1)
            if table[high] < TARGET_RANGE[1] + COUNT_HZ and high < BANDS - 1:
                grow.add(high + 1)
            if not grow:
                return table
            wanted |= grow


def rp_guess(rp):
    """Code whose swing (2/pi) I Rp would reach the low trip point."""
    return math.ceil(WINDOW_LOW_V * math.pi / (2 * LSB_A * rp))


def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench = Bench()
    vdd = bench.vdd
    corner = Temperature(None, f"{bench.corner_temp:g} C")
    ends = [Temperature(t, f"{t:g} C") for t in TEMPERATURE_ENDS if not math.isclose(t, bench.corner_temp)]
    by_temp = {bench.corner_temp: corner, **{where.temp: where for where in ends}}
    cold, hot = by_temp[TEMPERATURE_ENDS[0]], by_temp[TEMPERATURE_ENDS[1]]

    # start-up gain and calibration at the corner
    bench.survey(corner)
    cal_band = min(corner.resonance, key=lambda band: abs(corner.resonance[band] - TARGET_HZ))
    bench.calibrate(corner, cal_band, rp_guess(corner.rp[cal_band]))

    stress_points = [(0, VCTRL[0]), (BANDS - 1, VCTRL[0])]
    probes = sorted({node for device in BANK_DEVICES + VARACTOR_DEVICES + DAC_DEVICES for node in device
                     if node not in ("0", "vctrl")})
    probe_names = [f"xcore.{node}" for node in probes]
    kvco_drives = {round(at + side * KVCO_HALF_SPAN, 3) for at in KVCO_AT for side in (-1, 1)}

    def corner_table():
        # edges of every band, then the preset vctrl where a band can lie nearest 8 GHz
        runs = []
        for band in range(BANDS):
            for v in (VCTRL[0], VCTRL[-1]):
                if (band, v) in stress_points:
                    runs.append(Run(band, corner.code, v, stop=STRESS_STOP, settle=True, probes=probe_names))
                else:
                    runs.append(Run(band, corner.code, v))
        bench.run(corner, runs, "vco_bands")
        band_8g = bench.nearest_band(corner)

        # whole tuning curve of that band
        detail = sorted((set(VCTRL) | kvco_drives) - set(corner.drives(band_8g, corner.code)))
        bench.run(corner, [Run(band_8g, corner.code, v) for v in detail], "vco_detail")

        # where the corner is an end of the drift runs, the bands are chosen here too
        if corner in (cold, hot):
            bench.preset_table(corner, corner.resonance)
        return band_8g

    def end_tables():
        for where in ends:
            bench.calibrate(where, cal_band, corner.code)
            # at the ends the runs of the code search stand as table points
            where.add([run for run in where.searched.values() if run.freq is not None])
            bench.preset_table(where, corner.resonance)

    with ThreadPoolExecutor(max_workers=JOBS_AT_ONCE) as pool:
        table_job = pool.submit(corner_table)
        end_job = pool.submit(end_tables)
        band_8g = table_job.result()

        # band table
        curves = {band: corner.curve(band, corner.code) for band in range(BANDS)}
        low = [curve_at(*curves[band], VCTRL[0]) for band in range(BANDS)]
        high = [curve_at(*curves[band], VCTRL[-1]) for band in range(BANDS)]
        f_low, f_high, low_band, high_band = range_edges(low, high)
        overlap, pair = overlap_pct(low, high)
        weakest = weakest_band(corner.gain)
        print(f"f_low_ghz = {f_low / 1e9:.4f}")
        print(f"f_high_ghz = {f_high / 1e9:.4f}")
        print(f"f_low_band = {low_band}")
        print(f"f_high_band = {high_band}")
        print(f"overlap_pct = {overlap:.2f}")
        print(f"overlap_band = {pair}")
        print(f"safe_gain = {corner.gain[weakest]:.3f}")
        print(f"safe_gain_band = {weakest}")
        print(f"safe_code = {SAFE_CODE}")
        print(f"band_8g = {band_8g}", flush=True)
        with open(bench_dir() / "bands.csv", "w") as table_file:
            table_file.write("band,vctrl_v,f_ghz\n")
            for band in range(BANDS):
                for v in corner.drives(band, corner.code):
                    table_file.write(f"{band},{v},{curve_at(*curves[band], v) / 1e9:.6f}\n")

        def extras():
            # the safe code saturates the pair, which settles more slowly
            swing_band = max(corner.rp, key=lambda band: corner.rp[band])
            safe = [Run(band_8g, SAFE_CODE, PRESET, stop=SAFE_STOP, settle=True)]
            if swing_band != band_8g:
                safe.append(Run(swing_band, SAFE_CODE, VCTRL[-1], stop=SAFE_STOP, settle=True))
            bench.transients(corner.temp, safe, "vco_safe")

            # every dac unit at code 31, in the band of least Rp where the swing lifts the tail least
            margin_band = min(corner.rp, key=lambda band: corner.rp[band])
            units = unit_instances(environment()["netlist"])
            vdsat = [f"@n.xcore.{unit}.nsg13_lv_nmos[vdss]" for unit in units]
            name = bench.name("vco_margin")
            control = temperature_line(corner.temp) + settings(margin_band, CODES - 1, VCTRL[0], vdd)
            control += ["save all " + " ".join(vdsat), f"tran {STEP} {SWING_STOP} 0 {STEP}",
                        "let vd = v(tank_p) - v(tank_n)"]
            control += [f"let vdsat{k} = {node}" for k, node in enumerate(vdsat)]
            control += [write_vectors(f"{name}.txt", ["vd", "v(xcore.tail)"] + [f"vdsat{k}" for k in range(len(vdsat))])]
            waves = core_op.simulate(name, bench.circuit + kick(), "\n".join(control)).waves(f"{name}.txt")
            late_frequency(waves["time"], waves["vd"])
            last = waves["time"] >= waves["time"][-1] - TAIL
            margin = min(least_margin(waves["v(xcore.tail)"][last], waves[f"vdsat{k}"][last])
                         for k in range(len(vdsat)))

            # logic supply ripple, against the same run without it
            edges = []
            for amplitude in (RIPPLE_V, 0.0):
                name = bench.name("vco_ripple")
                control = ["save tank_p tank_n", f"tran {STEP} {RIPPLE_STOP} 0 {STEP}",
                           "let vd = v(tank_p) - v(tank_n)", write_vectors(f"{name}.txt", ["vd"])]
                circuit = netlist(bench.vcc, vdd, ripple=(band_8g, corner.code, amplitude))
                waves = core_op.simulate(name, circuit + kick(), "\n".join(control)).waves(f"{name}.txt")
                edges += [waves["time"], waves["vd"]]
            sideband = fm_sideband_dbc(*edges, RIPPLE_HZ, RIPPLE_STOP - RIPPLE_FIT, RIPPLE_STOP)
            return safe, swing_band, margin, margin_band, sideband

        extras_job = pool.submit(extras)
        end_job.result()

        # drift: codes and band chosen at one end, oscillator at the other
        def drift(choose, chosen, run_at):
            bands = bands_in_use(chosen)
            targets = decision_targets(chosen)
            while True:
                missing = []
                for band in bands:
                    known = {v: run.freq for (b, c, v), run in run_at.runs.items()
                             if b == band and c == choose.code and np.any(np.isclose(v, VCTRL))}
                    near = [target for target, lower, upper in targets if band in (lower, upper)]
                    missing += [Run(band, choose.code, v) for v in lock_drives(known, near)]
                if not missing:
                    break
                bench.run(run_at, missing, "vco_drift")
            return drift_room(chosen, {band: run_at.curve(band, choose.code, VCTRL) for band in bands})

        # the bands are chosen before either way runs, as the drift runs at the preset vctrl add to the tables
        cold_hot_job = pool.submit(drift, cold, cold.preset(cold.code), hot)
        hot_cold_job = pool.submit(drift, hot, hot.preset(hot.code), cold)
        cold_hot, hot_cold = cold_hot_job.result(), hot_cold_job.result()
        safe, swing_band, margin, margin_band, sideband = extras_job.result()

    # gain around the lock points
    points = [run for (band, code, _), run in corner.runs.items() if band == band_8g and code == corner.code]
    drives = np.array([run.vctrl for run in points])
    vctrl = np.array([run.vctrl_mean for run in points])
    freq = np.array([run.freq for run in points])
    kvco_at = [kvco(vctrl, freq, drives, at) for at in KVCO_AT]

    # stress at the calibrated code
    stress = {}
    for group, devices in (("bank", BANK_DEVICES), ("varactor", VARACTOR_DEVICES), ("dac", DAC_DEVICES)):
        worst = 0.0
        for band, v in stress_points:
            run = corner.runs[band, corner.code, v]
            last = run.waves["time"] >= run.waves["time"][-1] - TAIL
            waves = {node: run.waves[f"v({name})"][last] for node, name in zip(probes, probe_names)}
            waves["vctrl"] = run.waves["vctrl"][last]
            worst = max(worst, worst_stress(waves, devices)[0])
        stress[group] = worst

    for at, value in zip(KVCO_AT, kvco_at):
        print(f"kvco_mhz_v_{round(at * 100):03d} = {value / 1e6:.1f}")
    print(f"kvco_spread_pct = {spread_pct(kvco_at):.2f}")
    print(f"vctrl_8g_v = {lock_vctrl(vctrl, freq, TARGET_HZ):.4f}")
    print(f"cal_band = {corner.cal_band}")
    print(f"cal_code = {corner.code}")
    print(f"swing_cal_mv = {corner.cal_swing * 1e3:.1f}")
    print(f"core_ma = {corner.cal_current * 1e3:.3f}")
    print(f"swing_safe_mv = {max(run.swing for run in safe) * 1e3:.1f}")
    print(f"swing_safe_band = {swing_band}")
    print(f"safe_shift_mhz = {(corner.runs[band_8g, corner.code, PRESET].freq - safe[0].freq) / 1e6:.2f}")
    print(f"drift runs at {' and '.join(f'{where.temp:g} C' for where in ends)} set by option temp, "
          "with the corner's process and supplies")
    print(f"cal_code_cold = {cold.code}")
    print(f"cal_code_hot = {hot.code}")
    print(f"drift_room_cold_hot_mv = {cold_hot[0] * 1e3:.1f}")
    print(f"drift_room_cold_hot_band = {cold_hot[1]}")
    print(f"drift_room_hot_cold_mv = {hot_cold[0] * 1e3:.1f}")
    print(f"drift_room_hot_cold_band = {hot_cold[1]}")
    print(f"drift_room_mv = {min(cold_hot[0], hot_cold[0]) * 1e3:.1f}")
    print(f"dac_margin_mv = {margin * 1e3:.1f}")
    print(f"dac_margin_band = {margin_band}")
    print(f"stress_bank_v = {stress['bank']:.3f}")
    print(f"stress_varactor_v = {stress['varactor']:.3f}")
    print(f"stress_dac_v = {stress['dac']:.3f}")
    print(f"stress_v = {max(stress.values()):.3f}")
    print(f"sideband_dbc = {sideband:.1f}")
    print("sideband_dbc is the narrowband FM of the phase modulation that the ripple adds, amplitude modulation left out")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime):.1f}")


def bench_dir():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError) as error:
        sys.exit(f"vco: {error}")
