"""DNL and INL from code histograms."""
from dataclasses import dataclass

import numpy as np

from measure.codes import FULL, code_array
from measure.wrdata import DataError

MIN_MEAN_HITS = 4


@dataclass(frozen=True)
class Linearity:
    """DNL and INL in LSB of codes 1 to 510, with the worst of each.

    The worst values are magnitudes. On a tie the lower code is named.
    """
    code: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int


def _histogram(codes):
    codes = code_array(codes)
    hits = np.bincount(codes, minlength=FULL + 1)
    mean = hits[1:FULL].mean()
    if mean < MIN_MEAN_HITS:
        raise DataError(f"{mean:.2f} hits per code on average, at least {MIN_MEAN_HITS} are needed")
    if hits[0] == 0 or hits[FULL] == 0:
        raise DataError(f"the record must reach codes 0 and {FULL}, it spans {codes.min()} to {codes.max()}")
    return codes, hits


def _linearity(widths):
    dnl = widths / widths.mean() - 1
    inl = np.cumsum(dnl)
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return Linearity(
        code=np.arange(1, FULL),
        dnl=dnl,
        inl=inl,
        worst_dnl=float(abs(dnl[worst_dnl])),
        worst_dnl_code=worst_dnl + 1,
        worst_inl=float(abs(inl[worst_inl])),
        worst_inl_code=worst_inl + 1,
    )


def dnl_inl_ramp(codes):
    """DNL and INL from the code density of a slow, uniform ramp.

    The ramp must run beyond both ends of the range. Codes 0 and 511 are
    left out, and the LSB is the mean width of codes 1 to 510. INL uses the
    endpoint convention: INL[k] is the error of the upper transition of code
    k against the straight line through the first and last transitions, so
    it is the running sum of DNL and ends at zero on code 510.
    """
    _, hits = _histogram(codes)
    return _linearity(hits[1:FULL].astype(float))


def dnl_inl_sine(codes):
    """DNL and INL from the code density of a sine that overdrives both ends.

    The sine must clip slightly at both ends (codes 0 and 511 are hit), and
    the record must hold whole periods (coherent sampling) or very many, so
    its phases are uniform. Transition k then lies at -cos(pi * C / N) in
    units of the amplitude about the offset, where C counts the samples below
    code k. Amplitude and offset drop out when the widths are scaled to their
    mean, so neither is needed. DNL, INL and their conventions are those of
    dnl_inl_ramp.
    """
    codes, hits = _histogram(codes)
    below = np.cumsum(hits)[:FULL]
    transitions = -np.cos(np.pi * below / codes.size)
    return _linearity(np.diff(transitions))


def code_diff(codes_a, codes_b):
    """Worst absolute difference in LSB between two code lists of equal length."""
    codes_a = code_array(codes_a)
    codes_b = code_array(codes_b)
    if codes_a.size != codes_b.size:
        raise DataError(f"{codes_a.size} codes against {codes_b.size}")
    return int(np.max(np.abs(codes_a - codes_b)))
