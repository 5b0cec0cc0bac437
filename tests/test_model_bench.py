# -----------------------------------------------------------------------------
# test_model_bench.py                  model parameter measurements
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from fujeta import MeasurementError
from fujeta import model_bench

LEVELS = np.linspace(-1.6, 1.6, 9)


# ---- transfer fit -----------------------------------------------------------

def test_fit_recovers_gain_cubic_offset():
    held = 0.9995 * LEVELS - 2e-4 * LEVELS ** 3 + 3e-4
    gain, cubic, offset, residual = model_bench.fit_transfer(LEVELS, held)
    assert gain == pytest.approx(0.9995, abs=1e-9)
    assert cubic == pytest.approx(-2e-4, abs=1e-9)
    assert offset == pytest.approx(3e-4, abs=1e-9)
    assert residual < 1e-9


def test_fit_residual_shows_an_even_term():
    held = LEVELS + 1e-3 * LEVELS ** 2
    *_, residual = model_bench.fit_transfer(LEVELS, held)
    assert residual > 1e-4


def test_fit_of_an_inverted_output_fails():
    with pytest.raises(MeasurementError, match="does not follow"):
        model_bench.fit_transfer(LEVELS, -LEVELS)


@pytest.mark.parametrize("held", [LEVELS[:3], np.append(LEVELS[:-1], np.nan)])
def test_fit_of_short_or_garbled_levels_fails(held):
    inputs = LEVELS[:held.size]
    with pytest.raises(MeasurementError):
        model_bench.fit_transfer(inputs, held)


# ---- aperture delay ---------------------------------------------------------

def test_aperture_from_two_ramps():
    slope, gain, delay, offset = 4e6, 0.999, 2.5e-9, 3e-4
    rising = gain * slope * delay + offset
    falling = -gain * slope * delay + offset
    assert model_bench.aperture_delay(rising, falling, slope, gain) == pytest.approx(delay)


def test_aperture_with_ramps_swapped_is_negative():
    assert model_bench.aperture_delay(-0.01, 0.01, 4e6, 1.0) == pytest.approx(-2.5e-9)


def test_aperture_with_a_bad_slope_fails():
    with pytest.raises(MeasurementError):
        model_bench.aperture_delay(0.01, -0.01, 0.0, 1.0)


# ---- settling ---------------------------------------------------------------

def exponential(final, tau, start, edge=1e-6, end=3e-6, points=20001):
    time = np.linspace(0.0, end, points)
    value = np.where(time < start, 0.0, final * (1.0 - np.exp(-(time - start) / tau)))
    return time, value


@pytest.mark.parametrize("final", [1.6, -1.6])
def test_settling_time_of_an_exponential(final):
    time, value = exponential(final, 20e-9, 1.003e-6)
    settle = model_bench.settling_time(time, value, 1e-6, 2.9e-6)
    assert settle == pytest.approx(3e-9 + 20e-9 * math.log(100.0), rel=1e-3)


def test_time_constant_from_the_sampling_instant():
    time, value = exponential(1.6, 20e-9, 1.003e-6)
    settle = model_bench.settling_time(time, value, 1e-6, 2.9e-6)
    assert model_bench.time_constant(settle, 3e-9) == pytest.approx(20e-9, rel=1e-3)


def test_settling_takes_the_last_exit_from_the_band():
    time, value = exponential(1.6, 20e-9, 1.003e-6)
    value = value + np.where((time > 1.3e-6) & (time < 1.31e-6), 0.1, 0.0)
    settle = model_bench.settling_time(time, value, 1e-6, 2.9e-6)
    assert settle == pytest.approx(0.31e-6, abs=1e-9)


def test_unsettled_output_fails():
    time = np.array([0.0, 1e-6, 1.5e-6, 2e-6, 2.1e-6])
    value = np.array([0.0, 0.0, 1.6, 1.6, 3.2])
    with pytest.raises(MeasurementError, match="not settled"):
        model_bench.settling_time(time, value, 1e-6, 2.05e-6)


def test_settling_before_the_sampling_instant_fails():
    with pytest.raises(MeasurementError, match="not later"):
        model_bench.time_constant(2e-9, 3e-9)


# ---- printed values ---------------------------------------------------------

def test_printed_takes_the_last_value():
    text = "step_mv = 0.5\nother = 1\nstep_mv = 8.17e-01\n"
    assert model_bench.printed(text, "step_mv", "run") == pytest.approx(0.817)


@pytest.mark.parametrize("text", ["", "step_mv = nan\n", "step_mv = abc\n"])
def test_printed_missing_or_garbled_fails(text):
    with pytest.raises(MeasurementError):
        model_bench.printed(text, "step_mv", "run")


# Made-up logs of the trim_step and wakeup runs
TRIM_STEP_LOG = """Note: No compatibility mode selected!
Circuit: trim step of the macro
step_mv = 8.198406e-01
"""
WAKEUP_LOG = """Note: No compatibility mode selected!
Circuit: wake-up after pd falls
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
wake_us = 2.314000e+00
"""


def test_printed_parameters_from_the_trim_step_and_wakeup_logs():
    step, wake = model_bench.printed_parameters({"trim_step": TRIM_STEP_LOG, "wakeup": WAKEUP_LOG})
    assert step == pytest.approx(0.8198406, abs=1e-12)
    assert wake == pytest.approx(2.314, abs=1e-12)


@pytest.mark.parametrize("log, words", [
    (WAKEUP_LOG.replace("wake_us", "wake_ns"), "wakeup run printed no wake_us"),
    (WAKEUP_LOG.replace("2.314000e+00", "nan"), "wakeup run printed wake_us = nan"),
    (WAKEUP_LOG.replace("2.314000e+00", "2.3us"), "wakeup run printed wake_us = '2.3us'"),
])
def test_missing_or_garbled_wake_up_fails(log, words):
    with pytest.raises(MeasurementError, match=words):
        model_bench.printed_parameters({"trim_step": TRIM_STEP_LOG, "wakeup": log})


def test_wakeup_deck_is_a_short_deck_without_a_raw_file():
    assert ("wakeup", "benches/wakeup.sp", None) in model_bench.SHORT_DECKS


# ---- decks --------------------------------------------------------------------

def test_record_deck_names_the_benches_includes_by_full_path():
    text = model_bench.deck("header.spice", "cells.spice", "benches/sfdr.sp")
    includes = [line.split(None, 1)[1] for line in text.splitlines()
                if line.lower().startswith(".include")]
    assert includes[:2] == ["header.spice", "cells.spice"]
    assert not any(name.endswith("harness.inc") for name in includes)
    previous = [name for name in includes if name.endswith("previous_array.inc")]
    assert len(previous) == 1
    assert Path(previous[0]).is_absolute() and Path(previous[0]).is_file()


def test_every_short_deck_includes_only_files_that_exist():
    for _, bench, _ in model_bench.SHORT_DECKS:
        text = model_bench.deck("header.spice", "cells.spice", bench)
        for line in text.splitlines():
            if line.lower().startswith(".include"):
                name = line.split(None, 1)[1]
                if name not in ("header.spice", "cells.spice", "top.spice"):
                    assert Path(name).is_absolute() and Path(name).is_file(), line


def test_missing_bench_fails():
    with pytest.raises(MeasurementError, match="cannot read the bench benches/absent.sp"):
        model_bench.deck("header.spice", "cells.spice", "benches/absent.sp")
