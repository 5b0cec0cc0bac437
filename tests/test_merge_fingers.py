# -----------------------------------------------------------------------------
# test_merge_fingers.py                parallel finger merge of an extraction
# -----------------------------------------------------------------------------

import pytest

from fujeta import MeasurementError
from fujeta import merge_fingers

# ---- four fingers as Magic writes them, two of them turned round -------------

FINGERS = """\
* mini, extracted by Magic
.subckt mini d g vss
X0 vss g d vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.6u pre_layout=0
X1 d g vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.6u pre_layout=0
X2 d g vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
X3 vss g d vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.6u pre_layout=0
X4 d h vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.6u pre_layout=0
X5 d g vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u
+ l=1.2u pre_layout=0
X6 vss vss vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.6u pre_layout=0
X7 d d d vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.6u pre_layout=0
Cw0 d g 2.0252e-16
Cw1 d vss 4.7213e-16
.ends mini
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:5]) + (values["l"],)] = values
    return found


def test_fingers_on_the_same_nets_become_one_device():
    merged, fingers, groups, dropped = merge_fingers.merge(FINGERS)
    assert (fingers, groups, dropped) == (8, 4, 1)
    device = devices(merged)[("d", "g", "vss", "vss", "0.6u")]
    assert device["ng"] == "4"
    assert float(device["w"]) == pytest.approx(4e-6)


def test_areas_follow_their_terminal_when_a_finger_is_turned():
    device = devices(merge_fingers.merge(FINGERS)[0])[("d", "g", "vss", "vss", "0.6u")]
    assert float(device["ad"]) == pytest.approx(0.76e-12)
    assert float(device["as"]) == pytest.approx(1.06e-12)
    assert float(device["pd"]) == pytest.approx(5.52e-6)
    assert float(device["ps"]) == pytest.approx(8.12e-6)


def test_other_gate_or_length_stays_apart():
    found = devices(merge_fingers.merge(FINGERS)[0])
    assert found[("d", "h", "vss", "vss", "0.6u")]["ng"] == "1"
    assert found[("d", "g", "vss", "vss", "1.2u")]["ng"] == "1"


def test_dummy_on_one_net_is_dropped_and_one_on_its_drain_kept():
    found = devices(merge_fingers.merge(FINGERS)[0])
    assert not any(key[:4] == ("vss",) * 4 for key in found)
    assert found[("d", "d", "d", "vss", "0.6u")]["ng"] == "1"


def test_wiring_capacitors_and_ports_are_kept():
    merged = merge_fingers.merge(FINGERS)[0]
    assert "Cw0 d g 2.0252e-16" in merged and "Cw1 d vss 4.7213e-16" in merged
    assert ".subckt mini d g vss" in merged and merged.rstrip().endswith(".ends mini")


def test_missing_area_fails():
    with pytest.raises(MeasurementError):
        merge_fingers.merge(FINGERS.replace(" as=0.19p ps=1.38u w=1u l=0.6u pre_layout=0\nX2",
                                            " w=1u l=0.6u pre_layout=0\nX2"))


def test_netlist_without_devices_fails():
    with pytest.raises(MeasurementError):
        merge_fingers.merge(".subckt mini d\nCw0 d 0 1f\n.ends mini\n")


def test_device_of_several_fingers_fails():
    with pytest.raises(MeasurementError):
        merge_fingers.merge(FINGERS.replace("l=0.6u pre_layout=0\nX1", "l=0.6u ng=2 pre_layout=0\nX1"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        merge_fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")])
