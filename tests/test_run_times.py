import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from run_times import TimeError, bench_runs, clock, main, read_cpu, table  # noqa: E402


def bench_log(root, folder, text):
    path = root / folder / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_the_cpu_line_is_read_and_others_like_it_are_not():
    assert read_cpu("band = 13\noscillator_cpu_s = 123.8\ncpu_s = 355.8\n") == 355.8
    assert read_cpu("cpu_s = 2.5e3") == 2500.0


@pytest.mark.parametrize("text", ["band = 13\n", "oscillator_cpu_s = 3\n", "cpu_s = 12.3.4\n", "cpu_s = nan\n",
                                  "cpu_s = -3\n", "cpu_s = \n", "cpu_s = 1\ncpu_s = 2\n"])
def test_a_missing_or_garbled_cpu_line_fails(text):
    with pytest.raises(TimeError):
        read_cpu(text)


def test_known_table(tmp_path, capsys):
    runs = {"pll/spec/lock/tt": 2452.0, "pll/spec/pump/tt_sample_1": 200.0, "pll/spec/vco/ss_hot": 1000.0,
            "pll/spec/compare/tt": 2281.0, "pll/spec/cycles/tt": 880.0, "pll/spec/filter/tt": 0.4,
            "core/spec/core/tt": 40.0}
    for folder, cpu in runs.items():
        bench_log(tmp_path, folder, f"figure = 1\ncpu_s = {cpu}\n")
    assert main([str(tmp_path), "--wall", "5832"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "wall time of the whole run: 1 h 37 min 12 s (5832 s)"
    assert out[1] == "CPU of every bench run: 1 h 54 min 13 s (6853 s) over 7 runs"
    assert out[2] == "the 5 longest bench runs by CPU:"
    assert [line.split()[-1] for line in out[3:8]] == ["pll/lock/tt", "pll/compare/tt", "pll/vco/ss_hot",
                                                      "pll/cycles/tt", "pll/pump/tt_sample_1"]
    assert out[3] == "     2452.0 s  pll/lock/tt"
    assert len(out) == 8


def test_a_run_without_its_cpu_line_is_named_and_fails(tmp_path, capsys):
    bench_log(tmp_path, "pll/spec/vco/tt", "cpu_s = 900\n")
    bench_log(tmp_path, "pll/spec/lock/tt", "lock: starting frequency error 9 MHz exceeds 5 MHz\n")
    assert main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "over 1 runs" in out and "no CPU time: pll/lock/tt: no cpu_s line" in out


def test_no_runs_or_no_folder_fails(tmp_path):
    assert main([str(tmp_path)]) == 1
    assert main([str(tmp_path / "missing")]) == 1
    with pytest.raises(TimeError):
        bench_runs(tmp_path / "missing")


def test_durations_read_as_clock_time():
    assert clock(59.6) == "1 min 00 s"
    assert clock(3600) == "1 h 00 min 00 s"
    with pytest.raises(TimeError):
        clock(float("nan"))
    lines, unread = table([("a", 1.0), ("b", TimeError("no cpu_s line"))], longest=5)
    assert lines[1] == "the 1 longest bench runs by CPU:" and unread[0][0] == "b"
