"""Generator of doc/bitstream.png (committed with it): the bitstream mean of the
whole-circuit runs against the bench ETF's phase.

Usage: python3 doc/plots.py OUT.png RUN_DIR[:LABEL] ...
Each RUN_DIR is a pdsm_tran run folder of signoff (it holds pdsm_tran.dat).
Needs matplotlib (doc/requirements.txt) and benches/pdsm_meas.py.
"""
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pdsm_meas as pm  # noqa: E402


def ideal_mu(phi_deg, n=3200):
    """mu* of the bench ETF (two equal poles, square drive, ideal demodulation)."""
    w = 2 * math.pi * pm.F_DRIVE
    tau = math.tan(math.radians(-phi_deg) / 2) / w
    t = np.arange(n) / n * pm.T_PERIOD
    u = np.where(t < pm.T_PERIOD / 2, 1.0, -1.0)
    dt = pm.T_PERIOD / n
    z = y = 0.0
    for _ in range(30):
        ys = np.empty(n)
        for k in range(n):
            z += dt / tau * (u[k] - z)
            y += dt / tau * (z - y)
            ys[k] = y
    tick = t / pm.T_PERIOD * 32
    d = []
    for theta in (14, 9):
        s = np.where(((tick - theta) % 32) < 16, 1.0, -1.0)
        d.append(np.mean(ys * s))
    return d[0] / (d[0] - d[1])


def main():
    out = sys.argv[1]
    phis = np.linspace(-62, -18, 12)
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2))
    ax[0].plot(phis, [ideal_mu(p) for p in phis], "k-", lw=1, label="ideal demodulation mu*")
    labels, errs = [], []
    for arg in sys.argv[2:]:
        run, _, label = arg.partition(":")
        vdd = float(label.split("@")[1]) if "@" in label else 1.2
        fig_run = pm.tran_figures(os.path.join(run, "pdsm_tran.dat"), vdd)
        ax[0].plot(fig_run["phase_deg"], fig_run["mu"], "o", label=label.split("@")[0])
        labels.append(label.split("@")[0])
        errs.append(fig_run["err_deg"])
    ax[0].set_xlabel("ETF phase of the fundamental (deg)")
    ax[0].set_ylabel("mean of r_0..r_63")
    ax[0].legend(fontsize=7)
    ax[1].bar(range(len(errs)), errs, color="tab:blue")
    ax[1].axhline(1.5, color="r", lw=0.8)
    ax[1].axhline(-1.5, color="r", lw=0.8)
    ax[1].set_xticks(range(len(errs)), labels, rotation=30, fontsize=7)
    ax[1].set_ylabel("err_deg (deg)")
    fig.suptitle("pdsm_tran, schematic, 64 periods", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
