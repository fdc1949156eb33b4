"""Tests of benches/model_params.py"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_params as mp  # noqa: E402

VDD = 1.2


# offset and residual of the gm-stage
def test_chopped_offset_known():
    print("gm 1 mS, vos +100 uV chopped, ires +2 nA unchopped")
    gm, vos, ires = 1e-3, 100e-6, 2e-9
    i0 = gm * vos + ires
    i1 = -gm * vos + ires
    got = mp.chopped_offset(i0, i1, i0 + gm * 1e-3)
    assert got[0] == pytest.approx(gm, rel=1e-9)
    assert got[1] == pytest.approx(vos, rel=1e-9)
    assert got[2] == pytest.approx(ires, rel=1e-9)


def test_chopped_offset_swapped_states_flip_vos_only():
    gm, vos, ires = 1e-3, 100e-6, 2e-9
    i0, i1 = gm * vos + ires, -gm * vos + ires
    _, vos_swapped, ires_swapped = mp.chopped_offset(i1, i0, i1 + gm * 1e-3)
    assert vos_swapped == pytest.approx(-vos, rel=1e-9)
    assert ires_swapped == pytest.approx(ires, rel=1e-9)


def test_chopped_offset_needs_positive_gm():
    with pytest.raises(mp.BenchError):
        mp.chopped_offset(1e-9, 0.0, 1e-9)
    with pytest.raises(mp.BenchError):
        mp.chopped_offset(1e-9, 0.0, -1e-6)


# output limits
def test_output_limits_pick_both_ends_in_either_order():
    print("limits 0.03 / 1.18 from either polarity")
    assert mp.output_limits(0.03, 1.15, 1.18, 0.05, 0.6) == (0.03, 1.18)
    assert mp.output_limits(0.05, 1.18, 1.15, 0.03, 0.6) == (0.03, 1.18)


def test_output_limits_fail_when_not_driven_apart():
    with pytest.raises(mp.BenchError):
        mp.output_limits(0.61, 0.62, 0.63, 0.59, 0.6)
    with pytest.raises(mp.BenchError):
        # polarities swapped: the bench's sign is wrong
        mp.output_limits(1.15, 0.03, 0.05, 1.18, 0.6)
    with pytest.raises(mp.BenchError):
        mp.output_limits(0.03, 1.15, 0.05, 1.18, 0.6)


# comparator
def clocked(levels, decide, vdd=VDD, period=1e-6, dt=10e-9):
    """Clock rising at 0.5 us + k us; input levels[k] at edge k; q from decide(level)
    from 20 ns after the edge until the next."""
    n = len(levels)
    t = np.arange(0, n * period + 0.5e-6, dt)
    phase = (t - 0.5e-6) / period
    k = np.floor(phase).astype(int)
    clk = np.where((phase - k < 0.5) & (k >= 0), vdd, 0.0)
    vin = np.array([levels[min(max(j, 0), n - 1)] for j in k])
    q = np.zeros_like(t)
    for j in range(n):
        after = (t >= 0.5e-6 + j * period + 20e-9)
        q[after] = vdd if decide(levels[j]) else 0.0
    return t, clk, q, vin


def test_trip_point_known():
    print("ramp -2..+2 mV in 0.1 mV, comparator offset +0.43 mV")
    levels = [(k - 20) * 0.1e-3 for k in range(41)]
    t, clk, q, vin = clocked(levels, lambda v: v > 0.43e-3)
    pairs = mp.decisions(t, clk, q, vin, VDD)
    assert len(pairs) >= 40
    assert mp.trip_point(pairs) == pytest.approx(0.45e-3, abs=1e-9)


def test_trip_point_sign():
    levels = [(k - 20) * 0.1e-3 for k in range(41)]
    t, clk, q, vin = clocked(levels, lambda v: v > -0.43e-3)
    assert mp.trip_point(mp.decisions(t, clk, q, vin, VDD)) == pytest.approx(-0.45e-3, abs=1e-9)


def test_trip_point_fails_on_bad_decisions():
    with pytest.raises(mp.BenchError):
        mp.trip_point([(-1e-3, False), (0.0, True), (1e-3, False)])
    with pytest.raises(mp.BenchError):
        mp.trip_point([(-1e-3, False), (1e-3, False)])
    with pytest.raises(mp.BenchError):
        mp.trip_point([])


def test_decisions_fail_without_clock_or_on_midlevel_q():
    levels = [(k - 20) * 0.1e-3 for k in range(41)]
    t, clk, q, vin = clocked(levels, lambda v: v > 0)
    with pytest.raises(mp.BenchError):
        mp.decisions(t, np.zeros_like(t), q, vin, VDD)
    with pytest.raises(mp.BenchError):
        mp.decisions(t, clk, np.full_like(t, VDD / 2), vin, VDD)


# figures and environment
def test_figures_missing_or_garbled_fail():
    assert mp.figures("gm_us = 1089.5\nphase_deg = -0.84\n", ["gm_us", "phase_deg"]) == \
        {"gm_us": 1089.5, "phase_deg": -0.84}
    with pytest.raises(mp.BenchError):
        mp.figures("gm_us = 1089.5\n", ["gm_us", "phase_deg"])
    with pytest.raises(mp.BenchError):
        mp.figures("gm_us = 10x9\n", ["gm_us"])


def test_environment_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(mp.BenchError):
        mp.environment()
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_ETF_DEG", "nokit")
    with pytest.raises(mp.BenchError):
        mp.environment()


def test_prepare_needs_every_cell(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("".join(f".subckt {c} a b\n.ends {c}\n" for c in mp.CELLS[:-1]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(mp.BenchError):
        mp.prepare(str(tmp_path))
    netlist.write_text("".join(f".subckt {c} a b\n.ends {c}\n" for c in mp.CELLS))
    mp.prepare(str(tmp_path))
    assert ".subckt pdsm_comp" in (tmp_path / "cells.spice").read_text()


def test_write_parameters_round_trip(tmp_path, capsys):
    mp.write_parameters(str(tmp_path), {"gm_us": 1088.8, "phase_deg": -0.84})
    assert (tmp_path / "model.params").read_text() == "+gm_us=1088.8\n+phase_deg=-0.84\n"
    assert "gm_us = 1088.8" in capsys.readouterr().out


# C_int from the integrator's slope, on an ideal integrator of known capacitors
STAND_INS = """\
.param vdd=1.2
.lib {models}/cornerMOSlv.lib mos_tt
.subckt pdsm_bias vdd vss ib_gm ib_int vcmi
Rg ib_gm vss 100k
Ri ib_int vss 100k
Rv vcmi vss 100k
Rng ng vss 1Meg
Rpg pg vss 1Meg
Rnc ncas vss 1Meg
Rnd nd2 vss 1Meg
Rns ns vss 1Meg
Rrc nrc vss 1Meg
.ends pdsm_bias
.subckt pdsm_integ vdd vss vgp vgn vop von int_rst ib
Ep ep 0 vgn vgp 1e4
En en 0 vgp vgn 1e4
Vcm cmo 0 0.6
Rop ep xop 1k
Ron en xon 1k
Eop vop cmo xop 0 1
Eon von cmo xon 0 1
Cp {side_p} {cp}
Cn {side_n} {cn}
Sout xop xon int_rst vss reset
Sin vgp vgn int_rst vss reset
.model reset sw vt=0.6 ron=10 roff=1e12
.ends pdsm_integ
.subckt pdsm_ch2 vdd vss ap an bp bn ch2
Ra ap bp 1k
Rb an bn 1k
.ends pdsm_ch2
.subckt pdsm_comp vdd vss inp inn clk q
Rq q vss 1Meg
.ends pdsm_comp
"""


def run_cint(tmp_path, cp, cn, sides=("vgp vop", "vgn von"), names=("cint_pf", "slope_pos", "slope_neg")):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    stand_ins = STAND_INS.format(models=models, cp=cp, cn=cn, side_p=sides[0], side_n=sides[1])
    (tmp_path / "cells.spice").write_text(stand_ins)
    (tmp_path / ".spiceinit").write_text(mp.spiceinit())
    text = mp.ngspice(str(tmp_path), "cint", mp.CINT.format(cint_current=mp.CINT_CURRENT), {"vcm_vg": 0.6})
    return text, mp.figures(text, list(names))


def test_cint_of_equal_sides(tmp_path):
    print("C_int deck on 64 pF a side, ideal op-amp")
    text, got = run_cint(tmp_path, "64p", "64p")
    assert mp.integrator_capacitance(text) == got["cint_pf"]
    assert got["cint_pf"] == pytest.approx(64.0, rel=2e-3)
    assert got["slope_pos"] < 0 < got["slope_neg"]


def test_cint_of_unequal_sides_is_their_series_mean(tmp_path):
    print("C_int deck on 40 and 60 pF, then 60 and 40 pF")
    for cp, cn in (("40p", "60p"), ("60p", "40p")):
        _, got = run_cint(tmp_path, cp, cn)
        assert got["cint_pf"] == pytest.approx(48.0, rel=2e-3)


def test_cint_with_crossed_capacitors_is_negative(tmp_path):
    print("C_int deck with each capacitor on the other side's output: positive feedback")
    text, _ = run_cint(tmp_path, "64p", "64p", sides=("vgp von", "vgn vop"))
    with pytest.raises(mp.BenchError):
        mp.integrator_capacitance(text)


def test_cint_garbled_output_fails():
    with pytest.raises(mp.BenchError):
        mp.integrator_capacitance("cint_pf = nan\n")
    with pytest.raises(mp.BenchError):
        mp.integrator_capacitance("slope_pos = -3e4\n")


def test_cint_without_output_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / ".spiceinit").write_text(mp.spiceinit())
    with pytest.raises(mp.BenchError):
        mp.ngspice(str(tmp_path), "cint", mp.CINT.format(cint_current=mp.CINT_CURRENT), {"vcm_vg": 0.6})
