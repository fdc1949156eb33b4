#!/usr/bin/env python3
"""Reduced extraction of a drawn cell"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
PREFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""))


class NetlistError(Exception):
    pass


def parse_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def format_number(value):
    if value == 0:
        return "0"
    prefix_scale, prefix = PREFIXES[0]
    for scale, name in PREFIXES:
        if abs(value) >= scale:
            prefix_scale, prefix = scale, name
    return f"{value / prefix_scale:.6g}{prefix}"


def parse_parameters(tokens, where):
    parameters = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"{where}: '{token}' is not a name=value parameter")
        parameters[name.lower()] = value
    return parameters


def join_continuations(lines, path):
    joined = []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text))
    return joined


def parse_mos(tokens, where):
    if len(tokens) < 6 or "=" in "".join(tokens[:6]) or any("=" not in token for token in tokens[6:]):
        raise NetlistError(f"{where}: a MOS instance needs exactly four nets, its model and name=value parameters")
    name, drain, gate, source, body, model = tokens[:6]
    parameters = parse_parameters(tokens[6:], where)
    for required in ("w", "l"):
        if required not in parameters:
            raise NetlistError(f"{where}: MOS instance {name} has no {required}")
    values = {key: parse_number(parameters[key], where) for key in SUMMED if key in parameters}
    values.setdefault("ng", 1.0)
    length = parse_number(parameters["l"], where)
    others = tuple(sorted((key, value) for key, value in parameters.items() if key not in SUMMED and key != "l"))
    return {
        "name": name, "drain": drain, "gate": gate, "source": source, "body": body, "model": model,
        "l": parameters["l"], "values": values, "others": others,
        "key": (frozenset((drain, source)), gate, body, model.lower(), length, others,
                frozenset(key for key in parameters if key in SUMMED and key != "ng")),
    }


def check_other(tokens, where):
    kind = tokens[0][0].upper()
    if kind == "C" or kind == "R":
        if len(tokens) < 4:
            raise NetlistError(f"{where}: {tokens[0]} needs two nets and a value")
        parse_number(tokens[3], where)
        parse_parameters(tokens[4:], where)
    elif kind == "X":
        nets = [token for token in tokens[1:] if "=" not in token]
        if len(nets) < 2:
            raise NetlistError(f"{where}: {tokens[0]} needs nets and a subcircuit")
        first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        parse_parameters(tokens[first_parameter:], where)
    else:
        raise NetlistError(f"{where}: '{tokens[0]}' is no element this script knows")


def merged_line(group):
    first = group[0]
    totals = {}
    for device in group:
        swapped = device["drain"] != first["drain"]
        for key, value in device["values"].items():
            target = SWAPPED.get(key, key) if swapped else key
            totals[target] = totals.get(target, 0.0) + value
    fields = [first["name"], first["drain"], first["gate"], first["source"], first["body"], first["model"]]
    fields.append(f"w={format_number(totals['w'])}")
    fields.append(f"l={first['l']}")
    fields.append(f"ng={int(round(totals['ng']))}")
    fields += [f"{key}={format_number(totals[key])}" for key in ("as", "ad", "ps", "pd") if key in totals]
    fields += [f"{key}={value}" for key, value in first["others"]]
    return " ".join(fields)


def reduce_netlist(lines, path="netlist"):
    entries = []
    groups = {}
    counts = {"mos": 0, "merged": 0, "capacitors": 0, "other": 0}
    subcircuit = None
    for number, text in join_continuations(lines, path):
        where = f"{path}:{number}"
        tokens = text.split()
        if not tokens or tokens[0].startswith("*"):
            entries.append(text)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            subcircuit = tokens[1]
            entries.append(text)
        elif head == ".ends":
            subcircuit = None
            entries.append(text)
        elif head == ".end":
            entries.append(text)
        elif head.startswith("x") and any(token.lower() in MOS_MODELS for token in tokens[1:]):
            device = parse_mos(tokens, where)
            counts["mos"] += 1
            key = (subcircuit,) + device["key"]
            if key in groups:
                groups[key].append(device)
            else:
                groups[key] = [device]
                entries.append(groups[key])
        else:
            check_other(tokens, where)
            counts["capacitors" if head.startswith("c") else "other"] += 1
            entries.append(text)
    output = []
    for entry in entries:
        if isinstance(entry, list):
            counts["merged"] += 1
            output.append(merged_line(entry))
        else:
            output.append(entry)
    return output, counts


def main():
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("extracted", type=Path, help="Magic's netlist from signoff extract")
    parser.add_argument("reduced", type=Path, help="the reduced netlist to write")
    arguments = parser.parse_args()

    # Read and merge
    try:
        lines = arguments.extracted.read_text().splitlines()
        if not any(line.split() and line.split()[0].lower() == ".subckt" for line in lines):
            raise NetlistError(f"{arguments.extracted}: no .subckt")
        output, counts = reduce_netlist(lines, str(arguments.extracted))
    except (OSError, NetlistError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    if counts["mos"] == 0:
        print(f"reduce: {arguments.extracted}: no MOS instance", file=sys.stderr)
        return 1

    # Write with the generator line first
    header = (f"* generated by layout/reduce.py from Magic's extraction {arguments.extracted.name} "
              f"(parallel MOS fingers merged; every capacitor kept)")
    arguments.reduced.parent.mkdir(parents=True, exist_ok=True)
    arguments.reduced.write_text("\n".join([header] + output) + "\n")
    print(f"reduce: {arguments.extracted} -> {arguments.reduced}: {counts['mos']} MOS instances into "
          f"{counts['merged']}, {counts['capacitors']} capacitors and {counts['other']} other elements kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
