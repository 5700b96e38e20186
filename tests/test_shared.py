import pickle

import pytest

import shared
from loop import Loop


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A bench folder of a sign-off run at tt, with its header and cells."""
    workdir = tmp_path / "spec" / "lock" / "tt"
    workdir.mkdir(parents=True)
    (workdir / "header.spice").write_text("* tt\n.temp 27\n")
    (workdir / "cells.spice").write_text("* The cells of bench lock\nr1 a b 1k\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(workdir))
    monkeypatch.setenv("SIGNOFF_HEADER", str(workdir / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(workdir / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SPICE_SOLVER", raising=False)
    return workdir


def stage(loop, calls, band=9, settings=(1,)):
    def simulate():
        calls.append(band)
        loop.band, loop.code = band, 14
        loop.points[(band, 14, 0.6)] = (8.0e9, 0.8, None)
        return {"vctrl": 0.61}

    return shared.once(loop, "calibration", ("band", "code", "points"), simulate, settings=settings)


def test_a_stage_is_simulated_once_and_read_by_the_next_bench(run, monkeypatch):
    calls = []
    assert stage(Loop(), calls) == {"vctrl": 0.61}

    # the next bench has cells of its own name, and takes the first one's result and state
    other = run.parent.parent / "cycles" / "tt"
    other.mkdir(parents=True)
    (other / "cells.spice").write_text("* The cells of bench cycles\nr1 a b 1k\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(other))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(other / "cells.spice"))
    loop = Loop()
    assert stage(loop, calls, band=3) == {"vctrl": 0.61}
    assert calls == [9]
    assert (loop.band, loop.code, loop.points) == (9, 14, {(9, 14, 0.6): (8.0e9, 0.8, None)})


@pytest.mark.parametrize("change", ["header", "cells", "settings", "solver"])
def test_another_corner_circuit_or_setting_is_simulated_again(run, monkeypatch, change):
    calls = []
    stage(Loop(), calls)
    loop = Loop()
    settings = (1,)
    if change == "header":
        (run / "header.spice").write_text("* tt\n.temp 105\n")
    elif change == "cells":
        (run / "cells.spice").write_text("* The cells of bench lock\nr1 a b 2k\n")
    elif change == "settings":
        settings = (2,)
    else:
        monkeypatch.setenv("SPICE_SOLVER", "sparse")
    stage(loop, calls, band=3, settings=settings)
    assert calls == [9, 3]
    assert loop.band == 3


def test_a_failed_stage_leaves_nothing(run):
    def failing():
        raise RuntimeError("no oscillation")

    with pytest.raises(RuntimeError):
        shared.once(Loop(), "calibration", ("band",), failing)
    calls = []
    stage(Loop(), calls)
    assert calls == [9]
    assert not list((run.parent.parent / "shared_start").glob("*.partial"))


def test_a_garbled_stage_fails(run):
    calls = []
    stage(Loop(), calls)
    (saved,) = (run.parent.parent / "shared_start").glob("*.pickle")
    saved.write_bytes(b"garbled")
    with pytest.raises(pickle.UnpicklingError):
        stage(Loop(), calls)
