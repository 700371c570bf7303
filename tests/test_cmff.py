"""Known-answer tests of the CM feed-forward reading and its post script."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.cmff import hold_error_mv, read_sweep, worst
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
ICM = np.linspace(0.5, 2.5, 21)


def test_a_miss_relative_to_the_null_over_the_hold_transconductance():
    # 10 uA more than at 1.5 V into 0.87 * 0.5 mS is 23.0 mV
    miss = np.where(ICM > 2.0, 12.0, 2.0)
    error = hold_error_mv(ICM, miss, np.full(ICM.size, 0.5), 0.87)
    assert error[-1] == pytest.approx(10.0 / (0.87 * 0.5), rel=1e-9)
    assert error[10] == pytest.approx(0.0, abs=1e-12)
    assert error[0] == pytest.approx(0.0, abs=1e-12)


def test_the_null_is_taken_at_1_5_volts_not_at_an_end():
    miss = 4.0 * (ICM - 1.5) + 7.0
    error = hold_error_mv(ICM, miss, np.full(ICM.size, 1.0), 0.87)
    assert error[0] == pytest.approx(-4.0 / 0.87, rel=1e-9)
    assert error[-1] == pytest.approx(4.0 / 0.87, rel=1e-9)


def test_a_larger_transconductance_halves_the_error():
    miss = np.where(ICM < 1.0, -6.0, 0.0)
    low = hold_error_mv(ICM, miss, np.full(ICM.size, 0.6), 0.87)
    high = hold_error_mv(ICM, miss, np.full(ICM.size, 1.2), 0.87)
    assert low[0] == pytest.approx(2 * high[0], rel=1e-9)
    assert low[0] < 0


def test_worst_keeps_the_sign_and_picks_in_either_order():
    assert worst([3.0, -8.0, 5.0]) == -8.0
    assert worst([5.0, -8.0, 3.0][::-1]) == -8.0
    assert worst([-2.0, 9.0]) == 9.0
    assert worst([9.0, -2.0]) == 9.0
    with pytest.raises(DataError):
        worst([])


def test_bad_sweeps_are_refused():
    with pytest.raises(DataError):
        hold_error_mv(ICM[::-1], np.zeros(ICM.size), np.ones(ICM.size), 0.87)
    with pytest.raises(DataError):
        hold_error_mv(ICM[12:], np.zeros(9), np.ones(9), 0.87)
    with pytest.raises(DataError):
        hold_error_mv(ICM, np.zeros(ICM.size), np.zeros(ICM.size), 0.87)
    with pytest.raises(DataError):
        hold_error_mv(ICM, np.zeros(5), np.ones(ICM.size), 0.87)
    with pytest.raises(DataError):
        hold_error_mv(ICM, np.zeros(ICM.size), np.ones(ICM.size), 0.0)


def test_a_smaller_sense_divider_raises_the_error():
    miss = np.where(ICM > 2.0, 5.0, 0.0)
    full = hold_error_mv(ICM, miss, np.full(ICM.size, 1.0), 1.0)
    half = hold_error_mv(ICM, miss, np.full(ICM.size, 1.0), 0.5)
    assert half[-1] == pytest.approx(2 * full[-1], rel=1e-9)
    assert full[-1] == pytest.approx(5.0, rel=1e-9)


def write_sweep(path, lines):
    path.write_text("".join(lines))


def test_read_sweep_sorts_by_input_cm_and_refuses_garbled_lines(tmp_path):
    sweep = tmp_path / "cm_dc.txt"
    write_sweep(sweep, ["divider 0.8\n", "sweep 2.5 1 3 0.5\n", "sweep 0.5 2 1 0.5\n", "sweep 1.5 0 2 0.5\n"])
    table = read_sweep(sweep)
    assert table["divider"] == 0.8
    assert list(table["icm"]) == [0.5, 1.5, 2.5]
    assert list(table["miss_ua"]) == [1.0, 2.0, 3.0]
    write_sweep(sweep, ["sweep 2.5 1 3 0.5\n", "sweep 0.5 2 1 0.5\n", "sweep 1.5 0 2 0.5\n"])
    with pytest.raises(DataError):
        read_sweep(sweep)
    write_sweep(sweep, ["divider 0.8\n", "sweep 2.5 1 3 0.5\n", "sweep 0.5 2 1\n", "sweep 1.5 0 2 0.5\n"])
    with pytest.raises(DataError):
        read_sweep(sweep)
    write_sweep(sweep, ["divider 0.8\n", "sweep 2.5 1 3 0.5\n", "sweep 0.5 2 x 0.5\n", "sweep 1.5 0 2 0.5\n"])
    with pytest.raises(DataError):
        read_sweep(sweep)
    with pytest.raises(DataError):
        read_sweep(tmp_path / "missing.txt")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/ota_cm_dc.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_script_prints_the_worst_error(tmp_path):
    lines = ["divider 0.87\n"] + [f"sweep {cm:.2f} 0 {(8.7 if cm > 2.2 else 0.0):.2f} 1.0\n" for cm in ICM]
    write_sweep(tmp_path / "cm_dc.txt", lines)
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    figure = float(result.stdout.split("cm_error_mv = ")[1].split()[0])
    assert figure == pytest.approx(10.0, rel=1e-3)


def test_post_script_fails_without_a_record(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_step_gain_reads_a_known_gain_and_refuses_a_flat_or_inverted_step():
    from measure.cmff import step_gain_db
    assert step_gain_db(1e-6, 0.01, -1e-6, -0.01) == pytest.approx(80.0, abs=1e-9)
    assert step_gain_db(-1e-6, -0.01, 1e-6, 0.01) == pytest.approx(80.0, abs=1e-9)
    assert step_gain_db(2e-6, 0.01, -2e-6, -0.01) == pytest.approx(80.0 - 6.0206, abs=1e-3)
    with pytest.raises(DataError):
        step_gain_db(1e-6, 0.01, 1e-6, -0.01)
    with pytest.raises(DataError):
        step_gain_db(1e-6, -0.01, -1e-6, 0.01)
