"""loops bench"""
import os
import subprocess
import sys

CORE = "pdsm_gm_core"
BOOSTER_NETS = ["gna", "gnb", "gpa", "gpb"]
MOS_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
FOLD_NODES = ["fx", "fy"]
FIGURES = ["pm_boost_deg", "pm_cm_deg", "pm_integ_deg", "fold_sat_mv", "gfold_us"]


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
    """Move every MOS gate on each net to net_gate; both become ports (net, net_gate)."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, subckt)
    gates = {net: 0 for net in nets}
    others = {net: 0 for net in nets}
    for i in range(start + 1, end):
        words = lines[i].split()
        device = mos(lines[i])
        if device:
            _, pins, _ = device
            if pins[1] in gates:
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
    lines[start] += " " + " ".join(f"{net} {net}_gate" for net in nets)
    return "\n".join(lines) + "\n"


def fold_devices(text, subckt):
    """Folding sources and pair devices, found by their connections.

    Either orientation is taken, because an extracted finger may have drain and source
    swapped and PSP reports its operating point in the device's own orientation."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, subckt)
    sources, pair = [], []
    for line in lines[start + 1:end]:
        device = mos(line)
        if not device:
            continue
        name, (drain, gate, source, _), model = device
        ends = {drain, source}
        node = next((n for n in FOLD_NODES if n in ends), None)
        if node is None:
            continue
        if model == "sg13_lv_nmos" and gate == "vbn" and ends == {node, "vss"}:
            sources.append((name.lower(), model, node))
        elif model == "sg13_lv_pmos" and gate in ("inp", "inn"):
            pair.append((name.lower(), model, node))
    if not {d for *_, d in sources} >= set(FOLD_NODES) or not pair:
        raise BenchError(f"folding sources or pair not found in {subckt}")
    return sources, pair


def fold_lines(sources, pair, instance="xcore"):
    """ngspice lines: smallest Vds - Vdsat of the folding sources, conductance of node fx"""
    def vec(name, model, what):
        return f"@n.{instance}.{name}.{MOS_MODELS[model]}[{what}]"
    out = []
    for k, (name, model, _) in enumerate(sources):
        out.append(f"let s{k} = {vec(name, model, 'vds')} - {vec(name, model, 'vdss')}")
        out.append(f"let fold_sat_mv = 1000 * s{k}" if k == 0 else
                   f"if s{k} lt fold_sat_mv / 1000\n  let fold_sat_mv = 1000 * s{k}\nend")
    terms = [vec(n, m, "gds") for n, m, d in sources + pair if d == "fx"]
    out.append("let gfold_us = 1e6 * (" + " + ".join(terms) + ")")
    out.append('echo "fold_sat_mv = $&fold_sat_mv"')
    out.append('echo "gfold_us = $&gfold_us"')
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
    sources, pair = fold_devices(netlist, CORE)
    with open(os.path.join(run_dir, "loops_cells.spice"), "w") as f:
        f.write(header + "\n" + cells)
    deck = open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "loops.sp")).read()
    marker = "* @fold:"
    if marker not in deck:
        raise BenchError("loops.sp has no @fold marker")
    at = deck.index(marker)
    at = deck.index("\n", at) + 1
    deck = deck[:at] + fold_lines(sources, pair) + deck[at:]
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
