#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

PROGRAM = "tones.py"
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*\Z")
CYCLE_TOLERANCE = 1e-6


class InputError(Exception):
    pass


# RECORD

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_record(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text record") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise InputError(f"{path}: empty record")

    # header
    header_line, names = numbered[0]
    if all(is_number(field) for field in names):
        raise InputError(f"{path}:{header_line}: no header line, expected column names starting with time")
    if names[0] != "time":
        raise InputError(f"{path}:{header_line}: first column is {names[0]!r}, expected 'time'")
    if len(names) < 2:
        raise InputError(f"{path}:{header_line}: no signal columns after time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise InputError(f"{path}:{header_line}: repeated column {repeated[0]!r}")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        bad = [field for field in fields if not is_number(field)]
        if bad:
            raise InputError(f"{path}:{number}: not a number: {bad[0]!r}")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} data rows, need at least 2")

    return names, np.array(rows)


# RESAMPLING

def sample_count(window, step):
    if not (math.isfinite(window) and math.isfinite(step) and window > 0 and step > 0):
        raise InputError(f"window {window:g} s and step {step:g} s must be positive")
    count = round(window / step)
    if count < 2 or abs(count * step - window) > CYCLE_TOLERANCE * step:
        raise InputError(f"window {window:g} s is not a whole number of {step:g} s steps")
    return count


def resample(time, values, start, window, step):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    count = sample_count(window, step)
    if time.ndim != 1 or time.size < 2 or values.shape[0] != time.size:
        raise InputError("time and values must have the same number of rows, at least 2")

    falling = np.flatnonzero(np.diff(time) <= 0)
    if falling.size:
        row = falling[0] + 1
        raise InputError(f"time axis not increasing at data row {row + 1}: "
                         f"{time[row]:.9g} s after {time[row - 1]:.9g} s")

    end = start + window
    if start < time[0]:
        raise InputError(f"settle {start:.9g} s is before the record start at {time[0]:.9g} s")
    # Allow a rounding-sized overshoot, so that a window ending on the last point is accepted.
    if end > time[-1] + CYCLE_TOLERANCE * step:
        raise InputError(f"window {start:.9g} s to {end:.9g} s runs past the record end at {time[-1]:.9g} s")

    times = start + step * np.arange(count)
    if values.ndim == 1:
        samples = np.interp(times, time, values)
    else:
        samples = np.column_stack([np.interp(times, time, column) for column in values.T])
    return times, samples


# PROJECTION

def check_frequency(freq, window, step):
    if not math.isfinite(freq) or freq < 0:
        raise InputError(f"frequency {freq:g} Hz must be zero or positive")
    if freq >= 0.5 / step:
        raise InputError(f"frequency {freq:g} Hz is not below half the {1 / step:g} Hz sample rate")
    cycles = freq * window
    if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
        raise InputError(f"frequency {freq:g} Hz gives {cycles:.9g} cycles in the {window:g} s window, "
                         f"not a whole number")


def phasor(samples, times, freq):
    samples = np.asarray(samples, dtype=float)
    times = np.asarray(times, dtype=float)
    count = samples.size
    if count < 2 or times.shape != samples.shape:
        raise InputError("samples and times must be matching vectors of at least 2 points")
    step = (times[-1] - times[0]) / (count - 1)
    check_frequency(freq, count * step, step)

    if freq == 0:
        return complex(samples.mean())
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * times)))


def tone_figure(value, freq):
    # Keep the sign at zero frequency: a supply current or an offset is read as a signed mean.
    if freq == 0:
        return value.real
    return abs(value)


# SPECIFICATIONS

def split_columns(text):
    parts = []
    depth = 0
    current = ""
    for character in text:
        if character == "," and depth == 0:
            parts.append(current)
            current = ""
            continue
        depth += {"(": 1, ")": -1}.get(character, 0)
        current += character
    parts.append(current)
    return parts


def check_name(name, option, text):
    if not NAME_PATTERN.match(name):
        raise InputError(f"bad {option} {text!r}: name {name!r} must be a letter or _ followed by "
                         f"letters, digits, _ or .")


def parse_tone(text):
    name, equals, rest = text.partition("=")
    signal, at, freq_text = rest.rpartition("@")
    if not equals or not at:
        raise InputError(f"bad --tone {text!r}: expected NAME=SIGNAL@FREQ")
    check_name(name, "--tone", text)

    columns = split_columns(signal)
    if len(columns) > 2 or not all(columns):
        raise InputError(f"bad --tone {text!r}: SIGNAL is one column or two separated by a comma")

    try:
        freq = float(freq_text)
    except ValueError:
        raise InputError(f"bad --tone {text!r}: frequency {freq_text!r} is not a number") from None
    if not math.isfinite(freq) or freq < 0:
        raise InputError(f"bad --tone {text!r}: frequency must be zero or positive")
    return name, tuple(columns), freq


def parse_ratio(text, tone_names):
    name, equals, rest = text.partition("=")
    numerator, slash, denominator = rest.partition("/")
    if not equals or not slash:
        raise InputError(f"bad --db {text!r}: expected NAME=TONE_A/TONE_B")
    check_name(name, "--db", text)
    for tone in (numerator, denominator):
        if tone not in tone_names:
            raise InputError(f"bad --db {text!r}: {tone!r} is not a --tone name")
    return name, numerator, denominator


# COMMAND LINE

def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def build_parser():
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description="Tone amplitudes of an ngspice wrdata transient over a whole-cycle window.")
    parser.add_argument("file", help="wrdata record with a header line (wr_singlescale, wr_vecnames)")
    parser.add_argument("--settle", type=finite_float, required=True, metavar="SECONDS",
                        help="window start time")
    parser.add_argument("--window", type=finite_float, default=100e-9, metavar="SECONDS",
                        help="window length (default 100e-9)")
    parser.add_argument("--step", type=finite_float, default=10e-12, metavar="SECONDS",
                        help="resampling step (default 10e-12)")
    parser.add_argument("--tone", action="append", required=True, metavar="NAME=SIGNAL@FREQ",
                        help="peak amplitude of SIGNAL at FREQ, signed mean at 0; "
                             "SIGNAL is a column, or P,N for P minus N")
    parser.add_argument("--db", action="append", default=[], metavar="NAME=TONE_A/TONE_B",
                        help="20*log10 of the ratio of two tone amplitudes")
    return parser


def measure(args):
    tones = [parse_tone(text) for text in args.tone]
    tone_names = [tone[0] for tone in tones]
    ratios = [parse_ratio(text, tone_names) for text in args.db]
    all_names = tone_names + [ratio[0] for ratio in ratios]
    repeated = sorted({name for name in all_names if all_names.count(name) > 1})
    if repeated:
        raise InputError(f"name {repeated[0]!r} is used more than once")

    count = sample_count(args.window, args.step)
    for _, _, freq in tones:
        check_frequency(freq, count * args.step, args.step)

    # record
    columns, record = read_record(args.file)
    wanted = []
    for name, signal, _ in tones:
        for column in signal:
            if column not in columns[1:]:
                raise InputError(f"--tone {name}: unknown column {column!r}; "
                                 f"record has {', '.join(columns[1:])}")
            if column not in wanted:
                wanted.append(column)
    selected = record[:, [columns.index(column) for column in wanted]]
    times, samples = resample(record[:, 0], selected, args.settle, args.window, args.step)

    # tones
    phasors = {}
    for name, signal, freq in tones:
        wave = samples[:, wanted.index(signal[0])]
        if len(signal) == 2:
            wave = wave - samples[:, wanted.index(signal[1])]
        phasors[name] = phasor(wave, times, freq)
    figures = [(name, tone_figure(phasors[name], freq)) for name, _, freq in tones]

    # ratios
    for name, numerator, denominator in ratios:
        # Refuse a zero numerator as well, since -inf is not a figure the sign-off can compare.
        for tone in (denominator, numerator):
            if abs(phasors[tone]) == 0:
                raise InputError(f"--db {name}: tone {tone} is exactly zero, ratio undefined")
        ratio = abs(phasors[numerator]) / abs(phasors[denominator])
        figures.append((name, 20 * math.log10(ratio)))
    return figures


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = measure(args)
    except InputError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
