"""loops bench"""
import os
import re
import subprocess
import sys

CORE = "pdsm_gm_core"
BOOSTER_NETS = ["gna", "gnb", "gpa", "gpb"]
MOS_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
INTEG = "pdsm_integ"
# the integrator's loops, opened at the op-amp's input gates and at the stage-1 loads' gates
INTEG_NETS = ["vgp", "vgn", "cmc"]
FIGURES = ["pm_boost_deg", "pm_cm_deg", "pm_integ_deg", "fold_sat_mv", "integ_sat_mv", "gfold_us"]

# Stack devices of the gm-stage: model, block of their nets, gate nets, drain or source nets.
# Switches and the boosters' chopped mirrors are left out: the switches work in triode,
# and one mirror device is always a diode, whose Vdsat in PSP sits within 30 mV of its Vds.
STACK_GROUPS = {
    "pair_tail": ("sg13_lv_pmos", "", {"vbp"}, {"tail"}),
    "pair": ("sg13_lv_pmos", "", {"inp", "inn"}, {"fx", "fy"}),
    "fold_src": ("sg13_lv_nmos", "", {"vbn"}, {"fx", "fy"}),
    "ncas": ("sg13_lv_nmos", "", {"gna", "gnb"}, {"sna", "snb"}),
    "top_src": ("sg13_lv_pmos", "", {"vtop"}, {"ta", "tb"}),
    "pcas": ("sg13_lv_pmos", "", {"gpa", "gpb"}, {"spa", "spb"}),
    "nbst_tail": ("sg13_lv_pmos", "xnb", {"vbp"}, {"bt"}),
    "nbst_pair": ("sg13_lv_pmos", "xnb", {"ga", "gb"}, {"fa", "fb"}),
    "nbst_sink": ("sg13_lv_nmos", "xnb", {"vbn"}, {"fa", "fb"}),
    "nbst_cas": ("sg13_lv_nmos", "xnb", {"vbnc"}, {"ka", "kb"}),
    "pbst_tail": ("sg13_lv_nmos", "xpb", {"vbn"}, {"bt"}),
    "pbst_pair": ("sg13_lv_nmos", "xpb", {"ga", "gb"}, {"ua", "ub"}),
    "pbst_top": ("sg13_lv_pmos", "xpb", {"vbp"}, {"ua", "ub"}),
    "pbst_cas": ("sg13_lv_pmos", "xpb", {"vbpc"}, {"wa", "wb"}),
}
# nets of the integrator op-amp's first stage
STAGE1_NETS = {"tail", "x1a", "x1b"}


class BenchError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subckt_span(lines, name):
    start = end = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = i
        elif start is not None and words and words[0].lower() == ".subckt":
            break
        elif start is not None and words and words[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise BenchError(f"subckt {name} not found or not closed")
    return start, end


def mos(line):
    """(name, [d, g, s, b], model) of a MOS instance line, else None"""
    words = line.split()
    if len(words) >= 6 and words[0][:1].lower() == "x" and words[5].lower() in MOS_MODELS:
        return words[0], words[1:5], words[5].lower()
    return None


def open_loops(text, subckt, nets):
    """Move every MOS gate on each net to net_gate; both become ports (net, net_gate).

    A diode-connected device keeps its gate on the net: it loads the driver's side. A net
    that is a port already adds net_gate alone."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, subckt)
    gates = {net: 0 for net in nets}
    others = {net: 0 for net in nets}
    for i in range(start + 1, end):
        words = lines[i].split()
        device = mos(lines[i])
        if device:
            _, pins, _ = device
            if pins[1] in gates and pins[0] != pins[1]:
                gates[pins[1]] += 1
                words[2] = pins[1] + "_gate"
            for pin in pins[0:1] + pins[2:]:
                if pin in others:
                    others[pin] += 1
            lines[i] = " ".join(words)
        elif words and not words[0].startswith("*"):
            for word in words[1:]:
                if word in others:
                    others[word] += 1
    for net in nets:
        if gates[net] == 0 or others[net] == 0:
            raise BenchError(f"net {net} of {subckt}: {gates[net]} gates, {others[net]} other pins")
    ports = [word.lower() for word in lines[start].split()[2:] if "=" not in word]
    lines[start] += " " + " ".join(f"{net}_gate" if net in ports else f"{net} {net}_gate" for net in nets)
    return "\n".join(lines) + "\n"


def subckts(text):
    """Ports and logical lines of every subcircuit in a netlist"""
    found, current = {}, None
    for line in logical_lines(text):
        words = re.split(r"\s\$", line, maxsplit=1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found[words[1].lower()] = (
                [w.lower() for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def flatten(text, subckt, path):
    """MOS devices of a subcircuit as (path, model, [d, g, s, b]), sub-instances expanded.

    An inner net is named instance_net, as the layout names the extracted core's nets."""
    cells = subckts(text)
    if subckt not in cells:
        raise BenchError(f"subckt {subckt} not found")

    def walk(name, prefix, nets, where):
        for words in cells[name][1]:
            if words[0][:1].lower() != "x":
                continue
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            pins = [nets.get(n, prefix + n) for n in nodes[:-1]]
            model = nodes[-1]
            if model in MOS_MODELS:
                yield where + [words[0].lower()], model, pins[:4]
            elif model in cells:
                inner = dict(zip(cells[model][0], pins))
                yield from walk(model, words[0].lower() + "_", inner, where + [words[0].lower()])

    ports = cells[subckt][0]
    return list(walk(subckt, "", dict(zip(ports, ports)), [path]))


def local(net):
    """(block, name) of a net: inner booster nets carry their instance, xnba_fa is ('xnb', 'fa')"""
    match = re.fullmatch(r"(x[np]b)[ab]_(.+)", net)
    return (match.group(1), match.group(2)) if match else ("", net)


def stack_groups(devices):
    """The signal path's stack devices of the gm-stage, by role, found by their connections.

    Either orientation is taken, because an extracted finger may have drain and source
    swapped; PSP reports Vds and Vdsat in the device's own orientation and sign."""
    groups = {name: [] for name in STACK_GROUPS}
    for path, model, (drain, gate, source, _) in devices:
        ends = {local(drain), local(source)}
        for name, (kind, block, gates, nodes) in STACK_GROUPS.items():
            if model == kind and local(gate)[1] in gates and any((block, n) in ends for n in nodes):
                groups[name].append((path, model))
    empty = [name for name, found in groups.items() if not found]
    if empty:
        raise BenchError(f"no devices found for {', '.join(empty)}")
    return groups


def stage1_devices(devices):
    """Integrator stage 1: every MOS with its drain or source on a stage-1 net, reset
    switches excepted"""
    found = [(path, model) for path, model, (drain, gate, source, _) in devices
             if {drain, source} & STAGE1_NETS and gate not in ("rst", "rstb")]
    if len(found) < 5:
        raise BenchError(f"only {len(found)} integrator stage-1 devices found")
    return found


def vector(path, model, what):
    return f"@n.{'.'.join(path)}.{MOS_MODELS[model]}[{what}]"


def minimum_lines(figure, devices):
    """ngspice lines: the smallest Vds - Vdsat of devices, in mV, as figure"""
    out = []
    for k, (path, model) in enumerate(devices):
        margin = f"1000 * ({vector(path, model, 'vds')} - {vector(path, model, 'vdss')})"
        if k == 0:
            out.append(f"let {figure} = {margin}")
        else:
            out += [f"let sat = {margin}", f"if sat lt {figure}", f"  let {figure} = sat", "end"]
    return out


def saturation_lines(groups, stage1, fold_devices):
    """ngspice lines: each group's smallest margin, fold_sat_mv over the gm-stage's
    groups, integ_sat_mv over stage 1, and the conductance of node fx"""
    out = []
    for name, devices in groups.items():
        out += minimum_lines(f"{name}_mv", devices)
    out += minimum_lines("integ_sat_mv", stage1)
    first, *rest = groups
    out.append(f"let fold_sat_mv = {first}_mv")
    for name in rest:
        out += [f"if {name}_mv lt fold_sat_mv", f"  let fold_sat_mv = {name}_mv", "end"]
    terms = [vector(path, model, "gds") for path, model, pins in fold_devices
             if "fx" in (pins[0], pins[2]) and pins[1] in ("vbn", "inp", "inn")]
    out.append("let gfold_us = 1e6 * (" + " + ".join(terms) + ")")
    out += [f'echo "{name}_mv = $&{name}_mv"' for name in groups]
    out += ['echo "fold_sat_mv = $&fold_sat_mv"', 'echo "integ_sat_mv = $&integ_sat_mv"',
            'echo "gfold_us = $&gfold_us"']
    return "\n".join(out) + "\n"


def spiceinit():
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    names = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {os.path.join(osdi, n)}.osdi\n" for n in names)


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    print("loops: opening the booster loops in", CORE, flush=True)
    cells = open_loops(netlist, CORE, BOOSTER_NETS)
    print("loops: opening the integrator's loops in", INTEG, flush=True)
    cells = open_loops(cells, INTEG, INTEG_NETS)
    core = flatten(netlist, CORE, "xcore")
    groups = stack_groups(core)
    stage1 = stage1_devices(flatten(netlist, INTEG, "xint"))
    with open(os.path.join(run_dir, "loops_cells.spice"), "w") as f:
        f.write(header + "\n" + cells)
    deck = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "loops.sp")).read()
    marker = "* @saturation:"
    if marker not in deck:
        raise BenchError("loops.sp has no @saturation marker")
    at = deck.index(marker)
    at = deck.index("\n", at) + 1
    deck = deck[:at] + saturation_lines(groups, stage1, core) + deck[at:]
    with open(os.path.join(run_dir, "loops.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(spiceinit())
    print("loops: running ngspice", flush=True)
    run = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "loops.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    printed = [line for line in run.stdout.splitlines() if " = " in line or line.startswith(("boost", "cm_", "integ"))]
    print("\n".join(printed))
    found = {line.split(" = ")[0].strip() for line in printed if " = " in line}
    missing = [name for name in FIGURES if name not in found]
    if run.returncode != 0 or missing or "rror" in run.stdout + run.stderr:
        raise BenchError(f"ngspice exit {run.returncode}, missing {missing} (see loops.log)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as exc:
        print(f"loops: {exc}", file=sys.stderr)
        sys.exit(1)
