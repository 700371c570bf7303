"""The cell-check record's judge on known, failing and garbled logs."""
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from cell_checks import judge, netlists, table_rows  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000
t_rise              =  6.65e-10 targ=  2.1e-07 trig=  2.1e-07
errors = 0
select_overlap_ns = 0.12
pd_ok = 1
"""


def test_judge_reads_the_echoed_figures_only():
    figures, failures = judge(LOG, 0)
    assert figures == {"errors": "0", "select_overlap_ns": "0.12", "pd_ok": "1"}
    assert failures == []


def test_judge_fails_a_count_a_flag_an_error_line_and_an_exit_status():
    for text, code in ((LOG.replace("errors = 0", "errors = 2"), 0), (LOG.replace("pd_ok = 1", "pd_ok = 0"), 0),
                       (LOG + "error: a delay measure found no edge\n", 0), (LOG, 1)):
        _, failures = judge(text, code)
        assert len(failures) == 1, failures


def test_judge_fails_a_missing_log_and_a_garbled_figure():
    assert judge(None, 0)[1]
    assert judge("nothing here\n", 0)[1]
    assert judge(LOG.replace("0.12", "nan0.1x"), 0)[1]
    assert judge(LOG.replace("0.12", "nan"), 0)[1]


HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MET = "| MDAC residue within 1 mV | at most 70 | 33.1 | ns | ss_hot | 33.1 | 33.1 | met on the schematic |\n"
MISSED = "| MDAC residue within 1 mV | at most 70 | 81.2 | ns | ss_hot | 81.2 | 81.2 | missed on the schematic |\n"
STRETCH = "| SHA output CM within 10 mV | at most 10 | 21.759 | mV | ss_hot vicm=2.0 | 3.6 | 21.759 | missed on the schematic (stretch) |\n"


def test_table_rows_fail_a_missed_row_and_list_a_missed_stretch_row_apart():
    assert table_rows(HEADER + MET) == ([], [])
    assert table_rows(HEADER) == ([], [])
    for text in (HEADER + MISSED + STRETCH, HEADER + STRETCH + MISSED):
        failed, stretch = table_rows(text)
        assert len(failed) == 1 and "81.2 ns" in failed[0]
        assert len(stretch) == 1 and "21.759 mV" in stretch[0]
    failed, _ = table_rows(HEADER + MET.replace("met on the schematic", "failed: the run crashed"))
    assert len(failed) == 1


def test_table_rows_fail_a_missing_header_and_a_garbled_row():
    assert table_rows("")[0]
    assert table_rows(MET)[0]
    assert table_rows(HEADER + "| only | three | cells |\n")[0]


def test_the_record_names_the_drawn_blocks_that_the_configuration_gives(tmp_path):
    config = tmp_path / "adc.toml"
    config.write_text('[[cell]]\nname = "ota"\nlayout = "build/gds/ota.gds"\n')
    assert "extracted" in netlists(config) and "``ota``" in netlists(config)
    config.write_text('[[cell]]\nname = "ota"\nlayout = ""\n\n[[cell]]\nname = "comp"\nlayout = "x.gds"\n')
    assert "(``comp``)" in netlists(config)
    config.write_text('[[cell]]\nname = "ota"\nlayout = ""\n')
    assert netlists(config) == "on the schematic"


def test_a_garbled_or_missing_configuration_fails(tmp_path):
    config = tmp_path / "adc.toml"
    config.write_text('[[cell]\nname = "ota"\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        netlists(config)
    with pytest.raises(OSError):
        netlists(tmp_path / "none.toml")
