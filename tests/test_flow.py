"""Tests of the flow bench's report readers (flow/flow.py)"""
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow  # noqa: E402

LYRDB_HEAD = "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <items>\n"
LYRDB_TAIL = " </items>\n</report-database>\n"
ITEM = "  <item>\n   <category>'M1.b'</category>\n   <values><value>edge-pair: (0,0;1,0)</value></values>\n  </item>\n"


def write_flow(tmp_path, setup=12.5, hold=0.25, drc=0, antenna=0, klayout_items=0,
               corners=("slow", "fast")):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna}))
    (reports / "6_drc.lyrdb").write_text(LYRDB_HEAD + ITEM * klayout_items + LYRDB_TAIL)
    (reports / "6_finish.rpt").write_text("".join(f"Corner: {corner}\n   1.00   slack (MET)\n"
                                                  for corner in corners))
    return str(logs), str(reports)


def test_known_answer(tmp_path):
    result = flow.figures(*write_flow(tmp_path, setup=700.125, hold=0.3125))
    assert result["setup_slack_ns"] == 700.125
    assert result["hold_slack_ns"] == 0.3125
    assert result["violations"] == 0


def test_setup_and_hold_not_swapped(tmp_path):
    result = flow.figures(*write_flow(tmp_path, setup=-1.5, hold=2.0))
    assert result["setup_slack_ns"] == -1.5
    assert result["hold_slack_ns"] == 2.0


def test_violations_add_up(tmp_path):
    result = flow.figures(*write_flow(tmp_path, drc=3, antenna=2, klayout_items=4))
    assert (result["route_drc"], result["antenna_nets"], result["klayout_drc"]) == (3, 2, 4)
    assert result["violations"] == 9


def test_klayout_items_counted_once(tmp_path):
    _, reports = write_flow(tmp_path, klayout_items=1)
    assert flow.read_drc_count(os.path.join(reports, "6_drc.lyrdb")) == 1


def test_missing_metrics_file_fails(tmp_path):
    logs, reports = write_flow(tmp_path)
    os.remove(os.path.join(logs, "6_report.json"))
    with pytest.raises(flow.FlowError):
        flow.figures(logs, reports)


def test_missing_key_fails(tmp_path):
    logs, reports = write_flow(tmp_path)
    with open(os.path.join(logs, "5_2_route.json"), "w") as handle:
        json.dump({"detailedroute__route__drc_errors": 0}, handle)
    with pytest.raises(flow.FlowError):
        flow.figures(logs, reports)


@pytest.mark.parametrize("value", ["N/A", None, float("nan"), True, [1.0]])
def test_garbled_value_fails(tmp_path, value):
    logs, reports = write_flow(tmp_path)
    with open(os.path.join(logs, "6_report.json"), "w") as handle:
        json.dump({"finish__timing__setup__ws": value, "finish__timing__hold__ws": 0.2}, handle)
    with pytest.raises(flow.FlowError):
        flow.figures(logs, reports)


def test_garbled_json_fails(tmp_path):
    logs, reports = write_flow(tmp_path)
    with open(os.path.join(logs, "6_report.json"), "w") as handle:
        handle.write("{\"finish__timing__setup__ws\": 1.0,")
    with pytest.raises(flow.FlowError):
        flow.figures(logs, reports)


def test_cut_drc_report_fails(tmp_path):
    logs, reports = write_flow(tmp_path, klayout_items=2)
    path = os.path.join(reports, "6_drc.lyrdb")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        flow.figures(logs, reports)


def test_missing_drc_report_fails(tmp_path):
    logs, reports = write_flow(tmp_path)
    os.remove(os.path.join(reports, "6_drc.lyrdb"))
    with pytest.raises(flow.FlowError):
        flow.figures(logs, reports)


def test_one_corner_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(*write_flow(tmp_path, corners=("slow",)))
