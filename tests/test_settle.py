import subprocess

import numpy as np
import pytest

from loop import PERIOD, Loop, OscillatorFit
from measure import MeasureError
import settle
import fit
from fit import pump_points
from settle import clock_slope, run_until_still, segment_commands, settle_time, settle_top, steady_drift
from spice import SimulationError


def test_clock_slope_gives_the_edge():
    slope = clock_slope(25e-12)
    theta = np.linspace(-0.5, 0.5, 200001)
    wave = 0.5 * (1 + np.tanh(slope * np.sin(theta)))
    span = theta[wave >= 0.8][0] - theta[wave >= 0.2][0]
    assert span / (2 * np.pi * 1e9) == pytest.approx(25e-12, rel=1e-3)
    assert clock_slope(50e-12) < slope


def test_clock_slope_of_an_impossible_edge_fails():
    for edge in (0.0, -20e-12, float("nan"), 0.6e-9):
        with pytest.raises(MeasureError):
            clock_slope(edge)


def decay(start, tau, cycles=200, period=4e-9, offset=3e-12):
    edges = 10e-9 + period * np.arange(cycles)
    return edges, offset + start * np.exp(-(edges - edges[0]) / tau)


def test_settle_time_of_a_decay():
    edges, errors = decay(100e-12, 100e-9)
    # the error stays within 10 ps once exp(-t / tau) < 0.1
    expected = np.ceil(100e-9 * np.log(10) / 4e-9) * 4e-9
    assert settle_time(edges, errors) == pytest.approx(expected, abs=1e-15)
    assert settle_time(edges, -errors) == pytest.approx(expected, abs=1e-15)


def test_settle_time_of_a_settled_start_is_zero():
    edges, errors = decay(5e-12, 100e-9)
    assert settle_time(edges, errors) == 0.0


def test_settle_time_of_an_unsettled_run_fails():
    edges = 10e-9 + 4e-9 * np.arange(60)
    errors = 100e-12 - 3e-12 * np.arange(60)
    with pytest.raises(MeasureError):
        settle_time(edges, errors)
    with pytest.raises(MeasureError):
        settle_time(edges[:-1], errors)
    with pytest.raises(MeasureError):
        settle_time(edges, np.where(np.arange(edges.size) == 3, np.nan, errors))
    with pytest.raises(MeasureError):
        settle_time(edges[:5], errors[:5])


class Clock:
    rise = 22e-12
    fall = 20e-12


def test_settle_top_replaces_the_tank_and_chain():
    fit = OscillatorFit(8, 15, (0.4, 0.6, 0.8), (7.91e9, 7.99e9, 8.07e9))
    clock, text = settle_top(fit, Clock())
    assert clock.startswith(".subckt fitted_clock")
    assert "c_phase phase vss 1" in clock
    names = [line.split()[0].lower() for line in text.splitlines()[1:-1]]
    for kept in ("xbias", "xpfd", "xpump", "xfilter", "xfbdiv", "xcntdiv", "xctldiv", "xclock"):
        assert kept in names
    for dropped in ("xtank", "xchain", "xlo", "xhi"):
        assert dropped not in names
    pump_line = next(line for line in text.splitlines() if line.lower().startswith("xpump"))
    assert " preset_held " in pump_line and " preset " not in pump_line


# sessions

def test_the_first_segment_saves_after_the_delete_and_later_ones_resume():
    first = segment_commands(2e-9, ["v(a)", "v(b)"], "tran 1p 10n 0 1p", running=False)
    assert first[0] == "delete all"
    assert first.index("save v(a) v(b)") < first.index("tran 1p 10n 0 1p")
    assert first[1] == "stop when time > 2.000000e-09"
    later = segment_commands(4e-9, ["v(a)", "v(b)"], "tran 1p 10n 0 1p", running=True)
    assert later == ["delete all", "stop when time > 4.000000e-09", "resume"]


def test_a_session_keeps_only_its_saved_vectors(tmp_path):
    """Two segments of an RC ladder through ngspice's pipe: the vectors after the second are the saved
    one and time, not every node."""
    lines = ["* ladder", "v1 n0 0 sin(0 1 1g)"]
    for k in range(20):
        lines += [f"r{k} n{k} n{k + 1} 1k", f"c{k} n{k + 1} 0 1f"]
    (tmp_path / "ladder.sp").write_text("\n".join(lines + [".end", ""]))
    tran = "tran 1p 2n 0 1p"
    commands = ["set noaskquit", "source ladder.sp", *segment_commands(1e-9, ["v(n5)"], tran, False),
                *segment_commands(2e-9, ["v(n5)"], tran, True), "display", "quit"]
    text = subprocess.run(["ngspice", "-p"], cwd=tmp_path, input="\n".join(commands) + "\n", capture_output=True,
                          text=True, timeout=60).stdout
    names = [line.split(":")[0].strip() for line in text.split("vectors currently active")[1].splitlines()
             if ": voltage" in line or ": time" in line]
    assert names == ["n5", "time"]


class SteppedSession:
    """Reference and feedback edges from ref_edge on, the feedback errors(k) late at reference cycle k."""

    def __init__(self, ref_edge, errors):
        self.ref_edge = ref_edge
        self.errors = errors
        self.stops = []

    def run_to(self, stop):
        self.stops.append(stop)
        time = np.arange(0.0, stop, 1e-12)
        since = time - self.ref_edge
        late = np.array([self.errors(k) for k in np.round(since / PERIOD)])
        ref = 0.6 * (1 + np.tanh(30 * np.sin(2 * np.pi * since / PERIOD)))
        fb = 0.6 * (1 + np.tanh(30 * np.sin(2 * np.pi * (since - late) / PERIOD)))
        return {"time": time, "v(ref)": ref, "v(fb)": fb}

    def close(self):
        return 1.0


def falling_error(cycle):
    """1 ps a cycle down to zero at cycle 30, so the drift holds within 0.5 ps from 50 cycles on."""
    return max(0.0, 30.0 - cycle) * 1e-12


@pytest.mark.parametrize("end", [PERIOD / 2, -PERIOD / 4])
def test_run_until_still_stops_at_the_first_count_within_the_limit(end):
    session = SteppedSession(2e-9, falling_error)
    waves, cycles, ref_edges, errors, moving = run_until_still(session, 2e-9, 1.2, range(20, 76, 5), 0.5e-12, end)
    assert cycles == 50
    assert session.stops == pytest.approx([2e-9 + count * PERIOD + end for count in range(20, 51, 5)])
    assert abs(moving) <= 0.5e-12
    assert errors[0] == pytest.approx(30e-12, abs=0.1e-12)
    assert errors.size == ref_edges.size >= 2 * 10


def test_run_until_still_returns_a_drift_beyond_the_limit_when_counts_run_out():
    session = SteppedSession(2e-9, lambda cycle: -cycle * 0.1e-12)
    _, cycles, _, _, moving = run_until_still(session, 2e-9, 1.2, range(20, 31, 5), 0.5e-12)
    assert cycles == 30
    assert moving == pytest.approx(-1e-12, abs=0.05e-12)


def ringing_error(cycle):
    """A decaying swing whose drift passes within 0.5 ps at a turning point near cycle 28 and stays there
    for two cycles in a row from cycle 47."""
    return 20e-12 * np.exp(-cycle / 12) * np.cos(cycle / 6)


def test_run_until_still_with_steady_passes_no_turning_point():
    session = SteppedSession(2e-9, ringing_error)
    _, once, _, _, _ = run_until_still(session, 2e-9, 1.2, range(21, 100), 0.5e-12)
    session = SteppedSession(2e-9, ringing_error)
    _, steady, _, errors, moving = run_until_still(session, 2e-9, 1.2, range(21, 100), 0.5e-12, steady=True)
    assert steady > once
    assert abs(moving) <= 0.5e-12 and abs(steady_drift(errors[:-1])[0]) <= 0.5e-12


def test_run_until_still_gives_no_drift_before_two_windows():
    session = SteppedSession(2e-9, falling_error)
    _, cycles, _, _, moving = run_until_still(session, 2e-9, 1.2, range(5, 16, 5), 0.5e-12)
    assert cycles == 15 and moving is None


def test_a_session_counts_its_own_cpu_once(tmp_path, monkeypatch):
    """A session of an RC ladder: close gives the CPU of its ngspice, the same on a second call, and the
    ngspice has ended."""
    from settle import Session

    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = ["v1 n0 0 sin(0 1 1g)"]
    for k in range(20):
        lines += [f"r{k} n{k} n{k + 1} 1k", f"c{k} n{k + 1} 0 1f"]
    session = Session("ladder", "\n".join(lines), ["v(n5)"], 1e-12, 20e-9)
    waves = session.run_to(10e-9)
    assert waves["time"][-1] >= 10e-9
    spent = session.close()
    assert 0 < spent < 30
    assert session.close() == spent
    assert session.process.returncode is not None


# drift check of the settling run

def test_steady_drift_of_a_ramp_is_ten_cycles_of_its_slope():
    k = np.arange(30)
    moving, steady = steady_drift(0.04e-12 * k)
    assert moving == pytest.approx(0.4e-12) and steady
    moving, steady = steady_drift(-0.06e-12 * k)
    assert moving == pytest.approx(-0.6e-12) and not steady


def tent(cycle):
    """40 ps at its peak between cycles 14 and 15, 4 ps a cycle either side, and zero from cycle 25 on."""
    return max(0.0, 40.0 - 4.0 * abs(cycle - 14.5)) * 1e-12


def test_steady_drift_passes_no_turning_point():
    errors = np.array([tent(k) for k in range(25)])
    moving, steady = steady_drift(errors)
    assert moving == pytest.approx(0.0, abs=1e-18)
    assert not steady


def test_steady_drift_needs_21_finite_errors():
    with pytest.raises(MeasureError):
        steady_drift(np.zeros(20))
    with pytest.raises(MeasureError):
        steady_drift(np.where(np.arange(30) == 25, np.nan, 0.0))


class FakeLoop:
    fallbacks = 0

    def circuit(self, **kwargs):
        return "* loop"

    def spent(self, kind, cpu_s, fallbacks=0):
        pass


def test_segments_go_on_past_a_turning_point(monkeypatch):
    """The tent's drift is zero at cycle 25 alone, and within 0.5 ps at 44 and from 45 on."""
    session = SteppedSession(2e-9, tent)
    monkeypatch.setattr(settle, "Session", lambda *args: session)
    _, ref_edges, errors, moving = settle.segments(FakeLoop(), 2e-9, {}, 1.2)
    assert errors.size == ref_edges.size == 45
    assert session.stops == pytest.approx([2e-9 + count * PERIOD + PERIOD / 2 for count in range(25, 46, 5)])
    assert abs(moving) < 0.05e-12
    assert errors[15] == pytest.approx(38e-12, abs=0.1e-12)


# pump currents

class Printed:
    cpu_s = 2.0

    def __init__(self, values):
        self.values = values

    def __getitem__(self, key):
        if key not in self.values:
            raise SimulationError(f"no measure '{key}'")
        return self.values[key]


def pump_runs(monkeypatch, currents, fail_first=False):
    """simulate replaced: the currents (up, down) of each point in sorted order, and the decks it was given."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SPICE_SOLVER", raising=False)
    decks = []

    def simulate(name, circuit, control, may_fail=()):
        decks.append((circuit, control))
        if fail_first and len(decks) == 1:
            raise SimulationError("timestep too small", cpu_s=3.0)
        values = {}
        for index, (up, down) in enumerate(currents):
            values[f"icp_up_{index}"], values[f"icp_dn_{index}"] = up, down
        return Printed(values)

    monkeypatch.setattr(fit, "simulate", simulate)
    return decks


def test_pump_points_sort_the_currents_by_vctrl_and_code(monkeypatch):
    decks = pump_runs(monkeypatch, [(250e-6, 249e-6), (310e-6, 312e-6), (260e-6, 258e-6)])
    loop = Loop()
    fits = pump_points(loop, [(0.8, 5), (0.4, 7), (0.4, 5), (0.8, 5)])
    assert sorted(fits) == [0.4, 0.8]
    assert fits[0.4].up == {5: 250e-6, 7: 310e-6} and fits[0.4].down == {5: 249e-6, 7: 312e-6}
    assert fits[0.8].current(5) == pytest.approx(259e-6)
    assert loop.cpu_by_kind == {"pump": 2.0} and loop.fallbacks == 0

    circuit, control = decks[0]
    assert ".options klu" in circuit.splitlines()
    lines = control.splitlines()
    second = lines.index("alter v.xtop.v_hold_cp dc = 0.400000", 1)
    block = lines[second:lines.index("op", second)]
    assert [line for line in block if "v_icp" in line] == [
        "alter v_icp0 dc = 1.2", "alter v_icp1 dc = 1.2", "alter v_icp2 dc = 1.2", "alter v_icp3 dc = 0"]
    assert "alter v.xtop.v_up dc = 1.2" in block and "alter v.xtop.v_dn dc = 0" in block
    assert lines.count("op") == 6
    assert "let icp_dn_1 = -i(v.xtop.v_hold_cp)" in lines and "let icp_up_1 = i(v.xtop.v_hold_cp)" in lines


def test_pump_points_fall_back_from_klu(monkeypatch):
    decks = pump_runs(monkeypatch, [(250e-6, 249e-6)], fail_first=True)
    loop = Loop()
    fits = pump_points(loop, [(0.6, 6)])
    assert fits[0.6].up == {6: 250e-6}
    assert ".options klu" not in decks[1][0].splitlines()
    assert loop.cpu_by_kind == {"pump": 5.0} and loop.fallbacks == 1


def test_pump_points_fail_without_points_codes_or_current(monkeypatch):
    pump_runs(monkeypatch, [(250e-6, 0.0)])
    for points in ([], [(0.6, 16)], [(0.6, 2.5)], [(0.6, 6)]):
        with pytest.raises(MeasureError):
            pump_points(Loop(), points)
