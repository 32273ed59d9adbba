Sirmix datasheet
================

Sirmix is a 2.4 GHz ISM-band up-conversion mixer for the transmit path of a low-power radio on IHP SG13G2. It moves a
10 MHz differential IF to 2.40 GHz with a 2.39 GHz LO, from one 1.08 to 1.32 V supply over -20 to 85 C. The 2.38 GHz
image is present at the output and is not counted in the gain.

The mixer is amplifier-based, with one device between the rails in each stage. A resistive-feedback common-source pair
amplifies the IF. A passive NMOS quad commutates it onto the AC-coupled gates of a common-source output pair, whose LC
loads pick out the 2.4 GHz products. A seven-bit binary current DAC at the IF stage output cancels the DC offset that the
quad would turn into LO feedthrough.

.. code-block:: text

    IREF 20 uA --> bias --+-- VB7 (output pair gate bias)        IF replica --> trim_dac <-- TRIM6..TRIM0
                          +-- IBS --> lo_bias <-- LOP/LON       IBU (unit bias) ---^   | IF_OUTP/N
    IFP/IFN --> if_stage --------- IF_OUTP/N ---------> quad --- QP/QN --||--> out_pair --> RFP/RFN
                                               LGP/LGN (LO gates)              tank (L, Q = 10, C) to VDD
    [ core, drawn: if_stage + lo_bias + quad + out_pair ]          [ schematic: bias, trim_dac, tank ]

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
     - DRAIN_WORST
   * - Output drain-to-gate peak
     - 1.5 V
     - VGD_WORST
   * - Switch gate-to-source peak
     - 1.5 V
     - VGS_WORST

Results
-------

RESULTS_TEXT

Trim
----

The trim removes the input-referred DC offset of the IF stage, which the quad would turn into an LO line at the output.
The code is found from operating points, never by searching in transients:

#. With the LO off and the IF inputs at rest, take the IF stage output difference at codes 32 and 96.
#. Set the code where the straight line through those two points crosses zero, rounded and held to 0 to 127.
#. Take a third operating point at that code and check the residual.

In the sign-off the feedthrough bench does this on each mismatch sample before its transient, and the worst trimmed
sample reads FT_TRIMMED_WORST.

.. image:: img/trim_curve.png

The transfer curve above comes from ``make trim-curve`` (operating points at all 128 codes, extracted core, no mismatch,
run on 2026-12-25 at 01:02 UTC on the circuit of commit aab9f1f). The range is -20.62 to +20.30 mV at tt,
-18.23 to +17.94 mV at ss_cold and -19.37 to +19.07 mV at ff_cold, and every step lies within 0.3 % of the LSB
(0.322, 0.285 and 0.303 mV).

.. image:: img/feedthrough_code.png

The feedthrough against code comes from ``make ft-sweep`` (transients at nine codes, extracted core, tt, no mismatch,
run at 01:03 UTC on the same circuit) and from the model at tt. Away from the optimum the feedthrough follows the
offset, about -24.5 dBc at 2.58 mV (8 LSB) and -31 dBc at 1.29 mV (4 LSB). One LSB off the optimum reads -42.7 and
-45.7 dBc, and the optimum -51.5 dBc. FT_MODEL_TEXT

Drift of a trimmed code
~~~~~~~~~~~~~~~~~~~~~~~

A code found at 27 C and 1.2 V drifts with temperature and supply, because the LSB follows the IF pair's gm/ID and the
offset has its own drift. ``make trim-drift`` found the code at tt, 27 C and 1.2 V, held it, and took the residual
offset by operating point at every combination of -20, 27 and 85 C and 1.08, 1.2 and 1.32 V (extracted core, run at
01:02 UTC on the same circuit). The feedthrough column converts the worst residual with the model's law at tt, which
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
feedthrough under the -30 dBc limit at every point but leaves less than 4 dB. A start-up calibration removes this
drift.

Linearity
---------

The IIP3 row is judged on the model, which takes its cubic terms from block simulations at each corner (IF stage DC
sweep, output pair DC sweep) and applies the output pair's cubic to the envelope of both sidebands.

IIP3_TEXT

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
noise is higher than this estimate.

Core layout
-----------

.. image:: img/core_layout.png

The core is drawn by ``layout/core.py`` with the kit's PCells and is 108 by 138 um (14904 um²). It has a
common-centroid IF pair with dummies, the quad as a cross-coupled array, the LO and output groups on the axis with VSS
shields between them, an interdigitated output pair with dummies, and substrate tie rings. The script measures two of
the kit's rules on its own geometry.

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
       tt, the smallest step read -0.32 mV and the largest 41.0 mV.
     - trim_monotonic
   * - ``tank_cap_3x`` (signoff/sirmix.toml)
     - the tank capacitors drawn 32 by 32 um instead of 18.5 by 18.5 um
     - the tank resonates near 1.6 GHz and the gain at 2.40 GHz falls by about 20 dB. Tried once at tt, the mixer bench
       read -8.32 dB. The model moves with it, since its tank comes from a block run, and read H_USB = 0.274 against
       3.19 and a gain of -8.66 dB.
     - gain
   * - ``lgn_beside_qp`` (signoff/core.toml)
     - the LGN tap of the quad's bottom row run out beside the QP riser in ``layout/core.py``
     - about 0.2 fF from LGN to QP that LGP does not see, which passes DRC and LVS. Tried once, the coupling imbalance
       read 0.2032 fF.
     - coupling_imbalance

Not run
-------

NOT_RUN
