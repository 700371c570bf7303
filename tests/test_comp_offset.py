"""Known-answer tests of the threshold bisection reading and of the comp_offset post script."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.threshold import decisions, read_steps, threshold
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3


def bisect(name, level, nominal, steps=10):
    """Step lines of an ideal comparator with the given threshold, as the deck prints them."""
    low, high = nominal - 0.3, nominal + 0.3
    lines = []
    for _ in range(steps):
        middle = (low + high) / 2
        up = middle > level
        outa, outb = (VDD, 0.0) if up else (0.0, VDD)
        lines.append(f"step {name} {middle:.6g} {outa:.6g} {outb:.6g}\n")
        if up:
            high = middle
        else:
            low = middle
    return lines


def test_threshold_is_bracketed_to_the_search_resolution():
    inputs, high, low = read_steps(bisect("h", 0.2637, 0.25), "h")
    level, width = threshold(inputs, decisions(high, low, VDD))
    assert 0.6 / 1024 * 0.99 < width < 0.6 / 512 * 1.01
    assert abs(level - 0.2637) < width
    inputs, high, low = read_steps(bisect("l", -0.2412, -0.25), "l")
    level, _ = threshold(inputs, decisions(high, low, VDD))
    assert level == pytest.approx(-0.2412, abs=1e-3)


def test_swapped_outputs_give_the_other_decision():
    assert list(decisions([VDD, 0.0], [0.0, VDD], VDD)) == [1, 0]
    assert list(decisions([0.0, VDD], [VDD, 0.0], VDD)) == [0, 1]


def test_an_undecided_step_fails():
    with pytest.raises(DataError):
        decisions([VDD, 1.6], [0.0, 1.7], VDD)


def test_decisions_that_contradict_each_other_fail():
    with pytest.raises(DataError):
        threshold([0.20, 0.30], [1, 0])


def test_a_threshold_outside_the_search_fails():
    with pytest.raises(DataError):
        threshold([0.1, 0.2, 0.3], [0, 0, 0])
    with pytest.raises(DataError):
        threshold([0.1, 0.2, 0.3], [1, 1, 1])


def test_a_missing_comparator_or_a_garbled_step_fails():
    with pytest.raises(DataError):
        read_steps(bisect("h", 0.26, 0.25), "l")
    with pytest.raises(DataError):
        read_steps(["step h 0.25 nan 0.0\n"], "h")


def run_post(tmp_path, lines):
    (tmp_path / "run.log").write_text("".join(lines))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "benches/comp_offset.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figures(result):
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("vos_mv =")]


def test_post_prints_each_offset_with_its_sign(tmp_path):
    result = run_post(tmp_path, bisect("h", 0.2637, 0.25) + bisect("l", -0.2588, -0.25))
    assert result.returncode == 0
    assert figures(result) == pytest.approx([13.7, -8.8], abs=0.6)
    named = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("vos_") and "_mv = " in line)
    assert float(named["vos_h_mv"]) == pytest.approx(13.7, abs=0.6)
    assert float(named["vos_l_mv"]) == pytest.approx(-8.8, abs=0.6)
    result = run_post(tmp_path, bisect("h", 0.2412, 0.25) + bisect("l", -0.2363, -0.25))
    assert figures(result) == pytest.approx([-8.8, 13.7], abs=0.6)


def test_post_fails_on_a_coarse_search_a_missing_comparator_or_no_log(tmp_path):
    result = run_post(tmp_path, bisect("h", 0.26, 0.25, steps=6) + bisect("l", -0.24, -0.25))
    assert result.returncode != 0 and not figures(result)
    result = run_post(tmp_path, bisect("h", 0.26, 0.25))
    assert result.returncode != 0 and not figures(result)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "none"), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "benches/comp_offset.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
