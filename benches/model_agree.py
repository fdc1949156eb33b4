"""model_agree bench: the model against the whole circuit on 64 periods"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_curves as mc  # noqa: E402
import model_params as mp  # noqa: E402
import model_sim as ms  # noqa: E402
import pdsm_meas as pm  # noqa: E402

N_BITS = 64
COSIM = "$ROOT/build/rtl/pdsm_ctrl_cosim.vvp"
STATE_RECORD = "agree_state.dat"
# a run whose ETF is off by more than this is not the geometry's run
STIMULUS_DEG = 0.25
STIMULUS_MU = 0.01


class AgreeError(Exception):
    pass


def transistor_deck(text, cosim_vvp, benches_dir):
    """The pdsm_tran deck made noise-free on the corner's header and netlist: the
    corner's vdd and etf_deg come from the header, includes become absolute, the logic
    runs from cosim_vvp. Fails where a line that it changes is not found exactly once."""
    lines = text.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise AgreeError("the deck has no title line")
    out = [lines[0].replace("pdsm_tran", "model_agree transistors", 1), ".include cells.spice"]
    count = {"noise": 0, "cosim": 0, "corner": 0}
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".param" and re.search(r"\b(vdd|etf_deg)\s*=", line) \
                and "{" not in line:
            count["corner"] += 1
            continue
        if words and words[0].lower() == ".include" and len(words) == 2:
            line = ".include " + os.path.normpath(os.path.join(benches_dir, words[1]))
        if re.search(r"\bnoise_scale\s*=", line) and words[0].lower() == ".param":
            line, n = re.subn(r"\bnoise_scale\s*=\s*\S+", "noise_scale=0", line)
            count["noise"] += n
        if COSIM in line:
            line = line.replace(COSIM, cosim_vvp)
            count["cosim"] += 1
        out.append(line)
    if wrong := [name for name, n in count.items() if n != 1]:
        raise AgreeError(f"pdsm_tran deck: {', '.join(wrong)} line not found exactly once")
    return "\n".join(out) + "\n"


def geometry_deck(deck, geometry):
    """The deck set to the geometry's ETF phase at the corner, EMF and reference pair, by
    parameters placed after every include, so that they take the last word."""
    if geometry is pm.LONG:
        return deck
    lines = deck.splitlines()
    at_control = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(at_control) != 1:
        raise AgreeError("the deck has no single .control block")
    lines.insert(at_control[0], f".param etf_deg={{etf_{geometry.name}_deg}} etf_vpp={geometry.vpp:g} "
                                f"theta0={geometry.theta0} theta1={geometry.theta1}")
    return "\n".join(lines) + "\n"


def build_cosim(run_dir, geometry=pm.LONG):
    target = os.path.join(run_dir, "pdsm_ctrl_cosim.vvp")
    cmd = ["iverilog", "-g2012", "-o", target, "-s", "pdsm_ctrl_cosim",
           "-P", f"pdsm_ctrl_cosim.ETF_SHORT={int(geometry is pm.SHORT)}",
           os.path.join(ms.ROOT, "rtl", "pdsm_ctrl.sv"), os.path.join(ms.ROOT, "rtl", "pdsm_ctrl_cosim.sv")]
    run = subprocess.run(cmd, capture_output=True, text=True)
    if run.returncode != 0:
        raise AgreeError(f"cosim build failed: {run.stderr}")
    return target


def with_state_record(deck):
    """The deck with a record of the integrator outputs and the comparator clock at every
    time point, written before the deck linearizes its own record."""
    lines = deck.splitlines()
    at_control = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    at_linearize = [k for k, line in enumerate(lines) if line.split()[:1] == ["linearize"]]
    if len(at_control) != 1 or len(at_linearize) != 1 or at_linearize[0] < at_control[0]:
        raise AgreeError("the deck has no single .control block with one linearize in it")
    lines.insert(at_linearize[0], f"wrdata {STATE_RECORD} v(xtop.vop) v(xtop.von) v(cmpclk)")
    lines.insert(at_control[0], ".save v(cmpclk)")
    return "\n".join(lines) + "\n"


def read_state_record(path):
    """Time, vop, von and the comparator clock of the state record. The record holds every
    time point of the run, where a breakpoint repeats a time: the last value of each
    repeated time is kept, and time that falls fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise AgreeError(f"cannot read {path}: {exc}") from exc
    if data.shape[1] != 6 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise AgreeError(f"{path}: expected rows of six finite numbers")
    t = data[:, 0]
    if not (np.array_equal(data[:, 2], t) and np.array_equal(data[:, 4], t)):
        raise AgreeError(f"{path}: time columns disagree")
    if np.any(np.diff(t) < 0):
        raise AgreeError(f"{path}: time falls")
    last = np.append(np.diff(t) > 0, True)
    return t[last], [data[last, 1], data[last, 3], data[last, 5]]


def strobe_states(t, vop, von, clk, vdd, count, lead=5e-9):
    """vop - von just before each of the first count rising edges of the comparator clock."""
    above = clk > vdd / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) < count:
        raise AgreeError(f"{len(rising)} comparator strobes in the record, not {count}")
    edges = [t[i] + (vdd / 2 - clk[i]) * (t[i + 1] - t[i]) / (clk[i + 1] - clk[i]) for i in rising[:count]]
    at = np.array(edges) - lead
    if at[0] < t[0]:
        raise AgreeError("the first strobe lies at the start of the record")
    return list(np.interp(at, t, vop - von))


def state_error_pct(model_states, transistor_states):
    """rms difference of the strobe states over the transistors' rms, in percent."""
    model = np.asarray(model_states, dtype=float)
    tran = np.asarray(transistor_states, dtype=float)
    if model.shape != tran.shape or model.size == 0:
        raise AgreeError(f"{model.size} model states against {tran.size}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(tran))):
        raise AgreeError("a state is not finite")
    scale = math.sqrt(np.mean(tran ** 2))
    if scale == 0:
        raise AgreeError("the transistors' states are all zero")
    return 100.0 * math.sqrt(np.mean((model - tran) ** 2)) / scale


def check_stimulus(fig, geometry, etf_deg):
    """Fail unless the run's ETF phase and its ideal mu* are the geometry's at etf_deg."""
    ideal = mc.ideal_mu(etf_deg, geometry)
    if abs(fig["phase_deg"] - etf_deg) > STIMULUS_DEG or abs(fig["mu_star"] - ideal) > STIMULUS_MU:
        raise AgreeError(f"the run's ETF phase {fig['phase_deg']:.3f} deg and mu* {fig['mu_star']:.4f} are not "
                         f"the {geometry.name} geometry's at {etf_deg} deg (mu* {ideal:.4f})")


def transistors(run_dir, vdd, geometry, etf_deg, label):
    """One noise-free whole-circuit run in the geometry; returns its bits, mu, mu*, error
    against mu* and strobe states."""
    benches = os.path.join(ms.ROOT, "benches")
    deck = transistor_deck(open(os.path.join(benches, "pdsm_tran.sp")).read(), build_cosim(run_dir, geometry),
                           benches)
    deck = with_state_record(geometry_deck(deck, geometry))
    with open(os.path.join(run_dir, "agree_tran.sp"), "w") as f:
        f.write(deck)
    print(f"{label}: whole-circuit run, noise-free (8 to 15 minutes)", flush=True)
    start = os.times()
    run = subprocess.run(["ngspice", "-b", "agree_tran.sp"], cwd=run_dir, capture_output=True, text=True)
    end = os.times()
    text = run.stdout + run.stderr
    with open(os.path.join(run_dir, "agree_tran.log"), "w") as f:
        f.write(text)
    if run.returncode != 0 or "rror" in text:
        raise AgreeError(f"whole-circuit run: exit {run.returncode} or an error (see agree_tran.log)")
    cpu = end.children_user + end.children_system - start.children_user - start.children_system
    print(f"{label}: the whole-circuit run took {cpu / 60:.1f} CPU-minutes", flush=True)
    try:
        fig = pm.tran_figures(os.path.join(run_dir, "pdsm_tran.dat"), vdd, n_bits=N_BITS)
        t, (vop, von, clk) = read_state_record(os.path.join(run_dir, STATE_RECORD))
    except pm.MeasureError as exc:
        raise AgreeError(f"whole-circuit run: {exc}") from exc
    check_stimulus(fig, geometry, etf_deg)
    fig["states"] = strobe_states(t, vop, von, clk, vdd, N_BITS)
    fig["err_deg"] = pm.err_deg(fig["mu"], fig["mu_star"], geometry.span_deg)
    return fig


def diff_counts(model_bits, transistor_bits):
    """|N_model - N_transistors| over the same number of periods."""
    if len(model_bits) != len(transistor_bits) or not model_bits:
        raise AgreeError(f"{len(model_bits)} model bits against {len(transistor_bits)}")
    for bits in (model_bits, transistor_bits):
        if any(b not in (0, 1) for b in bits):
            raise AgreeError("bits must be 0 or 1")
    return abs(sum(model_bits) - sum(transistor_bits))


def agree(geometry, label):
    """Block runs, the model and one noise-free whole-circuit run in the geometry, at the
    corner's ETF phase; prints the figures of both."""
    run_dir, vdd, _ = mp.environment()
    etf_deg = mp.etf_phase(geometry)
    params = mp.block_parameters(run_dir, vdd, geometry, etf_deg)
    mp.write_parameters(run_dir, params)
    print(f"{label}: {geometry.name} geometry, etf {etf_deg} deg, {geometry.vpp * 1e6:.0f} uVpp, "
          f"references {geometry.phi0_deg} and {geometry.phi1_deg} deg", flush=True)

    # Model: the same stimulus, noise-free, 64 periods from reset
    run_cmd = ms.build(os.path.join(run_dir, "model"), "icarus")
    plusargs = ms.read_parameters(os.path.join(run_dir, "model.params")) + mp.geometry_plusargs(geometry, etf_deg)
    text = ms.run(run_cmd, plusargs + ["+noise=0", f"+periods={N_BITS}", f"+bits={N_BITS}"],
                  os.path.join(run_dir, "model_run.log"))
    model_bits = ms.bits(text)
    fig = ms.run_figures(text)
    if fig["periods"] != N_BITS or len(model_bits) != N_BITS:
        raise AgreeError(f"the model ran {fig['periods']:.0f} periods, not {N_BITS}")

    tran = transistors(run_dir, vdd, geometry, etf_deg, label)

    # Replay the transistors' references in the model, so that one marginal decision
    # does not split the two states' paths
    replay = "".join(str(b) for b in tran["bits"])
    text = ms.run(run_cmd, plusargs + ["+noise=0", f"+periods={N_BITS}", f"+bits={N_BITS}", f"+replay={replay}"],
                  os.path.join(run_dir, "model_replay.log"))
    if ms.bits(text) != list(tran["bits"]):
        raise AgreeError("the model did not follow the replayed references")
    model_states = ms.states(text, N_BITS)
    print("bits model:       " + "".join(str(b) for b in model_bits))
    print("bits transistors: " + "".join(str(b) for b in tran["bits"]))
    print(f"mu_model = {sum(model_bits) / N_BITS:.6f}")
    print(f"mu_transistors = {tran['mu']:.6f}")
    print(f"mu_star = {tran['mu_star']:.6f}")
    print(f"err_deg = {tran['err_deg']:.4f}")
    print(f"diff_counts = {diff_counts(model_bits, list(tran['bits']))}")
    print("strobe states, model with the transistors' references and transistors (mV):")
    for k, (model_state, tran_state) in enumerate(zip(model_states, tran["states"])):
        print(f"  {k:2d} {1000 * model_state:9.3f} {1000 * tran_state:9.3f}")
    print(f"state_error_pct = {state_error_pct(model_states, tran['states']):.2f}")


def main(geometry=pm.LONG, label="model_agree"):
    try:
        agree(geometry, label)
    except (AgreeError, mp.BenchError, ms.ModelError, pm.MeasureError, OSError) as exc:
        print(f"{label}: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
