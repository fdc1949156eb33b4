"""pdsm_digital through the stock ORFS flow"""
import json
import os
import shutil
import subprocess
import sys
import time

CONFIG = "flow/config.mk"
CORNERS = ["slow", "fast"]
THREADS = 2
SUBDIR = os.path.join("ihp-sg13g2", "pdsm_digital", "base")
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
METRICS = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
    "route_drc": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "antenna_nets": ("5_2_route.json", "detailedroute__antenna__violating__nets"),
}


class FlowError(Exception):
    pass


def read_metric(path, key):
    """One number from an ORFS metrics file; a missing file or key, or a value that is not a
    finite number, fails."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as exc:
        raise FlowError(f"cannot read {path}: {exc}") from exc
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value \
            or value in (float("inf"), float("-inf")):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def read_drc_count(path):
    """Violation count of KLayout's DRC: the lyrdb report must be there and close, and each
    violation is one <item>."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as exc:
        raise FlowError(f"cannot read {path}: {exc}") from exc
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError(f"{path}: not a complete KLayout report database")
    return text.count("<item>")


def check_corners(path):
    """The final timing report must hold paths at the slow and the fast corner, or the
    slacks judge only one of them."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as exc:
        raise FlowError(f"cannot read {path}: {exc}") from exc
    for corner in CORNERS:
        if f"Corner: {corner}" not in text:
            raise FlowError(f"{path}: no path at the {corner} corner")


def figures(log_dir, report_dir):
    """The bench's figures from a finished flow: both slacks, and violations as the sum of
    detailed-route DRC errors, antenna nets and KLayout DRC items."""
    check_corners(os.path.join(report_dir, "6_finish.rpt"))
    result = {name: read_metric(os.path.join(log_dir, file), key)
              for name, (file, key) in METRICS.items()}
    result["klayout_drc"] = read_drc_count(os.path.join(report_dir, "6_drc.lyrdb"))
    result["violations"] = result["route_drc"] + result["antenna_nets"] + result["klayout_drc"]
    return result


def run_flow(root, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME is not set to the ORFS flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(root, CONFIG)}",
            f"WORK_HOME={work}", f"PROJECT={root}", f"NUM_CORES={THREADS}"]
    with open(os.path.join(work, "flow.log"), "w") as log:
        for step in STEPS:
            run_step(step, make + [step], log, work)

        # Check the layout without the chip-level density rules: their windows are
        # larger than this block, and the chip's fill meets them.
        gds = os.path.join(work, "results", SUBDIR, "6_final.gds")
        drc = ["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={drc_report(work)}",
               "-rd", "densityRules=false", "-r", os.path.join(platform(), "drc", "sg13g2_minimal.lydrc")]
        run_step("drc", drc, log, work)


def run_step(step, command, log, work):
    start = time.time()
    print(f"flow: {step}", flush=True)
    status = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT)
    print(f"flow: {step} done in {time.time() - start:.0f} s, exit {status}", flush=True)
    if status != 0:
        raise FlowError(f"{step} failed (exit {status}), see {work}/flow.log")


def platform():
    return os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")


def drc_report(work):
    return os.path.join(work, "reports", SUBDIR, "6_drc.lyrdb")


def main():
    root = os.getcwd()
    work = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(root, "build")), "flow")
    try:
        run_flow(root, work)
        result = figures(os.path.join(work, "logs", SUBDIR), os.path.join(work, "reports", SUBDIR))
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        sys.exit(1)
    for name in ["route_drc", "antenna_nets", "klayout_drc"]:
        print(f"{name} = {result[name]}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"violations = {result['violations']}")


if __name__ == "__main__":
    main()
