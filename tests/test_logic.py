"""Tests of the logic bench's log reader (benches/logic.py)"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

LOG = """logic_tb: CONV_LOG2 8, 4 conversions, etf -60.00 deg, second reset 1
logic_tb: reading 1 at period 256: 21394, valid 0, decimated 21394
logic_tb: check ch1: 0 failures
logic_tb: done, failures {failures}, unknown_outputs {unknown}
/work/main/benches/logic_tb.sv:285: $finish called at 13130215056 (1ps)
"""


def test_known_answer():
    assert logic.parse_log(LOG.format(failures=0, unknown=0)) == (0, 0)


def test_failures_and_unknowns_not_swapped():
    assert logic.parse_log(LOG.format(failures=3, unknown=17)) == (3, 17)
    assert logic.parse_log(LOG.format(failures=17, unknown=3)) == (17, 3)


def test_missing_closing_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_log(LOG.format(failures=0, unknown=0).replace("done,", "ended,"))


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_log("")


def test_garbled_count_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_log(LOG.format(failures="x", unknown=0))


def test_two_closing_lines_fail():
    text = LOG.format(failures=0, unknown=0)
    with pytest.raises(logic.BenchError):
        logic.parse_log(text + text)


def test_runtime_error_fails():
    text = "ERROR: array index out of bounds\n" + LOG.format(failures=0, unknown=0)
    with pytest.raises(logic.BenchError):
        logic.parse_log(text)


def test_verilator_error_fails():
    text = LOG.format(failures=0, unknown=0) + "%Error: logic_tb.sv:12: Assertion failed\n"
    with pytest.raises(logic.BenchError):
        logic.parse_log(text)


def test_short_geometry_reaches_the_testbench():
    run = {"name": "x", "etf_deg": -21.9, "etf_vpp_uv": 1000, "etf_short": 1, "changes": 2}
    args = logic.plusargs(run)
    assert "+etf_short=1" in args and "+etf_vpp_uv=1000" in args and "+changes=2" in args
    assert "+etf_deg=-21.9" in args
    assert "+etf_short=0" in logic.plusargs(dict(run, etf_short=0))


def test_runs_cover_both_geometries_and_a_change_in_each_simulator():
    for simulator in ("icarus", "verilator"):
        runs = [run for run in logic.RUNS if run["simulator"] == simulator]
        assert {run["etf_short"] for run in runs} == {0, 1}
        assert any(run.get("changes", 0) > 0 for run in runs)
    assert {run["conv_log2"] for run in logic.RUNS if run["simulator"] == "verilator"} == {17}
