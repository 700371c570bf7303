"""Known-answer tests of the select margin and latch-edge kick, and of the latch_edge post script."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.timing import edge_steps, select_margins
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
T = np.linspace(0, 1e-6, 200001)
VDD = 3.3


def pulse(start, stop):
    return np.where((T >= start) & (T < stop), VDD, 0.0)


def test_select_margin_is_the_nearest_select_edge_on_either_side():
    sample = pulse(100e-9, 300e-9) + pulse(500e-9, 700e-9)
    early = pulse(150e-9, 298e-9)
    late = pulse(520e-9, 703e-9)
    margins = select_margins(T, sample, [early, late], VDD / 2)
    assert margins == pytest.approx([2e-9, 3e-9], abs=0.02e-9)
    swapped = select_margins(T, sample, [late, early], VDD / 2)
    assert swapped == pytest.approx([2e-9, 3e-9], abs=0.02e-9)


def test_select_margin_counts_a_rising_select_edge_too():
    sample = pulse(100e-9, 300e-9)
    rising = pulse(301e-9, 400e-9)
    assert select_margins(T, sample, [rising], VDD / 2) == pytest.approx([1e-9], abs=0.02e-9)


def test_select_margin_fails_without_selects_or_sampling_edges():
    sample = pulse(100e-9, 300e-9)
    with pytest.raises(DataError):
        select_margins(T, sample, [np.zeros_like(T)], VDD / 2)
    with pytest.raises(DataError):
        select_margins(T, np.zeros_like(T), [sample], VDD / 2)
    with pytest.raises(DataError):
        select_margins(T, sample, [], VDD / 2)


def kick_record(step, gate_edge, recovery=None):
    """A CM that steps by `step` at 100 ns, and a gate that leaves VDDA at `gate_edge`."""
    value = 1.5 + np.where(T >= 100e-9, step, 0.0)
    if recovery is not None:
        value = value - np.where(T >= recovery, step, 0.0)
    gate = np.where(T >= gate_edge, 0.0, VDD)
    return value, gate


def test_edge_step_reads_the_step_with_its_sign():
    for step in (-2e-3, 1e-3):
        value, gate = kick_record(step, 101e-9)
        steps = edge_steps(T, value, gate, [100e-9 - 0.05e-9], 0.1e-9, 0.002 * VDD)
        assert steps == pytest.approx([step], rel=1e-3)


def test_edge_step_ignores_what_follows_the_gate_edge():
    value, gate = kick_record(1e-3, 101e-9)
    value = value + np.where(T >= 101.5e-9, 5e-3, 0.0)
    steps = edge_steps(T, value, gate, [100e-9 - 0.05e-9], 0.1e-9, 0.002 * VDD)
    assert steps == pytest.approx([1e-3], rel=1e-3)


def test_edge_step_keeps_the_largest_excursion_of_a_kick_that_recovers():
    value, gate = kick_record(-3e-3, 102e-9, recovery=100.5e-9)
    steps = edge_steps(T, value, gate, [100e-9 - 0.05e-9], 0.1e-9, 0.002 * VDD)
    assert steps == pytest.approx([-3e-3], rel=1e-3)


def test_edge_step_fails_when_the_gate_never_moves_or_the_edge_is_off_the_record():
    value, gate = kick_record(1e-3, 2e-6)
    with pytest.raises(DataError):
        edge_steps(T, value, gate, [100e-9], 0.1e-9, 0.002 * VDD)
    with pytest.raises(DataError):
        edge_steps(T, value, gate, [1.5e-6], 0.1e-9, 0.002 * VDD)


NAMES = ["v(soutp)", "v(soutn)", "v(clk)", "v(p1e)", "v(p2e)", "v(sms)",
         "v(selp)", "v(selz)", "v(seln)", "v(vdda)"]


def latch_record(path, select_delay, kick):
    """Eight periods of 200 ns: CLK rises at k*200 ns + 10 ns, p2e falls 1 ns later,
    p1e falls at the CLK fall + 1 ns, and selp falls select_delay after each p1e fall."""
    t = np.linspace(0, 1.9e-6, 380001)
    phase = (t - 10e-9) % 200e-9
    clk = np.where(phase < 110e-9, VDD, 0.0)
    p2e = np.where((phase > 111e-9) | (phase < 1e-9), VDD, 0.0)
    p1e = np.where((phase > 4e-9) & (phase < 111e-9), VDD, 0.0)
    selp = np.where((phase > 10e-9) & (phase < 111e-9 + select_delay), VDD, 0.0)
    sms = np.where(t > 150e-9, VDD, 0.0)
    edge_phase = (t - 10e-9) % 200e-9
    cm = 1.5 + np.where((edge_phase >= 0.2e-9) & (edge_phase < 100e-9), kick, 0.0)
    columns = [cm + 0.1, cm - 0.1, clk, p1e, p2e, sms, selp, np.zeros_like(t),
               np.zeros_like(t), np.full(t.size, VDD)]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(NAMES) + "\n")
        for row in zip(t, *columns):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/latch_edge.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure(text, name):
    return float(text.split(f"{name} = ")[1].split()[0])


def test_latch_edge_script_reads_the_known_margin_and_kick(tmp_path):
    latch_record(tmp_path / "latch_edge.txt", 2e-9, -1.5e-3)
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout
    assert figure(result.stdout, "select_margin_ns") == pytest.approx(2.0, abs=0.02)
    assert figure(result.stdout, "comp_kick_mv") == pytest.approx(1.5, abs=0.02)


def test_latch_edge_script_fails_on_a_missing_or_garbled_record(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "latch_edge.txt").write_text(" time v(soutp)\n 0 x\n")
    assert run(tmp_path).returncode != 0


def test_edge_step_ends_where_the_gate_leaves_between_coarse_timepoints():
    time = np.arange(0, 200e-9, 0.5e-9)
    ramp = np.clip((time - 101e-9) / 1e-9, 0, 1)
    value = 1.5 - 1e-3 * (time >= 100.2e-9) + 5e-3 * ramp
    gate = VDD * (1 - ramp)
    steps = edge_steps(time, value, gate, [100e-9], 0.1e-9, 0.002 * VDD)
    assert steps == pytest.approx([-1e-3], abs=0.05e-3)
