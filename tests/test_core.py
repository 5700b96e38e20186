import pytest

from core import core_elements, netlist
from measure import MeasureError

NETLIST = """* cells
.subckt bias a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
C9 a vss 1f
.ends bias
.subckt osc_core tank_p tank_n vss
X2 tail gate3 vss vss sg13_lv_nmos w=1.8u l=0.36u m=352
X7 vctrl var_p0 vctrl vctrl sg13_lv_nmos w=2u l=0.5u rfmode=1
X9 tank_p base_p tail vss npn13G2
C1 tank_p vss 2.5f
C2 tank_n tail 8f
R1 a b rppd w=1u l=10u
.ends osc_core
"""


def test_the_core_subcircuit_alone_is_counted(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert core_elements(path) == (2, 2)


def test_a_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("osc_core", "other"))
    with pytest.raises(MeasureError):
        core_elements(path)


def test_the_core_deck_has_the_core_guesses_and_no_solver_of_its_own():
    lines = netlist(1.5, 1.2).splitlines()
    guesses = [line for line in lines if line.startswith(".nodeset")]
    assert len(guesses) == 1 and "v(xcore.plate3)=0.6" in guesses[0] and "v(vbase)=1.0" in guesses[0]
    assert not any(line.startswith(".options") for line in lines)
