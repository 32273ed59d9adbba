#!/usr/bin/env python3
import argparse
import math
import re
import sys
from collections import defaultdict

PROGRAM = "coupling.py"
VALUE_PATTERN = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?\Z", re.IGNORECASE)
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class InputError(Exception):
    pass


# NETLIST

def parse_value(text):
    match = VALUE_PATTERN.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALES[match.group(2) and match.group(2).lower()]
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


def logical_lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text netlist") from None

    lines = []
    for number, line in enumerate(raw, 1):
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def cell_lines(path, cell):
    lines = logical_lines(path)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        return lines

    selected, inside, found = [], False, False
    for number, line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise InputError(f"{path}:{number}: .subckt with no name")
            inside = fields[1].lower() == cell.lower()
            found = found or inside
            if inside:
                selected.append((number, line))
        elif keyword == ".ends":
            inside = False
        elif inside:
            selected.append((number, line))
    if not found:
        raise InputError(f"{path}: no subcircuit {cell}")
    return selected


def read_capacitance(path, cell):
    """Coupling in fF between each pair of nets, and the set of every net named in the cell."""
    coupling = defaultdict(float)
    nets = set()
    count = 0
    for number, line in cell_lines(path, cell):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            nets.update(fields[2:])
            continue
        if fields[0].startswith("."):
            continue

        nodes = [field for field in fields[1:] if "=" not in field][:-1]
        nets.update(nodes)
        if fields[0].startswith("c"):
            if len(fields) != 4:
                raise InputError(f"{path}:{number}: capacitor line is not 'name node node value': {line!r}")
            try:
                value = parse_value(fields[3])
            except ValueError:
                raise InputError(f"{path}:{number}: bad capacitance {fields[3]!r}") from None
            coupling[frozenset(fields[1:3])] += value * 1e15
            count += 1
    if count == 0:
        raise InputError(f"{path}: no capacitors in {cell}, so this is no extracted netlist")
    return coupling, nets


# IMBALANCE

def net_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise argparse.ArgumentTypeError("empty net list")
    return names


def labelled(names):
    pairs = []
    for name in names:
        label, _, net = name.partition("=")
        pairs.append((label, net or label))
    return pairs


def imbalances(coupling, nets, pairs, victims):
    """Rows of (first, second, label, C to first, C to second, imbalance) in fF."""
    for net in [*(net for pair in pairs for net in pair), *(net for _, net in victims)]:
        if net.lower() not in nets:
            raise InputError(f"net {net} is not in the netlist")

    rows = []
    for first, second in pairs:
        for label, victim in victims:
            if victim.lower() in (first.lower(), second.lower()):
                raise InputError(f"net {victim} is both a victim and an aggressor")
            c_first = coupling.get(frozenset((first.lower(), victim.lower())), 0.0)
            c_second = coupling.get(frozenset((second.lower(), victim.lower())), 0.0)
            rows.append((first, second, label, c_first, c_second, abs(c_first - c_second)))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--gates", type=net_list, default=["LGP", "LGN"])
    parser.add_argument("--pins", type=net_list, default=["LOP", "LON"])
    parser.add_argument("--victims", type=net_list, default=["QP", "QN", "GP", "GN", "RFP", "RFN"])
    options = parser.parse_args(argv)

    try:
        pairs = [options.gates, options.pins]
        for pair in pairs:
            if len(pair) != 2:
                raise InputError(f"expected two nets, got {','.join(pair)}")
        coupling, nets = read_capacitance(options.netlist, options.cell)
        rows = imbalances(coupling, nets, pairs, labelled(options.victims))
    except InputError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1

    for first, second, label, c_first, c_second, imbalance in rows:
        victim = label.lower()
        print(f"c_{first.lower()}_{victim}_ff = {c_first:.4f}")
        print(f"c_{second.lower()}_{victim}_ff = {c_second:.4f}")
        print(f"imbalance_{first.lower()}_{victim}_ff = {imbalance:.4f}")
    worst = max(rows, key=lambda row: row[5])
    print(f"worst: {worst[0]}/{worst[1]} against {worst[2]}")
    print(f"imbalance_ff = {worst[5]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
