#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import coupling  # noqa: E402
import mixer_figures  # noqa: E402
import tones  # noqa: E402

PROGRAM = "model_blocks.py"
ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"
BENCH = ROOT / "bench"
DECKS = BENCH / "model"
DRIVE = BENCH / "drive.sp"
CAL_IDLE = BENCH / "cal_idle.sp"
CALIBRATION_PINS = "cal_sel cc6 cc5 cc4 cc3 cc2 cc1 cc0"
INNER_NETS = ("QP", "QN", "GP", "GN", "LGP", "LGN", "IF_OUTP", "IF_OUTN", "RFP", "RFN")
PARAMETERS = ("A1", "A3", "ZIN", "K_USB", "K_LSB", "C3", "H_USB", "H_LSB", "H_LO", "VOS_MV", "LSB_MV", "RESIDUAL_V")
POSITIVE = ("A1", "ZIN", "K_USB", "K_LSB", "H_USB", "H_LSB", "H_LO")
NONZERO = ("LSB_MV",)
TRIM_CODES = (32, 64, 96)

# CUBIC FITS
FIT_ORDERS = (1, 3, 5, 7)
FIT_RESIDUAL = 1e-3

# TONE WINDOW
# A deck's transient must reach the end of its window.
SETTLE = mixer_figures.SETTLE
WINDOW = mixer_figures.WINDOW
STEP = mixer_figures.STEP

# TWO TONES
TWO_TONE_DBM = -32.0
TONE_SPACING_HZ = 2e6
SOURCE_OHM = 100.0
TWO_TONE_SETTLE = 550e-9
TWO_TONE_WINDOW = 500e-9

ERROR_PATTERNS = (re.compile(r"^\s*error", re.IGNORECASE),
                  re.compile(r"timestep too small", re.IGNORECASE),
                  re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
                  re.compile(r"singular matrix", re.IGNORECASE),
                  re.compile(r"no such vector", re.IGNORECASE))
SINGULAR = re.compile(r"Warning: singular matrix", re.IGNORECASE)
RECOVERED = re.compile(r"stepping completed", re.IGNORECASE)
RECOVERY_LINES = 12
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)((?: +[A-Z0-9_]+)*)@")
DEVICE_VECTOR = re.compile(r"@[a-z][a-z0-9_.#]*\[", re.IGNORECASE)


class InputError(Exception):
    pass


FAILURES = (InputError, coupling.InputError, tones.InputError)


# NETLIST READING

def cell_views(path):
    # The sign-off tool marks a drawn cell by a comment line "* NAME, extracted by Magic" above its .subckt, or
    # "extracted by the project" for a netlist of our own, with its own comment lines in between.
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text netlist") from None

    views = {}
    labels = []
    for line in lines:
        fields = line.split()
        if line.startswith("*"):
            labels.append(line[1:].strip().lower())
        elif fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise InputError(f"{path}: .subckt with no name")
            name = fields[1].lower()
            extracted = any(label.startswith(f"{name}, extracted by ") for label in labels)
            views[name] = "extracted" if extracted else "schematic"
            labels = []
        elif line.strip():
            labels = []
    if not views:
        raise InputError(f"{path}: no subcircuits")
    return views


def net_capacitance(path, cell="core", nets=INNER_NETS):
    """Total capacitance in farads on each net, every capacitor on it counted as if it went to VSS."""
    pairs, known = coupling.read_capacitance(path, cell)
    totals = {}
    for net in nets:
        key = net.lower()
        if key not in known:
            raise InputError(f"{path}: net {net} is not in {cell}")
        total = sum(value for pair, value in pairs.items() if key in pair and len(pair) == 2)
        if total <= 0:
            raise InputError(f"{path}: net {net} carries no extracted capacitance")
        totals[net] = total * 1e-15
    return totals


def wire_loads(path=CIRCUIT / "sirmix_fb.sp", cell="sirmix_fb"):
    loads = {}
    for number, line in coupling.cell_lines(path, cell):
        fields = line.split()
        if not fields[0].upper().startswith("XW"):
            continue
        if len(fields) < 5 or fields[2].upper() != "VSS" or not fields[4].lower().startswith("c="):
            raise InputError(f"{path}:{number}: wire load is not 'XWn NET VSS model c=VALUE': {line!r}")
        net = fields[1].upper()
        if net in loads:
            raise InputError(f"{path}:{number}: second wire load on {net}")
        loads[net] = " ".join([fields[0], net.lower(), "0", *fields[3:]])
    if not loads:
        raise InputError(f"{path}: no XW wire loads in {cell}")
    return loads


def subcircuit_text(path):
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    kept = [line for line in lines if not line.strip().lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt") for line in kept):
        raise InputError(f"{path}: no subcircuit")
    return "\n".join(kept)


def top_levels():
    """The top levels without their includes, since the netlist carries the cells."""
    return f"""{subcircuit_text(CIRCUIT / "sirmix_fb.sp")}
{subcircuit_text(CIRCUIT / "sirmix.sp")}"""


def whole_circuit():
    """The top levels and the device on its supply."""
    return f"""{top_levels()}

* DEVICE
XDUT vdd 0 ifp ifn lop lon rfp rfn iref tr6 tr5 tr4 tr3 tr2 tr1 tr0 {CALIBRATION_PINS} cmp_en cmp_ck swap cmp sirmix
VDD vdd 0 {{vdd}}
{CAL_IDLE.read_text(encoding="ascii")}"""


def drive_elements(path=DRIVE):
    elements, params = {}, []
    for _, line in coupling.logical_lines(path):
        name = line.split()[0]
        if name.lower() == ".param":
            params.append(line)
        elif not name.startswith("."):
            elements[name.upper()] = line
    return elements, params


def sine(line):
    match = re.search(r"sin\s*\(([^)]*)\)", line, re.IGNORECASE)
    if not match or len(match.group(1).split()) < 3:
        raise InputError(f"no sin() with a frequency in source line {line!r}")
    return match.group(1).split()


def plain_value(text, line):
    try:
        return coupling.parse_value(text)
    except ValueError:
        raise InputError(f"{text!r} in {line!r} is not a plain number") from None


def header_vdd(path):
    for _, line in coupling.logical_lines(path):
        match = re.match(r"\.param\s+vdd\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            try:
                return coupling.parse_value(match.group(1))
            except ValueError:
                raise InputError(f"{path}: vdd {match.group(1)!r} is not a number") from None
    raise InputError(f"{path}: no .param vdd")


# DECK FILES

def read_deck(name, folder=DECKS):
    path = Path(folder) / f"{name}.sp"
    try:
        return path.read_text(encoding="ascii")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text deck") from None


def fill(text, values, source="deck", optional=()):
    """The deck with each placeholder replaced by its value. A value is text, or a function of the placeholder's
    words, as in @LOADS GP GN@. A placeholder without a value, an @ outside a placeholder or a device vector such as
    @m.xq.m1[gm], and a value that is not optional yet has no placeholder in the deck are all refused."""
    for number, line in enumerate(text.splitlines(), 1):
        if "@" in DEVICE_VECTOR.sub("", PLACEHOLDER.sub("", line)):
            raise InputError(f"{source}:{number}: @ outside a placeholder in {line.strip()!r}")
    used = set()

    def value(match):
        name, words = match.group(1), match.group(2).split()
        if name not in values:
            raise InputError(f"{source}: no value for {match.group(0)}")
        used.add(name)
        if callable(values[name]):
            return values[name](*words)
        if words:
            raise InputError(f"{source}: {match.group(0)} takes no words")
        return str(values[name])

    filled = PLACEHOLDER.sub(value, text)
    unused = sorted(set(values) - used - set(optional))
    if unused:
        raise InputError(f"{source}: no placeholder @{unused[0]}@")
    return filled


# SIMULATION RESULTS

def run_ngspice(folder, deck, log):
    """ngspice in batch mode on a deck in folder, stdout and stderr into one log. stdout is line-buffered, so that
    ngspice's notes on stderr fall between whole lines and never inside a printed value (design note 18)."""
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", Path(deck).name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, check=False)
        except OSError as error:
            raise InputError(f"ngspice: {error.strerror}") from None
    if result.returncode != 0:
        raise InputError(f"{log}: ngspice exited with {result.returncode}")


def recovered(lines, number):
    """Whether the singular matrix on line number was followed by a gmin or source stepping that completed, before
    another singular matrix and within the next lines."""
    for line in lines[number + 1:number + 1 + RECOVERY_LINES]:
        if SINGULAR.search(line):
            return False
        if RECOVERED.search(line):
            return True
    return False


def check_log(path):
    """The log's text, refused on any error line. A singular matrix at the first try of an operating point is let
    through where gmin or source stepping then completes it: the idle comparator's stacked devices leave nodes
    between two off transistors, such as the middle of its clock gate, that the first Newton step finds singular at
    some corners (design note 18). A stepping that fails ends in an error line, which is refused."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if SINGULAR.search(line) and recovered(lines, number):
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise InputError(f"{path}:{number + 1}: {line.strip()}")
    return text


def check_settled_log(path):
    """check_log, and refused where an operating point converged only through the transient fallback, which can
    leave a node unsettled."""
    text = check_log(path)
    if "Transient op finished" in text:
        raise InputError(f"{path}: an operating point converged only through the transient fallback")
    return text


def printed_values(text, names, source="log"):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise InputError(f"{source}: {name} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise InputError(f"{source}: {name} = {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{source}: {name} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{source}: no value printed for {missing[0]}")
    return found


def read_table(path, columns):
    try:
        lines = [line.split() for line in Path(path).read_text(encoding="ascii").splitlines() if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text table") from None
    if len(lines) < 3:
        raise InputError(f"{path}: {max(len(lines) - 1, 0)} data rows, need at least 2")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: value is not finite")
        rows.append(row)
    data = np.array(rows)
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise InputError(f"{path}: no column {column}")
        table[column] = data[:, names.index(column.lower())]
    return table


# FITTING

def odd_fit(x, y, orders=FIT_ORDERS, residual=FIT_RESIDUAL):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise InputError("fit: x and y must be vectors of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise InputError("fit: a point is not finite")
    if any(order % 2 == 0 for order in orders) or 1 not in orders:
        raise InputError(f"fit: orders {orders} must be odd and include 1")
    powers = range(max(orders) + 1)
    if x.size < 2 * len(powers):
        raise InputError(f"fit: {x.size} points are too few for {len(powers)} terms")
    span = np.max(np.abs(x))
    if not (x.min() < -0.5 * span and x.max() > 0.5 * span):
        raise InputError("fit: the sweep does not reach both sides of zero")

    # Even terms are fitted too and then dropped, so that a mismatched pair neither bends the odd terms nor fails the
    # residual check. x is scaled to one so that the x^7 column does not swamp the matrix.
    scaled = x / span
    basis = np.column_stack([scaled ** power for power in powers])
    solution, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise InputError("fit: the sweep does not determine every term")
    error = np.sqrt(np.mean((y - basis @ solution) ** 2))
    swing = np.max(np.abs(y - solution[0]))
    if swing <= 0:
        raise InputError("fit: the response does not move over the sweep")
    if error > residual * swing:
        raise InputError(f"fit: residual {error / swing:.2e} of the swing, the polynomial does not follow the sweep")
    return {order: solution[order] / span ** order for order in orders}


def stage_terms(x, y):
    terms = odd_fit(x, y)
    return {"a1_dc": abs(terms[1]), "a3": terms[3] * math.copysign(1.0, terms[1])}


def pair_terms(x, current):
    terms = odd_fit(x, current)
    if terms[1] <= 0:
        raise InputError("output pair: the drain current difference falls as the gate difference rises")
    return {"g1": terms[1], "c3": terms[3] / terms[1]}


def trim_terms(out_64, out_plus, out_minus, out_32, out_96):
    """Input-referred offset at code 64 and step per code, as output difference over DC gain."""
    gain = (out_plus - out_minus) / 2e-3
    if gain == 0:
        raise InputError("no DC gain at the IF stage outputs to refer the offset to the input")
    return {"dc_gain": gain, "vos_mv": out_64 / gain * 1e3,
            "lsb_mv": (out_96 - out_32) / gain * 1e3 / (TRIM_CODES[2] - TRIM_CODES[0])}


def quad_terms(record, amplitude, lo_hz, if_hz):
    """Sideband factors at the gates over (2/pi) times the source, and the LO line at the RF output."""
    if not amplitude > 0:
        raise InputError(f"source amplitude {amplitude:g} V must be positive")
    names, data = tones.read_record(record)
    missing = [name for name in ("v(gp)", "v(gn)", "v(rfp)", "v(rfn)") if name not in names]
    if missing:
        raise InputError(f"{record}: no column {missing[0]}")
    times, samples = tones.resample(data[:, 0], data[:, 1:], SETTLE, WINDOW, STEP)
    column = {name: samples[:, index - 1] for index, name in enumerate(names) if index}
    gate = column["v(gp)"] - column["v(gn)"]
    rf = column["v(rfp)"] - column["v(rfn)"]
    reference = 2 / math.pi * amplitude
    return {"k_usb": abs(tones.phasor(gate, times, lo_hz + if_hz)) / reference,
            "k_lsb": abs(tones.phasor(gate, times, lo_hz - if_hz)) / reference,
            "residual_v": abs(tones.phasor(rf, times, lo_hz))}


def cubic_ratios(lines, amplitude):
    """Cubic over linear term referred to the drive, from the lines at f1, f2, 2f1-f2 and 2f2-f1 (complex)."""
    low, high, third_low, third_high = lines
    if not amplitude > 0:
        raise InputError(f"tone amplitude {amplitude:g} V must be positive")
    if not (abs(low) > 0 and abs(high) > 0):
        raise InputError("a fundamental line is zero, so no third-order ratio can be taken")
    gain_sq = abs(low) * abs(high) / amplitude ** 2
    return (4 / 3 * third_low * gain_sq / (low ** 2 * np.conj(high)),
            4 / 3 * third_high * gain_sq / (high ** 2 * np.conj(low)))


def chain_cubic(record, amplitude, lo_hz, low_hz, high_hz):
    """Cubic over linear of the upper sidebands at the RF output, referred to the Thevenin tone, for each line."""
    names, data = tones.read_record(record)
    missing = [name for name in ("v(rfp)", "v(rfn)") if name not in names]
    if missing:
        raise InputError(f"{record}: no column {missing[0]}")
    times, samples = tones.resample(data[:, 0], data[:, 1:], TWO_TONE_SETTLE, TWO_TONE_WINDOW, STEP)
    rf = samples[:, names.index("v(rfp)") - 1] - samples[:, names.index("v(rfn)") - 1]
    freqs = (low_hz, high_hz, 2 * low_hz - high_hz, 2 * high_hz - low_hz)
    return cubic_ratios([tones.phasor(rf, times, lo_hz + freq) for freq in freqs], amplitude)


# PARAMETER FILE

def check_parameters(values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise InputError(f"parameter {missing[0]} has no value")
    extra = sorted(set(values) - set(PARAMETERS))
    if extra:
        raise InputError(f"{extra[0]} is no model parameter")
    for name in PARAMETERS:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"parameter {name} = {value!r} is not a finite number")
        if name in POSITIVE and value <= 0:
            raise InputError(f"parameter {name} = {value:g} must be positive")
        if name in NONZERO and value == 0:
            raise InputError(f"parameter {name} must not be zero")


def write_parameters(path, values, views):
    check_parameters(values)
    missing = [name for name in PARAMETERS if not views.get(name)]
    if missing:
        raise InputError(f"parameter {missing[0]} names no view")
    lines = [f"`define SIRMIX_{name} {float(values[name]):.9e} // {views[name]}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


# DECKS

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise InputError(f"{path}: no such file")
        self.views = cell_views(self.netlist)
        for cell in ("core", "bias", "trim_dac", "tank", "comparator"):
            if cell not in self.views:
                raise InputError(f"{self.netlist}: no cell {cell}")
        if self.views["core"] != "extracted":
            raise InputError(f"{self.netlist}: the core is not extracted, so its net capacitance is unknown")
        self.capacitance = net_capacitance(self.netlist)
        self.wires = wire_loads()
        self.drive, self.drive_params = drive_elements()
        for name in ("VIF", "RIFA", "RIFB", "VLOP", "VLON", "RLOA", "RLOB", "IREF", "RREF", "CLP", "CLN"):
            if name not in self.drive:
                raise InputError(f"{DRIVE}: no element {name}")
        self.if_amplitude = plain_value(sine(self.drive["VIF"])[1], self.drive["VIF"])
        self.if_hz = plain_value(sine(self.drive["VIF"])[2], self.drive["VIF"])
        self.lo_hz = plain_value(sine(self.drive["VLOP"])[2], self.drive["VLOP"])
        if min(self.if_amplitude, self.if_hz, self.lo_hz - self.if_hz) <= 0:
            raise InputError(f"{DRIVE}: IF amplitude and frequency, and LO frequency less IF, must be positive")
        self.vdd = header_vdd(self.header)
        self.corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
        self.shared = {"CIRCUIT": str(CIRCUIT), "BENCH": str(BENCH), "TOP_LEVELS": top_levels(),
                       "DRIVE": self.drive_lines, "DRIVE_PARAMS": "\n".join(self.drive_params), "LOADS": self.loads}
        self.cpu_seconds = {}

    def loads(self, *nets):
        # Plain capacitors, as in the extracted netlist, so that the corner does not scale them as it scales cparasitic.
        lines = []
        for net in nets:
            if net not in self.capacitance and net not in self.wires:
                raise InputError(f"net {net} has neither extracted capacitance nor a wire load")
            if net in self.capacitance:
                lines.append(f"CX_{net} {net.lower()} 0 {self.capacitance[net]:.6e}")
            if net in self.wires:
                lines.append(self.wires[net])
        return "\n".join(lines)

    def drive_lines(self, *names):
        missing = [name for name in names if name not in self.drive]
        if missing:
            raise InputError(f"{DRIVE}: no element {missing[0]}")
        return "\n".join(self.drive[name] for name in names)

    def deck(self, name, **values):
        """The deck bench/model/NAME.sp filled for this run."""
        values = {"HEADER": str(self.header), "NETLIST": str(self.netlist), **self.shared, **values}
        return fill(read_deck(name), values, f"{DECKS / name}.sp", optional=self.shared)

    def simulate(self, name, **values):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(self.deck(name, **values), encoding="ascii")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_ngspice(self.folder, deck, log)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"{PROGRAM}: {name} took {self.cpu_seconds[name]:.1f} s of CPU", file=sys.stderr)
        return check_log(log)

    # RUN 1
    def if_stage(self):
        text = self.simulate("if_stage", IF_HZ=f"{self.if_hz:.6e}")
        found = printed_values(text, ("level", "a1", "zin", "pin_share", "rout"), "if_stage.log")
        sweep = read_table(self.folder / "if_stage_dc.txt", ("v(ifp)", "v(ifn)", "v(if_outp)", "v(if_outn)"))
        found.update(stage_terms(sweep["v(ifp)"] - sweep["v(ifn)"], sweep["v(if_outp)"] - sweep["v(if_outn)"]))
        if found["rout"] <= 0 or found["pin_share"] <= 0:
            raise InputError("if_stage.log: output resistance or pin share is not positive")
        return found

    # RUN 2
    def output_pair(self):
        lsb, usb = self.lo_hz - self.if_hz, self.lo_hz + self.if_hz
        text = self.simulate("output_pair_ac", LSB_HZ=f"{lsb:.6e}", USB_HZ=f"{usb:.6e}")
        found = printed_values(text, ("h_lsb", "h_lo", "h_usb", "f_lsb", "f_lo", "f_usb"), "output_pair_ac.log")
        for name, frequency in (("f_lsb", lsb), ("f_lo", self.lo_hz), ("f_usb", usb)):
            if abs(found[name] - frequency) > 1e-6 * frequency:
                raise InputError(f"output_pair_ac.log: {name} = {found[name]:g} Hz, expected {frequency:g} Hz")

        text = self.simulate("output_pair_dc")
        found.update(printed_values(text, ("bias_vb7",), "output_pair_dc.log"))
        sweep = read_table(self.folder / "output_pair_dc.txt", ("v(gp)", "v(gn)", "i(vsp)", "i(vsn)"))
        found.update(pair_terms(sweep["v(gp)"] - sweep["v(gn)"], sweep["i(vsp)"] - sweep["i(vsn)"]))
        return found

    # RUN 3
    def thevenin(self, stage):
        return {"IF_LEVEL": f"{stage['level']:.6e}", "HALF_ROUT": f"{stage['rout'] / 2:.6e}"}

    def quad(self, stage):
        amplitude = stage["a1"] * self.if_amplitude * stage["pin_share"]
        self.simulate("quad_tran", IF_PEAK=f"{amplitude / 2:.6e}", IF_HZ=f"{self.if_hz:.6e}", **self.thevenin(stage))
        found = quad_terms(self.folder / "quad_tran.txt", amplitude, self.lo_hz, self.if_hz)
        found["thevenin_v"] = amplitude
        return found

    # RUN 3, TWO TONES
    def quad_two_tone(self, stage, quad):
        tone = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (TWO_TONE_DBM / 10))
        amplitude = stage["a1"] * tone * stage["pin_share"]
        high_hz = self.if_hz + TONE_SPACING_HZ
        self.simulate("quad_two_tone", TONE_PEAK=f"{amplitude / 2:.6e}", LOW_HZ=f"{self.if_hz:.6e}",
                      HIGH_HZ=f"{high_hz:.6e}", **self.thevenin(stage))
        low, high = chain_cubic(self.folder / "quad_two_tone.txt", amplitude, self.lo_hz, self.if_hz, high_hz)

        # The model holds no memory, so C3 takes the part of the two third-order lines in phase with a cubic. It
        # carries the quad's cubic as well as the output pair's, since the model's envelope is linear.
        envelope = 4 / math.pi * (quad["k_usb"] + quad["k_lsb"]) / 2
        scale = 0.75 * envelope ** 2
        return {"c3": ((low + high) / 2).real / scale, "c3_low": low / scale, "c3_high": high / scale}

    # RUN 4
    def trim(self):
        text = self.simulate("trim_op", VDD=f"{self.vdd:.6e}")
        found = printed_values(text, ("out_64", "out_plus", "out_minus", "out_32", "out_96"), "trim_op.log")
        return trim_terms(**found)

    # ALL RUNS
    def run(self):
        stage = self.if_stage()
        pair = self.output_pair()
        quad = self.quad(stage)
        cubic = self.quad_two_tone(stage, quad)
        trim = self.trim()
        values = {"A1": stage["a1"], "A3": stage["a3"], "ZIN": stage["zin"], "K_USB": quad["k_usb"],
                  "K_LSB": quad["k_lsb"], "C3": cubic["c3"], "H_USB": pair["h_usb"], "H_LSB": pair["h_lsb"],
                  "H_LO": pair["h_lo"], "VOS_MV": trim["vos_mv"], "LSB_MV": trim["lsb_mv"],
                  "RESIDUAL_V": quad["residual_v"]}
        views = self.view_comments()
        write_parameters(self.folder / "sirmix_params.svh", values, views)
        details = {"if_level_v": stage["level"], "if_rout_ohm": stage["rout"], "if_pin_share": stage["pin_share"],
                   "a1_dc": stage["a1_dc"], "thevenin_v": quad["thevenin_v"], "pair_g1_s": pair["g1"],
                   "vb7_v": pair["bias_vb7"], "trim_dc_gain": trim["dc_gain"], "c3_dc": pair["c3"],
                   "c3_low_real": cubic["c3_low"].real, "c3_low_imag": cubic["c3_low"].imag,
                   "c3_high_real": cubic["c3_high"].real, "c3_high_imag": cubic["c3_high"].imag}
        return values, details

    def view_comments(self):
        def schematic(blocks, cells):
            named = ", ".join([f"{block} schematic" for block in blocks]
                              + [f"{cell} {self.views[cell]}" for cell in cells])
            return f"{self.corner}, {named}, extracted core net capacitance"

        stage = schematic(("if_stage", "quad (gates at VSS)"), ("bias", "trim_dac", "comparator"))
        pair = schematic(("out_pair",), ("bias", "tank"))
        quad = schematic(("lo_bias", "quad", "out_pair"), ("bias", "tank"))
        whole = f"{self.corner}, core extracted, " + ", ".join(
            f"{cell} {self.views[cell]}" for cell in ("bias", "trim_dac", "tank", "comparator"))
        return {"A1": stage, "A3": stage, "ZIN": stage, "K_USB": quad, "K_LSB": quad, "C3": quad,
                "H_USB": pair, "H_LSB": pair, "H_LO": pair, "VOS_MV": whole, "LSB_MV": whole, "RESIDUAL_V": quad}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Block runs that give the model its parameters.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args(argv)
    try:
        for name in ("dir", "header", "netlist"):
            if not getattr(options, name):
                raise InputError(f"no --{name} and no $SIGNOFF_{name.upper()}")
        values, details = Runner(options.dir, options.header, options.netlist).run()
    except FAILURES as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    for name, value in {**values, **details}.items():
        print(f"{name.lower()} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
