"""SHA holds in back-to-back conversions: output common mode and hold error."""
import numpy as np

from measure.converter import crossings
from measure.settle import value_at
from measure.wrdata import DataError

HOLDS = 9
SAMPLE_LEAD = 3e-9
SAMPLE_WINDOW = 10e-9
HOLD_LEAD = 0.2e-9


def window_mean(time, value, start, end):
    """Mean of a piecewise-linear waveform from start to end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise DataError(f"the window {start:g} to {end:g} s lies outside the record")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))


def conversion_holds(time, sample, hold_end, threshold, holds=HOLDS):
    """Sampling edge and hold ends of every conversion in a record.

    A conversion starts where the input switch opens (sample falls) and its
    holds end where the MDAC's top plates open (hold_end falls). Each
    conversion must show at least holds hold ends before the next sample;
    the first holds of them are returned.
    """
    samples = crossings(time, sample, threshold, rising=False)
    ends = crossings(time, hold_end, threshold, rising=False)
    if samples.size == 0:
        raise DataError("no input sample in the record")
    result = []
    for index, edge in enumerate(samples):
        limit = samples[index + 1] if index + 1 < samples.size else np.inf
        own = ends[(ends > edge) & (ends < limit)]
        if own.size < holds:
            raise DataError(f"conversion {index} has {own.size} hold ends, {holds} expected")
        result.append((float(edge), own[:holds]))
    return result


def judge_conversion(time, columns, edge, ends):
    """Output CM error at each hold end, and the error of the first hold.

    The CM error is the mean of the two outputs less VCM, read just ahead of
    each hold end. The hold error compares the first held differential output
    with the input differential averaged over 10 ns ending 3 ns ahead of the
    sampling edge. At 5 ns steps the trapezoidal rule leaves a step-to-step
    zigzag of a few mV on the 100 ohm input pins, which the average removes.
    """
    errors = []
    for end in ends:
        at = end - HOLD_LEAD
        level = 0.5 * (value_at(time, columns["v(soutp)"], at) + value_at(time, columns["v(soutn)"], at))
        errors.append(level - value_at(time, columns["v(vcm)"], at))
    at = ends[0] - HOLD_LEAD
    held = value_at(time, columns["v(soutp)"], at) - value_at(time, columns["v(soutn)"], at)
    differential = columns["v(inp)"] - columns["v(inn)"]
    sampled = window_mean(time, differential, edge - SAMPLE_LEAD - SAMPLE_WINDOW, edge - SAMPLE_LEAD)
    return np.array(errors), abs(held - sampled)


def judge_record(time, columns, levels, warm_up=1):
    """Judge every conversion after the warm-up against its input CM level.

    Returns (level, CM errors, hold error) for each judged conversion.
    """
    threshold = 0.5 * float(np.max(columns["v(vdda)"]))
    conversions = conversion_holds(time, columns["v(sin)"], columns["v(p2e)"], threshold)
    if len(conversions) != len(levels) + warm_up:
        raise DataError(f"{len(conversions)} conversions in the record for "
                        f"{len(levels)} levels and {warm_up} warm-up")
    result = []
    for level, (edge, ends) in zip(levels, conversions[warm_up:]):
        errors, hold = judge_conversion(time, columns, edge, ends)
        result.append((level, errors, hold))
    return result


def worst_hold(judged):
    """(worst absolute CM error, its level, its hold index) and the worst hold error."""
    if not judged:
        raise DataError("no conversion to judge")
    worst = (-1.0, None, None)
    for level, errors, _ in judged:
        index = int(np.argmax(np.abs(errors)))
        if abs(errors[index]) > worst[0]:
            worst = (float(abs(errors[index])), level, index)
    return worst, max(hold for _, _, hold in judged)


def input_hold(time, columns, warm_up=1):
    """Held differential output at the MDAC's sampling edge of the one judged input hold.

    The record holds warm_up conversions and then exactly one more. Returns
    the held differential output, read just ahead of its first hold end, and
    the sampled input, read as judge_conversion reads it.
    """
    threshold = 0.5 * float(np.max(columns["v(vdda)"]))
    conversions = conversion_holds(time, columns["v(sin)"], columns["v(p2e)"], threshold, holds=1)
    if len(conversions) != warm_up + 1:
        raise DataError(f"{len(conversions)} conversions in the record, {warm_up} warm-up and one judged expected")
    edge, ends = conversions[-1]
    at = ends[0] - HOLD_LEAD
    held = value_at(time, columns["v(soutp)"], at) - value_at(time, columns["v(soutn)"], at)
    differential = columns["v(inp)"] - columns["v(inn)"]
    sampled = window_mean(time, differential, edge - SAMPLE_LEAD - SAMPLE_WINDOW, edge - SAMPLE_LEAD)
    return float(held), sampled


def first_conversions(time, sample, hold_end, pd, threshold, pd_threshold, holds=HOLDS):
    """Hold ends from every PD release to the last hold of its first conversion.

    A release is a fall of pd through pd_threshold. Its first conversion starts
    at the first input sample (sample falls through threshold) after it, and
    its holds end at the next holds falls of hold_end. Every one of them must
    come before pd rises again. Returns (release time, hold ends from the
    release on, number of them that belong to the first conversion) for every
    release.
    """
    releases = crossings(time, pd, pd_threshold, rising=False)
    if releases.size == 0:
        raise DataError("no power-down release in the record")
    stops = crossings(time, pd, pd_threshold, rising=True)
    samples = crossings(time, sample, threshold, rising=False)
    ends = crossings(time, hold_end, threshold, rising=False)
    result = []
    for release in releases:
        later_stops = stops[stops > release]
        limit = later_stops[0] if later_stops.size else time[-1]
        own = samples[(samples > release) & (samples < limit)]
        if own.size == 0:
            raise DataError(f"no input sample after the release at {release:g} s")
        first = ends[(ends > own[0]) & (ends < limit)][:holds]
        if first.size < holds:
            raise DataError(f"the first conversion after the release at {release:g} s has "
                            f"{first.size} hold ends, {holds} expected")
        before = ends[(ends > release) & (ends < own[0])]
        result.append((float(release), np.concatenate((before, first)), holds))
    return result


def cm_at(time, outp, outn, vcm, ends):
    """Output CM error, the mean of the two outputs less VCM, just ahead of each hold end."""
    return np.array([0.5 * (value_at(time, outp, end - HOLD_LEAD) + value_at(time, outn, end - HOLD_LEAD))
                     - value_at(time, vcm, end - HOLD_LEAD) for end in ends])


def first_conversions_cm(time, outp, outn, vcm, sample, hold_end, pd, threshold, pd_threshold, holds=HOLDS):
    """Output CM error at each hold end of the first conversion after every PD release.

    Returns (release time, errors) for every release, as first_conversions
    finds them.
    """
    return [(release, cm_at(time, outp, outn, vcm, ends[-count:]))
            for release, ends, count in first_conversions(time, sample, hold_end, pd, threshold, pd_threshold, holds)]


def cm_recovery(time, outp, outn, vcm, sample, hold_end, pd, threshold, pd_threshold, band, holds=HOLDS):
    """Time from each PD release to its last hold end with an output CM error outside band.

    The hold ends judged run from the release to the last hold of its first
    conversion. A release with none outside the band recovers at once (0).
    Returns (release time, recovery time) for every release.
    """
    result = []
    for release, ends, _ in first_conversions(time, sample, hold_end, pd, threshold, pd_threshold, holds):
        outside = ends[np.abs(cm_at(time, outp, outn, vcm, ends)) > band]
        result.append((release, float(outside[-1] - release) if outside.size else 0.0))
    return result


def worst_first_cm(firsts):
    """Largest absolute CM error over the first conversions of first_conversions_cm."""
    if not firsts:
        raise DataError("no first conversion to judge")
    return max(float(np.max(np.abs(errors))) for _, errors in firsts)
