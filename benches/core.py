import resource
import sys
from pathlib import Path

import core_op
import taps
from measure import MeasureError
from spice import corner_value, environment, write_vectors
from startup import SAFE_CODE, admittances, band_survey, settings, weakest_band
from vco import STEP, SWING_STOP, kick, tone

# tank loads a side, as (farad, ohm) to ground, from .ac of each schematic at 8 GHz with the tank driven
# differentially at its 1.5 V common mode; C at tt, R the least of tt, ss_hot and ff_cold
BUFFER_LOAD = (21.0e-15, 9.8e3)  # cml_buffer itail=4m into the 150 fF of the phy, bias 20 uA
DETECTOR_LOAD = (5.1e-15, 113e3)  # peak_detector with ithr and ibias at 20 uA and its comparator gates
DIVIDER_LOAD = (21.3e-15, 78e3)  # cml_div2 itail=3m with the loads of its next stages as in the vco bench
WIRE_F = 6e-15  # cw_tank of tank_loaded in pll_top, 60 um of Metal5 to the three loads

# bias block outputs at the bandgap's nominal 10 uA a unit, each into its own output branch of bias.sp so
# that vbase and vvar follow the corner's devices. The bias block's own currents move about 10 % with the
# resistor corner (low at ss_hot), which this bench leaves out and the vco bench keeps.
IB_OSC_A = 20e-6  # xmo_ib_osc, two units
VBASE_A = 80e-6  # xmvb, eight units into xrvb and xqvb
VVAR_A = 40e-6  # xmvv, four units into xroff and xmvv2

# the ideal current into vbase leaves the node without a path while the diode is off in a gmin step
# (singular at vbase, ss_hot), so the operating point starts from one vbe and the resistor's drop
VBASE_GUESS = ("v(vbase)=1.0", "v(vbd)=0.75")


def netlist(vcc, vdd, bias_rise=None):
    """osc_core and coil_pi with the loads, the bias and the loop filter's output as models; with
    bias_rise, the bias currents ramp on from zero over that time at the start of a transient."""
    def source(amps):
        if bias_rise is None:
            return f"dc {amps:g}"
        return f"pwl(0 0 {bias_rise:g} {amps:g})"

    drives = []
    for name in [f"band{k}" for k in range(4)] + [f"code{k}" for k in range(5)]:
        drives.append(f"v{name} {name}_drive 0 dc 0")
        drives.append(f"r{name} {name}_drive {name} 1k")
    loads = []
    for label, (farad, ohm) in (("buffer", BUFFER_LOAD), ("detector", DETECTOR_LOAD), ("divider", DIVIDER_LOAD)):
        for side in ("p", "n"):
            loads.append(f"c{label}_{side} tank_{side} 0 {farad:g}")
            loads.append(f"r{label}_{side} tank_{side} 0 {ohm:g}")
    return f"""
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
{chr(10).join(drives)}

* loop filter output, r3 and c3; c1 and c2 are shorts at 8 GHz
vcp cp 0 dc 0.35
rfilter cp vctrl 2k
cfilter vctrl 0 0.3p

* bias outputs
iosc vcc ib_osc {source(IB_OSC_A)}
ivbase vcc vbase {source(VBASE_A)}
xrvb vbase vbd 0 rppd w=1u l=13.3u
xqvb vbd vbd 0 0 npn13G2 Nx=1
ivvar vcc vvar {source(VVAR_A)}
xroff vvar vvd 0 rppd w=4u l=120u
xmvv2 vvd vvd 0 0 sg13_lv_nmos w=320u l=1u ng=32 as=63.8p ad=60.8p ps=352.76u pd=332.16u

{core_op.start_line(extra=VBASE_GUESS)}

* tank
xcoil tank_p tank_n vcc coil_pi
xcore tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ib_osc vbase vvar
+ vcc vdd 0 osc_core
cw_tank_p tank_p 0 {WIRE_F:g}
cw_tank_n tank_n 0 {WIRE_F:g}

* buffer, detector and first divider inputs
{chr(10).join(loads)}
"""


def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = corner_value("vdd")
    gain, f0, rp = band_survey(admittances(netlist(corner_value("vcc"), vdd), vdd, name="core_gain"))
    weakest = weakest_band(gain)
    print(f"safe_gain = {gain[weakest]:.3f}")
    print(f"safe_gain_band = {weakest}")
    print(f"safe_code = {SAFE_CODE}")
    print(f"safe_rp_ohm = {rp[weakest]:.1f}")
    print(f"safe_f0_ghz = {f0[weakest] / 1e9:.4f}")

    settling = taps.settling()
    print(f"tap_settle_mv = {settling.error_mv:.3f}")
    print(f"tap_settle_worst = {settling.worst_tap}")
    print(f"tap_tau_us = {settling.tau_s * 1e6:.3f}")
    for k, level in enumerate(settling.settled_v):
        print(f"tap{k}_v = {level:.4f}")
    print(f"cpu_taps_s = {settling.cpu_s:.1f}")
    print("bias currents at their nominal 10 uA a unit, loads and vctrl as modelled in benches/core.py; "
          f"the taps' error {taps.WINDOW_OPENS * 1e6:g} us after the bias steps on, tail dac off")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime):.1f}")


# core_tone: one settled oscillator run in each of the outer bands, on whichever netlist of the core the
# configuration simulates, to compare Magic's netlist with the merged one (doc/layout.md)
TONE_BANDS = (0, 15)
TONE_CODE = 16
TONE_VCTRL = 0.35


def core_elements(path, cell="osc_core"):
    """MOS instances and capacitors of the cell's subcircuit in a netlist file, as counts."""
    inside, mos, capacitors = False, 0, 0
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0][0] in "xXmM" and any(token.lower() in ("sg13_lv_nmos", "sg13_lv_pmos")
                                                       for token in tokens):
            mos += 1
        elif inside and tokens[0][0] in "cC":
            capacitors += 1
    if mos == 0:
        raise MeasureError(f"no MOS in {cell} of {Path(path).name}")
    return mos, capacitors


def tone_main():
    vdd = corner_value("vdd")
    circuit = netlist(corner_value("vcc"), vdd) + kick()
    mos, capacitors = core_elements(environment()["netlist"])
    print(f"netlist_mos = {mos}")
    print(f"netlist_capacitors = {capacitors}")
    total = 0.0
    for band in TONE_BANDS:
        name = f"core_tone_b{band}"
        control = settings(band, TONE_CODE, TONE_VCTRL, vdd) + [
            f"tran {STEP} {SWING_STOP} 0 {STEP}",
            "let vd = v(tank_p) - v(tank_n)",
            write_vectors(f"{name}.txt", ["vd"]),
        ]
        result = core_op.simulate(name, circuit, "\n".join(control))
        waves = result.waves(f"{name}.txt")
        try:
            freq, swing = tone(waves["time"], waves["vd"])
        except MeasureError as error:
            raise MeasureError(f"band {band}: {error}") from None
        total += result.cpu_s
        print(f"f_b{band}_ghz = {freq / 1e9:.6f}")
        print(f"swing_b{band}_mv = {swing * 1e3:.2f}")
        print(f"cpu_b{band}_s = {result.cpu_s:.1f}")
    print(f"code {TONE_CODE}, vctrl {TONE_VCTRL} V, {SWING_STOP * 1e9:g} ns from a kick, loads as in benches/core.py")
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["tone"]:
            tone_main()
        elif sys.argv[1:]:
            sys.exit(f"core: unknown argument {' '.join(sys.argv[1:])}")
        else:
            main()
    except (MeasureError, RuntimeError) as error:
        sys.exit(f"core: {error}")
