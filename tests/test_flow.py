"""The flow script's report readers on known, missing and garbled reports."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

from run import (FlowError, annotated_pins, logic_cells, power_sentence,  # noqa: E402
                 power_totals, route_violations, worst_slack)


def path(slack, verdict):
    return f"""Startpoint: digits_up[2]$_DFF_PP0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: digits_up[3]$_DFF_PP0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

   Delay     Time   Description
-----------------------------------------------------------
            0.542   data required time
           -1.190   data arrival time
-----------------------------------------------------------
{slack:>17}   slack ({verdict})

"""


POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.1893e-05 1.2329e-06 5.1431e-10 1.3126e-05  44.2%
Clock                5.8370e-06 2.2965e-06 7.6043e-11 8.1336e-06  27.4%
----------------------------------------------------------------
Total                2.2494e-05 7.1959e-06 9.7516e-10 2.9691e-05 100.0%
                          75.8%      24.2%       0.0%
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 47,
                       "detailedroute__route__drc_errors": count})


VIOLATION = """  violation type: Short
    srcs: net12 net13
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def test_worst_slack_is_the_least_in_either_order():
    print("worst of 0.633 and 8.222, both orders")
    assert worst_slack(path("0.633", "MET") + path("8.222", "MET")) == pytest.approx(0.633)
    assert worst_slack(path("8.222", "MET") + path("0.633", "MET")) == pytest.approx(0.633)


def test_negative_slack_keeps_its_sign():
    report = path("0.155", "MET") + path("-0.042", "VIOLATED")
    assert worst_slack(report) == pytest.approx(-0.042)


@pytest.mark.parametrize("report", ["", "No paths found.\n", path("n/a", "MET"), path("0.120", "VIOLATED")],
                         ids=["empty", "no paths", "garbled", "verdict disagrees"])
def test_a_report_without_a_readable_slack_fails(report):
    with pytest.raises(FlowError):
        worst_slack(report)


def test_route_violations_from_metrics_and_report():
    assert route_violations(metrics(0), "") == 0
    assert route_violations(metrics(2), VIOLATION + VIOLATION) == 2


@pytest.mark.parametrize("text, report", [("", ""), ("{garbled", ""), (json.dumps({"other": 1}), ""),
                                          (metrics("none"), ""), (metrics(0), VIOLATION)],
                         ids=["empty", "garbled", "no count", "not a count", "disagrees"])
def test_route_violations_fail_on_a_bad_record(text, report):
    with pytest.raises(FlowError):
        route_violations(text, report)


def test_power_totals_and_sentence():
    power = power_totals(POWER)
    assert power["total"] == pytest.approx(2.9691e-05)
    assert power["leakage"] == pytest.approx(9.7516e-10)
    sentence = power_sentence(power, "by default")
    print(sentence)
    assert "29.7 uW" in sentence and "=" not in sentence


@pytest.mark.parametrize("report", ["", POWER.replace("Total   ", "Totals  "),
                                    POWER.replace("2.9691e-05", "9.9691e-05"),
                                    POWER.replace("7.1959e-06", "7.19x9e-06")],
                         ids=["empty", "no total", "terms disagree", "garbled"])
def test_power_fails_on_a_bad_report(report):
    with pytest.raises(FlowError):
        power_totals(report)


def test_annotated_pins():
    assert annotated_pins("[INFO RCX-0045] Extract 182 nets\nAnnotated 19 pin activities.\n") == 19
    with pytest.raises(FlowError):
        annotated_pins("[INFO RCX-0045] Extract 182 nets\n")


def test_logic_cells_leave_out_fill_and_taps():
    usage = {"stage": "", "cell_usage_info": [
        {"name": "sky130_fd_sc_hd__dfrtp_1", "count": 41, "area": 25.024},
        {"name": "sky130_fd_sc_hd__nand2_1", "count": 12, "area": 3.7536},
        {"name": "sky130_fd_sc_hd__fill_8", "count": 270, "area": 10.0096},
        {"name": "sky130_fd_sc_hd__tapvpwrvgnd_1", "count": 72, "area": 1.2512}]}
    count, area = logic_cells(json.dumps(usage))
    assert count == 53
    assert area == pytest.approx(41 * 25.024 + 12 * 3.7536)
    with pytest.raises(FlowError):
        logic_cells("{\"stage\": \"\"}")
    with pytest.raises(FlowError):
        logic_cells("")
