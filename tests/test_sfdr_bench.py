# -----------------------------------------------------------------------------
# test_sfdr_bench.py                   held record of the sfdr bench
# -----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fujeta import MeasurementError
from fujeta import sfdr_bench
from test_rawfile import write_raw

VDD = 3.3
VCMI = 1.1
STEP = 10e-9
TRACK_START = 100.5e-9
TRACK_LENGTH = 500e-9

# Plate events inside the record: (plate, time from the period start, volts)
LOW_IN_HOLD = -0.3
HIGH_IN_TRACK = 1.9
HIGH_AT_TRACK_END = 1.7


def clock(time):
    return np.where(np.mod(time - TRACK_START, sfdr_bench.PERIOD) < TRACK_LENGTH, VDD, 0.0)


def record_period(index):
    """Start of the track of sample index."""
    return TRACK_START + sfdr_bench.PERIOD * index


def plates(time, dip_on_plus=True):
    """Top plates at vcmi with known extremes, inside and outside the record."""
    first = sfdr_bench.SAMPLES - sfdr_bench.RECORD
    dipping = np.full(time.size, VCMI)
    other = np.full(time.size, VCMI)

    def mark(wave, start, value):
        wave[(time >= start) & (time < start + 3 * STEP)] = value

    mark(dipping, record_period(first + 5) + 700e-9, LOW_IN_HOLD)
    mark(other, record_period(first + 9) + 200e-9, HIGH_IN_TRACK)
    mark(dipping, record_period(first + 12) + 485e-9, HIGH_AT_TRACK_END)
    # Beyond these the figures must not look: before the record, or in the other phase
    mark(dipping, record_period(first - 1) + 700e-9, -0.9)
    mark(other, record_period(first - 1) + 200e-9, 2.6)
    mark(other, record_period(first - 1) + 485e-9, 2.2)
    mark(other, record_period(first + 20) + 200e-9, -0.6)
    mark(dipping, record_period(first + 30) + 700e-9, 2.4)
    return (dipping, other) if dip_on_plus else (other, dipping)


def transient(path, common_mode_mv=None, spur_dbc=-80.0, swap=False, dip_on_plus=True,
              samples=None, vectors=None):
    """Held values as the bench writes them, one flat step a period, with clock and plates."""
    samples = sfdr_bench.SAMPLES if samples is None else samples
    index = np.arange(samples)
    phase = 2.0 * np.pi * sfdr_bench.SIGNAL_BIN * index / sfdr_bench.RECORD
    differential = 1.5 * np.sin(phase + 0.2) + 1.5 * 10 ** (spur_dbc / 20) * np.sin(3 * phase)
    common = np.zeros(samples) if common_mode_mv is None else np.asarray(common_mode_mv)
    common = VDD / 2 + 1e-3 * common

    # Sample k changes 500 ns before its read, in the track that samples it
    time = np.arange(0.0, sfdr_bench.FIRST_READ + sfdr_bench.PERIOD * (samples - 1) + 50e-9, STEP)
    step = np.clip(np.floor((time - sfdr_bench.FIRST_READ + 0.5e-6) / sfdr_bench.PERIOD), 0, samples - 1)
    step = step.astype(int)
    plus = common[step] + differential[step] / 2
    minus = common[step] - differential[step] / 2
    if swap:
        plus, minus = minus, plus
    top_plus, top_minus = plates(time, dip_on_plus)
    waves = {"time": time, "v(outp)": plus, "v(outn)": minus, "v(clk)": clock(time),
             "v(xdut.tp)": top_plus, "v(xdut.tn)": top_minus}
    if vectors is not None:
        waves = {name: waves[name] for name in ("time",) + tuple(vectors)}
    write_raw(path / "sfdr.raw", [("Transient Analysis", waves)])
    return path


def figures(folder):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in sfdr_bench.main([str(folder)]))}


# ---- spectrum and common mode -----------------------------------------------

def test_settled_record_gives_its_spur(tmp_path):
    found = figures(transient(tmp_path, spur_dbc=-80.0))
    assert found["sfdr_db"] == pytest.approx(80.0, abs=0.1)
    assert found["fundamental_v"] == pytest.approx(1.5, rel=1e-6)
    assert found["record_cm_mv"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_outputs_keep_the_figure(tmp_path):
    found = figures(transient(tmp_path, spur_dbc=-70.0, swap=True))
    assert found["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert found["fundamental_v"] == pytest.approx(1.5, rel=1e-6)


def test_record_cm_is_the_largest_departure_in_the_record(tmp_path):
    common = np.zeros(sfdr_bench.SAMPLES)
    first = sfdr_bench.SAMPLES - sfdr_bench.RECORD
    common[first + 3] = -0.6
    common[first + 10] = 0.4
    common[first - 1] = 0.9
    assert figures(transient(tmp_path, common))["record_cm_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures(transient(tmp_path, -common))["record_cm_mv"] == pytest.approx(0.6, abs=1e-6)


def test_record_start_after_the_last_unsettled_sample():
    common = np.zeros(sfdr_bench.SAMPLES)
    common[2] = 1.5
    assert sfdr_bench.record_start(common) == 3
    common[2], common[0] = 0.0, -1.5
    assert sfdr_bench.record_start(common) == 1


def test_record_start_judges_a_sample_against_its_twin():
    common = np.zeros(sfdr_bench.SAMPLES)
    common[sfdr_bench.RECORD + 2] = 1.5
    assert sfdr_bench.record_start(common) == 3
    common[2] = 1.5
    assert sfdr_bench.record_start(common) == 0


def test_common_mode_that_follows_the_input_is_settled(tmp_path):
    index = np.arange(sfdr_bench.SAMPLES)
    follows = 1.5 * np.cos(2.0 * np.pi * sfdr_bench.SIGNAL_BIN * index / sfdr_bench.RECORD)
    start = 9.0 * 0.73 ** index
    assert sfdr_bench.record_start(follows) == 0
    assert sfdr_bench.record_start(follows + start) == 7
    assert figures(transient(tmp_path, follows + start))["record_cm_mv"] > 1.4
    with pytest.raises(MeasurementError, match="common mode"):
        sfdr_bench.main([str(transient(tmp_path, follows + 5.0 * start))])


def test_late_settling_fails(tmp_path):
    drift = np.zeros(sfdr_bench.SAMPLES)
    drift[sfdr_bench.SAMPLES - sfdr_bench.RECORD - 1] = 3.0
    with pytest.raises(MeasurementError, match="common mode"):
        sfdr_bench.main([str(transient(tmp_path, drift))])


def test_too_few_samples_for_a_twin_fail():
    with pytest.raises(MeasurementError, match="twin"):
        sfdr_bench.record_start(np.zeros(sfdr_bench.RECORD))


def test_run_longer_than_the_samples_fails(tmp_path):
    with pytest.raises(MeasurementError, match="SAMPLES"):
        sfdr_bench.main([str(transient(tmp_path, samples=sfdr_bench.SAMPLES + 8))])


def test_run_shorter_than_the_samples_fails(tmp_path):
    with pytest.raises(MeasurementError, match="outside"):
        sfdr_bench.main([str(transient(tmp_path, samples=sfdr_bench.SAMPLES - 8))])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sfdr_bench.main([str(tmp_path)])


def test_garbled_record_fails(tmp_path):
    (tmp_path / "sfdr.raw").write_bytes(b"Title: * sfdr\nPlotname: Transient\nNo. Points: x\n")
    with pytest.raises(MeasurementError):
        sfdr_bench.main([str(tmp_path)])


# ---- top plates in hold and in track ----------------------------------------

def test_plates_in_the_record(tmp_path):
    found = figures(transient(tmp_path))
    assert found["plate_hold_min_v"] == pytest.approx(LOW_IN_HOLD, abs=1e-9)
    assert found["plate_track_max_v"] == pytest.approx(HIGH_IN_TRACK, abs=1e-9)
    assert found["plate_track_end_max_v"] == pytest.approx(HIGH_AT_TRACK_END, abs=1e-9)


def test_plates_in_either_order(tmp_path):
    found = figures(transient(tmp_path, dip_on_plus=False))
    assert found["plate_hold_min_v"] == pytest.approx(LOW_IN_HOLD, abs=1e-9)
    assert found["plate_track_max_v"] == pytest.approx(HIGH_IN_TRACK, abs=1e-9)
    assert found["plate_track_end_max_v"] == pytest.approx(HIGH_AT_TRACK_END, abs=1e-9)


def test_plate_extremes_pick_the_worse_plate_in_both_orders():
    time = np.arange(0.0, 3e-6, STEP)
    lower = np.where((time > 1.7e-6) & (time < 1.8e-6), -0.2, VCMI)
    higher = np.where((time > 2.2e-6) & (time < 2.3e-6), 1.8, VCMI)
    deeper = np.where((time > 1.75e-6) & (time < 1.8e-6), -0.25, VCMI)
    for pair in ((lower, deeper), (deeper, lower)):
        low, _, _ = sfdr_bench.plate_extremes(time, clock(time), pair, 2.0005e-6)
        assert low == pytest.approx(-0.25)
    for pair in ((higher, lower), (lower, higher)):
        low, high, end = sfdr_bench.plate_extremes(time, clock(time), pair, 2.0005e-6)
        assert (low, high, end) == pytest.approx((-0.2, 1.8, VCMI))


def test_plate_periods_start_at_the_track_before_the_first_read():
    time = np.arange(0.0, 4e-6, STEP)
    plate = np.where((time > 1.75e-6) & (time < 1.8e-6), -0.2, VCMI)
    assert sfdr_bench.plate_extremes(time, clock(time), [plate], 2.0005e-6)[0] == pytest.approx(-0.2)
    assert sfdr_bench.plate_extremes(time, clock(time), [plate], 3.0005e-6)[0] == pytest.approx(VCMI)


def test_missing_clock_fails(tmp_path):
    folder = transient(tmp_path, vectors=("v(outp)", "v(outn)", "v(xdut.tp)", "v(xdut.tn)"))
    with pytest.raises(MeasurementError, match="clk"):
        sfdr_bench.main([str(folder)])


def test_missing_plate_fails(tmp_path):
    folder = transient(tmp_path, vectors=("v(outp)", "v(outn)", "v(clk)", "v(xdut.tp)"))
    with pytest.raises(MeasurementError, match="xdut.tn"):
        sfdr_bench.main([str(folder)])


def test_still_clock_fails():
    time = np.arange(0.0, 3e-6, STEP)
    with pytest.raises(MeasurementError, match="clock"):
        sfdr_bench.plate_extremes(time, np.full(time.size, VDD), [np.full(time.size, VCMI)], 2.0005e-6)


def test_no_track_before_the_first_read_fails():
    time = np.arange(0.0, 3e-6, STEP)
    with pytest.raises(MeasurementError, match="no track"):
        sfdr_bench.plate_extremes(time, clock(time), [np.full(time.size, VCMI)], 50e-9)


# ---- the array bench's plate figures, run in ngspice ---------------------------

ARRAY_BENCH = Path(__file__).resolve().parent.parent / "benches" / "array.sp"
PRINTED = re.compile(r"^(plate_hold_min_v|plate_track_max_v|plate_track_end_max_v)\s*=\s*(\S+)", re.M)

# Hold runs from 600.5 ns + k us, track from 100.5 ns + k us; the figures
# start at 2.1 us.
DIP_IN_HOLD = "2.70u 1.1 2.71u -0.3 2.72u -0.3 2.73u 1.1"
RISE_IN_TRACK = "4.30u 1.1 4.31u 1.9 4.32u 1.9 4.33u 1.1"
RISE_AT_TRACK_END = "5.585u 1.1 5.59u 1.7 5.598u 1.7 5.605u 1.1"
OUT_OF_REACH = ("1.70u 1.1 1.71u -0.8 1.72u -0.8 1.73u 1.1 "
                "3.30u 1.1 3.31u -0.6 3.32u -0.6 3.33u 1.1 "
                "4.80u 1.1 4.81u 2.5 4.82u 2.5 4.83u 1.1")


def plate_block():
    """The array bench's control lines that measure the plates in hold and track."""
    lines = ARRAY_BENCH.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("* ---- lowest plate"))
    last = next(index for index in range(first + 1, len(lines)) if lines[index].startswith("* ----"))
    return lines[first:last]


def run_plates(folder, plus, minus, clock_high=VDD):
    waves = [f"Vtp tp ground PWL(0 1.1 {plus} 6u 1.1)" if plus else "",
             f"Vtn tn ground PWL(0 1.1 {minus} 6u 1.1)" if minus else "",
             "Rtp tp ground 1k" if plus else "",
             "Rtn tn ground 1k" if minus else ""]
    deck = ["* plates of the array bench",
            f"Vclk clk 0 PULSE(0 {clock_high} 100n 1n 1n 499n 1u)",
            "Rclk clk 0 1k",
            ".subckt plates ground",
            *[line for line in waves if line],
            ".ends",
            "Xdut 0 plates",
            ".control",
            "set num_threads=1",
            "tran 1n 6u 0 10n",
            *plate_block(),
            "print plate_hold_min_v plate_track_max_v plate_track_end_max_v",
            ".endc",
            ".end", ""]
    (folder / "plates.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "plates.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    found = {name: float(value) for name, value in PRINTED.findall(done.stdout)}
    return done.returncode, found, "error" in (done.stdout + done.stderr).lower()


@pytest.mark.parametrize("dip_on_plus", [True, False])
def test_array_bench_plates_known_answer_in_either_order(tmp_path, dip_on_plus):
    dipping, rising = f"{DIP_IN_HOLD} {OUT_OF_REACH}", f"{RISE_IN_TRACK} {RISE_AT_TRACK_END}"
    plus, minus = (dipping, rising) if dip_on_plus else (rising, dipping)
    code, found, error = run_plates(tmp_path, plus, minus)
    assert code == 0 and not error
    assert found["plate_hold_min_v"] == pytest.approx(LOW_IN_HOLD, abs=1e-6)
    assert found["plate_track_max_v"] == pytest.approx(HIGH_IN_TRACK, abs=1e-6)
    assert found["plate_track_end_max_v"] == pytest.approx(HIGH_AT_TRACK_END, abs=1e-6)


def test_array_bench_plates_missing_plate_fails(tmp_path):
    # ngspice exits 0 here; its error line voids the run under signoff
    code, found, error = run_plates(tmp_path, DIP_IN_HOLD, None)
    assert error and not found


def test_array_bench_plates_still_clock_fails(tmp_path):
    code, found, error = run_plates(tmp_path, DIP_IN_HOLD, RISE_IN_TRACK, clock_high=0.2)
    assert code != 0 and error and not found
