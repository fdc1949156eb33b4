"""Tests of the geometries, model_swing, model_res and the state comparison of model_agree"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_agree as ma  # noqa: E402
import model_curves as mc  # noqa: E402
import model_params as mp  # noqa: E402
import model_sim as ms  # noqa: E402
import model_swing as mw  # noqa: E402
import pdsm_meas as pm  # noqa: E402

FULL = ms.FULL_SCALE


# geometries
def test_reference_pairs_on_the_grid():
    print("long pair -67.5 / -11.25 deg, short pair -33.75 / 0 deg")
    assert (pm.LONG.phi0_deg, pm.LONG.phi1_deg, pm.LONG.span_deg) == (-67.5, -11.25, 56.25)
    assert (pm.SHORT.phi0_deg, pm.SHORT.phi1_deg, pm.SHORT.span_deg) == (-33.75, 0.0, 33.75)
    # at least 3.75 deg to spare beyond each end of the short line
    assert pm.SHORT.etf_cold_deg - pm.SHORT.phi0_deg >= 3.75
    assert pm.SHORT.phi1_deg - pm.SHORT.etf_hot_deg >= 3.75


def test_err_deg_takes_the_pair_span():
    assert pm.err_deg(0.5, 0.49) == pytest.approx(0.5625)
    assert pm.err_deg(0.5, 0.49, pm.SHORT.span_deg) == pytest.approx(0.3375)
    assert pm.err_deg(0.49, 0.5, pm.SHORT.span_deg) == pytest.approx(-0.3375)


def test_short_reading_temperature_line():
    print("short: -30 deg is -40 C and -10 deg is 125 C")
    cold = round(FULL * (-30.0 + 33.75) / 33.75)
    hot = round(FULL * (-10.0 + 33.75) / 33.75)
    assert ms.reading_temperature(cold, pm.SHORT) == pytest.approx(-40.0, abs=1e-6)
    assert ms.reading_temperature(hot, pm.SHORT) == pytest.approx(125.0, abs=1e-6)
    # the same reading means another temperature in the long geometry
    assert ms.reading_temperature(cold, pm.LONG) != pytest.approx(-40.0, abs=1.0)
    with pytest.raises(ms.ModelError):
        ms.reading_temperature(FULL + 1, pm.SHORT)


def test_short_resolution_known():
    # 1 mdeg is 8.25 mK in the short geometry, twice the long one's 4.125
    step = round(FULL * 1e-3 / 33.75)
    base = FULL // 2
    values = [base + step, base - step] * 8
    expected = 8.25 * (step * 33.75 / FULL / 1e-3) * (16 / 15) ** 0.5
    assert ms.resolution_mk(values, pm.SHORT) == pytest.approx(expected, rel=1e-6)
    assert ms.resolution_mk(values, pm.SHORT) == pytest.approx(8.52, abs=0.01)


def test_bandwidth_scaling():
    print("sinc2 of 2^17 at 42 kHz: noise bandwidth 0.1068 Hz; 10 mK in it is 12.24 mK in 0.16 Hz")
    assert ms.FILTER_BANDWIDTH_HZ == pytest.approx(0.10681, rel=1e-4)
    assert ms.in_bandwidth(10.0) == pytest.approx(12.239, abs=1e-3)
    assert ms.in_bandwidth(10.0, ms.FILTER_BANDWIDTH_HZ) == pytest.approx(10.0)
    for bad in (float("nan"), -1.0):
        with pytest.raises(ms.ModelError):
            ms.in_bandwidth(bad)


def test_etf_phase_of_each_geometry(monkeypatch):
    monkeypatch.setenv("SIGNOFF_ETF_DEG", "-43.8")
    monkeypatch.setenv("SIGNOFF_ETF_SHORT_DEG", "-21.9")
    assert mp.etf_phase(pm.LONG) == -43.8
    assert mp.etf_phase(pm.SHORT) == -21.9
    monkeypatch.setenv("SIGNOFF_ETF_SHORT_DEG", "-43.8")
    with pytest.raises(mp.BenchError):
        mp.etf_phase(pm.SHORT)
    monkeypatch.setenv("SIGNOFF_ETF_SHORT_DEG", "minus ten")
    with pytest.raises(mp.BenchError):
        mp.etf_phase(pm.SHORT)
    monkeypatch.delenv("SIGNOFF_ETF_SHORT_DEG")
    with pytest.raises(mp.BenchError):
        mp.etf_phase(pm.SHORT)


def test_geometry_plusargs():
    assert mp.geometry_plusargs(pm.LONG, -60.0) == ["+etf_short=0", "+etf_deg=-60", "+etf_vpp_uv=400"]
    assert mp.geometry_plusargs(pm.SHORT, -21.9) == ["+etf_short=1", "+etf_deg=-21.9", "+etf_vpp_uv=1000"]
    assert mp.geometry_plusargs(pm.SHORT, -21.9, 330e-6)[2] == "+etf_vpp_uv=330"


# model_swing
def test_worst_case_each_sign_worse_in_turn():
    print("worst case: the smaller margin wins whichever sign or build holds it")
    margins = {"long_pos_conversion": 0.30, "long_neg_conversion": 0.18, "long_neg_toggles": 0.21}
    assert mw.worst_case(margins) == ("long_neg_conversion", 0.18)
    margins = {"long_pos_conversion": 0.18, "long_neg_conversion": 0.30, "long_pos_toggles": 0.21}
    assert mw.worst_case(margins) == ("long_pos_conversion", 0.18)
    margins = {"long_pos_conversion": 0.30, "long_neg_toggles": 0.15, "long_neg_conversion": 0.20}
    assert mw.worst_case(margins) == ("long_neg_toggles", 0.15)
    with pytest.raises(ms.ModelError):
        mw.worst_case({})


# strobe states
def test_states_parsed_in_order_and_garbled_fail():
    text = "run: x\nstate 0 = 0.001\nstate 1 = -0.002\nperiods = 2\n"
    assert ms.states(text, 2) == [0.001, -0.002]
    with pytest.raises(ms.ModelError):
        ms.states(text, 3)
    with pytest.raises(ms.ModelError):
        ms.states("state 1 = 0.1\nstate 0 = 0.2\n", 2)
    with pytest.raises(ms.ModelError):
        ms.states("state 0 = high\n", 1)
    with pytest.raises(ms.ModelError):
        ms.states("state 0 = nan\n", 1)


def test_state_error_known():
    print("state error: a model 10 % large reads 10 %; an offset of 1 mV on 10 mV rms reads 10 %")
    tran = [0.01, -0.02, 0.015, -0.005]
    assert ma.state_error_pct([1.1 * x for x in tran], tran) == pytest.approx(10.0)
    assert ma.state_error_pct([0.5 * x for x in tran], tran) == pytest.approx(50.0)
    assert ma.state_error_pct(tran, tran) == 0.0
    ten_mv = [0.01, -0.01] * 8
    assert ma.state_error_pct([x + 0.001 for x in ten_mv], ten_mv) == pytest.approx(10.0)
    # the transistors' rms is the scale: swapped arguments read differently
    assert ma.state_error_pct(tran, [1.1 * x for x in tran]) == pytest.approx(100 / 11)


def test_state_error_garbled_fails():
    with pytest.raises(ma.AgreeError):
        ma.state_error_pct([0.1, 0.2], [0.1])
    with pytest.raises(ma.AgreeError):
        ma.state_error_pct([0.1], [0.0])
    with pytest.raises(ma.AgreeError):
        ma.state_error_pct([float("nan")], [0.1])
    with pytest.raises(ma.AgreeError):
        ma.state_error_pct([], [])


def clock_record(vdd=1.2, edges=(1.0e-6, 3.0e-6, 5.0e-6)):
    """A state ramp of 1 V/us and a clock with 2 ns rising edges at the given times."""
    t = np.arange(0, 6.0e-6, 1e-9)
    clk = np.zeros_like(t)
    for edge in edges:
        clk += vdd * np.clip((t - edge) / 2e-9, 0, 1) * (t < edge + 0.5e-6)
    vop = 0.6 + 0.5e6 * t
    von = 0.6 - 0.5e6 * t
    return t, vop, von, clk


def test_strobe_states_known():
    t, vop, von, clk = clock_record()
    states = ma.strobe_states(t, vop, von, clk, 1.2, 3)
    # vop - von = 1e6 t, read 5 ns before each edge's middle (1 ns after its start)
    assert states == pytest.approx([1.0 - 0.004, 3.0 - 0.004, 5.0 - 0.004], abs=1e-6)
    assert ma.strobe_states(t, vop, von, clk, 1.2, 2) == pytest.approx(states[:2])


def test_strobe_states_sign_and_missing_edges():
    t, vop, von, clk = clock_record()
    assert ma.strobe_states(t, von, vop, clk, 1.2, 1)[0] == pytest.approx(-0.996, abs=1e-6)
    with pytest.raises(ma.AgreeError):
        ma.strobe_states(t, vop, von, clk, 1.2, 4)
    with pytest.raises(ma.AgreeError):
        ma.strobe_states(t, vop, von, 0 * clk, 1.2, 1)


DECK = """model_agree transistors
.include cells.spice
.save v(bs)
.control
tran 20n 1m 0 1u
linearize v(bs)
wrdata pdsm_tran.dat v(bs)
.endc
.end
"""


def test_state_record_written_before_linearize():
    lines = ma.with_state_record(DECK).splitlines()
    assert lines.index(".save v(cmpclk) v(xetf.nz)") < lines.index(".control")
    record = lines.index(f"wrdata {ma.STATE_RECORD} v(xtop.vop) v(xtop.von) v(cmpclk) v(xetf.nz)")
    assert lines.index(".control") < record < lines.index("linearize v(bs)")
    with pytest.raises(ma.AgreeError):
        ma.with_state_record(DECK.replace("linearize v(bs)\n", ""))
    with pytest.raises(ma.AgreeError):
        ma.with_state_record(DECK.replace(".control\n", ""))


def test_geometry_deck_sets_the_short_pair_last():
    assert ma.geometry_deck(DECK, pm.LONG) == DECK
    lines = ma.geometry_deck(DECK, pm.SHORT).splitlines()
    line = ".param etf_deg={etf_short_deg} etf_vpp=0.001 theta0=11 theta1=8"
    assert lines.index(line) == lines.index(".control") - 1
    with pytest.raises(ma.AgreeError):
        ma.geometry_deck(DECK.replace(".control\n", ""), pm.SHORT)


def record_text(rows):
    return "".join(f"{t} {a} {t} {b} {t} {c} {t} {n}\n" for t, a, b, c, n in rows)


def test_state_record_keeps_the_last_of_a_repeated_time(tmp_path):
    path = tmp_path / "state.dat"
    rows = [(k * 1e-9, 0.6 + k * 1e-3, 0.6 - k * 1e-3, 0.0, k * 1e-6) for k in range(12)]
    rows.insert(5, (4e-9, 0.5, 0.7, 0.0, 0.0))
    path.write_text(record_text(rows))
    t, (vop, von, clk, noise) = ma.read_state_record(str(path))
    assert len(t) == 12 and np.all(np.diff(t) > 0)
    assert vop[4] == pytest.approx(0.5) and von[4] == pytest.approx(0.7)
    assert vop[3] == pytest.approx(0.603)
    assert noise[3] == pytest.approx(3e-6) and noise[4] == 0.0


def test_state_record_garbled_fails(tmp_path):
    path = tmp_path / "state.dat"
    rows = [(k * 1e-9, 0.6, 0.6, 0.0, 0.0) for k in range(12)]
    rows[6] = (1e-9, 0.6, 0.6, 0.0, 0.0)
    path.write_text(record_text(rows))
    with pytest.raises(ma.AgreeError):
        ma.read_state_record(str(path))
    path.write_text("".join(f"{k} 0.6 {k} 0.6 {k} 0\n" for k in range(12)))
    with pytest.raises(ma.AgreeError):
        ma.read_state_record(str(path))
    path.write_text("".join(f"{k} 0.6 {k} 0.6 {k} 0 {k + 1} 0\n" for k in range(12)))
    with pytest.raises(ma.AgreeError):
        ma.read_state_record(str(path))
    with pytest.raises(ma.AgreeError):
        ma.read_state_record(str(tmp_path / "none.dat"))


# the demodulation lag
def test_lag_of_mu_inverts_the_delayed_mu_star():
    print("lag: mu* of -43.8 deg with the EMF 0.43 deg late is found at 0.43 deg")
    for geometry, etf_deg in ((pm.LONG, -43.8), (pm.SHORT, -21.9)):
        for lag in (0.0, 0.43, 1.2):
            mu = mc.ideal_mu(etf_deg, geometry, lag)
            assert mc.lag_of_mu(mu, etf_deg, geometry) == pytest.approx(lag, abs=1e-6)
    # a later EMF reads as a lower mean
    assert mc.ideal_mu(-43.8, pm.LONG, 0.5) < mc.ideal_mu(-43.8, pm.LONG, 0.0)
    assert mc.ideal_mu(-43.8, pm.LONG, 0.5) == pytest.approx(mc.ideal_mu(-44.3), abs=2e-4)


def test_lag_of_mu_outside_fails():
    with pytest.raises(ms.ModelError):
        mc.lag_of_mu(mc.ideal_mu(-43.8) + 0.01, -43.8)
    with pytest.raises(ms.ModelError):
        mc.lag_of_mu(0.2, -43.8)
    with pytest.raises(ms.ModelError):
        mc.lag_of_mu(float("nan"), -43.8)


def test_step_and_balance():
    print("steps +34 and -50 mV a period balance at mu 34/84")
    assert mp.step_per_period([0.010, 0.044, 0.078]) == pytest.approx(0.034)
    assert mp.step_per_period([0.078, 0.044, 0.010]) == pytest.approx(-0.034)
    assert mp.balance_mu(0.034, -0.050) == pytest.approx(34 / 84)
    assert mp.balance_mu(-0.034, 0.050) == pytest.approx(34 / 84)
    assert mp.balance_mu(0.050, -0.034) == pytest.approx(50 / 84)
    with pytest.raises(mp.BenchError):
        mp.balance_mu(0.034, 0.050)
    with pytest.raises(mp.BenchError):
        mp.step_per_period([0.01])
    with pytest.raises(mp.BenchError):
        mp.step_per_period([0.01, float("nan")])


def test_stimulus_check_of_each_geometry():
    long_fig = {"phase_deg": -43.82, "mu_star": 0.4116}
    ma.check_stimulus(long_fig, pm.LONG, -43.8)
    short_fig = {"phase_deg": -21.92, "mu_star": mc.ideal_mu(-21.9, pm.SHORT)}
    ma.check_stimulus(short_fig, pm.SHORT, -21.9)
    # the long run read as the short geometry fails, and the short one as the long
    with pytest.raises(ma.AgreeError):
        ma.check_stimulus(long_fig, pm.SHORT, -21.9)
    with pytest.raises(ma.AgreeError):
        ma.check_stimulus(short_fig, pm.LONG, -21.9)
    with pytest.raises(ma.AgreeError):
        ma.check_stimulus({"phase_deg": -43.2, "mu_star": 0.4116}, pm.LONG, -43.8)
