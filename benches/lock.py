import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import Loop, print_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# preset codes at tt: the band holding 8 GHz nearest mid vctrl, a code inside the swing window
BAND = 8
CODE = 16
ICP = 4


def main():
    loop = Loop(
        top="pll_top",
        includes=[ROOT / "analog" / "pll_top.sp"],
        band=BAND,
        code=CODE,
        icp=ICP,
        filter_nodes=["xtop.cp", "xtop.xfilter.zero", "vctrl"],
    )
    report, _ = loop.settle()
    report["cpu_s"] = loop.cpu_s
    print_figures(report)


if __name__ == "__main__":
    main()
