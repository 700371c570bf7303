"""Known-answer tests of the whole-converter record readers."""
import numpy as np
import pytest

from measure.converter import code_at, crossings, judged_error, sampled_inputs, valid_codes
from measure.holds import cm_recovery, first_conversions_cm, worst_first_cm
from measure.wrdata import DataError

T = np.linspace(0, 10e-6, 100001)


def square(t0, width, high=1.8):
    return np.where((T >= t0) & (T < t0 + width), high, 0.0)


def test_crossings_find_each_edge_in_its_direction():
    wave = square(1e-6, 2e-6)
    rising = crossings(T, wave, 0.9, rising=True)
    falling = crossings(T, wave, 0.9, rising=False)
    assert rising == pytest.approx([1e-6], abs=2e-10)
    assert falling == pytest.approx([3e-6], abs=2e-10)


def test_code_at_reads_the_bits_most_significant_first():
    bits = [np.full(T.size, 1.8 if b == "1" else 0.0) for b in "100000001"]
    assert code_at(T, bits, 5e-6, 0.9) == 257
    assert code_at(T, bits[::-1], 5e-6, 0.9) == 257
    bits = [np.full(T.size, 1.8 if b == "1" else 0.0) for b in "110000000"]
    assert code_at(T, bits, 5e-6, 0.9) == 384
    assert code_at(T, bits[::-1], 5e-6, 0.9) == 3


def test_code_at_refuses_an_undecided_bit_and_a_time_outside():
    bits = [np.full(T.size, 0.9)] + [np.zeros(T.size)] * 8
    with pytest.raises(DataError):
        code_at(T, bits, 5e-6, 0.9)
    with pytest.raises(DataError):
        code_at(T, [np.zeros(T.size)] * 9, 20e-6, 0.9)


def test_valid_codes_pair_each_pulse_with_its_code():
    valid = square(4e-6, 0.2e-6) + square(6e-6, 0.2e-6)
    msb = square(5.9e-6, 1e-6)
    bits = [msb] + [np.zeros(T.size)] * 8
    codes = valid_codes(T, valid, bits, 0.9)
    assert [c for _, c in codes] == [0, 256]
    assert [t for t, _ in codes] == pytest.approx([4e-6, 6e-6], abs=2e-10)


def test_sampled_inputs_take_the_last_edge_ahead_of_the_latency():
    differential = np.where(T < 3e-6, 0.5, -0.25)
    samples = [2.1e-6, 4.1e-6]
    inputs = sampled_inputs([4.0e-6, 6.0e-6, 1.0e-6], samples, differential, T)
    assert inputs == [0.5, -0.25, None]


def test_judged_error_skips_unknown_inputs_and_picks_the_worst():
    assert judged_error([256, 386, 7], [0.0, 0.5, None]) == 2
    assert judged_error([386, 256], [0.5, 0.0]) == 2
    with pytest.raises(DataError):
        judged_error([256], [None])


def wake_record(first_error=0.040, second_error=-0.060, cut=False, excursion=()):
    """PD released at 0.2 us and again at 5.6 us; hold ends (falls) every 0.2 us from 0.25 us.

    The first conversion after each release samples at 2.35 us after the
    first hold end that follows the release. The CM sits at +5 mV except in a
    window just ahead of one hold end of each first conversion.
    """
    pd = np.where((T < 0.2e-6) | ((T >= 4.5e-6) & (T < (4.0e-6 if cut else 5.6e-6)) ), 1.8, 0.0)
    if cut:
        pd = np.where((T < 0.2e-6) | (T >= 3.0e-6), 1.8, 0.0)
    hold_end = np.zeros(T.size)
    for k in range(50):
        hold_end += square(0.15e-6 + 0.2e-6 * k, 0.1e-6, 3.3)
    sample = square(2.25e-6, 0.1e-6, 3.3) + square(4.25e-6, 0.1e-6, 3.3) + square(7.85e-6, 0.1e-6, 3.3)
    cm = np.full(T.size, 0.005)
    cm[(T > 2.40e-6) & (T < 2.4499e-6)] = first_error
    cm[(T > 8.40e-6) & (T < 8.4499e-6)] = second_error
    for end, level in excursion:
        cm[(T > end - 0.05e-6) & (T < end - 1e-10)] = level
    vcm = np.full(T.size, 1.5)
    diff = 0.4
    return 1.5 + cm + diff / 2, 1.5 + cm - diff / 2, vcm, sample, hold_end, pd


def test_first_conversions_cm_reads_each_hold_end_of_the_first_conversion():
    outp, outn, vcm, sample, hold_end, pd = wake_record()
    firsts = first_conversions_cm(T, outp, outn, vcm, sample, hold_end, pd, 1.65, 0.9)
    assert [r for r, _ in firsts] == pytest.approx([0.2e-6, 5.6e-6], abs=2e-10)
    first, second = firsts[0][1], firsts[1][1]
    assert len(first) == 9 and len(second) == 9
    assert first[0] == pytest.approx(0.040, abs=1e-6)
    assert first[1:] == pytest.approx(np.full(8, 0.005), abs=1e-6)
    assert second[2] == pytest.approx(-0.060, abs=1e-6)
    assert worst_first_cm(firsts) == pytest.approx(0.060, abs=1e-6)


def test_worst_first_cm_in_either_order():
    firsts = first_conversions_cm(T, *wake_record(0.070, -0.020), 1.65, 0.9)
    assert worst_first_cm(firsts) == pytest.approx(0.070, abs=1e-6)
    firsts = first_conversions_cm(T, *wake_record(0.020, -0.070), 1.65, 0.9)
    assert worst_first_cm(firsts) == pytest.approx(0.070, abs=1e-6)


def test_first_conversions_cm_refuses_a_record_without_a_whole_first_conversion():
    outp, outn, vcm, sample, hold_end, pd = wake_record(cut=True)
    with pytest.raises(DataError):
        first_conversions_cm(T, outp, outn, vcm, sample, hold_end, pd, 1.65, 0.9)
    with pytest.raises(DataError):
        first_conversions_cm(T, outp, outn, vcm, sample, hold_end, np.zeros(T.size), 1.65, 0.9)
    with pytest.raises(DataError):
        worst_first_cm([])


def test_cm_recovery_reads_the_last_hold_end_outside_the_band():
    record = wake_record(0.020, -0.020, excursion=[(0.65e-6, 1.2), (1.25e-6, -0.2), (6.45e-6, 0.031)])
    recovery = cm_recovery(T, *record, 1.65, 0.9, 0.030)
    assert [r for r, _ in recovery] == pytest.approx([0.2e-6, 5.6e-6], abs=2e-10)
    assert [t for _, t in recovery] == pytest.approx([1.05e-6, 0.85e-6], abs=2e-10)
    record = wake_record(0.040, -0.020, excursion=[(1.25e-6, -0.2)])
    assert cm_recovery(T, *record, 1.65, 0.9, 0.030)[0][1] == pytest.approx(2.25e-6, abs=2e-10)
    record = wake_record(0.020, -0.020)
    assert [t for _, t in cm_recovery(T, *record, 1.65, 0.9, 0.030)] == [0.0, 0.0]
