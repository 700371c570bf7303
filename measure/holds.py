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
