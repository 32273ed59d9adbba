# Sirmix

Sirmix is a 2.4 GHz ISM-band up-conversion mixer IP for the transmit path of a low-power radio on IHP SG13G2. It moves a
10 MHz differential IF to 2.40 GHz with a 2.39 GHz LO, from one 1.08 to 1.32 V supply over -20 to 85 C, and keeps the LO
feedthrough low with a 7-bit offset trim.

The circuit is an amplifier-based mixer with one device between the rails in each stage. A resistive-feedback
common-source pair amplifies the IF, a passive NMOS quad commutates it onto the AC-coupled gates of a common-source output
pair, and LC loads at the output pair's drains pick out the 2.4 GHz products. A binary current DAC at the IF stage output
cancels the DC offset that the quad would otherwise turn into LO feedthrough.

```
 IREF 20 uA --> bias --+-- VB7 (output pair gate bias)        IF replica --> trim_dac <-- TRIM6..TRIM0
                       +-- IBS, IBR --> lo_bias <-- LOP/LON                      | IF_OUTP/N
 IFP/IFN --> if_stage --------- IF_OUTP/N ---------> quad --- QP/QN --||--> out_pair --> RFP/RFN
      +---- FBP/FBN (Rf gate ends)            LGP/LGN (LO gates)             tank (L, Q = 10, C) to VDD
 [ core = if_stage + lo_bias + quad + out_pair ]                  [ bias, trim_dac, tank ]
```

## Results

The figures below come from one `signoff run signoff/sirmix.toml` on 2026-12-24 (schematic view, with junction areas and
estimated wire loads). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold
(1.32 V, -20 C), with worst-case passives at ss and best-case at ff. Feedthrough rows use ten fixed-seed mismatch samples
at each corner named. Nothing here is extracted yet, and the model rows are not built.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Conversion gain, 7 dBm LO (dB) | at least 6 | 12.65 | 11.31 | 8.73 | 13.90 | met, schematic |
| Gain change at 5 dBm LO (dB) | at most 3 | 0.18 | 0.16 | 0.20 | 0.14 | met, schematic |
| Supply power (mW) | at most 3.5 at tt | 2.52 | 1.76 | 1.81 | 3.47 | met, schematic |
| LO feedthrough after trim, worst of 10 samples (dBc) | at most -30 | -39.9 | -40.2 | -38.6 | -40.8 | met, schematic |
| LO feedthrough before trim, worst of 10 samples (dBc) | stretch, at most -20 | -25.1 | | | | met, schematic |
| Trim range, smaller end (mV at the input) | at least 15 | 23.6 | 16.8 | 22.5 | 25.1 | met, schematic |
| Largest trim step (mV) | at most 0.5 | 0.37 | 0.27 | 0.36 | 0.40 | met, schematic |
| Smallest trim step (mV) | at least 0 | 0.37 | 0.27 | 0.36 | 0.40 | met, schematic |
| IF loop phase margin, worse mode (deg) | at least 45 | 79.4 | 79.7 | 82.2 | 77.8 | met, schematic |
| Start-up settling (us) | at most 2 | 1.03 | 1.39 | 1.33 | 0.77 | met, schematic |
| Output drain peak (V) | at most 1.8 | 1.55 | 1.39 | 1.31 | 1.73 | met, schematic |
| Output gate-to-drain peak (V) | at most 1.5 | 1.04 | 0.82 | 0.77 | 1.24 | met, schematic |
| Switch gate-to-source peak (V) | at most 1.5 | 1.33 | 1.46 | 1.34 | 1.32 | met, schematic |
| IIP3 at the IF pins (dBm) | at least -10 | | | | | pending, model not built |
| Model gain against transistors (dB) | at most 1.5 | | | | | pending, model not built |

The last three stress rows are the project's own. The drain row keeps margin to BVDSS (2.0 V), and the gate rows keep
the thin-oxide devices under the kit's 1.65 V.

Only the stretch gain (at least 10 dB at tt) and the untrimmed feedthrough are stretch rows, and both are met. Noise
figure is not specified and has not been estimated.

The transients use trapezoidal integration with a 5 ps maximum step, and one 130 ns transient of the whole circuit takes
about 40 s on one thread at tt. Halving the step to 2.5 ps moved the gain by 0.005 dB at tt and 0.020 dB at ss_hot, and
the code-64 feedthrough by under 0.01 dB at -47.6 dBc (`make convergence` at tt and the same two decks by hand at
ss_hot, 2026-12-24). We allow 0.05 dB and 1 dB. Gear integration, which we started with, damps the 2.4 GHz tones and
needed a finer step (design note 7).

![Output tones at tt](doc/img/spectrum_tt.png)

![Signal path at tt](doc/img/waveforms_tt.png)

Both plots are made by `tools/plots.py` (`make plots`) from the tt mixer run of the sign-off run above. The wanted tone
at 2.40 GHz and the image at 2.38 GHz stand 48 dB over the LO at 2.39 GHz with the trim at code 64 and no mismatch.
The IF stage output carries LO ripple from the switching quad.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IFP, IFN | in | IF, DC-coupled, self-biased near 0.45 V at tt. Drive from a floating 100 ohm differential source, or a driver whose common mode matches |
| LOP, LON | in | LO at 2.39 GHz, 5 to 7 dBm from 100 ohm differential. AC-coupled and unterminated |
| RFP, RFN | out | open drains with the tank to VDD, 150 fF driver load per side |
| IREF | in | 20 uA sunk into the IP |
| TRIM6 to TRIM0 | in | trim word, CMOS levels. Code 64 is the centre, and a higher code pulls IF_OUTP down |

The trim code is computed from two operating points (codes 32 and 96) with the IF inputs at rest and the LO off, then
rounded and checked with a third. A code found at one corner drifts with temperature and supply; the start-up
calibration of later work is meant to remove that drift.

## Sign-off and tools

`signoff` is a required tool, installed on the project's machines and not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed stands in
`signoff/pending`, the one list of rows that are not met and parts that are not built.

The other tools are ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and
GNU make.

| Command | What it does |
|---|---|
| `make` | the mixer bench at tt, with its figures |
| `make test` | the pytest tests of the measurement code, then `signoff run` on each configuration in `signoff/` |
| `make convergence` | the tt mixer deck again with half the maximum step |
| `bash .ci/run` | what CI runs: tool checks, the generated netlist check, `make test`, and the pending list |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: if_stage, lo_bias, quad, out_pair, tank, bias, trim_dac (generated by `circuit/trim_dac.py`), core, sirmix_fb, sirmix |
| `bench/` | ngspice decks: mixer, feedthrough, feedthrough_raw, trim, stability, startup, with the shared sources in drive.sp and trim_word.sp |
| `tools/` | `tones.py` (tone projection on a uniformly resampled transient) and `mixer_figures.py` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design notes |

## Work not built yet

The core is to be drawn by a klayout.db script, extracted, and put back into the mixer, feedthrough and model benches in
place of the schematic at every corner, with the worst mismatch sample for feedthrough. Its coupling asymmetries can
only show there, since the DC trim cannot remove them.

The real-number model must drive the output pair's third-order term with the envelope of both sidebands, (4/pi)·k times
the IF stage output, use 3/4·a3 for the cubic term, and take half of each resulting line as one sideband. The mixer bench
prints k for each sideband at the output pair gates and the peak gate envelope over the IF output (1.23 at tt, against
(4/pi)·0.96 = 1.22), which the model is to be checked against.
