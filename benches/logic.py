"""logic bench: pdsm_digital around the model in Icarus and Verilator"""
import glob
import os
import re
import resource
import subprocess
import sys

RTL = ["rtl/pdsm_ctrl.sv", "rtl/pdsm_sinc2.sv", "rtl/pdsm_digital.sv"]
TESTBENCH = "benches/logic_tb.sv"
SEED = 1

# Model at the specified Gm with the residual's 3-sigma current and input noise, so
# that the bitstream is irregular and the CH2 states differ
MODEL_ARGS = ["+gm_us=600", "+ires_na=3", "+noise_nv=14", f"+seed={SEED}"]

# Every check at a short ratio in Icarus, whose four-state values give the reset test,
# then the full ratio in Verilator, which is two-state and about a hundred times faster.
# The short geometry's ETF is 1 mVpp; changes of geometry flip etf_short inside a
# conversion, four times in Icarus (at four ticks of a period) and once in Verilator.
LONG = {"etf_short": 0, "etf_vpp_uv": 400}
SHORT = {"etf_short": 1, "etf_vpp_uv": 1000}
RUNS = [
    {"name": "long_cold", "simulator": "icarus", "conv_log2": 8, "etf_deg": -60, **LONG},
    {"name": "long_hot", "simulator": "icarus", "conv_log2": 8, "etf_deg": -20, **LONG},
    {"name": "short_cold", "simulator": "icarus", "conv_log2": 8, "etf_deg": -30, **SHORT},
    {"name": "short_hot", "simulator": "icarus", "conv_log2": 8, "etf_deg": -10, **SHORT},
    {"name": "change", "simulator": "icarus", "conv_log2": 8, "etf_deg": -21.9, "etf_short": 0,
     "etf_vpp_uv": 1000, "changes": 4},
    {"name": "full_long_cold", "simulator": "verilator", "conv_log2": 17, "etf_deg": -60, **LONG},
    {"name": "full_long_hot", "simulator": "verilator", "conv_log2": 17, "etf_deg": -20, **LONG},
    {"name": "full_short", "simulator": "verilator", "conv_log2": 17, "etf_deg": -21.9, **SHORT,
     "changes": 1},
]
CONVERSIONS = 3

DONE = re.compile(r"^logic_tb: done, failures (\d+), unknown_outputs (\d+)$", re.M)


class BenchError(Exception):
    pass


def parse_log(text):
    """(failures, unknown_outputs) from one testbench log. The closing line must be there
    exactly once, and a run that stopped with an error counts as no result."""
    found = DONE.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} closing lines in the testbench log, expected 1")
    if re.search(r"^(ERROR|FATAL|VVP error|%Error)|\$fatal|Segmentation fault", text, re.M):
        raise BenchError("the testbench stopped with an error")
    return int(found[0][0]), int(found[0][1])


def sources():
    """RTL, then the model with its packages first, then the testbench."""
    packages = sorted(glob.glob("model/*_pkg.sv"))
    model = sorted(set(glob.glob("model/*.sv")) - set(packages))
    if not model:
        raise BenchError("no model sources in model/")
    return RTL + packages + model + [TESTBENCH]


def compile_bench(simulator, conv_log2, out_dir):
    """Build the testbench; return the command that runs it."""
    if simulator == "icarus":
        vvp = os.path.join(out_dir, f"logic_tb_{conv_log2}.vvp")
        command = ["iverilog", "-g2012", "-o", vvp, "-s", "logic_tb",
                   "-P", f"logic_tb.CONV_LOG2={conv_log2}"] + sources()
        run = ["vvp", "-n", vvp]
    else:
        build = os.path.join(out_dir, f"verilator_{conv_log2}")
        command = ["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-lint",
                   "-Wno-style", "-j", "1", "--top-module", "logic_tb", f"-GCONV_LOG2={conv_log2}",
                   "--Mdir", build, "-o", "logic_tb"] + sources()
        run = [os.path.join(build, "logic_tb")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{simulator} build failed at CONV_LOG2 {conv_log2}:\n"
                         f"{result.stdout}{result.stderr}")
    return run


def plusargs(run):
    """The testbench's and the model's plusargs of one run."""
    return [f"+etf_deg={run['etf_deg']}", f"+etf_vpp_uv={run['etf_vpp_uv']}",
            f"+etf_short={run['etf_short']}", f"+changes={run.get('changes', 0)}",
            f"+conversions={CONVERSIONS}", "+reset_mid=1"] + MODEL_ARGS


def run_bench(run, command, out_dir):
    args = command + plusargs(run)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(args, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = os.path.join(out_dir, f"logic_{run['name']}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"exit {result.returncode} in run {run['name']}, see {log}")
    return parse_log(result.stdout + result.stderr), seconds


def main():
    out_dir = os.environ.get("SIGNOFF_DIR", os.path.join("build", "logic"))
    os.makedirs(out_dir, exist_ok=True)
    failures = unknown = 0
    try:
        built = {}
        for run in RUNS:
            key = (run["simulator"], run["conv_log2"])
            if key not in built:
                print(f"logic: build {run['simulator']}, CONV_LOG2 {run['conv_log2']}", flush=True)
                built[key] = compile_bench(*key, out_dir)
            print(f"logic: run {run['name']} in {run['simulator']}, CONV_LOG2 {run['conv_log2']}, "
                  f"etf {run['etf_deg']} deg, {run['etf_vpp_uv']} uVpp, etf_short {run['etf_short']}, "
                  f"{run.get('changes', 0)} changes of geometry", flush=True)
            (run_failures, run_unknown), seconds = run_bench(run, built[key], out_dir)
            print(f"logic: run {run['name']}: {run_failures} failures, {run_unknown} unknown output "
                  f"bits, {seconds:.0f} CPU s", flush=True)
            failures += run_failures

            # Count unknowns where they can be seen: Verilator has only two states
            if run["simulator"] == "icarus":
                unknown += run_unknown
    except BenchError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        sys.exit(1)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
