"""pdsm_digital through the stock ORFS flow"""
import json
import os
import re
import shutil
import subprocess
import sys
import time

CONFIG = "flow/config.mk"
CORNERS = ["slow", "fast"]
THREADS = 2
SUBDIR = os.path.join("ihp-sg13g2", "pdsm_digital", "base")
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CLOCK_OUTPUTS = ["drive", "ch1", "cmp_clk", "int_rst", "ch2"]
LIBERTY = os.path.join("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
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


LIBERTY_TOKEN = re.compile(
    r"/\*.*?\*/"                                   # comment
    r"|(?P<group>\w+)\s*\((?P<name>[^)]*)\)\s*\{"  # group header
    r"|(?P<close>\})"
    r"|(?P<key>\w+)\s*:\s*(?P<value>\"[^\"]*\"|[^;]*);", re.S)


def read_liberty(path):
    """{cell: (is_flop, output pins)} from a Liberty file: a flip-flop is a cell with an ff
    group, and an output pin has direction output."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as exc:
        raise FlowError(f"cannot read {path}: {exc}") from exc
    cells = {}
    stack = []
    for token in LIBERTY_TOKEN.finditer(text):
        if token.group("group"):
            stack.append((token.group("group"), token.group("name").strip().strip('"')))
            if len(stack) == 2 and stack[0][0] == "library" and stack[1][0] == "cell":
                cells[stack[1][1]] = [False, set()]
            elif len(stack) == 3 and stack[1][0] == "cell" and stack[2][0] == "ff":
                cells[stack[1][1]][0] = True
        elif token.group("close"):
            if not stack:
                raise FlowError(f"{path}: unbalanced braces")
            stack.pop()
        elif token.group("key") == "direction" and len(stack) == 3 and stack[1][0] == "cell" \
                and stack[2][0] == "pin" and token.group("value").strip().strip('"') == "output":
            cells[stack[1][1]][1].add(stack[2][1])
    if stack or not cells:
        raise FlowError(f"{path}: not a complete Liberty library")
    return {cell: (flop, frozenset(pins)) for cell, (flop, pins) in cells.items()}


NETLIST_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", re.S)
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
STATEMENT_INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")


def net_name(text):
    """A net as the netlist writes it, without the escape of an escaped name."""
    text = text.strip()
    return text[1:] if text.startswith("\\") else text


def read_netlist(path, top):
    """Outputs, assigns and instances of the top module of a gate-level netlist."""
    try:
        with open(path) as handle:
            text = NETLIST_COMMENT.sub(" ", handle.read())
    except OSError as exc:
        raise FlowError(f"cannot read {path}: {exc}") from exc
    found = re.search(rf"\bmodule\s+{top}\b(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise FlowError(f"{path}: no complete module {top}")
    outputs, assigns, instances = set(), [], []
    for statement in found.group(1).split(";")[1:]:
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "inout", "wire", "supply0", "supply1"):
            continue
        if words[0] == "output":
            names = re.sub(r"\[[^]]*\]", " ", words[1])
            outputs.update(net_name(name) for name in names.replace(",", " ").split())
            continue
        if words[0] == "assign":
            left, equal, right = words[1].partition("=")
            if not equal:
                raise FlowError(f"{path}: cannot read 'assign {words[1]}'")
            assigns.append((net_name(left), net_name(right)))
            continue
        instance = STATEMENT_INSTANCE.match(statement)
        if not instance:
            raise FlowError(f"{path}: cannot read statement '{statement[:80]}'")
        pins = {net_name(pin): net_name(net) for pin, net in PIN.findall(instance.group(3))}
        instances.append((instance.group(1), net_name(instance.group(2)), pins))
    return outputs, assigns, instances


def output_drivers(netlist, liberty, top, ports):
    """{port: (cell, instance, pin, is_flop)}: the one cell output on each port's net. A net
    joined to the port by an assign is the same net; a port that is missing, undriven or
    driven twice, or a cell that the Liberty does not hold, fails."""
    outputs, assigns, instances = netlist
    alias = {}

    def root(net):
        while alias.get(net, net) != net:
            net = alias[net]
        return net

    for left, right in assigns:
        alias[root(left)] = root(right)
    drivers = {}
    for port in ports:
        if port not in outputs:
            raise FlowError(f"{top}: no output port {port}")
        found = []
        for cell, name, pins in instances:
            for pin, net in pins.items():
                if net and root(net) == root(port):
                    if cell not in liberty:
                        raise FlowError(f"{top}: cell {cell} of {name} is not in the Liberty")
                    flop, cell_outputs = liberty[cell]
                    if pin in cell_outputs:
                        found.append((cell, name, pin, flop))
        if len(found) != 1:
            raise FlowError(f"{top}: port {port} has {len(found)} drivers, expected 1")
        drivers[port] = found[0]
    return drivers


def flop_outputs(netlist_path, liberty_path, top="pdsm_digital", ports=CLOCK_OUTPUTS):
    """How many of the ports a flip-flop's own output pin drives (Q, or Q_N of a flip-flop
    that sets on reset), with no cell between; and the driver of each."""
    drivers = output_drivers(read_netlist(netlist_path, top), read_liberty(liberty_path), top, ports)
    return sum(flop for _, _, _, flop in drivers.values()), drivers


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
        count, drivers = flop_outputs(os.path.join(work, "results", SUBDIR, "6_final.v"),
                                      os.path.join(platform(), LIBERTY))
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        sys.exit(1)
    for port, (cell, name, pin, flop) in drivers.items():
        print(f"flow: {port} driven by {cell} {name} pin {pin}, {'a' if flop else 'not a'} flip-flop")
    print(f"flop_outputs = {count}")
    for name in ["route_drc", "antenna_nets", "klayout_drc"]:
        print(f"{name} = {result[name]}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"violations = {result['violations']}")


if __name__ == "__main__":
    main()
