"""Parameters of the converter's model, fitted to block runs on transistors."""
import math

import numpy as np

from measure.converter import crossings
from measure.wrdata import DataError

PERIOD = 200e-9
PERIODS = 10
FIRST_PERIOD = 0.2e-6
BOLTZMANN = 1.380649e-23


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise DataError(f"{name}: not numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise DataError(f"{name}: empty or not a list")
    if not np.all(np.isfinite(array)):
        raise DataError(f"{name}: not finite")
    return array


def _period_of(instant, start, phase_end):
    return int(round((instant - start - phase_end) / PERIOD))


def loop_points(time, columns, conversions, start=FIRST_PERIOD):
    """Sampled values of a SHA-MDAC loop record, conversion by conversion.

    Returns a list of dicts, one per conversion, each with
    input (the level the SHA took in period 0), held[0..8] (the SHA output
    where the MDAC or the comparators take it, at the fall of p2e),
    residue[1..8] (the MDAC output where the SHA takes it, at the fall of
    p1e) and decision[1..9] (from the comparators in the middle of phi1).
    """
    time = _array(time, "time")
    vdd = float(np.max(columns["v(vdda)"]))
    if vdd < 2.0:
        raise DataError("the analog supply is missing from the record")
    threshold = 0.5 * vdd
    held_edges = crossings(time, columns["v(p2e)"], threshold, rising=False)
    sample_edges = crossings(time, columns["v(p1e)"], threshold, rising=False)
    held_wave = columns["v(soutp)"] - columns["v(soutn)"]
    residue_wave = columns["v(moutp)"] - columns["v(moutn)"]
    input_wave = columns["v(inp)"] - columns["v(inn)"]
    points = []
    for k in range(conversions):
        origin = start + k * PERIODS * PERIOD
        if time[-1] < origin + PERIODS * PERIOD:
            raise DataError(f"the record ends before conversion {k} does")
        held = [None] * 9
        for edge in held_edges:
            period = _period_of(edge, origin, PERIOD)
            if 0 <= period <= 8:
                held[period] = float(np.interp(edge, time, held_wave))
        residue = [None] * 9
        level = None
        for edge in sample_edges:
            period = _period_of(edge, origin, 0.5 * PERIOD)
            if period == 0:
                level = float(np.interp(edge, time, input_wave))
            elif 1 <= period <= 8:
                residue[period] = float(np.interp(edge, time, residue_wave))
        decision = [None] * 10
        for period in range(1, 10):
            middle = origin + period * PERIOD + 0.25 * PERIOD
            high = np.interp(middle, time, columns["v(cha)"]) > threshold
            low = np.interp(middle, time, columns["v(cla)"]) > threshold
            decision[period] = 1 if high else (-1 if not low else 0)
        if level is None or None in held or None in residue[1:]:
            raise DataError(f"conversion {k}: a sampling edge is missing")
        points.append({"input": level, "held": held, "residue": residue,
                       "decision": decision})
    return points


def fit_sha(taken, held):
    """Gain and offset of the SHA: held = gain * taken + offset.

    Returns (gain, offset, rms residual of the fit).
    """
    taken = _array(taken, "SHA inputs")
    held = _array(held, "SHA outputs")
    if taken.size != held.size or taken.size < 3:
        raise DataError(f"{taken.size} SHA inputs for {held.size} outputs, three or more needed")
    if np.ptp(taken) < 0.2:
        raise DataError("the SHA inputs span less than 0.2 V")
    matrix = np.column_stack([taken, np.ones_like(taken)])
    (gain, offset), *_ = np.linalg.lstsq(matrix, held, rcond=None)
    rms = float(np.sqrt(np.mean((matrix @ [gain, offset] - held) ** 2)))
    return float(gain), float(offset), rms


def fit_mdac(held, decisions, residues):
    """Residue law: r = gain * v - ref_up [d = +1] + ref_down [d = -1] + offset.

    Returns (gain, ref_up, ref_down, offset, rms residual of the fit).
    """
    held = _array(held, "MDAC inputs")
    residues = _array(residues, "MDAC outputs")
    decisions = list(decisions)
    if not (held.size == residues.size == len(decisions)):
        raise DataError("MDAC inputs, decisions and outputs differ in number")
    if any(d not in (-1, 0, 1) for d in decisions):
        raise DataError("a decision is not -1, 0 or +1")
    for value in (-1, 0, 1):
        if decisions.count(value) < 2:
            raise DataError(f"fewer than two residues with d = {value:+d}")
    up = np.array([d == 1 for d in decisions], dtype=float)
    down = np.array([d == -1 for d in decisions], dtype=float)
    matrix = np.column_stack([held, -up, down, np.ones_like(held)])
    solution, *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    rms = float(np.sqrt(np.mean((matrix @ solution - residues) ** 2)))
    gain, ref_up, ref_down, offset = (float(x) for x in solution)
    return gain, ref_up, ref_down, offset, rms


def settling(time, value, starts, ends, least_step=0.3):
    """Slew rate and time constant of an amplifier that starts each phase from zero.

    For each phase from starts[i] to ends[i] whose final value is at least
    least_step volts, the slew rate is the steepest slope over 0.5 ns, and
    the time constant comes from a straight-line fit of log|final - v| while
    the error falls from 30% to 2% of the final value. Returns the median
    slew rate (V/s) and the median time constant (s) over those phases.
    """
    time = _array(time, "time")
    value = _array(value, "value")
    slews, taus = [], []
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 8:
            continue
        final = float(np.interp(end, time, value))
        if abs(final) < least_step:
            continue
        grid = np.arange(start, end, 0.1e-9)
        wave = np.interp(grid, time, value) * math.copysign(1.0, final)
        slope = (wave[5:] - wave[:-5]) / 0.5e-9
        slews.append(float(np.max(slope)))
        error = abs(final) - wave
        window = (error < 0.3 * abs(final)) & (error > 0.02 * abs(final))
        window &= grid > grid[np.argmax(wave > 0.5 * abs(final))]
        if np.count_nonzero(window) < 10:
            continue
        rate, _ = np.polyfit(grid[window], np.log(error[window]), 1)
        if rate < 0:
            taus.append(-1.0 / rate)
    if not slews or not taus:
        raise DataError("no phase steps far enough to show its settling")
    return float(np.median(slews)), float(np.median(taus))


def threshold(sweep, first, second):
    """Input at which two preamp outputs cross, by linear interpolation."""
    sweep = _array(sweep, "sweep")
    difference = _array(first, "first output") - _array(second, "second output")
    if difference.size != sweep.size:
        raise DataError("the sweep and its outputs differ in length")
    sign = np.sign(difference)
    changes = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    if changes.size != 1:
        raise DataError(f"the preamp outputs cross {changes.size} times, once expected")
    i = changes[0]
    return float(sweep[i] - difference[i] * (sweep[i + 1] - sweep[i])
                 / (difference[i + 1] - difference[i]))


def sampled_noise(amplifier_rms, capacitance, gain, temperature):
    """Differential noise of one sample: the amplifier's plus kT/C.

    kT/C is that of a capacitance on each side, carried to the output by
    gain, so its differential variance is 2kT/C * gain^2.
    """
    if capacitance <= 0 or temperature <= 0 or amplifier_rms < 0:
        raise DataError("noise terms out of range")
    ktc = 2 * BOLTZMANN * temperature / capacitance * gain ** 2
    return math.sqrt(amplifier_rms ** 2 + ktc)
