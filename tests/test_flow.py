"""Tests of the flow's readback"""

import json

import pytest

from galpilot import flow

SETUP_PATH = """\
Startpoint: rst_n (input port clocked by clk)
Endpoint: calen$_DFFE_PN0P_ (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
  12.0000   12.0000 ^ input external delay
   0.0038   12.0038 ^ rst_n (in)
            12.4198   data arrival time
-------------------------------------------------------------
            39.8279   data required time
           -12.4198   data arrival time
-------------------------------------------------------------
            27.4081   slack (MET)

Startpoint: code_in[1] (input port clocked by clk)
Endpoint: code[1] (output port clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
            27.8000   data required time
           -12.1629   data arrival time
-------------------------------------------------------------
            15.6371   slack (MET)

"""

HOLD_PATH = """\
Startpoint: rst_n (input port clocked by clk)
Endpoint: cmp_sync[1]$_DFF_PN0_ (removal check against rising-edge clock clk)
Path Group: asynchronous
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
             0.2829   data required time
           -12.1000   data arrival time
-------------------------------------------------------------
            11.8171   slack (MET)

Startpoint: count[3]$_DFFE_PN0P_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: count[3]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
   0.2000    0.3739   clock uncertainty
  -0.0220    0.3354   library hold time
             0.3354   data required time
-------------------------------------------------------------
             0.3354   data required time
            -0.4209   data arrival time
-------------------------------------------------------------
             0.0855   slack (MET)

"""

ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 144,
    "detailedroute__route__drc_errors__iter:3": 0,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__route__wirelength": 5329,
}

DRC_REPORT = """\
violation type: Short
	srcs: net:_101_ net:_102_
	bbox = ( 20.1, 30.2 ) - ( 20.5, 30.4 ) on Layer Metal2
violation type: Metal3.MinStep
	srcs: net:_103_
	bbox = ( 41.0, 12.6 ) - ( 41.2, 12.8 ) on Layer Metal3
"""


def test_worst_slacks_of_a_corner():
    print("reading a setup and a hold report of two groups each")
    setup, hold = flow.worst_slacks(SETUP_PATH + HOLD_PATH)
    assert setup == pytest.approx(15.6371, abs=1e-4)
    assert hold == pytest.approx(0.0855, abs=1e-4)


@pytest.mark.parametrize("text", [SETUP_PATH + HOLD_PATH, HOLD_PATH + SETUP_PATH])
def test_worst_is_found_in_either_order(text):
    setup, hold = flow.worst_slacks(text)
    assert (setup, hold) == (pytest.approx(15.6371), pytest.approx(0.0855))


@pytest.mark.parametrize("first, second", [("27.4081", "15.6371"), ("15.6371", "27.4081")])
def test_worst_of_two_groups_in_either_order(first, second):
    text = SETUP_PATH.replace("27.4081   slack", "FIRST   slack").replace("15.6371   slack", "SECOND   slack")
    text = text.replace("FIRST", first).replace("SECOND", second)
    setup, _ = flow.worst_slacks(text + HOLD_PATH)
    assert setup == pytest.approx(15.6371)


def test_violated_slack_keeps_its_sign():
    text = HOLD_PATH.replace("0.0855   slack (MET)", "-0.0312   slack (VIOLATED)")
    _, hold = flow.worst_slacks(SETUP_PATH + text)
    assert hold == pytest.approx(-0.0312, abs=1e-4)


@pytest.mark.parametrize("text, words", [
    ("", "no setup path"),
    (SETUP_PATH, "no hold path"),
    (HOLD_PATH, "no setup path"),
    ("No paths found.\n", "no setup path"),
    (SETUP_PATH + HOLD_PATH.replace("0.0855   slack", "0.08x5   slack"), "unread slack"),
    (SETUP_PATH + HOLD_PATH.replace("0.0855   slack", "nan   slack"), "not a finite number"),
    (SETUP_PATH + HOLD_PATH.replace("0.0855   slack", "inf   slack"), "not a finite number"),
    (SETUP_PATH.replace("15.6371   slack", "1000000000000000019884624838656.0000   slack") + HOLD_PATH,
     "unconstrained"),
    (SETUP_PATH.replace("Path Type: max\n", "") + HOLD_PATH, "without a path type"),
])
def test_garbled_timing_report_fails(text, words):
    with pytest.raises(flow.FlowError, match=words):
        flow.worst_slacks(text)


def test_clean_route_has_no_violation():
    print("reading the metrics and the empty DRC report of a clean route")
    assert flow.route_violations(json.dumps(ROUTE_METRICS), "") == 0


def test_violations_are_counted():
    metrics = dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": 2})
    assert flow.route_violations(json.dumps(metrics), DRC_REPORT) == 2


@pytest.mark.parametrize("metrics_text, report, words", [
    (json.dumps(ROUTE_METRICS), DRC_REPORT, "lists 2"),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 144}), "", "no detailedroute__route__drc_errors"),
    (json.dumps(dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": -1})), "", "not a count"),
    (json.dumps(dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": 0.5})), "", "not a count"),
    (json.dumps(dict(ROUTE_METRICS, **{"detailedroute__route__drc_errors": "0"})), "", "not a count"),
    (json.dumps([0]), "", "no detailedroute__route__drc_errors"),
    ('{"detailedroute__route__drc_errors": 0', "", "unread route metrics"),
    ("", "", "unread route metrics"),
])
def test_garbled_route_result_fails(metrics_text, report, words):
    with pytest.raises(flow.FlowError, match=words):
        flow.route_violations(metrics_text, report)


def test_design_summary_reads_the_final_metrics():
    metrics = {
        "finish__design__die__area": 7744,
        "finish__design__core__area": 5205.51,
        "finish__design__instance__count__stdcell": 255,
        "finish__design__instance__area__stdcell": 3796.2,
        "finish__design__instance__count__class:sequential_cell": 31,
    }
    text = flow.design_summary(json.dumps(metrics))
    assert text == "die 7744 um2, core 5206 um2, 255 cells of 3796 um2, 31 flip-flops"
    del metrics["finish__design__instance__count__class:sequential_cell"]
    with pytest.raises(flow.FlowError, match="unread final metrics"):
        flow.design_summary(json.dumps(metrics))


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_text(tmp_path / "5_2_route.json")
