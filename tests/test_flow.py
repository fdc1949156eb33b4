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


LIBERTY = """library (mini) {
  /* cells of the tests: flip-flops, a latch, a buffer and an inverter */
  cell (dff_r) {
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (Q_N) { direction : output; function : "IQN"; }
    pin (D) { direction : input; }
    pin (CLK) { direction : input; clock : true; }
    ff (IQ,IQN) { clear : "RESET_B'"; next_state : "D"; }
  }
  cell (latch_h) {
    pin (Q) { direction : output; function : "IQ"; }
    pin (D) { direction : input; }
    latch (IQ,IQN) { enable : "GATE"; data_in : "D"; }
  }
  cell (buf_1) {
    pin (X) { direction : output; function : "A"; }
    pin (A) { direction : input; }
  }
  cell (inv_1) {
    pin (Y) { direction : output; function : "!A"; }
    pin (A) { direction : input; }
  }
}
"""

NETLIST_HEAD = """// routed netlist
module top (clk, d, drive, ch1);
 input clk;
 input d;
 output drive;
 output ch1;
 wire n1;
 wire \\u.q ;
"""


def flop_count(tmp_path, body, ports=("drive", "ch1"), head=NETLIST_HEAD):
    (tmp_path / "mini.lib").write_text(LIBERTY)
    (tmp_path / "top.v").write_text(head + body + "endmodule\n")
    return flow.flop_outputs(str(tmp_path / "top.v"), str(tmp_path / "mini.lib"), top="top",
                             ports=list(ports))


FLOP_ON_CH1 = " dff_r f2 (.CLK(clk), .D(d), .Q(ch1), .Q_N());\n"


def test_flop_on_each_port_counts(tmp_path):
    body = " dff_r \\u.f1$_DFF_  (.CLK(clk),\n    .D(d),\n    .Q(drive),\n    .Q_N());\n" + FLOP_ON_CH1
    count, drivers = flop_count(tmp_path, body)
    assert count == 2
    assert drivers["drive"] == ("dff_r", "u.f1$_DFF_", "Q", True)


def test_inverted_flop_output_counts(tmp_path):
    count, drivers = flop_count(tmp_path, " dff_r f1 (.CLK(clk), .D(d), .Q(), .Q_N(drive));\n" + FLOP_ON_CH1)
    assert count == 2
    assert drivers["drive"][2] == "Q_N"


def test_buffer_between_does_not_count(tmp_path):
    body = (" dff_r f1 (.CLK(clk), .D(d), .Q(n1), .Q_N());\n buf_1 b1 (.A(n1), .X(drive));\n"
            + FLOP_ON_CH1)
    count, drivers = flop_count(tmp_path, body)
    assert count == 1
    assert drivers["drive"] == ("buf_1", "b1", "X", False)
    assert drivers["ch1"][3]


def test_gate_between_does_not_count_in_either_port(tmp_path):
    body = (" dff_r f1 (.CLK(clk), .D(d), .Q(\\u.q ), .Q_N());\n inv_1 i1 (.A(\\u.q ), .Y(ch1));\n"
            " dff_r f2 (.CLK(clk), .D(d), .Q(drive), .Q_N());\n")
    count, drivers = flop_count(tmp_path, body)
    assert count == 1
    assert not drivers["ch1"][3] and drivers["drive"][3]


def test_latch_does_not_count(tmp_path):
    count, _ = flop_count(tmp_path, " latch_h l1 (.D(d), .Q(drive));\n" + FLOP_ON_CH1)
    assert count == 1


def test_assign_joins_the_same_net(tmp_path):
    body = " dff_r f1 (.CLK(clk), .D(d), .Q(n1), .Q_N());\n assign drive = n1;\n" + FLOP_ON_CH1
    count, _ = flop_count(tmp_path, body)
    assert count == 2


def test_missing_port_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flop_count(tmp_path, FLOP_ON_CH1 + " dff_r f1 (.CLK(clk), .D(d), .Q(drive), .Q_N());\n",
                   ports=("drive", "ch1", "cmp_clk"))


def test_undriven_port_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flop_count(tmp_path, FLOP_ON_CH1)


def test_two_drivers_fail(tmp_path):
    body = (FLOP_ON_CH1 + " dff_r f1 (.CLK(clk), .D(d), .Q(drive), .Q_N());\n"
            " buf_1 b1 (.A(d), .X(drive));\n")
    with pytest.raises(flow.FlowError):
        flop_count(tmp_path, body)


def test_unknown_cell_fails(tmp_path):
    body = FLOP_ON_CH1 + " sdff_x f1 (.CLK(clk), .D(d), .Q(drive));\n"
    with pytest.raises(flow.FlowError):
        flop_count(tmp_path, body)


def test_cut_netlist_fails(tmp_path):
    (tmp_path / "mini.lib").write_text(LIBERTY)
    (tmp_path / "top.v").write_text(NETLIST_HEAD + FLOP_ON_CH1)
    with pytest.raises(flow.FlowError):
        flow.flop_outputs(str(tmp_path / "top.v"), str(tmp_path / "mini.lib"), top="top",
                          ports=["ch1"])


def test_garbled_statement_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flop_count(tmp_path, FLOP_ON_CH1 + " dff_r f1 .CLK(clk), .Q(drive);\n")


def test_cut_liberty_fails(tmp_path):
    (tmp_path / "mini.lib").write_text(LIBERTY[: len(LIBERTY) // 2])
    (tmp_path / "top.v").write_text(NETLIST_HEAD + FLOP_ON_CH1 + "endmodule\n")
    with pytest.raises(flow.FlowError):
        flow.flop_outputs(str(tmp_path / "top.v"), str(tmp_path / "mini.lib"), top="top",
                          ports=["ch1"])


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "mini.lib").write_text(LIBERTY)
    with pytest.raises(flow.FlowError):
        flow.flop_outputs(str(tmp_path / "none.v"), str(tmp_path / "mini.lib"), top="top",
                          ports=["ch1"])
