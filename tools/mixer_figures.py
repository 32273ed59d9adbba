#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402

SETTLE = 30e-9
WINDOW = 100e-9
STEP = 10e-12
IF_HZ = 10e6
LO_HZ = 2.39e9
WANTED_HZ = 2.40e9
IMAGE_HZ = 2.38e9
RF_COLUMNS = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)")
GATE_COLUMNS = ("v(xdut.xtop.xcore.gp)", "v(xdut.xtop.xcore.gn)", "v(xdut.xtop.if_outp)", "v(xdut.xtop.if_outn)")


def window(path, wanted):
    names, data = tones.read_record(path)
    missing = [name for name in wanted if name not in names]
    if missing:
        raise tones.InputError(f"{path}: no column {missing[0]}")
    times, samples = tones.resample(data[:, 0], data[:, 1:], SETTLE, WINDOW, STEP)
    return times, {name: samples[:, index - 1] for index, name in enumerate(names) if index}


def amplitudes(path, gates=False):
    times, columns = window(path, RF_COLUMNS + GATE_COLUMNS * gates)
    rf = columns["v(rfp)"] - columns["v(rfn)"]
    intermediate = columns["v(ifp)"] - columns["v(ifn)"]
    found = {"if": abs(tones.phasor(intermediate, times, IF_HZ)),
             "lo": abs(tones.phasor(rf, times, LO_HZ)),
             "wanted": abs(tones.phasor(rf, times, WANTED_HZ))}
    if not gates:
        return found

    # OUTPUT PAIR GATES
    # Both sidebands sit on the gates together, so their envelope peaks near the sum of the two tones.
    gate = columns[GATE_COLUMNS[0]] - columns[GATE_COLUMNS[1]]
    stage = abs(tones.phasor(columns[GATE_COLUMNS[2]] - columns[GATE_COLUMNS[3]], times, IF_HZ))
    upper = abs(tones.phasor(gate, times, WANTED_HZ))
    lower = abs(tones.phasor(gate, times, IMAGE_HZ))
    if stage <= 0:
        raise tones.InputError(f"{path}: no IF tone at the IF stage output")
    found["k_upper"] = upper / (2 / math.pi) / stage
    found["k_lower"] = lower / (2 / math.pi) / stage
    found["gate_envelope"] = float(np.max(np.abs(gate - gate.mean()))) / stage
    return found


def decibels(numerator, denominator):
    if numerator <= 0 or denominator <= 0:
        raise tones.InputError("a tone amplitude is zero, so no ratio can be taken")
    return 20 * math.log10(numerator / denominator)


def figures(folder):
    strong = amplitudes(Path(folder) / "lo7.txt", gates=True)
    weak = amplitudes(Path(folder) / "lo5.txt")
    gain = decibels(strong["wanted"], strong["if"])
    gain_weak = decibels(weak["wanted"], weak["if"])
    return {"gain_db": gain, "gain5_db": gain_weak, "lo5_delta_db": abs(gain - gain_weak),
            "ft_code64_dbc": decibels(strong["lo"], strong["wanted"]),
            "k_upper": strong["k_upper"], "k_lower": strong["k_lower"], "gate_envelope": strong["gate_envelope"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: mixer_figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except tones.InputError as error:
        print(f"mixer_figures.py: error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
