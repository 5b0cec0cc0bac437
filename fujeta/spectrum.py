# -----------------------------------------------------------------------------
# spectrum.py                          SFDR of a coherent held-sample record
# -----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from fujeta import MeasurementError, command_line, figure_line
from fujeta import rawfile

MINIMUM_RECORD = 16


@dataclass(frozen=True)
class Spectrum:
    sfdr_db: float
    fundamental_v: float
    signal_bin: int
    spur_bin: int
    spur_v: float


# ---- record analysis --------------------------------------------------------

def analyse(samples, signal_bin=None):
    """Fundamental and largest spur of a coherent, unwindowed record."""
    record = np.asarray(samples, dtype=float)
    count = record.size
    if record.ndim != 1:
        raise MeasurementError(f"record must be one-dimensional, got shape {record.shape}")
    if count < MINIMUM_RECORD or count & (count - 1):
        raise MeasurementError(
            f"a coherent record needs a power-of-two length of at least {MINIMUM_RECORD}, "
            f"got {count} samples")
    bad = ~np.isfinite(record)
    if bad.any():
        raise MeasurementError(f"record holds a non-finite value at sample {int(np.argmax(bad))}")

    # Single-sided peak amplitudes; the Nyquist bin is not doubled.
    amplitude = np.abs(np.fft.rfft(record - record.mean())) * 2.0 / count
    amplitude[count // 2] /= 2.0
    amplitude[0] = 0.0

    if signal_bin is None:
        signal_bin = int(np.argmax(amplitude[1:count // 2])) + 1
    elif not 1 <= int(signal_bin) < count // 2:
        raise MeasurementError(f"signal bin {signal_bin} lies outside 1 to {count // 2 - 1}")
    signal_bin = int(signal_bin)

    fundamental = amplitude[signal_bin]
    others = amplitude.copy()
    others[signal_bin] = 0.0
    spur_bin = int(np.argmax(others[1:])) + 1
    spur = others[spur_bin]

    if fundamental <= 0.0 or fundamental <= spur:
        raise MeasurementError(
            f"no fundamental: bin {signal_bin} holds {fundamental:.3g} V, "
            f"largest other bin {spur_bin} holds {spur:.3g} V")
    if spur <= 0.0:
        raise MeasurementError("record has no spur at all, so it is not a simulated record")
    return Spectrum(20.0 * math.log10(fundamental / spur), float(fundamental),
                    signal_bin, spur_bin, float(spur))


def sfdr_db(samples, signal_bin=None):
    """SFDR in dB of a coherent record: fundamental over the largest other bin to N/2."""
    return analyse(samples, signal_bin).sfdr_db


def held_samples(time, value, sample_times):
    """Interpolate a waveform at the given times; every time must lie inside it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value differ in shape: {time.shape}, {value.shape}")
    if time.size < 2:
        raise MeasurementError(f"waveform has {time.size} points")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0.0):
        raise MeasurementError("waveform time runs backwards")
    if not np.isfinite(sample_times).all():
        raise MeasurementError("a sample time is not finite")

    # Allow a sample exactly at the last time point despite rounding.
    slack = 1e-9 * (time[-1] - time[0])
    outside = (sample_times < time[0] - slack) | (sample_times > time[-1] + slack)
    if outside.any():
        first = float(sample_times[np.argmax(outside)])
        raise MeasurementError(
            f"sample time {first:.6g} s lies outside the waveform "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return np.interp(np.clip(sample_times, time[0], time[-1]), time, value)


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fujeta.spectrum",
        description="SFDR of held samples taken from an ngspice transient raw file.")
    parser.add_argument("rawfile")
    parser.add_argument("--period", type=float, required=True, help="sample period, s")
    parser.add_argument("--first", type=float, required=True, help="first sample time, s")
    parser.add_argument("--count", type=int, required=True, help="number of samples")
    parser.add_argument("--vector", required=True, help="held output, or its plus side")
    parser.add_argument("--minus", help="minus side of a differential output")
    parser.add_argument("--bin", type=int, help="signal bin, found as the largest if omitted")
    args = parser.parse_args(argv)

    if not args.period > 0.0:
        raise MeasurementError(f"period must be positive, got {args.period}")
    if args.count < 1:
        raise MeasurementError(f"count must be positive, got {args.count}")

    vectors = rawfile.read(args.rawfile)
    time = rawfile.require(vectors, "time", 2)
    sample_times = args.first + args.period * np.arange(args.count)
    samples = held_samples(time, rawfile.require(vectors, args.vector, time.size), sample_times)
    if args.minus:
        samples = samples - held_samples(
            time, rawfile.require(vectors, args.minus, time.size), sample_times)

    result = analyse(samples, args.bin)
    return [figure_line("sfdr_db", result.sfdr_db),
            figure_line("fundamental_v", result.fundamental_v)]


if __name__ == "__main__":
    sys.exit(command_line(main, program="fujeta.spectrum"))
