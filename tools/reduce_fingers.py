#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

PROGRAM = "reduce_fingers.py"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class InputError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise InputError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# FINGERS

class Finger:
    def __init__(self, line, number):
        fields = line.split()
        where = f"line {number}"
        if len(fields) < 6 or any("=" in field for field in fields[1:6]):
            raise InputError(f"{where}: a MOS line needs four nets and a model: {line!r}")
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = fields[:6]
        self.params = {}
        for field in fields[6:]:
            key, equals, text = field.partition("=")
            if not equals or not key:
                raise InputError(f"{where}: {field!r} is not a parameter")
            self.params[key.lower()] = text
        for key in ("w", "l", *JUNCTION):
            if key not in self.params:
                raise InputError(f"{where}: {self.name} has no {key}")
        self.sizes = {key: value(self.params[key], where) for key in ("w", "l", *JUNCTION)}
        if "m" in self.params and value(self.params["m"], where) != 1:
            raise InputError(f"{where}: {self.name} carries m, which a reduction would lose")

    def key(self):
        # Drain and source are interchangeable, so a finger drawn the other way round joins its neighbours.
        fixed = tuple(sorted((k, v) for k, v in self.params.items() if k not in ("w", "l", *JUNCTION)))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), self.sizes["w"],
                self.sizes["l"], fixed)


def merged_line(fingers):
    # The kit's model multiplies every current, charge and junction by m and draws one mismatch sample for the
    # m-fold area, so m copies of the mean finger give the sum of the fingers. ng with the total width would not:
    # PSP gives a multi-finger device about a fifth less gate-drain capacitance than its fingers drawn apart.
    first = fingers[0]
    totals = dict.fromkeys(JUNCTION, 0.0)
    for finger in fingers:
        same = finger.drain == first.drain
        totals["ad"] += finger.sizes["ad" if same else "as"]
        totals["pd"] += finger.sizes["pd" if same else "ps"]
        totals["as"] += finger.sizes["as" if same else "ad"]
        totals["ps"] += finger.sizes["ps" if same else "pd"]
    count = len(fingers)
    kept = [f"{k}={v}" for k, v in first.params.items() if k not in JUNCTION]
    sizes = [f"{k}={totals[k] / count:.6g}" for k in JUNCTION]
    return " ".join([first.name, first.drain, first.gate, first.source, first.bulk, first.model, *sizes, *kept,
                     f"m={count}"])


# NETLIST

def reduce(text):
    """The netlist with every group of parallel MOS fingers written as one instance with m at its first finger."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise InputError("no .subckt")
    groups, out = {}, []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) >= 6 and fields[0][:1] in "Xx" and fields[5] in MOS_MODELS:
            finger = Finger(line, number)
            if finger.drain == finger.source:
                raise InputError(f"line {number}: {finger.name} has drain and source on one net")
            key = finger.key()
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append(finger)
        else:
            out.append(line)
    if not groups:
        raise InputError("no MOS devices")
    text = "\n".join(merged_line(groups[item]) if isinstance(item, tuple) else item for item in out) + "\n"
    return text, sum(len(group) for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Parallel MOS fingers of an extracted netlist as one device each.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.netlist).read_text(encoding="ascii")
        except (OSError, UnicodeDecodeError) as error:
            raise InputError(f"{args.netlist}: {getattr(error, 'strerror', None) or 'not a text netlist'}") from None
        reduced, before, after = reduce(text)
    except InputError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(reduced)
    print(f"{PROGRAM}: {before} MOS fingers as {after} devices in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
