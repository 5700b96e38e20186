import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_extracted import NetlistError, merge, value  # noqa: E402

CASES = Path(__file__).parent / "cases"


def instances(netlist):
    return {line.split()[0]: line for line in netlist.splitlines() if line[:1] in "XCR"}


def parameters(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def test_swapped_fingers_become_one_instance_with_m():
    netlist, _ = merge((CASES / "merge_fingers.sp").read_text())
    lines = instances(netlist)
    assert "X2" not in lines
    assert lines["X1"].split()[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    found = parameters(lines["X1"])
    assert found["m"] == "2"
    assert found["w"] == "1.8u" and "ng" not in found
    assert value(found["ad"]) == pytest.approx(0.477e-12)
    assert value(found["as"]) == pytest.approx(0.477e-12)
    assert value(found["pd"]) == pytest.approx(3.23e-6)


def test_unequal_areas_keep_their_total_through_m():
    netlist, _ = merge((CASES / "merge_fingers.sp").read_text())
    found = parameters(instances(netlist)["X4"])
    assert found["m"] == "2" and found["w"] == "1.8u"
    total_drain = 2 * value(found["ad"])
    assert total_drain == pytest.approx(0.342e-12 + 0.612e-12)
    assert value(found["ps"]) == pytest.approx((4.28e-6 + 2.18e-6) / 2)


def test_dummies_go_and_everything_else_stays():
    text = (CASES / "merge_fingers.sp").read_text()
    netlist, (fingers, written, dropped) = merge(text)
    lines = instances(netlist)
    assert "X3" not in lines
    assert dropped == 1
    for name in ("X6", "X7", "X8", "X9", "X10", "Cw0", "Rfloat1", "X11", "X12"):
        original = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert lines[name] == original
    assert (fingers, written) == (7, 5)
    assert netlist.splitlines()[0] == ".subckt cell a b g vss"
    assert netlist.splitlines()[-1] == ".ends cell"


def test_zero_and_given_areas_are_not_averaged():
    netlist, _ = merge((CASES / "merge_fingers.sp").read_text())
    lines = instances(netlist)
    assert "m" not in parameters(lines["X11"]) and "m" not in parameters(lines["X12"])


@pytest.mark.parametrize("text", [
    "",
    "* only a comment\n",
    (CASES / "merge_garbled.sp").read_text(),
    ".subckt cell a b\nX1 a b a b sg13_lv_nmos w=1.8x l=0.36u\n.ends cell\n",
    ".subckt cell a b\nL1 a b 1n\n.ends cell\n",
    ".subckt cell a b\nX1 a b a b sg13_lv_nmos w=1u l=1u\n",
])
def test_empty_or_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        merge(text)
