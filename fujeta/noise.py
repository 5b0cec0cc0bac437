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
SUM_TOLERANCE = 1e-6
SPECTRUM = "onoise_spectrum"
DEVICE_PREFIX = "onoise_"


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


# ---- part of one instance ---------------------------------------------------

def device_densities(vectors, spectrum=SPECTRUM):
    """Output noise density of each device in a per-device noise plot, keyed by device path."""
    labels = {name[len(DEVICE_PREFIX):] for name in vectors
              if name.startswith(DEVICE_PREFIX) and name != spectrum}
    devices = sorted(label for label in labels if not _is_source(label, labels))
    if not devices:
        raise MeasurementError(f"{vectors.source}: no per-device noise density in the plot")
    frequency = rawfile.require(vectors, "frequency", 2)
    return {device: rawfile.require(vectors, DEVICE_PREFIX + device, frequency.size)
            for device in devices}


def _is_source(label, labels):
    # ngspice names a device's density onoise_<path> and each of its sources
    # onoise_<path>_<source>, so a source is cut at an underscore after the
    # last dot of its name to leave another name.
    start = label.rfind(".") + 1
    return any(label[index] == "_" and label[:index] in labels
               for index in range(start, len(label)))


def in_instance(device, instance):
    """True when a device path lies inside an instance path such as xota or xdut.xota."""
    parts = device.split(".")
    wanted = instance.lower().split(".")
    return len(parts) > len(wanted) + 1 and parts[1:1 + len(wanted)] == wanted


def instance_part(vectors, instance, low, high, spectrum=SPECTRUM):
    """RMS output noise of an instance's devices over [low, high] and its share of the noise power."""
    frequency = rawfile.require(vectors, "frequency", 2)
    whole = rawfile.require(vectors, spectrum, frequency.size)
    densities = device_densities(vectors, spectrum)

    # The densities of uncorrelated devices add in power, and so must give the
    # output density at every frequency, which also catches a plot in V^2/Hz.
    power = np.sum([density ** 2 for density in densities.values()], axis=0)
    mismatch = np.abs(power - whole ** 2) / np.maximum(whole ** 2, np.finfo(float).tiny)
    worst = int(np.argmax(mismatch))
    if mismatch[worst] > SUM_TOLERANCE:
        raise MeasurementError(
            f"{vectors.source}: the per-device densities add up to {math.sqrt(power[worst]):.6g} "
            f"instead of {whole[worst]:.6g} at {frequency[worst]:.6g} Hz")

    inside = [density for device, density in densities.items() if in_instance(device, instance)]
    if not inside:
        raise MeasurementError(f"{vectors.source}: no noisy device inside instance '{instance}'")
    part = integrate(frequency, np.sqrt(np.sum([density ** 2 for density in inside], axis=0)),
                     low, high)
    total = integrate(frequency, whole, low, high)
    return part, (part / total) ** 2


# ---- command line -----------------------------------------------------------

def plot_holding(path, vector):
    """Vectors of the last plot of a raw file that holds the vector."""
    plots = rawfile.read_plots(path)
    holding = [plot for plot in plots if vector.lower() in plot.vectors]
    if not holding:
        raise MeasurementError(f"{path}: no plot holds vector '{vector}'")
    return holding[-1].vectors


def spectrum_from(path, vector):
    """Frequency and density of the last plot of a raw file that holds the vector."""
    vectors = plot_holding(path, vector)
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
    parser.add_argument("--devices", help="raw file of a .noise run that kept each device's density")
    parser.add_argument("--instance", help="instance path whose devices make the part, e.g. xota")
    parser.add_argument("--part", nargs=2, metavar=("RMS", "SHARE"),
                        help="figure names of the instance's part in uV and its share of the power")
    args = parser.parse_args(argv)

    if len(args.name) != len(args.rawfile):
        raise MeasurementError(
            f"{len(args.rawfile)} raw files but {len(args.name)} figure names")
    part_options = (args.devices, args.instance, args.part)
    if any(option is not None for option in part_options) and None in part_options:
        raise MeasurementError("--devices, --instance and --part go together")

    terms = []
    for path in args.rawfile:
        frequency, density = spectrum_from(path, args.vector)
        terms.append(integrate(frequency, density, args.low, args.high))

    lines = [figure_line(name, 1e6 * term) for name, term in zip(args.name, terms)]
    if args.total:
        lines.append(figure_line(args.total, 1e6 * root_sum_square(*terms)))
    if args.devices:
        vectors = plot_holding(args.devices, args.vector)
        part, share = instance_part(vectors, args.instance, args.low, args.high, args.vector)
        lines.append(figure_line(args.part[0], 1e6 * part))
        lines.append(figure_line(args.part[1], share))
    return lines


if __name__ == "__main__":
    sys.exit(command_line(main, program="fujeta.noise"))
