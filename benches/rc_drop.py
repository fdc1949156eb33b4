"""Supply drop at the boosters, from the rc extraction's operating point"""
import re
import sys

PREFIX = "xgm.xcore."
P_BOOSTER = re.compile(r"xpb[ab]_")
N_BOOSTER = re.compile(r"xnb[ab]_")


class DropError(Exception):
    pass


def booster_supply_nodes(netlist):
    """vdd nodes of the P-boosters' devices and vss nodes of the N-boosters' devices,
    named as in the extracted core (an instance is a booster's when one of its nets is)"""
    p_nodes, n_nodes = set(), set()
    for line in netlist.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) < 6 or not words[0][:1] in "Xx":
            continue
        pins = words[1:5]
        if any(P_BOOSTER.match(pin) for pin in pins):
            p_nodes.update(pin for pin in pins if pin.startswith("vdd"))
        if any(N_BOOSTER.match(pin) for pin in pins):
            n_nodes.update(pin for pin in pins if pin.startswith("vss"))
    if not p_nodes or not n_nodes:
        raise DropError(f"{len(p_nodes)} P-booster vdd nodes and {len(n_nodes)} N-booster vss nodes found")
    return p_nodes, n_nodes


def read_op(text):
    """Node voltages of ngspice's 'print all' (name = value), the core's prefix taken off"""
    voltages = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, value = (part.strip() for part in line.split(" = ", 1))
        try:
            voltages[name.removeprefix(PREFIX)] = float(value)
        except ValueError as exc:
            raise DropError(f"unreadable line: {line.strip()}") from exc
    if "vdd" not in voltages:
        raise DropError("no vdd in the operating point")
    return voltages


def drops(p_nodes, n_nodes, voltages):
    """Largest vdd drop at a P-booster device and vss rise at an N-booster device (V)"""
    missing = sorted((p_nodes | n_nodes) - set(voltages) - {"vss"})
    if missing:
        raise DropError(f"no voltage for {', '.join(missing[:5])}")
    vdd = voltages["vdd"]
    drop = max(vdd - voltages[node] for node in p_nodes)
    rise = max(voltages.get(node, 0.0) for node in n_nodes)
    return drop, rise


def main(argv):
    netlist, op = open(argv[1]).read(), open(argv[2]).read()
    drop, rise = drops(*booster_supply_nodes(netlist), read_op(op))
    print(f"p_booster_vdd_drop_mv = {1000 * drop:.3f}")
    print(f"n_booster_vss_rise_mv = {1000 * rise:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DropError, OSError, IndexError) as exc:
        print(f"rc_drop: {exc}", file=sys.stderr)
        sys.exit(1)
