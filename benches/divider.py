import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, check_waveform, cycle_ratio, window
from spice import simulate, write_vectors

SETTLE = 3e-9
STOP = 10e-9
STEPS_PER_CYCLE = 50
HYSTERESIS = 0.02

DRIVES = [(7.3e9, 0.35), (7.3e9, 0.45), (8.7e9, 0.35), (8.7e9, 0.45), (8.0e9, 0.40)]
IQ_DRIVE = (8.0e9, 0.40)

# collector and emitter of each npn13G2 in the first divider
TRANSISTORS = {
    "q1": ("d4i_n", "xdiv1.master_sample"),
    "q2": ("d4i_p", "xdiv1.master_sample"),
    "q3": ("d4i_n", "xdiv1.master_hold"),
    "q4": ("d4i_p", "xdiv1.master_hold"),
    "q5": ("d4q_n", "xdiv1.slave_sample"),
    "q6": ("d4q_p", "xdiv1.slave_sample"),
    "q7": ("d4q_n", "xdiv1.slave_hold"),
    "q8": ("d4q_p", "xdiv1.slave_hold"),
}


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


def available_cells(netlist):
    text = Path(netlist).read_text().lower()
    return {
        "buffer": re.search(r"^\s*\.subckt\s+cml_buffer\b", text, re.MULTILINE) is not None,
        "cml2cmos": re.search(r"^\s*\.subckt\s+cml2cmos\b", text, re.MULTILINE) is not None,
    }


def loads(cells):
    lines = []
    if cells["buffer"]:
        lines += [
            "xbufi d4i_p d4i_n i_p i_n ib_bufi vcc vss cml_buffer itail=2.5m",
            "xbufq d4q_p d4q_n q_p q_n ib_bufq vcc vss cml_buffer itail=2.5m",
            "ibufi vcc ib_bufi 20u",
            "ibufq vcc ib_bufq 20u",
            "cphy_i_p i_p vss 150f",
            "cphy_i_n i_n vss 150f",
            "cphy_q_p q_p vss 150f",
            "cphy_q_n q_n vss 150f",
        ]
    else:
        lines += [f"cbuf_{net} {net} vss 25f" for net in ("d4i_p", "d4i_n", "d4q_p", "d4q_n")]
    if cells["cml2cmos"]:
        lines += [
            "vdd vdd 0 {vdd}",
            "xc2c d1_p d1_n c1g ib_c2c vcc vdd vss cml2cmos",
            "ic2c vcc ib_c2c 20u",
            "ctspc c1g vss 5f",
            "xc2cq d1q_p d1q_n c1gq ib_c2cq vcc vdd vss cml2cmos",
            "ic2cq vcc ib_c2cq 20u",
            "ctspcq c1gq vss 5f",
        ]
    else:
        lines += [f"cc2c_{net} {net} vss 15f" for net in ("d1_p", "d1_n", "d1q_p", "d1q_n")]
    return "\n".join(lines)


def chain(cells, frequency, amplitude):
    return f"""
vcc vcc 0 {{vcc}}
vss vss 0 0
vdiv1 vcc_div1 0 {{vcc}}

* tank drive
vtank_p source_p 0 sin({{vcc}} {amplitude} {frequency} 0 0 0)
vtank_n source_n 0 sin({{vcc}} {amplitude} {frequency} 0 0 180)
rtank_p source_p tank_p 100
rtank_n source_n tank_n 100
cw_tank_p tank_p vss 6f
cw_tank_n tank_n vss 6f

* divider chain
xdiv1 tank_p tank_n d4i_p d4i_n d4q_p d4q_n ib_div1 vcc_div1 vss cml_div2 itail=3m
xdiv2 d4i_p d4i_n d2_p d2_n d2q_p d2q_n ib_div2 vcc vss cml_div2 itail=1.6m
xdiv3 d2_p d2_n d1_p d1_n d1q_p d1q_n ib_div3 vcc vss cml_div2 itail=1m
idiv1 vcc_div1 ib_div1 20u
idiv2 vcc ib_div2 20u
idiv3 vcc ib_div3 20u

* the unused Q of the second divider drives a copy of the third
xdummy d2q_p d2q_n dummy_p dummy_n dummyq_p dummyq_n ib_dummy vcc vss cml_div2 itail=1m
idummy vcc ib_dummy 20u
cdummy_p dummy_p vss 15f
cdummy_n dummy_n vss 15f
cdummyq_p dummyq_p vss 15f
cdummyq_n dummyq_n vss 15f

* wires of the level above
cw_d4i_p d4i_p vss 8f
cw_d4i_n d4i_n vss 8f
cw_d4q_p d4q_p vss 8f
cw_d4q_n d4q_n vss 8f
cw_d2_p d2_p vss 4f
cw_d2_n d2_n vss 4f
cw_d2q_p d2q_p vss 4f
cw_d2q_n d2q_n vss 4f
cw_d1_p d1_p vss 4f
cw_d1_n d1_n vss 4f
cw_d1q_p d1q_p vss 4f
cw_d1q_n d1q_n vss 4f

{loads(cells)}
"""


def transient(cells, frequency, amplitude):
    name = f"divider_{frequency / 1e9:.1f}ghz_{amplitude * 1e3:.0f}mv".replace(".", "g")
    step = 1 / (frequency * STEPS_PER_CYCLE)
    vectors = {
        "input": "v(tank_p)-v(tank_n)",
        "out_i": "v(d4i_p)-v(d4i_n)",
        "out_q": "v(d4q_p)-v(d4q_n)",
        "out_2": "v(d2_p)-v(d2_n)",
        "out_3": "v(d1_p)-v(d1_n)",
        "supply": "-i(vdiv1)",
    }
    vectors.update({f"vce_{device}": f"v({c})-v({e})" for device, (c, e) in TRANSISTORS.items()})
    control = "\n".join(
        [f"tran {step:.4g} {STOP:.4g} 0 {step:.4g}"]
        + [f"let {key} = {expression}" for key, expression in vectors.items()]
        + [write_vectors(f"{name}.txt", list(vectors))]
    )
    circuit = chain(cells, frequency, amplitude) + "\n.options method=trap\n"
    result = simulate(name, circuit, control)
    return result, result.waves(f"{name}.txt")


def input_capacitance():
    circuit = """
vcc vcc 0 {vcc}
vss vss 0 0
vtank_p tank_p 0 dc {vcc} ac 0.5
vtank_n tank_n 0 dc {vcc} ac 0.5 180
xdiv1 tank_p tank_n d4i_p d4i_n d4q_p d4q_n ib_div1 vcc vss cml_div2 itail=3m
idiv1 vcc ib_div1 20u
"""
    control = """
ac lin 1 8e9 8e9
let cin_p = -imag(i(vtank_p))/(2*pi*8e9*0.5)
let cin_n = imag(i(vtank_n))/(2*pi*8e9*0.5)
print cin_p cin_n
"""
    result = simulate("divider_cin", circuit, control)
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
    cells = available_cells(os.environ.get("SIGNOFF_NETLIST") or sys.exit("SIGNOFF_NETLIST not set"))
    cpu = 0.0
    vce_min = np.inf
    divides = {}
    chain_ok = True
    iq_error = None
    supply = None

    for frequency, amplitude in DRIVES:
        result, waves = transient(cells, frequency, amplitude)
        cpu += result.cpu_s
        run = judge(waves)
        key = f"{frequency / 1e9:.1f}"
        divides[key] = divides.get(key, True) and run["first"]
        chain_ok = chain_ok and run["chain"]
        vce_min = min(vce_min, run["vce"])
        print(f"# {frequency / 1e9:.1f} GHz, {amplitude:.2f} V a side: first {int(run['first'])}, "
              f"chain {int(run['chain'])}, least vce {run['vce']:.3f} V")

        if (frequency, amplitude) == IQ_DRIVE:
            if not run["first"]:
                sys.exit("the first divider does not divide at 8 GHz, so no I/Q error is defined")
            iq_error = iq_error_deg(run["edges"]["out_i"], run["edges"]["out_q"])
            supply = float(np.mean(waves["supply"][waves["time"] >= SETTLE]))

    result, cin = input_capacitance()
    cpu += result.cpu_s

    print(f"vce_min_v = {vce_min:.4f}")
    print(f"divides_7g3 = {int(divides['7.3'])}")
    print(f"divides_8g7 = {int(divides['8.7'])}")
    print(f"iq_error_deg = {iq_error:.3f}")
    print(f"supply_ma = {supply * 1e3:.4f}")
    print(f"chain_divides = {int(chain_ok)}")
    print(f"cin_ff = {cin * 1e15:.3f}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
