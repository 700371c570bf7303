"""Common-mode error left by the CMFB feed-forward, from a DC sweep of input CM."""
import numpy as np

from measure.wrdata import DataError

# columns of one sweep line after its keyword
FIELDS = ("icm", "err_mv", "miss_ua", "gcm_ms")


def read_sweep(path):
    """Rows of 'sweep ...' lines as a dict of arrays, in input-CM order.

    The record also carries one 'divider' line, the share of the output CM
    that reaches the sense node in hold, returned under that key.
    """
    rows, dividers = [], []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0] == "divider":
                    if len(fields) != 2:
                        raise DataError(f"{path}: a garbled divider line: {line.strip()}")
                    dividers.append(float(fields[1]))
                    continue
                if not fields or fields[0] != "sweep":
                    continue
                if len(fields) != len(FIELDS) + 1:
                    raise DataError(f"{path}: a garbled sweep line: {line.strip()}")
                rows.append([float(x) for x in fields[1:]])
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    except ValueError as error:
        raise DataError(f"{path}: {error}") from error
    if len(rows) < 3:
        raise DataError(f"{path}: {len(rows)} sweep points, three or more expected")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a sweep value is not finite")
    if len(dividers) != 1 or not 0 < dividers[0] <= 1:
        raise DataError(f"{path}: one divider between 0 and 1 expected, found {dividers}")
    table = table[np.argsort(table[:, 0])]
    sweep = {name: table[:, k] for k, name in enumerate(FIELDS)}
    sweep["divider"] = dividers[0]
    return sweep


def hold_error_mv(icm, miss_ua, gcm_ms, divider, reference=1.5):
    """Output CM error in hold that the feed-forward's miss leaves at each input CM.

    The miss is taken relative to its value at the reference input CM, where the
    trim integrator nulls it, and divided by the CM transconductance seen from
    the outputs (the sense capacitors pass divider of the output CM to the sense
    node). A positive figure is an output CM above VCM.
    """
    icm = np.asarray(icm, dtype=float)
    miss = np.asarray(miss_ua, dtype=float)
    gcm = np.asarray(gcm_ms, dtype=float)
    if icm.size < 2 or icm.size != miss.size or icm.size != gcm.size:
        raise DataError("input CM, miss and transconductance need the same length, two or more")
    if np.any(np.diff(icm) <= 0):
        raise DataError("the input CM must rise from point to point")
    if not icm[0] <= reference <= icm[-1]:
        raise DataError(f"the sweep does not reach the reference input CM of {reference} V")
    if not 0 < divider <= 1:
        raise DataError("the sense divider must lie between 0 and 1")
    if np.any(gcm <= 0):
        raise DataError("the CM transconductance must be positive")
    null = np.interp(reference, icm, miss)
    return (miss - null) / (divider * gcm)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DataError("no value to pick from")
    return float(values[np.argmax(np.abs(values))])


def step_gain_db(vid1, vod1, vid2, vod2):
    """Gain in dB from two DC points: the output step over the input step."""
    step_in = vid1 - vid2
    step_out = vod1 - vod2
    if step_in == 0 or step_out == 0:
        raise DataError("a step with no input or no output change has no gain")
    gain = step_out / step_in
    if gain <= 0:
        raise DataError("the output moved against the input")
    return float(20 * np.log10(gain))
