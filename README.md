# Sirmix

Sirmix is a 2.4 GHz ISM-band up-conversion mixer IP for the transmit path of a low-power radio on IHP SG13G2. It moves a
10 MHz differential IF to 2.40 GHz with a 2.39 GHz LO, from one 1.08 to 1.32 V supply over -20 to 85 C, and keeps the LO
feedthrough low with a 7-bit offset trim, whose code a start-up calibration on the chip finds itself.

The circuit is an amplifier-based mixer with one device between the rails in each stage. A resistive-feedback
common-source pair amplifies the IF, a passive NMOS quad commutates it onto the AC-coupled gates of a common-source output
pair, and LC loads at the output pair's drains pick out the 2.4 GHz products. A binary current DAC at the IF stage output
cancels the DC offset that the quad would otherwise turn into LO feedthrough. At start-up, with the LO off, a clocked
comparator with an input swap watches the IF stage outputs and a small controller, synthesised and routed by the kit's
OpenROAD flow, runs two binary searches on the DAC code and holds their mean.

```
 IREF 20 uA --> bias --+-- VB7 (output pair gate bias)        IF replica --> trim_dac <-- TRIM6..0 or CAL_CODE6..0 (CAL_SEL)
                       +-- IBS --> lo_bias <-- LOP/LON       IBU (unit bias) ---^   | IF_OUTP/N
 IFP/IFN --> if_stage --------- IF_OUTP/N ---------> quad --- QP/QN --||--> out_pair --> RFP/RFN
      +---- FBP/FBN (Rf gate ends)     |      LGP/LGN (LO gates)             tank (L, Q = 10, C) to VDD
                                       +--> comparator (input swap) -- CMP --> cal_sar --> CAL_CODE6..0, CAL_DONE, CAL_OOR
                                              CMP_EN, CMP_CK, SWAP <-- cal_sar <-- CAL_CLK, CAL_RSTN, CAL_START
 [ core, drawn: if_stage + lo_bias + quad + out_pair ]  [ schematic: bias, trim_dac, comparator, tank ]  [ cal_sar: routed ]
```

The core is drawn by `layout/core.py` and every bench simulates its extracted netlist (capacitance only), with the
parallel fingers of each transistor as one instance (`tools/reduce_fingers.py`, design note 23). Bias, trim DAC,
comparator and tank stay schematic, with estimated loads for the wiring outside the core. The calibration logic
`rtl/cal_sar.sv` is placed and routed by `flow/run.sh`, and the whole-circuit calibration benches run it inside ngspice
through d_cosim.

## Results

The figures below come from the CI run started on 2026-12-25 at 20:46 UTC on commit 0efd82a (`bash .ci/run` on a fresh
clone with an empty HOME, on 8 cores, 1,427 s), unless a row names another run. The CI run on two cores named
under CI time gave the same figures to the last digit. The view column says what was simulated. "Extracted" means the core from its
extracted netlist with bias, trim DAC, comparator and tank as schematics. The sign-off table labels every row "on the
schematic", because three of the four cells are not drawn, but each run folder's `cells.spice` begins the core with
`* core, extracted by the project`, the mark the sign-off gives a netlist that the project derives from Magic's.

The four corners of the specification are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold
(1.32 V, -20 C), with worst-case passives at ss and best-case at ff. Feedthrough rows use ten fixed-seed mismatch samples
at each corner named.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | View | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 7 dBm LO (dB) | at least 6 | 12.11 | 10.57 | 8.00 | 13.51 | extracted | met |
| Gain change at 5 dBm LO (dB) | at most 3 | 0.20 | 0.15 | 0.21 | 0.16 | extracted | met |
| Supply power (mW) | at most 3.5 at tt | 2.61 |  |  |  | extracted | met |
| LO feedthrough after trim, worst of 10 samples (dBc) | at most -30 | -41.2 | -36.5 | -39.2 | -43.5 | extracted | met |
| LO feedthrough before trim, worst of 10 samples (dBc) | stretch, at most -20 | -21.0 |  |  |  | extracted | met, stretch |
| Trim range, smaller end (mV at the input) | at least 15 | 20.30 | 17.94 | 22.86 | 19.07 | extracted | met |
| Largest trim step (mV) | at most 0.5 | 0.322 | 0.285 | 0.363 | 0.303 | extracted | met |
| Smallest trim step (mV) | at least 0 | 0.322 | 0.284 | 0.362 | 0.302 | extracted | met |
| IF loop phase margin, worse mode (deg) | at least 45 | 77.9 | 79.4 | 81.5 | 76.0 | extracted | met |
| Start-up settling (us) | at most 2 | 1.04 | 1.39 | 1.33 | 0.78 | extracted | met |
| DAC unit gate within 0.1 mV after the ramp (us) | at most 2 | 1.42 | 1.39 | 1.86 | 1.10 | extracted | met |
| Output drain peak (V) | at most 1.8 | 1.54 | 1.37 | 1.29 | 1.71 | extracted | met |
| Output gate-to-drain peak (V) | at most 1.5 | 1.01 | 0.78 | 0.74 | 1.22 | extracted | met |
| Switch gate-to-source peak (V) | at most 1.5 | 1.32 | 1.46 | 1.34 | 1.31 | extracted | met |
| Trim range under mismatch, least of 10 samples (mV) | at least 15 | 19.11 | 16.79 | 21.70 | 17.84 | extracted | met |
| Largest trim step under mismatch (mV) | at most 0.5 | 0.393 | 0.360 | 0.434 | 0.375 | extracted | met |
| Smallest trim step under mismatch (mV) | at least 0 | 0.276 | 0.237 | 0.317 | 0.256 | extracted | met |
| Calibrated code against the operating-point code, worst of 10 (LSB) | at most 1 | 1 | 1 | 1 | 1 | extracted | met |
| CAL_DONE after the reset release at 32 MHz, latest of 10 (us) | at most 5 | 2.954 | 2.954 | 2.954 | 2.954 | extracted | met |
| CAL_OOR raised, samples of 10 | none | 0 | 0 | 0 | 0 | extracted | met |
| LO feedthrough at the calibrated code, worst of 2 samples (dBc) | at most -30 | -46.5 | -43.2 | -39.5 | -42.1 | extracted | met |
| The same, stretch | stretch, at most -36 | -46.5 | -43.2 | -39.5 | -42.1 | extracted | met |
| IIP3 at the IF pins (dBm) | at least -10 | -2.93 | -4.97 | -3.47 | 0.96 | model | met |
| Model gain against the extracted core (dB) | at most 1.5 | 0.32 | 0.10 | 0.27 | 0.33 | model | met |

The model rows come from the model bench of the same CI run. A two-tone transient of the transistors at tt (`make
iip3-check`, run on the first release's circuit and not since) read -3.95 dBm at -28 dBm per tone, 1.0 dB below the
model's -2.92 dBm of that release, and the datasheet gives the reasons.

Every figure under mismatch comes from other draws than in the earlier releases. The kit draws each instance's
mismatch in netlist order, and the DAC, the comparator and the core now hold other instances, so sample N is another
circuit than the earlier sample N. The worst untrimmed sample at tt reads -21.0 dBc and meets the stretch row, where
the earlier ten gave -18.4 dBc. Design note 12 showed that the spread of either set of ten is chance.

The stress rows (drain, gate-to-drain and switch gate) and the three trim rows under mismatch are the project's own.
The drain row keeps margin to BVDSS (2.0 V), and the gate rows keep the thin-oxide devices under the kit's 1.65 V. The
trim rows hold at DC, so the extracted capacitance does not move them, but the extracted netlist numbers its devices
differently and so draws other mismatch samples than the schematic.

CI also judges every row at four corners of our own. ff_hot_lowv and ff_hot_highv (ff, 85 C, best-case passives, at
1.08 and 1.32 V) hold the largest trim LSB. ss_bcs (ss, 1.08 V, 85 C, best-case passives) holds the least gain, and
ff_wcs (ff, 1.32 V, -20 C, worst-case passives) the largest drain peak.

| Row | ff_hot_lowv | ff_hot_highv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| Conversion gain, 7 dBm LO (dB) | 8.30 | 10.54 | 7.00 | 14.22 |
| Gain change at 5 dBm LO (dB) | 0.21 | 0.25 | 0.19 | 0.19 |
| Trim range, smaller end (mV at the input) | 23.16 | 23.76 | 22.00 | 19.54 |
| Largest trim step (mV) | 0.368 | 0.378 | 0.349 | 0.311 |
| Smallest trim step (mV) | 0.367 | 0.376 | 0.349 | 0.309 |
| IF loop phase margin, worse mode (deg) | 81.4 | 79.0 | 83.1 | 75.2 |
| Start-up settling (us) | 0.95 | 0.86 | 1.09 | 0.96 |
| DAC unit gate within 0.1 mV after the ramp (us) | 1.68 | 1.53 | 1.81 | 1.15 |
| Output drain peak (V) | 1.30 | 1.60 | 1.27 | 1.75 |
| Output gate-to-drain peak (V) | 0.84 | 1.15 | 0.70 | 1.28 |
| Switch gate-to-source peak (V) | 1.16 | 1.16 | 1.31 | 1.32 |
| Trim range under mismatch, least of 10 samples (mV) | 21.98 | 22.56 |  |  |
| Largest trim step under mismatch (mV) | 0.437 | 0.446 |  |  |
| Smallest trim step under mismatch (mV) | 0.322 | 0.332 |  |  |
| Calibrated code against the operating-point code, worst of 10 (LSB) | 1 |  |  |  |
| CAL_DONE after the reset release at 32 MHz, latest of 10 (us) | 2.954 |  |  |  |
| CAL_OOR raised, samples of 10 | 0 |  |  |  |
| IIP3 at the IF pins (dBm) | -2.37 | -3.10 | -1.97 | -4.26 |
| Model gain against the extracted core (dB) | 0.54 | 0.56 | 0.49 | 0.12 |

Five crossings (ff_hot_lowv, ss_bcs, ff_wcs and tt at each supply end) were run once outside CI by `make crossings`,
and are recorded in `doc/crossings.rst`.

### Comparator and calibration logic

The calibration rows in the first table (calibrated code, CAL_DONE, CAL_OOR and the feedthrough at the calibrated
code) come from two benches that run the whole circuit with the logic through d_cosim, from a supply ramp with
CAL_START already high; the calibration is also judged at ff_hot_lowv, the lowest IF common mode. The comparator's rows
are our own, from its bench at the five calibration corners, with three mismatch samples for the trip points.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot_lowv |
|---|---|---|---|---|---|---|
| Resolution, 77 uV past the trip point (ns) | at most 12 | 6.13 | 11.24 | 8.43 | 4.59 | 4.25 |
| Trip point, SWAP low, 3 samples (mV at IF_OUT) | within 20 | +11.43 | +11.19 | +11.81 | +11.22 | +12.55 |
| Trip point, SWAP high (mV) | within 20 | -11.44 | -11.20 | -11.82 | -11.22 | -12.55 |
| Mean of the two, what the searches leave (mV) | within 0.09 | -0.0036 | -0.0074 | -0.0073 | +0.0004 | -0.0032 |
| Trip point move with the previous decision (mV) | at most 0.05 | 0.0105 | 0.0102 | 0.0100 | 0.0049 | 0.0112 |
| Latch input after a 64-LSB step and a swap (LSB) | at most 0.1 | 0.0018 | 0.0112 | 0.0068 | 0.0005 | 0.0013 |
| Power at 32 MHz (uW) | at most 5 | 3.34 | 3.20 | 3.05 | 3.76 | 2.63 |
| Idle current, EN low, CK running (nA) | at most 100 | 0.8 | 0.4 | 0.8 | 2.2 | 25.3 |
| Idle load on each IF output (fF) | at most 5 | 4.02 | 4.01 | 4.06 | 4.01 | 4.07 |
| Idle load difference (fF) | at most 0.15 | 2.8e-06 | 2.3e-06 | 1.8e-06 | 4.9e-06 | 3.2e-06 |
| Idle path to the latch inputs at 4.78 GHz (dB) | at most -40 | -48.0 | -45.6 | -43.9 | -50.6 | -44.6 |
| Decision noise after averaging, .noise estimate (mV rms) | at most 0.19 | 0.134 | 0.100 | 0.141 | 0.131 | 0.181 |

The logic's rows have no analog corner: the flow judges the Liberty slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
corners itself, at 50 MHz with a 5 % derate.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Self-checking bench: noise-free cases missing the ideal code by more than 1 LSB, or with wrong flags | at most 0 | 0 of 330 | met |
| Reset test: outputs unknown after reset with X and Z on every input | at most 0 | 0 (137 samples) | met |
| Worst setup slack, slow and fast (ns) | at least 0 | 5.06 (slow) | met |
| Worst hold slack, slow and fast (ns) | at least 0 | 0.182 (fast) | met |
| Routing DRC and antenna violations | at most 0 | 0 | met |
| The self-checking bench on the routed netlist with the kit's cell Verilog: failures | at most 0 | 0 | met |

The bench's seeded noise cases put 400 of 400 searches within one LSB of the ideal code at 0.19 mV rms of decision
noise, and 399 of 400 at 0.37 mV, with no bar. The routed block is 142 by 145 um (4567 um² of cells) and draws
93.9 uW at 32 MHz with 10 % input activity (typical Liberty, OpenSTA's report_power). The planted logic fault
`tests/faults/cal_sar_phase_never_set.patch` leaves the phase bit clear, so search B repeats search A, and the
logic bench catches it.

### Schematic against extracted

These runs predate the calibration blocks, and the extracted figures in this table are the first release's. The
schematic figures come from `signoff sim signoff/sirmix.toml mixer trim stability startup --schematic` at the four
corners and `feedthrough_raw --schematic --samples 10` at tt, run on 2026-12-25 at 00:34 UTC on commit 7671393, and the
trimmed feedthrough from `signoff sim signoff/sirmix.toml feedthrough --schematic --samples 10` at the four corners on
commit 1948557, which has the same circuit. The schematic core carries no wire loads of its own.

| Figure | View | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Conversion gain (dB) | schematic | 13.27 | 12.15 | 9.57 | 14.40 |
| | extracted | 12.10 | 10.56 | 8.00 | 13.51 |
| Feedthrough at code 64, no mismatch (dBc) | schematic | -48.9 | -54.5 | -51.2 | -49.4 |
| | extracted | -51.5 | -53.1 | -51.6 | -51.7 |
| Feedthrough after trim, worst of 10 samples (dBc) | schematic | -40.8 | -40.5 | -39.3 | -42.5 |
| | extracted | -42.8 | -36.7 | -38.3 | -37.3 |
| Feedthrough before trim, worst of 10 samples (dBc) | schematic | -25.0 | | | |
| | extracted | -18.3 | | | |
| Supply power (mW) | schematic | 2.64 | 1.85 | 1.90 | 3.64 |
| | extracted | 2.61 | | | |
| Output drain peak (V) | schematic | 1.58 | 1.42 | 1.33 | 1.75 |
| | extracted | 1.54 | 1.37 | 1.29 | 1.71 |
| Start-up settling (us) | schematic | 1.02 | 1.36 | 1.30 | 0.77 |
| | extracted | 1.04 | 1.39 | 1.33 | 0.78 |

The extracted core loses 0.9 to 1.6 dB of gain to the capacitance of its inner nets, and the least gain of any corner
(7.00 dB at ss_bcs) stays 1.0 dB over the 6 dB row. Without mismatch the drawn core adds no LO feedthrough, since the LO
and output groups sit on the axis with VSS shields between them (largest coupling imbalance 0.0000 fF against the 0.15
fF budget). Under mismatch the untrimmed spread is wider on the extracted core. Relative to the wanted tone, the RMS
leak of its ten samples is 1.75 times that of the schematic's ten, and one sample reads -18.3 dBc, which misses the
stretch row. The extracted netlist gives each finger its own mismatch draw, so its samples are not the schematic's. The
difference is chance: on 200 samples of each view the input offset from operating points has a sigma of 1.914 mV
extracted against 2.007 mV on the schematic (ratio 0.95, 0.83 to 1.10 at 95 %), and 3 of the 20 blocks of ten give a
ratio of 1.75 or more (design note 12, `make offset-spread` on 30 samples of each view). The trimmed figure kept
6.7 dB of margin at its worst sample (ss_cold).

The schematic writes each transistor with the total width and ng, and the kit's model gives such an instance about a
fifth less gate-drain capacitance than the same fingers apart (design note 23), so part of the gain difference above
may come from the model's treatment of fingers rather than from the wiring. That share was not measured.

Supply power at ff_cold reaches 3.64 mW on the schematic. The power row binds at tt alone.

## Core layout

![Drawn core](doc/img/core_layout.png)

The core is 108 by 138 um (14904 um²). `layout/core.py` prints two rule measurements from its own geometry, and
`signoff run signoff/core.toml` checks DRC, LVS and the extraction. The end units of the IF pair and the output pair
are drawn as gate stripes over field, with no active area under them, so the extracted core holds the 65 fingers of
its ten transistors and no dummy devices (design note 22).

| Measurement | Rule | Drawn core |
|---|---|---|
| Largest distance from N+ outside a well to a substrate tie | at most 20 um (LU.b) | 7.303 um |
| Least space beside wide Metal1 (wider than 0.3 um, run above 1 um) | at least 0.22 um | 0.600 um |
| Least space beside wide Metal2 to Metal5 (wider than 0.39 um, run above 1 um) | at least 0.24 um | 0.330 um |
| Least space where width and run pass 10 um | at least 0.6 um | 3.900 um |
| Least space beside wide TopMetal2 | at least 5 um | no TopMetal2 drawn |

The core's configuration holds two rows of our own on the extracted core alone. The IF stage gain at 10 MHz with the LO
off lies from 3.22 V/V (ss_hot) to 4.64 V/V (ff_cold) against 3 to 5 V/V. The largest difference between the LGP and LGN
(and LOP and LON) couplings to QP, QN, GP, GN, RFP and RFN is 0.0000 fF against 0.15 fF. The layout fault
`tests/faults/lgn_beside_qp.patch` runs the LGN route beside QP, passes DRC and LVS, and is caught by the coupling row.
Couplings that the row does not cover are not all balanced. IF_OUTP couples 2.22 fF to LGP and IF_OUTN 1.18 fF to LGN,
and GP and GN carry 15.3 and 11.2 fF to VSS. These were read from the extracted netlist and their effect is in the
extracted figures above.

![Output tones at tt](doc/img/spectrum_tt.png)

![Signal path at tt](doc/img/waveforms_tt.png)

Both plots are made by `tools/plots.py` (`make plots`) from the tt mixer run of the CI run above, on the extracted core.
The wanted tone at 2.40 GHz stands 52.2 dB over the LO at 2.39 GHz with the trim at code 64 and no mismatch, with the
image at 2.38 GHz beside it. The IF stage output carries LO ripple from the switching quad.

The transients use trapezoidal integration with a 5 ps maximum step. Halving the step to 2.5 ps moved the schematic gain
by 0.005 dB at tt and 0.020 dB at ss_hot, and the code-64 feedthrough by under 0.01 dB (`make convergence` at tt and the
same two decks by hand at ss_hot, 2026-12-24, on the schematic). We allow 0.05 dB and 1 dB. Gear integration damps the
2.4 GHz tones and needed a finer step (design note 7).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IFP, IFN | in | IF, DC-coupled, self-biased near 0.45 V at tt. Drive from a floating 100 ohm differential source, or a driver whose common mode matches |
| LOP, LON | in | LO at 2.39 GHz, 5 to 7 dBm from 100 ohm differential. AC-coupled and unterminated |
| RFP, RFN | out | open drains with the tank to VDD, 150 fF driver load per side |
| IREF | in | 20 uA sunk into the IP |
| TRIM6 to TRIM0 | in | trim word, CMOS levels. Code 64 is the centre, and a higher code pulls IF_OUTP down |
| CAL_SEL | in | low: the DAC takes TRIM6 to TRIM0, as in the first release. High: it takes CAL_CODE6 to CAL_CODE0 |
| CAL_CODE6 to CAL_CODE0 | in | the calibration logic's code register, 64 after reset |
| CMP_EN, CMP_CK, SWAP | in | from the calibration logic: comparator enable, strobe (decides on the rising edge) and input swap. With CMP_EN low the swap switches are open and the comparator draws no static current |
| CMP | out | the comparator's decision, held until the next strobe, 0 while CMP_EN is low |

The calibration logic `cal_sar` is a block of its own, placed and routed by the kit's flow (142 by 145 um), and sits
beside the analog macro. Its ports clk, rst_n, start, done and oor are the pins CAL_CLK (8 to 32 MHz), CAL_RSTN
(asynchronous, active low), CAL_START, CAL_DONE and CAL_OOR; code, cmp_en, cmp_ck, swap and cmp connect to the
macro's CAL_CODE6 to CAL_CODE0, CMP_EN, CMP_CK, SWAP and CMP. A user who drives the trim word from outside ties
CAL_SEL low and may hold CAL_RSTN low, and the pin-word mode then behaves as in the first release.

## Calibration

After power-up, with the LO off and the IF inputs at rest, the user holds CAL_SEL high and releases CAL_RSTN. The logic
ignores CAL_START for 64 clocks (2 us at 32 MHz), which outlasts the start-up of every bias and of the DAC's unit gate.
CAL_START, already high at the release or raised later, then enables the comparator and starts search A: seven bits, MSB
first from code 64, two clocks a bit. Search B repeats it with the comparator's inputs swapped and each decision
inverted. The rounded mean of the two codes cancels the comparator's offset while neither search ends at code 0 or 127.
The logic then opens the swap switches, drops CMP_EN, holds the mean in CAL_CODE and raises CAL_DONE, 2.954 us after the
release at 32 MHz. CAL_OOR is set if either search ended at code 0 or 127. This also happens for an offset just inside
either end of the trim range, since the comparator's offset displaces each search, and the code held may then be more
than one LSB off. The LO may then start and CAL_CLK may stop. The datasheet gives the timing, the plot of a search and
the decision noise.

The calibration nulls what the operating-point procedure nulls, the DC difference at the IF stage outputs, so its code
follows temperature and supply without a table. A code found once at one temperature reaches -33.8 dBc after the drift
(`make trim-drift`); the calibration repeated at the new conditions lands within one LSB of the operating-point code.

## Sign-off and tools

`signoff` is a required tool, installed on the project's machines and not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed stands in
`signoff/pending`, the one list of rows that are not met and parts that are not built. `signoff/core.toml` signs off the
drawn core (DRC, LVS, extraction, its two rows and its layout fault). `signoff/sirmix.toml` judges every row of the
specification, the calibration's and the logic's rows, the two circuit faults and the logic fault.

The other tools are ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (in
`$PYTHON_EXE`, or installed by pip in CI), Python 3 with numpy, pytest and matplotlib, Icarus Verilog 13 for the model, the logic benches and d_cosim, OpenROAD with OpenSTA and Yosys and the stock OpenROAD-flow-scripts at `$FLOW_HOME` for the logic, and GNU make.

### CI time

`bash .ci/run` on a fresh clone with an empty HOME took 1,427 s (24 min) on 8 cores (commit 0efd82a, started
2026-12-25 at 20:46 UTC, SIGNOFF PASS on both configurations) and 4,960 s (83 min) on two cores (`taskset -c 0,1`,
the same commit, started at 21:12 UTC, SIGNOFF PASS on both, with the same figures to the last digit). The budget is
30 minutes on 8 cores and 90 on two. On two cores the run folders add up to 9,411 s of one-thread run time, two runs
at a time, of which the two calibration benches take 2,258 s. The earlier release took 8,043 s (134 min) on two
cores (commit 6d5fd0d), which is over the 120-minute limit of a CI run, and 2,159 s on 8 cores (commit 624bab6).

Every run is one ngspice thread. The table gives each bench's runs in CI and their run time from the run folders'
file times, with eight runs at a time on 8 cores, for the CI run on commit 0efd82a and for the run on commit 624bab6.

| Bench | Runs | CPU-s a run, 624bab6 | CPU-s a run, 0efd82a | CPU-s, 624bab6 | CPU-s, 0efd82a |
|---|---|---|---|---|---|
| feedthrough | 40 | 111 | 68.6 | 4,427 | 2,744 |
| calibration | 50 | 51 | 30.3 | 2,556 | 1,514 |
| model | 8 | 187 | 156.7 | 1,497 | 1,253 |
| mixer | 8 | 214 | 122.4 | 1,709 | 979 |
| comparator | 20 | 71 | 48.1 | 1,428 | 963 |
| calibrated_ft | 8 | 159 | 103.0 | 1,269 | 824 |
| feedthrough_raw | 10 | 123 | 72.6 | 1,229 | 726 |
| trim | 68 | 9 | 3.2 | 597 | 215 |
| flow, startup, comparator_noise, stability, logic | 23 | | | under 400 | 227 |
| the three faults | 3 | | | | 154 |
| all | | | | about 14,900 | 9,598 |

The savings come from the drawn core's fingers simulated as one instance each (design note 23), the core's end
dummies drawn as gate stripes (note 22), one inverter a bit fewer in the DAC's code mux (note 21) and KLU (note 27).
The two calibration benches take 2,338 CPU-s against the 3,000 the plan allowed them. Two aims of this work are not
met and stand in `signoff/pending`. The comparator bench takes 48 CPU-s a run against a quarter of its earlier 71
(note 26), and the idle comparator and code muxes add 183 % to a mixing run against 15 % (note 27), since each of
their 92 devices is evaluated at every time point and the rest of the circuit is down to 59.

| Command | What it does |
|---|---|
| `make` | the mixer bench at tt on the extracted core, with its figures |
| `make layout` | draws the core into `build/layout/core.gds`, prints its area and rule measurements, and writes the reduced extracted core |
| `make layout-png` | the layout plot `doc/img/core_layout.png` from the built GDS |
| `make reduced-core` | Magic's extraction of the drawn core, written again with each transistor's fingers as one instance (`build/reduced/core.spice`), which every whole-circuit bench simulates |
| `make test` | the pytest tests of the measurement and layout code, then `signoff run` on each configuration in `signoff/` |
| `make convergence` | the tt mixer deck again with half the maximum step |
| `make crossings` | the shortest bench of each block at five crossings, outside CI (`bench/crossings.toml`) |
| `make plots` | the spectrum and waveform plots from the tt mixer run |
| `make model-check` | the model's self-checking testbench in Icarus |
| `make trim-curve`, `trim-drift`, `ft-sweep`, `iip3-check`, `noise` | the datasheet's characterisation runs on the extracted core, outside CI (`bench/characterisation.toml`) |
| `make ft-if-level` | the feedthrough and the DC at IF_OUT at ss_cold, samples 1 and 2, around the operating-point code with the IF at rest, at -26 and at -20 dBm (design note 25) |
| `make datasheet-plots` | the gain, feedthrough and trim plots of the datasheet from those runs |
| `make offset-spread` | the untrimmed offset from operating points on 30 samples of each view (design note 12) |
| `make logic-check` | the calibration logic's self-checking bench and reset test in Icarus, with the operating point that pins the decision sign |
| `make flow` | the kit's OpenROAD flow on the calibration logic, its slack, violations, area and power, and the bench on the routed netlist |
| `make cosim` | compiles the logic for d_cosim (a prerequisite of the sign-off) |
| `make calibration-step` | the calibration at tt at a 500 ps and at a 250 ps maximum step |
| `make calibrated-ft-record` | the feedthrough after calibration on ten samples at the four corners |
| `make calibration-plot` | the plot of the search at tt from a sign-off run |
| `bash .ci/run` | what CI runs: tool checks, the generated netlist check, the layout, `make test`, and the pending list |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: if_stage, lo_bias, quad, out_pair, tank, bias, trim_dac (generated by `circuit/trim_dac.py`), comparator, core, sirmix_fb, sirmix |
| `rtl/` | the calibration logic `cal_sar.sv`, its self-checking bench `cal_sar_tb.sv` and its reset test `cal_sar_reset_tb.sv` |
| `flow/` | `run.sh`, which runs the kit's stock OpenROAD flow on the logic, with its configuration, constraints and timing and power scripts |
| `bench/` | ngspice decks: mixer, feedthrough, feedthrough_raw, trim, stability, startup, core (IF gain of the core alone), comparator, comparator_noise, calibration and calibrated_ft with the d_cosim wrapper `cal_cosim.sv` and its pins `cal_logic.sp`, with the shared sources in drive.sp, trim_word.sp and cal_idle.sp (the calibration pins tied idle), the model bench's block decks in `bench/model/`, the crossings and characterisation configurations and their decks |
| `model/` | the real-number SystemVerilog model, its run top for the sign-off and its testbench |
| `layout/` | `core.py`, which draws the core with the kit's PCells, and `rules.py`, its two rule measurements |
| `tools/` | `tones.py` (tone projection on a uniformly resampled transient), `mixer_figures.py`, `coupling.py` (coupling imbalance from an extracted netlist), `layout_png.py`, `plots.py`, `crossings.sh`, the model bench (`model_bench.py`, `model_blocks.py`), `characterise.py`, `datasheet_plots.py`, the logic bench `logic_bench.py`, the flow's figures `flow_figures.py`, the calibration benches `calibration_bench.py` and `reduce_fingers.py`, which writes the extracted core with each transistor's fingers as one instance |
| `signoff/` | the configurations of the whole circuit and of the core, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes, the crossings and the plots |

## Datasheet

`doc/datasheet.rst` holds the results at every corner, the trim procedure and its drift, the start-up calibration
(procedure and timing, a plot of the search, the found codes, the feedthrough after calibration, the comparator, the
decision noise and the logic's area, power and slack), the linearity, a noise estimate, the core layout, the planted
faults and what was not run.
