from pathlib import Path

import pytest

from spice import SimulationError, check_log, detector_guesses, nodeset, parse_measures, read_waves

CASES = Path(__file__).parent / "cases"


def test_measures_are_read_with_their_sign_and_exponent():
    measures = parse_measures("a = 1.5e-09 targ= 2e-09\n  b_2   =  -3.25e+01\nnot a measure\n")
    assert measures == {"a": 1.5e-09, "b_2": -32.5}


def test_failed_measure_stops_the_bench():
    text = (CASES / "ngspice_measures.log").read_text()
    assert parse_measures(text)["good"] == 1e-9
    with pytest.raises(SimulationError, match="failed"):
        check_log("case", text)
    check_log("case", text, may_fail=[r"meas tran bad"])


@pytest.mark.parametrize(
    "line",
    ["Error: measure  bad  trig(TRIG) : out of interval", "doAnalyses: TRAN:  Timestep too small"],
)
def test_error_lines_stop_the_bench(line):
    with pytest.raises(SimulationError):
        check_log("case", f"ok\n{line}\n")


def test_waveforms_are_read_by_name():
    waves = read_waves(CASES / "waves_good.dat")
    assert list(waves) == ["time", "v(ref)", "v(fb)"]
    assert waves["v(ref)"][1] == 0.6
    assert waves["v(fb)"][2] == 0.0


def test_garbled_or_missing_waveforms_fail():
    with pytest.raises(SimulationError):
        read_waves(CASES / "waves_garbled.dat")
    with pytest.raises(SimulationError):
        read_waves(CASES / "no_such_file.dat")


def test_detector_guesses_sit_below_vcc_by_the_rest_levels():
    guesses = detector_guesses("xpeak", 1.5)
    assert "v(xpeak.rect)=0.756" in guesses
    assert "v(xpeak.ref)=0.677" in guesses
    assert "v(pk)=0.756" in guesses
    # th_hi stands above th_lo, both above the replica
    values = dict(guess[2:].split(")=") for guess in guesses)
    assert float(values["th_hi"]) > float(values["th_lo"]) > float(values["xpeak.ref"])
    assert detector_guesses("xtank.xpeak", 1.5)[0] == "v(xtank.xpeak.rect)=0.756"


def test_nodeset_joins_guesses_on_one_line():
    assert nodeset("v(a)=1", "v(b)=0.5") == ".nodeset v(a)=1 v(b)=0.5"


BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def test_run_alone_counts_its_own_process_while_another_runs(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    from spice import run_alone

    # 0.6 s and 0.2 s of CPU side by side: each run counts its own, not the other's
    with ThreadPoolExecutor(2) as pool:
        long = pool.submit(run_alone, ["python3", "-c", BURN.format(seconds=0.6)], tmp_path)
        short = pool.submit(run_alone, ["python3", "-c", BURN.format(seconds=0.2)], tmp_path)
        (code_long, _, _, cpu_long), (code_short, _, _, cpu_short) = long.result(), short.result()
    assert code_long == code_short == 0
    assert 0.55 < cpu_long < 0.9
    assert 0.15 < cpu_short < 0.45


def test_run_alone_keeps_both_streams_and_the_exit_code(tmp_path):
    from spice import run_alone

    code, out, err, _ = run_alone(["python3", "-c", "import sys; print('out'); print('err', file=sys.stderr); sys.exit(3)"],
                                  tmp_path)
    assert (code, out, err) == (3, "out\n", "err\n")
