# -----------------------------------------------------------------------------
# trim.py                              production offset trim search
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from fujeta import MeasurementError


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
