Sirmix datasheet
================

Sirmix is a 2.4 GHz ISM-band up-conversion mixer for the transmit path of a low-power radio on IHP SG13G2. It moves a
10 MHz differential IF to 2.40 GHz with a 2.39 GHz LO, from one 1.08 to 1.32 V supply over -20 to 85 C. The 2.38 GHz
image is present at the output and is not counted in the gain.

The mixer is amplifier-based, with one device between the rails in each stage. A resistive-feedback common-source pair
amplifies the IF. A passive NMOS quad commutates it onto the AC-coupled gates of a common-source output pair, whose LC
loads pick out the 2.4 GHz products. A seven-bit binary current DAC at the IF stage output cancels the DC offset that the
quad would turn into LO feedthrough. Its code comes from the TRIM pins or from a start-up calibration: with the LO off,
a clocked comparator with an input swap watches the IF stage outputs, and a small controller, placed and routed by the
kit's OpenROAD flow, runs two binary searches on the code and holds their mean.

.. code-block:: text

    IREF 20 uA --> bias --+-- VB7 (output pair gate bias)        IF replica --> trim_dac <-- TRIM6..0 or CAL_CODE6..0 (CAL_SEL)
                          +-- IBS --> lo_bias <-- LOP/LON       IBU (unit bias) ---^   | IF_OUTP/N
    IFP/IFN --> if_stage --------- IF_OUTP/N ---------> quad --- QP/QN --||--> out_pair --> RFP/RFN
                                          |      LGP/LGN (LO gates)              tank (L, Q = 10, C) to VDD
                                          +--> comparator (input swap) -- CMP --> cal_sar --> CAL_CODE6..0, CAL_DONE, CAL_OOR
                                                 CMP_EN, CMP_CK, SWAP <-- cal_sar <-- CAL_CLK, CAL_RSTN, CAL_START
    [ core, drawn: if_stage + lo_bias + quad + out_pair ]  [ schematic: bias, trim_dac, comparator, tank ]  [ cal_sar: routed ]

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IFP, IFN
     - in
     - IF, DC-coupled, self-biased near 0.45 V at tt. Drive from a floating 100 ohm differential source, or from a
       driver whose common mode matches.
   * - LOP, LON
     - in
     - LO at 2.39 GHz, 5 to 7 dBm from 100 ohm differential, AC-coupled and unterminated
   * - RFP, RFN
     - out
     - drains of the output pair with the tank to VDD, for a driver input of 150 fF per side
   * - IREF
     - in
     - 20 uA driven into the pin, which sinks it to VSS through an NMOS diode
   * - TRIM6 to TRIM0
     - in
     - trim word at CMOS levels. Code 64 is the centre, and a higher code moves the input-referred offset up by one LSB.
   * - CAL_SEL
     - in
     - low: the DAC takes TRIM6 to TRIM0, as in the first release. High: it takes CAL_CODE6 to CAL_CODE0.
   * - CAL_CODE6 to CAL_CODE0
     - in
     - the calibration logic's code register, 64 after reset
   * - CMP_EN, CMP_CK, SWAP
     - in
     - from the calibration logic: comparator enable, strobe (decides on the rising edge) and input swap. With CMP_EN
       low every swap switch is open and the comparator draws no static current.
   * - CMP
     - out
     - the comparator's decision, held until the next strobe, and 0 while CMP_EN is low

The calibration logic ``cal_sar`` is a block of its own beside the analog macro, 142 by 145 um as routed. Its ports
clk, rst_n, start, done and oor are the pins CAL_CLK (8 to 32 MHz), CAL_RSTN (asynchronous reset, active low),
CAL_START, CAL_DONE and CAL_OOR; code, cmp_en, cmp_ck, swap and cmp connect to the macro's CAL_CODE6 to CAL_CODE0,
CMP_EN, CMP_CK, SWAP and CMP. With CAL_SEL low, and CAL_RSTN held low if the logic is not used, the pin-word
mode behaves as in the first release.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - IF
     - 10 MHz, -20 dBm available from a 100 ohm differential source
   * - LO
     - 2.39 GHz, 5 to 7 dBm from a 100 ohm differential source
   * - Load
     - 150 fF per side
   * - Tank
     - 6 nH with Q = 10 at 2.40 GHz (lumped, outside the core) and 0.5 pF MIM per side
   * - Reference
     - 20 uA

The inductors are lumped with a series resistor for Q = 10, because the kit has no inductor model. A drawn inductor must
hold the same value and Q, or the gain moves with its impedance at 2.40 GHz.

Limits of use
-------------

The following rows are our own and are judged at every corner. They keep the thin-oxide devices under the kit's 1.65 V
and the output drains under BVDSS (2.0 V) with margin. An LO above 7 dBm raises the switch gate peak, which already
reaches 1.46 V at ss_cold.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Worst measured
   * - Output drain peak
     - 1.8 V
     - 1.75 V (ff_wcs)
   * - Output drain-to-gate peak
     - 1.5 V
     - 1.28 V (ff_wcs)
   * - Switch gate-to-source peak
     - 1.5 V
     - 1.46 V (ss_cold)

Results
-------

The rows are judged at the four corners of the specification (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -20 C, ss_hot
at 1.08 V and 85 C, ff_cold at 1.32 V and -20 C, worst-case passives at ss and best-case at ff) and, where a row names no fewer,
at four corners of our own: ff_hot_lowv and ff_hot_highv (ff, 85 C, best-case passives, 1.08 and 1.32 V), which hold the largest trim LSB,
ss_bcs (ss, 1.08 V, 85 C, best-case passives), which holds the least gain, and ff_wcs (ff, 1.32 V, -20 C, worst-case
passives), which holds the largest drain peak. Feedthrough rows take the worst of ten fixed-seed mismatch samples.

The transistor and model figures come from the sign-off run in CI started on 2026-12-25 at 20:46 UTC on commit
0efd82a (8 cores), named in the README. "Extracted" means the drawn core from its extracted netlist (capacitance only),
with each transistor's parallel fingers as one instance, and bias, trim DAC, comparator and tank as schematics with
estimated wiring loads. The sign-off's own table labels these rows "on the schematic", because three of the four
cells are not drawn, while each run folder's ``cells.spice`` begins the core with ``* core, extracted by the
project``. The figures under mismatch come from other draws than in the earlier releases, since the kit draws each
instance's mismatch in netlist order and the DAC, the comparator and the core now hold other instances.

.. list-table::
   :header-rows: 1
   :widths: 30 12 7 7 7 7 7 7 7 7 9

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot_lowv
     - ff_hot_highv
     - ss_bcs
     - ff_wcs
     - View
   * - Conversion gain, 7 dBm LO (dB)
     - at least 6
     - 12.11
     - 10.57
     - 8.00
     - 13.51
     - 8.30
     - 10.54
     - 7.00
     - 14.22
     - extracted
   * - Gain change at 5 dBm LO (dB)
     - at most 3
     - 0.20
     - 0.15
     - 0.21
     - 0.16
     - 0.21
     - 0.25
     - 0.19
     - 0.19
     - extracted
   * - Supply power (mW)
     - at most 3.5, tt only
     - 2.61
     -
     -
     -
     -
     -
     -
     -
     - extracted
   * - LO feedthrough after trim, worst of 10 samples (dBc)
     - at most -30
     - -41.2
     - -36.5
     - -39.2
     - -43.5
     -
     -
     -
     -
     - extracted
   * - LO feedthrough before trim, worst of 10 samples (dBc)
     - stretch, at most -20
     - -21.0
     -
     -
     -
     -
     -
     -
     -
     - extracted
   * - Trim range, smaller end (mV)
     - at least 15
     - 20.30
     - 17.94
     - 22.86
     - 19.07
     - 23.16
     - 23.76
     - 22.00
     - 19.54
     - extracted
   * - Largest trim step (mV)
     - at most 0.5
     - 0.322
     - 0.285
     - 0.363
     - 0.303
     - 0.368
     - 0.378
     - 0.349
     - 0.311
     - extracted
   * - Smallest trim step (mV)
     - at least 0
     - 0.322
     - 0.284
     - 0.362
     - 0.302
     - 0.367
     - 0.376
     - 0.349
     - 0.309
     - extracted
   * - Trim range under mismatch, least of 10 (mV)
     - at least 15
     - 19.11
     - 16.79
     - 21.70
     - 17.84
     - 21.98
     - 22.56
     -
     -
     - extracted
   * - Largest trim step under mismatch (mV)
     - at most 0.5
     - 0.393
     - 0.360
     - 0.434
     - 0.375
     - 0.437
     - 0.446
     -
     -
     - extracted
   * - Smallest trim step under mismatch (mV)
     - at least 0
     - 0.276
     - 0.237
     - 0.317
     - 0.256
     - 0.322
     - 0.332
     -
     -
     - extracted
   * - IF loop phase margin (deg)
     - at least 45
     - 77.9
     - 79.4
     - 81.5
     - 76.0
     - 81.4
     - 79.0
     - 83.1
     - 75.2
     - extracted
   * - Start-up settling (us)
     - at most 2
     - 1.04
     - 1.39
     - 1.33
     - 0.78
     - 0.95
     - 0.86
     - 1.09
     - 0.96
     - extracted
   * - DAC unit gate within 0.1 mV after the ramp (us)
     - at most 2
     - 1.42
     - 1.39
     - 1.86
     - 1.10
     - 1.68
     - 1.53
     - 1.81
     - 1.15
     - extracted
   * - Output drain peak (V)
     - at most 1.8
     - 1.54
     - 1.37
     - 1.29
     - 1.71
     - 1.30
     - 1.60
     - 1.27
     - 1.75
     - extracted
   * - Output drain-to-gate peak (V)
     - at most 1.5
     - 1.01
     - 0.78
     - 0.74
     - 1.22
     - 0.84
     - 1.15
     - 0.70
     - 1.28
     - extracted
   * - Switch gate-to-source peak (V)
     - at most 1.5
     - 1.32
     - 1.46
     - 1.34
     - 1.31
     - 1.16
     - 1.16
     - 1.31
     - 1.32
     - extracted
   * - Calibrated code against the operating-point code, worst of 10 (LSB)
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - 1
     -
     -
     -
     - extracted
   * - CAL_DONE after the reset release at 32 MHz, latest of 10 (us)
     - at most 5
     - 2.954
     - 2.954
     - 2.954
     - 2.954
     - 2.954
     -
     -
     -
     - extracted
   * - CAL_OOR raised, samples of 10
     - none
     - 0
     - 0
     - 0
     - 0
     - 0
     -
     -
     -
     - extracted
   * - LO feedthrough at the calibrated code, worst of 2 samples (dBc)
     - at most -30; stretch -36
     - -46.5
     - -43.2
     - -39.5
     - -42.1
     -
     -
     -
     -
     - extracted
   * - IIP3 at the IF pins (dBm)
     - at least -10
     - -2.93
     - -4.97
     - -3.47
     - 0.96
     - -2.37
     - -3.10
     - -1.97
     - -4.26
     - model
   * - Model gain (dB)
     -
     - 11.78
     - 10.47
     - 7.73
     - 13.18
     - 7.76
     - 9.98
     - 6.51
     - 14.10
     - model
   * - Model gain error against the extracted core (dB)
     - at most 1.5
     - 0.32
     - 0.10
     - 0.27
     - 0.33
     - 0.54
     - 0.56
     - 0.49
     - 0.12
     - model

Every binding row is met. The stretch rows are gain at tt (at least 10 dB), met at 12.11 dB, the feedthrough before
trim (at most -20 dBc), met at -21.0 dBc on these ten samples, and the feedthrough at the calibrated code (at most
-36 dBc), met at -39.5 dBc. The model rows use the model's own block runs at
each corner and one whole-circuit transient on the extracted core.

.. image:: img/gain_corners.png

.. image:: img/spectrum_tt.png

The spectrum (``make plots``) comes from the same CI run, with the trim at code 64 and no mismatch. The gain plot
(``tools/datasheet_plots.py``) comes from the CI run on commit 6d5fd0d, whose gains agree with the table to 0.01 dB,
and the trim-curve and feedthrough plots below are the first release's. The wanted tone at 2.40 GHz stands 52.2 dB over
the LO at 2.39 GHz, with the image at 2.38 GHz beside it.

Trim
----

The trim removes the input-referred DC offset of the IF stage, which the quad would turn into an LO line at the output.
The code is found from operating points, never by searching in transients:

#. With the LO off and the IF inputs at rest, take the IF stage output difference at codes 32 and 96.
#. Set the code where the straight line through those two points crosses zero, rounded and held to 0 to 127.
#. Take a third operating point at that code and check the residual.

In the sign-off the feedthrough bench does this on each mismatch sample before its transient, and the worst trimmed
sample of the forty reads -36.5 dBc (ss_cold) in the CI run named above. On the chip the start-up calibration below finds the code.

.. image:: img/trim_curve.png

The transfer curve above comes from ``make trim-curve`` (operating points at all 128 codes, extracted core, no mismatch,
run on 2026-12-25 at 01:02 UTC on the circuit of commit aab9f1f). The range is -20.62 to +20.30 mV at tt,
-18.23 to +17.94 mV at ss_cold and -19.37 to +19.07 mV at ff_cold, and every step lies within 0.3 % of the LSB
(0.322, 0.285 and 0.303 mV). Rerun at 07:19 UTC on commit e6b72c6, with the DAC's muxes and an idle comparator in
place (an earlier cut of the comparator than the one released), the range and steps came out the same to 0.001 mV.

.. image:: img/feedthrough_code.png

The feedthrough against code comes from ``make ft-sweep`` (transients at nine codes, extracted core, tt, no mismatch,
run at 01:03 UTC on the same circuit) and from the model at tt. Away from the optimum the feedthrough follows the
offset, about -24.5 dBc at 2.58 mV (8 LSB) and -31 dBc at 1.29 mV (4 LSB). One LSB off the optimum reads -42.7 and
-45.7 dBc, and the optimum -51.5 dBc. Rerun at 07:30 UTC on commit e6b72c6 as above, the nine codes read
-24.32, -30.36, -36.44, -42.64, -51.93, -45.60, -37.80, -31.06 and -24.69 dBc. The model follows the transistors within
1.0 dB at codes 56 to 63, 68 and 72, where the offset sets the line. It misses the floor near the optimum, with
-65.0 dBc at code 64 against -51.5 dBc, and -42.1 and -36.1 dBc one and two codes above against -45.7 and -37.8 dBc.
Its residual comes from the quad's block run, which lumps every extracted capacitance to VSS and so loses the LO's
coupling onto the IF stage outputs, and whose 30 ns of settling leaves a drift in the window. We use the model for the offset
part of the feedthrough only.

Drift of a trimmed code
~~~~~~~~~~~~~~~~~~~~~~~

A code found at 27 C and 1.2 V drifts with temperature and supply, because the LSB follows the IF pair's gm/ID and the
offset has its own drift. ``make trim-drift`` found the code at tt, 27 C and 1.2 V, held it, and took the residual
offset by operating point at every combination of -20, 27 and 85 C and 1.08, 1.2 and 1.32 V (extracted core, run at
01:02 UTC on the circuit of commit aab9f1f; rerun at 07:20 UTC on commit e6b72c6 as above, it found the same codes and
a worst residual of 0.852 mV for sample 1). The feedthrough column converts the worst residual with the model's law at tt, which
is 20·log10(2·Voff·H_LO·Kmean / (H_USB·K_USB·Vpin)) with the -20 dBm IF giving Vpin = 82.8 mV at the pins.

.. list-table::
   :header-rows: 1

   * - Sample
     - Code found
     - Residual at 27 C, 1.2 V (mV)
     - Worst residual (mV), where
     - LO feedthrough there (dBc, model law)
   * - none
     - 64
     - -0.0001
     - -0.0004 at -20 C, 1.08 V
     - offset term under -90, so the floor of -51.5 dBc (transient, code 64) stands
   * - 1
     - 81
     - -0.105
     - +0.862 at 85 C, 1.32 V
     - -33.8
   * - 2
     - 67
     - +0.099
     - +0.132 at 85 C, 1.08 V
     - -50.1
   * - 3
     - 62
     - +0.045
     - +0.070 at -20 C, 1.08 V
     - -55.5

The drift grows with the distance of the code from 64, since the LSB moves by about ±12 % over temperature while the
offset that the code cancels stays. For sample 1 (code 81) the residual swings from -0.76 to +0.86 mV, which keeps the
feedthrough under the -30 dBc limit at every point but leaves less than 4 dB. The start-up calibration removes this
drift, since it finds the code again at the conditions of each start.

Start-up calibration
--------------------

The records of this section that name a commit before 0efd82a were made before the comparator of design note 20 and
the changes of notes 21 to 23, and on other mismatch draws. The present circuit's calibration and comparator figures
are the CI figures of the Results table and the README.

The calibration finds the trim code on the chip itself, with the LO off and the IF inputs at rest, and nulls the same
quantity as the operating points above: the differential DC at the IF stage outputs. It also cancels the DC offset of
whatever drives the IF pins. A comparator with an input swap sits on IF_OUTP and IF_OUTN, and a small controller
(``rtl/cal_sar.sv``, placed and routed by the kit's OpenROAD flow) runs two binary searches on the DAC code.

#. Hold CAL_RSTN low while the supply and IREF come up, with the LO off and the IF at rest. CAL_SEL high gives the DAC
   the controller's code, which is 64 after reset.
#. Release CAL_RSTN. The controller ignores CAL_START for 64 clocks while the biases settle. A rising edge of
   CAL_START, or CAL_START already high at the release, then starts a calibration.
#. Search A compares IF_OUTP with IF_OUTN, MSB first from code 64, two clocks a bit: the trial code is applied at a
   rising edge, the comparator is strobed half a clock later, and the decision is registered at the next rising edge.
   Search B does the same with the comparator's inputs swapped and each decision inverted. The mean of the two,
   rounded up at a half, cancels the comparator's offset while neither search ends at code 0 or 127.
#. CAL_DONE rises with the code held in CAL_CODE, the comparator switched off and its inputs open. CAL_OOR is set if
   either search ended at code 0 or 127. Because the comparator's offset displaces each search, CAL_OOR is also set for
   an offset just inside either end of the trim range, and the held code, the rounded mean of the two search ends, may
   then lie more than one LSB from the offset's code. The LO may then start, and CAL_CLK may stop.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - CAL_CLK
     - 8 to 32 MHz, CMOS levels (the logic is timed at 50 MHz)
   * - Hold-off after the reset release
     - 64 clocks: 2 us at 32 MHz, 8 us at 8 MHz
   * - Searches
     - 2 × 7 bits at 2 clocks a bit; with start and finish, CAL_DONE 94.5 clocks after the release
   * - CAL_DONE after the reset release
     - 2.954 us at 32 MHz in all 50 runs of the calibration bench (at most 5 us)
   * - During the calibration
     - LO off, IF inputs at rest, CAL_SEL high
   * - CAL_OOR
     - 0 in all 50 runs

The hold-off must outlast the bias start-up. The DAC's unit gate line UG, which carries about 19 pF, is the slowest
node at 0.1 mV and settles within 1.42 us at tt and 1.86 us at ss_hot (start-up bench, eight corners), inside the
2 us of the hold-off at 32 MHz.

.. image:: img/calibration_tt.png

The plot is made by ``make calibration-plot`` from the tt sample 1 calibration run of the CI run named under Results,
from power-up to four clocks after CAL_DONE. IF_OUTP - IF_OUTN settles with the biases during the hold-off, and the
two searches then step the code, search B with the comparator's inputs swapped.

Found codes
~~~~~~~~~~~

The calibration bench (``tools/calibration_bench.py calibration``) runs the calibration from a supply ramp with
CAL_START already high, through d_cosim with the logic compiled by Icarus, on the extracted core. A second ngspice run
of the same mismatch sample then finds the operating-point code from codes 32 and 96 through the TRIM pins, as the
feedthrough bench does, and reads the IF offset at the calibrated code. The two runs must agree on that offset within
0.1 LSB, which shows that they hold one sample; they agreed within 0.025 LSB in all 50 runs. The transistors are silent
in a transient, so one seeded Gaussian draw of 80 uV for each decision is added at the IF pins, in series with the
100 ohm source. It stands for the IF stage's and the comparator's noise (0.26 mV rms at IF_OUT for one decision at
ff_hot_lowv, the worst corner of the estimate below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated code = operating-point code
     - One code lower
     - One code higher
     - Largest residual at IF_OUT (LSB)
   * - tt
     - 5 of 10
     - 4
     - 1
     - 0.77
   * - ss_cold
     - 8 of 10
     - 2
     - 0
     - 1.00
   * - ss_hot
     - 5 of 10
     - 4
     - 1
     - 1.21
   * - ff_cold
     - 6 of 10
     - 4
     - 0
     - 0.94
   * - ff_hot_lowv
     - 6 of 10
     - 4
     - 0
     - 1.00

Every calibrated code lies within one LSB of the operating-point code (at most 1 LSB). The codes run from 61 to 84 over
the ten samples. Most misses are one code low. Each search ends at the largest code whose decision keeps the bit,
which is the crossing rounded down, and the mean of the two rounds up only at a half, so the code sits a quarter of a
code low on average. The residual at IF_OUT is the offset left at the found code, in LSB at that corner.

The calibrated code of each sample, with the operating-point code in brackets:

.. list-table::
   :header-rows: 1

   * - Sample
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot_lowv
   * - 1
     - 82 (81)
     - 84 (84)
     - 80 (79)
     - 82 (82)
     - 79 (79)
   * - 2
     - 67 (67)
     - 66 (66)
     - 66 (66)
     - 67 (67)
     - 66 (67)
   * - 3
     - 62 (62)
     - 61 (62)
     - 61 (62)
     - 61 (62)
     - 61 (62)
   * - 4
     - 73 (73)
     - 74 (74)
     - 73 (73)
     - 74 (74)
     - 73 (73)
   * - 5
     - 67 (67)
     - 66 (67)
     - 66 (67)
     - 67 (67)
     - 67 (67)
   * - 6
     - 66 (67)
     - 66 (66)
     - 66 (66)
     - 67 (67)
     - 66 (67)
   * - 7
     - 72 (73)
     - 74 (74)
     - 72 (72)
     - 73 (73)
     - 71 (71)
   * - 8
     - 64 (64)
     - 64 (64)
     - 63 (64)
     - 63 (64)
     - 64 (64)
   * - 9
     - 67 (68)
     - 68 (68)
     - 67 (67)
     - 67 (68)
     - 66 (67)
   * - 10
     - 64 (65)
     - 64 (64)
     - 64 (65)
     - 64 (65)
     - 65 (65)

The transient runs at a 500 ps maximum step. ``make calibration-step`` (tt, no mismatch, run at 09:56 UTC on the
circuit of commit 2bfd099) gives code 64 at 500 ps and at 250 ps, with the residual at IF_OUT moved by 0.017 LSB
against the 0.05 LSB allowed. A 5 ns step crossed the comparator's regeneration on some samples (design note 17).

Feedthrough after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calibrated feedthrough bench (``tools/calibration_bench.py calibrated_ft``) runs the calibration as above and then
a 5 ps mixing transient of the same sample at the found code, with the tones measured as in the feedthrough bench.

``make calibrated-ft-record`` ran it on ten samples at each of the four corners (run at 12:19 UTC on commit 6d5fd0d,
40 of 40 runs measured). The feedthrough in dBc, with the calibrated code in brackets:

.. list-table::
   :header-rows: 1

   * - Sample
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 1
     - -37.5 (82)
     - -37.1 (84)
     - -38.4 (80)
     - -44.1 (82)
   * - 2
     - -51.9 (67)
     - -47.4 (66)
     - -45.4 (66)
     - -54.1 (67)
   * - 3
     - -52.7 (62)
     - -40.3 (61)
     - -38.5 (61)
     - -43.1 (61)
   * - 4
     - -60.0 (73)
     - -45.2 (74)
     - -41.8 (73)
     - -45.2 (74)
   * - 5
     - -54.2 (67)
     - -45.9 (66)
     - -43.6 (66)
     - -59.3 (67)
   * - 6
     - -46.3 (66)
     - -56.5 (66)
     - -47.5 (66)
     - -49.3 (67)
   * - 7
     - -53.1 (72)
     - -41.3 (74)
     - -42.0 (72)
     - -50.3 (73)
   * - 8
     - -50.8 (64)
     - -48.7 (64)
     - -41.4 (63)
     - -41.9 (63)
   * - 9
     - -45.5 (67)
     - -55.2 (68)
     - -50.2 (67)
     - -43.7 (67)
   * - 10
     - -45.5 (64)
     - -49.2 (64)
     - -45.0 (64)
     - -46.5 (64)

The worst sample reads -37.1 dBc (ss_cold sample 1, code 84, the operating-point code), against at most -30 dBc and
the stretch of -36 dBc, both met on all 40. Every calibrated code lies within one LSB of the operating-point code.
Where the two codes agree (24 of the 40), the feedthrough equals the feedthrough bench's on the same sample within
0.005 dB. Where the calibration lands one code away, it reads from 13.8 dB worse (ff_cold sample 9, -43.7 against
-57.5 dBc) to 10.1 dB better (tt sample 7) than the operating-point code, since that code is the nearer one to the
offset but not always the better one for the leak. The worst of the 40 is also the worst of the feedthrough bench.
CI runs two samples at each corner (the rows cal_ft and cal_ft_stretch), samples 1 and 2 of this table.

Comparator
~~~~~~~~~~

``circuit/comparator.sp`` is a double-tail comparator (62 MOS). Four 3/0.5 um NMOS switches swap its inputs, an NMOS pair of
8/0.25 um in weak inversion discharges two 37 fF nodes from VDD, and a PMOS-input latch takes those nodes, cuts the
tail when it decides and drives a set-reset latch that holds the decision until the next strobe. EN low opens every
switch, clamps the pair's gates, holds the tail at VDD and clears the set-reset latch, and leaves no node between two
off devices, so that an operating point of the whole circuit needs no gmin stepping at any corner but one (design
note 20). Its bench (``bench/comparator.sp``) gives, at the five calibration corners, in the CI run named under
Results:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - CK rising to a decision with IF_OUT 77 uV past the trip point
     - at most 12 ns
     - 11.24 ns
     - ss_cold
   * - Trip point at IF_OUT, either swap state, 3 mismatch samples
     - within ±20 mV
     - 12.55 mV
     - ff_hot_lowv
   * - Mean of the two swap states' trip points, what the searches leave
     - within ±0.09 mV
     - 0.007 mV
     - ss_cold
   * - Move of the trip point with the previous decision
     - at most 0.05 mV
     - 0.011 mV
     - ff_hot_lowv
   * - Latch input against -IF_OUT after a 64-LSB code step and a swap
     - at most 0.1 LSB
     - 0.011 LSB
     - ss_cold
   * - Supply power clocked at 32 MHz
     - at most 5 uW
     - 3.76 uW
     - ff_cold
   * - Supply current with EN low and CK running
     - at most 100 nA
     - 25.3 nA
     - ff_hot_lowv
   * - Idle load on each IF output
     - at most 5 fF
     - 4.07 fF
     - ff_hot_lowv
   * - Difference of the two idle loads
     - at most 0.15 fF
     - 4.9e-6 fF
     - ff_cold
   * - Common-mode path from an IF output to the latch inputs at 4.78 GHz, EN low
     - at most -40 dB
     - -43.9 dB
     - ss_hot

The input common mode runs from 0.38 V (ff_hot_lowv) to 0.50 V (ss_cold). The wiring from the IF outputs along the DAC
switches and the comparator's input switches is estimated at 17 fF a side in ``circuit/sirmix_fb.sp``.

Decision noise
~~~~~~~~~~~~~~

``bench/comparator_noise.sp`` estimates the noise of one decision by .noise: the IF stage's output noise and the
comparator's input-referred noise, each integrated over the comparator's integration window (the time from the strobe
until the latch decides, from a transient at the same corner), and added in power. Both searches decide each bit, so
the mean of the two divides it by √2. The plan bounds the result at 0.25 of the least LSB at IF_OUT, 0.19 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window (ns)
     - IF stage (mV rms)
     - Comparator (mV rms)
     - One decision (mV rms)
     - After averaging (mV rms)
   * - tt
     - 5.13
     - 0.118
     - 0.148
     - 0.189
     - 0.134
   * - ss_cold
     - 10.48
     - 0.083
     - 0.114
     - 0.141
     - 0.100
   * - ss_hot
     - 7.11
     - 0.107
     - 0.168
     - 0.200
     - 0.141
   * - ff_cold
     - 3.75
     - 0.126
     - 0.136
     - 0.186
     - 0.131
   * - ff_hot_lowv
     - 3.15
     - 0.140
     - 0.214
     - 0.256
     - 0.181

This is an estimate: .noise runs on a static operating point, and the window stands in for the comparator's
time-varying bandwidth. The logic bench's seeded noise cases give the share of searches within one LSB of the ideal
code at 0.19 and 0.37 mV rms of decision noise (below).

Calibration logic
~~~~~~~~~~~~~~~~~

``rtl/cal_sar.sv`` is synthesisable SystemVerilog with an asynchronous reset, synchronised on release, and a
two-stage synchroniser on CAL_START. ``rtl/cal_sar_tb.sv`` checks it around the model: the IF offset at each trial
code follows the law taken from a whole-circuit operating point at codes 32 and 96 (-1.119 mV a code at tt, the sign
pinned against the trim bench), and a comparator offset and, in separate cases, seeded decision noise decide each
comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Noise-free cases: plain, with a comparator offset, out of range, at the transistors' law, sequences
     - 104, 168, 48, 3 and 7 cases, 0 failures (at most 0)
   * - Searches within one LSB with 0.19 mV rms of decision noise
     - 400 of 400 (100 %)
   * - Searches within one LSB with 0.37 mV rms of decision noise
     - 399 of 400 (99.75 %)
   * - Reset test: X and Z on every input, outputs unknown after reset
     - 0 of 137 samples (at most 0)
   * - Setup slack, worst of slow (1.08 V, 125 C) and fast (1.32 V, -40 C), 50 MHz, 5 % derate
     - 5.06 ns (slow); 5.60 ns at fast (at least 0)
   * - Hold slack, same corners and derate
     - 0.182 ns (fast); 0.439 ns at slow (at least 0)
   * - Routing DRC and antenna violations
     - 0 and 0 (at most 0)
   * - Die and core
     - 142 by 145 um (20590 um²); core 101.8 by 102.1 um
   * - Standard-cell area
     - 4567 um²
   * - Power at 32 MHz, typical Liberty (1.2 V, 25 C), 10 % input activity
     - 93.9 uW, of which 0.055 uW leakage
   * - The routed netlist with the kit's cell Verilog, the same bench
     - 0 failures (at most 0)

The flow is the kit's stock OpenROAD flow, run by ``flow/run.sh`` (``make flow``) with the settings in the plan and in
the sign-off's notes for this kit. Once CAL_DONE is high and CAL_CLK stops, the logic draws only leakage.

Linearity
---------

The IIP3 row is judged on the model, which takes its cubic terms from block simulations at each corner (IF stage DC
sweep, output pair DC sweep) and applies the output pair's cubic to the envelope of both sidebands.

The model's IIP3 is -2.92 dBm at tt and at least -4.99 dBm (ss_cold) at every corner, against the limit of -10 dBm.
The output pair's cubic term comes from a two-tone block run of the quad and the output pair driven by the IF stage's
Thevenin source, because a DC sweep with the drains at the supply shows an expansion that the tank's drain swing
removes (design note 10).

``make iip3-check`` runs a two-tone transient of the whole circuit at tt (extracted core, tones at 10 and 12 MHz,
7 dBm LO, code 64, 550 ns of settling and a 500 ns window, 5 ps maximum step), started on 2026-12-25 at 02:13 UTC with
the circuit and decks of commit 442c87a. IIP3 is referred to the available power per tone of the 100 ohm source.

.. list-table::
   :header-rows: 1

   * - Level per tone
     - IIP3, transistors
     - IIP3, model
   * - -28 dBm
     - -3.95 dBm
     - -2.92 dBm
   * - -20 dBm
     - -4.13 dBm
     -

The third-order lines rise 3.04 and 2.98 dB per dB between the two levels, and the wanted lines 0.94 dB per dB. A 2.5 ps
step at -28 dBm moved the third-order lines by -0.07 and -0.05 dB and the IIP3 by +0.02 dB. The model reads 1.0 to
1.2 dB high at tt. It leaves out the IF stage's cubic under the switching quad's load, the IF stage's second-order common
mode mixing at the output pair gates, and the memory that makes the two third-order lines differ by about 0.5 dB. With
the transistors at -4.1 dBm the design keeps about 6 dB over the limit at tt. The transistor check was not run at the
other corners.

Noise
-----

ngspice has no periodic noise analysis, so the figures here are a .noise estimate with the LO off and the quad held in
one phase, and not a noise figure of the switching mixer. ``make noise`` (extracted core, tt, run at 00:58 UTC on the
circuit of commit aab9f1f) first checked that the kit's devices make noise in .noise. A 3.0 kohm rppd resistor gave
7.0506 nV/√Hz against 7.0505 nV/√Hz from 4kTR, and an NMOS at 186 uA gave a channel noise factor of 0.65 against gm.

The quad is held in one phase by a DC current into LGP and out of LGN (LGP at 1.70 V, LGN at -0.24 V), which cancels at
the bias node so that VBS stays at 0.730 V. The RF differential output noise density at 2.40 GHz is then 14.2 nV/√Hz.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Output density (nV/√Hz)
     - Share
   * - output pair, each device
     - 5.64
     - 15.8 %
   * - IF pair, each device
     - 5.02 and 4.75
     - 12.6 and 11.2 %
   * - DAC bit 6 unit source
     - 3.14
     - 4.9 %
   * - tank loss resistors, each
     - 3.04
     - 4.6 %
   * - a closed quad switch
     - 2.81
     - 3.9 %

The IF stage alone gives 13.0 nV/√Hz at its output at 10 MHz, or 3.77 nV/√Hz referred to the IF source. In the
switching mixer the output pair and tank noise around the odd LO harmonics also folds to 2.40 GHz, so the true output
noise is higher than this estimate. Rerun at 07:30 UTC on commit e6b72c6 with the DAC's muxes and an idle comparator
in place, it read 14.0 nV/√Hz at the RF output and 13.0 nV/√Hz (3.77 at the source) for the IF stage.

Core layout
-----------

.. image:: img/core_layout.png

The core is drawn by ``layout/core.py`` with the kit's PCells and is 108 by 138 um (14904 um²). It has a
common-centroid IF pair, the quad as a cross-coupled array, the LO and output groups on the axis with VSS shields
between them, an interdigitated output pair, and substrate tie rings. The end units of the IF pair and the output pair
are dummy gate stripes over field, tied to VSS, with no active area under them, so that Magic extracts no device
there (design note 22). The script measures two of the kit's rules on its own geometry.

.. list-table::
   :header-rows: 1

   * - Measurement
     - Rule
     - Drawn core
   * - Largest distance from N+ outside a well to a substrate tie
     - at most 20 um (LU.b)
     - 7.303 um
   * - Least space beside wide Metal1
     - at least 0.22 um
     - 0.600 um
   * - Least space beside wide Metal2 to Metal5
     - at least 0.24 um
     - 0.330 um
   * - Least space where width and run pass 10 um
     - at least 0.6 um
     - 3.900 um
   * - Least space beside wide TopMetal2
     - at least 5 um
     - no TopMetal2 drawn

DRC is clean and LVS matches in ``signoff run signoff/core.toml``. The largest difference between the LGP and LGN
couplings (and LOP and LON) to QP, QN, GP, GN, RFP and RFN is 0.0000 fF against a budget of 0.15 fF.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that the sign-off applies to a copy of the project, and is a slip that could
be made in this circuit.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Computed effect
     - Caught by
   * - ``dac_bit6_phase`` (signoff/sirmix.toml)
     - the steering switches of DAC bit 6 driven from the opposite phase in ``circuit/trim_dac.py``
     - the 63 to 64 step becomes -254 units of differential current against +2 for every other step. Tried once at
       tt, the smallest step read -0.32 mV and the largest 41.0 mV. In the CI run on two cores the smallest step read
       -0.379 mV at ff_hot_highv and was negative at all eight corners.
     - trim_monotonic
   * - ``tank_cap_3x`` (signoff/sirmix.toml)
     - the tank capacitors drawn 32 by 32 um instead of 18.5 by 18.5 um
     - the tank resonates near 1.6 GHz and the gain at 2.40 GHz falls by about 20 dB. Tried once at tt, the mixer bench
       read -8.32 dB. The model moves with it, since its tank comes from a block run, and read H_USB = 0.274 against
       3.19 and a gain of -8.66 dB. The sign-off judges it on the typical-corner gain row alone, which read -8.32 dB at tt in the CI run on two cores.
     - function_tt
   * - ``cal_sar_phase_never_set`` (signoff/sirmix.toml)
     - the phase bit of ``rtl/cal_sar.sv`` never set at the end of search A
     - search B repeats search A with the inputs unswapped, so the mean keeps the comparator offset, about ten codes at
       8 mV and the least LSB. Tried once on a copy, the logic bench counted 1275 failures; in the CI run on two cores
       it counted 1275 again.
     - logic_bench
   * - ``lgn_beside_qp`` (signoff/core.toml)
     - the LGN tap of the quad's bottom row run out beside the QP riser in ``layout/core.py``
     - about 0.2 fF from LGN to QP that LGP does not see, which passes DRC and LVS. Tried once, the coupling imbalance
       read 0.2032 fF.
     - coupling_imbalance

Not run
-------

- IIP3, noise and the feedthrough sweep were run at tt only, and the trim drift at the tt process only.
- The model's feedthrough was not compared with the transistors under mismatch.
- The schematic view of the core was run at the four corners of the specification only (README), not at the corners
  of our own.
- No halved-step run was made on the extracted core except the two-tone check. The step was checked on the schematic
  at tt and ss_hot (design note 7).
- The locked benches settle for 30 ns before their 100 ns window. One 430 ns run of the tt mixer deck on the extracted
  core, made once outside CI, moved the gain by 0.017 dB and read the code-64 feedthrough 1.5 dB lower (-53.0 against
  -51.5 dBc) with the window opened at 330 ns, so the short settling errs towards more feedthrough there. A longer
  settling was not run under mismatch.
- Noise was estimated by .noise in one static phase, and no noise figure is given.
- The calibration was run at five corners (the four of the specification and ff_hot_lowv, the lowest IF common mode)
  on ten samples each, not at ff_hot_highv, ss_bcs or ff_wcs. The feedthrough after calibration runs on two samples at
  each of the four corners in CI and on ten in ``make calibrated-ft-record``.
- The calibration benches run the logic as RTL through d_cosim, not its routed netlist; the routed netlist runs the
  logic bench in Icarus with the kit's cell Verilog, without back-annotated delays. The logic's GDS was not checked by LVS, since the
  flow's own LVS step fails as installed, and the logic is not drawn beside the core.
- The comparator and the DAC's muxes are schematics, with estimated wiring; their mismatch was run on three samples
  in the comparator bench and within the whole circuit in the calibration bench.
- The decision noise is a .noise estimate over an integration window, and the calibration benches add it as a seeded
  draw at the IF pins; no transient noise of the transistors was simulated.
- The comparator's offset and timing were not run at the three other corners of our own.
- The feedthrough against IF level (``make ft-if-level``, design note 25) was run at ss_cold on two samples only.
- The idle calibration blocks add 183 % to a whole-circuit mixing run against the aim of 15 % (design note 27).
- The whole circuit calibrated at 32 MHz only. The clock range down to 8 MHz rests on the logic bench, which has no
  clock period of its own, and on the comparator holding its decision until the next strobe; it was not simulated.
