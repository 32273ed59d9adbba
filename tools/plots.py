#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tones  # noqa: E402
from mixer_figures import GATE_COLUMNS, RF_COLUMNS, SETTLE, WINDOW, window  # noqa: E402


def spectrum(times, signal, low, high):
    frequencies = np.arange(low, high + 1, 1 / WINDOW)
    levels = [abs(tones.phasor(signal, times, frequency)) for frequency in frequencies]
    return frequencies, 20 * np.log10(np.maximum(levels, 1e-9))


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py MIXER_RUN_FOLDER OUTPUT_FOLDER LABEL", file=sys.stderr)
        return 2
    run, output, label = Path(argv[0]), Path(argv[1]), argv[2]
    output.mkdir(parents=True, exist_ok=True)
    times, columns = window(run / "lo7.txt", RF_COLUMNS + GATE_COLUMNS)
    rf = columns["v(rfp)"] - columns["v(rfn)"]

    # OUTPUT SPECTRUM
    frequencies, levels = spectrum(times, rf, 2.30e9, 2.48e9)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequencies / 1e9, -120, levels, color="tab:blue")
    axes.set_ylim(-100, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("RFP - RFN (dBV peak)")
    axes.set_title(f"Output tones, 100 ns rectangular window ({label})", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "spectrum_tt.png")

    # WAVEFORMS
    gate = columns[GATE_COLUMNS[0]] - columns[GATE_COLUMNS[1]]
    stage = columns[GATE_COLUMNS[2]] - columns[GATE_COLUMNS[3]]
    shown = times < SETTLE + 50e-9
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(times[shown] * 1e9, rf[shown], lw=0.5, label="RF output")
    axes.plot(times[shown] * 1e9, gate[shown] - gate.mean(), lw=0.5, label="output pair gates")
    axes.plot(times[shown] * 1e9, stage[shown], lw=1.5, label="IF stage output")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential voltage (V)")
    axes.set_title(f"Signal path over half an IF period ({label})", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "waveforms_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
