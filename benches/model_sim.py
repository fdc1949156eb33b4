"""Build and run the real-number model"""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdsm_meas as pm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "pdsm_run"
SOURCES = [
    "model/pdsm_model_pkg.sv",
    "rtl/pdsm_ctrl.sv",
    "rtl/pdsm_sinc2.sv",
    "rtl/pdsm_digital.sv",
    "model/pdsm_etf_model.sv",
    "model/pdsm_gm_model.sv",
    "model/pdsm_integ_model.sv",
    "model/pdsm_ch2_model.sv",
    "model/pdsm_comp_model.sv",
    "model/pdsm_model.sv",
    "model/pdsm_run.sv",
]
RUN_FIGURES = ["periods", "ones", "mu", "vop_min", "vop_max", "von_min", "von_max", "valid_readings"]
CONV_LOG2 = 17
FULL_SCALE = 2 ** (2 * CONV_LOG2)
# noise bandwidth of the sinc-squared filter: weights of a triangle over two conversions
# of N = 2^17 periods give sum(w^2) / sum(w)^2 = 2 / (3 N), so 1 / (3 N T) = 0.107 Hz
FILTER_BANDWIDTH_HZ = pm.F_DRIVE / (3 * 2 ** CONV_LOG2)
BANDWIDTH_HZ = 0.16


class ModelError(Exception):
    pass


def sources():
    paths = [os.path.join(ROOT, name) for name in SOURCES]
    if missing := [p for p in paths if not os.path.isfile(p)]:
        raise ModelError(f"missing sources: {', '.join(missing)}")
    return paths


def build(out_dir, simulator="icarus", conv_log2=CONV_LOG2):
    """Compile the model run in out_dir; return the command that runs it. A conv_log2 below
    the product's 17 is a build of the run for benches that need many CH2 toggles."""
    os.makedirs(out_dir, exist_ok=True)
    print(f"model: building with {simulator} in {out_dir}, CONV_LOG2 {conv_log2}", flush=True)
    if simulator == "icarus":
        target = os.path.join(out_dir, "pdsm_run.vvp")
        cmd = ["iverilog", "-g2012", "-o", target, "-s", TOP, "-P", f"{TOP}.CONV_LOG2={conv_log2}"] + sources()
        run_cmd = ["vvp", "-n", target]
    elif simulator == "verilator":
        obj = os.path.join(out_dir, "obj_dir")
        cmd = ["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", TOP, f"-GCONV_LOG2={conv_log2}", "--Mdir", obj, "-o", "pdsm_run",
               "-j", "1"] + sources()
        run_cmd = [os.path.join(obj, "pdsm_run")]
    else:
        raise ModelError(f"unknown simulator {simulator}")
    run = subprocess.run(cmd, cwd=out_dir, capture_output=True, text=True)
    with open(os.path.join(out_dir, f"build_{simulator}.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"{simulator} build failed (see build_{simulator}.log):\n{run.stderr[-2000:]}")
    return run_cmd


def read_parameters(path):
    """The plusargs of a parameter file, one '+name=value' a line."""
    out = []
    try:
        lines = open(path).read().split()
    except OSError as exc:
        raise ModelError(f"cannot read {path}: {exc}") from exc
    for line in lines:
        name, sep, value = line.partition("=")
        if not name.startswith("+") or not sep:
            raise ModelError(f"{path}: '{line}' is not a plusarg")
        try:
            float(value)
        except ValueError as exc:
            raise ModelError(f"{path}: '{line}' has no number") from exc
        out.append(line)
    if not out:
        raise ModelError(f"{path}: no parameters")
    return out


def run(run_cmd, plusargs, log_path):
    """Run the model; return its output text. Fails on a non-zero exit or an error."""
    print("model: running with " + " ".join(plusargs), flush=True)
    with open(log_path, "w") as log:
        proc = subprocess.Popen(run_cmd + plusargs, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        lines = []
        for line in proc.stdout:
            log.write(line)
            lines.append(line)
            if line.startswith("run:"):
                print("model: " + line[4:].strip(), flush=True)
        proc.wait()
    text = "".join(lines)
    if proc.returncode != 0 or "FATAL" in text.upper() or "error" in text.lower():
        raise ModelError(f"model run failed, exit {proc.returncode} (see {log_path})")
    return text


def run_figures(text):
    """The figures that the model run prints at its end."""
    try:
        fig = pm.read_figures(text, RUN_FIGURES)
    except pm.MeasureError as exc:
        raise ModelError(str(exc)) from exc
    if fig["periods"] < 1 or not 0 <= fig["ones"] <= fig["periods"]:
        raise ModelError(f"{fig['ones']} ones in {fig['periods']} periods")
    return fig


def bits(text):
    """The bitstream string that the model run prints (+bits=N)."""
    found = [line.split(":", 1)[1].strip() for line in text.splitlines() if line.startswith("bits:")]
    if len(found) != 1 or not found[0] or set(found[0]) - {"0", "1"}:
        raise ModelError("no single bitstream line of 0 and 1")
    return [int(b) for b in found[0]]


def states(text, count):
    """The differential integrator states at the first count strobes ('state k = v')."""
    found = []
    for line in text.splitlines():
        if not line.startswith("state "):
            continue
        words = line.split()
        try:
            if len(words) != 4 or words[2] != "=" or int(words[1]) != len(found):
                raise ValueError(line)
            value = float(words[3])
        except ValueError as exc:
            raise ModelError(f"garbled or out-of-order state line: {line}") from exc
        if not math.isfinite(value):
            raise ModelError(f"state {len(found)} is not finite")
        found.append(value)
    if len(found) != count:
        raise ModelError(f"{len(found)} strobe states, not {count}")
    return found


def headroom(vop_min, vop_max, von_min, von_max, vdd):
    """Smallest distance of either integrator output from a rail (0 or vdd), V."""
    values = [vop_min, vop_max, von_min, von_max]
    if not all(math.isfinite(v) for v in values) or vop_min > vop_max or von_min > von_max:
        raise ModelError(f"integrator extremes {values} are not a range")
    return min(vop_min, von_min, vdd - vop_max, vdd - von_max)


def readings(text):
    """The decimator's readings that the model run logs: (index, value, valid)."""
    out = []
    for line in text.splitlines():
        if not line.startswith("reading "):
            continue
        words = line.split()
        try:
            if len(words) != 6 or words[2] != "=" or words[4] != "valid":
                raise ValueError(line)
            out.append((int(words[1]), int(words[3]), int(words[5])))
        except ValueError as exc:
            raise ModelError(f"garbled reading line: {line}") from exc
    for k, (index, value, valid) in enumerate(out):
        if index != k or not 0 <= value <= FULL_SCALE or valid not in (0, 1):
            raise ModelError(f"reading {k}: {out[k]} is out of sequence or range")
    return out


def reading_temperature(value, geometry=pm.LONG):
    """A reading through the geometry's bench ETF line: reading -> mu -> phase ->
    temperature (C); the long line runs from -60 deg at -40 C to -20 deg at 125 C."""
    if not 0 <= value <= FULL_SCALE:
        raise ModelError(f"reading {value} is outside 0..{FULL_SCALE}")
    return geometry.temperature(geometry.phi0_deg + geometry.span_deg * value / FULL_SCALE)


def resolution_mk(values, geometry=pm.LONG):
    """rms spread of readings in mK (sample standard deviation of their temperatures), in
    the sinc-squared filter's own noise bandwidth."""
    if len(values) < 2:
        raise ModelError("fewer than two readings")
    temps = [reading_temperature(v, geometry) for v in values]
    mean = sum(temps) / len(temps)
    return 1000.0 * math.sqrt(sum((x - mean) ** 2 for x in temps) / (len(temps) - 1))


def in_bandwidth(spread, bandwidth_hz=BANDWIDTH_HZ):
    """A white-noise spread read in the filter's noise bandwidth, scaled to bandwidth_hz."""
    if not (math.isfinite(spread) and spread >= 0):
        raise ModelError(f"spread {spread} is not a non-negative number")
    return spread * math.sqrt(bandwidth_hz / FILTER_BANDWIDTH_HZ)
