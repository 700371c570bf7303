"""Known-answer tests of the reference-pin charge measure."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.ref_charge import make_copy
from measure.refcharge import charge_summary, period_charges
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 200e-9
EDGES = np.arange(5) * PERIOD + 10e-9
T = np.linspace(0, 1e-6, 100001)
STEADY = 12.5e-6


def pin_current(charges):
    """Steady current plus one 20 ns pulse of the given charge in each period."""
    current = np.full_like(T, STEADY)
    for start, charge in zip(EDGES[:-1], charges):
        inside = (T >= start + 30e-9) & (T < start + 50e-9)
        current[inside] += charge / 20e-9
    return current


def test_switched_charge_of_each_period_without_the_steady_current():
    given = [0.19e-12, -0.5e-12, 0.0, 0.05e-12]
    charges, steady = period_charges(T, pin_current(given), EDGES)
    assert charges == pytest.approx(given, abs=2e-16)
    assert steady == pytest.approx(np.full(EDGES.size, STEADY), rel=1e-9)


def test_a_drifting_steady_current_is_taken_off_as_well():
    ramp = STEADY * (1 + T / 1e-6)
    charges, steady = period_charges(T, pin_current([0.2e-12] * 4) - STEADY + ramp, EDGES)

    # the steady current is read 2 ns early, 5 fC short over a period of this ramp
    assert charges == pytest.approx([0.205e-12] * 4, abs=2e-16)
    assert steady[-1] == pytest.approx(STEADY * (1 + (EDGES[-1] - 2e-9) / 1e-6), rel=1e-6)


def test_worst_period_is_the_largest_magnitude_in_either_order():
    assert charge_summary([0.1e-12, -0.3e-12, 0.2e-12])[0] == pytest.approx(-0.3e-12)
    assert charge_summary([0.2e-12, -0.3e-12, 0.1e-12][::-1])[0] == pytest.approx(-0.3e-12)
    assert charge_summary([0.3e-12, -0.1e-12])[0] == pytest.approx(0.3e-12)
    assert charge_summary([-0.1e-12, 0.3e-12])[0] == pytest.approx(0.3e-12)


def test_swing_is_the_range_of_the_running_sum():
    assert charge_summary([0.2, 0.2, -0.3])[1] == pytest.approx(0.4)
    assert charge_summary([0.2, -0.5, 0.2])[1] == pytest.approx(0.5)
    assert charge_summary([-0.5, 0.2, 0.2])[1] == pytest.approx(0.5)
    assert charge_summary([0.1, -0.1, 0.1, -0.1])[1] == pytest.approx(0.1)


def test_missing_or_garbled_records_fail():
    current = pin_current([0.1e-12] * 4)
    with pytest.raises(DataError):
        period_charges(T, current, EDGES[:1])
    with pytest.raises(DataError):
        period_charges(T, current, EDGES[::-1])
    with pytest.raises(DataError):
        period_charges(T[:100], current[:100], EDGES)
    with pytest.raises(DataError):
        period_charges(T, current[:-1], EDGES)
    garbled = current.copy()
    garbled[500] = np.nan
    with pytest.raises(DataError):
        period_charges(T, garbled, EDGES)
    with pytest.raises(DataError):
        charge_summary([])


def run_folder(tmp_path, deck):
    run = tmp_path / "spec" / "bench" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    (run / "cells.spice").write_text("* cells\n")
    return run


def test_the_copy_records_the_pins_around_the_first_tran(tmp_path):
    run = run_folder(tmp_path, "title\nxvcm vcm refpin volts=1.5\n.control\ntran 5n 1u\nwrdata a.txt v(x)\n.endc\n")
    make_copy(run, tmp_path / "copy", "p1e")
    lines = (tmp_path / "copy" / "run.sp").read_text().splitlines()
    at = lines.index("tran 5n 1u")
    assert lines[at - 1].startswith("save v(p1e) v(vrefp) l.xvrefp.lbond#branch @r.xvrefp.rdamp[i]")
    assert lines[at + 3].startswith("wrdata ref_charge.txt v(p1e) v(vrefp)")
    assert "@r.xvcm.rdamp[i]" in lines[at + 3]
    assert (tmp_path / "copy" / "cells.spice").exists()


def test_a_deck_without_the_stated_source_or_a_tran_fails(tmp_path):
    with pytest.raises(DataError):
        make_copy(run_folder(tmp_path / "a", "title\nvvcm vcm 0 1.5\ntran 5n 1u\n"), tmp_path / "copy", "p1e")
    with pytest.raises(DataError):
        make_copy(run_folder(tmp_path / "b", "title\nxvcm vcm refpin volts=1.5\nop\n"), tmp_path / "copy", "p1e")


def test_the_script_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, "benches/ref_charge.py", str(tmp_path / "none")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0
