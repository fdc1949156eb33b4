"""Model curves of the datasheet"""
import glob
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_sim as ms  # noqa: E402
import pdsm_meas as pm  # noqa: E402

TEMP_COLD_C = -40.0
TEMP_HOT_C = 125.0
ETF_COLD_DEG = pm.LONG.etf_cold_deg
ETF_HOT_DEG = pm.LONG.etf_hot_deg
TICKS = 32
HARMONICS = 4001
# the decode searches the ETF phase this far beyond the geometry's line, where mu* is defined
SEARCH_DEG = 2.0


def etf_phase_deg(temp_c, geometry=pm.LONG):
    """The bench ETF's phase at a temperature, on the geometry's line (long: -60 deg at
    -40 C to -20 deg at 125 C; short: -30 to -10 deg)."""
    if not math.isfinite(temp_c):
        raise ms.ModelError(f"temperature {temp_c} is not a number")
    slope = (geometry.etf_hot_deg - geometry.etf_cold_deg) / (TEMP_HOT_C - TEMP_COLD_C)
    return geometry.etf_cold_deg + (temp_c - TEMP_COLD_C) * slope


def demodulated(etf_deg, theta_ticks, lag_deg=0.0):
    """Mean over a period of the steady-state EMF of the bench ETF (two equal poles,
    square drive of amplitude 1), delayed by lag_deg of the drive period, times a square
    reference that is high for 16 ticks from tick theta_ticks, as a sum over the odd
    harmonics."""
    if not -180.0 < etf_deg < 0.0:
        raise ms.ModelError(f"ETF phase {etf_deg} deg is outside (-180, 0)")
    w_tau = math.tan(math.radians(-etf_deg) / 2)
    n = np.arange(1, HARMONICS + 1, 2, dtype=float)
    magnitude = 1.0 / (1.0 + (n * w_tau) ** 2)
    angle = -2.0 * np.arctan(n * w_tau) - n * math.radians(lag_deg)
    shift = n * 2.0 * math.pi * theta_ticks / TICKS
    return float(np.sum(8.0 / (n * math.pi) ** 2 * magnitude * np.cos(angle + shift)))


def ideal_mu(etf_deg, geometry=pm.LONG, lag_deg=0.0):
    """mu* = D0 / (D0 - D1) of the bench ETF with ideal demodulation by the geometry's
    pair, the EMF delayed by lag_deg."""
    big_d0 = demodulated(etf_deg, geometry.theta0, lag_deg)
    big_d1 = demodulated(etf_deg, geometry.theta1, lag_deg)
    if not big_d0 < 0 < big_d1:
        raise ms.ModelError(f"ETF phase {etf_deg} deg: D0 = {big_d0:.3g}, D1 = {big_d1:.3g}, no balance point")
    return big_d0 / (big_d0 - big_d1)


def bisect(function, target, low, high, steps=60):
    """The x in low..high where a monotonic function meets target, by bisection; the caller
    checks that target lies between the function's values at the ends."""
    rising = function(high) > function(low)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def phase_of_mu(mu, geometry=pm.LONG):
    """The ETF phase whose ideal mu* is mu: the decode the datasheet gives, over the
    geometry's line and 2 deg beyond each end."""
    low = geometry.etf_cold_deg - SEARCH_DEG
    high = min(geometry.etf_hot_deg + SEARCH_DEG, -1e-3)
    if not (math.isfinite(mu) and ideal_mu(low, geometry) <= mu <= ideal_mu(high, geometry)):
        raise ms.ModelError(f"mu = {mu} lies outside the {geometry.name} geometry's decode range")
    return bisect(lambda phase: ideal_mu(phase, geometry), mu, low, high)


def lag_of_mu(mu, etf_deg, geometry=pm.LONG, most_deg=2.0):
    """The delay of the EMF (deg, 0 to most_deg) at which mu* of the ETF phase is mu: the
    front end's lag as the model takes it (mu* falls as the lag grows)."""
    if not (math.isfinite(mu)
            and ideal_mu(etf_deg, geometry, most_deg) <= mu <= ideal_mu(etf_deg, geometry, 0.0)):
        raise ms.ModelError(f"mu = {mu} needs a lag outside 0 to {most_deg} deg at {etf_deg} deg")
    return bisect(lambda lag: ideal_mu(etf_deg, geometry, lag), mu, 0.0, most_deg)


def decoded_temperature(value, geometry=pm.LONG, lag_deg=0.0):
    """A reading decoded as the datasheet tells the user: mu, the ETF phase through mu*,
    the front end's typical lag (a negative phase) taken off, then the ETF line."""
    if not 0 <= value <= ms.FULL_SCALE:
        raise ms.ModelError(f"reading {value} is outside 0..{ms.FULL_SCALE}")
    return geometry.temperature(phase_of_mu(value / ms.FULL_SCALE, geometry) - lag_deg)


def model_parameters(run, corner=None):
    """The plusargs of a parameter file in a signoff sim folder, without the ETF's and the
    geometry's, and the bench and corner that wrote it; with corner given, that corner's."""
    found = sorted(glob.glob(os.path.join(run, "spec", "*", corner or "*", "model.params")))
    if len(found) != 1:
        raise ms.ModelError(f"{run}: {len(found)} parameter files for corner {corner or 'any'}, expected one")
    bench_dir, corner = os.path.split(os.path.dirname(found[0]))
    plusargs = [arg for arg in ms.read_parameters(found[0])
                if arg.partition("=")[0] not in ("+etf_deg", "+etf_short", "+etf_vpp_uv")]
    return plusargs, os.path.basename(bench_dir), corner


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


def reading_error_mk(value, temp_c, geometry=pm.LONG, lag_deg=0.0):
    """Temperature that a reading decodes to through mu* and the lag, less the true
    temperature, in mK."""
    return 1000.0 * (decoded_temperature(value, geometry, lag_deg) - temp_c)
