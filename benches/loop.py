import threading
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

import core_op
import measure
import pump
from spice import SimulationError, corner_value, environment, write_vectors

ROOT = Path(__file__).resolve().parents[1]
TOP_FILE = ROOT / "analog" / "pll_top.sp"

FREF = 250e6
DIVISION = 32
PERIOD = 1 / FREF
TARGET = DIVISION * FREF
# trapezoidal steps, 50 a cycle of 32 fref. The tank runs slow by about the square of the step, 0.09 % at
# this one and 0.07 % at 2.27 ps in 12 ns whole-loop runs at tt with 1.5, 2.27 and 3.03 ps steps, so every
# fit and loop run that must agree takes the same step
STEPS_PER_CYCLE = 50
STEP = 1 / (TARGET * STEPS_PER_CYCLE)
WINDOW_CYCLES = 10
START_ERROR_LIMIT = 5e6
SEARCH_TOLERANCE = 0.5e6

# 1 MHz of starting error excites the loop's slow mode (135 ns at tt) as much as 17 ps of phase, so the runs
# that must settle start within 0.2 MHz
LOCKED_START_LIMIT = 0.2e6

# the loop has stopped moving when the mean error of the last ten cycles lies within 0.5 ps of that of
# the ten before, a quarter of the wander that the specification allows
DRIFT_LIMIT = 0.5e-12

# pump code nearest the nominal 250 uA, which the logic holds until its gain step
NOMINAL_ICP = 6

# gain step of the logic: clk_cnt counted over 8192 cycles of clk_ctl at vpre 0.4, 0.6 and 0.8 V, and icp the
# number of k in 0 to 14 with D (217 + 14 k) below 21825, D the count difference on the side of the lock point
GAIN_POINTS = (0.4, 0.6, 0.8)
VCTRL_RANGE = (0.0, 1.2)
COUNT_WINDOW = 8192
ICP_CODES = 16
ICP_BASE = 217
ICP_STEP = 14
ICP_LIMIT = 21825

# calibration, as the logic does it, with vctrl held at the preset
PRESET_VCTRL = 0.6
BANDS = 16
CODES = 32
FIRST_CODE = 16
FIRST_BANDS = (4, 11)
CALIBRATION_ROUNDS = 4
# the detector's low trip point, differential peak
TRIP_PEAK = 0.7

# oscillator runs; every frequency is taken over the same window, in which the whole loop's
# dividers are still held
TANK_KICK = 0.05
FREQUENCY_STOP = 5e-9
FREQUENCY_WINDOW = 2.5e-9
SWING_STOP = 17.5e-9
SWING_SAMPLES = (6e-9, 11.5e-9, 17e-9)
SWING_AVERAGE = 1e-9
SLOWEST_POLE = 25e-9
STILL = 0.2e-3

# settled open runs, dividers held
# the tank's start kicks the varactor bias network (vvar, its rppd string and taps), which then creeps back
# to its operating point for about a microsecond and drags the oscillator by over 1 MHz. Its quiet nets are
# preloaded so that they stand at their operating point once the start-up has passed.
VARACTOR_BIAS = "vvar"
SETTLED_STOP = 20e-9
SETTLED_WINDOW = 4e-9
QUIET = 10e-3
HANDOVER_TOLERANCE = 0.5e-3
SETTLED_TRIES = 5
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")

# settled phase: short runs of the pfd, pump, filter and feedback tspc_div4 in the pump bench's deck at the
# loop's icp, each two cycles to settle and two to measure
STATIC_SETTLE_CYCLES = 2
STATIC_CHARGE_CYCLES = 2
STATIC_SLOPE_GUESS = 0.25e-3
STATIC_TOLERANCE = 0.5e-12
STATIC_TRIES = 4

# whole loop
RELEASE = FREQUENCY_STOP
FIRST_EDGE_WAIT = 3.5e-9
OPEN_LOOP_TRIES = 3

# ngspice runs that the whole loop bench takes at once where the next steps are known ahead. Its runs are
# the longest serial path of a sign-off; every other bench runs one at a time (Loop.side_runs), so that
# sign-off's bench runs hold about one core each and no run guessed ahead is lost
SIDE_RUNS = 2

# the singular step that an op's first Newton pass may meet (core_op.py)
OP_RETRY = core_op.SINGULAR_STEP

SUPPLIES = ("vcc", "vdd", "vss")
LOGIC_INPUTS = ("en", "pre_sel0", "pre_sel1", "preset", "band0", "band1", "band2", "band3",
                "code0", "code1", "code2", "code3", "code4", "icp0", "icp1", "icp2", "icp3")
RESETS = ("por_n", "div_rstb")
PHY_LOADS = ("wck_p", "wck_n", "i_p", "i_n", "q_p", "q_n")
LOGIC_LOADS = ("clk_ctl", "clk_cnt", "phase_ok", "swing_lo", "swing_hi")
BENCH_NETS = set(SUPPLIES) | set(LOGIC_INPUTS) | set(RESETS) | set(PHY_LOADS) | set(LOGIC_LOADS) | {
    "ref", "fb", "vctrl"}

# the oscillator runs keep the bias, tank, divider chain and filter of pll_top. The held feedback divider
# goes too: without it an oscillator run at tt took 8 % less CPU with the tank's crossings within 0.001 fs
OSCILLATOR_DROPS = ("xpfd", "xpump", "xfbdiv", "xcntdiv", "xctldiv", "xlo", "xhi")
FILTER_NODES = ("xtop.cp", "xtop.xfilter.zero", "vctrl")
DETECTOR = {"pk": "xtop.pk", "th_lo": "xtop.th_lo", "hold": "xtop.xtank.xpeak.hold"}
TANK = ("xtop.tank_p", "xtop.tank_n")

# 0 V source between the pump output and the filter in metered_top
METER = "v.xtop.v_meter_cp#branch"


class NetlistError(ValueError):
    pass


class LoopError(RuntimeError):
    pass


# netlist text

def joined_lines(text):
    """Element and dot lines of a SPICE text, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(path, name, parameters=True):
    """Ports and element lines of one subcircuit; with parameters false, one that takes parameters fails."""
    lines = joined_lines(Path(path).read_text())
    for start, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
            break
    else:
        raise NetlistError(f"no subcircuit {name} in {Path(path).name}")
    ports = [token for token in lines[start].split()[2:] if "=" not in token]
    if not parameters and len(ports) < len(lines[start].split()) - 2:
        raise NetlistError(f"{name} takes parameters")
    elements = []
    for line in lines[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            return ports, elements
        if keyword == ".subckt":
            raise NetlistError(f"{name}: a subcircuit inside the subcircuit")
        elements.append(line)
    raise NetlistError(f"subcircuit {name} has no .ends")


def element_name(line):
    return line.split()[0].lower()


def element_nets(line):
    tokens = [token for token in line.split() if "=" not in token]
    kind = tokens[0][0].lower()
    if kind == "x" and len(tokens) >= 3:
        return tokens[1:-1]
    if kind in "rclvi" and len(tokens) >= 4:
        return tokens[1:3]
    raise NetlistError(f"cannot read the nets of '{line}'")


def rewired(line, mapping):
    tokens = line.split()
    count = len(element_nets(line))
    return " ".join([tokens[0]] + [mapping.get(net, net) for net in tokens[1:count + 1]] + tokens[count + 1:])


def derived_subckt(path, name, new_name, drop=(), rewire=None, extra=(), supplies=SUPPLIES):
    """A copy of subcircuit name with instances dropped or rewired and lines added.

    A net that a dropped instance shared with what is left gets 1 GOhm to the ground port, so that
    no node is left without a DC path."""
    ports, elements = read_subckt(path, name)
    names = [element_name(line) for line in elements]
    rewire = {key.lower(): value for key, value in (rewire or {}).items()}
    unknown = sorted(({item.lower() for item in drop} | set(rewire)) - set(names))
    if unknown:
        raise NetlistError(f"{name} holds no instance {', '.join(unknown)}")
    if supplies[-1] not in ports:
        raise NetlistError(f"{name} has no ground port {supplies[-1]}")

    dropped = [line for line in elements if element_name(line) in {item.lower() for item in drop}]
    kept = [rewired(line, rewire.get(element_name(line), {})) for line in elements if line not in dropped]
    used = set(ports)
    for line in kept + list(extra):
        if not line.startswith("."):
            used.update(element_nets(line))
    orphans = sorted({net for line in dropped for net in element_nets(line)} & used - set(supplies))
    ties = [f"r_tie_{net} {net} {supplies[-1]} 1g" for net in orphans]
    return "\n".join([f".subckt {new_name} {' '.join(ports)}", *kept, *extra, *ties, f".ends {new_name}"])


def inlined(path, name, instances):
    """Element lines of subcircuit name with the given instances replaced by their own elements."""
    ports, elements = read_subckt(path, name)
    top_nets = set(ports)
    for line in elements:
        if not line.startswith("."):
            top_nets.update(element_nets(line))
    wanted = {instance.lower() for instance in instances}
    found = set()
    flat = []
    for line in elements:
        if element_name(line) not in wanted:
            flat.append(line)
            continue
        found.add(element_name(line))
        if any("=" in token for token in line.split()):
            raise NetlistError(f"{element_name(line)} passes parameters, which are not inlined")
        nets = element_nets(line)
        child = line.split()[len(nets) + 1]
        child_ports, child_elements = read_subckt(path, child, parameters=False)
        if len(child_ports) != len(nets):
            raise NetlistError(f"{element_name(line)} connects {len(nets)} nets to {len(child_ports)} ports")
        mapping = dict(zip(child_ports, nets))
        for child_line in child_elements:
            if child_line.startswith("."):
                raise NetlistError(f"{child} holds {child_line.split()[0]}, which is not inlined")
            inner = set(element_nets(child_line)) - set(child_ports)
            clash = inner & top_nets
            if clash:
                raise NetlistError(f"net {', '.join(sorted(clash))} of {child} is also a net of {name}")
            flat.append(rewired(child_line, mapping))
    missing = sorted(wanted - found)
    if missing:
        raise NetlistError(f"{name} holds no instance {', '.join(missing)}")
    return ports, flat


def subckt_table(paths):
    """Every subcircuit of the given files by lower-case name, as (ports, element lines)."""
    table = {}
    for path in paths:
        lines = joined_lines(Path(path).read_text())
        for start, line in enumerate(lines):
            tokens = line.split()
            if tokens[0].lower() != ".subckt":
                continue
            if len(tokens) < 2:
                raise NetlistError(f"{Path(path).name}: .subckt without a name")
            name = tokens[1].lower()
            if name not in table:
                table[name] = read_subckt(path, name)
    return table


def flat_elements(table, name, prefix="", mapping=None):
    """(instance path, model, nets) of every leaf element below subcircuit name, nets named as ngspice
    names them: a port takes its parent's net, an inner net gets the instance path."""
    ports, elements = table[name.lower()]
    mapping = mapping or {}

    def net_name(net):
        if net in mapping:
            return mapping[net]
        return net if net == "0" else f"{prefix}{net}"

    flat = []
    for line in elements:
        if line.startswith("."):
            continue
        nets = element_nets(line)
        tokens = [token for token in line.split() if "=" not in token]
        model = tokens[len(nets) + 1].lower() if len(tokens) > len(nets) + 1 else tokens[0][0].lower()
        names = [net_name(net) for net in nets]
        if tokens[0][0].lower() == "x" and model in table:
            child_ports, _ = table[model]
            if len(child_ports) != len(names):
                raise NetlistError(f"{element_name(line)} connects {len(names)} nets to {len(child_ports)} ports")
            flat += flat_elements(table, model, f"{prefix}{element_name(line)}.", dict(zip(child_ports, names)))
        else:
            flat.append((f"{prefix}{element_name(line)}", model, names))
    return flat


def resistor_network(flat, start, stops):
    """Nets reached from start through resistors only, stops not entered."""
    reached = {start}
    frontier = [start]
    while frontier:
        net = frontier.pop()
        for instance, model, nets in flat:
            resistor = model in RESISTOR_MODELS or instance.rsplit(".", 1)[-1].startswith("r")
            if not resistor or net not in nets[:2]:
                continue
            for other in nets[:2]:
                if other not in reached and other not in stops:
                    reached.add(other)
                    frontier.append(other)
    return sorted(reached)


def handover_levels(waves, nets, preload, rest, stop, width=SETTLED_WINDOW, quiet=QUIET):
    """Next preload of each net from a settled open run: the preload less the distance of the net's
    mean over the last width before stop from its operating point (rest). Nets that ripple by more than
    quiet in that window are left out. Also returns the largest distance."""
    time = waves["time"]
    start = stop - width
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError("the handover window lies outside the run")
    late = (time >= start) & (time <= stop)
    levels = {}
    worst = 0.0
    for net in nets:
        values = waves[f"v({net})"]
        time, values = measure.check_waveform(time, values)
        if np.ptp(values[late]) > quiet:
            continue
        if net not in rest:
            raise measure.MeasureError(f"no operating point of {net}")
        distance = measure.average(time, values, start, stop) - rest[net]
        levels[net] = preload.get(net, rest[net]) - distance
        worst = max(worst, abs(distance))
    return levels, worst


# calibration by the logic's rules

def record_band(measured, band, value):
    """Adds band's frequency value to measured, a dict by band, once it is a frequency and frequency still
    rises with band."""
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"band {band}: frequency {value} is not a frequency")
    measured[band] = value
    order = sorted(measured)
    if np.any(np.diff([measured[b] for b in order]) <= 0):
        raise measure.MeasureError("frequency does not rise with the band")


def band_bracket(measured, target, bands=BANDS):
    """The band search's end where the measured bands settle it (the top or bottom band where every band
    measured lies on one side of the target, or the nearer of two adjacent bands across it, the lower on a
    tie), else None; and the measured bands just below and above the target, -1 and bands where none is."""
    below = [b for b in measured if measured[b] <= target]
    above = [b for b in measured if measured[b] > target]
    low = max(below) if below else -1
    high = min(above) if above else bands
    if not above and bands - 1 in measured:
        return bands - 1, low, high
    if not below and 0 in measured:
        return 0, low, high
    if below and above and high - low == 1:
        return (low if target - measured[low] <= measured[high] - target else high), low, high
    return None, low, high


def nearest_band(frequency_of, target, bands=BANDS, first=FIRST_BANDS, tries=BANDS, ahead=None):
    """Band whose frequency lies nearest target; the lower band on an exact tie.

    frequency_of(band) must rise with band. Each guess comes from the two measured bands nearest
    the target, with 1/f^2 taken as linear in the band (a binary-weighted bank), and the search
    stops once two adjacent bands bracket the target.

    ahead(bands), where given, is told the bands that the search is about to run: the first bands, then
    each guess, and beside a guess from two bands the band above it, which closes the bracket where
    the estimate holds."""
    measured = {}

    def frequency(band):
        if band not in measured:
            record_band(measured, band, frequency_of(band))
        return measured[band]

    if ahead:
        ahead(list(first))
    for band in first:
        frequency(band)
    for _ in range(tries):
        chosen, low, high = band_bracket(measured, target, bands)
        if chosen is not None:
            return chosen
        closing = []
        if len(measured) == 1:
            guess = low + 1 if low >= 0 else high - 1
        else:
            nearest = sorted(measured, key=lambda b: abs(measured[b] - target))[:2]
            (b0, f0), (b1, f1) = [(b, measured[b]) for b in sorted(nearest)]
            estimate = b0 + (f0 ** -2 - target ** -2) / (f0 ** -2 - f1 ** -2) * (b1 - b0)
            guess = int(np.floor(estimate))
            if guess in measured or not low < guess < high:
                guess += 1
            elif guess + 1 < high:
                closing = [guess + 1]
        guess = int(np.clip(guess, low + 1, high - 1))
        if ahead:
            ahead([guess] + closing)
        frequency(guess)
    raise measure.MeasureError("band search did not close")


def lowest_code(margin_of, codes=CODES, first=FIRST_CODE, slope=None, tries=CODES, ahead=None):
    """Lowest code whose detector margin (pk less th_lo) is not negative.

    margin_of(code) must rise with code. The second guess steps from the first by slope (V a code, or a
    function that gives it once the first code has run) where one is given, later guesses interpolate
    the two measured codes nearest a zero margin, and the search stops once a failing code sits just
    below a passing one.

    ahead(codes), where given, is told before the first run its code and the code below it, which
    ends the search where the first code is the lowest to pass."""
    measured = {}

    def margin(code):
        if code not in measured:
            value = float(margin_of(code))
            if not np.isfinite(value):
                raise measure.MeasureError(f"code {code}: margin {value} is not a number")
            measured[code] = value
            order = sorted(measured)
            if np.any(np.diff([measured[c] for c in order]) < 0):
                raise measure.MeasureError("detector margin does not rise with the code")
        return measured[code]

    if ahead:
        ahead([first, first - 1] if first > 0 else [first])
    margin(first)
    for _ in range(tries):
        failing = [c for c in measured if measured[c] < 0]
        passing = [c for c in measured if measured[c] >= 0]
        if passing and min(passing) == 0:
            return 0
        if failing and max(failing) == codes - 1:
            raise measure.MeasureError(f"no code reaches the low trip point, code {codes - 1} is "
                                       f"{-measured[codes - 1] * 1e3:.1f} mV short")
        if failing and passing and min(passing) - max(failing) == 1:
            return min(passing)
        low = max(failing) if failing else -1
        high = min(passing) if passing else codes
        if len(measured) == 1:
            slope = slope() if callable(slope) else slope
            step = -measured[first] / slope if slope and slope > 0 else (4 if measured[first] < 0 else -4)
            guess = first + (int(np.ceil(step)) if step > 0 else int(np.floor(step)))
        else:
            nearest = sorted(measured, key=lambda c: abs(measured[c]))[:2]
            (c0, m0), (c1, m1) = [(c, measured[c]) for c in sorted(nearest)]
            guess = int(np.ceil(c0 - m0 * (c1 - c0) / (m1 - m0))) if m1 != m0 else (high - 1 if passing else low + 1)
        margin(int(np.clip(guess, low + 1, high - 1)))
    raise measure.MeasureError("code search did not close")


def calibrate(frequency_of, margin_of, target=TARGET, code=FIRST_CODE, slope_of=None, rounds=CALIBRATION_ROUNDS,
              first_of=None, ahead=None):
    """Band and code by the logic's rules: the lowest code that passes the low trip point in the band,
    and the band nearest the target at that code. The band is found first, then the code, and the band
    is checked again at that code until neither moves. slope_of(band, code), where given, seeds the
    code search with a margin step a code, asked for once the first code has run, and first_of(band),
    where given, is the first code it tries.

    ahead(runs, holding), where given, is told the (band, code, swing) runs that the searches are about
    to ask for (nearest_band, lowest_code), with holding the band and code that a band check keeps
    where it keeps them, else None."""
    def told(runs, holding=None):
        if ahead:
            ahead(runs, holding)

    band = nearest_band(lambda b: frequency_of(b, code), target,
                        ahead=lambda bands: told([(b, code, False) for b in bands]))
    if first_of is not None:
        code = int(np.clip(first_of(band), 0, CODES - 1))
    for _ in range(rounds):
        slope = (lambda first=code: slope_of(band, first)) if slope_of else None
        code = lowest_code(lambda c: margin_of(band, c), first=code, slope=slope,
                           ahead=lambda codes: told([(band, c, True) for c in codes]))
        moved = nearest_band(lambda b: frequency_of(b, code), target, first=(band,),
                             ahead=lambda bands: told([(b, code, False) for b in bands], (band, code)))
        if moved == band:
            return band, code
        band = moved
    raise measure.MeasureError(f"band and code still moving after {rounds} rounds")



# gain step by the logic's rule

def gain_counts(frequency_of, fref=FREF, offset=0):
    """Counts of clk_cnt over COUNT_WINDOW cycles of clk_ctl at each of GAIN_POINTS, floored as the
    counter reads them.

    The offset is added to the 0.8 V count and taken from the 0.4 V count, so that the count difference
    moves by it whichever segment the logic uses."""
    if not np.isfinite(fref) or fref <= 0:
        raise measure.MeasureError("the reference frequency must be positive")
    counts = []
    for vctrl in GAIN_POINTS:
        frequency = float(frequency_of(vctrl))
        if not np.isfinite(frequency) or frequency <= 0:
            raise measure.MeasureError(f"{frequency} Hz at {vctrl} V is not a frequency")
        counts.append(int(np.floor(COUNT_WINDOW * frequency / (DIVISION * fref))))
    counts[0] -= offset
    counts[2] += offset
    return tuple(counts)


def icp_code(counts):
    """icp from the three gain counts: the slope below 0.6 V when 0.6 V runs fast, else above it."""
    if len(counts) != 3:
        raise measure.MeasureError("three gain counts are needed")
    low, middle, high = (int(count) for count in counts)
    difference = middle - low if middle > COUNT_WINDOW else high - middle
    if difference <= 0:
        raise measure.MeasureError(f"count difference {difference} does not rise with vctrl")
    return sum(1 for k in range(ICP_CODES - 1) if difference * (ICP_BASE + ICP_STEP * k) < ICP_LIMIT)


def gain_code(frequency_of, fref=FREF, offset=0):
    """icp that the logic's gain step chooses for the tuning curve frequency_of, and its counts."""
    counts = gain_counts(frequency_of, fref, offset)
    return icp_code(counts), counts


@dataclass
class OscillatorFit:
    """Oscillator frequency at the calibrated band and code against vctrl, from oscillator runs at
    vctrl points driven through the filter.

    frequency(vctrl) is the parabola through the three points, kvco(vctrl) its slope in Hz/V, and
    vctrl_of(frequency) the vctrl at which the parabola reaches that frequency on its rising side."""
    band: int
    code: int
    vctrl: tuple
    hertz: tuple
    coefficients: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        vctrl = np.asarray(self.vctrl, dtype=float)
        hertz = np.asarray(self.hertz, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != hertz.shape or vctrl.size != 3:
            raise measure.MeasureError("three vctrl points and three frequencies are needed")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(hertz))) or np.any(hertz <= 0):
            raise measure.MeasureError("an oscillator point is not a frequency")
        order = np.argsort(vctrl)
        vctrl, hertz = vctrl[order], hertz[order]
        if np.any(np.diff(vctrl) <= 0):
            raise measure.MeasureError("two oscillator points share a vctrl")
        if np.any(np.diff(hertz) <= 0):
            raise measure.MeasureError("frequency does not rise with vctrl")
        self.vctrl, self.hertz = tuple(vctrl), tuple(hertz)
        self.coefficients = np.polyfit(vctrl, hertz, 2)

    def frequency(self, vctrl):
        return np.polyval(self.coefficients, vctrl)

    def kvco(self, vctrl):
        return np.polyval(np.polyder(self.coefficients), vctrl)

    def vctrl_of(self, frequency, span=VCTRL_RANGE):
        roots = np.roots(self.coefficients - np.array([0.0, 0.0, frequency]))
        roots = [float(root.real) for root in roots if abs(root.imag) < 1e-9 * max(1.0, abs(root.real))]
        rising = [root for root in roots if span[0] <= root <= span[1] and self.kvco(root) > 0]
        if not rising:
            raise measure.MeasureError(f"the fit does not reach {frequency / 1e6:.1f} MHz within "
                                       f"{span[0]} to {span[1]} V")
        return min(rising, key=lambda root: abs(root - self.vctrl[1]))


def settled_level(time, values, centres, width=SWING_AVERAGE, slowest=SLOWEST_POLE, still=STILL):
    """Final value of a decaying trace from three equally spaced window means.

    Two steps of one pole give its final value (Aitken). No pole is taken slower than slowest, so a
    drift that does not slow within the window, or a trace that turns back after an early hump, goes on
    along its last step at that pole. A trace whose steps are both under still has stopped; one whose
    second step is twice the first fails."""
    time, values = measure.check_waveform(time, values)
    centres = np.asarray(centres, dtype=float)
    if centres.size != 3 or centres[1] <= centres[0] or not np.allclose(np.diff(centres), centres[1] - centres[0],
                                                                        rtol=1e-6, atol=0):
        raise measure.MeasureError("three equally spaced sample times are needed")
    means = [measure.average(time, values, centre - width / 2, centre + width / 2) for centre in centres]
    first, second = means[1] - means[0], means[2] - means[1]
    if abs(first) < still and abs(second) < still:
        return float(means[2])
    ratio = second / first if first else -np.inf
    if ratio >= 2:
        raise measure.MeasureError(f"the trace is not settling (step ratio {ratio:.2f})")
    limit = np.exp(-(centres[1] - centres[0]) / slowest)
    ratio = limit if ratio < 0 else min(ratio, limit)
    return float(means[2] + second * ratio / (1 - ratio))


def oscillator_name(band, code, vctrl):
    return f"oscillator_b{band}_c{code}_{vctrl * 1e3:.1f}mv".replace(".", "p")


def core_path(top, definitions):
    """Path of the osc_core instance in a deck whose top is pll_top or one of the definitions, directly
    or in tank_loaded, or None where the top holds no core."""
    if top == "pll_top":
        elements = read_subckt(TOP_FILE, top)[1]
    else:
        texts = [text for text in definitions if text.lower().startswith(f".subckt {top.lower()} ")]
        elements = joined_lines(texts[0]) if texts else []
    for line in elements:
        if line.startswith("."):
            continue
        tokens = line.split()
        cell = [token for token in tokens if "=" not in token][-1].lower()
        if cell in ("osc_core", "tank_loaded"):
            return f"xtop.{tokens[0].lower()}" + (".xcore" if cell == "tank_loaded" else "")
    return None


# runs side by side

def outcome(call, *arguments):
    """(value, None) of call(*arguments), or (None, error) where it raised."""
    try:
        return call(*arguments), None
    except Exception as error:
        return None, error


def side_by_side(*calls):
    """Each callable in a thread of its own at once, for runs that wait on their own ngspice: their results in
    call order once every one has ended. Where any raised, the first error in call order is raised."""
    results = [None] * len(calls)
    errors = [None] * len(calls)

    def run(index):
        try:
            results[index] = calls[index]()
        except BaseException as error:
            errors[index] = error

    threads = [threading.Thread(target=run, args=(index,)) for index in range(len(calls))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for error in errors:
        if error is not None:
            raise error
    return results


# the bench around pll_top

@dataclass
class Loop:
    band: int = 0
    code: int = 0
    icp: int = NOMINAL_ICP
    pre_sel: int = 1
    top: str = "pll_top"
    definitions: list = field(default_factory=list)
    includes: list = field(default_factory=lambda: [TOP_FILE])
    initial: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    cpu_by_kind: dict = field(default_factory=dict)
    runs: int = 0
    fallbacks: int = 0
    points: dict = field(default_factory=dict)
    rest: dict = None
    handover: dict = field(default_factory=dict)
    network: list = None
    network_rest: dict = None
    swing_runs: dict = field(default_factory=dict)
    # waves of oscillator runs fetched ahead, by (band, code, vctrl, swing), until oscillator asks for them
    spare: dict = field(default_factory=dict)
    static_runs: tuple = None
    # runs at once: 1, or SIDE_RUNS for the whole loop bench
    side_runs: int = 1
    # the counters and points of runs that go side by side (side_by_side) are changed under it
    guard: object = field(default_factory=threading.Lock, init=False, repr=False, compare=False)

    def settings(self, band=None, code=None):
        band = self.band if band is None else band
        code = self.code if code is None else code
        bits = {"en": 1, "preset": 0}
        for index in range(2):
            bits[f"pre_sel{index}"] = (self.pre_sel >> index) & 1
        for index in range(4):
            bits[f"band{index}"] = (band >> index) & 1
        for index in range(5):
            bits[f"code{index}"] = (code >> index) & 1
        for index in range(4):
            bits[f"icp{index}"] = (self.icp >> index) & 1
        return bits

    def circuit(self, top=None, definitions=None, band=None, code=None, ref_edge=None, release=RELEASE,
                initial=None):
        """The deck of one run; its solver and shunt come with each try (core_op.simulate)."""
        top = top or self.top
        ports, _ = read_subckt(TOP_FILE, "pll_top")
        unknown = sorted(set(ports) - BENCH_NETS)
        if unknown:
            raise NetlistError(f"pll_top port {', '.join(unknown)} has no place in the loop bench")
        lines = [f".include {path}" for path in self.includes]
        definitions = list(self.definitions if definitions is None else definitions)
        lines += definitions
        lines += [".option method=trap"]
        core = core_path(top, definitions)
        if core:
            lines.append(core_op.start_line(core, "xtop.vvar"))
        lines += [
            "vvdd vdd 0 {vdd}",
            "vvcc vcc 0 {vcc}",
            f"xtop {' '.join('0' if port == 'vss' else port for port in ports)} {top}",
        ]

        # logic inputs, static
        for name, bit in self.settings(band, code).items():
            level = "{vdd}" if bit else "0"
            lines += [f"v_{name} {name}_drive 0 {level}", f"r_{name} {name}_drive {name} 1k"]

        # both resets released together, or held
        for reset in RESETS:
            if release is None:
                lines.append(f"v_{reset} {reset}_drive 0 0")
            else:
                lines.append(f"v_{reset} {reset}_drive 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {{vdd}})")
            lines.append(f"r_{reset} {reset}_drive {reset} 1k")

        # reference through 50 ohm, first edge placed by the caller
        if ref_edge is None:
            lines.append("v_ref ref_drive 0 0")
        else:
            lines.append(f"v_ref ref_drive 0 pulse(0 {{vdd}} {ref_edge - 25e-12:.6e} 50p 50p "
                         f"{PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})")
        lines.append("r_ref ref_drive ref 50")

        # phy and logic loads
        lines += [f"c_phy_{net} {net} 0 150f" for net in PHY_LOADS]
        lines += [f"c_logic_{net} {net} 0 5f" for net in LOGIC_LOADS]

        initial = dict(self.initial if initial is None else initial)
        if initial:
            lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
        return "\n".join(lines)

    def spent(self, kind, cpu_s, fallbacks=0):
        with self.guard:
            self.cpu_s += cpu_s
            self.cpu_by_kind[kind] = self.cpu_by_kind.get(kind, 0.0) + cpu_s
            self.runs += 1
            self.fallbacks += fallbacks

    def side(self):
        """A copy at the same codes and starting values for runs beside this loop's own, with counters of its
        own and a copy of the points; join adds them back."""
        return replace(self, definitions=list(self.definitions), includes=list(self.includes),
                       initial=dict(self.initial), cpu_s=0.0, cpu_by_kind={}, runs=0, fallbacks=0,
                       points=dict(self.points), handover=dict(self.handover), swing_runs=dict(self.swing_runs),
                       spare={})

    def join(self, other):
        """The CPU seconds, runs, fallbacks and points of a side copy, added to this loop's."""
        with self.guard:
            self.cpu_s += other.cpu_s
            for kind, cpu_s in other.cpu_by_kind.items():
                self.cpu_by_kind[kind] = self.cpu_by_kind.get(kind, 0.0) + cpu_s
            self.runs += other.runs
            self.fallbacks += other.fallbacks
            for key, point in other.points.items():
                self.points.setdefault(key, point)

    def together(self, *calls):
        """The calls side by side (side_by_side) where this loop takes more than one run at a time, else one
        after another: their results in call order."""
        if self.side_runs > 1:
            return side_by_side(*calls)
        return [call() for call in calls]

    def transient(self, name, stop, vectors, step=STEP, kind="loop", **kwargs):
        control = "\n".join([
            "save " + " ".join(vectors),
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
            write_vectors(f"{name}.dat", vectors),
        ])
        result = core_op.simulate(name, self.circuit(**kwargs), control)
        self.spent(kind, result.cpu_s, result.fallbacks)
        return result.waves(f"{name}.dat")

    def oscillator_frequency(self, waves, start, stop):
        tank = waves[f"v({TANK[0]})"] - waves[f"v({TANK[1]})"]
        edges = measure.window(measure.crossings(waves["time"], tank, 0.0, "rise"), start, stop)
        return measure.frequency(edges)

    def preload(self, vctrl):
        return {node: vctrl for node in FILTER_NODES}

    def kick(self):
        vcc = corner_value("vcc")
        return {TANK[0]: vcc + TANK_KICK / 2, TANK[1]: vcc - TANK_KICK / 2}

    # oscillator runs: pll_top without the pfd, pump, comparators and the other two dividers, resets held

    def oscillator_deck(self):
        return [derived_subckt(TOP_FILE, "pll_top", "oscillator_top", drop=OSCILLATOR_DROPS)]

    def detector_rest(self):
        """pk, th_lo and the hold node at the operating point, for the detector preload.

        The first point of a transient is taken rather than an op, which ignores the filter preload."""
        vectors = [f"v({node})" for node in DETECTOR.values()]
        waves = self.transient("oscillator_rest", 2 * STEP, vectors, kind="oscillator", top="oscillator_top",
                               definitions=self.oscillator_deck(), release=None, initial=self.preload(PRESET_VCTRL))
        return {name: float(waves[f"v({node})"][0]) for name, node in DETECTOR.items()}

    def swing_setup(self):
        """The detector's rest and the varactor network's nets, which every swing run needs, each found once."""
        if self.rest is None:
            self.rest = self.detector_rest()
        if self.network is None:
            self.network = self.varactor_network()

    def oscillator_run(self, band, code, vctrl=PRESET_VCTRL, swing=False):
        """Waves of one oscillator run; a swing run also saves the detector and the varactor network.

        For the margin, pk starts at th_lo and the hold node at the same distance above it as at rest,
        so that the detector's slow poles (15 to 20 ns) start near the decision and a short run
        resolves it."""
        initial = {**self.kick(), **self.preload(vctrl)}
        vectors = [f"v({node})" for node in TANK]
        stop = FREQUENCY_STOP
        if swing:
            self.swing_setup()
            initial[DETECTOR["pk"]] = self.rest["th_lo"]
            initial[DETECTOR["hold"]] = self.rest["th_lo"] + self.rest["hold"] - self.rest["pk"]
            vectors += [f"v({DETECTOR['pk']})", f"v({DETECTOR['th_lo']})", "v(vctrl)"]
            vectors += [f"v({net})" for net in self.network]
            stop = SWING_STOP
        return self.transient(oscillator_name(band, code, vctrl), stop, vectors, kind="oscillator",
                              top="oscillator_top", definitions=self.oscillator_deck(),
                              band=band, code=code, release=None, initial=initial)

    def oscillator(self, band, code, vctrl=PRESET_VCTRL, swing=False):
        """Frequency, differential peak swing and, with swing, the settled detector margin pk less th_lo
        of one oscillator run, from the waves fetched ahead where spare holds them."""
        key = (band, code, round(vctrl, 6))
        if key in self.points and (not swing or self.points[key][2] is not None):
            return self.points[key]

        with self.guard:
            waves = self.spare.pop((*key, swing), None)
        if waves is None:
            waves = self.oscillator_run(band, code, vctrl, swing)
        name = oscillator_name(band, code, vctrl)
        frequency = self.oscillator_frequency(waves, FREQUENCY_STOP - FREQUENCY_WINDOW, FREQUENCY_STOP)
        tank = waves[f"v({TANK[0]})"] - waves[f"v({TANK[1]})"]
        late = (waves["time"] >= FREQUENCY_STOP - FREQUENCY_WINDOW) & (waves["time"] <= FREQUENCY_STOP)
        peak = float(tank[late].max() - tank[late].min()) / 2
        margin = None
        if swing:
            trace = waves[f"v({DETECTOR['pk']})"] - waves[f"v({DETECTOR['th_lo']})"]
            try:
                margin = settled_level(waves["time"], trace, SWING_SAMPLES)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{name}: {error}") from None

            # a swing run is as long as a settled run and starts from the network's operating point, so it
            # stands for the first settled run
            if self.network_rest is None:
                self.network_rest = {net: float(waves[f"v({net})"][0]) for net in self.network}
            self.swing_runs[(band, code)] = (vctrl, self.settled_figures(name, waves, SWING_STOP, {}))
        self.points[key] = (frequency, peak, margin)
        return self.points[key]

    def missing(self, keys):
        """The (band, code, vctrl, swing) keys, swing false where left out, that neither points nor spare holds."""
        missing = []
        for key in keys:
            band, code, vctrl, swing = (*key, False) if len(key) == 3 else key
            key = (band, code, round(vctrl, 6), swing)
            point = self.points.get(key[:3])
            if (point is not None and (not swing or point[2] is not None)) or key in self.spare or key in missing:
                continue
            missing.append(key)
        return missing

    def prefetch(self, keys, rest=False):
        """Oscillator runs at each (band, code, vctrl) or (band, code, vctrl, swing) of keys that neither points
        nor spare holds, side_runs at a time side by side, their waves kept in spare until oscillator asks for
        them, so that the points and their order of use are the same as one at a time. With rest, the
        detector's rest run takes a free place beside the last group; the swing runs need it first."""
        missing = self.missing(keys)
        if any(swing for *_, swing in missing):
            self.swing_setup()

        def fetch(key):
            waves = self.oscillator_run(*key)
            with self.guard:
                self.spare[key] = waves

        def detector():
            self.rest = self.detector_rest()

        groups = [[lambda key=key: fetch(key) for key in missing[first:first + self.side_runs]]
                  for first in range(0, len(missing), self.side_runs)]
        if rest and self.rest is None and groups and len(groups[-1]) < self.side_runs:
            groups[-1].append(detector)
        for group in groups:
            side_by_side(*group)

    def calibrate(self):
        # the runs that a search is about to ask for go side by side, with the likely next one, and a band
        # check that keeps the band with the gain step's first run at the same codes
        def ahead(runs, holding):
            keys = self.missing([(band, code, PRESET_VCTRL, swing) for band, code, swing in runs])
            if keys and holding is not None:
                keys += self.missing([(*holding, vctrl) for vctrl in GAIN_POINTS])
            self.prefetch(keys[:self.side_runs], rest=True)

        # pk follows one side's peak, half the differential swing, which grows about in proportion
        # to the tail code. The code search asks for it once its first swing run holds the peak.
        def slope(band, code):
            return self.oscillator(band, code)[1] / 2 / code if code else None

        # the swing grows about in proportion to the code, and the band search's runs already give it at
        # FIRST_CODE, so the code search starts where the swing reaches the low trip point
        def first(band):
            return int(np.ceil(FIRST_CODE * TRIP_PEAK / self.oscillator(band, FIRST_CODE)[1]))

        self.band, self.code = calibrate(lambda band, code: self.oscillator(band, code)[0],
                                         lambda band, code: self.oscillator(band, code, swing=True)[2],
                                         slope_of=slope, first_of=first, ahead=ahead)
        return self.band, self.code

    def oscillator_fit(self, points=GAIN_POINTS):
        """Parabola through oscillator runs at the calibrated codes and the given vctrl points."""
        self.prefetch([(self.band, self.code, vctrl) for vctrl in points])
        hertz = [self.oscillator(self.band, self.code, vctrl)[0] for vctrl in points]
        return OscillatorFit(self.band, self.code, tuple(points), tuple(hertz))

    def gain_step(self):
        """icp by the logic's gain step at the calibrated codes, from oscillator runs at GAIN_POINTS: the
        fit through them and the counts."""
        fit = self.oscillator_fit()
        self.icp, counts = gain_code(fit.frequency)
        return fit, counts

    # whole loop

    def varactor_network(self):
        """Nets of the varactor bias network in the simulated netlist, from pll_top down."""
        ports, _ = read_subckt(TOP_FILE, "pll_top")
        table = subckt_table([environment()["netlist"], TOP_FILE])
        flat = flat_elements(table, "pll_top", "xtop.", {port: "0" if port == "vss" else port for port in ports})
        stops = {"0", "vcc", "vdd", *FILTER_NODES, *TANK}
        nets = resistor_network(flat, f"xtop.{VARACTOR_BIAS}", stops)
        if len(nets) < 2:
            raise NetlistError(f"no resistor reaches {VARACTOR_BIAS}")
        return nets

    def settled_open(self, name, vctrl):
        """Oscillator run with the filter preloaded to vctrl, the network nets preloaded by handover and
        the dividers held: frequency and mean vctrl over the last FREQUENCY_WINDOW, the level that vctrl
        settles to, and the network's next preload."""
        if self.network is None:
            self.network = self.varactor_network()
        vectors = [f"v({node})" for node in (*TANK, "vctrl", *self.network)]
        initial = {**self.kick(), **self.preload(vctrl), **self.handover}
        waves = self.transient(name, SETTLED_STOP, vectors, kind="settled", top="oscillator_top",
                               definitions=self.oscillator_deck(), release=None, initial=initial)
        if self.network_rest is None:
            if self.handover:
                raise LoopError("the network's operating point needs a run without its preload")
            self.network_rest = {net: float(waves[f"v({net})"][0]) for net in self.network}
        return self.settled_figures(name, waves, SETTLED_STOP, self.handover)

    def settled_figures(self, name, waves, stop, handover):
        """Frequency and mean vctrl over the last FREQUENCY_WINDOW before stop, the level that vctrl settles
        to, and the network's next preload and largest distance from its operating point."""
        start = stop - FREQUENCY_WINDOW
        frequency = self.oscillator_frequency(waves, start, stop)
        vctrl_late = measure.average(waves["time"], waves["v(vctrl)"], start, stop)

        # the start's charge on C2 and C3 still drains into C1 at the end of the run (about 10 ns)
        try:
            vctrl_final = settled_level(waves["time"], waves["v(vctrl)"], [stop - lead for lead in
                                                                           (7e-9, 4e-9, 1e-9)])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: vctrl {error}") from None
        levels, distance = handover_levels(waves, self.network, handover, self.network_rest, stop)
        return frequency, vctrl_late, vctrl_final, levels, distance

    def settled_vctrl(self, guess, slope, target=TARGET, tolerance=LOCKED_START_LIMIT, tries=SETTLED_TRIES,
                      beside=None):
        """Filter preload and network preload at which the settled oscillator runs at the target.

        The frequency of each run is carried along slope (Hz/V) from the vctrl at its end to the level
        that vctrl settles to. Each run moves the filter preload along slope and takes the network's next
        preload from its own end, until the frequency is within tolerance and every network net ends
        within HANDOVER_TOLERANCE of its operating point.

        beside(vctrl, handover), where given, runs side by side with each run after the first, from that
        run's two preloads, which are the search's result should the run end it. Its outcome (value, error)
        beside the run that ends the search is returned as a sixth item, None where no call went beside it."""
        vctrl = guess
        outcomes = {}
        for attempt in range(tries):
            def settled(attempt=attempt, vctrl=vctrl):
                return self.settled_open(f"settled{attempt}", vctrl)

            # the first run, from the swing run's guess, ends 0.6 to 0.8 MHz below the target at each corner,
            # so only the later runs take the start's next runs beside them
            if beside is not None and attempt > 0:
                handover = dict(self.handover)
                figures, outcomes[attempt] = side_by_side(settled, lambda: outcome(beside, vctrl, handover))
            else:
                figures = settled()
            frequency, vctrl_late, vctrl_final, levels, distance = figures
            frequency += slope * (vctrl_final - vctrl_late)
            result = (vctrl, frequency, vctrl_final, distance, dict(self.handover))
            self.handover = levels
            if abs(frequency - target) < tolerance and distance < HANDOVER_TOLERANCE:
                break
            vctrl = float(np.clip(vctrl + (target - frequency) / slope, 0.2, 1.0))
        vctrl, frequency, vctrl_final, distance, used = result
        self.handover = used
        if beside is None:
            return vctrl, frequency, vctrl_final, distance, attempt + 1
        return vctrl, frequency, vctrl_final, distance, attempt + 1, outcomes.get(attempt)

    def open_loop(self, name, vctrl, handover=None):
        """Start of the closed run with the reference held low, from the network preload handover or the
        loop's own: frequency and first feedback edge."""
        vectors = [f"v({node})" for node in TANK] + ["v(fb)"]
        handover = self.handover if handover is None else handover
        initial = {**self.initial, **self.kick(), **self.preload(vctrl), **handover}
        waves = self.transient(name, RELEASE + FIRST_EDGE_WAIT, vectors, kind="search", initial=initial)
        frequency = self.oscillator_frequency(waves, RELEASE - FREQUENCY_WINDOW, RELEASE)
        fb_edges = measure.window(measure.crossings(waves["time"], waves["v(fb)"], corner_value("vdd") / 2), RELEASE)
        if fb_edges.size == 0:
            raise SimulationError(f"{name}: no feedback edge within {FIRST_EDGE_WAIT * 1e9:.1f} ns of the release")
        return frequency, float(fb_edges[0])

    def start_in_lock(self, beside=None):
        """Band, code and icp by the logic's rules, then the vctrl of the target: first from the oscillator
        runs of the gain step, then from settled runs, which also set the network's preload. A short run of
        the whole loop from the same start gives the first feedback edge.

        The swing run at the calibrated codes stands for the first settled run: the fit through the gain
        runs, moved by what that run settled to at its vctrl, gives the first guess, and its network end
        the first preload.

        Where the loop takes more than one run at a time, the short run goes beside each settled run after
        the first, followed by beside(vctrl) where given, and is kept from the run that ends the search. Where
        that is the first, or the loop takes one run at a time, the two go together after the search. The
        result or error of beside is returned as a fifth item (value, error)."""
        self.calibrate()
        fit, counts = self.gain_step()
        bias = 0.0
        if (self.band, self.code) in self.swing_runs:
            swing_vctrl, (swing_frequency, late, final, levels, _) = self.swing_runs[(self.band, self.code)]
            bias = swing_frequency + fit.kvco(late) * (final - late) - fit.frequency(swing_vctrl)
            self.handover = levels
        guess = fit.vctrl_of(TARGET - bias)

        # the open run, then beside(vctrl), go beside a settled run that may end the search
        def start(vctrl, handover):
            opened = self.open_loop("open", vctrl, handover)
            return opened, outcome(beside, vctrl) if beside is not None else None

        if self.side_runs > 1:
            vctrl, frequency, vctrl_end, distance, tries, ahead = self.settled_vctrl(guess, float(fit.kvco(guess)),
                                                                                     beside=start)
        else:
            vctrl, frequency, vctrl_end, distance, tries = self.settled_vctrl(guess, float(fit.kvco(guess)))
            ahead = None
        if ahead is not None:
            opened, error = ahead
            if error is not None:
                raise error
            (early, first_fb), aside = opened
        elif beside is None:
            early, first_fb = self.open_loop("open", vctrl)
        else:
            (early, first_fb), aside = self.together(lambda: self.open_loop("open", vctrl),
                                                     lambda: outcome(beside, vctrl))
        report = {
            "band": self.band,
            "code": self.code,
            "icp": self.icp,
            "icp_nominal": NOMINAL_ICP,
            "gain_count_040": counts[0],
            "gain_count_060": counts[1],
            "gain_count_080": counts[2],
            "kvco_fit_mhz_v": fit.kvco(vctrl) / 1e6,
            "vctrl_start_v": vctrl,
            "vctrl_settled_v": vctrl_end,
            "start_error_mhz": (frequency - TARGET) / 1e6,
            "early_error_mhz": (early - TARGET) / 1e6,
            "network_nets": len(self.handover),
            "network_offset_mv": distance * 1e3,
            "oscillator_runs": len(self.points),
            "search_runs": tries,
        }
        if beside is None:
            return report, vctrl, frequency, first_fb
        return report, vctrl, frequency, first_fb, aside

    def start_settled(self):
        """start_in_lock within LOCKED_START_LIMIT, and with its open run the settled phase that the pfd and
        pump runs predict: the report with both, vctrl, the first feedback edge and the lead at which the loop
        settles."""
        report, vctrl, frequency, first_fb, (static, error) = self.start_in_lock(beside=self.static_phase)
        try:
            check_start(frequency, limit=LOCKED_START_LIMIT)
        except LoopError:
            print_figures(report)
            raise
        if error is not None:
            raise error
        predicted, lead, runs = static
        report.update({"predicted_phase_ps": predicted * 1e12, "settled_lead_ps": lead * 1e12, "static_runs": runs})
        return report, vctrl, first_fb, lead

    def static_run(self, name, vctrl, ref_source=None, settle=STATIC_SETTLE_CYCLES):
        """One run of the pfd and pump deck, the reference's first edge at ref_source or held low."""
        vdd = corner_value("vdd")
        if ref_source is None:
            reference = "0"
            stop = pump.feedback_guess() + pump.CLOCK_PERIOD
        else:
            half = PERIOD / 2 - pump.REF_EDGE
            reference = (f"pulse(0 {vdd:g} {ref_source - pump.REF_EDGE / 2:.6e} {pump.REF_EDGE:g} {pump.REF_EDGE:g} "
                         f"{half:.6e} {PERIOD:.6e})")
            stop = ref_source + (settle + STATIC_CHARGE_CYCLES - 0.5) * PERIOD + 0.1e-9
        vectors = ["v(ref)", "v(fb)", "i(vsense)"]
        control = "\n".join([f"tran {pump.LOOP_STEP:g} {stop:.6e}", write_vectors(f"{name}.txt", vectors)])
        circuit = pump.loop_circuit(vdd, corner_value("vcc"), vctrl, reference=reference, icp=self.icp)
        # the pump deck's operating point failed at ss_hot at icp 8 on the default solver without the shunt,
        # so it takes the tries of the decks with the core
        result = core_op.simulate(name, circuit, control)
        self.spent("static", result.cpu_s, result.fallbacks)
        return result.waves(f"{name}.txt")

    def static_charge(self, name, vctrl, fb_edge, lead, settle=STATIC_SETTLE_CYCLES):
        """Mean offset (fb less ref) and net pump charge a cycle over the measured cycles of one run with
        the reference lead ahead of the feedback edge at fb_edge, after settle cycles."""
        vdd = corner_value("vdd")
        waves = self.static_run(name, vctrl, fb_edge - lead, settle)
        time = waves["time"]
        ref_edges = measure.window(measure.crossings(time, waves["v(ref)"], vdd / 2), fb_edge - lead - PERIOD / 4)
        measured = ref_edges[settle:settle + STATIC_CHARGE_CYCLES]
        if measured.size < STATIC_CHARGE_CYCLES:
            raise measure.MeasureError(f"{name}: {ref_edges.size} reference edges, too few")
        offset = np.mean(measure.phase_errors(measured, measure.crossings(time, waves["v(fb)"], vdd / 2)))
        return float(offset), float(np.mean(pump.charges(time, waves["i(vsense)"], measured - PERIOD / 2)))

    def static_phase(self, vctrl):
        """Phase error at which the locked loop settles: the offset (fb less ref) of zero net pump charge in
        the pump bench's deck of the pfd, pump, filter and feedback tspc_div4 at the loop's icp, cp at vctrl.

        A run with the reference held low gives the feedback edges, the first charge run puts the
        reference on them, and each later one at the zero of the line through the runs so far. The
        measured offset sits a picosecond or two from the reference's lead (its edge through 50 ohm, and the
        pfd's load on fb), so each lead is corrected by what the run before it gave. Returns the offset, the
        lead at which a run settles there, and the number of charge runs; the feedback edge, the runs, the
        offset and that lead are kept in static_runs."""
        vdd = corner_value("vdd")
        probe = self.static_run("static_probe", vctrl)
        fb_edges = measure.window(measure.crossings(probe["time"], probe["v(fb)"], vdd / 2), pump.RELEASE)
        if fb_edges.size == 0:
            raise measure.MeasureError("static_probe: no feedback edge after the release")
        fb_edge = float(fb_edges[0])
        runs = []
        lead = 0.0
        for attempt in range(STATIC_TRIES):
            runs.append(self.static_charge(f"static{attempt}", vctrl, fb_edge, lead))
            offsets, charges = zip(*runs)
            if len(runs) == 1:
                target = offsets[0] - charges[0] / STATIC_SLOPE_GUESS
            else:
                target = pump.zero_offset(offsets, charges)
            lead = target - (offsets[-1] - lead)
            if min(abs(offset - target) for offset in offsets) < STATIC_TOLERANCE:
                self.static_runs = (fb_edge, runs, target, lead)
                return target, lead, len(runs)
        raise measure.MeasureError(f"the offset of zero pump charge did not settle in {STATIC_TRIES} runs")

    def closed_loop(self, name, vctrl, ref_edge, stop, vectors=(), **kwargs):
        vectors = [f"v({node})" for node in TANK] + ["v(ref)", "v(fb)", "v(vctrl)", "i(vvdd)", "i(vvcc)", *vectors]
        initial = {**self.initial, **self.kick(), **self.preload(vctrl), **self.handover}
        return self.transient(name, stop, vectors, ref_edge=ref_edge, initial=initial, **kwargs)


def metered_top():
    """pll_top with a 0 V source between the pump output and the filter to meter the pump current."""
    return derived_subckt(TOP_FILE, "pll_top", "metered_top", rewire={"xfilter": {"cp": "cp_filter"}},
                          extra=["v_meter_cp cp cp_filter 0"])


def find_vctrl(open_loop, guesses, target=TARGET, tolerance=SEARCH_TOLERANCE, tries=OPEN_LOOP_TRIES, slope=None):
    """Secant search on the preloaded vctrl, open_loop(attempt, vctrl) giving (frequency, first feedback edge).

    Starts from guesses[0] and, if given, steps with slope (Hz/V) rather than a second guess. Returns
    the try nearest the target and the number of tries."""
    points = []
    vctrl = guesses[0]
    for attempt in range(tries):
        frequency, first_fb = open_loop(attempt, vctrl)
        points.append((vctrl, frequency, first_fb))
        if abs(frequency - target) < tolerance:
            break
        if len(points) == 1:
            if slope:
                vctrl = vctrl + (target - frequency) / slope
            elif len(guesses) > 1:
                vctrl = guesses[1]
            else:
                raise LoopError("a second guess or a slope is needed")
        else:
            (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
            if f1 == f0:
                raise LoopError("oscillator frequency does not move with vctrl")
            vctrl = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        vctrl = float(np.clip(vctrl, 0.2, 1.0))
    return min(points, key=lambda point: abs(point[1] - target)), len(points)


def check_start(frequency, target=TARGET, limit=START_ERROR_LIMIT):
    error = frequency - target
    if not np.isfinite(error) or abs(error) > limit:
        raise LoopError(f"starting frequency error {error / 1e6:.3f} MHz exceeds {limit / 1e6:g} MHz")
    return error


def comparator_states(*instances):
    """Latch states of the comparators, which the operating point leaves balanced."""
    vdd = corner_value("vdd")
    states = {}
    for instance in instances:
        states[f"{instance}.q"] = 0.0
        states[f"{instance}.qb"] = vdd
    return states


def window_edges(waves, stop, vdd, cycles=WINDOW_CYCLES):
    """Reference edges of the last `cycles` cycles before stop, and the phase errors there."""
    time = waves["time"]
    ref_edges = measure.crossings(time, waves["v(ref)"], vdd / 2)
    ref_edges = ref_edges[ref_edges <= stop - PERIOD / 2]
    fb_edges = measure.crossings(time, waves["v(fb)"], vdd / 2)
    if ref_edges.size < cycles + 2:
        raise measure.MeasureError("too few reference edges for the settled window")
    return ref_edges, fb_edges


def lock_figures(waves, stop, vdd, vcc, cycles=WINDOW_CYCLES):
    time = waves["time"]
    ref_edges, fb_edges = window_edges(waves, stop, vdd, cycles)
    window_ref = ref_edges[-(cycles + 1):]
    errors = measure.phase_errors(window_ref, fb_edges)
    window_fb = window_ref + errors
    tank_edges = measure.crossings(time, waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"], 0.0, "rise")
    start, end = window_ref[0], window_ref[-1]
    power = (-vdd * measure.average(time, waves["i(vvdd)"], start, end)
             - vcc * measure.average(time, waves["i(vvcc)"], start, end))
    first_errors = measure.phase_errors(ref_edges[:2], fb_edges)
    return {
        "start_phase_ps": first_errors[0] * 1e12,
        "wander_ps": measure.wander(errors) * 1e12,
        "phase_error_ps": measure.mean_magnitude(errors) * 1e12,
        "mean_error_ps": float(np.mean(errors)) * 1e12,
        "ratio": measure.cycle_ratio(tank_edges, window_fb),
        "power_mw": power * 1e3,
        "vctrl_end_v": measure.average(time, waves["v(vctrl)"], start, end),
    }


def step_figures(waves, start, settled, icp, vdd, cycles=WINDOW_CYCLES):
    """Oscillator cycles per feedback cycle and pump correction over the first `cycles` reference cycles
    from start, in a run of metered_top. The pump puts no net charge into the filter at the settled phase,
    so the error that it corrects is each phase error less the settled value."""
    time = waves["time"]
    ref_edges = measure.window(measure.crossings(time, waves["v(ref)"], vdd / 2), start)
    if ref_edges.size < cycles + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges after the step, {cycles + 1} are needed")
    if not np.isfinite(settled):
        raise measure.MeasureError("the settled value is not finite")
    window = ref_edges[:cycles + 1]
    errors = measure.phase_errors(window, measure.crossings(time, waves["v(fb)"], vdd / 2))
    tank_edges = measure.crossings(time, waves[f"v({TANK[0]})"] - waves[f"v({TANK[1]})"], 0.0, "rise")
    departures = errors[:-1] - settled
    figure, charge = correction(time, waves[METER], window[:-1], departures, icp)
    return {
        "step_ratio": measure.cycle_ratio(tank_edges, window + errors),
        "correction": figure,
        "step_charge_fc": charge * 1e15,
        "step_error_sum_ps": float(np.sum(departures)) * 1e12,
    }


def drift(errors, cycles=WINDOW_CYCLES):
    """Mean phase error of the last `cycles` cycles less that of the `cycles` before them."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * cycles:
        raise measure.MeasureError(f"{errors.size} phase errors, {2 * cycles} are needed for the drift")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a phase error is not finite")
    return float(np.mean(errors[-cycles:]) - np.mean(errors[-2 * cycles:-cycles]))


def check_settled(errors, limit=DRIFT_LIMIT, cycles=WINDOW_CYCLES):
    moving = drift(errors, cycles)
    if abs(moving) > limit:
        raise LoopError(f"the phase error still moves, {moving * 1e12:.3f} ps between the last two "
                        f"{cycles}-cycle means")
    return moving


def correction(time, current, ref_edges, errors, icp):
    """Net pump charge over the cycles of ref_edges, each from half a period before its edge to half
    a period after, over icp times the sum of the phase errors. Positive when the charge pulls the
    error toward zero: a lagging feedback (positive error) needs charge into the filter."""
    time, current = measure.check_waveform(time, current)
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_edges.size < 2 or ref_edges.shape != errors.shape:
        raise measure.MeasureError("reference edges and phase errors are missing or differ in count")
    if not (np.all(np.isfinite(errors)) and np.isfinite(icp)) or icp <= 0:
        raise measure.MeasureError("phase errors or the pump current are not usable")
    period = float(np.median(np.diff(ref_edges)))
    start, stop = ref_edges[0] - period / 2, ref_edges[-1] + period / 2
    charge = measure.average(time, current, start, stop) * (stop - start)
    total = float(np.sum(errors))
    if total == 0:
        raise measure.MeasureError("the phase errors sum to zero")
    return charge / (icp * total), charge


def cpu_figures(loop):
    figures = {f"cpu_{kind}_s": value for kind, value in sorted(loop.cpu_by_kind.items())}
    figures["cpu_s"] = loop.cpu_s
    figures["klu_fallbacks"] = loop.fallbacks
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
