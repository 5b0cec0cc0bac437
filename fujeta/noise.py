# -----------------------------------------------------------------------------
# noise.py                             integrated output noise from .noise
# -----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from fujeta import MeasurementError, command_line, figure_line
from fujeta import rawfile

EDGE_TOLERANCE = 1e-9


# ---- integration ------------------------------------------------------------

def integrate(frequency, density, low, high):
    """RMS voltage of a density in V/sqrt(Hz) over [low, high], trapezoid on its square."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low = float(low)
    high = float(high)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise MeasurementError(
            f"frequency and density differ in shape: {frequency.shape}, {density.shape}")
    if frequency.size < 2:
        raise MeasurementError(f"noise spectrum has {frequency.size} points")
    if not (np.isfinite(frequency).all() and np.isfinite(density).all()):
        raise MeasurementError("noise spectrum holds a non-finite value")
    if np.any(np.diff(frequency) <= 0.0):
        raise MeasurementError("frequency does not increase at every point")
    if np.any(density < 0.0):
        raise MeasurementError("noise density is negative somewhere")
    if not (math.isfinite(low) and math.isfinite(high)) or not low < high:
        raise MeasurementError(f"band {low:.6g} Hz to {high:.6g} Hz is empty or reversed")

    first, last = frequency[0], frequency[-1]
    if low < first * (1.0 - EDGE_TOLERANCE) or high > last * (1.0 + EDGE_TOLERANCE):
        raise MeasurementError(
            f"band {low:.6g} Hz to {high:.6g} Hz is not covered by the data "
            f"({first:.6g} Hz to {last:.6g} Hz)")
    low = max(low, first)
    high = min(high, last)

    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([np.interp(low, frequency, power)],
                             power[inside],
                             [np.interp(high, frequency, power)]))
    total = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    if total <= 0.0:
        raise MeasurementError("noise density is zero over the whole band")
    return math.sqrt(total)


def root_sum_square(*terms):
    """Root sum square of uncorrelated rms terms."""
    if not terms:
        raise MeasurementError("no term to sum")
    values = np.asarray(terms, dtype=float)
    if not np.isfinite(values).all() or np.any(values < 0.0):
        raise MeasurementError(f"a noise term is negative or not finite: {terms}")
    return float(math.sqrt(np.sum(values ** 2)))


# ---- command line -----------------------------------------------------------

def spectrum_from(path, vector):
    """Frequency and density of the last plot of a raw file that holds the vector."""
    plots = rawfile.read_plots(path)
    holding = [plot for plot in plots if vector.lower() in plot.vectors]
    if not holding:
        raise MeasurementError(f"{path}: no plot holds vector '{vector}'")
    vectors = holding[-1].vectors
    frequency = rawfile.require(vectors, "frequency", 2)
    density = rawfile.require(vectors, vector, frequency.size)
    return frequency, density


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fujeta.noise",
        description="Integrate ngspice .noise densities over a band and print microvolts rms.")
    parser.add_argument("rawfile", nargs="+")
    parser.add_argument("--vector", default="onoise_spectrum")
    parser.add_argument("--low", type=float, required=True, help="band start, Hz")
    parser.add_argument("--high", type=float, required=True, help="band end, Hz")
    parser.add_argument("--name", nargs="+", required=True, help="one figure name a raw file")
    parser.add_argument("--total", help="figure name of the root sum square of all files")
    args = parser.parse_args(argv)

    if len(args.name) != len(args.rawfile):
        raise MeasurementError(
            f"{len(args.rawfile)} raw files but {len(args.name)} figure names")

    terms = []
    for path in args.rawfile:
        frequency, density = spectrum_from(path, args.vector)
        terms.append(integrate(frequency, density, args.low, args.high))

    lines = [figure_line(name, 1e6 * term) for name, term in zip(args.name, terms)]
    if args.total:
        lines.append(figure_line(args.total, 1e6 * root_sum_square(*terms)))
    return lines


if __name__ == "__main__":
    sys.exit(command_line(main, program="fujeta.noise"))
