"""Charge that the switches draw from a reference pin, clock period by clock period."""
import numpy as np

from measure.wrdata import DataError


def period_charges(time, current, edges, lead=2e-9):
    """Switched charge into the pin in each period between consecutive edges.

    The pin's steady current (the ladder's, for VREFP and VREFN) is read lead
    seconds before each edge, when the switches' transients have died out, and
    its charge over the period is taken off. Returns (charges, steady), with
    one steady current for each edge.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise DataError("a current record needs matching time and value of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise DataError("the current record holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise DataError("the current record's time runs backwards")
    if edges.size < 2:
        raise DataError(f"{edges.size} clock edges: a period needs two")
    if np.any(np.diff(edges) <= 0):
        raise DataError("the clock edges are not in order")
    if edges[0] - lead < time[0] or edges[-1] > time[-1]:
        raise DataError("a clock edge lies outside the current record")

    # integrate on the record's own points with the edges added
    grid = np.union1d(time, edges)
    value = np.interp(grid, time, current)
    running = np.concatenate(([0.0], np.cumsum(np.diff(grid) * 0.5 * (value[1:] + value[:-1]))))
    total = np.diff(np.interp(edges, grid, running))

    steady = np.interp(edges - lead, time, current)
    return total - 0.5 * (steady[1:] + steady[:-1]) * np.diff(edges), steady


def charge_summary(charges):
    """Largest switched charge of one period (signed) and the swing of their
    running sum, the charge that the pin's decoupling has to hold."""
    charges = np.asarray(charges, dtype=float)
    if charges.size < 1 or not np.all(np.isfinite(charges)):
        raise DataError("no switched charges to sum up")
    worst = float(charges[np.argmax(np.abs(charges))])
    running = np.concatenate(([0.0], np.cumsum(charges)))
    return worst, float(np.max(running) - np.min(running))
