"""Known-answer tests of the switch-overlap and enable-timing measurements."""
import numpy as np
import pytest

from measure.timing import enable_margins, overlap_time
from measure.wrdata import DataError

T = np.linspace(0, 1e-6, 100001)


def pulse(start, stop):
    return np.where((T >= start) & (T < stop), 3.3, 0.0)


def test_overlap_of_two_pulses_is_their_common_time():
    first = pulse(100e-9, 300e-9)
    second = pulse(250e-9, 500e-9)
    assert overlap_time(T, first, second, 1.65) == pytest.approx(50e-9, abs=0.02e-9)
    assert overlap_time(T, second, first, 1.65) == pytest.approx(50e-9, abs=0.02e-9)
    assert overlap_time(T, first, pulse(300e-9, 400e-9), 1.65) == pytest.approx(0.0, abs=0.02e-9)


def test_enable_edges_give_their_setup_to_the_latch_closing_edge():
    latch = pulse(200e-9, 300e-9) + pulse(400e-9, 500e-9)
    enable = pulse(110e-9, 350e-9)
    margins = enable_margins(T, enable, latch, 1.65)
    assert sorted(margins) == pytest.approx([150e-9, 190e-9], abs=0.02e-9)


def test_a_late_enable_has_a_small_setup_and_an_edge_after_the_last_close_is_dropped():
    latch = pulse(200e-9, 300e-9) + pulse(400e-9, 500e-9)
    late = pulse(295e-9, 700e-9)
    assert list(enable_margins(T, late, latch, 1.65)) == pytest.approx([5e-9], abs=0.02e-9)
    early = pulse(150e-9, 380e-9)
    assert sorted(enable_margins(T, early, latch, 1.65)) == pytest.approx([120e-9, 150e-9], abs=0.02e-9)


def test_garbled_or_empty_records_fail():
    with pytest.raises(DataError):
        overlap_time(T, pulse(0, 1e-7), np.zeros(5), 1.65)
    with pytest.raises(DataError):
        enable_margins(T, pulse(100e-9, 200e-9), np.zeros(T.size), 1.65)
    bad = pulse(100e-9, 200e-9)
    bad[10] = np.nan
    with pytest.raises(DataError):
        overlap_time(T, bad, bad, 1.65)
