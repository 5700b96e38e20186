import re
from pathlib import Path

import numpy as np

from core_op import SAVED_NODE, saved_nodeset
from measure import MeasureError, average, check_waveform, crossings
from spice import corner_value, environment, simulate, write_vectors

CODES = range(16)
BITS = 4
NOMINAL_CODE = 6
NOMINAL_ICP = 250e-6
LEVELS = (0.4, 0.5, 0.6, 0.7, 0.8)
MIDDLE = LEVELS.index(0.6)
PRESET_STEPS = ((0.1e-6, 0.8), (1.6e-6, 0.6), (3.1e-6, 0.4))
PRESET_STOP = 4.6e-6
SETTLE_BAND = 5e-3
RELEASE_CODES = (0, NOMINAL_CODE, 15)
RELEASE_AT = 26.5e-9
RELEASE_STOP = 104e-9
RELEASE_SHARE = 0.05
RELEASE_CHECK = 20e-9
PERIOD = 4e-9
PULSE_START = 1e-9
PULSE_WIDTH = 0.5e-9
EDGE = 50e-12
LOGIC_EDGE = 100e-12
SETTLED_PULSES = 4
ONE_SIDED_LEVELS = (0.4, 0.6, 0.8)
ONE_SIDED_START = 2e-9
ONE_SIDED_GAP = 0.5e-9
# width and count of each train, the last one watching the recovery
ONE_SIDED_TRAINS = ((0.5e-9, 1), (2e-9, 2), (4e-9, 3), (0.5e-9, 3))
ONE_SIDED_STEP = 200e-12
HOLD_OFFSET = 0.15
# drain currents of the hold stage's output devices, as the kit's subcircuits name them
HOLD_DEVICES = ("@n.xpump0.xmhpo.nsg13_lv_pmos[ids]", "@n.xpump0.xmhno.nsg13_lv_nmos[ids]")
# inner nodes of the pump that follow its code bits
CODE_NODE = re.compile(r"\.(icp\d+b|gate\d+|dn\d+_x|rd\d+_x)$")

SUPPLIES = """
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vbandgap bandgap 0 0.6
"""

# iref as bias makes it, the bandgap voltage over an rppd
REFERENCE = """
vsense{n} bandgap sense{n} 0
xrref{n} sense{n} 0 0 rppd w=1u l=116.5u
firef{n} vcc iref{n} vsense{n} 1
"""

# logic from cells of about 1 kOhm
DRIVE = """
v{net}{n} {net}_drive{n} 0 {level}
r{net}{n} {net}_drive{n} {net}{n} 1k
"""

# comp is tied down only by the rppd of the miller zero, which can look open on the first iteration
# of an operating point (seen at ss_hot and at ff 105 C); 1 TOhm on every node avoids the singular
# matrix and adds under 1 pA anywhere
SHUNT = "option rshunt=1e12"

PUMP = "xpump{n} up{n} upb{n} dn{n} dnb{n} cp{n} preset{n} vpre{n} icp0{n} icp1{n} icp2{n} icp3{n} iref{n} vdd 0 pump\n"
FILTER = "xfilter{n} cp{n} vctrl{n} 0 loop_filter\n"


def logic(value, vdd):
    return f"{vdd if value else 0:g}"


def pulse(vdd, high):
    low, top = (0, vdd) if high else (vdd, 0)
    width = PULSE_WIDTH - EDGE
    return f"pulse({low:g} {top:g} {PULSE_START:g} {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})"


def drives(n, vdd, up, dn, code, preset="0", pulsed=False):
    levels = {}
    for net, active in (("up", up), ("dn", dn)):
        if active and pulsed:
            levels[net], levels[f"{net}b"] = pulse(vdd, True), pulse(vdd, False)
        else:
            levels[net], levels[f"{net}b"] = logic(active, vdd), logic(not active, vdd)
    levels.update({f"icp{bit}": logic(code >> bit & 1, vdd) for bit in range(BITS)})
    levels["preset"] = preset
    return drive_lines(n, levels)


def drive_lines(n, levels):
    return "".join(DRIVE.format(net=net, n=n, level=level) for net, level in levels.items())


def pump_cell(n, vdd, up, dn, code, vpre, preset="0", pulsed=False):
    return (
        REFERENCE.format(n=n)
        + drives(n, vdd, up, dn, code, preset, pulsed)
        + f"vpre{n} vpre_source{n} 0 {vpre}\nrpre{n} vpre_source{n} vpre{n} 5k\n"
        + PUMP.format(n=n)
        + FILTER.format(n=n)
    )


def one_sided_pulses(start=ONE_SIDED_START):
    """Rise, width and charge window of every pulse of the one-sided trains."""
    pulses = []
    rise = start
    for width, count in ONE_SIDED_TRAINS:
        # a 4 ns pulse keeps a gap after it so that its charge can be told from the next one's
        period = max(PERIOD, width + ONE_SIDED_GAP)
        for _ in range(count):
            first = rise - ONE_SIDED_GAP / 2
            pulses.append((rise, width, first, first + period))
            rise += period
    return pulses


def one_sided_wave(pulses, low, high):
    points = [f"0 {low:g}"]
    for rise, width, _, _ in pulses:
        points += [f"{rise:.6g} {low:g}", f"{rise + EDGE:.6g} {high:g}",
                   f"{rise + width:.6g} {high:g}", f"{rise + width + EDGE:.6g} {low:g}"]
    return f"pwl({' '.join(points)})"


def one_sided_cell(n, vdd, side, code, vctrl, pulses):
    levels = {net: logic(0, vdd) for net in ("up", "dn")}
    levels.update({f"{net}b": logic(1, vdd) for net in ("up", "dn")})
    levels[side] = one_sided_wave(pulses, 0, vdd)
    levels[f"{side}b"] = one_sided_wave(pulses, vdd, 0)
    levels.update({f"icp{bit}": logic(code >> bit & 1, vdd) for bit in range(BITS)})
    levels["preset"] = "0"
    return (
        REFERENCE.format(n=n)
        + drive_lines(n, levels)
        + f"vpre{n} vpre{n} 0 {vctrl}\n"
        + PUMP.format(n=n)
        + f"vcp{n} cp{n} 0 {vctrl}\n"
    )


def pulse_currents(time, current, pulses):
    """Charge in each pulse's window over the pulse's width."""
    time, current = check_waveform(time, current)
    currents = []
    for _, width, first, last in pulses:
        if width <= 0:
            raise MeasureError("a pulse width is not positive")
        currents.append(average(time, current, first, last) * (last - first) / width)
    return np.array(currents)


def one_sided_pct(currents):
    """Largest departure of a pulse's current from the first, short pulse's, in percent."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise MeasureError("fewer than two pulses")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("a pulse current is not finite")
    if currents[0] == 0:
        raise MeasureError("the short pulse carries no charge")
    return float(np.max(np.abs(currents / currents[0] - 1)) * 100)


def drive_ratio(source, sink, top):
    """The weaker of the stage's source and sink currents over the top code's current."""
    source = np.asarray(source, dtype=float)
    sink = np.asarray(sink, dtype=float)
    if source.size == 0 or source.shape != sink.shape:
        raise MeasureError("source and sink currents differ in shape or are empty")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(sink)) and np.isfinite(top)) or top <= 0:
        raise MeasureError("a drive current is not finite or the top code's current is not positive")
    # sourcing is current into idle, sinking current out of it
    if np.any(source <= 0) or np.any(sink >= 0):
        raise MeasureError("the stage drives idle the wrong way")
    return float(min(np.min(source), np.min(-sink)) / top)


def one_sided_circuit(vdd, pulses):
    """A cell a side and level, at the nominal code until code_lines alter it."""
    cells, names = [], []
    for side in ("up", "dn"):
        for level in ONE_SIDED_LEVELS:
            n = f"{side}v{round(level * 10)}"
            names.append(n)
            cells.append(one_sided_cell(n, vdd, side, NOMINAL_CODE, level, pulses))
    return "".join(cells), names


def code_lines(names, code, vdd):
    """Alter lines that set the code bits of the named cells."""
    return [f"alter vicp{bit}{n} dc={logic(code >> bit & 1, vdd)}" for n in names for bit in range(BITS)]


def held_nodes(text):
    """Nodes of wrnodev's text that get no guess: those outside the pumps, which sources set, and those
    that the code bits set."""
    nodes = [match.group(1) for match in map(SAVED_NODE.match, map(str.strip, text.splitlines())) if match]
    return {node for node in nodes if not node.startswith("xpump") or CODE_NODE.search(node)}


def coded_name(n, code):
    """The cell name n with its code, as the one-sided figures name it: up, code, level."""
    match = re.fullmatch(r"(up|dn)(v\d)", n)
    if not match:
        raise MeasureError(f"{n} is not a one-sided cell")
    return f"{match.group(1)}{code}{match.group(2)}"


def drive_control():
    lines = [SHUNT, f"save {' '.join(HOLD_DEVICES)}"]
    for index, level in enumerate(ONE_SIDED_LEVELS):
        lines += [
            f"alter vcp dc={level}",
            f"dc vhold {level - HOLD_OFFSET:.3f} {level + HOLD_OFFSET + 1e-3:.3f} {2 * HOLD_OFFSET:.3f}",
            f"let point = {HOLD_DEVICES[0]}[0]",
            f"echo hold_source_v{index} = $&point",
            f"let point = {HOLD_DEVICES[1]}[1]",
            f"echo hold_sink_v{index} = $&point",
        ]
    return "\n".join(lines)


def top_code_cell(supplies):
    """One pump at the top code, switches off, cp held at 0.6 V."""
    return supplies + pump_cell("0", corner_value("vdd"), 0, 0, CODES[-1], 0.6) + "vcp cp0 0 0.6\n"


def hold_drive(supplies):
    """Source and sink currents of the idle hold stage forced either side of cp at the top code, at each
    one-sided level, and the run's CPU seconds."""
    drive = simulate("pump_drive", top_code_cell(supplies) + "vhold xpump0.idle 0 0.6\n", drive_control())
    source = [drive[f"hold_source_v{index}"] for index in range(len(ONE_SIDED_LEVELS))]
    sink = [-drive[f"hold_sink_v{index}"] for index in range(len(ONE_SIDED_LEVELS))]
    return source, sink, drive.cpu_s


def top_code_current(supplies):
    """Mean of the up and down currents at the top code with cp at 0.6 V, and the run's CPU seconds."""
    vdd = corner_value("vdd")
    control = [SHUNT]
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        control += steering(up, dn, vdd) + ["op", "let point = i(vcp)", f"echo top_{name} = $&point"]
    run = simulate("pump_top_code", top_code_cell(supplies), "\n".join(control))
    return (run["top_up"] - run["top_dn"]) / 2, run.cpu_s


def idle_drive_ratio():
    """drive_ratio of the hold stage against the top code's current at the corner, and the CPU seconds."""
    supplies = SUPPLIES.format(vdd=f"{corner_value('vdd'):g}", vcc=f"{corner_value('vcc'):g}")
    top, top_cpu = top_code_current(supplies)
    source, sink, drive_cpu = hold_drive(supplies)
    return drive_ratio(source, sink, top), top_cpu + drive_cpu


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


def code_table(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 3:
        raise MeasureError("fewer than three codes")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("a code current is not positive")
    step = (currents[-1] - currents[0]) / (currents.size - 1)
    if step <= 0:
        raise MeasureError("the last code gives no more current than the first")
    return currents, step


def linearity_steps(currents):
    """Largest distance from the line through the end codes, in steps of that line."""
    currents, step = code_table(currents)
    line = currents[0] + step * np.arange(currents.size)
    return float(np.max(np.abs(currents - line)) / step)


def step_error_steps(currents):
    """Largest difference of one code step from the mean step, in mean steps."""
    currents, step = code_table(currents)
    return float(np.max(np.abs(np.diff(currents) - step)) / step)


def settle_time(time, values, start, stop, band):
    """Time after start until values stay within band of their value at stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time and values are garbled")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("time or values are not finite")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("settling window lies outside the waveform")
    final = np.interp(stop, time, values)
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(np.abs(values[inside] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    index = np.nonzero(inside)[0][outside[-1]]
    if index + 1 >= time.size or time[index + 1] > stop:
        raise MeasureError("values never settle within the band")
    # interpolate the last exit from the band
    before, after = values[index] - final, values[index + 1] - final
    edge = band if before > 0 else -band
    crossing = time[index] + (edge - before) * (time[index + 1] - time[index]) / (after - before)
    return float(max(crossing, start) - start)


def pulse_charges(time, current, first, period, stop):
    """Start and charge of every whole period from first up to stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if period <= 0:
        raise MeasureError("the period is not positive")
    count = int(np.floor((stop - first) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period before stop")
    starts = first + period * np.arange(count)
    # the last period may overrun stop by a rounding error
    ends = np.minimum(starts + period, stop)
    charges = np.array([average(time, current, start, end) * (end - start) for start, end in zip(starts, ends)])
    return starts, charges


def release_time(time, current, release, first, period, stop, share, settled=SETTLED_PULSES):
    """Time from release to the end of the last period whose charge is off by more than share.

    The settled charge is the mean of the last settled periods before stop."""
    starts, charges = pulse_charges(time, current, first, period, stop)
    if starts.size <= settled:
        raise MeasureError("too few periods to judge settling")
    if not starts[0] <= release < starts[-settled]:
        raise MeasureError("release lies outside the judged periods")
    final = np.mean(charges[-settled:])
    if final == 0 or not np.isfinite(final):
        raise MeasureError("the settled charge is zero")
    off = (starts >= release) & (np.abs(charges / final - 1) > share)
    if not off.any():
        return 0.0
    last = np.nonzero(off)[0][-1]
    if last >= starts.size - settled:
        raise MeasureError("the charges never settle within the share")
    return float(starts[last] + period - release)


def filter_r1(netlist):
    """The loop filter's R1 instance line, renamed for the bench."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+loop_filter\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasureError("no loop_filter subcircuit in the netlist")
    line = re.search(r"^xr1\s+\S+\s+\S+\s+\S+\s+(rppd\s+[^;\n]*)", body.group(0), re.IGNORECASE | re.MULTILINE)
    if not line:
        raise MeasureError("no rppd R1 in loop_filter")
    return f"xr1copy r1_top 0 0 {line.group(1).strip()}\nvr1 r1_top 0 1\n"


def steering(up, dn, vdd):
    """Alter lines that set the first pump's up and down switches."""
    return [
        f"alter vup0 dc={logic(up, vdd)}",
        f"alter vupb0 dc={logic(not up, vdd)}",
        f"alter vdn0 dc={logic(dn, vdd)}",
        f"alter vdnb0 dc={logic(not dn, vdd)}",
    ]


def static_control(vdd):
    lines = [SHUNT]
    for code in CODES:
        for bit in range(BITS):
            lines.append(f"alter vicp{bit}0 dc={logic(code >> bit & 1, vdd)}")
        for name, up, dn in (("up", 1, 0), ("dn", 0, 1), ("off", 0, 0)):
            if name == "off" and code != NOMINAL_CODE:
                continue
            lines += steering(up, dn, vdd) + [
                f"dc vcp {LEVELS[0]} {LEVELS[-1] + 1e-3} 0.1",
                "let pumped = i(vcp)",
                "let drawn = -i(vdd)",
            ]
            for index in range(len(LEVELS)):
                lines += [f"let point = pumped[{index}]", f"echo {name}_c{code}_v{index} = $&point"]
            if name == "off":
                for index in range(len(LEVELS)):
                    lines += [f"let point = drawn[{index}]", f"echo supply_v{index} = $&point"]
                lines += ["let point = i(vsense0)[0]", "echo iref_a = $&point"]
                lines += ["let point = -i(vr1)[0]", "echo r1_current_a = $&point"]
    return "\n".join(lines)


def series(result, name, code):
    return np.array([result[f"{name}_c{code}_v{index}"] for index in range(len(LEVELS))])


def release_circuit(vdd):
    # one pump pulses up and one down, at each code, into cp held at 0.6 V beside the filter
    preset = f"pwl(0 {vdd:g} {RELEASE_AT:.6g} {vdd:g} {RELEASE_AT + LOGIC_EDGE:.6g} 0)"
    cells = []
    names = []
    for code in RELEASE_CODES:
        for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            n = f"{name}{code}"
            names.append(n)
            cells.append(pump_cell(n, vdd, up, dn, code, 0.6, preset, pulsed=True) + f"vcp{n} cp{n} 0 0.6\n")
    return "".join(cells), names


def one_sided_deviations(supplies, vdd):
    """one_sided_pct of every cell at every code, keyed by coded_name, and the CPU seconds."""
    pulses = one_sided_pulses()
    cells, names = one_sided_circuit(vdd, pulses)
    vectors = [f"i(vcp{n})" for n in names]

    # each operating point on its own goes through about 500 iterations of gmin stepping. Started from the
    # nominal code's, less the nodes that the bits set, it converges in under 20.
    start = simulate("pump_one_sided_op", supplies + cells, f"{SHUNT}\nop\nwrnodev pump_one_sided_op.ic")
    text = (start.workdir / "pump_one_sided_op.ic").read_text()
    guesses = saved_nodeset(text, held=held_nodes(text))

    # every code in one run, its bits altered in turn
    control = [SHUNT, "save " + " ".join(vectors)]
    for code in CODES:
        control += code_lines(names, code, vdd)
        control += [f"tran {ONE_SIDED_STEP:g} {pulses[-1][3] + PERIOD / 8:.6g}",
                    write_vectors(f"pump_one_sided{code}.txt", vectors)]
    trains = simulate("pump_one_sided", supplies + cells + guesses + "\n", "\n".join(control))
    deviation = {}
    for code in CODES:
        waves = trains.waves(f"pump_one_sided{code}.txt")
        for n in names:
            deviation[coded_name(n, code)] = one_sided_pct(pulse_currents(waves["time"], waves[f"i(vcp{n})"], pulses))
    return deviation, start.cpu_s + trains.cpu_s


def main():
    vdd = corner_value("vdd")
    vcc = corner_value("vcc")
    supplies = SUPPLIES.format(vdd=f"{vdd:g}", vcc=f"{vcc:g}")
    netlist = environment()["netlist"]

    # currents at every code and level
    circuit = supplies + pump_cell("0", vdd, 0, 0, NOMINAL_CODE, 0.6) + "vcp cp0 0 0.6\n" + filter_r1(netlist)
    static = simulate("pump_static", circuit, static_control(vdd))
    up = np.array([series(static, "up", code) for code in CODES])
    dn = -np.array([series(static, "dn", code) for code in CODES])
    middle = (up[:, MIDDLE] + dn[:, MIDDLE]) / 2
    leakage = series(static, "off", NOMINAL_CODE)
    supply = static[f"supply_v{MIDDLE}"] - up[NOMINAL_CODE, MIDDLE]
    r1 = 1 / static["r1_current_a"]
    mismatch = [mismatch_pct(up[code], dn[code]) for code in CODES]
    linearity = max(linearity_steps(table[:, index]) for table in (up, dn) for index in range(len(LEVELS)))
    step_error = max(step_error_steps(table[:, index]) for table in (up, dn) for index in range(len(LEVELS)))

    # preset steps into the filter
    points = []
    previous = 0.4
    for time, level in PRESET_STEPS:
        points += [f"{time:.4g} {previous:g}", f"{time + 50e-12:.6g} {level:g}"]
        previous = level
    vpre = f"pwl(0 0.4 {' '.join(points)})"
    circuit = supplies + pump_cell("0", vdd, 0, 0, NOMINAL_CODE, vpre, f"{vdd:g}")
    control = f"{SHUNT}\ntran 1n {PRESET_STOP:g}\n" + write_vectors("pump_preset.txt", ["v(vctrl0)", "v(vpre0)"])
    preset = simulate("pump_preset", circuit, control)
    waves = preset.waves("pump_preset.txt")
    time, vctrl, vpre = waves["time"], waves["v(vctrl0)"], waves["v(vpre0)"]
    errors, settling = [], []
    ends = [start for start, _ in PRESET_STEPS[1:]] + [PRESET_STOP]
    for (start, _), stop in zip(PRESET_STEPS, ends):
        end = stop - 2e-9
        errors.append(abs(np.interp(end, time, vctrl) - np.interp(end, time, vpre)))
        settling.append(settle_time(time, vctrl, start, end, SETTLE_BAND))

    # preset released between pulses
    cells, names = release_circuit(vdd)
    vectors = [f"v(preset{names[0]})"] + [f"i(vcp{n})" for n in names]
    control = f"{SHUNT}\ntran 20p {RELEASE_STOP:g}\n" + write_vectors("pump_release.txt", vectors)
    release = simulate("pump_release", supplies + cells, control)
    waves = release.waves("pump_release.txt")
    time = waves["time"]
    falls = crossings(time, waves[vectors[0]], vdd / 2, "fall")
    if falls.size != 1:
        raise MeasureError(f"preset falls {falls.size} times in the release run")
    released = falls[0]
    release_ns, release_error = 0.0, 0.0
    for vector in vectors[1:]:
        current = waves[vector]
        release_ns = max(release_ns, release_time(time, current, released, 0, PERIOD, RELEASE_STOP, RELEASE_SHARE) * 1e9)
        starts, charges = pulse_charges(time, current, 0, PERIOD, RELEASE_STOP)
        check = np.searchsorted(starts, released + RELEASE_CHECK)
        error = abs(charges[check] / np.mean(charges[-SETTLED_PULSES:]) - 1) * 100
        release_error = max(release_error, error)

    # one-sided trains
    deviation, one_sided_cpu = one_sided_deviations(supplies, vdd)
    worst = max(deviation, key=deviation.get)

    source, sink, drive_cpu = hold_drive(supplies)
    drive_ratio_top = drive_ratio(source, sink, middle[CODES[-1]])

    for code in CODES:
        print(f"icp_ua_code{code} = {middle[code] * 1e6:.2f}")
    print(f"icp_nominal_ua = {middle[NOMINAL_CODE] * 1e6:.2f}")
    print(f"icp_nominal_error_pct = {(middle[NOMINAL_CODE] / NOMINAL_ICP - 1) * 100:.2f}")
    print(f"icp_r1_v = {middle[NOMINAL_CODE] * r1:.4f}")
    print(f"linearity_steps = {linearity:.3f}")
    print(f"step_error_steps = {step_error:.3f}")
    for code in (0, NOMINAL_CODE, 15):
        print(f"mismatch_code{code}_pct = {mismatch[code]:.3f}")
    print(f"mismatch_pct = {max(mismatch):.3f}")
    print(f"preset_error_mv = {max(errors) * 1e3:.2f}")
    print(f"preset_settle_ns = {max(settling) * 1e9:.0f}")
    print(f"release_ns = {release_ns:.2f}")
    print(f"release_error_20ns_pct = {release_error:.2f}")
    print(f"leak_na = {np.max(np.abs(leakage)) * 1e9:.2f}")
    print(f"iref_ua = {static['iref_a'] * 1e6:.2f}")
    print(f"supply_ua = {supply * 1e6:.1f}")
    for side in ("up", "dn"):
        print(f"one_sided_{side}_pct = {max(value for n, value in deviation.items() if n.startswith(side)):.2f}")
    print(f"one_sided_pct = {deviation[worst]:.2f}")
    code, level = re.fullmatch(r"(?:up|dn)(\d+)v(\d)", worst).groups()
    print(f"one_sided_worst_code = {code}")
    print(f"one_sided_worst_vctrl_v = {int(level) / 10:.1f}")
    print(f"hold_source_ua = {min(source) * 1e6:.1f}")
    print(f"hold_sink_ua = {min(-value for value in sink) * 1e6:.1f}")
    print(f"idle_drive_ratio = {drive_ratio_top:.3f}")
    print(f"one_sided_cpu_s = {one_sided_cpu:.2f}")
    print(f"cpu_s = {static.cpu_s + preset.cpu_s + release.cpu_s + one_sided_cpu + drive_cpu:.2f}")


if __name__ == "__main__":
    main()
