"""Measurements of the transistor benches"""
import math
import os
import sys

import numpy as np

F_DRIVE = 42e3               # drive frequency, Hz
T_PERIOD = 1.0 / F_DRIVE     # one bitstream sample, s
PHI0_DEG = -67.5             # reference of r = 0
PHI1_DEG = -11.25            # reference of r = 1
DEG_PER_MU = PHI1_DEG - PHI0_DEG   # 56.25 deg: linear decode phi = phi0 + 56.25 * mu


class Geometry:
    """An ETF geometry: its reference pair, its bench ETF line and its EMF."""

    def __init__(self, name, theta0, theta1, etf_cold_deg, etf_hot_deg, vpp):
        self.name = name
        self.theta0, self.theta1 = theta0, theta1
        self.phi0_deg = -67.5 + (14 - theta0) * 11.25
        self.phi1_deg = -67.5 + (14 - theta1) * 11.25
        self.span_deg = self.phi1_deg - self.phi0_deg
        self.etf_cold_deg, self.etf_hot_deg = etf_cold_deg, etf_hot_deg
        self.vpp = vpp

    def temperature(self, phase_deg):
        """Temperature (C) of the bench ETF line: etf_cold_deg at -40 C, etf_hot_deg at 125 C."""
        return -40.0 + (phase_deg - self.etf_cold_deg) * 165.0 / (self.etf_hot_deg - self.etf_cold_deg)


# reference pairs on the drive's 11.25 deg grid
LONG = Geometry("long", 14, 9, -60.0, -20.0, 400e-6)
SHORT = Geometry("short", 11, 8, -30.0, -10.0, 1e-3)
GEOMETRIES = {g.name: g for g in (LONG, SHORT)}


class MeasureError(ValueError):
    """Raised wherever an input is missing, garbled or too short: never a number."""


def read_wrdata(path, nvec):
    """Time and nvec arrays of an ngspice wrdata file, checked."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if data.shape[1] != 2 * nvec:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * nvec}")
    if data.shape[0] < 10:
        raise MeasureError(f"{path}: only {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    t = data[:, 0]
    for k in range(1, nvec):
        if not np.allclose(data[:, 2 * k], t, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: time columns disagree")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return t, [data[:, 2 * k + 1] for k in range(nvec)]


def falling_edge(t, v, level):
    """Time of the first falling crossing of level (linear interpolation)."""
    above = v > level
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(idx) == 0:
        raise MeasureError("no falling edge found")
    i = idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def bitstream(t, v, t_start, vdd, n=64, period=T_PERIOD):
    """Bits r_0..r_(n-1), each read in the middle of its period."""
    times = t_start + (np.arange(n) + 0.5) * period
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("the record does not cover the bitstream window")
    vals = np.interp(times, t, v)
    lo, hi = 0.2 * vdd, 0.8 * vdd
    if np.any((vals > lo) & (vals < hi)):
        raise MeasureError("a bitstream sample is not a clean logic level")
    return (vals >= hi).astype(int)


def bitstream_mean(bits):
    """Mean of the bitstream samples (mu)."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no bitstream samples")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bitstream samples must be 0 or 1")
    return float(bits.mean())


def ideal_mu(t, d0, d1, t_start, t_end):
    """mu* = D0 / (D0 - D1) from the bench's ideal demodulation integrals d0 and d1."""
    if t_start < t[0] or t_end > t[-1] or t_end <= t_start:
        raise MeasureError("the window is outside the record")
    big_d0 = np.interp(t_end, t, d0) - np.interp(t_start, t, d0)
    big_d1 = np.interp(t_end, t, d1) - np.interp(t_start, t, d1)
    if not (big_d0 < 0 < big_d1):
        raise MeasureError(f"D0 = {big_d0:.3g}, D1 = {big_d1:.3g}: no balance point")
    return big_d0 / (big_d0 - big_d1)


def err_deg(mu, mu_star, span_deg=DEG_PER_MU):
    """The front end's phase error over the bitstream: span * (mu - mu*), where the span is
    the reference pair's (56.25 deg long, 33.75 deg short)."""
    for x in (mu, mu_star):
        if not (0.0 <= x <= 1.0):
            raise MeasureError(f"mu = {x} is outside 0..1")
    return span_deg * (mu - mu_star)


def fundamental_phase_deg(t, x, ref, t_start, n_periods, f=F_DRIVE):
    """Phase of x's fundamental against ref's, in degrees, negative when x lags."""
    t_end = t_start + n_periods / f
    if n_periods < 1 or t_start < t[0] or t_end > t[-1]:
        raise MeasureError("the window is outside the record")
    inside = (t > t_start) & (t < t_end)
    ts = np.concatenate(([t_start], t[inside], [t_end]))
    ph = np.exp(-2j * math.pi * f * ts)
    cx = np.trapezoid(np.interp(ts, t, x) * ph, ts)
    cr = np.trapezoid(np.interp(ts, t, ref) * ph, ts)
    if abs(cx) == 0 or abs(cr) == 0:
        raise MeasureError("no fundamental")
    d = math.degrees(np.angle(cx / cr))
    return d if d > -180 else d + 360


def tran_figures(path, vdd, n_bits=64):
    """The pdsm_tran figures, from the integrator's reset release."""
    t, (bs, d0, d1, emf0, drive, intrst) = read_wrdata(path, 6)
    t_start = falling_edge(t, intrst, vdd / 2)
    bits = bitstream(t, bs, t_start, vdd, n=n_bits)
    mu = bitstream_mean(bits)
    mu_star = ideal_mu(t, d0, d1, t_start, t_start + n_bits * T_PERIOD)
    return {
        "reset_release_s": t_start,
        "bits": bits,
        "mu": mu,
        "mu_star": mu_star,
        "err_deg": err_deg(mu, mu_star),
        "phase_deg": fundamental_phase_deg(t, emf0, drive, t_start, n_bits),
    }


def ch2_figures(path, vdd, n_half=32):
    """The pdsm_ch2 figures of each CH2 half and their average.

    While CH2 is high the drive is inverted, so mu* of that half is taken from -d0 and
    -d1; a half whose signs do not fit its CH2 state fails in ideal_mu."""
    t, (bs, d0, d1, intrst, ch2) = read_wrdata(path, 5)
    t_start = falling_edge(t, intrst, vdd / 2)
    n = 2 * n_half
    bits = bitstream(t, bs, t_start, vdd, n=n)
    states = bitstream(t, ch2, t_start, vdd, n=n)
    if np.any(states[:n_half] != 0) or np.any(states[n_half:] != 1):
        raise MeasureError(f"CH2 is not low in periods 0..{n_half - 1} and high in "
                           f"periods {n_half}..{n - 1}")
    fig = {"bits": bits}
    for state, sign in ((0, 1.0), (1, -1.0)):
        begin = t_start + state * n_half * T_PERIOD
        mu = bitstream_mean(bits[state * n_half:(state + 1) * n_half])
        try:
            mu_star = ideal_mu(t, sign * d0, sign * d1, begin, begin + n_half * T_PERIOD)
        except MeasureError as exc:
            raise MeasureError(f"CH2 = {state} half, integrals times {sign:+.0f}: {exc}") from exc
        fig[f"mu_ch2_{state}"] = mu
        fig[f"mu_star_ch2_{state}"] = mu_star
        fig[f"err_deg_ch2_{state}"] = err_deg(mu, mu_star)
    fig["mu_avg"] = (fig["mu_ch2_0"] + fig["mu_ch2_1"]) / 2
    fig["mu_star_avg"] = (fig["mu_star_ch2_0"] + fig["mu_star_ch2_1"]) / 2
    fig["err_deg_avg"] = (fig["err_deg_ch2_0"] + fig["err_deg_ch2_1"]) / 2
    return fig


def read_figures(text, names):
    """The figures printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if sep and name in names:
            if name in found:
                raise MeasureError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError as exc:
                raise MeasureError(f"{name} = {value.strip()} is not a number") from exc
            if not math.isfinite(found[name]):
                raise MeasureError(f"{name} = {value.strip()} is not finite")
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found


def post_run(name, main):
    """Run a post script's main(run_dir, vdd), exiting 1 when a figure cannot be measured."""
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise MeasureError("SIGNOFF_VDD is not set")
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, ValueError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)
