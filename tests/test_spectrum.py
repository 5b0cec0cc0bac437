# -----------------------------------------------------------------------------
# test_spectrum.py                     SFDR on records with known spurs
# -----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fujeta import MeasurementError, command_line
from fujeta import spectrum
from test_rawfile import write_raw

COUNT = 64
CYCLES = 29
AMPLITUDE = 1.5
PERIOD = 1e-6
ROOT = Path(__file__).resolve().parents[1]


def record(harmonic_dbc=-70.0, order=3, spur_scale=1.0, offset=0.0):
    n = np.arange(COUNT)
    phase = 2.0 * np.pi * CYCLES * n / COUNT
    spur = AMPLITUDE * spur_scale * 10.0 ** (harmonic_dbc / 20.0)
    return offset + AMPLITUDE * np.sin(phase + 0.3) + spur * np.sin(order * phase + 1.1)


# ---- SFDR -------------------------------------------------------------------

def test_third_harmonic_at_minus_70_dbc():
    result = spectrum.analyse(record(-70.0))
    assert result.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert result.signal_bin == CYCLES
    assert result.spur_bin == 3 * CYCLES - COUNT
    assert result.fundamental_v == pytest.approx(AMPLITUDE, rel=1e-9)


def test_third_harmonic_at_minus_40_dbc():
    assert spectrum.sfdr_db(record(-40.0)) == pytest.approx(40.0, abs=0.1)


def test_spur_twice_as_large_costs_6_db():
    single = spectrum.sfdr_db(record(-60.0))
    double = spectrum.sfdr_db(record(-60.0, spur_scale=2.0))
    assert single - double == pytest.approx(20.0 * math.log10(2.0), abs=0.01)
    assert double == pytest.approx(60.0 - 6.02, abs=0.1)


def test_spur_at_nyquist_is_not_doubled():
    samples = record(-200.0) + 1e-3 * np.cos(np.pi * np.arange(COUNT))
    result = spectrum.analyse(samples)
    assert result.spur_bin == COUNT // 2
    assert result.sfdr_db == pytest.approx(20.0 * math.log10(AMPLITUDE / 1e-3), abs=0.01)


def test_mean_is_removed_and_given_bin_is_used():
    plain = spectrum.sfdr_db(record(-70.0))
    assert spectrum.sfdr_db(record(-70.0, offset=1.65)) == pytest.approx(plain, abs=1e-6)
    assert spectrum.sfdr_db(record(-70.0), signal_bin=CYCLES) == pytest.approx(plain, abs=1e-9)
    with pytest.raises(MeasurementError, match="no fundamental"):
        spectrum.sfdr_db(record(-70.0), signal_bin=3 * CYCLES - COUNT)


@pytest.mark.parametrize("length", [8, 63, 65, 96])
def test_wrong_length_fails(length):
    n = np.arange(length)
    with pytest.raises(MeasurementError, match="power-of-two"):
        spectrum.sfdr_db(np.sin(2.0 * np.pi * 5 * n / length))


def test_nan_and_dead_records_fail():
    samples = record(-70.0)
    samples[17] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        spectrum.sfdr_db(samples)
    with pytest.raises(MeasurementError):
        spectrum.sfdr_db(np.full(COUNT, 1.65))


# ---- held samples -----------------------------------------------------------

def staircase(values, period=PERIOD):
    """Held waveform: each value flat from 5 % to 95 % of its period."""
    time = (np.arange(len(values))[:, None] + np.array([0.05, 0.95])) * period
    return time.ravel(), np.repeat(values, 2)


def test_held_samples_reads_mid_hold():
    values = record(-70.0)
    time, wave = staircase(values)
    sample_times = (np.arange(COUNT) + 0.5) * PERIOD
    assert np.array_equal(spectrum.held_samples(time, wave, sample_times), values)


def test_held_samples_outside_or_backwards_fails():
    time, wave = staircase(record(-70.0))
    with pytest.raises(MeasurementError, match="outside"):
        spectrum.held_samples(time, wave, [0.5 * PERIOD, (COUNT + 0.5) * PERIOD])
    with pytest.raises(MeasurementError, match="outside"):
        spectrum.held_samples(time, wave, [0.0])
    with pytest.raises(MeasurementError, match="backwards"):
        spectrum.held_samples(time[::-1], wave, [0.5 * PERIOD])


# ---- command line -----------------------------------------------------------

def differential_raw(path, values, common=1.65):
    time, wave = staircase(values)
    return write_raw(path, [("Transient Analysis",
                             {"time": time,
                              "v(outp)": common + wave / 2.0,
                              "v(outn)": common - wave / 2.0})])


ARGUMENTS = ["--period", "1e-6", "--first", "0.5e-6", "--count", "64"]


def test_command_line_differential(tmp_path, capsys):
    path = differential_raw(tmp_path / "sfdr.raw", record(-70.0))
    code = command_line(spectrum.main, [str(path), *ARGUMENTS, "--vector", "outp",
                                        "--minus", "outn"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(lines["sfdr_db"]) == pytest.approx(70.0, abs=0.1)
    assert float(lines["fundamental_v"]) == pytest.approx(AMPLITUDE, rel=1e-6)


def test_command_line_single_side_halves_fundamental(tmp_path, capsys):
    path = differential_raw(tmp_path / "sfdr.raw", record(-70.0))
    assert command_line(spectrum.main, [str(path), *ARGUMENTS, "--vector", "v(outp)"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["fundamental_v"]) == pytest.approx(AMPLITUDE / 2.0, rel=1e-6)


def test_command_line_failures_print_nothing(tmp_path, capsys):
    path = differential_raw(tmp_path / "sfdr.raw", record(-70.0))
    for arguments in ([str(path), *ARGUMENTS, "--vector", "outx"],
                      [str(path), "--period", "1e-6", "--first", "0.5e-6", "--count", "65",
                       "--vector", "outp"],
                      [str(path), "--period", "1e-6", "--first", "2e-6", "--count", "64",
                       "--vector", "outp"],
                      [str(tmp_path / "absent.raw"), *ARGUMENTS, "--vector", "outp"]):
        assert command_line(spectrum.main, arguments) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert "error" in captured.err


def test_module_runs_as_command(tmp_path):
    path = differential_raw(tmp_path / "sfdr.raw", record(-40.0))
    good = subprocess.run([sys.executable, "-m", "fujeta.spectrum", str(path), *ARGUMENTS,
                           "--vector", "outp", "--minus", "outn"],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert good.returncode == 0, good.stderr
    name, value = good.stdout.splitlines()[0].split(" = ")
    assert name == "sfdr_db" and float(value) == pytest.approx(40.0, abs=0.1)
    bad = subprocess.run([sys.executable, "-m", "fujeta.spectrum", str(path), *ARGUMENTS,
                          "--vector", "missing"], cwd=ROOT, capture_output=True, text=True,
                         check=False)
    assert bad.returncode != 0 and bad.stdout == ""
