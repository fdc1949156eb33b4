"""Datasheet curves"""
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_curves as mc  # noqa: E402
import model_sim as ms  # noqa: E402
import pdsm_meas as pm  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
NOISE_BENCH = "gm_noise_curve"
NOISE_LIMIT_NV = 14.0


class PlotError(Exception):
    pass


def read_columns(path, ncol):
    """Rows of ncol finite numbers from a whitespace or comma separated file."""
    try:
        with open(path) as stream:
            text = stream.read().replace(",", " ")
        data = np.loadtxt(text.splitlines(), ndmin=2, comments="#")
    except (OSError, ValueError) as exc:
        raise PlotError(f"cannot read {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != ncol or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected rows of {ncol} finite numbers")
    return data


def noise_runs(out):
    """Frequency and input noise (nV/rtHz) of each corner's run in a signoff sim folder."""
    folder = os.path.join(out, "spec", NOISE_BENCH)
    curves = {}
    for corner in CORNERS:
        runs = sorted(name for name in os.listdir(folder) if name == corner or name.startswith(corner + "_"))
        if len(runs) != 1:
            raise PlotError(f"{folder}: {len(runs)} runs of corner {corner}, expected one")
        data = read_columns(os.path.join(folder, runs[0], NOISE_BENCH + ".dat"), 2)
        if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] <= 0):
            raise PlotError(f"{runs[0]}: frequency not increasing or density not positive")
        curves[corner] = (data[:, 0], data[:, 1])
    return curves


def simulate_noise(out):
    print(f"plots: {NOISE_BENCH} at {', '.join(CORNERS)}, 125 C, into {out}", flush=True)
    command = ["signoff", "sim", "sweeps/pdsm_curves.toml", NOISE_BENCH, "--corner", ",".join(CORNERS),
               "--at", "temp=125", "-j", "2", "--out", out]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise PlotError("signoff sim failed: " + " ".join(command))


def plot_noise(png, out):
    curves = noise_runs(out)
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner, (f, vn) in curves.items():
        at_42k = float(np.exp(np.interp(math.log(42e3), np.log(f), np.log(vn))))
        ax.loglog(f, vn, lw=1.2, label=f"{corner}: {at_42k:.1f} nV/rtHz at 42 kHz")
    ax.axvline(42e3, color="0.6", lw=0.8, ls=":")
    ax.axhline(NOISE_LIMIT_NV, color="r", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("gm-stage input noise, .noise at 125 C, extracted core", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"plots: wrote {png}")


MODEL_ETF_DEG = np.linspace(mc.ETF_COLD_DEG, mc.ETF_HOT_DEG, 21)
MODEL_HEAD = 64
MODEL_LONG = 4096
READING_TEMPS_C = np.linspace(mc.TEMP_COLD_C, mc.TEMP_HOT_C, 12)
MARKERS = ["o", "s", "^", "v", "D"]


def model_setup(params, work, corner=None):
    """Plusargs, the name of the parameter run and its phase, and the Verilator build in work."""
    plusargs, bench, corner = mc.model_parameters(params, corner)
    source = f"{bench} at {corner} ({os.path.basename(os.path.normpath(params))})"
    print(f"plots: model parameters of {source}", flush=True)
    return plusargs, source, ms.build(os.path.join(work, "model"), "verilator")


def front_end_lag(plusargs):
    """The front end's phase at 42 kHz (a lag, deg) among the model's plusargs."""
    found = [arg for arg in plusargs if arg.startswith("+phase_deg=")]
    if len(found) != 1:
        raise PlotError("the parameters hold no single phase_deg")
    return float(found[0].partition("=")[2])


def run_all(jobs, task, points):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(task, points))


def model_bitstream(plusargs, run_cmd, work, jobs):
    """mu over the first 64 periods and over 4096 periods from reset at each ETF phase."""
    def point(etf_deg):
        text = ms.run(run_cmd, plusargs + [f"+etf_deg={etf_deg:.4f}", "+noise=0", f"+periods={MODEL_LONG}",
                                           f"+bits={MODEL_HEAD}"],
                      os.path.join(work, f"bitstream_{etf_deg:.2f}.log"))
        return mc.point_figures(text, MODEL_LONG, MODEL_HEAD)
    return np.array(run_all(jobs, point, MODEL_ETF_DEG))


def model_readings(plusargs, run_cmd, work, jobs, geometry, tag):
    """The first valid reading at each temperature, on the geometry's ETF line."""
    def point(temp_c):
        etf_deg = mc.etf_phase_deg(temp_c, geometry)
        args = plusargs + [f"+etf_short={int(geometry is pm.SHORT)}", f"+etf_deg={etf_deg:.6f}",
                           f"+etf_vpp_uv={geometry.vpp * 1e6:g}", "+noise=0", "+readings=1"]
        return mc.first_valid_reading(ms.run(run_cmd, args, os.path.join(work, f"reading_{tag}_{temp_c:.1f}.log")))
    return run_all(jobs, point, READING_TEMPS_C)


def plot_bitstream(png, runs, params, work, jobs):
    plusargs, source, run_cmd = model_setup(params, work, "tt")
    mus = model_bitstream(plusargs, run_cmd, work, jobs)
    phis = np.linspace(-62, -18, 45)
    ideal = np.array([mc.ideal_mu(p) for p in MODEL_ETF_DEG])
    errs = {name: [pm.err_deg(mu, star) for mu, star in zip(mus[:, k], ideal)]
            for k, name in enumerate((f"model, {MODEL_HEAD} periods", f"model, {MODEL_LONG} periods"))}
    for name, values in errs.items():
        print(f"plots: {name}: error {min(values):+.3f} to {max(values):+.3f} deg")

    # draw the ideal line and the model
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.4))
    ax[0].plot(phis, [mc.ideal_mu(p) for p in phis], "k-", lw=1, label="ideal demodulation mu*")
    ax[0].plot(MODEL_ETF_DEG, mus[:, 0], "b+", ms=5, label=f"model, {MODEL_HEAD} periods")
    ax[0].plot(MODEL_ETF_DEG, mus[:, 1], "b--", lw=0.8, label=f"model, {MODEL_LONG} periods")
    for (name, values), style in zip(errs.items(), ("b+", "b--")):
        ax[1].plot(MODEL_ETF_DEG, values, style, ms=5, lw=0.8, label=name)

    # add the transistor runs
    for k, arg in enumerate(runs):
        run, _, label = arg.partition(":")
        label, _, vdd = label.partition("@")
        print(f"plots: reading {run}", flush=True)
        figures = pm.tran_figures(os.path.join(run, "pdsm_tran.dat"), float(vdd or 1.2))
        style = {"marker": MARKERS[k % len(MARKERS)], "ls": "none", "fillstyle": "none", "mew": 1.2}
        line, = ax[0].plot(figures["phase_deg"], figures["mu"], label=label or run, **style)
        ax[1].plot(figures["phase_deg"], figures["err_deg"], color=line.get_color(), **style)
    ax[0].set_xlabel("ETF phase of the fundamental (deg)")
    ax[0].set_ylabel("bitstream mean mu")
    ax[0].legend(fontsize=6)
    for limit in (1.5, -1.5):
        ax[1].axhline(limit, color="r", lw=0.8)
    ax[1].set_xlabel("ETF phase of the fundamental (deg)")
    ax[1].set_ylabel("56.25 deg * (mu - mu*)")
    ax[1].grid(True, lw=0.3)
    ax[1].legend(fontsize=6)
    fig.suptitle(f"points: pdsm_tran, extracted gm-stage core, 64 periods, bench noise\n"
                 f"model: parameters of {source}, noise-free", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"plots: wrote {png}")


def plot_reading(png, params, work, jobs):
    lag = None
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for corner, marker in zip(CORNERS, MARKERS):
        plusargs, source, run_cmd = model_setup(params, os.path.join(work, corner), corner)
        # decode with the typical lag, which is all the user knows of the part
        lag = front_end_lag(plusargs) if lag is None else lag
        for ax, geometry in zip(axes, (pm.LONG, pm.SHORT)):
            values = model_readings(plusargs, run_cmd, work, jobs, geometry, f"{geometry.name}_{corner}")
            errors = [mc.reading_error_mk(value, temp, geometry, lag) / 1000
                      for value, temp in zip(values, READING_TEMPS_C)]
            print(f"plots: {geometry.name}, {corner}: error {min(errors):+.3f} to {max(errors):+.3f} C", flush=True)
            ax.plot(READING_TEMPS_C, errors, marker=marker, ms=4, lw=0.8, label=f"{corner} parameters")
    for ax, geometry in zip(axes, (pm.LONG, pm.SHORT)):
        ax.set_title(f"{geometry.name} geometry, {geometry.vpp * 1e6:.0f} uVpp, references "
                     f"{geometry.phi0_deg:g} / {geometry.phi1_deg:g} deg", fontsize=8)
        ax.set_xlabel("temperature of the bench ETF (C)")
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("decoded temperature error (C)")
    fig.suptitle(f"first valid sinc2 reading of the model with pdsm_digital, noise-free, decoded through "
                 f"mu*(phi) less the typical lag ({lag:.3f} deg)", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"plots: wrote {png}")


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves")
    sub = parser.add_subparsers(dest="curve", required=True)
    noise = sub.add_parser("noise", help="input noise against frequency at three corners")
    noise.add_argument("png")
    noise.add_argument("--from", dest="source", help="an earlier signoff sim folder, instead of a new run")
    bits = sub.add_parser("bitstream", help="bitstream mean against the ETF phase, model and transistors")
    bits.add_argument("png")
    bits.add_argument("runs", nargs="+", help="pdsm_tran run folders, each as DIR[:LABEL[@VDD]]")
    reading = sub.add_parser("reading", help="the model's decimated reading against temperature")
    reading.add_argument("png")
    for each in (bits, reading):
        each.add_argument("--params", required=True,
                          help="signoff sim folder of model_swing at tt, ss_cold and ff_hot, the model's parameters")
        each.add_argument("--work", default=os.path.join(ROOT, "build", "curves"), help="model build and logs")
        each.add_argument("-j", dest="jobs", type=int, default=2, help="model runs at once")
    args = parser.parse_args(argv)
    try:
        if args.curve == "noise":
            out = args.source or os.path.join(ROOT, "build", "curves", "noise")
            if not args.source:
                simulate_noise(out)
            plot_noise(args.png, out)
        elif args.curve == "bitstream":
            plot_bitstream(args.png, args.runs, args.params, args.work, args.jobs)
        else:
            plot_reading(args.png, args.params, args.work, args.jobs)
    except (PlotError, pm.MeasureError, ms.ModelError, OSError) as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
