#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import tones  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_lowv", "ff_hot_highv", "ss_bcs", "ff_wcs")
InputError = characterise.InputError


# INPUTS

def printed(path, names):
    found = characterise.figures(characterise.read_text(path), str(path))
    return {name: characterise.figure(found, name, str(path)) for name in names}


def table(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    if not rows:
        raise InputError(f"{path}: no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise InputError(f"{path}: no column {missing[0]}")
    return rows


def number(row, column, path):
    try:
        return float(row[column])
    except (TypeError, ValueError):
        raise InputError(f"{path}: {column} = {row[column]!r} is not a number") from None


# PLOTS

def gain_plot(mixer_run, model_run, output):
    transistor = [printed(mixer_run / "spec" / "mixer" / corner / "post.log", ("gain_db", "gain5_db"))
                  for corner in CORNERS]
    model = [printed(model_run / "spec" / "model" / corner / "command.log", ("model_gain_db",)) for corner in CORNERS]
    places = range(len(CORNERS))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(places, [found["gain_db"] for found in transistor], "o", label="7 dBm LO, extracted core")
    axes.plot(places, [found["gain5_db"] for found in transistor], "s", mfc="none", label="5 dBm LO, extracted core")
    axes.plot(places, [found["model_gain_db"] for found in model], "x", ms=8, label="7 dBm LO, model")
    axes.axhline(6, color="tab:red", lw=1, label="limit")
    axes.set_xticks(list(places), CORNERS, rotation=30, fontsize=7)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(0, 16)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "gain_corners.png")


def feedthrough_plot(model_csv, sweep_csv, output):
    model = table(model_csv, ("code", "ft_dbc"))
    sweep = table(sweep_csv, ("code", "ft_dbc"))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot([number(row, "code", model_csv) for row in model], [number(row, "ft_dbc", model_csv) for row in model],
              lw=1, label="model")
    axes.plot([number(row, "code", sweep_csv) for row in sweep], [number(row, "ft_dbc", sweep_csv) for row in sweep],
              "o", label="extracted core, transient")
    axes.axhline(-30, color="tab:red", lw=1, label="limit after trim")
    axes.set_xlim(48, 80)
    axes.set_xlabel("trim code")
    axes.set_ylabel("LO feedthrough (dBc)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "feedthrough_code.png")


def trim_plot(curve_csv, output):
    rows = table(curve_csv, ("corner", "code", "offset_mv"))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        chosen = [row for row in rows if row["corner"] == corner]
        axes.plot([number(row, "code", curve_csv) for row in chosen],
                  [number(row, "offset_mv", curve_csv) for row in chosen], lw=1, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("input-referred offset (mV)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "trim_curve.png")


def calibration_plot(record, output):
    try:
        columns, values = tones.read_record(record)
    except tones.InputError as error:
        raise InputError(str(error)) from None
    for column in ("diff", "code_trace"):
        if column not in columns:
            raise InputError(f"{record}: no column {column}")
    time_us = values[:, 0] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(time_us, values[:, columns.index("diff")] * 1e3, lw=0.8)
    upper.set_ylabel("IF_OUTP - IF_OUTN (mV)")
    upper.grid(alpha=0.3)
    lower.step(time_us, values[:, columns.index("code_trace")], where="post", lw=0.8)
    lower.set_ylabel("CAL_CODE")
    lower.set_xlabel("time from the supply ramp (us)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "calibration_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("--mixer-run", type=Path, help="a run folder of the mixer bench at every corner")
    parser.add_argument("--model-run", type=Path, help="a run folder of the model bench at every corner")
    parser.add_argument("--ft-sweep", type=Path, help="code, offset and feedthrough of the transistors")
    parser.add_argument("--trim-curve", type=Path, help="offset against code at each corner")
    parser.add_argument("--calibration", type=Path, help="the record of a calibration run, alone")
    parser.add_argument("--output", required=True, type=Path)
    args = parser.parse_args(argv)
    args.output.mkdir(parents=True, exist_ok=True)
    try:
        if args.calibration:
            calibration_plot(args.calibration, args.output)
            return 0
        missing = [name for name in ("mixer_run", "model_run", "ft_sweep", "trim_curve") if getattr(args, name) is None]
        if missing:
            raise InputError(f"--{missing[0].replace('_', '-')} is needed for the datasheet plots")
        gain_plot(args.mixer_run, args.model_run, args.output)
        feedthrough_plot(args.model_run / "spec" / "model" / "tt" / "ft_code.csv", args.ft_sweep, args.output)
        trim_plot(args.trim_curve, args.output)
    except InputError as error:
        print(f"datasheet_plots.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
