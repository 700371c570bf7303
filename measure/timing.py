"""Switch-overlap and enable-timing measurements on logic-level waveforms."""
import numpy as np

from measure.converter import crossings
from measure.wrdata import DataError


def _check(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise DataError("time must be a rising vector of two points or more")
    out = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise DataError("each waveform needs a finite value at every time point")
        out.append(value)
    return time, out


def overlap_time(time, first, second, threshold):
    """Total time during which both waveforms lie above the threshold, in seconds."""
    time, (first, second) = _check(time, first, second)
    both = (first > threshold) & (second > threshold)
    step = np.diff(time)
    # count an interval when both ends are on; half of it when one end is
    weight = (both[:-1].astype(float) + both[1:].astype(float)) / 2
    return float(np.sum(step * weight))


def enable_margins(time, enable, latch_phase, threshold):
    """Setup time of each enable edge to the latch that holds it, in seconds.

    A switch driver's latch is transparent while its opposite phase is high and
    holds the enable through its own phase, so each enable edge must come before
    the opposite phase next falls. Returns, for every enable edge that such a
    falling edge follows, the time from the enable edge to it.
    """
    time, (enable, latch_phase) = _check(time, enable, latch_phase)
    edges = np.sort(np.concatenate([crossings(time, enable, threshold, rising=True),
                                    crossings(time, enable, threshold, rising=False)]))
    closes = crossings(time, latch_phase, threshold, rising=False)
    if closes.size == 0:
        raise DataError("the latch phase never falls")
    margins = [closes[closes > edge][0] - edge for edge in edges if np.any(closes > edge)]
    if not margins:
        raise DataError("no enable edge is followed by a latch edge")
    return np.array(margins)
