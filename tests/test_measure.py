"""Known-answer tests of the measurement code."""
import math

import numpy as np
import pytest

from measure.codes import code_error, ideal_code, residue_decisions, rsd_code
from measure.loop import break_loop_gain, double_injection, phase_margin
from measure.settle import settling_time, value_at, worst_deviation
from measure.holds import window_mean
from measure.wrdata import DataError, read_wrdata, read_wrdata_blocks

FREQ = np.logspace(3, 10, 2001)


def two_pole(a0, p1, p2):
    s = 2j * np.pi * FREQ
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_margin(a0, p1, p2):
    # solve |T| = 1 on a fine grid, then read the phase there
    f = np.logspace(3, 11, 400001)
    s = 2j * np.pi * f
    t = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    k = np.argmin(np.abs(np.abs(t) - 1))
    return 180 + np.degrees(np.angle(t[k])), f[k]


def test_phase_margin_of_a_two_pole_loop():
    for a0, p1, p2 in ((1e4, 1e4, 1e8), (1e3, 1e5, 2e7), (300, 1e6, 3e8)):
        gain = two_pole(a0, p1, p2)
        margin, unity, dc = phase_margin(FREQ, gain)
        expected, f_unity = exact_margin(a0, p1, p2)
        assert margin == pytest.approx(expected, abs=0.3)
        assert unity == pytest.approx(f_unity, rel=0.02)
        assert dc == pytest.approx(20 * math.log10(abs(gain[0])), abs=1e-9)
        assert dc == pytest.approx(20 * math.log10(a0), abs=0.1)


def test_phase_margin_reads_the_unity_gain_phase_modulo_a_turn():
    # a whole turn of phase, taken in steps the unwrap follows, below unity gain
    expected, _, _ = phase_margin(FREQ, two_pole(1e4, 1e4, 1e8))
    turn = np.clip((np.log10(FREQ) - 4.0) / 0.05, 0, 1)
    for sign in (1, -1):
        slipped = two_pole(1e4, 1e4, 1e8) * np.exp(sign * 2j * np.pi * turn)
        margin, _, _ = phase_margin(FREQ, slipped)
        assert margin == pytest.approx(expected, abs=1e-6)
    assert -180 < expected <= 180


def test_phase_margin_tells_a_factor_of_two_in_the_second_pole():
    low, _, _ = phase_margin(FREQ, two_pole(1e4, 1e4, 1e8))
    high, _, _ = phase_margin(FREQ, two_pole(1e4, 1e4, 2e8))
    assert high - low > 10


def test_phase_margin_picks_the_lowest_crossing_in_either_order():
    f = np.logspace(3, 9, 601)
    magnitude = np.where(f < 1e5, 10.0, np.where(f < 1e6, 0.5, np.where(f < 1e7, 2.0, 0.1)))
    for first, second in ((-100.0, -150.0), (-150.0, -100.0)):
        phase = np.where(f < 5e5, first, second)
        gain = magnitude * np.exp(1j * np.radians(phase))
        margin, unity, _ = phase_margin(f, gain)
        assert margin == pytest.approx(180 + min(first, second), abs=1e-6)
        assert unity == pytest.approx(1e5 if first < second else 1e7, rel=0.05)


def test_phase_margin_refuses_what_it_cannot_judge():
    with pytest.raises(DataError):
        phase_margin(FREQ, two_pole(0.5, 1e4, 1e8))
    with pytest.raises(DataError):
        phase_margin(FREQ[:100], two_pole(1e4, 1e4, 1e8)[:100])
    with pytest.raises(DataError):
        phase_margin(FREQ[::-1], two_pole(1e4, 1e4, 1e8))
    gain = two_pole(1e4, 1e4, 1e8)
    gain[10] = np.nan
    with pytest.raises(DataError):
        phase_margin(FREQ, gain)


def test_double_injection_undoes_loading_at_the_break():
    g, za, zb = 100.0 * np.exp(-0.3j), 5e3 + 0j, 2e3 - 1e3j
    tv = g + za / zb
    ti = (1 + g) * zb / za
    assert double_injection(tv, ti) == pytest.approx(g * zb / (za + zb))


def test_break_loop_gain_follows_the_source_signs():
    # return side: Thevenin gain -g from the forward voltage, impedance za;
    # forward side: impedance zb; equal impedances so loading halves the gain
    g, za, zb = 40.0, 1e6, 1e6
    true = g * zb / (za + zb)
    # voltage run: v_b = v_a + 1 and v_a = -g v_b - za v_b / zb
    v_b = 1 / (1 + g + za / zb)
    v_a = v_b - 1
    # current run: 1 A into the junction; ngspice's source current is the
    # negative of the current into the forward side
    v = 1 / (1 / zb + (1 + g) / za)
    i_forward = v / zb
    assert break_loop_gain(v_a, v_b, -i_forward, 1.0) == pytest.approx(true, rel=1e-9)
    try:
        wrong = break_loop_gain(v_a, v_b, i_forward, 1.0)
    except DataError:
        return
    assert abs(wrong - true) > 0.1 * true


def test_settling_time_of_an_exponential_in_both_directions():
    tau, step = 5e-9, 1.0
    t = np.linspace(0, 100e-9, 20001)
    for sign in (1, -1):
        v = sign * step * (1 - np.exp(-t / tau))
        found = settling_time(t, v, 0, 100e-9, 1e-3)
        expected = tau * math.log(step / (1e-3 + step * math.exp(-100e-9 / tau)))
        assert found == pytest.approx(expected, rel=0.01)
    slow = settling_time(t, 1 - np.exp(-t / (2 * tau)), 0, 100e-9, 1e-3)
    assert slow == pytest.approx(2 * tau * math.log(1 / (1e-3 + math.exp(-50))), rel=0.02)


def test_settling_time_counts_from_the_start_and_sees_ringing():
    t = np.linspace(0, 200e-9, 40001)
    start = 50e-9
    x = np.clip(t - start, 0, None)
    ring = 1 - np.exp(-x / 4e-9) * np.cos(2 * np.pi * x / 10e-9)
    found = settling_time(t, ring, start, 200e-9, 1e-3)
    assert 20e-9 < found < 4e-9 * math.log(1e3) + 1e-9


def test_settling_refuses_bad_windows_and_records():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(DataError):
        settling_time(t, t, 0.5e-6, 0.4e-6, 1e-3)
    with pytest.raises(DataError):
        settling_time(t, t, 0, 2e-6, 1e-3)
    with pytest.raises(DataError):
        settling_time(t, t[:5], 0, 1e-6, 1e-3)
    with pytest.raises(DataError):
        value_at(t, t, 3e-6)


def test_worst_deviation_in_both_orders():
    assert worst_deviation([1.51, 1.47], 1.5) == pytest.approx(0.03)
    assert worst_deviation([1.47, 1.51], 1.5) == pytest.approx(0.03)
    with pytest.raises(DataError):
        worst_deviation([], 1.5)


def test_ideal_code_known_values():
    assert ideal_code(0.0) == 256
    assert ideal_code(0.5) == 384
    assert ideal_code(-0.5) == 128
    assert ideal_code(1.2) == 511
    assert ideal_code(-1.2) == 0
    assert ideal_code(3.906e-3 * 0.9) == 257
    assert ideal_code(0.25, vref=0.5) == 384


def test_rsd_decode_matches_the_ideal_transfer():
    for vd in np.linspace(-0.999, 0.999, 4001):
        assert rsd_code(residue_decisions(vd)) == ideal_code(vd)
    assert rsd_code([1] + [0] * 8) == 384
    assert rsd_code([0] * 8 + [-1]) == 255
    with pytest.raises(DataError):
        rsd_code([0] * 8)
    with pytest.raises(DataError):
        rsd_code([2] + [0] * 8)


def test_code_error_picks_the_worst_in_either_order():
    inputs = [0.0, 0.5]
    assert code_error([256, 386], inputs) == 2
    assert code_error([386, 128], [0.5, -0.5]) == 2
    assert code_error([257, 384], inputs) == 1
    with pytest.raises(DataError):
        code_error([256], inputs)
    with pytest.raises(DataError):
        code_error([256, 600], inputs)
    with pytest.raises(DataError):
        code_error([256.5, 384], inputs)


def test_wrdata_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) v(b)\n 1e3 1 2 3\n 1e4 4 5 6\n")
    scale, columns = read_wrdata(path)
    assert list(scale) == [1e3, 1e4]
    assert columns["v(a)"][1] == 4 + 5j
    assert list(columns["v(b)"]) == [3, 6]


def test_wrdata_blocks_split_on_headers(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(" f v(a)\n 1 2\n 2 3\n f v(a)\n 1 7\n")
    blocks = read_wrdata_blocks(path)
    assert len(blocks) == 2
    assert list(blocks[1][1]["v(a)"]) == [7]


@pytest.mark.parametrize("text", ["", " f v(a)\n", " f v(a)\n 1 x\n", " f v(a)\n 1 2 3\n", "1 2\n", " f v(a)\n 1 nan\n"])
def test_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        read_wrdata_blocks(path)


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(DataError):
        read_wrdata(tmp_path / "none.txt")


def test_window_mean_cancels_a_zigzag_and_reads_a_ramp():
    t = np.arange(0, 101) * 5e-9
    zigzag = 0.95 + 0.0023 * (-1.0) ** np.arange(t.size)
    assert window_mean(t, zigzag, 200e-9, 210e-9) == pytest.approx(0.95, abs=1e-9)
    ramp = 2.0 * t / 1e-6
    assert window_mean(t, ramp, 100e-9, 300e-9) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(DataError):
        window_mean(t, ramp, 450e-9, 510e-9)
