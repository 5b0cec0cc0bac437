# -----------------------------------------------------------------------------
# sfdr_bench.py                        SFDR of the sfdr bench's held record
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from fujeta import MeasurementError, command_line, figure_line
from fujeta import rawfile
from fujeta.spectrum import analyse, held_samples

PERIOD = 1e-6
FIRST_READ = 1.0005e-6
SAMPLES = 76
RECORD = 64
SIGNAL_BIN = 29
SETTLED_MV = 1.0
CLOCK_SWING_V = 1.0
TRACK_END = 20e-9


def record_start(common_mode_mv):
    """First sample from which what is left of the common mode's start transient stays within 1 mV.

    The input repeats every RECORD samples, so a sample and its twin RECORD
    later hold the same input, and the same share of the common mode that the
    input drives (a single-ended input moves the input common mode, and the
    held output common mode follows it by about 2 mV a volt). Their difference
    is the start transient, less its twin's far smaller share. Only samples
    with a twin are judged.
    """
    common_mode_mv = np.asarray(common_mode_mv, dtype=float)
    if common_mode_mv.size <= RECORD:
        raise MeasurementError(
            f"{common_mode_mv.size} samples leave no run-in sample with a twin {RECORD} later")
    transient = common_mode_mv[:-RECORD] - common_mode_mv[RECORD:]
    outside = np.flatnonzero(np.abs(transient) > SETTLED_MV)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def settled_record(common_mode_mv):
    """Index of the record's first sample, once the run-in's last sample is settled."""
    first = len(common_mode_mv) - RECORD
    start = record_start(common_mode_mv)
    if start >= first:
        raise MeasurementError(
            f"the output common mode's start transient is within {SETTLED_MV} mV only from "
            f"sample {start}; the run-in ends at sample {first - 1}, too late for a "
            f"{RECORD}-sample record")
    return first


# ---- top plates in hold and in track ----------------------------------------

def plate_extremes(time, clock, plates, first_read):
    """Plates from the track before first_read: lowest in hold, highest in track, highest at its end.

    plates holds the waveforms of both top plates. Hold is the clock low. The
    end of track is its last TRACK_END before each hold edge, the level the
    pair's inputs carry as the sample is taken; the whole track adds the
    step at its start, while the top-plate switches pull the plates back.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    plates = np.atleast_2d(np.asarray(plates, dtype=float))
    if clock.shape != time.shape or plates.shape[1:] != time.shape:
        raise MeasurementError(
            f"clock {clock.shape} and plates {plates.shape} do not match time {time.shape}")
    swing = float(np.max(clock) - np.min(clock))
    if swing < CLOCK_SWING_V:
        raise MeasurementError(f"the clock swings only {swing:.3g} V, so hold and track are unknown")

    hold = clock < 0.5 * (np.max(clock) + np.min(clock))
    rising = np.flatnonzero(hold[:-1] & ~hold[1:]) + 1
    rising = rising[time[rising] <= first_read]
    if rising.size == 0:
        raise MeasurementError(f"no track starts before the first read at {first_read:.6g} s")
    inside = time >= time[rising[-1]]
    in_hold = inside & hold
    in_track = inside & ~hold
    if not (in_hold.any() and in_track.any()):
        raise MeasurementError("the record's periods hold no hold or no track points")
    at_end = np.zeros(time.size, dtype=bool)
    for edge in np.flatnonzero(~hold[:-1] & hold[1:]) + 1:
        at_end |= (time >= time[edge] - TRACK_END) & (time < time[edge])
    at_end &= in_track
    if not at_end.any():
        raise MeasurementError("no track of the record ends in a hold edge")
    return (float(np.min(plates[:, in_hold])), float(np.max(plates[:, in_track])),
            float(np.max(plates[:, at_end])))


# ---- record -----------------------------------------------------------------

def held_record(folder):
    """Held outp and outn of the sfdr bench's raw file, with the record's first sample.

    Returns the raw vectors, the read times, both held outputs and the index
    of the first record sample, once the run-in's common mode has settled.
    """
    vectors = rawfile.read(Path(folder) / "sfdr.raw")
    time = rawfile.require(vectors, "time", 2)
    times = FIRST_READ + PERIOD * np.arange(SAMPLES)

    # The deck's run length and SAMPLES must agree, or the record is taken
    # from other samples than the deck was written for.
    if time[-1] > times[-1] + PERIOD:
        raise MeasurementError(
            f"the run ends at {time[-1]:.6g} s, more than a period after the last of "
            f"{SAMPLES} samples; the deck and SAMPLES disagree")
    plus = held_samples(time, rawfile.require(vectors, "outp", time.size), times)
    minus = held_samples(time, rawfile.require(vectors, "outn", time.size), times)
    return vectors, times, plus, minus, settled_record(500.0 * (plus + minus))


def main(argv=None):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    vectors, times, plus, minus, first = held_record(folder)
    time = rawfile.require(vectors, "time", 2)
    common_mode_mv = 500.0 * (plus + minus)
    record = (plus - minus)[first:]
    result = analyse(record, SIGNAL_BIN)
    spread = float(np.max(np.abs(common_mode_mv[first:] - np.mean(common_mode_mv[-8:]))))

    plates = [rawfile.require(vectors, name, time.size) for name in ("xdut.tp", "xdut.tn")]
    lowest, highest, settled = plate_extremes(time, rawfile.require(vectors, "clk", time.size), plates,
                                     times[first])
    return [figure_line("sfdr_db", result.sfdr_db),
            figure_line("fundamental_v", result.fundamental_v),
            figure_line("record_cm_mv", spread),
            figure_line("plate_hold_min_v", lowest),
            figure_line("plate_track_max_v", highest),
            figure_line("plate_track_end_max_v", settled)]


if __name__ == "__main__":
    sys.exit(command_line(main, sys.argv[1:], program="fujeta.sfdr_bench"))
