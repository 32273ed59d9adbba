#!/usr/bin/env python3
import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402

PROGRAM = "characterise.py"
InputError = tones.InputError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"\s*(?:const\.)?([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*\Z")
LISTED_LINE = re.compile(rf"\s*(\S.*?)\s*=\s*({NUMBER})\s*\Z")
EXTRACTED_MARK = re.compile(r"(?m)^\* core, extracted by (Magic|the project)$")
CORNERS = Path(__file__).resolve().parent.parent / "signoff" / "corners.limits.toml"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# trim drift
DRIFT_TEMPS = (-20.0, 27.0, 85.0)
DRIFT_SUPPLIES = (1.08, 1.2, 1.32)
CODES = 128

# tones
STEP = 10e-12
LO_HZ = 2.39e9
WANTED_HZ = 2.40e9
FT_SETTLE = 30e-9
FT_WINDOW = 100e-9
IIP3_SETTLE = 550e-9
IIP3_WINDOW = 500e-9
SOURCE_OHMS = 100.0
FUNDAMENTAL_HZ = (2.400e9, 2.402e9)
THIRD_ORDER_HZ = (2.398e9, 2.404e9)
RF_COLUMNS = ("v(rfp)", "v(rfn)")
LO_GATE_PEAK = 0.97
CALIBRATION_FIGURES = ("code_found", "code_reference", "residual_lsb", "done_us")
FT_CALIBRATED_FIGURES = ("code_found", "code_reference", "ft_dbc")
STEP_RESIDUAL_LSB = 0.05


# RUN FOLDERS

def read_text(path):
    try:
        text = Path(path).read_text(encoding="ascii", errors="strict")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None
    if not text.strip():
        raise InputError(f"{path}: empty")
    return text


def run_log(folder):
    path = Path(folder) / "run.log"
    text = read_text(path)
    # A transient fallback can leave a node unsettled, so such an operating point is not taken.
    if "Transient op finished" in text:
        raise InputError(f"{path}: an operating point converged only by ngspice's transient fallback")
    return text


def corner_title(name, path=CORNERS):
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    entries = [entry for entry in table.get("corner", []) if entry.get("name") == name]
    if len(entries) != 1:
        raise InputError(f"{path}: no single corner {name!r}")
    entry = entries[0]
    words = [entry["process"], f"{entry['vdd']:g} V", f"{entry['temp']:g} C"]
    words += [f"{part} {entry[part]}" for part in ("res", "cap", "hbt") if entry.get(part, "typ") != "typ"]
    return "* run at " + ", ".join(words)


def check_run(folder, corner, sample=0, extracted=True):
    folder = Path(folder)
    deck = read_text(folder / "run.sp").splitlines()
    if deck[0] != corner_title(corner):
        raise InputError(f"{folder}: {deck[0]!r} is not corner {corner}")
    models = [line for line in deck if re.match(r"\.lib \S*cornerMOSlv\.lib ", line)]
    if len(models) != 1:
        raise InputError(f"{folder}: no single MOS model line in run.sp")
    if models[0].endswith("_mismatch") != bool(sample):
        raise InputError(f"{folder}: mismatch models {'missing' if sample else 'loaded'} for sample {sample}")
    seeds = re.findall(r"(?m)^\.option seed=(\d+)\b", "\n".join(deck))
    if sample and seeds != [str(sample)]:
        raise InputError(f"{folder}: seed {','.join(seeds) or 'none'}, expected {sample}")
    if extracted and not EXTRACTED_MARK.search(read_text(folder / "cells.spice")):
        raise InputError(f"{folder}: cells.spice holds no extracted core")


def run_temperature(folder):
    temps = re.findall(rf"(?m)^\.temp ({NUMBER})\s*$", read_text(Path(folder) / "run.sp"))
    if len(temps) != 1:
        raise InputError(f"{folder}: no single .temp line in run.sp")
    return float(temps[0])


def figures(text, source="log"):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match[1], float(match[2])
        if name in found and found[name] != value:
            raise InputError(f"{source}: {name} printed twice with different values")
        found[name] = value
    return found


def figure(found, name, source):
    if name not in found:
        raise InputError(f"{source}: no figure {name}")
    if not math.isfinite(found[name]):
        raise InputError(f"{source}: {name} is not finite")
    return found[name]


def marked_rows(text, marker, width, source="log"):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != marker:
            continue
        if len(words) != width + 1:
            raise InputError(f"{source}:{number}: {marker} has {len(words) - 1} fields, expected {width}")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise InputError(f"{source}:{number}: {marker} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{source}:{number}: {marker} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise InputError(f"{source}: no {marker} lines")
    return rows


def listed_values(text, begin, end, source="log"):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    stops = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise InputError(f"{source}: expected one {begin} ... {end} block")
    values = []
    for line in lines[starts[0] + 1:stops[0]]:
        match = LISTED_LINE.match(line)
        if match:
            values.append((match[1], float(match[2])))
    if not values:
        raise InputError(f"{source}: nothing listed between {begin} and {end}")
    return values


def write_csv(path, header, rows):
    if not rows:
        raise InputError(f"{path}: no rows to write")
    for row in rows:
        if len(row) != len(header):
            raise InputError(f"{path}: row {row} does not match {header}")
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows(rows)


def folders(parent):
    found = sorted(path for path in Path(parent).glob("*") if path.is_dir())
    if not found:
        raise InputError(f"{parent}: no run folders")
    return found


# TRIM DRIFT

def drift_rows(folder, corner, sample):
    check_run(folder, corner, sample)
    text = run_log(folder)
    source = Path(folder) / "run.log"
    rows = marked_rows(text, "drift_row", 5, source)
    held = figure(figures(text, source), "code", source)

    expected = set(itertools.product(DRIFT_TEMPS, DRIFT_SUPPLIES))
    seen = [(temp, vdd) for temp, vdd, *_ in rows]
    if len(seen) != len(set(seen)) or set(seen) != expected:
        raise InputError(f"{source}: conditions {sorted(seen)} are not each of {sorted(expected)} once")
    table = []
    for temp, vdd, code, residual, lsb in rows:
        if code != held:
            raise InputError(f"{source}: code {code:g} at {temp:g} C, {vdd:g} V, but {held:g} was held")
        if lsb <= 0:
            raise InputError(f"{source}: LSB {lsb:g} mV at {temp:g} C, {vdd:g} V")
        table.append([sample, f"{temp:g}", f"{vdd:g}", int(code), f"{residual:.6g}", f"{lsb:.6g}"])
    return table


def trim_drift(out, samples):
    out = Path(out)
    table = drift_rows(out / "nominal/spec/trim_drift/tt", "tt", 0)
    for sample in range(1, samples + 1):
        table += drift_rows(out / f"mismatch/spec/trim_drift/tt_sample_{sample}", "tt", sample)
    write_csv(out / "trim_drift.csv", ["sample", "temp", "vdd", "code", "residual_input_mv", "lsb_mv"], table)
    for sample in range(samples + 1):
        mine = [row for row in table if row[0] == sample]
        worst = max(mine, key=lambda row: abs(float(row[4])))
        ratio = max(abs(float(row[4])) / float(row[5]) for row in mine)
        print(f"sample {sample}: code {mine[0][3]}, worst residual {worst[4]} mV at {worst[1]} C {worst[2]} V, "
              f"at most {ratio:.2f} LSB")


# TRIM CURVE

def curve_rows(folder, corner):
    check_run(folder, corner)
    source = Path(folder) / "run.log"
    rows = marked_rows(run_log(folder), "curve_row", 2, source)
    codes = [row[0] for row in rows]
    if codes != list(range(CODES)):
        raise InputError(f"{source}: codes are not 0 to {CODES - 1} in order")
    return [[corner, int(code), f"{offset:.6g}"] for code, offset in rows]


def trim_curve(out, corners):
    table = []
    for corner in corners:
        table += curve_rows(Path(out) / "run/spec/trim_curve" / corner, corner)
    write_csv(Path(out) / "trim_curve.csv", ["corner", "code", "offset_mv"], table)
    for corner in corners:
        offsets = [float(row[2]) for row in table if row[0] == corner]
        steps = [after - before for before, after in zip(offsets, offsets[1:])]
        print(f"{corner}: {offsets[0]:.3f} to {offsets[-1]:.3f} mV, steps {min(steps):.4f} to {max(steps):.4f} mV")


# TONES

def differential_window(path, settle, window, columns):
    names, record = tones.read_record(path)
    missing = [column for column in columns if column not in names[1:]]
    if missing:
        raise InputError(f"{path}: no column {missing[0]}")
    signal = record[:, names.index(columns[0])] - record[:, names.index(columns[1])]
    return tones.resample(record[:, 0], signal, settle, window, STEP)


def line_amplitudes(path, settle, window, freqs, columns=RF_COLUMNS):
    times, samples = differential_window(path, settle, window, columns)
    return {freq: abs(tones.phasor(samples, times, freq)) for freq in freqs}


def decibels(amplitude):
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise InputError(f"amplitude {amplitude:g} has no level in dB")
    return 20 * math.log10(amplitude)


# FEEDTHROUGH SWEEP

def ft_sweep(out, codes):
    table = {}
    for folder in folders(Path(out) / "run/spec/ft_sweep"):
        check_run(folder, "tt")
        source = folder / "run.log"
        found = figures(run_log(folder), source)
        code = figure(found, "code", source)
        if code in table:
            raise InputError(f"{folder}: code {code:g} was run twice")
        lines = line_amplitudes(folder / "feedthrough.txt", FT_SETTLE, FT_WINDOW, (LO_HZ, WANTED_HZ))
        ft_dbc = decibels(lines[LO_HZ]) - decibels(lines[WANTED_HZ])
        table[code] = [int(code), f"{figure(found, 'offset_input_mv', source):.6g}", f"{ft_dbc:.4g}"]
    if sorted(table) != sorted(codes):
        raise InputError(f"{out}: codes run are {sorted(table)}, expected {sorted(codes)}")
    rows = [table[code] for code in sorted(table)]
    write_csv(Path(out) / "ft_sweep.csv", ["code", "offset_input_mv", "ft_dbc"], rows)
    for row in rows:
        print(f"code {row[0]}: offset {row[1]} mV, feedthrough {row[2]} dBc")


# FEEDTHROUGH AGAINST IF LEVEL

IF_OUT_COLUMNS = ("v(xdut.xtop.if_outp)", "v(xdut.xtop.if_outn)")
IF_LEVEL_DBM = -20.0


def window_mean(path, settle, window, columns):
    _, samples = differential_window(path, settle, window, columns)
    return float(sum(samples) / len(samples))


def if_level_rows(folder, corner, sample):
    check_run(folder, corner, sample)
    source = folder / "run.log"
    found = figures(run_log(folder), source)
    record = folder / "feedthrough.txt"
    lines = line_amplitudes(record, FT_SETTLE, FT_WINDOW, (LO_HZ, WANTED_HZ))
    return {"code": int(figure(found, "code", source)),
            "if_mv": figure(found, "if_amplitude_mv", source),
            "static_mv": figure(found, "residual_mv", source),
            "running_mv": window_mean(record, FT_SETTLE, FT_WINDOW, IF_OUT_COLUMNS) * 1e3,
            "leak_mv": lines[LO_HZ] * 1e3,
            "wanted_mv": lines[WANTED_HZ] * 1e3}


def ft_if_level(out, corner, sample, codes, levels):
    """Feedthrough and the DC at IF_OUT against code and IF level, each leak against the full-level wanted tone."""
    runs = [if_level_rows(folder, corner, sample) for folder in folders(Path(out) / "run/spec/ft_if_level")
            if folder.name.endswith(f"_sample_{sample}")]
    if len(runs) != len(codes) * len(levels):
        raise InputError(f"{out}: {len(runs)} runs of sample {sample}, expected {len(codes) * len(levels)}")
    full = max(run["if_mv"] for run in runs)
    wanted = {run["code"]: run["wanted_mv"] for run in runs if run["if_mv"] == full}
    if len(wanted) != len(codes):
        raise InputError(f"{out}: the full IF level was not run at every code")
    rows = []
    for run in sorted(runs, key=lambda run: (run["if_mv"], run["code"])):
        level = IF_LEVEL_DBM + 20 * math.log10(run["if_mv"] / full) if run["if_mv"] > 0 else None
        ft_dbc = decibels(run["leak_mv"]) - decibels(wanted[run["code"]])
        rows.append([run["code"], "rest" if level is None else f"{level:.1f}", f"{run['static_mv']:.4f}",
                     f"{run['running_mv']:.4f}", f"{run['leak_mv']:.4f}", f"{ft_dbc:.2f}"])
    header = ["code", "if_dbm", "if_out_dc_rest_mv", "if_out_dc_mv", "leak_mv", "ft_dbc"]
    write_csv(Path(out) / f"ft_if_level_sample_{sample}.csv", header, rows)
    for row in rows:
        print(f"code {row[0]}, IF {row[1]}: IF_OUT DC {row[2]} mV at rest, {row[3]} mV over the window, "
              f"leak {row[4]} mV, {row[5]} dBc")


# TWO-TONE INTERMODULATION

def available_dbm(peak_volts, ohms=SOURCE_OHMS):
    """Available power of one tone of a source whose open-circuit peak is peak_volts."""
    if not (peak_volts > 0 and ohms > 0):
        raise InputError("source level and resistance must be positive")
    return 10 * math.log10(peak_volts ** 2 / (8 * ohms) / 1e-3)


def intercept(level_dbm, lines):
    """IIP3 from one level: the mean wanted line against the worse third-order line."""
    wanted = sum(decibels(lines[freq]) for freq in FUNDAMENTAL_HZ) / len(FUNDAMENTAL_HZ)
    third = max(decibels(lines[freq]) for freq in THIRD_ORDER_HZ)
    return level_dbm + (wanted - third) / 2


def slope(levels, amplitudes):
    (low, high), (quiet, loud) = levels, amplitudes
    if high == low:
        raise InputError("two different levels are needed for a slope")
    return (decibels(loud) - decibels(quiet)) / (high - low)


def iip3(out, levels, coarse_ps, fine_ps):
    runs = {}
    found_folders = folders(Path(out) / "run/spec/iip3")
    if fine_ps:
        found_folders += folders(Path(out) / "fine/spec/iip3")
    for folder in found_folders:
        check_run(folder, "tt")
        source = folder / "run.log"
        found = figures(run_log(folder), source)
        level, step_ps = figure(found, "level_dbm", source), figure(found, "step_ps", source)
        peak = figure(found, "tone_peak_v", source)
        if abs(available_dbm(peak) - level) > 1e-3:
            raise InputError(f"{source}: tone peak {peak:g} V is not {level:g} dBm from {SOURCE_OHMS:g} ohm")
        if (level, step_ps) in runs:
            raise InputError(f"{folder}: {level:g} dBm at {step_ps:g} ps was run twice")
        runs[level, step_ps] = line_amplitudes(folder / "rf.txt", IIP3_SETTLE, IIP3_WINDOW,
                                                FUNDAMENTAL_HZ + THIRD_ORDER_HZ)
    for level in levels:
        if (level, coarse_ps) not in runs:
            raise InputError(f"{out}: no run at {level:g} dBm with a {coarse_ps:g} ps step")
    if fine_ps and not any(step == fine_ps for _, step in runs):
        raise InputError(f"{out}: no run with a {fine_ps:g} ps step")

    rows = []
    for (level, step_ps), lines in sorted(runs.items()):
        rows.append([f"{level:g}", f"{step_ps:g}", *(f"{decibels(lines[freq]):.3f}" for freq in FUNDAMENTAL_HZ + THIRD_ORDER_HZ),
                     f"{intercept(level, lines):.2f}"])
    header = ["level_dbm", "step_ps", *(f"line_{freq / 1e9:.3f}ghz_dbv" for freq in FUNDAMENTAL_HZ + THIRD_ORDER_HZ), "iip3_dbm"]
    write_csv(Path(out) / "iip3.csv", header, rows)

    low, high = sorted(levels)[0], sorted(levels)[-1]
    report = [f"IIP3 at {level:g} dBm per tone ({coarse_ps:g} ps): {intercept(level, runs[level, coarse_ps]):.2f} dBm"
              for level in sorted(levels)]
    for freq in FUNDAMENTAL_HZ + THIRD_ORDER_HZ:
        amplitudes = (runs[low, coarse_ps][freq], runs[high, coarse_ps][freq])
        report.append(f"slope of the {freq / 1e9:.3f} GHz line from {low:g} to {high:g} dBm: {slope((low, high), amplitudes):.3f} dB/dB")
    for (level, step_ps), lines in sorted(runs.items()):
        if step_ps != coarse_ps and (level, coarse_ps) in runs:
            for freq in FUNDAMENTAL_HZ + THIRD_ORDER_HZ:
                moved = decibels(lines[freq]) - decibels(runs[level, coarse_ps][freq])
                report.append(f"{freq / 1e9:.3f} GHz line at {level:g} dBm, {step_ps:g} ps against {coarse_ps:g} ps: {moved:+.3f} dB")
            moved = intercept(level, lines) - intercept(level, runs[level, coarse_ps])
            report.append(f"IIP3 at {level:g} dBm, {step_ps:g} ps against {coarse_ps:g} ps: {moved:+.3f} dB")
    (Path(out) / "iip3.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))


# NOISE

def thermal_density(ohms, celsius):
    if not (ohms > 0):
        raise InputError(f"resistance {ohms:g} ohm must be positive")
    return math.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * ohms)


def channel_gamma(drain_density, gm, gain, celsius):
    """Channel-noise factor from an output density across a noiseless load, gm and the voltage gain gm times that load."""
    if not (gm > 0 and gain > 0 and drain_density >= 0):
        raise InputError("gm and gain must be positive and the density not negative")
    current = drain_density * gm / gain
    return current ** 2 / (4 * BOLTZMANN * (celsius + KELVIN) * gm)


def device_totals(listed, prefix="onoise_"):
    """Each device's own total from ngspice's noise listing, without its parts and the spectrum total."""
    names = [name for name, _ in listed]
    totals = {}
    for name, value in listed:
        if not name.startswith(prefix) or name == f"{prefix}spectrum":
            continue
        device = name[len(prefix):]
        if any(other != name and name.startswith(other + "_") for other in names):
            continue
        if device in totals:
            raise InputError(f"device {device} listed twice")
        totals[device] = value
    if not totals:
        raise InputError("no device contributions listed")
    return totals


def extracted_devices(netlist_text):
    found = {}
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise InputError(f"extracted netlist line not understood: {line.strip()}")
            model, nets = plain[-1], plain[:-1]
            # Fingers are drawn in both orientations, so the channel ends are sorted.
            if len(nets) == 4:
                nets = [*sorted([nets[0], nets[2]]), nets[1], nets[3]]
            elif len(nets) == 3:
                nets = [*sorted(nets[:2]), nets[2]]
            found[words[0].lower()] = (model, tuple(nets))
    if not found:
        raise InputError("no devices in the extracted core")
    return found


def grouped_contributors(totals, devices, core_path="xdut.xtop.xcore."):
    groups = {}
    for device, density in totals.items():
        place = device.split(".")
        label = re.sub(r"^[a-z]\.", "", device)
        for index in range(len(place)):
            path = ".".join(place[index:])
            if path.startswith(core_path):
                instance = path[len(core_path):].split(".")[0]
                if instance in devices:
                    model, nets = devices[instance]
                    label = f"core {model} {' '.join(nets)}"
                break
        groups[label] = groups.get(label, 0.0) + density ** 2
    return sorted(((label, math.sqrt(power)) for label, power in groups.items()), key=lambda item: -item[1])


def noise(out):
    out = Path(out)
    check = out / "check/spec/noise_check/tt"
    mixer = out / "mixer/spec/noise/tt"
    check_run(check, "tt", extracted=False)
    check_run(mixer, "tt")
    report = []

    # device check
    source = check / "run.log"
    found = figures(run_log(check), source)
    celsius = run_temperature(check)
    ohms = figure(found, "rppd_ohms", source)
    expected = thermal_density(ohms, celsius)
    resistor = figure(found, "rppd_noise", source)
    report.append(f"rppd {ohms:.1f} ohm at {celsius:g} C: {resistor:.4e} V/rtHz, 4kTR gives {expected:.4e} "
                  f"(ratio {resistor / expected:.4f})")
    gamma = channel_gamma(figure(found, "nmos_channel_noise", source), figure(found, "nmos_gm", source),
                          figure(found, "nmos_gain", source), celsius)
    report.append(f"sg13_lv_nmos at {figure(found, 'nmos_id', source) * 1e6:.1f} uA, gm {figure(found, 'nmos_gm', source) * 1e3:.3f} mS: "
                  f"channel noise factor {gamma:.3f} (4kT gamma gm)")
    if not 0.9 < resistor / expected < 1.1:
        raise InputError(f"{source}: the rppd does not make its thermal noise")
    if not 0.3 < gamma < 5:
        raise InputError(f"{source}: the NMOS channel noise is not of the order of 4kT gm")

    # mixer
    source = mixer / "run.log"
    text = run_log(mixer)
    found = figures(text, source)
    total = figure(found, "rf_noise", source)
    listed = listed_values(text, "noise_listing_begin", "noise_listing_end", source)
    groups = grouped_contributors(device_totals(listed), extracted_devices(read_text(mixer / "cells.spice")))
    summed = math.sqrt(sum(density ** 2 for _, density in groups))
    if abs(summed / total - 1) > 0.01:
        raise InputError(f"{source}: contributions add to {summed:.4e}, not the total {total:.4e}")
    gates = {name: figure(found, name, source) for name in ("lift_current", "lgp_v", "lgn_v", "vbs_v", "vbs_rest_v")}
    if abs(gates["lgp_v"] - gates["lgn_v"] - 2 * LO_GATE_PEAK) > 0.01:
        raise InputError(f"{source}: LGP and LGN are {gates['lgp_v'] - gates['lgn_v']:.3f} V apart, "
                         f"not {2 * LO_GATE_PEAK:g} V")
    report.append(f"Phase hold: {gates['lift_current'] * 1e6:.1f} uA, LGP {gates['lgp_v']:.3f} V, LGN {gates['lgn_v']:.3f} V, "
                  f"VBS {gates['vbs_v']:.4f} V ({gates['vbs_rest_v']:.4f} V unheld)")
    report.append(f"RF differential output noise at 2.40 GHz, quad held in one phase, LO off: {total * 1e9:.3f} nV/rtHz")
    for label, density in groups[:8]:
        report.append(f"  {density * 1e9:8.3f} nV/rtHz  {100 * density ** 2 / total ** 2:5.1f} %  {label}")
    report.append(f"IF stage differential output noise at 10 MHz, LO off: {figure(found, 'if_noise', source) * 1e9:.3f} nV/rtHz, "
                  f"{figure(found, 'if_input_noise', source) * 1e9:.3f} nV/rtHz at the IF source")
    (out / "noise.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))


# OFFSET SPREAD

def incomplete_beta(x, a, b):
    """Regularised incomplete beta function I_x(a, b), by Lentz's continued fraction."""
    if not (a > 0 and b > 0 and 0 <= x <= 1):
        raise InputError(f"incomplete beta outside its domain: x {x:g}, a {a:g}, b {b:g}")
    if x in (0, 1):
        return float(x)
    if x > (a + 1) / (a + b + 2):
        return 1 - incomplete_beta(1 - x, b, a)
    front = math.exp(math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b) + a * math.log(x) + b * math.log1p(-x)) / a
    tiny = 1e-300
    c, d = 1.0, 1 - (a + b) * x / (a + 1)
    d = 1 / (d if abs(d) > tiny else tiny)
    result = d
    for m in range(1, 500):
        for numerator in (m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m)),
                          -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))):
            d = 1 + numerator * d
            d = 1 / (d if abs(d) > tiny else tiny)
            c = 1 + numerator / c
            c = c if abs(c) > tiny else tiny
            result *= c * d
        if abs(c * d - 1) < 1e-14:
            return front * result
    raise InputError(f"incomplete beta did not converge at x {x:g}, a {a:g}, b {b:g}")


def f_cdf(value, first, second):
    if not (first > 0 and second > 0):
        raise InputError("the F distribution needs positive degrees of freedom")
    if value <= 0:
        return 0.0
    return incomplete_beta(first * value / (first * value + second), first / 2, second / 2)


def f_quantile(share, first, second):
    low, high = 0.0, 1.0
    while f_cdf(high, first, second) < share:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if f_cdf(middle, first, second) < share else (low, middle)
    return (low + high) / 2


def variance_test(first, second):
    """Two-sided F-test of the variances of two samples, with a 95 % interval on the ratio of their sigmas."""
    if len(first) < 3 or len(second) < 3:
        raise InputError("the F-test needs at least three values on each side")
    spreads = []
    for values in (first, second):
        mean = sum(values) / len(values)
        spreads.append(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if not spreads[1] > 0:
        raise InputError("the second sample has no spread")
    ratio = spreads[0] / spreads[1]
    degrees = (len(first) - 1, len(second) - 1)
    below = f_cdf(ratio, *degrees)
    p_value = min(1.0, 2 * min(below, 1 - below))
    interval = tuple(math.sqrt(ratio / f_quantile(share, *degrees)) for share in (0.975, 0.025))
    return {"variance_ratio": ratio, "sigma_ratio": math.sqrt(ratio), "p_value": p_value, "sigma_interval": interval}


def offset_rows(folder, sample, extracted):
    check_run(folder, "tt", sample, extracted)
    if not extracted and EXTRACTED_MARK.search(read_text(Path(folder) / "cells.spice")):
        raise InputError(f"{folder}: cells.spice holds the extracted core, not the schematic")
    source = Path(folder) / "run.log"
    found = figures(run_log(folder), source)
    offset, gain, code, lsb = (figure(found, name, source) for name in ("offset_mv", "dc_gain", "code", "lsb_mv"))
    if lsb == 0 or gain == 0:
        raise InputError(f"{source}: no trim LSB or no DC gain")
    # Code 64 itself lies off the line through codes 32 and 96 by the DAC's INL, well under one code.
    expected = min(CODES - 1, max(0, round(64 - offset / lsb)))
    if abs(code - expected) > 1:
        raise InputError(f"{source}: code {code:g} does not null an offset of {offset:g} mV with {lsb:g} mV steps")
    return [sample, f"{offset:.6g}", f"{gain:.6g}", int(code), f"{lsb:.6g}"]


def spread(values):
    count = len(values)
    mean = sum(values) / count
    return {"mean": mean, "sigma": math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)),
            "rms": math.sqrt(sum(value ** 2 for value in values) / count), "worst": max(values, key=abs)}


def offset_spread(out, samples):
    out = Path(out)
    if samples < 3:
        raise InputError("--samples must be at least 3")
    views = {"extracted": True, "schematic": False}
    table, offsets = [], {}
    for view, extracted in views.items():
        rows = [offset_rows(out / view / f"spec/offset/tt_sample_{sample}", sample, extracted)
                for sample in range(1, samples + 1)]
        table += [[view, *row] for row in rows]
        offsets[view] = [float(row[1]) for row in rows]
    write_csv(out / "offset_spread.csv", ["view", "sample", "offset_mv", "dc_gain", "code", "lsb_mv"], table)

    report = [f"Input-referred offset at code 64, tt, samples 1 to {samples}"]
    for view in views:
        summary = spread(offsets[view])
        report.append(f"{view}: mean {summary['mean']:+.3f} mV, sigma {summary['sigma']:.3f} mV, "
                      f"rms {summary['rms']:.3f} mV, worst {summary['worst']:+.3f} mV")
    test = variance_test(offsets["extracted"], offsets["schematic"])
    low, high = test["sigma_interval"]
    report.append(f"sigma ratio extracted/schematic {test['sigma_ratio']:.3f} (95 % interval {low:.3f} to {high:.3f}), "
                  f"F = {test['variance_ratio']:.3f} with {samples - 1} and {samples - 1} degrees of freedom, "
                  f"two-sided p = {test['p_value']:.3f}")
    (out / "offset_spread.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))


# CALIBRATION

def calibration_figures(source):
    found = figures(read_text(source), source)
    return {name: figure(found, name, source) for name in CALIBRATION_FIGURES}


def check_header(folder, sample):
    """The models and seed of a command bench's run, whose header stands in for a deck."""
    header = read_text(Path(folder) / "header.spice")
    models = re.findall(r"(?m)^\.lib \S*cornerMOSlv\.lib (\S+)\s*$", header)
    seeds = re.findall(r"(?m)^\.option seed=(\d+)\b", header)
    if len(models) != 1 or models[0].endswith("_mismatch") != bool(sample) or (sample and seeds != [str(sample)]):
        raise InputError(f"{folder}: header.spice is not {f'mismatch sample {sample}' if sample else 'free of mismatch'}")


def calibration_step(out, steps):
    out = Path(out)
    if len(steps) != 2 or steps[1] * 2 != steps[0]:
        raise InputError("--steps takes a maximum step and its half, in ps")
    runs = []
    for step in steps:
        found = sorted((out / f"step_{step:g}" / "spec/calibration").glob("tt*"))
        if len(found) != 1:
            raise InputError(f"{out / f'step_{step:g}'}: no single calibration run at tt")
        folder = found[0]
        check_header(folder, 0)
        deck = read_text(folder / "calibration.sp")
        if not re.search(rf"(?m)^\.param max_step_ps={step:g}\s*$", deck):
            raise InputError(f"{folder}: calibration.sp does not set max_step_ps={step:g}")
        runs.append(calibration_figures(folder / "command.log"))
    moved = abs(runs[0]["residual_lsb"] - runs[1]["residual_lsb"])
    same = runs[0]["code_found"] == runs[1]["code_found"]
    report = [f"{step:g} ps: code {found['code_found']:g}, reference {found['code_reference']:g}, "
              f"residual {found['residual_lsb']:+.4f} LSB, CAL_DONE at {found['done_us']:.4f} us"
              for step, found in zip(steps, runs)]
    report.append(f"code {'unchanged' if same else 'changed'}, residual moved {moved:.4f} LSB "
                  f"(at most {STEP_RESIDUAL_LSB:g}): {'met' if same and moved < STEP_RESIDUAL_LSB else 'missed'}")
    (out / "calibration_step.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))


def calibrated_ft(out, corners, samples):
    out = Path(out)
    table = []
    for corner in corners:
        for sample in range(1, samples + 1):
            folder = out / "run/spec/calibrated_ft" / f"{corner}_sample_{sample}"
            check_header(folder, sample)
            source = folder / "command.log"
            found = figures(read_text(source), source)
            code, reference, ft = (figure(found, name, source) for name in FT_CALIBRATED_FIGURES)
            table.append([corner, sample, int(code), int(reference), f"{ft:.2f}"])
    write_csv(out / "calibrated_ft.csv", ["corner", "sample", "code", "reference_code", "ft_dbc"], table)
    for corner in corners:
        rows = [row for row in table if row[0] == corner]
        worst = max(rows, key=lambda row: float(row[4]))
        errors = [abs(row[2] - row[3]) for row in rows]
        print(f"{corner}: worst {worst[4]} dBc at sample {worst[1]}, code errors at most {max(errors)} LSB")


# COMMAND LINE

def numbers(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None
    return values


def build_parser():
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Tables of the characterisation runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("trim-drift")
    command.add_argument("out")
    command.add_argument("--samples", type=int, required=True)
    command = commands.add_parser("trim-curve")
    command.add_argument("out")
    command.add_argument("--corners", required=True)
    command = commands.add_parser("ft-sweep")
    command.add_argument("out")
    command.add_argument("--codes", type=numbers, required=True)
    command = commands.add_parser("ft-if-level")
    command.add_argument("out")
    command.add_argument("--corner", required=True)
    command.add_argument("--sample", type=int, required=True)
    command.add_argument("--code-offsets", type=numbers, required=True)
    command.add_argument("--if-scales", type=numbers, required=True)
    command = commands.add_parser("iip3")
    command.add_argument("out")
    command.add_argument("--levels", type=numbers, required=True)
    command.add_argument("--step", type=float, default=5.0)
    command.add_argument("--fine-step", type=float, default=0.0)
    command = commands.add_parser("noise")
    command.add_argument("out")
    command = commands.add_parser("offset-spread")
    command.add_argument("out")
    command.add_argument("--samples", type=int, required=True)
    command = commands.add_parser("calibration-step")
    command.add_argument("out")
    command.add_argument("--steps", type=numbers, required=True)
    command = commands.add_parser("calibrated-ft")
    command.add_argument("out")
    command.add_argument("--corners", required=True)
    command.add_argument("--samples", type=int, required=True)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "trim-drift":
            trim_drift(args.out, args.samples)
        elif args.command == "trim-curve":
            trim_curve(args.out, args.corners.split(","))
        elif args.command == "ft-sweep":
            ft_sweep(args.out, args.codes)
        elif args.command == "ft-if-level":
            ft_if_level(args.out, args.corner, args.sample, args.code_offsets, args.if_scales)
        elif args.command == "iip3":
            if len(set(args.levels)) != 2:
                raise InputError("--levels takes two different levels")
            iip3(args.out, args.levels, args.step, args.fine_step)
        elif args.command == "offset-spread":
            offset_spread(args.out, args.samples)
        elif args.command == "calibration-step":
            calibration_step(args.out, args.steps)
        elif args.command == "calibrated-ft":
            calibrated_ft(args.out, args.corners.split(","), args.samples)
        else:
            noise(args.out)
    except InputError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
