import sys
from dataclasses import dataclass, field

import numpy as np

import measure
from spice import SimulationError, corner_value, simulate, write_vectors

FREF = 250e6
DIVISION = 32
PERIOD = 1 / FREF
TARGET = DIVISION * FREF
STEPS_PER_CYCLE = 50
RELEASE = 10e-9
WINDOW_CYCLES = 10
START_ERROR_LIMIT = 5e6

LOGIC_INPUTS = ["en", "pre_sel0", "pre_sel1", "preset", "band0", "band1", "band2", "band3",
                "code0", "code1", "code2", "code3", "code4", "icp0", "icp1", "icp2", "icp3"]
TOP_PORTS = ("ref por_n div_rstb en pre_sel0 pre_sel1 preset band0 band1 band2 band3 code0 code1 code2 code3 code4 "
             "icp0 icp1 icp2 icp3 wck_p wck_n i_p i_n q_p q_n fb clk_ctl clk_cnt phase_ok swing_lo swing_hi "
             "vctrl vcc vdd 0")


@dataclass
class Loop:
    top: str
    includes: list
    band: int
    code: int
    icp: int = 4
    pre_sel: int = 1
    filter_nodes: list = field(default_factory=list)
    initial: dict = field(default_factory=dict)
    vectors: list = field(default_factory=list)
    cpu_s: float = 0.0

    def settings(self):
        bits = {"en": 1, "preset": 0}
        for index in range(2):
            bits[f"pre_sel{index}"] = (self.pre_sel >> index) & 1
        for index in range(4):
            bits[f"band{index}"] = (self.band >> index) & 1
        for index in range(5):
            bits[f"code{index}"] = (self.code >> index) & 1
        for index in range(4):
            bits[f"icp{index}"] = (self.icp >> index) & 1
        return bits

    def circuit(self, ref_edge=None, preload=None):
        lines = [f".include {path}" for path in self.includes]
        lines += [
            ".option method=trap",
            "vvdd vdd 0 {vdd}",
            "vvcc vcc 0 {vcc}",
            f"xtop {TOP_PORTS} {self.top}",
        ]

        # logic inputs, static
        for name, bit in self.settings().items():
            level = "{vdd}" if bit else "0"
            lines += [f"v_{name} {name}_drive 0 {level}", f"r_{name} {name}_drive {name} 1k"]

        # divider reset release, both resets together
        for reset in ("por_n", "div_rstb"):
            lines += [f"v_{reset} {reset}_drive 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 50e-12:.6e} {{vdd}})",
                      f"r_{reset} {reset}_drive {reset} 1k"]

        # reference through 50 ohm, first edge placed by the caller
        if ref_edge is None:
            lines.append("v_ref ref_drive 0 0")
        else:
            lines.append(f"v_ref ref_drive 0 pulse(0 {{vdd}} {ref_edge - 25e-12:.6e} 50p 50p "
                         f"{PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})")
        lines.append("r_ref ref_drive ref 50")

        # phy and logic loads
        for net in ["wck_p", "wck_n", "i_p", "i_n", "q_p", "q_n"]:
            lines.append(f"c_phy_{net} {net} 0 150f")
        for net in ["clk_ctl", "clk_cnt", "phase_ok", "swing_lo", "swing_hi"]:
            lines.append(f"c_logic_{net} {net} 0 5f")

        initial = dict(self.initial)
        if preload is not None:
            initial.update({node: preload for node in self.filter_nodes})
        if initial:
            lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in initial.items()))
        return "\n".join(lines)

    def run(self, name, stop, fmax, **kwargs):
        step = 1 / (fmax * STEPS_PER_CYCLE)
        vectors = ["v(xtop.tank_p)", "v(xtop.tank_n)", "v(ref)", "v(fb)", "v(vctrl)", "i(vvdd)", "i(vvcc)"]
        vectors += self.vectors
        control = "\n".join([
            "save " + " ".join(vectors),
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
            write_vectors(f"{name}.dat", vectors),
        ])
        result = simulate(name, self.circuit(**kwargs), control)
        self.cpu_s += result.cpu_s
        return result.waves(f"{name}.dat")

    def oscillator_frequency(self, waves, start, stop):
        tank = waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"]
        edges = measure.window(measure.crossings(waves["time"], tank, 0.0, "rise"), start, stop)
        return measure.frequency(edges)

    def open_loop(self, name, vctrl):
        """Filter preloaded to vctrl, reference held low: oscillator frequency and first feedback edge."""
        waves = self.run(name, RELEASE + 8e-9, TARGET * 1.1, preload=vctrl)
        frequency = self.oscillator_frequency(waves, RELEASE - 4e-9, RELEASE)
        fb_edges = measure.window(measure.crossings(waves["time"], waves["v(fb)"], corner_value("vdd") / 2), RELEASE)
        if fb_edges.size == 0:
            raise SimulationError(f"{name}: no feedback edge within 8 ns of the divider release")
        return frequency, float(fb_edges[0])

    def find_vctrl(self, target=TARGET, guesses=(0.5, 0.7), tolerance=0.5e6, tries=5):
        """Secant search on the preloaded vctrl. The forced vctrl of an ideal source would hold the
        varactors' source and drain at an AC ground, which the loop filter does not."""
        points = []
        vctrl = guesses[0]
        for attempt in range(tries):
            frequency, first_fb = self.open_loop(f"open{attempt}", vctrl)
            points.append((vctrl, frequency, first_fb))
            if abs(frequency - target) < tolerance:
                break
            if len(points) == 1:
                vctrl = guesses[1]
                continue
            (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
            if f1 == f0:
                raise SimulationError("oscillator frequency does not move with vctrl")
            vctrl = float(np.clip(v1 + (target - f1) * (v1 - v0) / (f1 - f0), 0.2, 1.0))
        return min(points, key=lambda point: abs(point[1] - target)), len(points)

    def settle(self, phase_step=20e-12, settle=300e-9):
        (vctrl, start_frequency, first_fb), runs = self.find_vctrl()
        report = {
            "vctrl_start_v": vctrl,
            "start_error_mhz": (start_frequency - TARGET) / 1e6,
            "search_runs": runs,
        }
        if abs(start_frequency - TARGET) > START_ERROR_LIMIT:
            print_figures(report)
            sys.exit(f"starting frequency error {report['start_error_mhz']:.2f} MHz exceeds 5 MHz")

        # the loop, reference leading the first feedback edge
        ref_edge = first_fb - phase_step
        stop = ref_edge + settle + PERIOD / 2
        waves = self.run("loop", stop, TARGET * 1.1, ref_edge=ref_edge, preload=vctrl)
        report.update(lock_figures(waves, stop, corner_value("vdd"), corner_value("vcc")))
        return report, waves


def comparator_states(*instances):
    """Latch states of the comparators, which the operating point leaves balanced."""
    vdd = corner_value("vdd")
    states = {}
    for instance in instances:
        states[f"{instance}.q"] = 0.0
        states[f"{instance}.qb"] = vdd
    return states


def lock_figures(waves, stop, vdd, vcc, cycles=WINDOW_CYCLES):
    time = waves["time"]
    ref_edges = measure.crossings(time, waves["v(ref)"], vdd / 2)
    ref_edges = ref_edges[ref_edges <= stop - PERIOD / 2]
    fb_edges = measure.crossings(time, waves["v(fb)"], vdd / 2)
    if ref_edges.size < cycles + 2:
        raise measure.MeasureError("too few reference edges for the settled window")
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


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
