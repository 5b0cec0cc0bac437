# -----------------------------------------------------------------------------
# trim.py                              production offset trim search
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from fujeta import MeasurementError, command_line, figure_line
from fujeta.model import TrimReader

# Codes above 32 inject into foldp, which raises outp - outn.
SLOPE_SIGN = 1

# The DAC spans about 25 mV either way, so a reading beyond this bound comes
# from a broken part or a broken tester contact, not from an offset to trim.
LIMIT_MV = 100.0

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


@dataclass(frozen=True)
class TrimResult:
    code: int
    offset_mv: float
    offset_before_mv: float
    readings: tuple
    step_mv: float


def _checked(code, value):
    if value is None or isinstance(value, bool):
        raise MeasurementError(f"no offset reading at code {code}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"offset reading at code {code} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"offset reading at code {code} is {value}")
    return value


def search(read, codes=64, start=32, readings=7, slope_sign=-1):
    """Binary search of the trim code, one bit a reading, then the better neighbour.

    read(code) returns the held-output offset in mV at that code. slope_sign is
    the sign of the change of offset with rising code.
    """
    bits = codes.bit_length() - 1
    if codes < 2 or codes != 1 << bits:
        raise MeasurementError(f"code count {codes} is not a power of two")
    if start != codes // 2:
        raise MeasurementError(f"search starts at the top bit, {codes // 2}, not {start}")
    if readings < bits:
        raise MeasurementError(f"{readings} readings cannot decide {bits} bits")
    if slope_sign not in (-1, 1):
        raise MeasurementError(f"slope sign must be -1 or +1, got {slope_sign}")

    taken = {}
    order = []

    def take(code):
        value = _checked(code, read(code))
        taken[code] = value
        order.append((code, value))
        return value

    # Bits, one reading each
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if slope_sign * take(trial) < 0.0:
            code = trial

    # Sign change between code and code + 1
    bracket = [c for c in (code, code + 1) if c < codes]
    for neighbour in bracket:
        if neighbour not in taken and len(order) < readings:
            take(neighbour)
    chosen = min((c for c in bracket if c in taken), key=lambda c: (abs(taken[c]), c))

    codes_read = np.array([c for c, _ in order], dtype=float)
    offsets = np.array([v for _, v in order])
    step = slope_sign * float(np.polyfit(codes_read, offsets, 1)[0])
    if not step > 0.0:
        raise MeasurementError(
            f"offset does not move by the expected sign with the code "
            f"(estimated step {step:.3g} mV for slope sign {slope_sign})")

    return TrimResult(code=chosen, offset_mv=taken[chosen], offset_before_mv=taken[start],
                      readings=tuple(order), step_mv=step)


# ---- production procedure ---------------------------------------------------

def pins(code):
    """Pin pattern trim5..trim0 of a code."""
    return format(code, "06b")


def bounded(read, limit_mv=LIMIT_MV):
    """read(code) that fails on a reading whose magnitude exceeds limit_mv."""
    limit_mv = float(limit_mv)
    if not (math.isfinite(limit_mv) and limit_mv > 0.0):
        raise MeasurementError(f"reading bound must be a positive number of mV, got {limit_mv}")

    def reading(code):
        value = _checked(code, read(code))
        if abs(value) > limit_mv:
            raise MeasurementError(
                f"offset reading at code {code} is {value:.6g} mV, "
                f"beyond the {limit_mv:g} mV bound of a working part and tester")
        return value

    return reading


def trim_part(read, limit_mv=LIMIT_MV):
    """Production search of one part with this macro's slope sign."""
    return search(bounded(read, limit_mv), slope_sign=SLOPE_SIGN)


def report(result):
    """Result lines: the code and its pins, then the figures."""
    return [
        f"trim {result.code} pins {pins(result.code)}",
        figure_line("offset_before_mv", result.offset_before_mv),
        figure_line("offset_after_mv", result.offset_mv),
        figure_line("code", result.code),
        figure_line("step_mv", result.step_mv),
        figure_line("readings", len(result.readings)),
    ]


# ---- readers ----------------------------------------------------------------

class Tester:
    """read(code) over a tester's line exchange: `measure code N` out, one number in mV back."""

    def __init__(self, answers, requests):
        self.answers = answers
        self.requests = requests

    def __call__(self, code):
        try:
            self.requests.write(f"measure code {code}\n")
            self.requests.flush()
        except OSError as error:
            raise MeasurementError(
                f"tester closed the exchange before code {code} was asked ({error})") from None

        line = self.answers.readline()
        if not line:
            raise MeasurementError(f"tester closed the exchange before answering code {code}")
        if not line.endswith("\n"):
            raise MeasurementError(f"answer at code {code} is cut short, {line!r} has no line end")
        text = line.strip()
        if not NUMBER.fullmatch(text):
            raise MeasurementError(f"answer at code {code} is not a number: {text!r}")
        return float(text)


def exchange(answers, requests, limit_mv=LIMIT_MV):
    """Trim one part over a tester's line exchange and return the result lines."""
    return report(trim_part(Tester(answers, requests), limit_mv))


def model_trim(params, part_offset_mv=0.0, limit_mv=LIMIT_MV):
    """Trim the macro's model with a part offset and return the result lines."""
    with TrimReader(params, part_offset_mv=part_offset_mv) as reader:
        return report(trim_part(reader.read, limit_mv))


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fujeta.trim",
        description="Find a part's trim code over a tester's exchange or on the macro's model.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--tester", action="store_true",
                        help="write `measure code N` lines on standard output and read "
                             "each offset in mV from standard input")
    source.add_argument("--model", metavar="PARAMS", help="corner parameter file of the model")
    parser.add_argument("--part-offset-mv", type=float,
                        help="part offset before trim, added to the corner's own")
    parser.add_argument("--limit-mv", type=float, default=LIMIT_MV,
                        help="largest reading magnitude accepted; the DAC spans about 25 mV, "
                             "so more means a broken part or tester (default %(default)g)")
    args = parser.parse_args(argv)

    if args.tester:
        if args.part_offset_mv is not None:
            parser.error("--part-offset-mv goes with --model")
        return exchange(sys.stdin, sys.stdout, args.limit_mv)
    return model_trim(args.model, args.part_offset_mv or 0.0, args.limit_mv)


if __name__ == "__main__":
    sys.exit(command_line(main, program="fujeta.trim"))
