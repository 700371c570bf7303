"""Known-answer tests of the bench run times."""
import os

import pytest

from measure.runtimes import bench_times, run_seconds
from measure.wrdata import DataError


def make_run(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_totals_and_longest_in_both_orders(tmp_path):
    make_run(tmp_path / "sha_cm" / "tt_vicm_0.5", "run", 1000, 120)
    make_run(tmp_path / "sha_cm" / "tt_vicm_1.5", "run", 1000, 60)
    make_run(tmp_path / "adc_dc" / "tt_vicm_0.5", "run", 1000, 30)
    make_run(tmp_path / "adc_dc" / "tt_vicm_1.5", "run", 1000, 90)
    make_run(tmp_path / "agree" / "tt", "command", 1000, 300)
    # a post script's log is not a run
    make_run(tmp_path / "adc_dc" / "tt_vicm_1.5", "post", 1000, 500)
    times = bench_times(tmp_path)
    assert times["sha_cm"] == (2, pytest.approx(180), pytest.approx(120))
    assert times["adc_dc"] == (2, pytest.approx(120), pytest.approx(90))
    assert times["agree"] == (1, pytest.approx(300), pytest.approx(300))


def test_missing_or_backward_logs_fail(tmp_path):
    folder = tmp_path / "wake" / "tt"
    make_run(folder, "run", 1000, 10)
    (folder / "run.log").unlink()
    with pytest.raises(DataError):
        run_seconds(folder / "run.log.cmd")
    make_run(folder, "run", 1000, -5)
    with pytest.raises(DataError):
        bench_times(tmp_path)
    with pytest.raises(DataError):
        bench_times(tmp_path / "missing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(DataError):
        bench_times(tmp_path / "empty")
