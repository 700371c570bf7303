"""Loop gain from a broken loop and its phase margin."""
import numpy as np

from measure.wrdata import DataError


def double_injection(tv, ti):
    """Loop gain from voltage and current injection at one break.

    tv is -v_return/v_forward with a series voltage injected; ti is
    i_return/i_forward with a current injected into the break. The result is
    the loop gain, positive at DC for negative feedback.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0) or not np.all(np.isfinite(denominator)):
        raise DataError("the voltage and current injections do not combine")
    return (tv * ti - 1) / denominator


def phase_margin(freq, gain):
    """Phase margin in degrees, unity-gain frequency and DC gain in dB.

    Every downward crossing of unity gain is judged and the lowest margin is
    returned. A loop that never reaches or never leaves unity gain in the
    sweep cannot be judged and raises DataError.

    The phase at unity gain is read modulo 360 degrees, so the margin lies in
    (-180, 180]. The CM loops' gain turns through a whole extra turn of phase
    far below unity gain, between 10 and 100 kHz, and the unwrapped phase
    would otherwise read a margin 360 degrees too high.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.size != gain.size:
        raise DataError("loop gain needs matching frequency and gain of three points or more")
    if np.any(np.diff(freq) <= 0):
        raise DataError("frequencies must rise")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise DataError("loop gain is not finite")
    if magnitude[0] <= 1:
        raise DataError("loop gain is below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise DataError("loop gain never falls to unity in the sweep")
    margins = []
    for k in crossings:
        low, high = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
        share = low / (low - high)
        log_f = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        margin = (180.0 + crossing_phase + 180.0) % 360.0 - 180.0
        margins.append((180.0 if margin == -180.0 else margin, 10 ** log_f))
    margin, unity = min(margins)
    return margin, unity, 20 * np.log10(magnitude[0])


def break_loop_gain(return_side, forward_side, source_current, injected):
    """Loop gain at one break from the two injection runs.

    return_side and forward_side are the voltages on either side of the
    series source in the voltage run, combined over the wires of the break
    (difference for a differential break, sum for a common-mode one).
    source_current is ngspice's current through the series source in the
    current run, combined the same way, and injected is the combined
    injected current. The source's positive node is the forward side.
    """
    return_side = np.asarray(return_side, dtype=complex)
    forward_side = np.asarray(forward_side, dtype=complex)
    forward_current = -np.asarray(source_current, dtype=complex)
    if np.any(forward_side == 0) or np.any(forward_current == 0):
        raise DataError("a break carries no signal")
    tv = -return_side / forward_side
    ti = (injected - forward_current) / forward_current
    return double_injection(tv, ti)
