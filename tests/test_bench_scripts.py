"""The benches' post scripts on known records, and on missing or garbled ones."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = [["benches/loop_pm.py"], ["benches/sha_cm.py"], ["benches/mdac_settle.py"], ["benches/sha_hold.py"], ["benches/mdac_gain.py"],
           ["benches/conversions.py", "adc_dc"], ["benches/conversions.py", "wake", "0.2e-6"]]


def run(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, *script], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda s: " ".join(s))
def test_a_missing_record_fails(tmp_path, script):
    result = run(script, tmp_path)
    print(result.stdout)
    assert result.returncode != 0


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def settle_record(path, tau, final):
    t = np.linspace(0, 520e-9, 52001)
    p1 = np.where(((t > 200e-9) & (t < 300e-9)) | ((t > 400e-9) & (t < 500e-9)), 3.3, 0.0)
    p1e = np.where(((t > 200e-9) & (t < 299e-9)) | ((t > 400e-9) & (t < 499e-9)), 3.3, 0.0)
    x = np.clip(t - 400e-9, 0, None)
    residue = np.where(t > 400e-9, final * (1 - np.exp(-x / tau)), 0.0)
    write(path, ["v(outp)", "v(outn)", "v(p1)", "v(p1e)", "v(vdda)"],
          [t, 1.5 + residue / 2, 1.5 - residue / 2, p1, p1e, np.full(t.size, 3.3)])


def test_mdac_settle_reads_a_known_time_constant(tmp_path):
    for tau in (3e-9, 6e-9):
        settle_record(tmp_path / "settle.txt", tau, 1.0)
        result = run(["benches/mdac_settle.py"], tmp_path)
        assert result.returncode == 0, result.stdout
        figure = float(result.stdout.split("settle_ns = ")[1].split()[0])
        assert figure == pytest.approx(tau * math.log(1e3) * 1e9, rel=0.02)


def test_mdac_settle_refuses_a_residue_far_from_one_volt(tmp_path):
    settle_record(tmp_path / "settle.txt", 3e-9, -1.0)
    assert run(["benches/mdac_settle.py"], tmp_path).returncode != 0


def test_mdac_settle_refuses_a_garbled_record(tmp_path):
    (tmp_path / "settle.txt").write_text(" time v(outp)\n 0 x\n")
    assert run(["benches/mdac_settle.py"], tmp_path).returncode != 0


def sha_record(path, cm_errors, hold_errors, stop_hold=9):
    """SHA record of back-to-back conversions after one warm-up.

    cm_errors[c][h] is the output CM error of hold h of judged conversion c,
    hold_errors[c] the error of its first hold.
    """
    count = len(cm_errors) + 1
    t = np.arange(0, 200e-9 + 2e-6 * (count - 1) + 1.81e-6, 0.5e-9)
    period = np.floor((t - 0.2e-9) / 200e-9).astype(int)
    phase = (t - 0.2e-9) - period * 200e-9
    conversion, step = np.divmod(period - 1, 10)
    p2e = np.where((phase > 113e-9) & (phase < 199e-9), 3.3, 0.0)
    sin = np.where((step == 0) & (phase > 5e-9) & (phase < 108e-9), 3.3, 0.0)
    cm = np.zeros(t.size)
    diff = np.full(t.size, 0.5)
    for c, errors in enumerate(cm_errors):
        for h, error in enumerate(errors):
            cm[(conversion == c + 1) & (step == h)] = error
        diff[(conversion == c + 1) & (step == 0)] = 0.95 + hold_errors[c]
    diff[(conversion == 0) & (step == 0)] = 0.95
    cut = t.size if stop_hold == 9 else np.nonzero((conversion == count - 1) & (step == stop_hold))[0][0]
    vcm = np.full(t.size, 1.5)
    columns = [t, 1.5 + cm + diff / 2, 1.5 + cm - diff / 2, np.full(t.size, 1.975),
               np.full(t.size, 1.025), vcm, p2e, sin, np.full(t.size, 3.3)]
    write(path, ["v(soutp)", "v(soutn)", "v(inp)", "v(inn)", "v(vcm)", "v(p2e)", "v(sin)", "v(vdda)"],
          [column[:cut] for column in columns])


def sha_points(path, levels):
    path.write_text("".join(f"point {level}\n" for level in levels))


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_sha_cm_reads_the_worst_hold_in_either_order(tmp_path):
    quiet = [0.001] * 9
    loud = [0.001] * 9
    loud[5] = -0.024
    for cm_errors in ([quiet, loud, quiet], [loud, quiet, quiet], [quiet, quiet, loud]):
        sha_record(tmp_path / "sha_cm.txt", cm_errors, [0.0002, 0.0004, 0.0001])
        sha_points(tmp_path / "points.txt", [0.5, 2.5, 0.5])
        result = run(["benches/sha_cm.py"], tmp_path)
        assert result.returncode == 0, result.stdout
        values = figures(result.stdout)
        assert values["vocm_err_mv"] == pytest.approx(24.0, abs=0.01)
        assert values["hold_err_mv"] == pytest.approx(0.4, abs=0.01)


def test_sha_cm_tells_a_positive_error_from_half_its_size(tmp_path):
    errors = [[0.006] * 9, [-0.003] * 9]
    sha_record(tmp_path / "sha_cm.txt", errors, [0.0, 0.0])
    sha_points(tmp_path / "points.txt", [1.0, 1.05])
    result = run(["benches/sha_cm.py"], tmp_path)
    assert result.returncode == 0, result.stdout
    assert figures(result.stdout)["vocm_err_mv"] == pytest.approx(6.0, abs=0.01)
    assert "at 1.000 V, hold 0" in result.stdout


def test_sha_cm_names_the_input_sign_of_the_worst_conversion(tmp_path):
    small = [0.005] * 9
    large = [0.005] * 9
    large[0] = -0.012
    for errors, worst in (([small, large], "-0.985"), ([large, small], "+0.985")):
        sha_record(tmp_path / "sha_cm.txt", errors, [0.0, 0.0])
        (tmp_path / "points.txt").write_text("point 2.0 0.985\npoint 2.0 -0.985\n")
        result = run(["benches/sha_cm.py"], tmp_path)
        assert result.returncode == 0, result.stdout
        assert figures(result.stdout)["vocm_err_mv"] == pytest.approx(12.0, abs=0.01)
        assert f"at 2.000 V, {worst} V input, hold 0" in result.stdout


def test_sha_cm_refuses_a_record_cut_short(tmp_path):
    sha_record(tmp_path / "sha_cm.txt", [[0.001] * 9] * 2, [0.0, 0.0], stop_hold=6)
    sha_points(tmp_path / "points.txt", [1.0, 1.05])
    assert run(["benches/sha_cm.py"], tmp_path).returncode != 0


def test_sha_cm_refuses_levels_that_do_not_match_the_conversions(tmp_path):
    sha_record(tmp_path / "sha_cm.txt", [[0.001] * 9] * 2, [0.0, 0.0])
    sha_points(tmp_path / "points.txt", [1.0, 1.05, 1.1])
    assert run(["benches/sha_cm.py"], tmp_path).returncode != 0
    (tmp_path / "points.txt").write_text("point 1.0\npoint one\n")
    assert run(["benches/sha_cm.py"], tmp_path).returncode != 0
    (tmp_path / "points.txt").write_text("point 1.0 0.985\npoint 1.05 minus\n")
    assert run(["benches/sha_cm.py"], tmp_path).returncode != 0


def test_sha_cm_refuses_a_garbled_record(tmp_path):
    sha_points(tmp_path / "points.txt", [1.0])
    (tmp_path / "sha_cm.txt").write_text(" time v(soutp)\n 0 1.5\n 1e-9 nan\n")
    assert run(["benches/sha_cm.py"], tmp_path).returncode != 0


def test_adc_dc_levels_sit_mid_code_and_reach_the_ends_of_the_swing():
    sys.path.insert(0, str(ROOT))
    from measure.codes import ideal_code

    line = next(text for text in (ROOT / "benches" / "adc_dc.sp").read_text().splitlines()
                if text.startswith(".param l1="))
    levels = [float(field.split("=")[1]) for field in line.split()[1:]]
    print("adc_dc levels", levels, [ideal_code(level) for level in levels])
    assert len(levels) == 4
    lsb = 1 / 256
    for level in levels:
        code = ideal_code(level)
        assert ideal_code(level - 0.45 * lsb) == code == ideal_code(level + 0.45 * lsb)
    assert ideal_code(levels[0]) >= 509 and ideal_code(levels[1]) <= 2


def sha_hold_records(folder, held_error, settled_error, stop_hold=1):
    """The SHA hold bench's two records: one warm-up and one judged conversion each."""
    sha_record(folder / "sha_hold.txt", [[0.001] * 9], [held_error], stop_hold)
    sha_record(folder / "sha_hold_long.txt", [[0.001] * 9], [settled_error], stop_hold)


def test_sha_hold_reads_the_distance_from_the_settled_hold(tmp_path):
    for held, settled, expected in ((0.0007, 0.0002, 0.5), (0.0002, 0.0007, 0.5), (-0.0011, 0.0, 1.1)):
        sha_hold_records(tmp_path, held, settled)
        result = run(["benches/sha_hold.py"], tmp_path)
        assert result.returncode == 0, result.stdout
        assert figures(result.stdout)["hold_err_mv"] == pytest.approx(expected, abs=0.005)


def test_sha_hold_refuses_a_record_without_the_judged_hold(tmp_path):
    sha_hold_records(tmp_path, 0.0, 0.0, stop_hold=0)
    assert run(["benches/sha_hold.py"], tmp_path).returncode != 0


def test_sha_hold_refuses_a_missing_long_hold(tmp_path):
    sha_hold_records(tmp_path, 0.0, 0.0)
    (tmp_path / "sha_hold_long.txt").unlink()
    assert run(["benches/sha_hold.py"], tmp_path).returncode != 0


def gain_record(path, gain, first=0.24, second=-0.24, offset=0.0003):
    """MDAC record: samples where p2e falls at 199 and 399 ns, residues read at 299 and 499 ns."""
    t = np.arange(0, 520e-9, 0.1e-9)
    p2e = np.where(((t > 101e-9) & (t < 199e-9)) | ((t > 301e-9) & (t < 399e-9)), 3.3, 0.0)
    p1e = np.where(((t > 201e-9) & (t < 299e-9)) | ((t > 401e-9) & (t < 499e-9)), 3.3, 0.0)
    vin = np.where(t < 250e-9, first, second)
    residue = np.zeros(t.size)
    residue[(t > 200e-9) & (t < 300e-9)] = gain * first + offset
    residue[(t > 400e-9) & (t < 500e-9)] = gain * second + offset
    write(path, ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(p1e)", "v(p2e)", "v(vdda)"],
          [t, 1.5 + residue / 2, 1.5 - residue / 2, 1.5 + vin / 2, 1.5 - vin / 2, p1e, p2e, np.full(t.size, 3.3)])


def test_mdac_gain_reads_a_known_gain_error_of_either_sign(tmp_path):
    for gain, error in ((1.998, 0.1), (2.001, 0.05), (-2.0, 200.0)):
        gain_record(tmp_path / "gain.txt", gain)
        result = run(["benches/mdac_gain.py"], tmp_path)
        assert result.returncode == 0, result.stdout
        values = figures(result.stdout)
        assert values["gain"] == pytest.approx(gain, abs=1e-5)
        assert values["gain_err_pct"] == pytest.approx(error, abs=1e-3)


def test_mdac_gain_refuses_equal_samples(tmp_path):
    gain_record(tmp_path / "gain.txt", 2.0, first=0.24, second=0.24)
    assert run(["benches/mdac_gain.py"], tmp_path).returncode != 0


def test_mdac_gain_refuses_a_record_with_one_residue(tmp_path):
    gain_record(tmp_path / "gain.txt", 2.0)
    lines = (tmp_path / "gain.txt").read_text().splitlines()
    (tmp_path / "gain.txt").write_text("\n".join(lines[:4000]) + "\n")
    assert run(["benches/mdac_gain.py"], tmp_path).returncode != 0
