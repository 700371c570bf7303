"""Closed-loop gain of the MDAC from the residues of two sampled inputs."""
import numpy as np

from measure.converter import crossings
from measure.holds import HOLD_LEAD, SAMPLE_LEAD, SAMPLE_WINDOW, window_mean
from measure.settle import value_at
from measure.wrdata import DataError


def residue_gain(time, columns):
    """Gain from the last two MDAC samples to the residues that the SHA takes.

    A sample is taken where p2e falls and its residue just ahead of the next
    fall of p1e. The input is averaged over the 10 ns ending 3 ns ahead of
    the sampling edge, as the SHA benches read theirs; an edge too early for
    that window is no sample. Returns the gain and
    the (input, residue) pairs, differential, in volts.
    """
    threshold = 0.5 * float(np.max(columns["v(vdda)"]))
    samples = crossings(time, columns["v(p2e)"], threshold, rising=False)
    reads = crossings(time, columns["v(p1e)"], threshold, rising=False)
    differential_in = columns["v(inp)"] - columns["v(inn)"]
    pairs = []
    for edge in samples:
        later = reads[reads > edge]
        if later.size == 0 or edge - SAMPLE_LEAD - SAMPLE_WINDOW < time[0]:
            continue
        at = later[0] - HOLD_LEAD
        taken = window_mean(time, differential_in, edge - SAMPLE_LEAD - SAMPLE_WINDOW, edge - SAMPLE_LEAD)
        residue = value_at(time, columns["v(outp)"], at) - value_at(time, columns["v(outn)"], at)
        pairs.append((taken, residue))
    if len(pairs) < 2:
        raise DataError(f"{len(pairs)} sampled inputs with a residue in the record, two needed")
    (first_in, first_out), (second_in, second_out) = pairs[-2:]
    if abs(second_in - first_in) < 0.1:
        raise DataError("the two sampled inputs lie within 0.1 V of each other")
    return (second_out - first_out) / (second_in - first_in), pairs[-2:]
