"""Model curves of the datasheet"""
import glob
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_sim as ms  # noqa: E402
import model_swing  # noqa: E402
import pdsm_meas as pm  # noqa: E402

TEMP_COLD_C = -40.0
TEMP_HOT_C = 125.0
ETF_COLD_DEG = -60.0
ETF_HOT_DEG = -20.0
TICKS = 32
THETA0_TICKS = 14
THETA1_TICKS = 9
HARMONICS = 4001


def etf_phase_deg(temp_c):
    """The bench ETF's phase at a temperature: -60 deg at -40 C to -20 deg at 125 C."""
    if not math.isfinite(temp_c):
        raise ms.ModelError(f"temperature {temp_c} is not a number")
    slope = (ETF_HOT_DEG - ETF_COLD_DEG) / (TEMP_HOT_C - TEMP_COLD_C)
    return ETF_COLD_DEG + (temp_c - TEMP_COLD_C) * slope


def demodulated(etf_deg, theta_ticks):
    """Mean over a period of the steady-state EMF of the bench ETF (two equal poles,
    square drive of amplitude 1) times a square reference that is high for 16 ticks
    from tick theta_ticks, as a sum over the odd harmonics."""
    if not -180.0 < etf_deg < 0.0:
        raise ms.ModelError(f"ETF phase {etf_deg} deg is outside (-180, 0)")
    w_tau = math.tan(math.radians(-etf_deg) / 2)
    n = np.arange(1, HARMONICS + 1, 2, dtype=float)
    magnitude = 1.0 / (1.0 + (n * w_tau) ** 2)
    angle = -2.0 * np.arctan(n * w_tau)
    shift = n * 2.0 * math.pi * theta_ticks / TICKS
    return float(np.sum(8.0 / (n * math.pi) ** 2 * magnitude * np.cos(angle + shift)))


def ideal_mu(etf_deg):
    """mu* = D0 / (D0 - D1) of the bench ETF with ideal demodulation."""
    big_d0 = demodulated(etf_deg, THETA0_TICKS)
    big_d1 = demodulated(etf_deg, THETA1_TICKS)
    if not big_d0 < 0 < big_d1:
        raise ms.ModelError(f"ETF phase {etf_deg} deg: D0 = {big_d0:.3g}, D1 = {big_d1:.3g}, no balance point")
    return big_d0 / (big_d0 - big_d1)


def model_parameters(run):
    """The plusargs of the one parameter file in a signoff sim folder, without etf_deg,
    and the bench and corner that wrote it. model_swing adds its input offset to the
    gm-stage's own, so it is taken off again here."""
    found = sorted(glob.glob(os.path.join(run, "spec", "*", "*", "model.params")))
    if len(found) != 1:
        raise ms.ModelError(f"{run}: {len(found)} parameter files, expected one")
    bench_dir, corner = os.path.split(os.path.dirname(found[0]))
    bench = os.path.basename(bench_dir)
    plusargs = []
    offset_taken = False
    for arg in ms.read_parameters(found[0]):
        name, _, value = arg.partition("=")
        if name == "+etf_deg":
            continue
        if bench == "model_swing" and name == "+vos_mv":
            arg = f"+vos_mv={float(value) - model_swing.INPUT_OFFSET_MV:.9g}"
            offset_taken = True
        plusargs.append(arg)
    if bench == "model_swing" and not offset_taken:
        raise ms.ModelError(f"{found[0]}: no vos_mv")
    return plusargs, bench, corner


def point_figures(text, periods, head):
    """The bitstream mean over the first head periods and over the whole run of a model
    run's output."""
    fig = ms.run_figures(text)
    if fig["periods"] != periods:
        raise ms.ModelError(f"the model ran {fig['periods']:.0f} periods, not {periods}")
    bits = ms.bits(text)
    if len(bits) != head:
        raise ms.ModelError(f"{len(bits)} bits printed, not {head}")
    return pm.bitstream_mean(bits), fig["mu"]


def first_valid_reading(text):
    """The first reading of a model run that the decimator flags valid."""
    for _, value, valid in ms.readings(text):
        if valid:
            return value
    raise ms.ModelError("no valid reading")


def reading_error_mk(value, temp_c):
    """Temperature that a reading decodes to, less the true temperature, in mK."""
    return 1000.0 * (ms.reading_temperature(value) - temp_c)
