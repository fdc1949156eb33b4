"""Stepped reference of the bench ETF for the tests"""
import math

import numpy as np

F0 = 42e3


def etf_tau(etf_deg):
    return math.tan(-math.radians(etf_deg) / 2) / (2 * math.pi * F0)


def stepped_demodulation(etf_deg, steps=2048, periods=40):
    """Mean of the steady-state EMF (in units of the heater's swing) demodulated by the
    references theta0 = 14 and theta1 = 9 ticks, from an exact step of both poles."""
    tau = etf_tau(etf_deg)
    dt = 1 / F0 / steps
    decay = math.exp(-dt / tau)
    tick = np.arange(steps) * 32 // steps
    heat = np.where(tick < 16, 1.0, -1.0)
    x1 = x2 = 0.0
    for _ in range(periods):
        emf = np.empty(steps)
        for i in range(steps):
            start = x2
            x2 = heat[i] + ((x2 - heat[i]) + (x1 - heat[i]) * dt / tau) * decay
            x1 = heat[i] + (x1 - heat[i]) * decay
            emf[i] = (start + x2) / 2
    return [float(np.mean(emf * np.where((tick - theta) % 32 < 16, 1.0, -1.0))) for theta in (14, 9)]
