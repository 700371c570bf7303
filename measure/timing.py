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


def select_margins(time, sample, selects, threshold):
    """Time from each falling edge of the sampling phase to the nearest edge of any select, in seconds.

    A select that moves near the edge at which a bottom-plate sample is taken
    changes the sampled charge, so the smallest of these margins is the figure.
    """
    time, (sample, *selects) = _check(time, sample, *selects)
    if not selects:
        raise DataError("no select waveform")
    samples = crossings(time, sample, threshold, rising=False)
    if samples.size == 0:
        raise DataError("the sampling phase never falls")
    edges = np.concatenate([crossings(time, select, threshold, rising=rising)
                            for select in selects for rising in (True, False)])
    if edges.size == 0:
        raise DataError("no select ever changes")
    return np.array([np.min(np.abs(edges - edge)) for edge in samples])


def edge_steps(time, value, gate, edges, lead, departure):
    """Signed largest excursion of a waveform across each clock edge, in its unit.

    The excursion is taken from its value `lead` seconds before the edge until the
    gate first leaves the level it holds at the edge by more than `departure`
    (in volts), so that the gate's own switching is not counted.
    """
    time, (value, gate) = _check(time, value, gate)
    steps = []
    for edge in np.asarray(edges, dtype=float):
        start = edge - lead
        if start < time[0] or edge > time[-1]:
            raise DataError(f"no record around the edge at {edge:g} s")
        held = float(np.interp(edge, time, gate))
        after = np.nonzero((time > edge) & (np.abs(gate - held) > departure))[0]
        if after.size == 0:
            raise DataError(f"the gate never moves after the edge at {edge:g} s")
        last = after[0]
        leave = np.abs(gate[last - 1:last + 1] - held)
        stop = float(np.interp(departure, leave, time[last - 1:last + 1]))
        inside = time[(time > start) & (time < stop)]
        instants = np.concatenate([[start], inside, [stop]])
        excursion = np.interp(instants, time, value) - np.interp(start, time, value)
        steps.append(excursion[np.argmax(np.abs(excursion))])
    if not steps:
        raise DataError("no clock edge to judge")
    return np.array(steps)
