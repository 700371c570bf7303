"""Spectrum of a coherently sampled sine."""
import math
import operator

import numpy as np

from measure.codes import code_array
from measure.wrdata import DataError

MIN_SAMPLES = 64
FULL_SCALE_AMPLITUDE = 256
FULL_SCALE_POWER = FULL_SCALE_AMPLITUDE ** 2 / 2
FLOOR_DBFS = -200.0


def bin_powers(codes, cycles):
    """One-sided power of every bin from 0 to N/2 in LSB squared.

    The record must hold exactly cycles periods of the sine, with cycles and
    the record length coprime, so the signal falls in bin cycles alone and no
    window is applied. Bins 1 to N/2 - 1 carry both halves of the two-sided
    spectrum. DC and, for an even N, the Nyquist bin carry one.
    """
    codes = code_array(codes)
    count = codes.size
    if count < MIN_SAMPLES:
        raise DataError(f"{count} samples, at least {MIN_SAMPLES} are needed")
    try:
        if isinstance(cycles, bool):
            raise TypeError
        cycles = operator.index(cycles)
    except TypeError as error:
        raise DataError(f"{cycles!r} cycles is not a whole number") from error
    if not 1 <= cycles < count / 2:
        raise DataError(f"{cycles} cycles lies outside 1 to {(count - 1) // 2} for {count} samples")
    if math.gcd(cycles, count) != 1:
        raise DataError(f"{cycles} cycles and {count} samples are not coprime")

    power = np.abs(np.fft.rfft(codes.astype(float))) ** 2 / count ** 2
    power[1:(count + 1) // 2] *= 2

    # a wrong cycles count shows as a larger bin elsewhere
    largest = 1 + int(np.argmax(power[1:]))
    if largest != cycles:
        raise DataError(f"the largest bin is {largest}, not the signal bin {cycles}")
    return power


def sndr(codes, cycles):
    """Signal to noise and distortion ratio in dB, DC excluded."""
    power = bin_powers(codes, cycles)
    signal = power[cycles]
    noise = power[1:].sum() - signal
    if noise <= 0:
        raise DataError("the record holds no noise or distortion to measure")
    return float(10 * np.log10(signal / noise))


def enob(sndr_db):
    """Effective number of bits for an SNDR in dB."""
    if not math.isfinite(sndr_db):
        raise DataError("the SNDR is not finite")
    return (sndr_db - 1.76) / 6.02


def sfdr(codes, cycles):
    """Spurious-free dynamic range in dBc, positive when the spur is below the signal.

    The largest spur is the largest bin from 1 to N/2 other than the signal.
    """
    power = bin_powers(codes, cycles)
    spurs = np.delete(power[1:], cycles - 1)
    spur = spurs.max()
    if spur <= 0:
        raise DataError("the record holds no spur to measure")
    return float(10 * np.log10(power[cycles] / spur))


def spectrum_dbfs(codes, cycles):
    """Bins 1 to N/2 and their levels in dBFS.

    Full scale is a sine of 256 LSB amplitude. DC is left out because the
    offset-binary codes put a term near full scale there. Empty bins read
    -200 dBFS.
    """
    power = bin_powers(codes, cycles)
    bins = np.arange(1, power.size)
    level = 10 * np.log10(np.maximum(power[1:], FULL_SCALE_POWER * 10 ** (FLOOR_DBFS / 10)) / FULL_SCALE_POWER)
    return bins, level
