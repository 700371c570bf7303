"""The mismatch record's reader on known, missing and garbled values."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from mismatch_table import TableError, read_samples, render  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_samples_come_back_by_corner_in_sample_order(tmp_path):
    path = write(tmp_path / "values.csv", [
        "cm,tt,9.0,mV,schematic",
        "cm,tt sample 2,12.5,mV,schematic",
        "cm,tt sample 1,31.0,mV,schematic",
        "cm,ff sample 1,4.0,mV,schematic",
        "other,tt sample 1,99,mV,schematic"])
    assert read_samples(path, "cm") == {"tt": [31.0, 12.5], "ff": [4.0]}


def test_the_summary_counts_only_samples_over_the_limit(tmp_path):
    text = render({"tt": [31.0, 12.5], "ff": [4.0, 29.9]}, "cm", 30, "mV", "abc1234")
    assert "At tt the samples span 12.50 to 31.00 mV, and 1 of 2 exceed 30 mV." in text
    assert "At ff the samples span 4.00 to 29.90 mV, and 0 of 2 exceed 30 mV." in text
    assert "commit abc1234" in text


def test_a_missing_file_a_missing_row_or_a_garbled_value_fails(tmp_path):
    with pytest.raises(TableError):
        read_samples(tmp_path / "none.csv", "cm")
    with pytest.raises(TableError):
        read_samples(write(tmp_path / "a.csv", ["cm,tt,9.0,mV,schematic"]), "cm")
    with pytest.raises(TableError):
        read_samples(write(tmp_path / "b.csv", ["cm,tt sample 1,x,mV,schematic"]), "cm")
