# -----------------------------------------------------------------------------
# delay_fit.py                         input-dependent sampling delay of a record
# -----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from fujeta import MeasurementError, command_line, figure_line
from fujeta import sfdr_bench
from fujeta.sfdr_bench import PERIOD, RECORD, SIGNAL_BIN

# Each read lies 400 ns after the falling edge of the bench's clock source at
# its 50 % point, and that edge is the time origin of the fitted delay. A
# constant delay and the input's phase are one parameter, so the phase found
# from the data gives d0 only because the bench's sine is zero at t = 0.
READ_AFTER_EDGE   = 400e-9
FREQUENCY         = SIGNAL_BIN / (RECORD * PERIOD)
AMPLITUDE         = 1.5          # bench default
NANOSECOND        = 1e-9

# ---- fit limits ----------------------------------------------------------------
ITERATIONS        = 50
STEP_TOLERANCE    = 1e-9
PHASE_ITERATIONS  = 30
PHASE_TOLERANCE   = 1e-12
SINE_DOMINANCE    = 0.3


@dataclass(frozen=True)
class DelayFit:
    offset_v: float
    gain: float
    delay_s: float
    slope_s_per_v: float
    residual_v: float
    iterations: int


# ---- model ----------------------------------------------------------------------

def sampling_phase(edges, frequency, amplitude, delay, slope):
    """Input phase theta at each sampling instant, theta = w (t - d0 - d1 A sin theta)."""
    omega = 2.0 * math.pi * frequency
    spread = omega * slope * amplitude
    # Beyond this the sampling instant is no longer a single function of time.
    if not abs(spread) < 1.0:
        raise MeasurementError(
            f"fit diverged: a delay slope of {slope / NANOSECOND:.4g} ns/V at {amplitude:.4g} V "
            f"makes the sampling instant ambiguous")
    target = np.mod(omega * (np.asarray(edges, dtype=float) - delay), 2.0 * math.pi)
    phase = target.copy()
    for _ in range(PHASE_ITERATIONS):
        step = (phase + spread * np.sin(phase) - target) / (1.0 + spread * np.cos(phase))
        phase -= step
        if np.max(np.abs(step)) < PHASE_TOLERANCE:
            return phase
    raise MeasurementError("sampling phase did not converge")


def held_model(edges, frequency, amplitude, offset, gain, delay, slope):
    """Held values c + G x, with x the input A sin theta at its sampling instant."""
    phase = sampling_phase(edges, frequency, amplitude, delay, slope)
    return offset + gain * amplitude * np.sin(phase)


def _model_and_jacobian(parameters, edges, frequency, amplitude):
    offset, gain, delay_ns, slope_ns = parameters
    omega = 2.0 * math.pi * frequency
    delay = delay_ns * NANOSECOND
    slope = slope_ns * NANOSECOND
    phase = sampling_phase(edges, frequency, amplitude, delay, slope)
    sample = amplitude * np.sin(phase)

    # implicit derivatives of theta
    denominator = 1.0 + omega * slope * amplitude * np.cos(phase)
    phase_by_delay = -omega * NANOSECOND / denominator
    phase_by_slope = -omega * NANOSECOND * sample / denominator
    held_by_phase = gain * amplitude * np.cos(phase)

    jacobian = np.column_stack([np.ones_like(phase), sample,
                                held_by_phase * phase_by_delay,
                                held_by_phase * phase_by_slope])
    return offset + gain * sample, jacobian


# ---- fit ------------------------------------------------------------------------

def _start(record, edges, frequency):
    """Offset, gain and delay of a plain sine fit at the nominal edges."""
    omega = 2.0 * math.pi * frequency
    basis = np.column_stack([np.ones_like(edges), np.sin(omega * edges), np.cos(omega * edges)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis, record, rcond=None)
    size = math.hypot(sine, cosine)
    rest = float(np.sqrt(np.mean((record - basis @ [offset, sine, cosine]) ** 2)))
    if not size > 0.0 or rest > SINE_DOMINANCE * size:
        raise MeasurementError(
            f"record holds no sine at {frequency:.6g} Hz: amplitude {size:.3g} V "
            f"against {rest:.3g} V rms of the rest")

    # The branch with the least delay sets the sign of the gain.
    phase = math.atan2(cosine, sine)
    sign = 1.0
    if abs(phase) > math.pi / 2.0:
        sign = -1.0
        phase -= math.copysign(math.pi, phase)
    return offset, sign * size, -phase / omega


def fit_delay(record, edges, amplitude=AMPLITUDE, frequency=FREQUENCY, iterations=ITERATIONS):
    """Fit y_k = c + G x(t_k - d0 - d1 x) to a held record taken at edges t_k."""
    record = np.asarray(record, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if record.ndim != 1 or record.size != RECORD:
        raise MeasurementError(f"record must hold {RECORD} samples, got shape {record.shape}")
    if edges.shape != record.shape:
        raise MeasurementError(f"edges and record differ in shape: {edges.shape}, {record.shape}")
    if not (np.isfinite(record).all() and np.isfinite(edges).all()):
        raise MeasurementError("record or edges hold a non-finite value")
    if not (math.isfinite(amplitude) and amplitude > 0.0):
        raise MeasurementError(f"amplitude must be positive, got {amplitude}")
    if not (math.isfinite(frequency) and frequency > 0.0):
        raise MeasurementError(f"frequency must be positive, got {frequency}")

    # Gauss-Newton from a plain sine
    offset, size, delay = _start(record, edges, frequency)
    parameters = np.array([offset, size / amplitude, delay / NANOSECOND, 0.0])
    for count in range(1, iterations + 1):
        model, jacobian = _model_and_jacobian(parameters, edges, frequency, amplitude)
        step, _, rank, _ = np.linalg.lstsq(jacobian, record - model, rcond=None)
        if rank < parameters.size:
            raise MeasurementError("gain, offset, delay and slope cannot be told apart in this record")
        parameters = parameters + step
        if not np.isfinite(parameters).all():
            raise MeasurementError("fit diverged to a non-finite value")
        if np.max(np.abs(step)) < STEP_TOLERANCE:
            model, _ = _model_and_jacobian(parameters, edges, frequency, amplitude)
            residual = float(np.sqrt(np.mean((record - model) ** 2)))
            offset, gain, delay_ns, slope_ns = (float(value) for value in parameters)
            return DelayFit(offset, gain, delay_ns * NANOSECOND, slope_ns * NANOSECOND,
                            residual, count)
    raise MeasurementError(f"fit did not converge in {iterations} iterations")


# ---- held record ----------------------------------------------------------------

def held_record(folder):
    """Differential record of the sfdr bench's raw file and its hold edges."""
    _, reads, plus, minus, first = sfdr_bench.held_record(folder)
    return (plus - minus)[first:], reads[first:] - READ_AFTER_EDGE


# ---- command line ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fujeta.delay_fit",
        description="Sampling delay and its slope against the input, fitted to the held "
                    "record of an sfdr bench run. The delay counts from the clock source's "
                    "falling edge; a positive one means an earlier input was held.")
    parser.add_argument("folder", help="run folder holding sfdr.raw")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE,
                        help=f"differential input amplitude, V (default {AMPLITUDE}, the bench's)")
    parser.add_argument("--frequency", type=float, default=FREQUENCY,
                        help=f"input frequency, Hz (default {FREQUENCY:.6g})")
    args = parser.parse_args(argv)

    record, edges = held_record(args.folder)
    fit = fit_delay(record, edges, args.amplitude, args.frequency)
    return [figure_line("delay_ns", fit.delay_s / NANOSECOND),
            figure_line("delay_slope_ns_per_v", fit.slope_s_per_v / NANOSECOND),
            figure_line("gain", fit.gain),
            figure_line("residual_mv", 1e3 * fit.residual_v)]


if __name__ == "__main__":
    sys.exit(command_line(main, sys.argv[1:], program="fujeta.delay_fit"))
