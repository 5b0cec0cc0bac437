# -----------------------------------------------------------------------------
# trim_population.py                   trim search over many modelled parts
# -----------------------------------------------------------------------------

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from fujeta import MeasurementError, command_line, figure_line
from fujeta.model import TrimReader
from fujeta.trim import LIMIT_MV, pins, trim_part

CODES = 64

# Specification limit of the offset after trim.
SPEC_AFTER_MV = 0.6


# ---- part offsets -----------------------------------------------------------

def read_offsets(path):
    """Offsets in mV, one a line; lines starting with # are comments."""
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not an offset in mV: {text!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: offset is {value}")
        values.append(value)
    if len(values) < 2:
        raise MeasurementError(f"{path}: {len(values)} offsets, a spread needs at least 2")
    return np.array(values)


def draw(parts, mean_mv, sigma_mv, seed):
    """Part offsets before trim from a normal distribution."""
    if parts < 2:
        raise MeasurementError(f"a population needs at least 2 parts, got {parts}")
    if not (math.isfinite(mean_mv) and math.isfinite(sigma_mv) and sigma_mv >= 0.0):
        raise MeasurementError(
            f"mean {mean_mv} mV and sigma {sigma_mv} mV do not form a distribution")
    return np.random.default_rng(seed).normal(mean_mv, sigma_mv, parts)


# ---- search over the parts --------------------------------------------------

def trim_population(params, offsets_mv, limit_mv=LIMIT_MV, reader=TrimReader):
    """Trim result of each part, one model reader a part."""
    results = []
    for index, offset in enumerate(offsets_mv):
        try:
            with reader(params, part_offset_mv=float(offset)) as part:
                results.append(trim_part(part.read, limit_mv))
        except MeasurementError as error:
            raise MeasurementError(f"part {index} ({offset:.6g} mV before trim): {error}") from None
    return results


def histogram(results):
    """Number of parts at each code."""
    return np.bincount([result.code for result in results], minlength=CODES)


def figures(results):
    """Population figures as (name, value) pairs."""
    after = np.array([result.offset_mv for result in results])
    magnitude = np.abs(after)
    codes = np.array([result.code for result in results])
    return [
        ("parts",                   len(results)),
        ("offset_after_max_mv",     magnitude.max()),
        ("offset_after_p99_mv",     np.percentile(magnitude, 99.0)),
        ("offset_after_mean_mv",    after.mean()),
        ("offset_after_sigma_mv",   after.std(ddof=1)),
        ("parts_above_spec",        int(np.sum(magnitude > SPEC_AFTER_MV))),
        ("parts_at_code_end",       int(np.sum((codes == 0) | (codes == CODES - 1)))),
        ("codes_used",              int(np.count_nonzero(histogram(results)))),
        ("readings_max",            max(len(result.readings) for result in results)),
    ]


def write_tables(folder, named, counts):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    summary = ["name,value"] + [f"{name},{float(value):.9g}" for name, value in named]
    (folder / "summary.csv").write_text("\n".join(summary) + "\n")
    rows = ["code,pins,parts"]
    rows += [f"{code},{pins(code)},{count}" for code, count in enumerate(counts)]
    (folder / "codes.csv").write_text("\n".join(rows) + "\n")


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fujeta.trim_population",
        description="Run the production trim search on modelled parts with drawn offsets.")
    parser.add_argument("--params", required=True, help="corner parameter file of the model")
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mean-mv", type=float, help="mean offset before trim")
    parser.add_argument("--sigma-mv", type=float,
                        help="standard deviation of the offset before trim")
    parser.add_argument("--offsets",
                        help="offsets before trim, one a line, that give the mean and sigma")
    parser.add_argument("--limit-mv", type=float, default=LIMIT_MV,
                        help="largest reading magnitude accepted (default %(default)g)")
    parser.add_argument("--out", required=True, help="folder for summary.csv and codes.csv")
    args = parser.parse_args(argv)

    by_file = args.offsets is not None
    by_value = args.mean_mv is not None or args.sigma_mv is not None
    if by_file == by_value or (by_value and (args.mean_mv is None or args.sigma_mv is None)):
        parser.error("give either --offsets or both --mean-mv and --sigma-mv")
    if by_file:
        sample = read_offsets(args.offsets)
        mean, sigma = float(sample.mean()), float(sample.std(ddof=1))
    else:
        mean, sigma = args.mean_mv, args.sigma_mv

    offsets = draw(args.parts, mean, sigma, args.seed)
    start = time.perf_counter()
    results = trim_population(args.params, offsets, args.limit_mv)
    wall = time.perf_counter() - start

    named = [("mean_before_mv", mean), ("sigma_before_mv", sigma),
             ("offset_before_min_mv", offsets.min()), ("offset_before_max_mv", offsets.max())]
    named += figures(results)
    named.append(("wall_s", wall))
    lines = [figure_line(name, value) for name, value in named]
    write_tables(args.out, named, histogram(results))
    return lines


if __name__ == "__main__":
    sys.exit(command_line(main, program="fujeta.trim_population"))
