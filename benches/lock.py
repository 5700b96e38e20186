from pathlib import Path

from loop import Loop, comparator_states, print_figures

ROOT = Path(__file__).resolve().parents[1]

# preset codes from the vco bench at tt: band 8 holds 8 GHz at vctrl 0.75 V, code 15 puts the swing
# inside the window
BAND = 8
CODE = 15
ICP = 4


def main():
    loop = Loop(
        top="pll_top",
        includes=[ROOT / "analog" / "pll_top.sp"],
        band=BAND,
        code=CODE,
        icp=ICP,
        filter_nodes=["xtop.cp", "xtop.xfilter.zero", "vctrl"],
        initial=comparator_states("xtop.xlo", "xtop.xhi"),
    )
    report, _ = loop.settle()
    report["cpu_s"] = loop.cpu_s
    print_figures(report)


if __name__ == "__main__":
    main()
