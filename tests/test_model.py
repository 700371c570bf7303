"""Real-number model of the converter: ideal transfer, known errors and parameter files."""

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "model" / "tb_model.vvp"
IDEAL = ROOT / "model" / "params" / "ideal.txt"
LSB = 2.0 / 512


def ideal_code(x):
    return min(max(math.floor(256 * (1 + x) + 0.25), 0), 511)


def cyclic_code(x, sha_gain=1.0, mdac_gain=2.0, reference=1.0, high=0.25, low=-0.25):
    """Codes of the SHA and MDAC loop with exact settling, in the order the model computes."""
    held = sha_gain * x
    decisions = []
    for _ in range(9):
        decision = 1 if held > high else (-1 if not held > low else 0)
        decisions.append(decision)
        residue = mdac_gain * held - decision * reference
        held = sha_gain * residue
    code = 256 + sum(decisions[j] * 2 ** (7 - j) for j in range(8)) - (decisions[8] == -1)
    return min(max(code, 0), 511)


def centres(first, last, step):
    """Levels in the middle of every step-th code from first to last."""
    return [(code + 0.25) / 256 - 1 for code in range(first, last + 1, step)]


def parameters(tmp_path, **changes):
    lines = []
    for line in IDEAL.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes.pop(words[0])!r}"
        lines.append(line)
    assert not changes, f"unknown parameters {changes}"
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, params, *stimulus, seed=None):
    codes = tmp_path / "codes.txt"
    codes.unlink(missing_ok=True)
    command = ["vvp", "-n", str(IMAGE), f"+params={params}", f"+codes={codes}", *stimulus]
    if seed is not None:
        command.append(f"+seed={seed}")
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout[-2000:], result.stderr[-2000:])
    if result.returncode != 0:
        return result, None
    return result, [int(line) for line in codes.read_text().split()]


def convert(tmp_path, params, levels, seed=None):
    path = tmp_path / "levels.txt"
    path.write_text("".join(f"{x!r}\n" for x in levels))
    result, codes = run(tmp_path, params, "+mode=levels", f"+levels={path}", seed=seed)
    assert result.returncode == 0
    assert len(codes) == len(levels)
    return codes


@pytest.fixture(scope="module", autouse=True)
def image():
    result = subprocess.run(["make", str(IMAGE.relative_to(ROOT))], cwd=ROOT, capture_output=True,
                            text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, "the model did not build"


# Ideal parameters

def test_ramp_gives_the_ideal_transfer(tmp_path):
    # The step is 21/20000 V, so no level falls on a code transition
    count = 2001
    result, codes = run(tmp_path, IDEAL, "+mode=ramp", f"+samples={count}", "+from=-1.05",
                        "+to=1.05")
    assert result.returncode == 0
    levels = [-1.05 + 2.1 * k / (count - 1) for k in range(count)]
    misses = [(x, c) for x, c in zip(levels, codes) if c != ideal_code(x)]
    print(f"{len(codes)} codes, {len(misses)} misses")
    assert len(codes) == count and not misses
    assert codes[0] == 0 and codes[-1] == 511


def test_levels_on_both_sides_of_transitions(tmp_path):
    margin = 1e-6
    levels = []
    for code in range(1, 512, 5):
        edge = (code - 0.25) / 256 - 1
        levels += [edge - margin, edge + margin]
    levels += [x + 0.2 * LSB for x in centres(0, 511, 3)]
    codes = convert(tmp_path, IDEAL, levels)
    misses = [(x, c) for x, c in zip(levels, codes) if c != ideal_code(x)]
    print(f"{len(codes)} codes, {len(misses)} misses")
    assert not misses


def test_sine_is_coherent(tmp_path):
    count, cycles, amplitude = 256, 7, 0.9
    result, codes = run(tmp_path, IDEAL, "+mode=sine", f"+samples={count}", f"+cycles={cycles}",
                        f"+amplitude={amplitude}")
    assert result.returncode == 0
    expected = [ideal_code(amplitude * math.sin(2 * math.pi * cycles * k / count))
                for k in range(count)]
    assert codes == expected


# Known errors

def test_sha_offset_counts_twice(tmp_path):
    # The SHA holds the input and every residue, so its offset is referred to the input
    # as (2 - 1/256) times its value: +1 LSB moves the codes up by 2.
    levels = centres(20, 490, 3)
    codes = convert(tmp_path, parameters(tmp_path, sha_offset=LSB), levels)
    assert codes == [ideal_code(x) + 2 for x in levels]


def test_mdac_offset_counts_once(tmp_path):
    # The MDAC offset is referred to the input as (1 - 1/256) times its value
    levels = centres(20, 490, 3)
    codes = convert(tmp_path, parameters(tmp_path, mdac_offset=-2 * LSB), levels)
    assert codes == [ideal_code(x) - 2 for x in levels]


def test_comparator_errors_within_range_are_corrected(tmp_path):
    # The last decision moves the transitions by the threshold error / 256, here 0.1 LSB
    levels = centres(0, 511, 2)
    for high, low in ((0.35, -0.15), (0.15, -0.35), (0.45, -0.45), (0.1, -0.1)):
        params = parameters(tmp_path, comp_high=high, comp_low=low)
        codes = convert(tmp_path, params, levels)
        misses = sum(c != ideal_code(x) for x, c in zip(levels, codes))
        print(f"comp_high {high}, comp_low {low}: {misses} misses")
        assert misses == 0


def test_comparator_error_beyond_range_is_not(tmp_path):
    levels = centres(0, 511, 2)
    codes = convert(tmp_path, parameters(tmp_path, comp_high=0.6), levels)
    misses = sum(c != ideal_code(x) for x, c in zip(levels, codes))
    print(f"comp_high 0.6: {misses} misses")
    assert misses > 10


def test_reference_error_is_a_gain_error(tmp_path):
    # RSD does not correct the reference: the codes are those of x / reference. The levels
    # sit mid-code after the scaling, away from the small shift of the last decision.
    levels = [1.02 * x for x in centres(0, 511, 2) if abs(1.02 * x) < 1]
    codes = convert(tmp_path, parameters(tmp_path, mdac_ref_up=1.02, mdac_ref_down=1.02), levels)
    assert codes == [ideal_code(x / 1.02) for x in levels]
    assert sum(c != ideal_code(x) for x, c in zip(levels, codes)) > 100


def test_mdac_gain_error_changes_codes(tmp_path):
    levels = centres(0, 511, 2)
    codes = convert(tmp_path, parameters(tmp_path, mdac_gain=2.04), levels)
    misses = sum(c != ideal_code(x) for x, c in zip(levels, codes))
    print(f"mdac_gain 2.04: {misses} misses")
    assert codes == [cyclic_code(x, mdac_gain=2.04) for x in levels]
    assert misses > 50


def test_incomplete_settling_follows_the_window(tmp_path):
    # Each MDAC step settles over 100 ns less the 4 ns gap, and the SHA settles completely
    tau = 20e-9
    settled = 1 - math.exp(-(100.0 * 1e-9 - 4e-9) / tau)
    levels = centres(0, 511, 2)
    codes = convert(tmp_path, parameters(tmp_path, mdac_tau=tau), levels)
    assert codes == [cyclic_code(x, mdac_gain=2 * settled, reference=settled) for x in levels]
    assert sum(c != ideal_code(x) for x, c in zip(levels, codes)) > 10


# Parameter files

@pytest.mark.parametrize("fault", ["missing", "garbled", "unknown", "incomplete", "trailing"])
def test_a_bad_parameter_file_fails(tmp_path, fault):
    path = tmp_path / "bad.txt"
    text = IDEAL.read_text()
    if fault == "garbled":
        text = text.replace("mdac_gain      2.0", "mdac_gain      two")
    elif fault == "unknown":
        text += "mdac_bandwidth 1e8\n"
    elif fault == "incomplete":
        text = text.replace("comp_noise", "# comp_noise")
    elif fault == "trailing":
        text = text.replace("sha_tau        1e-12", "sha_tau        1e-12s")
    if fault != "missing":
        path.write_text(text)
    result, codes = run(tmp_path, path, "+mode=ramp", "+samples=4", "+from=0", "+to=0.1")
    assert result.returncode != 0
    assert codes is None
    assert "adc9_params" in result.stdout + result.stderr


def test_missing_plusargs_and_bad_levels_fail(tmp_path):
    result, _ = run(tmp_path, IDEAL, "+mode=ramp", "+samples=4")
    assert result.returncode != 0
    result, _ = run(tmp_path, IDEAL, "+mode=levels", f"+levels={tmp_path / 'none.txt'}")
    assert result.returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("# levels\n0.1\n0.2x\n")
    result, _ = run(tmp_path, IDEAL, "+mode=levels", f"+levels={garbled}")
    assert result.returncode != 0


# Noise

def test_noise_follows_the_seed(tmp_path):
    params = parameters(tmp_path, sha_noise=0.5 * LSB, mdac_noise=0.5 * LSB, comp_noise=0.01)
    levels = centres(100, 400, 1)
    first = convert(tmp_path, params, levels, seed=11)
    again = convert(tmp_path, params, levels, seed=11)
    other = convert(tmp_path, params, levels, seed=12)
    changed = sum(a != b for a, b in zip(first, other))
    print(f"{changed} of {len(levels)} codes differ between seeds 11 and 12")
    assert first == again
    assert changed > 10


def test_without_noise_the_seed_does_not_matter(tmp_path):
    levels = centres(0, 511, 4)
    assert convert(tmp_path, IDEAL, levels, seed=1) == convert(tmp_path, IDEAL, levels, seed=2)
