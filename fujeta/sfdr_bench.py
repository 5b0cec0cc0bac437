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
SAMPLES = 72
RECORD = 64
SIGNAL_BIN = 29
SETTLED_MV = 1.0
CLOCK_SWING_V = 1.0


def record_start(common_mode_mv):
    """First sample from which the common mode stays within 1 mV of its final value."""
    final = float(np.mean(common_mode_mv[-8:]))
    outside = np.flatnonzero(np.abs(common_mode_mv - final) > SETTLED_MV)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


# ---- top plates in hold and in track ----------------------------------------

def plate_extremes(time, clock, plates, first_read):
    """Lowest plate with the clock low and highest with it high, from the track before first_read.

    plates holds the waveforms of both top plates. The periods start at the
    rising clock edge that begins the track of the first read sample.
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
    return float(np.min(plates[:, in_hold])), float(np.max(plates[:, in_track]))


# ---- record -----------------------------------------------------------------

def main(argv=None):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    vectors = rawfile.read(folder / "sfdr.raw")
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

    common_mode_mv = 500.0 * (plus + minus)
    start = record_start(common_mode_mv)
    if start > SAMPLES - RECORD:
        raise MeasurementError(
            f"the output common mode settles within {SETTLED_MV} mV only at sample {start}, "
            f"too late for a {RECORD}-sample record")
    first = SAMPLES - RECORD
    record = (plus - minus)[first:]
    result = analyse(record, SIGNAL_BIN)
    spread = float(np.max(np.abs(common_mode_mv[first:] - np.mean(common_mode_mv[-8:]))))

    plates = [rawfile.require(vectors, name, time.size) for name in ("xdut.tp", "xdut.tn")]
    lowest, highest = plate_extremes(time, rawfile.require(vectors, "clk", time.size), plates,
                                     times[first])
    return [figure_line("sfdr_db", result.sfdr_db),
            figure_line("fundamental_v", result.fundamental_v),
            figure_line("record_cm_mv", spread),
            figure_line("plate_hold_min_v", lowest),
            figure_line("plate_track_max_v", highest)]


if __name__ == "__main__":
    sys.exit(command_line(main, sys.argv[1:], program="fujeta.sfdr_bench"))
