import resource
import sys

import core_op
from measure import MeasureError
from spice import corner_value
from startup import SAFE_CODE, admittances, band_survey, weakest_band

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
VVAR_A = 10e-6  # xmvv, one unit into xroff and xmvv2

# the ideal current into vbase leaves the node without a path while the diode is off in a gmin step
# (singular at vbase, ss_hot), so the operating point starts from one vbe and the resistor's drop
VBASE_GUESS = ("v(vbase)=1.0", "v(vbd)=0.75")


def netlist(vcc, vdd):
    """osc_core and coil_pi with the loads, the bias and the loop filter's output as models."""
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
iosc vcc ib_osc dc {IB_OSC_A:g}
ivbase vcc vbase dc {VBASE_A:g}
xrvb vbase vbd 0 rppd w=1u l=13.3u
xqvb vbd vbd 0 0 npn13G2 Nx=1
ivvar vcc vvar dc {VVAR_A:g}
xroff vvar vvd 0 rppd w=1u l=120u
xmvv2 vvd vvd 0 0 sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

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
    sweeps = admittances(netlist(corner_value("vcc"), vdd), vdd, name="core_gain")
    gain, resonance, rp = band_survey(sweeps)
    weakest = weakest_band(gain)
    print(f"safe_gain = {gain[weakest]:.3f}")
    print(f"safe_gain_band = {weakest}")
    print(f"safe_code = {SAFE_CODE}")
    print(f"safe_rp_ohm = {rp[weakest]:.1f}")
    print(f"safe_f0_ghz = {resonance[weakest] / 1e9:.4f}")
    print("bias currents at their nominal 10 uA a unit, loads and vctrl as modelled in benches/core.py")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError) as error:
        sys.exit(f"core: {error}")
