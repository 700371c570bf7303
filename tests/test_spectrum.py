"""Known-answer tests of the spectrum measurements and plot."""
import math

import numpy as np
import pytest

from measure.codes import ideal_code
from measure.plots import plot_spectrum
from measure.spectrum import bin_powers, enob, sfdr, sndr, spectrum_dbfs
from measure.wrdata import DataError

SAMPLES = 4096
CYCLES = 127
PHASE = 0.1
TEXTBOOK = 6.02 * 9 + 1.76


def phase(cycles=CYCLES, samples=SAMPLES):
    return 2 * np.pi * cycles * np.arange(samples) / samples + PHASE


def quantise(lsb):
    """Codes of the ideal transfer for a waveform given in LSB about zero."""
    return np.array([ideal_code(value / 256) for value in lsb])


def least_squares_sndr(codes, cycles):
    # fit the sine in the time domain, with no FFT, as an independent answer
    codes = np.asarray(codes, dtype=float)
    angle = 2 * np.pi * cycles * np.arange(codes.size) / codes.size
    sine = 2 * np.mean(codes * np.sin(angle))
    cosine = 2 * np.mean(codes * np.cos(angle))
    residue = codes - codes.mean() - sine * np.sin(angle) - cosine * np.cos(angle)
    return 10 * math.log10((sine ** 2 + cosine ** 2) / 2 / np.mean(residue ** 2))


def test_ideal_full_scale_sine_meets_the_textbook_figure():
    # The textbook 6.02 N + 1.76 dB (55.94 dB) assumes an error spread evenly
    # over one LSB. The transfer's quarter-LSB offset clips the top quarter LSB
    # of a 256 LSB sine, which costs about 0.2 dB, so 0.5 dB covers it while a
    # factor of two in either power (3 dB) fails.
    codes = quantise(256 * np.sin(phase()))
    found = sndr(codes, CYCLES)
    assert found == pytest.approx(least_squares_sndr(codes, CYCLES), abs=1e-9)
    assert found == pytest.approx(TEXTBOOK, abs=0.5)
    assert enob(found) == pytest.approx(9, abs=0.5 / 6.02)


def test_unclipped_sine_meets_the_quantisation_noise_closely():
    amplitude = 255.5
    expected = 10 * math.log10(amplitude ** 2 / 2 * 12)
    codes = quantise(amplitude * np.sin(phase()))
    assert sndr(codes, CYCLES) == pytest.approx(expected, abs=0.05)


def test_odd_and_even_records_match_the_time_domain_fit():
    for samples, cycles in ((4096, 127), (4095, 128), (1024, 511), (1023, 1)):
        codes = quantise(250 * np.sin(phase(cycles, samples)))
        assert sndr(codes, cycles) == pytest.approx(least_squares_sndr(codes, cycles), abs=1e-9)


def test_nyquist_bin_counts_once():
    # An 8 LSB alternation carries 64 LSB^2 in the Nyquist bin alone. Doubling
    # that bin would take 3 dB off both figures.
    codes = quantise(200 * np.sin(phase())) + 8 * (-1) ** np.arange(SAMPLES)
    assert sndr(codes, CYCLES) == pytest.approx(least_squares_sndr(codes, CYCLES), abs=1e-9)
    assert sndr(codes, CYCLES) == pytest.approx(10 * math.log10(200 ** 2 / 2 / (64 + 1 / 12)), abs=0.05)
    assert sfdr(codes, CYCLES) == pytest.approx(10 * math.log10(200 ** 2 / 2 / 64), abs=0.05)


def test_white_noise_gives_the_hand_computed_sndr():
    # Noise of 3 LSB rms dithers the quantiser, so its error stays LSB^2 / 12
    # and adds to the noise. A variance from 8192 samples scatters by
    # sqrt(2 / 8192) = 1.6 % (0.07 dB), so 0.3 dB is four standard deviations.
    samples, cycles, amplitude, rms = 8192, 1001, 200.0, 3.0
    noise = np.random.default_rng(1241).normal(0, rms, samples)
    codes = quantise(amplitude * np.sin(phase(cycles, samples)) + noise)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (rms ** 2 + 1 / 12))
    assert sndr(codes, cycles) == pytest.approx(expected, abs=0.3)


def test_half_amplitude_loses_six_db():
    full = quantise(255.5 * np.sin(phase()))
    half = quantise(127.75 * np.sin(phase()))
    assert sndr(full, CYCLES) - sndr(half, CYCLES) == pytest.approx(20 * math.log10(2), abs=0.1)
    for codes, amplitude in ((full, 255.5), (half, 127.75)):
        bins, level = spectrum_dbfs(codes, CYCLES)
        assert bins[CYCLES - 1] == CYCLES
        assert level[CYCLES - 1] == pytest.approx(20 * math.log10(amplitude / 256), abs=0.01)


def test_second_harmonic_sets_the_sfdr():
    for harmonic in (2.0, 0.5):
        codes = quantise(200 * np.sin(phase()) + harmonic * np.sin(2 * phase() + 0.3))
        assert sfdr(codes, CYCLES) == pytest.approx(20 * math.log10(200 / harmonic), abs=0.2)
        bins, level = spectrum_dbfs(codes, CYCLES)
        spurs = level.copy()
        spurs[CYCLES - 1] = -np.inf
        assert bins[np.argmax(spurs)] == 2 * CYCLES
        assert level[2 * CYCLES - 1] == pytest.approx(20 * math.log10(harmonic / 256), abs=0.2)


def test_enob_known_values():
    assert enob(TEXTBOOK) == pytest.approx(9)
    assert enob(1.76) == pytest.approx(0)
    assert enob(49.92) == pytest.approx(8)
    with pytest.raises(DataError):
        enob(float("nan"))


def test_spectrum_spans_bins_one_to_half_the_record():
    codes = quantise(200 * np.sin(phase()))
    bins, level = spectrum_dbfs(codes, CYCLES)
    assert bins[0] == 1 and bins[-1] == SAMPLES // 2 and level.size == SAMPLES // 2
    assert np.all(np.isfinite(level))
    assert bin_powers(codes, CYCLES).size == SAMPLES // 2 + 1


def test_short_record_is_refused():
    codes = quantise(200 * np.sin(phase(3, 32)))
    with pytest.raises(DataError):
        sndr(codes, 3)
    longer = quantise(200 * np.sin(phase(3, 64)))
    assert sndr(longer, 3) > 20


GOOD = quantise(200 * np.sin(phase()))


def garbled(kind):
    codes = GOOD.astype(float)
    if kind == "nan":
        codes[10] = np.nan
        return codes
    if kind == "inf":
        codes[10] = np.inf
        return codes
    if kind == "string":
        return ["a"] * SAMPLES
    if kind == "numeric string":
        return [str(code) for code in GOOD]
    if kind == "empty":
        return []
    if kind == "short":
        return GOOD[:32]
    if kind == "above":
        codes[10] = 512
        return codes
    if kind == "below":
        codes[10] = -1
        return codes
    if kind == "fraction":
        codes[10] += 0.5
        return codes
    if kind == "nested":
        return [GOOD, GOOD]
    raise AssertionError(kind)


@pytest.mark.parametrize("measure", [sndr, sfdr, spectrum_dbfs])
@pytest.mark.parametrize("kind", ["nan", "inf", "string", "numeric string", "empty", "short", "above", "below",
                                  "fraction", "nested"])
def test_garbled_records_are_refused(measure, kind):
    with pytest.raises(DataError):
        measure(garbled(kind), CYCLES)


@pytest.mark.parametrize("measure", [sndr, sfdr, spectrum_dbfs])
@pytest.mark.parametrize("cycles", [0, -1, SAMPLES // 2, SAMPLES // 2 + 1, SAMPLES, 128, 126, 131, 127.0, True, "127"])
def test_wrong_cycles_are_refused(measure, cycles):
    with pytest.raises(DataError):
        measure(GOOD, cycles)


def test_spectrum_plot_writes_a_png(tmp_path):
    path = tmp_path / "spectrum.png"
    plot_spectrum(path, GOOD, CYCLES, 500e3)
    assert path.stat().st_size > 1000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
