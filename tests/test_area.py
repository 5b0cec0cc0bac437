# -----------------------------------------------------------------------------
# test_area.py                         device area of each block
# -----------------------------------------------------------------------------

import pytest

from fujeta import MeasurementError
from fujeta import area

NETLIST = """
.subckt leaf a b vss
XM1   a  b  vss vss  sg13_hv_nmos w=10u l=0.6u ng=2   ; 6 um2
XM2   vss a vss vss  sg13_hv_nmos w=20u
+     l=2u                                          ; capacitor, 40 um2
XC1   a  b  cap_cmim w=10u l=5u                     ; 50 um2
XR1   a  b  vss rhigh w=0.5u l=20u                  ; 10 um2
XCW   a  vss cparasitic c=5f
.ends leaf

.subckt top a b vss
X1    a b vss leaf
X2    b a vss leaf
XM3   a b vss vss sg13_hv_pmos w=1e-6 l=500n        ; 0.5 um2
.ends top
"""


def areas(text=NETLIST):
    return area.block_areas(area.subcircuits(text))


def test_leaf_areas_by_class():
    leaf = areas()["leaf"]
    assert leaf["transistor"] == pytest.approx(6.0)
    assert leaf["capacitor"] == pytest.approx(90.0)
    assert leaf["resistor"] == pytest.approx(10.0)


def test_placed_subcircuits_add_up():
    top = areas()["top"]
    assert top["transistor"] == pytest.approx(12.5)
    assert top["capacitor"] == pytest.approx(180.0)
    assert top["resistor"] == pytest.approx(20.0)


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nXM1 x x x x sg13_hv_nmos w=1q l=1u\n.ends a\n", "cannot read a length"),
    (".subckt a x\nXM1 x x x x sg13_hv_nmos w=1u\n.ends a\n", "without w and l"),
    (".subckt a x\nXM1 x x x x nokit_nmos w=1u l=1u\n.ends a\n", "unknown device"),
    (".subckt a x\nXM1 x x x x sg13_hv_nmos w=1u l=1u\n", "has no .ends"),
    (".subckt a x\nX1 x a\n.ends a\n", "contains itself"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        areas(text)
