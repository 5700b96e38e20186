import math
import sys

import numpy as np

from measure import MeasureError, average, crossings, cycle_ratio, duty_pct, window
from spice import corner_value, simulate, write_vectors

CML_PERIOD = 1e-9
CML_SWING = 0.3
CML_LOAD_OHM = 600
CML_EDGE = 80e-12
REF_PERIOD = 4e-9
REF_DELAY = 0.2e-9
LOGIC_EDGE = 50e-12
RELEASE = 10.75e-9
SETTLED = 32e-9
# the count and control dividers rise for the third time after SETTLED near 65 ns (65.4 ns at ss_hot), so
# their ratios and supplies span two 16 ns output cycles
STOP = 66.5e-9
OUTPUT_CYCLES = 2
OUTPUT_PERIOD = 4 * REF_PERIOD

# 100 steps a cycle of c1g. Against 200 the duty reads 0.0001 % lower, the delays 0.3 % longer and the
# supplies within 0.04 %, with the same ratios and reset edges.
MAX_STEP = 10e-12

# clock period and settling cycles of each extreme, each run on its own and judged over 22 clock cycles
EXTREMES = {"slow": (1 / 62e6, 4), "fast": (1 / 1.1e9, 20)}
EXTREME_CYCLES = 22
EXTREME_STEPS = 64
AC_FREQUENCY = 1e9


def reset_edges(input_rises, release, output_rises):
    """Input rising edges after the reset release up to the first output rise, that edge included."""
    input_rises = np.asarray(input_rises, dtype=float)
    output_rises = np.asarray(output_rises, dtype=float)
    if not math.isfinite(release):
        raise MeasureError("the reset release time is not finite")
    if np.any(output_rises <= release):
        raise MeasureError("the output rose while reset was held")
    if output_rises.size == 0:
        raise MeasureError("the output never rose after the reset release")
    first = output_rises[0]
    return int(np.count_nonzero((input_rises > release) & (input_rises < first)))


def latency(cause_edges, effect_edges):
    """Mean delay from each effect edge back to the latest cause edge before it."""
    cause_edges = np.asarray(cause_edges, dtype=float)
    effect_edges = np.asarray(effect_edges, dtype=float)
    if effect_edges.size == 0:
        raise MeasureError("no effect edge")
    delays = []
    for edge in effect_edges:
        earlier = cause_edges[cause_edges < edge]
        if earlier.size == 0:
            raise MeasureError(f"no cause edge before the effect edge at {edge:.4e} s")
        delays.append(edge - earlier[-1])
    return float(np.mean(delays))


def circuit():
    low = f"{{vcc-{CML_SWING}}}"
    half = CML_PERIOD / 2 - CML_EDGE
    ref_half = REF_PERIOD / 2 - LOGIC_EDGE
    return f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vsup_c2c vdd vdd_c2c 0
vsup_fb vdd vdd_fb 0
vsup_count vdd vdd_count 0
vsup_ctl vdd vdd_ctl 0

* third divider output, 0.5 mA switched into {CML_LOAD_OHM} ohm loads
vsrc_p src_p 0 pulse({low} {{vcc}} 0 {CML_EDGE} {CML_EDGE} {half} {CML_PERIOD})
vsrc_n src_n 0 pulse({{vcc}} {low} 0 {CML_EDGE} {CML_EDGE} {half} {CML_PERIOD})
rsrc_p src_p d1_p {CML_LOAD_OHM}
rsrc_n src_n d1_n {CML_LOAD_OHM}
ccol_p d1_p 0 10f
ccol_n d1_n 0 10f
cw_d1_p d1_p 0 4f
cw_d1_n d1_n 0 4f
ib_c2c vcc ib_c2c 20u

vref ref_src 0 pulse(0 {{vdd}} {REF_DELAY} {LOGIC_EDGE} {LOGIC_EDGE} {ref_half} {REF_PERIOD})
rref ref_src ref 50
cw_ref ref 0 10f

vrst rst_src 0 pwl(0 0 {RELEASE - LOGIC_EDGE / 2} 0 {RELEASE + LOGIC_EDGE / 2} {{vdd}})
rrst rst_src rstb 1k

xc2c d1_p d1_n c1g ib_c2c vcc vdd_c2c 0 cml2cmos
xfb c1g rstb fb vdd_fb 0 tspc_div4
xcount fb rstb clk_cnt vdd_count 0 tspc_div4
xctl ref rstb clk_ctl vdd_ctl 0 tspc_div4

* loads
cpfd_fb fb 0 5f
cw_fb fb 0 20f
clogic_cnt clk_cnt 0 5f
cw_cnt clk_cnt 0 10f
ccomp_ctl clk_ctl 0 10f
clogic_ctl clk_ctl 0 5f
cw_ctl clk_ctl 0 10f
"""


def control():
    vectors = ["v(d1_p)", "v(d1_n)", "v(c1g)", "v(fb)", "v(clk_cnt)", "v(ref)", "v(clk_ctl)", "v(rstb)",
               "i(vsup_c2c)", "i(vsup_fb)", "i(vsup_count)", "i(vsup_ctl)"]
    return "\n".join([f"tran 1p {STOP} 0 {MAX_STEP:g}", write_vectors("tspc.txt", vectors)])


def extremes_circuit(name, period):
    half = period / 2 - LOGIC_EDGE
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vrst rstb 0 {vdd}",
        f"vclk_{name} clk_src_{name} 0 pulse(0 {{vdd}} 0 {LOGIC_EDGE} {LOGIC_EDGE} {half} {period})",
        f"rclk_{name} clk_src_{name} clk_{name} 1k",
        f"x{name} clk_{name} rstb out_{name} vdd 0 tspc_div4",
        f"cload_{name} out_{name} 0 25f",
    ])


def extremes_control(name, period, settling):
    stop = (settling + EXTREME_CYCLES) * period
    vectors = [f"v(clk_{name})", f"v(out_{name})"]
    return "\n".join([f"tran 2p {stop:.6e} 0 {period / EXTREME_STEPS:.4e}",
                      write_vectors(f"tspc_{name}.txt", vectors)])


def capacitance_circuit():
    return f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vac_p d1_p 0 dc {{vcc-{CML_SWING / 2}}} ac 1
vac_n d1_n 0 dc {{vcc-{CML_SWING / 2}}} ac 1 180
ib_c2c vcc ib_c2c 20u
xc2c d1_p d1_n c1g ib_c2c vcc vdd 0 cml2cmos
xfb c1g 0 fb vdd 0 tspc_div4
"""


def capacitance_control():
    return "\n".join([
        f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
        "let input_current = imag(-i(vac_p))",
        "print input_current",
    ])


def main():
    vdd = corner_value("vdd")
    level = vdd / 2

    result = simulate("tspc", circuit(), control())
    waves = result.waves("tspc.txt")
    time = waves["time"]
    rises = {name: crossings(time, waves[f"v({name})"], level, "rise")
             for name in ("c1g", "fb", "clk_cnt", "ref", "clk_ctl")}
    release = crossings(time, waves["v(rstb)"], level, "rise")
    if release.size != 1:
        raise MeasureError(f"{release.size} reset releases found, expected one")
    cml = crossings(time, waves["v(d1_p)"] - waves["v(d1_n)"], 0.0, "rise")

    figures = {
        "duty_pct": duty_pct(time, waves["v(c1g)"], level, SETTLED, STOP),
        "fb_ratio": cycle_ratio(window(rises["c1g"], SETTLED), window(rises["fb"], SETTLED)),
        "count_ratio": cycle_ratio(window(rises["fb"], SETTLED), window(rises["clk_cnt"], SETTLED)),
        "ctl_ratio": cycle_ratio(window(rises["ref"], SETTLED), window(rises["clk_ctl"], SETTLED)),
        "reset_edges": reset_edges(rises["c1g"], release[0], rises["fb"]),
        "count_reset_edges": reset_edges(rises["fb"], release[0], rises["clk_cnt"]),
        "ctl_reset_edges": reset_edges(rises["ref"], release[0], rises["clk_ctl"]),
        "c2c_delay_ps": 1e12 * latency(cml, window(rises["c1g"], SETTLED)),
    }
    figures["delay_ps"] = figures["c2c_delay_ps"] + 1e12 * latency(rises["c1g"], window(rises["fb"], SETTLED))

    # whole output cycles, so every divider is averaged alike
    stop = SETTLED + OUTPUT_CYCLES * OUTPUT_PERIOD
    for name in ("c2c", "fb", "count", "ctl"):
        figures[f"{name}_supply_ua"] = 1e6 * average(time, waves[f"i(vsup_{name})"], SETTLED, stop)

    cpu = result.cpu_s
    for name, (period, settling) in EXTREMES.items():
        extreme = simulate(f"tspc_{name}", extremes_circuit(name, period), extremes_control(name, period, settling))
        cpu += extreme.cpu_s
        waves = extreme.waves(f"tspc_{name}.txt")
        time = waves["time"]
        clock = window(crossings(time, waves[f"v(clk_{name})"], level, "rise"), settling * period)
        out = window(crossings(time, waves[f"v(out_{name})"], level, "rise"), settling * period)
        figures[f"{name}_ratio"] = cycle_ratio(clock, out)

    capacitance = simulate("tspc_cin", capacitance_circuit(), capacitance_control())
    figures["c2c_cin_ff"] = 1e15 * capacitance["input_current"] / (2 * math.pi * AC_FREQUENCY)

    figures["cpu_s"] = cpu + capacitance.cpu_s
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"tspc: {error}")
