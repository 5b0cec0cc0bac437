# -----------------------------------------------------------------------------
# test_noise.py                        band integration of noise densities
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from fujeta import MeasurementError, command_line
from fujeta import noise
from test_rawfile import write_raw

FREQUENCY = np.logspace(3, 10, 701)
WHITE = 10e-9


# ---- integration ------------------------------------------------------------

def test_white_density_over_full_band():
    density = np.full(FREQUENCY.size, WHITE)
    total = noise.integrate(FREQUENCY, density, 1e3, 1e10)
    assert total == pytest.approx(WHITE * math.sqrt(1e10 - 1e3), rel=1e-3)


def test_flicker_density_gives_log_answer():
    coefficient = 1e-12
    density = np.sqrt(coefficient / FREQUENCY)
    total = noise.integrate(FREQUENCY, density, 1e3, 1e10)
    assert total == pytest.approx(math.sqrt(coefficient * math.log(1e7)), rel=1e-3)
    part = noise.integrate(FREQUENCY, density, 1e4, 1e6)
    assert part == pytest.approx(math.sqrt(coefficient * math.log(1e2)), rel=1e-3)


def test_band_edges_are_interpolated_on_a_coarse_grid():
    frequency = np.array([1e3, 1e4, 1e5])
    density = np.full(3, WHITE)
    assert noise.integrate(frequency, density, 2e3, 5e3) == pytest.approx(
        WHITE * math.sqrt(3e3), rel=1e-12)
    ramp = np.sqrt(np.array([0.0, 1.0, 1.0]))
    # Power rises linearly from 0 at 1 kHz to 1 at 10 kHz: the integral from 5.5 kHz is
    # the trapezoid (0.5 + 1) / 2 * 4.5 kHz.
    assert noise.integrate(frequency, ramp, 5.5e3, 1e4) == pytest.approx(
        math.sqrt(0.75 * 4.5e3), rel=1e-12)


def test_band_outside_the_data_fails():
    density = np.full(FREQUENCY.size, WHITE)
    for low, high in ((1e2, 1e6), (1e3, 2e10), (2e10, 3e10), (1e6, 1e5), (1e6, 1e6)):
        with pytest.raises(MeasurementError):
            noise.integrate(FREQUENCY, density, low, high)


def test_bad_spectra_fail():
    density = np.full(4, WHITE)
    with pytest.raises(MeasurementError, match="increase"):
        noise.integrate([1e3, 1e4, 1e4, 1e5], density, 1e3, 1e5)
    with pytest.raises(MeasurementError, match="increase"):
        noise.integrate([1e5, 1e4, 1e3, 1e2], density, 1e3, 1e4)
    with pytest.raises(MeasurementError, match="non-finite"):
        noise.integrate([1e3, 1e4, 1e5, 1e6], [WHITE, np.nan, WHITE, WHITE], 1e3, 1e6)
    with pytest.raises(MeasurementError, match="zero"):
        noise.integrate([1e3, 1e4, 1e5, 1e6], np.zeros(4), 1e3, 1e6)
    with pytest.raises(MeasurementError, match="points"):
        noise.integrate([1e3], [WHITE], 1e3, 1e3)


def test_root_sum_square():
    assert noise.root_sum_square(3.0, 4.0) == pytest.approx(5.0)
    assert noise.root_sum_square(116e-6) == pytest.approx(116e-6)
    with pytest.raises(MeasurementError):
        noise.root_sum_square(3.0, float("nan"))
    with pytest.raises(MeasurementError):
        noise.root_sum_square()


# ---- command line -----------------------------------------------------------

def noise_raw(path, level):
    spectrum = {"frequency": FREQUENCY,
                "inoise_spectrum": np.full(FREQUENCY.size, 1.0),
                "onoise_spectrum": np.full(FREQUENCY.size, level)}
    transient = {"time": np.array([0.0, 1e-9]), "v(out)": np.array([0.0, 1.0])}
    return write_raw(path, [("Noise Spectral Density Curves", spectrum),
                            ("Transient Analysis", transient)])


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_command_line_prints_microvolts(tmp_path, capsys):
    path = noise_raw(tmp_path / "track.raw", WHITE)
    code = command_line(noise.main, [str(path), "--vector", "onoise_spectrum", "--low", "1e3",
                                     "--high", "1e10", "--name", "track_uv"])
    assert code == 0
    result = figures(capsys.readouterr().out)
    assert result == {"track_uv": pytest.approx(1e6 * WHITE * math.sqrt(1e10 - 1e3), rel=1e-6)}


def test_command_line_root_sum_square(tmp_path, capsys):
    track = noise_raw(tmp_path / "track.raw", 3e-9)
    hold = noise_raw(tmp_path / "hold.raw", 4e-9)
    code = command_line(noise.main, [str(track), str(hold), "--low", "1e3", "--high", "1e10",
                                     "--name", "track_uv", "hold_uv", "--total", "total_uv"])
    assert code == 0
    result = figures(capsys.readouterr().out)
    assert result["total_uv"] == pytest.approx(1e6 * 5e-9 * math.sqrt(1e10 - 1e3), rel=1e-6)
    assert result["hold_uv"] > result["track_uv"]


def test_command_line_failures_print_nothing(tmp_path, capsys):
    path = noise_raw(tmp_path / "track.raw", WHITE)
    for arguments in ([str(path), "--vector", "dnoise", "--low", "1e3", "--high", "1e10",
                       "--name", "track_uv"],
                      [str(path), "--low", "1e3", "--high", "1e11", "--name", "track_uv"],
                      [str(path), str(path), "--low", "1e3", "--high", "1e10",
                       "--name", "track_uv"],
                      [str(tmp_path / "absent.raw"), "--low", "1e3", "--high", "1e10",
                       "--name", "track_uv"]):
        assert command_line(noise.main, arguments) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert "error" in captured.err


# ---- part of one instance ---------------------------------------------------

BAND = math.sqrt(1e10 - 1e3)
OTA_PMOS = 3e-9
OTA_NMOS = 4e-9
SAMPLER = 12e-9


def device_plot(spectrum=None):
    """Per-device plot: two OTA devices, a near-named instance and a top-level resistor."""
    flat = np.ones(FREQUENCY.size)
    whole = math.sqrt(OTA_PMOS ** 2 + OTA_NMOS ** 2 + SAMPLER ** 2)
    densities = {
        "onoise_n.xota.xm1.nsg13_hv_pmos": OTA_PMOS,
        "onoise_n.xota.xm1.nsg13_hv_pmos_flicker": 0.8 * OTA_PMOS,
        "onoise_n.xota.xm1.nsg13_hv_pmos_idid": 0.6 * OTA_PMOS,
        "onoise_n.xota.xm2.nsg13_hv_nmos": OTA_NMOS,
        "onoise_n.xota.xm2.nsg13_hv_nmos_idid": OTA_NMOS,
        "onoise_n.xotab.xmtp.nsg13_hv_nmos": 0.6 * SAMPLER,
        "onoise_n.xotab.xmtp.nsg13_hv_nmos_idid": 0.6 * SAMPLER,
        "onoise_rclk": 0.8 * SAMPLER,
        "onoise_rclk_thermal": 0.8 * SAMPLER,
        "onoise_spectrum": whole if spectrum is None else spectrum,
    }
    vectors = {"frequency": FREQUENCY, "inoise_spectrum": flat}
    vectors.update({name: value * flat for name, value in densities.items()})
    return vectors


def device_vectors(tmp_path, **options):
    path = write_raw(tmp_path / "devices.raw",
                     [("Noise Spectral Density Curves", device_plot(**options))])
    return noise.plot_holding(path, "onoise_spectrum")


def test_devices_are_told_from_their_sources(tmp_path):
    densities = noise.device_densities(device_vectors(tmp_path))
    assert sorted(densities) == ["n.xota.xm1.nsg13_hv_pmos", "n.xota.xm2.nsg13_hv_nmos",
                                 "n.xotab.xmtp.nsg13_hv_nmos", "rclk"]
    assert densities["n.xota.xm2.nsg13_hv_nmos"] == pytest.approx(OTA_NMOS)


def test_instance_part_adds_in_power(tmp_path):
    part, share = noise.instance_part(device_vectors(tmp_path), "xota", 1e3, 1e10)
    assert part == pytest.approx(5e-9 * BAND, rel=1e-6)
    assert share == pytest.approx(25.0 / 169.0, rel=1e-6)
    part, share = noise.instance_part(device_vectors(tmp_path), "xotab", 1e3, 1e10)
    assert part == pytest.approx(0.6 * SAMPLER * BAND, rel=1e-6)
    assert share == pytest.approx(0.36 * 144.0 / 169.0, rel=1e-6)


def test_instance_paths():
    assert noise.in_instance("n.xota.xm1.nsg13_hv_pmos", "xota")
    assert noise.in_instance("r.xota.r1", "XOTA")
    assert noise.in_instance("n.xdut.xota.xm1.nsg13_hv_pmos", "xdut.xota")
    assert not noise.in_instance("n.xdut.xota.xm1.nsg13_hv_pmos", "xota")
    assert not noise.in_instance("n.xotab.xm1.nsg13_hv_pmos", "xota")
    assert not noise.in_instance("rclk", "xota")
    assert not noise.in_instance("n.xota", "xota")


def test_densities_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(MeasurementError, match="add up"):
        noise.instance_part(device_vectors(tmp_path, spectrum=14e-9), "xota", 1e3, 1e10)
    # A plot in V^2/Hz (ngspice's sqrnoise) squares every vector alike.
    squared = device_plot()
    squared = {name: values if name == "frequency" else values ** 2
               for name, values in squared.items()}
    path = write_raw(tmp_path / "squared.raw", [("Noise Spectral Density Curves", squared)])
    with pytest.raises(MeasurementError, match="add up"):
        noise.instance_part(noise.plot_holding(path, "onoise_spectrum"), "xota", 1e3, 1e10)


def test_unknown_instance_fails(tmp_path):
    with pytest.raises(MeasurementError, match="nokit"):
        noise.instance_part(device_vectors(tmp_path), "nokit", 1e3, 1e10)


def test_plot_without_device_densities_fails(tmp_path):
    path = noise_raw(tmp_path / "hold.raw", WHITE)
    with pytest.raises(MeasurementError, match="per-device"):
        noise.instance_part(noise.plot_holding(path, "onoise_spectrum"), "xota", 1e3, 1e10)


def ngspice_text_plot(path):
    """The per-device plot as the noise bench writes it: text, one name twice, names with spaces."""
    write_raw(path, [("Noise Spectral Density Curves", device_plot())], binary=False)
    text = path.read_text()
    text = text.replace("nsg13_hv_pmos_idid\t", "nsg13_hv_pmos_flicker\t", 1)
    text = text.replace("onoise_rclk_thermal\t", "onoise_rclk_body thermal noise\t", 1)
    path.write_text(text)
    return path


def test_command_line_prints_the_part(tmp_path, capsys):
    hold = noise_raw(tmp_path / "hold.raw", 13e-9)
    devices = ngspice_text_plot(tmp_path / "hold_devices.raw")
    code = command_line(noise.main, [str(hold), "--low", "1e3", "--high", "1e10",
                                     "--name", "hold_uv", "--devices", str(devices),
                                     "--instance", "xota", "--part", "hold_ota_uv",
                                     "hold_ota_share"])
    assert code == 0
    result = figures(capsys.readouterr().out)
    assert result == {"hold_uv": pytest.approx(1e6 * 13e-9 * BAND, rel=1e-6),
                      "hold_ota_uv": pytest.approx(1e6 * 5e-9 * BAND, rel=1e-6),
                      "hold_ota_share": pytest.approx(25.0 / 169.0, rel=1e-6)}


def test_command_line_part_failures_print_nothing(tmp_path, capsys):
    hold = noise_raw(tmp_path / "hold.raw", 13e-9)
    devices = ngspice_text_plot(tmp_path / "hold_devices.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(devices.read_text()[:-2000])
    common = [str(hold), "--low", "1e3", "--high", "1e10", "--name", "hold_uv"]
    part = ["--part", "hold_ota_uv", "hold_ota_share"]
    for arguments in (common + ["--devices", str(devices), "--instance", "xota"],
                      common + ["--devices", str(devices)] + part,
                      common + ["--instance", "xota"] + part,
                      common + ["--devices", str(garbled), "--instance", "xota"] + part,
                      common + ["--devices", str(tmp_path / "absent.raw"),
                                "--instance", "xota"] + part,
                      common + ["--devices", str(hold), "--instance", "xota"] + part,
                      common + ["--devices", str(devices), "--instance", "nokit"] + part):
        assert command_line(noise.main, arguments) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert "error" in captured.err
