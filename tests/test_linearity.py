"""Known-answer tests of the code-density linearity and its plot."""
import numpy as np
import pytest

from measure.codes import ideal_code
from measure.linearity import code_diff, dnl_inl_ramp, dnl_inl_sine
from measure.plots import plot_linearity
from measure.wrdata import DataError

PER_LSB = 64
SINE_SAMPLES = 2 ** 17
SINE_CYCLES = 1001
SINE_AMPLITUDE = 258.0
IDEAL = np.arange(1, 512, dtype=float)
CODE = np.arange(1, 511)


def ramp(transitions, per_lsb=PER_LSB):
    """Codes of a transfer with transitions T1..T511 (in LSB) for a ramp over -2 to 514 LSB."""
    level = (np.arange(-2 * per_lsb, 514 * per_lsb) + 0.5) / per_lsb
    return np.searchsorted(transitions, level, side="right")


def sine(transitions, amplitude=SINE_AMPLITUDE):
    """Codes of a transfer for a coherent sine about mid-scale."""
    angle = 2 * np.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES + 0.1
    return np.searchsorted(transitions, 256 + amplitude * np.sin(angle), side="right")


def shifted(first, last, shift):
    # move transitions first..last together, which widens one code and narrows another
    transitions = IDEAL.copy()
    transitions[first - 1:last] += shift
    return transitions


def bowed(bow):
    # a parabola through the end transitions, bow LSB high at mid-scale
    position = (IDEAL - 1) / 510
    return IDEAL + 4 * bow * position * (1 - position)


def expected_bow(bow):
    # INL of code k is the error of its upper transition T(k+1)
    position = CODE / 510
    return 4 * bow * position * (1 - position)


def test_ideal_ramp_through_the_ideal_transfer_is_flat():
    level = (np.arange(-2 * PER_LSB, 514 * PER_LSB) + 0.5) / PER_LSB
    codes = [ideal_code((value - 0.25) / 256 - 1) for value in level]
    result = dnl_inl_ramp(codes)
    assert list(result.code) == list(CODE)
    assert result.worst_dnl == pytest.approx(0, abs=1e-12)
    assert result.worst_inl == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("measure", [lambda t: dnl_inl_ramp(ramp(t)), lambda t: dnl_inl_sine(sine(t))],
                         ids=["ramp", "sine"])
def test_wide_and_narrow_codes_in_both_orders(measure):
    tolerance = 0.03
    for shift in (0.5, -0.5):
        result = measure(shifted(101, 300, shift))
        dnl = dict(zip(result.code, result.dnl))
        assert dnl[100] == pytest.approx(shift, abs=tolerance)
        assert dnl[300] == pytest.approx(-shift, abs=tolerance)
        others = np.delete(result.dnl, [99, 299])
        assert np.max(np.abs(others)) < tolerance
        assert result.worst_dnl == pytest.approx(0.5, abs=tolerance)
        assert result.worst_dnl_code in (100, 300)
        assert result.inl[150] == pytest.approx(shift, abs=tolerance)
        assert result.inl[400] == pytest.approx(0, abs=tolerance)
        assert result.worst_inl == pytest.approx(0.5, abs=tolerance)


def test_exact_tie_names_the_lower_code():
    for shift in (0.5, -0.5):
        result = dnl_inl_ramp(ramp(shifted(101, 300, shift)))
        assert result.worst_dnl == pytest.approx(0.5, abs=1e-12)
        assert result.worst_dnl_code == 100
        assert result.worst_inl_code == 100


@pytest.mark.parametrize("measure", [lambda t: dnl_inl_ramp(ramp(t)), lambda t: dnl_inl_sine(sine(t))],
                         ids=["ramp", "sine"])
def test_missing_code_reads_minus_one(measure):
    transitions = IDEAL.copy()
    transitions[199:201] = 200.5
    result = measure(transitions)
    dnl = dict(zip(result.code, result.dnl))
    assert dnl[200] == pytest.approx(-1, abs=1e-12)
    assert dnl[199] == pytest.approx(0.5, abs=0.03)
    assert dnl[201] == pytest.approx(0.5, abs=0.03)
    assert result.worst_dnl == pytest.approx(1, abs=1e-12)
    assert result.worst_dnl_code == 200


@pytest.mark.parametrize("measure", [lambda t: dnl_inl_ramp(ramp(t)), lambda t: dnl_inl_sine(sine(t))],
                         ids=["ramp", "sine"])
def test_bow_gives_the_known_inl(measure):
    for bow in (2.0, -2.0):
        result = measure(bowed(bow))
        assert np.max(np.abs(result.inl - expected_bow(bow))) < 0.03
        assert result.inl[254] == pytest.approx(bow, abs=0.03)
        assert result.worst_inl == pytest.approx(2.0, abs=0.03)
        assert expected_bow(bow)[result.worst_inl_code - 1] == pytest.approx(bow, abs=0.03)
        assert result.worst_dnl == pytest.approx(8 * 2.0 / 510, abs=0.03)


def test_sine_of_the_ideal_transfer_is_flat():
    result = dnl_inl_sine(sine(IDEAL))
    assert result.worst_dnl < 0.03
    assert result.worst_inl < 0.03


def test_sine_must_overdrive_both_ends():
    with pytest.raises(DataError):
        dnl_inl_sine(sine(IDEAL, amplitude=250))
    off_centre = np.clip(sine(IDEAL) + 6, 0, 510)
    with pytest.raises(DataError):
        dnl_inl_sine(off_centre)


def test_ramp_must_reach_both_ends():
    codes = ramp(IDEAL)
    with pytest.raises(DataError):
        dnl_inl_ramp(codes[codes > 0])
    with pytest.raises(DataError):
        dnl_inl_ramp(codes[codes < 511])


def test_too_few_hits_are_refused():
    with pytest.raises(DataError):
        dnl_inl_ramp(ramp(IDEAL, per_lsb=3))
    assert dnl_inl_ramp(ramp(IDEAL, per_lsb=4)).worst_dnl == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("measure", [dnl_inl_ramp, dnl_inl_sine])
@pytest.mark.parametrize("kind", ["nan", "string", "empty", "above", "below", "fraction", "nested"])
def test_garbled_records_are_refused(measure, kind):
    codes = ramp(IDEAL).astype(float)
    if kind == "nan":
        codes[10] = np.nan
    elif kind == "string":
        codes = [str(int(code)) for code in codes]
    elif kind == "empty":
        codes = []
    elif kind == "above":
        codes[10] = 512
    elif kind == "below":
        codes[10] = -1
    elif kind == "fraction":
        codes[10] = 100.5
    elif kind == "nested":
        codes = [codes, codes]
    with pytest.raises(DataError):
        measure(codes)


def test_code_diff_picks_the_worst_in_either_order():
    model = [10, 20, 30, 40]
    assert code_diff(model, [11, 23, 30, 40]) == 3
    assert code_diff(model, [13, 21, 30, 40]) == 3
    assert code_diff([11, 23, 30, 40], model) == 3
    assert code_diff(model, [10, 20, 28, 41]) == 2
    assert code_diff(model, [10, 20, 31, 38]) == 2
    assert code_diff(model, model) == 0
    assert code_diff([0.0, 511.0], [511, 0]) == 511


@pytest.mark.parametrize("pair", [([1, 2], [1]), ([], []), ([1, 512], [1, 2]), ([1, 2], [1, -1]),
                                  ([1, 2.5], [1, 2]), ([1, np.nan], [1, 2]), (["1", "2"], [1, 2])])
def test_code_diff_refuses_bad_lists(pair):
    with pytest.raises(DataError):
        code_diff(*pair)


def test_linearity_plot_writes_a_png(tmp_path):
    path = tmp_path / "linearity.png"
    plot_linearity(path, dnl_inl_ramp(ramp(bowed(1.0))))
    assert path.stat().st_size > 1000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
