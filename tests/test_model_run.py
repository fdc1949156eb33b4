"""Tests of the real-number model: both simulators, the ideal loop, a fine-step reference"""
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_sim as ms  # noqa: E402
from etf_reference import F0, etf_tau, stepped_demodulation  # noqa: E402

T_TICK = 1 / (32 * F0)


def ideal_mu(etf_deg):
    """mu* = D0 / (D0 - D1) of the steady-state EMF (fine steps), references theta0 = 14
    and theta1 = 9 ticks, CH1 high for 16 ticks."""
    d0, d1 = stepped_demodulation(etf_deg, steps=4096)
    return d0 / (d0 - d1)


def reference_loop(etf_deg, gm, delay, vos, ires, cint, periods, substeps=256):
    """The loop in fine steps, independent of the model's closed form: bits r_k and the
    integrator's differential extremes at tick ends, ideal op-amp."""
    tau = etf_tau(etf_deg)
    xh = 0.5 / F0 / tau
    ah = math.exp(-xh)
    zh = (1 - ah) / (1 + ah)
    y0 = (-1 + ah + (1 + zh) * xh * ah) / (1 + ah)
    sp = min(max(1 + (y0 - 1) / (1 + zh), 0), xh)
    ypk = max(1 - (1 + zh) * sp * math.exp(-sp) + (y0 - 1) * math.exp(-sp), -y0)
    gain = 200e-6 / ypk
    dt = T_TICK / substeps
    decay = math.exp(-dt / tau)
    lag = round(delay / dt)
    history = [0.0] * (lag + 1)
    x1 = x2 = vd = 0.0
    bits, ref, lo, hi = [], 0, 0.0, 0.0
    total_ticks = 34 + 32 * periods
    for n in range(total_ticks):
        tick = 0 if n < 2 else (n - 2) % 32
        running = n >= 34
        heat = 1.0 if tick < 16 else -1.0
        if running and tick == 31:
            decision = 1 if vd > 0 else 0
        theta = 9 if ref else 14
        chop = -1.0 if (tick - theta) % 32 < 16 else 1.0
        for _ in range(substeps):
            x2 = heat + ((x2 - heat) + (x1 - heat) * dt / tau) * decay
            x1 = heat + (x1 - heat) * decay
            history.append(gain * x2)
            emf = history[-1 - lag]
            if running:
                vd += (chop * gm * (emf + vos) + ires) * dt / cint
        history = history[-(lag + 1):]
        if running:
            lo, hi = min(lo, vd), max(hi, vd)
            if tick == 31:
                bits.append(ref)
                ref = decision
    return bits, lo, hi


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return ms.build(str(tmp_path_factory.mktemp("icarus")), "icarus")


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return ms.build(str(tmp_path_factory.mktemp("verilator")), "verilator")


def run(cmd, plusargs, tmp_path):
    return ms.run(cmd, plusargs, str(tmp_path / "run.log"))


def test_ideal_mu_icarus(icarus, tmp_path):
    print("ideal parameters, etf -43.8 deg, 2048 periods: mu against mu* of the EMF")
    fig = ms.run_figures(run(icarus, ["+etf_deg=-43.8", "+periods=2048"], tmp_path))
    assert fig["mu"] == pytest.approx(ideal_mu(-43.8), abs=2 / 2048)
    assert fig["mu"] == pytest.approx(0.4124, abs=0.001)


def test_both_simulators_agree_with_noise(icarus, verilator, tmp_path):
    print("same plusargs, with noise: the same bits in Icarus and Verilator")
    args = ["+etf_deg=-60", "+gm_us=1089", "+phase_deg=-0.84", "+noise_nv=400", "+seed=7",
            "+periods=256", "+bits=256"]
    a = run(icarus, args, tmp_path)
    b = run(verilator, args, tmp_path)
    assert ms.bits(a) == ms.bits(b)
    assert ms.run_figures(a)["vop_max"] == pytest.approx(ms.run_figures(b)["vop_max"], abs=1e-5)


def test_ideal_mu_verilator_ends_of_range(verilator, tmp_path):
    for etf_deg in (-60.0, -20.0):
        fig = ms.run_figures(run(verilator, [f"+etf_deg={etf_deg}", "+periods=4096"], tmp_path))
        assert fig["mu"] == pytest.approx(ideal_mu(etf_deg), abs=2 / 4096)


def test_fine_step_reference(icarus, tmp_path):
    print("1 mV chopped offset, 5 nA unchopped, 0.84 deg lag: bits and swing against fine steps")
    gm, phase, vos, ires, cint = 1.0e-3, -0.84, 1.0e-3, 5e-9, 24e-12
    args = ["+etf_deg=-43.8", f"+gm_us={gm * 1e6}", f"+phase_deg={phase}", f"+vos_mv={vos * 1e3}",
            f"+ires_na={ires * 1e9}", f"+cint_pf={cint * 1e12}", "+vout_min=-5", "+vout_max=5",
            "+vcm=0.6", "+periods=64", "+bits=64"]
    text = run(icarus, args, tmp_path)
    bits, lo, hi = reference_loop(-43.8, gm, -phase / 360 / F0, vos, ires, cint, 64)
    fig = ms.run_figures(text)
    assert ms.bits(text) == bits
    assert 2 * (fig["vop_max"] - 0.6) == pytest.approx(hi, abs=5e-3)
    assert 2 * (fig["vop_min"] - 0.6) == pytest.approx(lo, abs=5e-3)
    assert 2 * (0.6 - fig["von_min"]) == pytest.approx(hi, abs=5e-3)


def test_cint_halved_doubles_swing(icarus, tmp_path):
    base = ["+etf_deg=-43.8", "+vos_mv=1", "+vout_min=-5", "+vout_max=5", "+periods=64"]
    full = ms.run_figures(run(icarus, base + ["+cint_pf=24"], tmp_path))
    half = ms.run_figures(run(icarus, base + ["+cint_pf=12"], tmp_path))
    assert half["vop_max"] - half["vop_min"] == pytest.approx(2 * (full["vop_max"] - full["vop_min"]), rel=0.02)


def test_bad_parameter_stops_the_run(icarus, tmp_path):
    with pytest.raises(ms.ModelError):
        run(icarus, ["+phase_deg=5", "+periods=4"], tmp_path)
    with pytest.raises(ms.ModelError):
        run(icarus, ["+vcm=2", "+periods=4"], tmp_path)
