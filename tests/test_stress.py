# -----------------------------------------------------------------------------
# test_stress.py                       device stress scan on a typed listing
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from fujeta import MeasurementError, command_line
from fujeta import stress
from test_rawfile import write_raw

# ---- listing in the form of ngspice 45 `listing e` ----------------------------

MODEL_TAIL = " ".join(f"p{index}=0.0" for index in range(40))

SWITCH = ("n.xdut.xsw.xm3.nsg13_hv_nmos xdut.top xdut.xsw.gate inp 0 "
          "xdut.xsw.xm3:sg13g2_hv_nmos_psp w=    4.000000000000000e-06     "
          "l=    1.000000000000000e-06     nf=    2.000000000000000e+00")
SWITCH_SWAPPED = ("n.xdut.xsw.xm3.nsg13_hv_nmos inp xdut.xsw.gate xdut.top 0 "
                  "xdut.xsw.xm3:sg13g2_hv_nmos_psp w=    4.000000000000000e-06")


def listing(switch=SWITCH):
    # The truncation warning lands inside a device line when stderr is merged.
    return f"""
Circuit: * stress bench

	* stress bench

   187 : .model xdut.xsw.xm3:sg13g2_hv_nmos_psp psp103va type=+1 level=103.60 {MODEL_TAIL}
   215 : {switch}
   216 : n.xdut.xsw.xm4.nsg13_hv_nmos xdut.xsw.d4 xdut.xsw.gate4 xdut.xsw.s4 gnd xdut.xsw.xm4:sg13g2_hv_nmos_psp w=    1.000000000000000e-06
   342 : n.xdut.xota.xm1.nsg13_hv_pmos xdut.xota.fo\
Warning: output of command 'listing' will be truncated
ld xdut.xota.inp xdut.xota.tail vdd xdut.xota.xm1:sg13g2_hv_pmos_psp w=    4.000000000000000e-06     l=    1.000000000000000e-06     nf=    4.000000000000000e+00
   400 : n.xm9.nsg13_hv_nmos 0 0 0 vneg xm9:sg13g2_hv_nmos_psp w=    1.000000000000000e-06
   600 : n.xdut.xr1.nr1 inp 0 vdd xdut.xr1.dt xdut.xr1:res_rppd l=    9.999999999999999e-06
   657 : r.xdut.xc1.r1 inp xdut.xc1.1 r=55m
   659 : c.xdut.xc1.c1 xdut.xc1.1 0 cmim_core l=    2.000000000000000e+01
   730 : v1 vdd 0 3.3
   356 : .end
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


TIME = np.linspace(0.0, 1e-6, 201)


def bump(centre):
    """Triangle of height 1 at a fraction of the run, zero far from it."""
    return np.clip(1.0 - np.abs(TIME / TIME[-1] - centre) * 10.0, 0.0, None)


def waveforms(switch_gd, ota_ds, switch_gb=4.0, other_gb=4.0):
    """Switch xm3 peaks at |Vgd| = switch_gd near 30 %, OTA xm1 at |Vds| = ota_ds near 70 %.

    The switches see their gate-to-bulk peak with drain and source following the gate.
    """
    follow = switch_gb * bump(0.5)
    other = other_gb * bump(0.9)
    return {"time": TIME,
            "xdut.top": follow,
            "xdut.xsw.gate": switch_gd * bump(0.3) + follow,
            "inp": 0.5 * bump(0.3) + follow,
            "xdut.xsw.gate4": other,
            "xdut.xsw.d4": other,
            "xdut.xsw.s4": other,
            "vdd": np.full_like(TIME, 3.3),
            "xdut.xota.tail": np.full_like(TIME, 3.3),
            "xdut.xota.fold": 3.3 - ota_ds * bump(0.7),
            "xdut.xota.inp": np.full_like(TIME, 2.0),
            "vneg": np.full_like(TIME, -5.0)}


# ---- listing ----------------------------------------------------------------

def test_listing_gives_mos_devices_only():
    devices = stress.parse_listing(listing())
    assert [device.name for device in devices] == [
        "xdut.xsw.xm3", "xdut.xsw.xm4", "xdut.xota.xm1", "xm9"]
    assert devices[0] == stress.Device("xdut.xsw.xm3", "nmos", "xdut.top", "xdut.xsw.gate",
                                       "inp", "0")
    assert devices[2].kind == "pmos" and devices[2].bulk == "vdd"


def test_repeated_listing_is_merged_and_a_conflict_fails():
    assert len(stress.parse_listing(listing() + listing())) == 4
    with pytest.raises(MeasurementError, match="twice"):
        stress.parse_listing(listing() + listing(SWITCH_SWAPPED))


# ---- scan -------------------------------------------------------------------

def test_worst_device_in_both_orders():
    devices = stress.parse_listing(listing())
    first = stress.scan(devices, waveforms(switch_gd=3.5, ota_ds=3.2))
    assert (first.device, first.pair) == ("xdut.xsw.xm3", "gd")
    assert first.volts == pytest.approx(3.5)
    second = stress.scan(devices, waveforms(switch_gd=3.2, ota_ds=3.5))
    assert (second.device, second.pair) == ("xdut.xota.xm1", "ds")
    assert second.volts == pytest.approx(3.5)


def test_swapped_drain_and_source_names_the_listed_pair():
    devices = stress.parse_listing(listing(SWITCH_SWAPPED))
    worst = stress.scan(devices, waveforms(switch_gd=3.5, ota_ds=3.2))
    assert (worst.device, worst.pair) == ("xdut.xsw.xm3", "gs")
    assert worst.volts == pytest.approx(3.5)


def test_every_device_gets_its_own_worst():
    table = stress.device_stress(stress.parse_listing(listing()),
                                 waveforms(switch_gd=3.5, ota_ds=3.2))
    found = {entry.device: (entry.pair, round(entry.volts, 9)) for entry in table}
    assert found["xdut.xsw.xm3"] == ("gd", 3.5)
    assert found["xdut.xota.xm1"] == ("ds", 3.2)
    assert found["xm9"] == ("gs", 0.0)


def test_missing_node_fails_naming_the_device():
    data = waveforms(switch_gd=3.5, ota_ds=3.2)
    del data["xdut.xota.fold"]
    with pytest.raises(MeasurementError, match=r"xdut\.xota\.xm1.*xdut\.xota\.fold"):
        stress.scan(stress.parse_listing(listing()), data)


def test_nan_and_empty_inputs_fail():
    data = waveforms(switch_gd=3.5, ota_ds=3.2)
    data["inp"] = data["inp"].copy()
    data["inp"][50] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        stress.scan(stress.parse_listing(listing()), data)
    with pytest.raises(MeasurementError, match="no MOS"):
        stress.scan([], data)


def test_gate_bulk_of_matching_devices_in_both_orders():
    devices = stress.parse_listing(listing())
    first = stress.gate_bulk(devices, waveforms(3.5, 3.2, switch_gb=4.4, other_gb=4.0),
                             "xdut.xsw.*")
    assert (first.device, first.volts) == ("xdut.xsw.xm3", pytest.approx(4.4))
    second = stress.gate_bulk(devices, waveforms(3.5, 3.2, switch_gb=4.0, other_gb=4.4),
                              "xdut.xsw.*")
    assert (second.device, second.volts) == ("xdut.xsw.xm4", pytest.approx(4.4))
    with pytest.raises(MeasurementError, match="matches"):
        stress.gate_bulk(devices, waveforms(3.5, 3.2), "xdut.xboot.*")


# ---- command line -----------------------------------------------------------

def bench_files(tmp_path, data, text=None):
    log = tmp_path / "stress.log"
    log.write_text(listing() if text is None else text)
    vectors = {"time": data.pop("time")}
    vectors.update({f"v({node})": values for node, values in data.items()})
    raw = write_raw(tmp_path / "stress.raw", [("Transient Analysis", vectors)])
    return str(log), str(raw)


def test_command_line(tmp_path, capsys):
    log, raw = bench_files(tmp_path, waveforms(3.5, 3.2, switch_gb=4.4))
    assert command_line(stress.main, [log, raw, "--gate-bulk", "xdut.xsw.*"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("max_v = ") and float(lines[0].split(" = ")[1]) == \
        pytest.approx(3.5)
    assert lines[1] == "worst: xdut.xsw.xm3 gd"
    assert float(lines[2].split(" = ")[1]) == pytest.approx(4.4)
    assert lines[2].startswith("switch_vgb_v = ")
    assert all("=" not in line for line in lines if line.startswith(("worst", "switch worst")))


def test_command_line_top_switch_beside_input_switch(tmp_path, capsys):
    log, raw = bench_files(tmp_path, waveforms(3.5, 3.2, switch_gb=4.4, other_gb=4.0))
    assert command_line(stress.main, [log, raw, "--gate-bulk", "xdut.xsw.xm3",
                                      "--top-gate-bulk", "xdut.xsw.xm4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("switch_vgb_v = ")
    assert float(lines[2].split(" = ")[1]) == pytest.approx(4.4)
    assert lines[4].startswith("top_switch_vgb_v = ")
    assert float(lines[4].split(" = ")[1]) == pytest.approx(4.0)
    assert lines[5] == "top switch worst: xdut.xsw.xm4 gb"


def test_command_line_failures_print_nothing(tmp_path, capsys):
    data = waveforms(3.5, 3.2)
    del data["xdut.xsw.gate"]
    cases = [bench_files(tmp_path, data),
             bench_files(tmp_path, waveforms(3.5, 3.2), text="no listing here\n")]
    for log, raw in cases:
        assert command_line(stress.main, [log, raw]) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert "error" in captured.err
    log, raw = bench_files(tmp_path, waveforms(3.5, 3.2))
    assert command_line(stress.main, [log, raw, "--gate-bulk", "xnothing*"]) == 1
    assert capsys.readouterr().out == ""
