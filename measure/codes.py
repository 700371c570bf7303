"""Codes of the 9-bit converter against its ideal transfer."""
import math

import numpy as np

from measure.wrdata import DataError

BITS = 9
FULL = 2 ** BITS - 1


def ideal_code(vd, vref=1.0):
    """Ideal code: clamp(floor(256 * (1 + vd / vref) + 1/4), 0, 511)."""
    if vref <= 0:
        raise DataError("the reference must be positive")
    if not math.isfinite(vd):
        raise DataError("the input is not finite")
    return int(min(max(math.floor(256 * (1 + vd / vref) + 0.25), 0), FULL))


def rsd_code(decisions):
    """Code from nine 1.5-bit decisions d(1)..d(9), each -1, 0 or +1."""
    decisions = list(decisions)
    if len(decisions) != BITS:
        raise DataError(f"{len(decisions)} decisions where {BITS} were expected")
    if any(d not in (-1, 0, 1) for d in decisions):
        raise DataError("a decision is not -1, 0 or +1")
    total = 256 + sum(d * 2 ** (8 - j) for j, d in enumerate(decisions[:8], start=1))
    if decisions[8] == -1:
        total -= 1
    return min(max(total, 0), FULL)


def residue_decisions(vd, vref=1.0):
    """Decisions of an ideal cyclic converter, thresholds at +-vref/4."""
    residue, decisions = vd, []
    for _ in range(BITS):
        decision = 1 if residue > vref / 4 else (-1 if residue <= -vref / 4 else 0)
        decisions.append(decision)
        residue = 2 * residue - decision * vref
    return decisions


def code_error(codes, inputs, vref=1.0):
    """Worst absolute difference in LSB between codes and the ideal transfer."""
    codes = list(codes)
    inputs = list(inputs)
    if not codes or len(codes) != len(inputs):
        raise DataError(f"{len(codes)} codes for {len(inputs)} inputs")
    errors = []
    for code, vd in zip(codes, inputs):
        if isinstance(code, bool) or not float(code).is_integer() or not 0 <= code <= FULL:
            raise DataError(f"{code!r} is not a 9-bit code")
        errors.append(abs(int(code) - ideal_code(vd, vref)))
    return int(np.max(errors))


def code_array(codes):
    """Codes as an integer array, refusing anything that is not a 9-bit code."""
    try:
        array = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise DataError("the codes are not a flat list of numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise DataError("the codes must be a flat, non-empty list")
    if array.dtype.kind not in "iuf":
        raise DataError(f"codes of type {array.dtype} are not numbers")
    if not np.all(np.isfinite(array)):
        raise DataError("a code is not finite")
    bad = (array != np.floor(array)) | (array < 0) | (array > FULL)
    if bad.any():
        raise DataError(f"{array[bad][0].item()!r} is not a 9-bit code")
    return array.astype(int)
