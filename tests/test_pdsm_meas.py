"""Tests of benches/pdsm_meas.py"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pdsm_meas as pm  # noqa: E402

VDD = 1.2
T = pm.T_PERIOD


def square_bits(bits, t_start, dt=T / 64, vdd=VDD, edge=2e-9):
    """A bitstream waveform: level r_k in period k, with the new level arriving just
    after each boundary, as the logic's bridge gives it."""
    n = len(bits)
    t = np.arange(0, t_start + (n + 1) * T, dt)
    k = np.floor((t - t_start - edge) / T).astype(int)
    v = np.where((k >= 0) & (k < n), np.take(bits, np.clip(k, 0, n - 1)), 0) * vdd
    return t, v.astype(float)


def write_wrdata(path, t, vecs):
    cols = []
    for v in vecs:
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols))


# bitstream
def test_bitstream_reads_each_period():
    bits = [0, 1, 1, 0, 1, 0, 0, 0] * 8
    t, v = square_bits(bits, t_start=3 * T)
    got = pm.bitstream(t, v, 3 * T, VDD, n=64)
    assert list(got) == bits


def test_bitstream_mean_known_and_counts_r0():
    bits = [0] + [1] * 63
    assert pm.bitstream_mean(bits) == pytest.approx(63 / 64)
    assert pm.bitstream_mean([1] + [0] * 63) == pytest.approx(1 / 64)


def test_bitstream_shifted_start_is_another_answer():
    # a start one period late reads r_1..r_64: catches an off-by-one in the window
    bits = [1] * 8 + [0] * 57
    t, v = square_bits(bits, t_start=2 * T)
    early = pm.bitstream_mean(pm.bitstream(t, v, 2 * T, VDD, n=64))
    late = pm.bitstream_mean(pm.bitstream(t, v, 3 * T, VDD, n=64))
    assert early == pytest.approx(8 / 64)
    assert late == pytest.approx(7 / 64)


def test_bitstream_fails_when_not_covered():
    t, v = square_bits([1] * 10, t_start=0)
    with pytest.raises(pm.MeasureError):
        pm.bitstream(t, v, 0, VDD, n=64)


def test_bitstream_fails_on_mid_level_sample():
    t, v = square_bits([1] * 64, t_start=0)
    v[(t > 10.2 * T) & (t < 10.8 * T)] = VDD / 2
    with pytest.raises(pm.MeasureError):
        pm.bitstream(t, v, 0, VDD, n=64)


def test_bitstream_mean_fails_on_empty_or_garbled():
    with pytest.raises(pm.MeasureError):
        pm.bitstream_mean([])
    with pytest.raises(pm.MeasureError):
        pm.bitstream_mean([0, 1, 2])


# mu*, err_deg
def ramps(rate0, rate1, t):
    return rate0 * t, rate1 * t


def test_ideal_mu_known_answer():
    t = np.linspace(0, 1e-3, 1001)
    d0, d1 = ramps(-7.5, 55.0, t)
    assert pm.ideal_mu(t, d0, d1, 1e-4, 9e-4) == pytest.approx(7.5 / 62.5)


def test_ideal_mu_swapped_references_fail():
    # D0 positive and D1 negative: the references are swapped, no balance
    t = np.linspace(0, 1e-3, 1001)
    d0, d1 = ramps(55.0, -7.5, t)
    with pytest.raises(pm.MeasureError):
        pm.ideal_mu(t, d0, d1, 1e-4, 9e-4)


def test_ideal_mu_uses_the_window_only():
    t = np.linspace(0, 1e-3, 1001)
    d0 = np.where(t < 5e-4, 0.0, -10.0 * (t - 5e-4))
    d1 = np.where(t < 5e-4, 0.0, 30.0 * (t - 5e-4))
    assert pm.ideal_mu(t, d0, d1, 5e-4, 1e-3) == pytest.approx(0.25)
    with pytest.raises(pm.MeasureError):
        pm.ideal_mu(t, d0, d1, 5e-4, 2e-3)


def test_err_deg_sign_and_scale():
    assert pm.err_deg(0.5, 0.25) == pytest.approx(56.25 * 0.25)
    assert pm.err_deg(0.25, 0.5) == pytest.approx(-56.25 * 0.25)
    assert pm.err_deg(1 / 64, 0) == pytest.approx(0.87890625)
    with pytest.raises(pm.MeasureError):
        pm.err_deg(1.5, 0.2)


# phase
def test_fundamental_phase_lag_and_lead():
    t = np.linspace(0, 20 * T, 20001)
    # a square wave with steep, symmetric edges on the zero crossings of the sine
    ref = 0.5 + 0.5 * np.clip(200 * np.sin(2 * math.pi * pm.F_DRIVE * t), -1, 1)
    lag = np.sin(2 * math.pi * pm.F_DRIVE * t - math.radians(43.8))
    lead = np.sin(2 * math.pi * pm.F_DRIVE * t + math.radians(20.0))
    assert pm.fundamental_phase_deg(t, lag, ref, 2 * T, 16) == pytest.approx(-43.8, abs=0.02)
    assert pm.fundamental_phase_deg(t, lead, ref, 2 * T, 16) == pytest.approx(20.0, abs=0.02)


def test_fundamental_phase_fails_outside_record():
    t = np.linspace(0, 2 * T, 2001)
    x = np.sin(2 * math.pi * pm.F_DRIVE * t)
    with pytest.raises(pm.MeasureError):
        pm.fundamental_phase_deg(t, x, x, 0, 4)


# files and edges
def test_read_wrdata_round_trip(tmp_path):
    t = np.linspace(0, 1e-6, 50)
    p = tmp_path / "a.dat"
    write_wrdata(p, t, [t * 2, t * 3])
    tt, (a, b) = pm.read_wrdata(p, 2)
    assert np.allclose(a, 2 * t) and np.allclose(b, 3 * t)


def test_read_wrdata_fails_on_missing_wrong_and_garbled(tmp_path):
    with pytest.raises(pm.MeasureError):
        pm.read_wrdata(tmp_path / "none.dat", 2)
    t = np.linspace(0, 1e-6, 50)
    p = tmp_path / "a.dat"
    write_wrdata(p, t, [t, t])
    with pytest.raises(pm.MeasureError):
        pm.read_wrdata(p, 3)
    p.write_text(p.read_text().replace("e-", "x-", 3))
    with pytest.raises(pm.MeasureError):
        pm.read_wrdata(p, 2)


def test_falling_edge_finds_first_fall_not_rise():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 2) & (t < 6), 1.0, 0.0)
    assert pm.falling_edge(t, v, 0.5) == pytest.approx(6.0, abs=0.02)
    with pytest.raises(pm.MeasureError):
        pm.falling_edge(t, np.zeros_like(t), 0.5)


# whole pdsm_tran record
def test_tran_figures_known_record(tmp_path):
    # reset released at 2.5 periods; bits 1 in every fourth period; an EMF lagging the
    # drive by 43.8 deg; running integrals whose slopes give mu* = 0.25
    t = np.arange(0, 70 * T, T / 200)
    t_rel = 2.5 * T
    intrst = np.where(t < t_rel, VDD, 0.0)
    k = np.floor((t - t_rel - 2e-9) / T).astype(int)
    bs = np.where((k >= 0) & (k % 4 == 0), VDD, 0.0)
    drive = VDD * (0.5 + 0.5 * np.clip(200 * np.sin(2 * math.pi * pm.F_DRIVE * t), -1, 1))
    emf0 = 2e-4 * np.sin(2 * math.pi * pm.F_DRIVE * t - math.radians(43.8))
    d0, d1 = -1.0 * t, 3.0 * t
    p = tmp_path / "pdsm_tran.dat"
    write_wrdata(p, t, [bs, d0, d1, emf0, drive, intrst])
    fig = pm.tran_figures(p, VDD)
    assert fig["mu"] == pytest.approx(16 / 64)
    assert fig["mu_star"] == pytest.approx(0.25)
    assert fig["err_deg"] == pytest.approx(0.0, abs=1e-9)
    assert fig["phase_deg"] == pytest.approx(-43.8, abs=0.05)


def test_tran_figures_fails_without_release(tmp_path):
    t = np.arange(0, 70 * T, T / 50)
    flat = np.zeros_like(t)
    p = tmp_path / "pdsm_tran.dat"
    write_wrdata(p, t, [flat, -t, t, flat, flat, flat + VDD])
    with pytest.raises(pm.MeasureError):
        pm.tran_figures(p, VDD)


# pdsm_ch2 record
def ch2_record(bits, ch2_high_from, slopes_low, slopes_high, n_periods=70, t_rel=2.5 * T):
    """A pdsm_ch2 record: reset released at t_rel, bits r_k, ch2 high from period
    ch2_high_from on, and running integrals d0, d1 with one pair of slopes while ch2 is
    low and another while it is high."""
    t = np.arange(0, n_periods * T, T / 100)
    intrst = VDD * np.clip(0.5 + (t_rel - t) / (T / 50), 0, 1)
    k = np.floor((t - t_rel - 2e-9) / T).astype(int)
    n = len(bits)
    bs = np.where((k >= 0) & (k < n), np.take(bits, np.clip(k, 0, n - 1)), 0) * VDD
    ch2 = np.where(k >= ch2_high_from, VDD, 0.0)
    t_toggle = t_rel + ch2_high_from * T
    low = np.minimum(t, t_toggle)
    high = np.maximum(t - t_toggle, 0)
    d0 = slopes_low[0] * low + slopes_high[0] * high
    d1 = slopes_low[1] * low + slopes_high[1] * high
    return t, [bs.astype(float), d0, d1, intrst, ch2]


# first half: mu 8/32 and mu* 0.25; second half (drive inverted): mu 16/32 and mu* 0.4
HALF_BITS = [1, 0, 0, 0] * 8 + [1, 0] * 16
SLOPES_LOW = (-1.0, 3.0)      # D0 < 0 < D1, mu* = 1 / 4
SLOPES_HIGH = (2.0, -3.0)     # D0 > 0 > D1, mu* = 2 / 5


def test_ch2_figures_known_record(tmp_path):
    p = tmp_path / "pdsm_ch2.dat"
    t, vecs = ch2_record(HALF_BITS, 32, SLOPES_LOW, SLOPES_HIGH)
    write_wrdata(p, t, vecs)
    fig = pm.ch2_figures(p, VDD)
    assert fig["mu_ch2_0"] == pytest.approx(0.25)
    assert fig["mu_ch2_1"] == pytest.approx(0.5)
    assert fig["mu_star_ch2_0"] == pytest.approx(0.25)
    assert fig["mu_star_ch2_1"] == pytest.approx(0.4)
    assert fig["err_deg_ch2_0"] == pytest.approx(0.0, abs=1e-9)
    assert fig["err_deg_ch2_1"] == pytest.approx(56.25 * 0.1)
    assert fig["mu_avg"] == pytest.approx(0.375)
    assert fig["err_deg_avg"] == pytest.approx(56.25 * 0.05)


def test_ch2_figures_halves_in_both_orders(tmp_path):
    # the bits of the two halves exchanged: the figures follow their own half
    p = tmp_path / "pdsm_ch2.dat"
    t, vecs = ch2_record(HALF_BITS[32:] + HALF_BITS[:32], 32, SLOPES_LOW, SLOPES_HIGH)
    write_wrdata(p, t, vecs)
    fig = pm.ch2_figures(p, VDD)
    assert fig["mu_ch2_0"] == pytest.approx(0.5)
    assert fig["mu_ch2_1"] == pytest.approx(0.25)
    assert fig["err_deg_ch2_0"] == pytest.approx(56.25 * 0.25)
    assert fig["err_deg_ch2_1"] == pytest.approx(56.25 * -0.15)


def test_ch2_figures_swapped_states_fail(tmp_path):
    # CH2 high in the first half and low in the second
    t, (bs, d0, d1, intrst, ch2) = ch2_record(HALF_BITS, 32, SLOPES_LOW, SLOPES_HIGH)
    p = tmp_path / "pdsm_ch2.dat"
    write_wrdata(p, t, [bs, d0, d1, intrst, np.where(intrst > 0, 0.0, VDD - ch2)])
    with pytest.raises(pm.MeasureError):
        pm.ch2_figures(p, VDD)


def test_ch2_figures_toggle_one_period_late_fails(tmp_path):
    p = tmp_path / "pdsm_ch2.dat"
    t, vecs = ch2_record(HALF_BITS, 33, SLOPES_LOW, SLOPES_HIGH)
    write_wrdata(p, t, vecs)
    with pytest.raises(pm.MeasureError):
        pm.ch2_figures(p, VDD)


def test_ch2_figures_wrong_sign_fails(tmp_path):
    # the ideal integrals keep their sign after the toggle (drive not inverted)
    p = tmp_path / "pdsm_ch2.dat"
    t, vecs = ch2_record(HALF_BITS, 32, SLOPES_LOW, SLOPES_LOW)
    write_wrdata(p, t, vecs)
    with pytest.raises(pm.MeasureError):
        pm.ch2_figures(p, VDD)
    # both halves inverted
    t, vecs = ch2_record(HALF_BITS, 32, SLOPES_HIGH, SLOPES_LOW)
    write_wrdata(p, t, vecs)
    with pytest.raises(pm.MeasureError):
        pm.ch2_figures(p, VDD)


def test_ch2_figures_fails_on_missing_short_or_garbled(tmp_path):
    p = tmp_path / "pdsm_ch2.dat"
    with pytest.raises(pm.MeasureError):
        pm.ch2_figures(p, VDD)
    # 50 periods do not cover the second half
    t, vecs = ch2_record(HALF_BITS, 32, SLOPES_LOW, SLOPES_HIGH, n_periods=50)
    write_wrdata(p, t, vecs)
    with pytest.raises(pm.MeasureError):
        pm.ch2_figures(p, VDD)
    # the pdsm_tran record's six vectors
    t, vecs = ch2_record(HALF_BITS, 32, SLOPES_LOW, SLOPES_HIGH)
    write_wrdata(p, t, vecs + [vecs[0]])
    with pytest.raises(pm.MeasureError):
        pm.ch2_figures(p, VDD)
    # a mid-level CH2 sample
    ch2 = vecs[4].copy()
    ch2[(t > 42.7 * T) & (t < 43.3 * T)] = VDD / 2
    write_wrdata(p, t, vecs[:4] + [ch2])
    with pytest.raises(pm.MeasureError):
        pm.ch2_figures(p, VDD)


# figures in a log
def test_read_figures_known_and_other_lines():
    text = "bits: 0101\nmu_avg = 0.375\nerr_deg_avg = -1.25\nother = 3\nnote: x = y\n"
    got = pm.read_figures(text, ["mu_avg", "err_deg_avg"])
    assert got == {"mu_avg": 0.375, "err_deg_avg": -1.25}


def test_read_figures_fails_on_missing_twice_or_garbled():
    with pytest.raises(pm.MeasureError):
        pm.read_figures("mu_avg = 0.5\n", ["mu_avg", "err_deg_avg"])
    with pytest.raises(pm.MeasureError):
        pm.read_figures("mu_avg = 0.5\nmu_avg = 0.6\n", ["mu_avg"])
    with pytest.raises(pm.MeasureError):
        pm.read_figures("mu_avg = 0,5\n", ["mu_avg"])
    with pytest.raises(pm.MeasureError):
        pm.read_figures("mu_avg = nan\n", ["mu_avg"])
    with pytest.raises(pm.MeasureError):
        pm.read_figures("", ["mu_avg"])


def test_post_run_passes_the_environment(monkeypatch, tmp_path):
    print("post_run with a run folder and a supply")
    seen = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    pm.post_run("test", lambda run_dir, vdd: seen.append((run_dir, vdd)))
    assert seen == [(str(tmp_path), 1.08)]


@pytest.mark.parametrize("vdd", [None, "garbled"])
def test_post_run_without_a_supply_fails(monkeypatch, vdd):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(SystemExit) as exit_info:
        pm.post_run("test", lambda run_dir, supply: None)
    assert exit_info.value.code == 1


def test_post_run_measure_error_exits_1(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def fails(run_dir, vdd):
        raise pm.MeasureError("no record")

    with pytest.raises(SystemExit) as exit_info:
        pm.post_run("test", fails)
    assert exit_info.value.code == 1
