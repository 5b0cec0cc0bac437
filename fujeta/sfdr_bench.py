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
SAMPLES = 80
RECORD = 64
SIGNAL_BIN = 29
SETTLED_MV = 1.0


def record_start(common_mode_mv):
    """First sample from which the common mode stays within 1 mV of its final value."""
    final = float(np.mean(common_mode_mv[-8:]))
    outside = np.flatnonzero(np.abs(common_mode_mv - final) > SETTLED_MV)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def main(argv=None):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    vectors = rawfile.read(folder / "sfdr.raw")
    time = rawfile.require(vectors, "time", 2)
    times = FIRST_READ + PERIOD * np.arange(SAMPLES)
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
    return [figure_line("sfdr_db", result.sfdr_db),
            figure_line("fundamental_v", result.fundamental_v),
            figure_line("record_cm_mv", spread)]


if __name__ == "__main__":
    sys.exit(command_line(main, sys.argv[1:], program="fujeta.sfdr_bench"))
