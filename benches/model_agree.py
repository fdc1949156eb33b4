"""One whole-circuit run and the model fed its input"""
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
INPUT_RECORD = "input_noise.txt"
# figures that the pdsm_tran deck prints itself
DECK_FIGURES = ["time_points", "power_mw", "reset_diff_mv"]
# a run whose ETF is off by more than this is not the geometry's run
STIMULUS_DEG = 0.25
STIMULUS_MU = 0.01


class AgreeError(Exception):
    pass


def transistor_deck(text, cosim_vvp, benches_dir, label="model_agree", noise=False):
    """The pdsm_tran deck on the corner's header and netlist: the corner's vdd and etf_deg
    come from the header, includes become absolute, the logic runs from cosim_vvp, and
    the bench noise stays on or is set off. Fails where a line that it changes is not
    found exactly once."""
    lines = text.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise AgreeError("the deck has no title line")
    out = [lines[0].replace("pdsm_tran", f"{label} transistors", 1), ".include cells.spice"]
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
            count["noise"] += 1
            if not noise:
                line = re.sub(r"\bnoise_scale\s*=\s*\S+", "noise_scale=0", line)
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
    """The deck with a record of the integrator outputs, the comparator clock and the bench
    noise at every time point, written before the deck linearizes its own record."""
    lines = deck.splitlines()
    at_control = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    at_linearize = [k for k, line in enumerate(lines) if line.split()[:1] == ["linearize"]]
    if len(at_control) != 1 or len(at_linearize) != 1 or at_linearize[0] < at_control[0]:
        raise AgreeError("the deck has no single .control block with one linearize in it")
    lines.insert(at_linearize[0], f"wrdata {STATE_RECORD} v(xtop.vop) v(xtop.von) v(cmpclk) v(xetf.nz)")
    lines.insert(at_control[0], ".save v(cmpclk) v(xetf.nz)")
    return "\n".join(lines) + "\n"


def read_state_record(path):
    """Time, vop, von, the comparator clock and the bench noise of the state record. The
    record holds every time point of the run, where a breakpoint repeats a time: the last
    value of each repeated time is kept, and time that falls fails."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise AgreeError(f"cannot read {path}: {exc}") from exc
    if data.shape[1] != 8 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise AgreeError(f"{path}: expected rows of eight finite numbers")
    t = data[:, 0]
    if not all(np.array_equal(data[:, k], t) for k in (2, 4, 6)):
        raise AgreeError(f"{path}: time columns disagree")
    if np.any(np.diff(t) < 0):
        raise AgreeError(f"{path}: time falls")
    last = np.append(np.diff(t) > 0, True)
    return t[last], [data[last, k] for k in (1, 3, 5, 7)]


def tick_inputs(t, held, tick, end, guard=1e-12):
    """The value of a source held for each tick [k tick, (k + 1) tick) up to end, from the
    time points strictly inside the tick. Fails where a tick has no such point or its
    points disagree, so that a source that is not held a tick is never sampled. A run
    stops at its stop time as ngspice prints it, a little before the tick's end, so a
    tick that ends within 1 % of end counts."""
    count = int(math.floor(end / tick + 0.01))
    if count < 1 or end > t[-1] + guard:
        raise AgreeError(f"the record ends at {t[-1]:.6g} s, before {end:.6g} s")
    index = np.floor(t / tick).astype(int)
    inside = (t - index * tick > guard) & ((index + 1) * tick - t > guard)
    values = []
    for k in range(count):
        points = held[inside & (index == k)]
        if points.size == 0:
            raise AgreeError(f"no time point inside tick {k}")
        if np.ptp(points) > 1e-9 * max(1.0, float(np.max(np.abs(points)))):
            raise AgreeError(f"the input moves inside tick {k}")
        values.append(float(points[0]))
    return values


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


def transistors(run_dir, vdd, geometry, etf_deg, label, noise):
    """One whole-circuit run in the geometry, with or without the bench noise; returns its
    bits, mu, mu*, error against mu*, strobe states, the bench noise of every tick, the
    figures that the deck prints and the run's CPU-s."""
    benches = os.path.join(ms.ROOT, "benches")
    deck = transistor_deck(open(os.path.join(benches, "pdsm_tran.sp")).read(), build_cosim(run_dir, geometry),
                           benches, label, noise)
    deck = with_state_record(geometry_deck(deck, geometry))
    with open(os.path.join(run_dir, "agree_tran.sp"), "w") as f:
        f.write(deck)
    print(f"{label}: whole-circuit run, {'bench noise on' if noise else 'noise-free'} (5 to 10 minutes)",
          flush=True)
    start = os.times()
    run = subprocess.run(["ngspice", "-b", "agree_tran.sp"], cwd=run_dir, capture_output=True, text=True)
    end = os.times()
    text = run.stdout + run.stderr
    with open(os.path.join(run_dir, "agree_tran.log"), "w") as f:
        f.write(text)
    if run.returncode != 0 or "rror" in text:
        raise AgreeError(f"whole-circuit run: exit {run.returncode} or an error (see agree_tran.log)")
    cpu = end.children_user + end.children_system - start.children_user - start.children_system
    print(f"{label}: the whole-circuit run took {cpu:.0f} CPU-s", flush=True)
    try:
        fig = pm.tran_figures(os.path.join(run_dir, "pdsm_tran.dat"), vdd, n_bits=N_BITS)
        fig.update(pm.read_figures(run.stdout, DECK_FIGURES))
        t, (vop, von, clk, nz) = read_state_record(os.path.join(run_dir, STATE_RECORD))
    except pm.MeasureError as exc:
        raise AgreeError(f"whole-circuit run: {exc}") from exc
    check_stimulus(fig, geometry, etf_deg)
    fig["states"] = strobe_states(t, vop, von, clk, vdd, N_BITS)
    fig["inputs"] = tick_inputs(t, nz, pm.T_PERIOD / 32, t[-1])
    fig["err_deg"] = pm.err_deg(fig["mu"], fig["mu_star"], geometry.span_deg)
    fig["cpu_s"] = cpu
    return fig


def diff_counts(model_bits, transistor_bits):
    """|N_model - N_transistors| over the same number of periods."""
    if len(model_bits) != len(transistor_bits) or not model_bits:
        raise AgreeError(f"{len(model_bits)} model bits against {len(transistor_bits)}")
    for bits in (model_bits, transistor_bits):
        if any(b not in (0, 1) for b in bits):
            raise AgreeError("bits must be 0 or 1")
    return abs(sum(model_bits) - sum(transistor_bits))


def model_runs(run_cmd, plusargs, transistor_bits, run_dir):
    """The model twice on the same parameters and input: free, whose bits stand against the
    transistors', and with the transistors' references replayed, whose strobe states do.
    A replayed run takes the transistors' bits, so the free run must replay nothing."""
    if any(arg.startswith("+replay") for arg in plusargs):
        raise AgreeError("the free model run must not replay")
    common = plusargs + [f"+periods={N_BITS}", f"+bits={N_BITS}"]
    text = ms.run(run_cmd, common, os.path.join(run_dir, "model_run.log"))
    free_bits = ms.bits(text)
    if ms.run_figures(text)["periods"] != N_BITS or len(free_bits) != N_BITS:
        raise AgreeError(f"the model did not run {N_BITS} periods")

    # Replay the transistors' references, so that one marginal decision does not split
    # the two states' paths
    replay = "".join(str(b) for b in transistor_bits)
    text = ms.run(run_cmd, common + [f"+replay={replay}"], os.path.join(run_dir, "model_replay.log"))
    if ms.bits(text) != list(transistor_bits):
        raise AgreeError("the model did not follow the replayed references")
    return free_bits, ms.states(text, N_BITS)


def release_tick(text, tick):
    """The tick at which a model run releases the integrator reset, from its log."""
    found = [line for line in text.splitlines() if line.startswith("reset_release_ns")]
    if len(found) != 1:
        raise AgreeError("the model run logs no single reset release")
    try:
        release = float(found[0].partition("=")[2]) * 1e-9 / tick
    except ValueError as exc:
        raise AgreeError(f"garbled reset release: {found[0]}") from exc
    if not abs(release - round(release)) < 0.01:
        raise AgreeError(f"the reset releases at {release:.4f} ticks, not at a tick")
    return round(release)


def aligned_inputs(inputs, offset):
    """A transistor run's tick inputs moved by offset ticks, so that they reach the model at
    the same tick from the integrator's reset release: zeros before the transistors'
    first tick."""
    if offset >= 0:
        return [0.0] * offset + list(inputs)
    return list(inputs[-offset:])


def write_inputs(path, values):
    """The model's input record, one voltage a tick."""
    with open(path, "w") as f:
        f.write("".join(f"{value:.9g}\n" for value in values))


def agree(geometry, label, noise):
    """Block runs, one whole-circuit run in the geometry at the corner's ETF phase, and the
    model fed that run's own input; prints the figures of both."""
    run_dir, vdd, _ = mp.environment()
    etf_deg = mp.etf_phase(geometry)
    params = mp.block_parameters(run_dir, vdd, geometry, etf_deg)
    mp.write_parameters(run_dir, params)
    print(f"{label}: {geometry.name} geometry, etf {etf_deg} deg, {geometry.vpp * 1e6:.0f} uVpp, "
          f"references {geometry.phi0_deg} and {geometry.phi1_deg} deg", flush=True)
    run_cmd = ms.build(os.path.join(run_dir, "model"), "icarus")

    tran = transistors(run_dir, vdd, geometry, etf_deg, label, noise)
    print(f"time_points = {tran['time_points']:.0f}")
    print(f"cpu_s = {tran['cpu_s']:.0f}")
    print(f"power_mw = {tran['power_mw']:.6g}")
    print(f"reset_diff_mv = {tran['reset_diff_mv']:.6g}")
    print(f"mu_64 = {tran['mu']:.6f}")
    print(f"mu_star = {tran['mu_star']:.6f}")
    print(f"etf_phase_deg = {tran['phase_deg']:.4f}")
    print(f"err_deg = {tran['err_deg']:.4f}")

    plusargs = (ms.read_parameters(os.path.join(run_dir, "model.params")) + mp.geometry_plusargs(geometry, etf_deg)
                + ["+noise=0"])
    compare(run_dir, run_cmd, plusargs, tran, label)


def compare(run_dir, run_cmd, plusargs, tran, label):
    """The model on the corner's plusargs, fed the whole-circuit run's input, against that
    run; prints the figures of both."""
    # Align the bench noise as the run sampled it on the integrator's reset release
    tick = pm.T_PERIOD / 32
    text = ms.run(run_cmd, plusargs + ["+periods=1"], os.path.join(run_dir, "model_release.log"))
    offset = release_tick(text, tick) - round(tran["reset_release_s"] / tick)
    inputs = aligned_inputs(tran["inputs"], offset)
    input_path = os.path.join(run_dir, INPUT_RECORD)
    write_inputs(input_path, inputs)
    rms = math.sqrt(sum(v * v for v in inputs) / len(inputs))
    print(f"{label}: the model takes the run's bench noise, {len(inputs)} ticks, {offset:+d} ticks "
          f"to its reset release, {rms * 1e6:.3f} uV rms", flush=True)
    model_bits, model_states = model_runs(run_cmd, plusargs + [f"+input_noise={input_path}"], list(tran["bits"]),
                                          run_dir)

    print("bits model:       " + "".join(str(b) for b in model_bits))
    print("bits transistors: " + "".join(str(b) for b in tran["bits"]))
    print(f"mu_model = {sum(model_bits) / N_BITS:.6f}")
    print(f"diff_counts = {diff_counts(model_bits, list(tran['bits']))}")
    print("strobe states, model with the transistors' references and transistors (mV):")
    for k, (model_state, tran_state) in enumerate(zip(model_states, tran["states"])):
        print(f"  {k:2d} {1000 * model_state:9.3f} {1000 * tran_state:9.3f}")
    print(f"state_error_pct = {state_error_pct(model_states, tran['states']):.2f}")


def main(geometry, label, noise):
    try:
        agree(geometry, label, noise)
    except (AgreeError, mp.BenchError, ms.ModelError, pm.MeasureError, OSError) as exc:
        print(f"{label}: {exc}", file=sys.stderr)
        sys.exit(1)
