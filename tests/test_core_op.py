import pytest

import core_op
from spice import SimulationError, check_log


class FakeResult:
    def __init__(self):
        self.cpu_s = 2.0


def test_transients_try_klu_then_the_default_solver_then_the_shunt(monkeypatch):
    monkeypatch.delenv("SPICE_SOLVER", raising=False)
    assert core_op.starts() == (core_op.Start(klu=True), core_op.Start(), core_op.Start(shunt=True))
    assert core_op.starts(shunt=True) == (core_op.Start(klu=True, shunt=True), core_op.Start(shunt=True))
    assert core_op.starts(shunt=True, klu=False) == (core_op.Start(shunt=True),)
    assert core_op.starts("op") == (core_op.Start(), core_op.Start(shunt=True))
    # an .ac stalls rather than fails without the shunt, so it has the shunt alone
    assert core_op.starts("ac") == (core_op.Start(shunt=True),)
    monkeypatch.setenv("SPICE_SOLVER", "sparse")
    assert core_op.starts() == (core_op.Start(), core_op.Start(shunt=True))


def test_an_unknown_solver_or_analysis_fails(monkeypatch):
    monkeypatch.setenv("SPICE_SOLVER", "nosuch")
    with pytest.raises(SimulationError):
        core_op.solver()
    monkeypatch.delenv("SPICE_SOLVER")
    with pytest.raises(SimulationError):
        core_op.starts("noise")


def test_start_lines_name_the_solver_and_the_shunt():
    assert core_op.Start(klu=True, shunt=True).lines() == [".options klu", ".options rshunt=1e12"]
    assert core_op.Start().lines() == []


def test_guesses_reach_the_plates_and_vvar_of_the_instance():
    line = core_op.start_line("xtop.xtank.xcore", "xtop.vvar", extra=("v(tank_p)=1.5",))
    assert line == (".nodeset v(xtop.vvar)=0.5 v(xtop.xtank.xcore.plate0)=0.6 v(xtop.xtank.xcore.plate1)=0.6 "
                    "v(xtop.xtank.xcore.plate2)=0.6 v(xtop.xtank.xcore.plate3)=0.6 v(tank_p)=1.5")


def test_a_failed_try_is_repeated_and_counted(monkeypatch):
    monkeypatch.delenv("SPICE_SOLVER", raising=False)
    decks = []

    def fake(name, circuit, control, may_fail=(), workdir=None):
        decks.append(circuit)
        assert core_op.SINGULAR_STEP[0] in may_fail and "extra" in may_fail
        if ".options klu" in circuit:
            raise SimulationError(f"{name}: Error: Transient op failed, timestep too small")
        return FakeResult()

    monkeypatch.setattr(core_op, "spice_simulate", fake)
    result = core_op.simulate("run", "r1 a 0 1k\n", "tran 1p 1n", may_fail=("extra",))
    assert decks == ["r1 a 0 1k\n.options klu", "r1 a 0 1k"]
    assert result.fallbacks == 1 and result.cpu_s >= 2.0


def test_every_try_failing_names_each(monkeypatch):
    def fake(name, circuit, control, may_fail=(), workdir=None):
        raise SimulationError(f"{name}: gmin stepping failed")

    monkeypatch.setattr(core_op, "spice_simulate", fake)
    with pytest.raises(SimulationError, match="klu: run: gmin.*default solver: run: gmin.*with the shunt: run"):
        core_op.simulate("run", "r1 a 0 1k", "op")
    with pytest.raises(SimulationError):
        core_op.first_run(lambda start: None, ())


def test_only_the_singular_step_is_allowed():
    check_log("case", "Warning: singular matrix:  check node xcore.net12\n", core_op.SINGULAR_STEP)
    check_log("case", "singular matrix:  check nodes q.xqvb.qnpn13g2#c and vbd\n", core_op.SINGULAR_STEP)
    with pytest.raises(SimulationError):
        check_log("case", "Warning: singular matrix:  check node xcore.net12\nError: gmin stepping failed\n",
                  core_op.SINGULAR_STEP)


def test_an_error_of_the_deck_is_not_tried_again(monkeypatch):
    decks = []

    def fake(name, circuit, control, may_fail=(), workdir=None):
        decks.append(circuit)
        raise SimulationError(f"{name}: Warning from checkvalid: vector @n.xcore.xmt0.nsg13_lv_nmos[vdss] is not "
                              "available or has zero length.")

    monkeypatch.setattr(core_op, "spice_simulate", fake)
    with pytest.raises(SimulationError, match="checkvalid"):
        core_op.simulate("run", "r1 a 0 1k", "tran 1p 1n")
    assert len(decks) == 1


def test_a_saved_operating_point_becomes_one_nodeset():
    text = ("* Intermediate Transient Solution\n* Circuit: * loop\n.ic v(vdd) = 1.2\n"
            ".ic v(xcore.plate0) = -2.5e-08\n\n.ic v(cp) = 0.606689\n")
    assert core_op.saved_nodeset(text) == ".nodeset v(vdd)=1.2 v(xcore.plate0)=-2.5e-08 v(cp)=0.606689"


@pytest.mark.parametrize("text", [
    "",
    "* Circuit: * loop\n",
    ".ic v(cp) = 0.6\n.ic i(vdd) = 1e-3\n",
    ".ic v(cp) = 0.6\nv(vctrl) 0.6\n",
    ".ic v(cp) = nan\n",
    ".ic v(cp) = 0.6x\n",
])
def test_an_empty_or_garbled_operating_point_fails(text):
    with pytest.raises(SimulationError):
        core_op.saved_nodeset(text)


def saved_point(folder, monkeypatch, name, circuit):
    """The operating point of a deck through ngspice, in a run folder with an empty header and netlist,
    as node voltages, and the result."""
    for part in ("header", "netlist"):
        (folder / f"{part}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{part.upper()}", str(folder / f"{part}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    guesses, result = core_op.operating_point(name, circuit)
    return {node: float(value) for node, value in (item.split("=") for item in guesses.split()[1:])}, result


def test_an_operating_point_of_a_divider_through_ngspice(tmp_path, monkeypatch):
    values, result = saved_point(tmp_path, monkeypatch, "dividerOp", "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n")
    assert values["v(a)"] == pytest.approx(1.0)
    assert values["v(b)"] == pytest.approx(0.75)
    assert result.fallbacks == 0


def test_the_operating_point_keeps_the_decks_initial_conditions(tmp_path, monkeypatch):
    """An op would put the capacitor at 1 V; the transients start it at the .ic's 0.25 V."""
    values, _ = saved_point(tmp_path, monkeypatch, "held", "v1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.ic v(b)=0.25\n")
    assert values["v(b)"] == pytest.approx(0.25, abs=1e-3)
    assert values["v(a)"] == pytest.approx(1.0)


def test_held_nodes_are_left_out_of_the_saved_point():
    text = ".ic v(vdd) = 1.2\n.ic v(cp) = 0.6\n.ic v(pump_out) = 0.6\n.ic v(xfilter.zero) = 0.6\n"
    assert core_op.saved_nodeset(text, ("cp", "pump_out")) == ".nodeset v(vdd)=1.2 v(xfilter.zero)=0.6"


def test_the_saved_point_goes_into_the_klu_tries_alone(monkeypatch):
    monkeypatch.delenv("SPICE_SOLVER", raising=False)
    decks = []

    def fake(name, circuit, control, may_fail=(), workdir=None):
        decks.append(circuit)
        if ".options klu" in circuit:
            raise SimulationError(f"{name}: Error: Transient op failed, timestep too small")
        return FakeResult()

    monkeypatch.setattr(core_op, "spice_simulate", fake)
    core_op.simulate("run", "r1 a 0 1k", "tran 1p 1n", shunt=True, klu_guesses=".nodeset v(a)=0")
    assert decks == ["r1 a 0 1k\n.nodeset v(a)=0\n.options klu\n.options rshunt=1e12",
                     "r1 a 0 1k\n.options rshunt=1e12"]
