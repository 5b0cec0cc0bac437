# -----------------------------------------------------------------------------
# test_delay_fit.py                    sampling delay fit of held records
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from fujeta import MeasurementError, command_line
from fujeta import delay_fit, sfdr_bench
from test_rawfile import write_raw

VDD_HALF   = 1.65
NANOSECOND = 1e-9
DECK       = Path(__file__).resolve().parent.parent / "benches" / "sfdr.sp"


# ---- synthetic records ----------------------------------------------------------

def edges():
    reads = sfdr_bench.FIRST_READ + sfdr_bench.PERIOD * np.arange(sfdr_bench.SAMPLES)
    return reads - delay_fit.READ_AFTER_EDGE


def held(amplitude, delay_ns, slope_ns, gain=1.0, offset=0.0, square=0.0,
         frequency=delay_fit.FREQUENCY):
    """Input taken at t - d0 - d1 x, found by plain substitution, then c + G x + k x^2."""
    omega = 2.0 * math.pi * frequency
    times = edges()
    sample = amplitude * np.sin(omega * times)
    for _ in range(200):
        instant = times - (delay_ns + slope_ns * sample) * NANOSECOND
        sample = amplitude * np.sin(omega * instant)
    return offset + gain * sample + square * sample ** 2


def transient(path, differential, swap=False, periods=sfdr_bench.SAMPLES, common_mv=None):
    """Held values as flat steps, one a period, as the bench writes them."""
    index = np.arange(periods)
    starts = sfdr_bench.FIRST_READ - 0.5e-6 + sfdr_bench.PERIOD * index
    time = np.column_stack([starts, starts + 0.9e-6]).ravel()
    common = VDD_HALF + (0.0 if common_mv is None else 1e-3 * np.asarray(common_mv))
    plus = np.repeat(common + differential[:periods] / 2, 2)
    minus = np.repeat(common - differential[:periods] / 2, 2)
    if swap:
        plus, minus = minus, plus
    write_raw(path / "sfdr.raw",
              [("Transient Analysis", {"time": time, "v(outp)": plus, "v(outn)": minus})])
    return path


def figures(folder, *options):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in delay_fit.main([str(folder), *options]))}


# ---- known answers --------------------------------------------------------------

def test_rising_slope_and_delay_are_found(tmp_path):
    record = held(1.4, delay_ns=2.0, slope_ns=0.5, gain=0.995, offset=1e-3)
    found = figures(transient(tmp_path, record), "--amplitude", "1.4")
    assert found["delay_slope_ns_per_v"] == pytest.approx(0.5, abs=1e-3)
    assert found["delay_ns"] == pytest.approx(2.0, abs=1e-3)
    assert found["gain"] == pytest.approx(0.995, abs=1e-6)
    assert found["residual_mv"] < 1e-3


def test_falling_slope_and_early_delay_are_found(tmp_path):
    record = held(1.4, delay_ns=-3.0, slope_ns=-0.5, gain=1.002)
    found = figures(transient(tmp_path, record), "--amplitude", "1.4")
    assert found["delay_slope_ns_per_v"] == pytest.approx(-0.5, abs=1e-3)
    assert found["delay_ns"] == pytest.approx(-3.0, abs=1e-3)
    assert found["gain"] == pytest.approx(1.002, abs=1e-6)


def test_no_slope_gives_none(tmp_path):
    found = figures(transient(tmp_path, held(1.5, delay_ns=1.0, slope_ns=0.0)))
    assert abs(found["delay_slope_ns_per_v"]) < 1e-4
    assert found["delay_ns"] == pytest.approx(1.0, abs=1e-3)
    assert found["gain"] == pytest.approx(1.0, abs=1e-6)


def test_default_amplitude_is_the_bench_default(tmp_path):
    found = figures(transient(tmp_path, held(1.5, delay_ns=0.5, slope_ns=0.64)))
    assert found["delay_slope_ns_per_v"] == pytest.approx(0.64, abs=1e-3)
    assert found["gain"] == pytest.approx(1.0, abs=1e-6)


def test_swapped_outputs_invert_the_gain_and_keep_the_slope(tmp_path):
    record = held(1.4, delay_ns=2.0, slope_ns=0.5)
    found = figures(transient(tmp_path, record, swap=True), "--amplitude", "1.4")
    assert found["gain"] == pytest.approx(-1.0, abs=1e-6)
    assert found["delay_slope_ns_per_v"] == pytest.approx(0.5, abs=1e-3)
    assert found["delay_ns"] == pytest.approx(2.0, abs=1e-3)


def test_static_square_law_is_no_delay(tmp_path):
    # Its second harmonic lies in quadrature with a delay's, so it stays in
    # the residual, k A^2 / (2 sqrt 2).
    square = 1e-3
    found = figures(transient(tmp_path, held(1.4, 0.0, 0.0, square=square)), "--amplitude", "1.4")
    assert abs(found["delay_slope_ns_per_v"]) < 1e-3
    assert found["residual_mv"] == pytest.approx(1e3 * square * 1.4 ** 2 / (2 * math.sqrt(2)),
                                                  rel=1e-3)


def test_noisy_record_keeps_its_slope(tmp_path):
    noise = np.random.default_rng(7).normal(0.0, 0.1e-3, sfdr_bench.SAMPLES)
    record = held(1.4, delay_ns=2.0, slope_ns=0.5) + noise
    found = figures(transient(tmp_path, record), "--amplitude", "1.4")
    assert found["delay_slope_ns_per_v"] == pytest.approx(0.5, abs=0.1)
    assert found["residual_mv"] == pytest.approx(0.1, rel=0.3)


def test_other_frequency_needs_its_option(tmp_path):
    frequency = 27 / (sfdr_bench.RECORD * sfdr_bench.PERIOD)
    folder = transient(tmp_path, held(1.5, 1.0, 0.5, frequency=frequency))
    found = figures(folder, "--frequency", str(frequency))
    assert found["delay_slope_ns_per_v"] == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(MeasurementError, match="no sine"):
        delay_fit.main([str(folder)])


# ---- failures -------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path, capsys):
    with pytest.raises(MeasurementError):
        delay_fit.main([str(tmp_path)])
    assert command_line(delay_fit.main, [str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "sfdr.raw").write_bytes(b"Title: * test deck\nPlotname: Transient\n\x00\x17garbage")
    with pytest.raises(MeasurementError):
        delay_fit.main([str(tmp_path)])
    assert command_line(delay_fit.main, [str(tmp_path)]) == 1


def test_short_transient_fails(tmp_path):
    folder = transient(tmp_path, held(1.4, 0.0, 0.5), periods=sfdr_bench.SAMPLES - 2)
    with pytest.raises(MeasurementError, match="outside the waveform"):
        delay_fit.main([str(folder)])


def test_record_of_wrong_length_fails():
    record = held(1.5, 0.0, 0.5)
    times = edges()
    with pytest.raises(MeasurementError, match="64 samples"):
        delay_fit.fit_delay(record[-63:], times[-63:])
    with pytest.raises(MeasurementError, match="64 samples"):
        delay_fit.fit_delay(record, times)


def test_unsettled_common_mode_fails(tmp_path):
    drift = np.zeros(sfdr_bench.SAMPLES)
    drift[sfdr_bench.SAMPLES - sfdr_bench.RECORD - 1] = 3.0
    folder = transient(tmp_path, held(1.5, 0.0, 0.5), common_mv=drift)
    with pytest.raises(MeasurementError, match="common mode"):
        delay_fit.main([str(folder)])


def test_fit_that_does_not_converge_fails():
    first = sfdr_bench.SAMPLES - sfdr_bench.RECORD
    record = held(1.5, 0.0, 0.5)[first:]
    with pytest.raises(MeasurementError, match="did not converge"):
        delay_fit.fit_delay(record, edges()[first:], iterations=1)
    assert delay_fit.fit_delay(record, edges()[first:]).iterations > 1


def test_flat_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no sine"):
        delay_fit.main([str(transient(tmp_path, np.full(sfdr_bench.SAMPLES, 1e-3)))])


def test_ambiguous_sampling_instant_fails():
    with pytest.raises(MeasurementError, match="diverged"):
        delay_fit.sampling_phase(edges(), delay_fit.FREQUENCY, 1.5, 0.0, 1e-6)


# ---- time origin ----------------------------------------------------------------

def seconds(text):
    return float(text[:-1]) * {"n": 1e-9, "u": 1e-6}[text[-1]]


def test_time_origin_is_the_clock_source_falling_edge():
    deck = DECK.read_text()
    pulse = re.search(r"^Vclk\s+clksrc\s+0\s+PULSE\(([^)]*)\)", deck, re.MULTILINE | re.IGNORECASE)
    assert pulse, "sfdr.sp has no Vclk pulse"
    delay, rise, fall, width, period = (seconds(value) for value in pulse.group(1).split()[2:])
    assert period == pytest.approx(sfdr_bench.PERIOD, rel=1e-12)
    falling = delay + rise + width + fall / 2
    assert sfdr_bench.FIRST_READ - delay_fit.READ_AFTER_EDGE == pytest.approx(falling, abs=1e-13)


def test_default_amplitude_is_the_deck_default():
    deck = DECK.read_text()
    default = re.search(r"^\.param\s+single=0\s+amp=(\S+)", deck, re.MULTILINE)
    assert default, "sfdr.sp sets no default amp"
    assert delay_fit.AMPLITUDE == float(default.group(1))
