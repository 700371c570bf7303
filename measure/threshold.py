"""Comparator thresholds from the steps of a bisection on the input."""
import re

import numpy as np

from measure.wrdata import DataError

STEP = re.compile(r"^step\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_steps(lines, name):
    """Input, outa and outa_b of each step that the deck printed for comparator NAME."""
    rows = []
    for line in lines:
        match = STEP.match(line.strip())
        if not match or match.group(1) != name:
            continue
        try:
            rows.append([float(value) for value in match.groups()[1:]])
        except ValueError as error:
            raise DataError(f"unreadable step line {line.strip()!r}") from error
    if not rows:
        raise DataError(f"no steps for comparator {name}")
    steps = np.array(rows)
    if not np.all(np.isfinite(steps)):
        raise DataError(f"a step of comparator {name} is not finite")
    return steps[:, 0], steps[:, 1], steps[:, 2]


def decisions(high, low, vdd):
    """1 where outa is high and outa_b low, 0 for the reverse; any other step is an error."""
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    up = (high > 0.8 * vdd) & (low < 0.2 * vdd)
    down = (high < 0.2 * vdd) & (low > 0.8 * vdd)
    undecided = ~(up | down)
    if np.any(undecided):
        index = int(np.argmax(undecided))
        raise DataError(f"step {index + 1} left the outputs at {high[index]:.3g} and {low[index]:.3g} V")
    return up.astype(int)


def threshold(inputs, decided):
    """Input at which the decision turns from 0 to 1, and the width of the bracket around it.

    Every input decided 1 must lie above every input decided 0, and both
    decisions must occur, or the threshold is not bracketed.
    """
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided)
    ones = inputs[decided == 1]
    zeros = inputs[decided == 0]
    if ones.size == 0 or zeros.size == 0:
        raise DataError("the threshold lies outside the searched inputs")
    if ones.min() <= zeros.max():
        raise DataError(f"decided 1 at {ones.min():.6g} V but 0 at {zeros.max():.6g} V")
    return (ones.min() + zeros.max()) / 2, ones.min() - zeros.max()
