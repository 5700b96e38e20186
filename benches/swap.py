import os
import sys
from pathlib import Path

from lock import BAND, CODE
from loop import Loop, comparator_states, print_figures

ROOT = Path(__file__).resolve().parents[1]
STAGES = ["standins", "loop_filter", "pump", "tspc_div4", "cml2cmos", "cml_div2_3", "cml_div2_2", "cml_div2_1",
          "osc_core", "pfd"]
PORTS = ("ref por_n div_rstb en pre_sel0 pre_sel1 preset band0 band1 band2 band3 code0 code1 code2 code3 code4 "
         "icp0 icp1 icp2 icp3 wck_p wck_n i_p i_n q_p q_n fb clk_ctl clk_cnt phase_ok swing_lo swing_hi "
         "vctrl vcc vdd vss")

# divider chain from the feedback end back to the tank: the block, and the stand-in for its output
CHAIN = [
    ("tspc_div4", ["xfbdiv c1g div_rstb fb vdd vss tspc_div4", "xcntdiv fb div_rstb clk_cnt vdd vss tspc_div4",
                   "xctldiv ref por_n clk_ctl vdd vss tspc_div4"], "xfb phi div_rstb fb vdd fb_standin"),
    ("cml2cmos", ["xc2c d1_p d1_n c1g ib_c2c vcc vdd vss cml2cmos"], "xc1g phi c1g vdd cmos_standin ratio=8"),
    ("cml_div2_3", ["xdiv3 d2_p d2_n d1_p d1_n d1q_p d1q_n ib_div3 vcc vss cml_div2 itail=1m"],
     "xd1 phi d1_p d1_n vcc cml_standin ratio=8"),
    ("cml_div2_2", ["xdiv2 d4i_p d4i_n d2_p d2_n d2q_p d2q_n ib_div2 vcc vss cml_div2 itail=1.6m",
                    "xdummy_d2q_p d2q_p vss cap_cmim w=4.6u l=4.6u", "xdummy_d2q_n d2q_n vss cap_cmim w=4.6u l=4.6u"],
     "xd2 phi d2_p d2_n vcc cml_standin ratio=4"),
    ("cml_div2_1", ["xdiv1 tank_p tank_n d4i_p d4i_n d4q_p d4q_n ib_div1 vcc vss cml_div2 itail=3m",
                    "xbufi d4i_p d4i_n i_p i_n ib_bufi vcc vss cml_buffer itail=2.5m",
                    "xbufq d4q_p d4q_n q_p q_n ib_bufq vcc vss cml_buffer itail=2.5m",
                    "xdummy_d4q_p d4q_p vss cap_cmim w=4.8u l=4.8u", "xdummy_d4q_n d4q_n vss cap_cmim w=4.8u l=4.8u",
                    "xwck tank_p tank_n wck_p wck_n ib_wck vcc vss cml_buffer itail=4m",
                    "xpeak tank_p tank_n pk th_lo th_hi ithr ib_pk vcc vss peak_detector",
                    "xlo pk th_lo clk_ctl swing_lo vdd vss comparator",
                    "xhi pk th_hi clk_ctl swing_hi vdd vss comparator"],
     "xd4 phi d4i_p d4i_n vcc cml_standin ratio=2"),
]


def swap_top(stage):
    """The loop with the first `stage` blocks after the stand-ins on transistors."""
    real = set(STAGES[1:stage + 1])
    lines = [f".subckt swap_top {PORTS}"]

    lines.append("xfilter cp vctrl vss " + ("loop_filter" if "loop_filter" in real else "filter_standin"))
    if "pump" in real:
        lines += [
            "xbias en pre_sel0 pre_sel1 vpre ib_osc ib_div1 ib_div2 ib_div3 ib_c2c ib_wck ib_bufi ib_bufq ib_pk "
            "ithr iref vbase vvar vcc vdd vss bias",
            "xpump up upb dn dnb cp preset vpre icp0 icp1 icp2 icp3 iref vdd vss pump",
        ]
    else:
        lines.append("xpump up upb dn dnb cp preset vpre icp0 icp1 icp2 icp3 iref vdd vss pump_standin")
    lines.append("xpfd ref fb up upb dn dnb phase_ok vdd vss " + ("pfd" if "pfd" in real else "pfd_standin"))

    # oscillator
    if "osc_core" in real:
        lines += ["xcoil tank_p tank_n vcc coil_pi",
                  "xcore tank_p tank_n vctrl band0 band1 band2 band3 code0 code1 code2 code3 code4 ib_osc vbase "
                  "vvar vcc vdd vss osc_core",
                  "cw_tank_p tank_p vss 6f", "cw_tank_n tank_n vss 6f"]
    else:
        lines += ["xvco vctrl phi phase_vco", ".ic v(phi)=0", "xtankdrive phi tank_p tank_n vcc tank_standin"]

    # dividers
    for name, blocks, standin in CHAIN:
        if name not in real:
            lines.append(standin)
            break
        lines += blocks

    # outputs a stand-in leaves undriven
    for net in ["wck_p", "wck_n", "i_p", "i_n", "q_p", "q_n", "clk_ctl", "clk_cnt", "swing_lo", "swing_hi"]:
        lines.append(f"r_rest_{net} {net} vss 1meg")
    lines.append(".ends swap_top")
    return "\n".join(lines)


def main():
    stage = int(os.environ.get("SWAP_STAGE", "0"))
    if not 0 <= stage < len(STAGES):
        sys.exit(f"SWAP_STAGE must be 0 to {len(STAGES) - 1}")
    deck = Path(os.environ.get("SIGNOFF_DIR", ".")) / "swap_top.sp"
    deck.write_text(swap_top(stage) + "\n")
    loop = Loop(
        top="swap_top",
        includes=[ROOT / "benches" / "standins.sp", deck],
        band=BAND,
        code=CODE,
        filter_nodes=["xtop.cp", "xtop.xfilter.zero", "vctrl"],
    )
    if "cml_div2_1" in STAGES[1:stage + 1]:
        loop.initial.update(comparator_states("xtop.xlo", "xtop.xhi"))
    report, _ = loop.settle()
    report["stage"] = stage
    report["cpu_s"] = loop.cpu_s
    print_figures(report)


if __name__ == "__main__":
    main()
