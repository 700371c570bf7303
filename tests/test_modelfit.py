"""Fits of the model's parameters, on records with known answers."""
import math

import numpy as np
import pytest

from measure.modelfit import (BOLTZMANN, fit_mdac, fit_sha, loop_points, sampled_noise,
                              settling, threshold)
from measure.wrdata import DataError


def test_sha_fit_known_gain_and_offset():
    taken = [0.9, -0.6, 0.07, 0.3]
    held = [0.998 * x - 0.002 for x in taken]
    gain, offset, rms = fit_sha(taken, held)
    assert gain == pytest.approx(0.998, abs=1e-9)
    assert offset == pytest.approx(-0.002, abs=1e-9)
    assert rms < 1e-9


@pytest.mark.parametrize("taken, held", [
    ([0.9, -0.6], [0.9, -0.6]),
    ([0.1, 0.11, 0.12], [0.1, 0.11, 0.12]),
    ([0.9, float("nan"), 0.1], [0.9, 0.0, 0.1]),
    ([0.9, -0.6, 0.1], [0.9, -0.6]),
    ("abc", [1, 2, 3]),
])
def test_sha_fit_refuses_bad_records(taken, held):
    with pytest.raises(DataError):
        fit_sha(taken, held)


def residues(gain, up, down, offset, held, decisions):
    return [gain * v - up * (d == 1) + down * (d == -1) + offset
            for v, d in zip(held, decisions)]


def test_mdac_fit_separates_both_references_and_offset():
    held = [0.93, 0.86, 0.45, -0.09, -0.38, 0.24, -0.61, -0.22, 0.11]
    decisions = [1, 1, 1, 0, -1, 0, -1, 0, -1]
    out = residues(2.01, 0.995, 1.003, 0.0015, held, decisions)
    gain, up, down, offset, rms = fit_mdac(held, decisions, out)
    assert (gain, up, down, offset) == pytest.approx((2.01, 0.995, 1.003, 0.0015), abs=1e-9)
    assert rms < 1e-9


def test_mdac_fit_keeps_the_sign_of_each_reference():
    # a larger step down than up must come back as such, in either order
    held = [0.93, 0.86, 0.45, -0.09, -0.38, 0.24, -0.61, -0.22, 0.11]
    decisions = [1, 1, 1, 0, -1, 0, -1, 0, -1]
    for up, down in ((0.99, 1.02), (1.02, 0.99)):
        _, fit_up, fit_down, _, _ = fit_mdac(held, decisions,
                                             residues(2.0, up, down, 0.0, held, decisions))
        assert fit_up == pytest.approx(up, abs=1e-9)
        assert fit_down == pytest.approx(down, abs=1e-9)


def test_mdac_fit_needs_every_decision():
    held = [0.5, 0.4, 0.3, 0.0, 0.1]
    with pytest.raises(DataError):
        fit_mdac(held, [1, 1, 0, 0, 0], held)
    with pytest.raises(DataError):
        fit_mdac(held, [1, 2, 0, 0, -1], held)
    with pytest.raises(DataError):
        fit_mdac(held, [1, 1, 0, 0], held)


def step_response(tau, slew, final, start=0.0, length=95e-9):
    time = np.linspace(start, start + length, 4001)
    elapsed = time - start
    knee = max(abs(final) - slew * tau, 0.0) / slew
    value = np.where(elapsed < knee, slew * elapsed,
                     abs(final) - slew * tau * np.exp(-(elapsed - knee) / tau))
    if knee == 0.0:
        value = abs(final) * (1 - np.exp(-elapsed / tau))
    return time, math.copysign(1.0, final) * value


def test_settling_recovers_slew_and_time_constant():
    pieces = [step_response(4e-9, 120e6, v, start=k * 100e-9)
              for k, v in enumerate((0.9, -0.7, 0.05, 0.6))]
    time = np.concatenate([t for t, _ in pieces])
    value = np.concatenate([v for _, v in pieces])
    starts = [k * 100e-9 for k in range(4)]
    ends = [s + 95e-9 for s in starts]
    slew, tau = settling(time, value, starts, ends)
    assert slew == pytest.approx(120e6, rel=0.02)
    assert tau == pytest.approx(4e-9, rel=0.05)


def test_settling_fails_without_a_large_step():
    time, value = step_response(4e-9, 120e6, 0.05)
    with pytest.raises(DataError):
        settling(time, value, [0.0], [95e-9])


def test_threshold_of_crossing_outputs():
    sweep = np.linspace(-0.45, 0.45, 901)
    assert threshold(sweep, 2 * (sweep - 0.26), np.zeros_like(sweep)) == pytest.approx(0.26)
    assert threshold(sweep, np.zeros_like(sweep), sweep + 0.24) == pytest.approx(-0.24)


def test_threshold_refuses_no_or_many_crossings():
    sweep = np.linspace(-0.45, 0.45, 901)
    with pytest.raises(DataError):
        threshold(sweep, sweep + 1.0, np.zeros_like(sweep))
    with pytest.raises(DataError):
        threshold(sweep, np.sin(40 * sweep), np.zeros_like(sweep))


def test_sampled_noise_adds_ktc_in_power():
    ktc = math.sqrt(2 * BOLTZMANN * 300 / 0.5e-12)
    assert sampled_noise(0.0, 0.5e-12, 1.0, 300) == pytest.approx(ktc)
    assert sampled_noise(3 * ktc, 0.5e-12, 1.0, 300) == pytest.approx(math.sqrt(10) * ktc)
    assert sampled_noise(0.0, 1e-12, 2.0, 300) == pytest.approx(2 * ktc / math.sqrt(2))
    with pytest.raises(DataError):
        sampled_noise(1e-4, 0.0, 1.0, 300)


def loop_record(levels, residue_shift=0.0):
    """An ideal loop record: period edges as the clock generator gives them."""
    time = np.arange(0.0, 0.2e-6 + 2e-6 * len(levels) + 0.1e-6, 0.1e-9)
    columns = {name: np.zeros_like(time) for name in
               ("v(p1e)", "v(p2e)", "v(soutp)", "v(soutn)", "v(moutp)", "v(moutn)",
                "v(inp)", "v(inn)", "v(cha)", "v(cla)")}
    columns["v(vdda)"] = np.full_like(time, 3.3)
    phase = np.mod(time - 0.3e-9, 200e-9)
    columns["v(p1e)"] = np.where((phase > 5e-9) & (phase < 101e-9), 3.3, 0.0)
    columns["v(p2e)"] = np.where((phase > 105e-9) & (phase < 199e-9), 3.3, 0.0)
    for k, level in enumerate(levels):
        origin = 0.2e-6 + 2e-6 * k
        inside = (time >= origin - 0.1e-6) & (time < origin + 1.9e-6)
        columns["v(inp)"][inside] = 1.5 + level / 2
        columns["v(inn)"][inside] = 1.5 - level / 2
        held = level
        for period in range(10):
            start = origin + period * 200e-9
            if period > 0:
                decision = 1 if held > 0.25 else (-1 if held <= -0.25 else 0)
                window = (time >= start) & (time < start + 104e-9)
                columns["v(cha)"][window] = 3.3 * (decision == 1)
                columns["v(cla)"][window] = 3.3 * (decision != -1)
                residue = 2 * held - decision + residue_shift
                columns["v(moutp)"][window] = residue / 2
                columns["v(moutn)"][window] = -residue / 2
                held = residue
            hold = (time >= start + 100e-9) & (time < start + 200e-9 + 1.5e-9)
            columns["v(soutp)"][hold] = held / 2
            columns["v(soutn)"][hold] = -held / 2
    return time, columns


def test_loop_points_follow_an_ideal_conversion():
    time, columns = loop_record([0.93, -0.61])
    points = loop_points(time, columns, 2)
    assert points[0]["input"] == pytest.approx(0.93)
    assert points[0]["decision"][1:4] == [1, 1, 1]
    assert points[0]["residue"][1] == pytest.approx(0.86)
    assert points[0]["held"][1] == pytest.approx(0.86)
    assert points[1]["decision"][1] == -1
    assert points[1]["residue"][1] == pytest.approx(2 * -0.61 + 1)


def test_loop_points_fail_on_a_short_record():
    time, columns = loop_record([0.93])
    with pytest.raises(DataError):
        loop_points(time, columns, 2)
