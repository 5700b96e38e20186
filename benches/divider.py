import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, check_waveform, cycle_ratio, window
from spice import SimulationError, simulate, write_vectors

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "analog" / "pll_top.sp"
CHAIN = "divider_chain"
CELLS = ("cml_div2", "cml_buffer", "cml2cmos", "tspc_div4")

SETTLE = 3e-9
STOP = 6e-9
STEPS_PER_CYCLE = 50
HYSTERESIS = 0.02
SOURCE_OHM = 100
RELEASE = 1e-9
PHY_LOAD = "150f"

# tank drives as frequency and peak a side, the I/Q error taken over the 7.84 to 8.16 GHz output range
# at both ends of the swing window
DRIVES = [(7.3e9, 0.35), (7.3e9, 0.45), (8.7e9, 0.35), (8.7e9, 0.45),
          (7.84e9, 0.35), (7.84e9, 0.45), (8.0e9, 0.40), (8.16e9, 0.35), (8.16e9, 0.45)]
IQ_RANGE = (7.84e9, 8.16e9)
NOMINAL = (8.0e9, 0.40)

# collector and emitter of each npn13G2 in the first divider
TRANSISTORS = {
    "q1": ("xchain.d4i_n", "xchain.xdiv1.master_sample"),
    "q2": ("xchain.d4i_p", "xchain.xdiv1.master_sample"),
    "q3": ("xchain.d4i_n", "xchain.xdiv1.master_hold"),
    "q4": ("xchain.d4i_p", "xchain.xdiv1.master_hold"),
    "q5": ("xchain.d4q_n", "xchain.xdiv1.slave_sample"),
    "q6": ("xchain.d4q_p", "xchain.xdiv1.slave_sample"),
    "q7": ("xchain.d4q_n", "xchain.xdiv1.slave_hold"),
    "q8": ("xchain.d4q_p", "xchain.xdiv1.slave_hold"),
}

# the first divider's draw on vcc: both tails and the two mirror branches, its bias reference left out
SUPPLY = [f"@n.xchain.xdiv1.{device}.nsg13_lv_nmos[ids]" for device in ("xm3", "xm6", "xm8", "xm11")]

BIASES = ("ib_div1", "ib_div2", "ib_div3", "ib_bufi", "ib_bufq", "ib_c2c")


def rising_edges(time, values, band=HYSTERESIS):
    """Zero crossings upward of a differential signal, each armed by a dip below -band."""
    time, values = check_waveform(time, values)
    edges = []
    armed = False
    for index in range(1, values.size):
        if values[index] < -band:
            armed = True
        elif armed and values[index - 1] <= 0 < values[index]:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = time[index - 1], time[index]
            edges.append(t0 - v0 * (t1 - t0) / (v1 - v0))
            armed = False
    return np.array(edges)


def quadrature_lags(i_edges, q_edges):
    """Delay from each I rising edge to the next Q rising edge, in degrees of the I period."""
    i_edges = np.asarray(i_edges, dtype=float)
    q_edges = np.asarray(q_edges, dtype=float)
    if i_edges.size < 3 or q_edges.size < 2:
        raise MeasureError("too few I or Q edges for a phase")
    period = np.median(np.diff(i_edges))
    lags = []
    for edge in i_edges[:-1]:
        later = q_edges[q_edges > edge]
        if later.size == 0:
            break
        lags.append((later[0] - edge) / period * 360.0)
    if not lags:
        raise MeasureError("no Q edge follows an I edge")
    return np.array(lags)


def halves(fast_edges, slow_edges):
    """True when the slow signal makes exactly one cycle every two fast cycles."""
    try:
        return cycle_ratio(fast_edges, slow_edges) == 2
    except MeasureError:
        return False


def divides_by_two(clock_edges, i_edges, q_edges):
    """True when I halves the clock and Q lags I by less than half a cycle."""
    if not halves(clock_edges, i_edges):
        return False
    try:
        lags = quadrature_lags(i_edges, q_edges)
    except MeasureError:
        return False
    return bool(np.all((lags > 0) & (lags < 180)))


def defined_subcircuits(path):
    text = Path(path).read_text().lower()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE))


def check_cells(netlist, top=TOP):
    """Fail unless the netlist holds every cell of the chain and its loads, and the top level holds the chain."""
    missing = [cell for cell in CELLS if cell not in defined_subcircuits(netlist)]
    if missing:
        raise MeasureError(f"the netlist lacks {', '.join(missing)}, so the divider cannot be loaded as in pll_top")
    if CHAIN not in defined_subcircuits(top):
        raise MeasureError(f"{Path(top).name} holds no {CHAIN}")


def chain(frequency=None, amplitude=None):
    """divider_chain with the loads that pll_top gives it, driven like the tank or by AC sources."""
    if frequency is None:
        reset = "0"
        drive = """
vtank_p tank_p 0 dc {vcc} ac 0.5
vtank_n tank_n 0 dc {vcc} ac 0.5 180
"""
    else:
        reset = f"pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 50e-12:.4g} {{vdd}})"
        drive = f"""
vtank_p source_p 0 sin({{vcc}} {amplitude} {frequency} 0 0 0)
vtank_n source_n 0 sin({{vcc}} {amplitude} {frequency} 0 0 180)
rtank_p source_p tank_p {SOURCE_OHM}
rtank_n source_n tank_n {SOURCE_OHM}
cw_tank_p tank_p 0 6f
cw_tank_n tank_n 0 6f
"""
    biases = "\n".join(f"i{name} vcc {name} 20u" for name in BIASES)
    phy = "\n".join(f"cphy_{net} {net} 0 {PHY_LOAD}" for net in ("i_p", "i_n", "q_p", "q_n"))
    return f"""
.include {TOP}

vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}

* tank drive
{drive.strip()}

xchain tank_p tank_n i_p i_n q_p q_n c1g ib_div1 ib_div2 ib_div3 ib_bufi ib_bufq ib_c2c vcc vdd 0 {CHAIN}

* bias references
{biases}

* phy clock inputs
{phy}

* feedback and count dividers
* they start in reset, because their operating point with the clock at rest does not converge at ss_hot
vrstb rstb_source 0 {reset}
rrstb rstb_source rstb 1k
xfbdiv c1g rstb fb vdd 0 tspc_div4
xcntdiv fb rstb cnt vdd 0 tspc_div4
cw_fb fb 0 20f
"""


def run_name(frequency, amplitude):
    return f"divider_{frequency / 1e9:.2f}ghz_{amplitude * 1e3:.0f}mv".replace(".", "g")


def transient(frequency, amplitude):
    name = run_name(frequency, amplitude)
    step = 1 / (frequency * STEPS_PER_CYCLE)
    vectors = {
        "input": "v(tank_p)-v(tank_n)",
        "out_i": "v(xchain.d4i_p)-v(xchain.d4i_n)",
        "out_q": "v(xchain.d4q_p)-v(xchain.d4q_n)",
        "phy_i": "v(i_p)-v(i_n)",
        "phy_q": "v(q_p)-v(q_n)",
        "out_2": "v(xchain.d2_p)-v(xchain.d2_n)",
        "out_3": "v(xchain.d1_p)-v(xchain.d1_n)",
        "supply": " + ".join(SUPPLY),
    }
    vectors.update({f"vce_{device}": f"v({c})-v({e})" for device, (c, e) in TRANSISTORS.items()})
    control = "\n".join(
        [f"save all {' '.join(SUPPLY)}", f"tran {step:.4g} {STOP:.4g} 0 {step:.4g}"]
        + [f"let {key} = {expression}" for key, expression in vectors.items()]
        + [write_vectors(f"{name}.txt", list(vectors))]
    )
    result = simulate(name, chain(frequency, amplitude) + "\n.options method=trap\n", control)
    return result, result.waves(f"{name}.txt")


def input_capacitance():
    control = """
ac lin 1 8e9 8e9
let cin_p = -imag(i(vtank_p))/(2*pi*8e9*0.5)
let cin_n = imag(i(vtank_n))/(2*pi*8e9*0.5)
print cin_p cin_n
"""
    result = simulate("divider_cin", chain(), control)
    return result, max(result["cin_p"], result["cin_n"])


def least_vce(waves, start):
    """Least collector-emitter voltage of the first divider's transistors from start on."""
    try:
        time = np.asarray(waves["time"], dtype=float)
        values = [np.asarray(waves[f"vce_{device}"], dtype=float) for device in TRANSISTORS]
    except KeyError as error:
        raise MeasureError(f"no vector {error} in the waveforms") from None
    settled = time >= start
    if not np.any(settled):
        raise MeasureError("no sample after the settling time")
    if any(value.shape != time.shape or not np.all(np.isfinite(value)) for value in values):
        raise MeasureError("a collector-emitter voltage is garbled")
    return min(float(value[settled].min()) for value in values)


def iq_error_deg(i_edges, q_edges):
    """Distance of the mean Q lag from a quarter cycle, in degrees."""
    return abs(float(np.mean(quadrature_lags(i_edges, q_edges))) - 90.0)


def worst_iq_error(errors):
    """Largest I/Q error over the runs, with the run that gave it."""
    if not errors:
        raise MeasureError("no run inside the I/Q range")
    key = max(errors, key=lambda name: errors[name])
    return errors[key], key


def judge(waves, start=SETTLE):
    """Division of the first divider and of the chain, and the least Vce, for one run."""
    try:
        time = waves["time"]
        edges = {key: window(rising_edges(time, waves[key]), start)
                 for key in ("input", "out_i", "out_q", "out_2", "out_3")}
    except KeyError as error:
        raise MeasureError(f"no vector {error} in the waveforms") from None
    first = divides_by_two(edges["input"], edges["out_i"], edges["out_q"])
    chain_ok = first and halves(edges["out_i"], edges["out_2"]) and halves(edges["out_2"], edges["out_3"])
    return {"first": first, "chain": chain_ok, "vce": least_vce(waves, start), "edges": edges}


def main():
    check_cells(os.environ.get("SIGNOFF_NETLIST") or sys.exit("divider: SIGNOFF_NETLIST not set"))
    cpu = 0.0
    vce_min = np.inf
    divides = {}
    chain_ok = True
    iq_errors = {}
    phy_errors = {}
    supply = None

    for frequency, amplitude in DRIVES:
        result, waves = transient(frequency, amplitude)
        cpu += result.cpu_s
        run = judge(waves)
        key = f"{frequency / 1e9:.1f}"
        divides[key] = divides.get(key, True) and run["first"]
        chain_ok = chain_ok and run["chain"]
        vce_min = min(vce_min, run["vce"])
        note = ""
        if IQ_RANGE[0] <= frequency <= IQ_RANGE[1]:
            name = run_name(frequency, amplitude)
            if not run["first"]:
                raise MeasureError(f"the first divider does not divide in {name}, so no I/Q error is defined")
            iq_errors[name] = iq_error_deg(run["edges"]["out_i"], run["edges"]["out_q"])
            phy_edges = [window(rising_edges(waves["time"], waves[key]), SETTLE) for key in ("phy_i", "phy_q")]
            phy_errors[name] = iq_error_deg(*phy_edges)
            if (frequency, amplitude) == NOMINAL:
                supply = float(np.mean(waves["supply"][waves["time"] >= SETTLE]))
            note = f", I/Q error {iq_errors[name]:.2f} deg, at the phy {phy_errors[name]:.2f} deg"
        print(f"# {frequency / 1e9:.2f} GHz, {amplitude:.2f} V a side: first {int(run['first'])}, "
              f"chain {int(run['chain'])}, least vce {run['vce']:.3f} V{note}")

    result, cin = input_capacitance()
    cpu += result.cpu_s
    iq_error, iq_run = worst_iq_error(iq_errors)
    phy_error, phy_run = worst_iq_error(phy_errors)
    print(f"# worst I/Q error in {iq_run}, at the phy in {phy_run}")

    print(f"vce_min_v = {vce_min:.4f}")
    print(f"divides_7g3 = {int(divides['7.3'])}")
    print(f"divides_8g7 = {int(divides['8.7'])}")
    print(f"iq_error_deg = {iq_error:.3f}")
    print(f"phy_iq_error_deg = {phy_error:.3f}")
    print(f"chain_divides = {int(chain_ok)}")
    print(f"cin_ff = {cin * 1e15:.3f}")
    print(f"supply_ma = {supply * 1e3:.4f}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError) as error:
        sys.exit(f"divider: {error}")
