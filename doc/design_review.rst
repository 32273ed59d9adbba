Design review
=============

The plan was reviewed before design work by hand calculation. Every finding is listed with the run that now covers it.
The last two findings came from a later reading of the plan and concern parts that are not built yet, so for them the fix is
written into the part's description and the part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A unit current fixed by IREF against the self-biased IF pair moves the trim LSB 2.3 to 1 between slow-hot and fast-cold,
       more than the 2.1 to 1 that seven bits allow.
     - high
     - The unit current comes from a scaled replica of the IF half-circuit (R1 times 40, one 40th of M1), so the spread follows
       gm/ID only.
     - trim rows (trim_range, trim_step, trim_monotonic) at four corners
   * - R2
     - Gain spreads 9 to 12 dB, and fast-cold drives the drains to 2.0 V.
     - high
     - Output pair biased from IREF through AC-coupled gates. Gain centred near 12.7 dB at tt, 13.9 dB at ff_cold.
     - gain at four corners, drain_peak, gate_drain_peak
   * - R3
     - With the LO off at ss_cold the output pair gates are biased only through switches under threshold.
     - high
     - Gates AC-coupled and biased from VB7. The quad outputs also got a 200 kohm DC return from the IF stage, since the coupling
       caps lifted them at power-on (design note 4).
     - startup at four corners
   * - R4
     - An AC-coupled IF source leaves a decaying DC in the window, so feedthrough reads about -17 dBc at any code.
     - high
     - IF pins DC-coupled, benches drive them from a floating 100 ohm source.
     - mixer, feedthrough
   * - R5
     - A reset that redraws mismatch applies a code found on one sample to another.
     - high
     - TRIM set with alter on the bit sources, and the code-64 operating point is repeated at the end of the run. A move of more
       than 1 uV voids the run.
     - feedthrough
   * - R6
     - The first-order k leaves out Ron, switch capacitance, charge sharing and the conduction angle, so a model built on it reads
       1.1 to 2.2 dB high.
     - high
     - k is taken from a transient. The mixer bench already prints k for each sideband at the output pair gates.
     - model_agreement (pending, the model is not built)
   * - R7
     - VBS only 0.1 V under threshold lets the quad load the IF stage at DC.
     - medium
     - VBS from a starved switch replica on an IF replica, 0.28 V above the IF common mode at tt and 0.41 V at ss_cold (design note 5).
     - trim (DC gain with the quad in place), model_agreement (pending)
   * - R8
     - Power is 3.3 to 3.4 mW, not 2.8 mW, with DIBL at VDS = VDD in the output pair.
     - medium
     - Output pair at 0.42 mA, replica drain lifted 0.15 V towards VDD. Power taken as the transient mean with both signals on.
     - power
   * - R9
     - Peak switch VGS reaches 1.54 to 1.62 V, since the source follows the IF trough.
     - medium
     - VBS set low by the starved replica. The peak is taken against all four quad nodes.
     - switch_gate_peak at four corners
   * - R10
     - At 16 dB and 1.32 V the drains peak at 1.84 to 1.88 V.
     - medium
     - Gain held under 15 dB at ff_cold (design note 2).
     - drain_peak, gate_drain_peak
   * - R11
     - The stability bench had no break point and no defined common-mode loop.
     - medium
     - sirmix_fb brings FBP/FBN out. The bench breaks there by Tian's method, in both modes, with the inputs open.
     - if_stability
   * - R12
     - A code found at tt drifts to about -25 dBc at 85 C and 1.08 V with a fixed unit current.
     - medium
     - Tracking unit current (R1). The drift is to be given from the model.
     - model (pending)
   * - R13
     - A fault planted on the feedthrough row reruns 40 transients.
     - low
     - Faults are to aim at trim, stability and the model's block runs.
     - faults (pending, none planted yet)
   * - R14
     - The acceptance rows on gain, 5 dBm gain, trimmed feedthrough and model agreement judge schematics only. A drawn quad with
       1 fF more coupling from LGP than from LGN to QP gives about -21 dBc of feedthrough that the DC trim cannot remove, and the
       schematic still reads near -45 dBc.
     - high
     - Once the core is drawn, its extracted netlist replaces the schematic in the mixer, feedthrough and model benches at every
       corner, feedthrough with the worst mismatch sample, and the locked rows are taken from those runs.
     - core layout and extracted benches (pending). The case holds: a scratch copy of the core with 1 fF from LGP to QP read
       -23.7 dBc at code 64 in the tt mixer bench, against -47.5 dBc without it (10 ps step).
   * - R15
     - A model that sends (2/pi)·k times the IF output through the output pair's cubic term sees half the real envelope, because both
       sidebands sit on the gates together. IIP3 then reads up to 6 dB high.
     - high
     - The model drives the output pair with the (4/pi)·k envelope, uses 3/4·a3 for the cubic term and takes half of each line as one
       sideband, checked against a hand-calculated two-tone case. The mixer bench prints the gate envelope against the IF output.
     - iip3, model_agreement (pending). The case holds: at tt the gate envelope peaks at 1.23 times the IF stage output,
       close to (4/pi)·k = 1.22 with k = 0.95 and 0.97 on the two sidebands.
