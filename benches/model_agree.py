"""model_agree bench: the model against the whole circuit on 64 periods"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_params as mp  # noqa: E402
import model_sim as ms  # noqa: E402
import pdsm_meas as pm  # noqa: E402

N_BITS = 64
COSIM = "$ROOT/build/rtl/pdsm_ctrl_cosim.vvp"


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


def build_cosim(run_dir):
    target = os.path.join(run_dir, "pdsm_ctrl_cosim.vvp")
    cmd = ["iverilog", "-g2012", "-o", target, "-s", "pdsm_ctrl_cosim",
           os.path.join(ms.ROOT, "rtl", "pdsm_ctrl.sv"), os.path.join(ms.ROOT, "rtl", "pdsm_ctrl_cosim.sv")]
    run = subprocess.run(cmd, capture_output=True, text=True)
    if run.returncode != 0:
        raise AgreeError(f"cosim build failed: {run.stderr}")
    return target


def transistors(run_dir, vdd):
    """One noise-free whole-circuit run; returns its bits, mu and mu*."""
    benches = os.path.join(ms.ROOT, "benches")
    deck = transistor_deck(open(os.path.join(benches, "pdsm_tran.sp")).read(), build_cosim(run_dir), benches)
    with open(os.path.join(run_dir, "agree_tran.sp"), "w") as f:
        f.write(deck)
    print("model_agree: whole-circuit run, noise-free (8 to 15 minutes)", flush=True)
    start = os.times()
    run = subprocess.run(["ngspice", "-b", "agree_tran.sp"], cwd=run_dir, capture_output=True, text=True)
    end = os.times()
    text = run.stdout + run.stderr
    with open(os.path.join(run_dir, "agree_tran.log"), "w") as f:
        f.write(text)
    if run.returncode != 0 or "rror" in text:
        raise AgreeError(f"whole-circuit run: exit {run.returncode} or an error (see agree_tran.log)")
    cpu = end.children_user + end.children_system - start.children_user - start.children_system
    print(f"model_agree: the whole-circuit run took {cpu / 60:.1f} CPU-minutes", flush=True)
    try:
        return pm.tran_figures(os.path.join(run_dir, "pdsm_tran.dat"), vdd, n_bits=N_BITS)
    except pm.MeasureError as exc:
        raise AgreeError(f"whole-circuit run: {exc}") from exc


def diff_counts(model_bits, transistor_bits):
    """|N_model - N_transistors| over the same number of periods."""
    if len(model_bits) != len(transistor_bits) or not model_bits:
        raise AgreeError(f"{len(model_bits)} model bits against {len(transistor_bits)}")
    for bits in (model_bits, transistor_bits):
        if any(b not in (0, 1) for b in bits):
            raise AgreeError("bits must be 0 or 1")
    return abs(sum(model_bits) - sum(transistor_bits))


def main():
    run_dir, vdd, etf_deg = mp.environment()
    params = mp.block_parameters(run_dir, vdd)
    params["etf_deg"] = etf_deg
    mp.write_parameters(run_dir, params)

    # Model: the same stimulus, noise-free, 64 periods from reset
    run_cmd = ms.build(os.path.join(run_dir, "model"), "icarus")
    plusargs = ms.read_parameters(os.path.join(run_dir, "model.params"))
    text = ms.run(run_cmd, plusargs + ["+noise=0", f"+periods={N_BITS}", f"+bits={N_BITS}"],
                  os.path.join(run_dir, "model_run.log"))
    model_bits = ms.bits(text)
    fig = ms.run_figures(text)
    if fig["periods"] != N_BITS or len(model_bits) != N_BITS:
        raise AgreeError(f"the model ran {fig['periods']:.0f} periods, not {N_BITS}")

    tran = transistors(run_dir, vdd)
    print("bits model:       " + "".join(str(b) for b in model_bits))
    print("bits transistors: " + "".join(str(b) for b in tran["bits"]))
    print(f"mu_model = {sum(model_bits) / N_BITS:.6f}")
    print(f"mu_transistors = {tran['mu']:.6f}")
    print(f"mu_star = {tran['mu_star']:.6f}")
    print(f"diff_counts = {diff_counts(model_bits, list(tran['bits']))}")


if __name__ == "__main__":
    try:
        main()
    except (AgreeError, mp.BenchError, ms.ModelError, OSError) as exc:
        print(f"model_agree: {exc}", file=sys.stderr)
        sys.exit(1)
