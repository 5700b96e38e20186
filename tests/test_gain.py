import re
import shutil
import subprocess
from pathlib import Path

import pytest

import loop
from logic import RTL
from measure import MeasureError

BENCH = Path(__file__).resolve().parent / "cases" / "tb_gain_step.sv"


def line(f06, kvco):
    return lambda vctrl: f06 + kvco * (vctrl - 0.6)


# counts

def test_counts_at_the_target():
    assert loop.gain_counts(line(8e9, 410e6), 250e6) == (8108, 8192, 8275)


def test_counts_scale_with_the_reference():
    # 82 MHz over 7.84 GHz is 1.046 % at 245 MHz
    assert loop.gain_counts(line(7.84e9, 410e6), 245e6) == (8106, 8192, 8277)
    assert loop.gain_counts(line(8e9, 410e6), 255e6)[1] == 8031


def test_count_offset_moves_the_far_counts_apart():
    assert loop.gain_counts(line(8e9, 410e6), 250e6, 2) == (8106, 8192, 8277)
    assert loop.gain_counts(line(8e9, 410e6), 250e6, -2) == (8110, 8192, 8273)


def test_counts_are_floored():
    # 8192.9 and 8191.1 counts
    assert loop.gain_counts(line(8e9 + 0.9 * 8e9 / 8192, 410e6), 250e6)[1] == 8192
    assert loop.gain_counts(line(8e9 - 0.9 * 8e9 / 8192, 410e6), 250e6)[1] == 8191


def test_counts_need_a_frequency():
    with pytest.raises(MeasureError):
        loop.gain_counts(lambda vctrl: float("nan"), 250e6)
    with pytest.raises(MeasureError):
        loop.gain_counts(lambda vctrl: -1.0, 250e6)
    with pytest.raises(MeasureError):
        loop.gain_counts(line(8e9, 410e6), 0.0)


# icp

def test_icp_of_a_slope_of_410_mhz_per_volt():
    # D = 83, and 83 (217 + 14 k) < 21825 for k up to 3
    assert loop.icp_code((8108, 8192, 8275)) == 4
    assert loop.gain_code(line(8e9, 410e6)) == (4, (8108, 8192, 8275))


def test_icp_takes_the_lower_segment_when_fast():
    # 93 counts below 0.6 V (k up to 1) and 108 above (no k)
    assert loop.icp_code((8100, 8193, 8301)) == 2
    assert loop.icp_code((8100, 8192, 8300)) == 0


def test_icp_follows_the_segment_toward_the_lock_point():
    # 300 MHz/V below 0.6 V and 500 MHz/V above it
    def bent(vctrl):
        return 8e9 + 400e6 * (vctrl - 0.6) + 250e6 * (vctrl - 0.6) ** 2

    fast, _ = loop.gain_code(lambda vctrl: bent(vctrl) + 20e6)
    slow, _ = loop.gain_code(lambda vctrl: bent(vctrl) - 20e6)
    assert fast > slow


def test_icp_of_a_slope_half_as_steep():
    assert loop.icp_code((8150, 8192, 8234)) == 15
    # 80 (217 + 14 k) < 21825 for k up to 3, and 79 (217 + 14 k) for k up to 4
    assert loop.icp_code((8192 - 80, 8192, 8192 + 80)) == 4
    assert loop.icp_code((8192 - 79, 8192, 8192 + 79)) == 5
    assert loop.icp_code((8192 - 166, 8192, 8192 + 166)) == 0


def test_icp_needs_rising_counts():
    with pytest.raises(MeasureError):
        loop.icp_code((8300, 8192, 8100))
    with pytest.raises(MeasureError):
        loop.icp_code((8108, 8192))


# the same counts through the logic's gain step in Icarus

# (8068, 8140, 8213) are the counts of 7950 MHz at 0.6 V and 352.58 MHz/V, and the next five lines lie
# near ss_hot too: a rule on the unfloored slope gave 10, 8, 8, 10, 13 and 7 for them
CASES = [
    (8108, 8192, 8275), (8100, 8193, 8301), (8100, 8192, 8300), (8150, 8192, 8234), (8026, 8192, 8358),
    (8110, 8192, 8274), (8109, 8192, 8275), (8078, 8192, 8306), (8077, 8192, 8307),
    (8068, 8140, 8213), (8039, 8115, 8190), (8138, 8217, 8296), (8199, 8268, 8338), (8201, 8263, 8325),
    (8063, 8145, 8228),
]


def rtl_gain_step(counts, workdir):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic's gain step")
    table = workdir / "counts.txt"
    table.write_text("".join(f"{low} {middle} {high}\n" for low, middle, high in counts))
    image = workdir / "tb_gain_step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_gain_step", *map(str, RTL), str(BENCH)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image), f"+counts={table}"], check=True, capture_output=True,
                            text=True).stdout
    found = re.findall(r"^counts (\d+) (\d+) (\d+) icp = (\d+)$", output, re.MULTILINE)
    return {tuple(int(value) for value in row[:3]): int(row[3]) for row in found}


def test_gain_rule_matches_the_logic(tmp_path):
    rtl = rtl_gain_step(CASES, tmp_path)
    assert sorted(rtl) == sorted(CASES)
    for counts in CASES:
        assert loop.icp_code(counts) == rtl[counts], counts
    assert len(set(rtl.values())) >= 8
