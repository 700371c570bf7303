"""Sequencer RTL checks: RSD decode, builds, testbenches and cell count."""

import math
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def run(*command):
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    return result


def bench_summary(output):
    """Return (passed, failed) from the last summary line that a bench printed."""
    lines = [line.strip() for line in output.splitlines()]
    found = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    assert found, "the bench printed no summary line"
    return int(found[-1].group(1)), int(found[-1].group(2))


# RSD decode against the ideal transfer

def rsd_code(x, drop_last_term=False):
    residue = x
    decisions = []
    for _ in range(9):
        if residue > Fraction(1, 4):
            decision = 1
        elif residue > Fraction(-1, 4):
            decision = 0
        else:
            decision = -1
        decisions.append(decision)
        residue = 2 * residue - decision
    code = 256 + sum(decisions[j] * 2 ** (7 - j) for j in range(8))
    if decisions[8] == -1 and not drop_last_term:
        code -= 1
    return min(max(code, 0), 511)


def ideal_code(x):
    return min(max(math.floor(256 * (1 + x) + Fraction(1, 4)), 0), 511)


def sweep_levels():
    # Every level of a fine grid, shifted off the code transitions, then both sides of each
    # transition. At a transition itself the comparators' strict threshold puts the code one
    # lower than the floor formula, which is a tie and not a decode fault.
    offset = Fraction(1, 10**6)
    levels = [Fraction(i, 4096) - 1 + offset for i in range(1, 8191)]
    for code in range(1, 512):
        edge = Fraction(4 * code - 1, 1024) - 1
        levels += [edge - offset, edge + offset]
    return [x for x in levels if -1 < x < 1]


def test_rsd_sum_matches_ideal_transfer():
    levels = sweep_levels()
    misses = [x for x in levels if rsd_code(x) != ideal_code(x)]
    print(f"{len(levels)} levels, {len(misses)} misses")
    assert not misses, f"first miss at x = {float(misses[0])}"


def test_rsd_check_sees_a_missing_last_term():
    levels = sweep_levels()
    misses = [x for x in levels if rsd_code(x, drop_last_term=True) != ideal_code(x)]
    print(f"{len(misses)} misses without the d(9) term")
    assert len(misses) > 100


# Builds and testbenches

@pytest.fixture(scope="module")
def built():
    result = run("make", "rtl")
    assert result.returncode == 0, "make rtl failed"
    return result


def test_make_rtl_builds_cosim_image(built):
    assert (BUILD / "adc_seq_cosim.vvp").is_file()
    assert "%Warning" not in built.stdout + built.stderr
    assert "%Error" not in built.stdout + built.stderr


def test_reset_bench(built):
    assert run("make", "build/rtl/tb_reset.vvp").returncode == 0
    result = run("vvp", "-n", "build/rtl/tb_reset.vvp")
    passed, failed = bench_summary(result.stdout)
    unknown = [int(n) for n in re.findall(r"(\d+) unknown output bits in", result.stdout)]
    assert result.returncode == 0
    assert failed == 0 and passed > 0
    assert len(unknown) >= 4 and sum(unknown) == 0


def check_sequencer_bench(result):
    passed, failed = bench_summary(result.stdout)
    codes = re.search(r"(\d+) codes checked, (\d+) edge faults, (\d+) gate clashes", result.stdout)
    assert result.returncode == 0
    assert failed == 0 and passed > 0
    assert re.search(r"^failures = 0$", result.stdout, re.MULTILINE)
    assert codes and int(codes.group(1)) >= 1200
    assert int(codes.group(2)) == 0 and int(codes.group(3)) == 0


def test_sequencer_bench(built):
    assert run("make", "build/rtl/tb_logic.vvp").returncode == 0
    check_sequencer_bench(run("vvp", "-n", "build/rtl/tb_logic.vvp"))


def test_sequencer_bench_in_verilator(built):
    image = "build/rtl/tb_logic_verilator/Vtb_logic"
    assert run("make", image).returncode == 0
    check_sequencer_bench(run(image))


def test_make_test_rtl(built):
    result = run("make", "test-rtl")
    summaries = [SUMMARY.match(line.strip()) for line in result.stdout.splitlines()]
    summaries = [m for m in summaries if m]
    assert result.returncode == 0
    assert len(summaries) == 3
    assert all(int(m.group(2)) == 0 for m in summaries)


# Bench runner and the planted fault

FIGURE = re.compile(r"^(unknown_outputs|failures) = (\d+)$", re.MULTILINE)


def test_logic_runner_prints_both_figures():
    result = run("python3", "benches/logic.py")
    assert result.returncode == 0
    assert dict(FIGURE.findall(result.stdout)) == {"unknown_outputs": "0", "failures": "0"}
    assert "FATAL" not in result.stdout


def test_logic_bench_finds_the_planted_fault(tmp_path):
    for folder in ("rtl", "model", "benches", "tests/rtl", "tests/faults"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    with open(ROOT / "tests/faults/logic_rsd_last_term.patch") as patch_file:
        patched = subprocess.run(["patch", "-p1"], cwd=tmp_path, stdin=patch_file,
                                 capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=tmp_path,
                            capture_output=True, text=True)
    print(result.stdout[-3000:])
    figures = dict(FIGURE.findall(result.stdout))
    print("failures with the fault:", figures.get("failures"))
    assert result.returncode == 0
    assert int(figures["failures"]) > 0


def test_cell_count():
    result = run("make", "rtl-cells")
    assert result.returncode == 0
    count = re.search(r"^\s*(\d+)\s+\S+\s+cells$", result.stdout, re.MULTILINE)
    assert count, "no cell count printed"
    print("sky130_fd_sc_hd cells:", count.group(1))
    assert int(count.group(1)) < 300
