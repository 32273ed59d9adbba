Design review
=============

The plan was reviewed before design work by hand calculation. Every finding is listed with the run that now covers it.
R14 and R15 came from a later reading of the plan. R16 to R19 came from a review of the first circuit, in which the trim
bench was run again with ten mismatch samples, and R20 to R24 from a reading of the revised plan with the first
circuit's netlists. R25 to R29 came from a reading of the start-up calibration's plan with the built circuit and its
figures, and R30 to R37 from a reading of the plan's simulation budget and LO buffer, whose fixes the LO buffer will
carry when it is built.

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
     - k is taken from a short transient of the quad in the model's block runs, and the mixer bench prints k for each
       sideband at the output pair gates.
     - model_agreement at every corner
   * - R7
     - VBS only 0.1 V under threshold lets the quad load the IF stage at DC.
     - medium
     - VBS from a starved switch replica on an IF replica, 0.28 V above the IF common mode at tt and 0.41 V at ss_cold (design note 5).
     - trim (DC gain with the quad in place), model_agreement (A1 with the quad gates at VSS)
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
     - Tracking unit current (R1). A code found at 27 C and 1.2 V leaves at most 0.86 mV of offset over the supply and
       temperature ranges on three mismatch samples, -33.8 dBc by the model's law (datasheet, drift of a trimmed code).
     - make trim-drift, outside CI
   * - R13
     - A fault planted on the feedthrough row reruns 40 transients.
     - low
     - The circuit faults aim at the trim bench and the mixer bench.
     - faults dac_bit6_phase (trim_monotonic) and tank_cap_3x (gain)
   * - R14
     - The acceptance rows on gain, 5 dBm gain, trimmed feedthrough and model agreement judge schematics only. A drawn quad with
       1 fF more coupling from LGP than from LGN to QP gives about -21 dBc of feedthrough that the DC trim cannot remove, and the
       schematic still reads near -45 dBc.
     - high
     - Once the core is drawn, its extracted netlist replaces the schematic in the mixer, feedthrough and model benches at every
       corner, feedthrough with the worst mismatch sample, and the locked rows are taken from those runs.
     - gain, lo5_gain_delta and ft_trimmed on the extracted core at every corner in signoff/sirmix.toml; model_agreement,
       whose whole-circuit transient runs on the extracted core. The case holds: a scratch copy of the core with 1 fF from LGP to QP read
       -23.7 dBc at code 64 in the tt mixer bench, against -47.5 dBc without it (10 ps step).
   * - R15
     - A model that sends (2/pi)·k times the IF output through the output pair's cubic term sees half the real envelope, because both
       sidebands sit on the gates together. IIP3 then reads up to 6 dB high.
     - high
     - The model drives the output pair with the (4/pi)·k envelope, uses 3/4·a3 for the cubic term and takes half of each line as one
       sideband, checked against a hand-calculated two-tone case. The mixer bench prints the gate envelope against the IF output.
     - iip3, model_agreement, and the hand-worked two-tone cases of make model-check. The case holds: at tt the gate envelope peaks at 1.23 times the IF stage output,
       close to (4/pi)·k = 1.22 with k = 0.95 and 0.97 on the two sidebands.
   * - R16
     - The trim rows are judged without mismatch. With ten samples the largest step is 0.54 mV at tt, 0.51 mV at ss_hot and
       0.58 mV at ff_cold, and the range at ss_cold is 15.9 mV. The bit-6 carry and the shared unit bias cause it.
     - high
     - Rows of our own for range, largest step and smallest step on ten samples at six corners. The unit bias is half
       fixed and half from the replica, the units are 1.5/12 um and the replica pair 4/0.26 um (design note 8).
     - trim_range_mismatch, trim_step_mismatch, trim_monotonic_mismatch
   * - R17
     - The start-up figure leaves out the IF stage, the one self-biased block.
     - medium
     - settle_us is the latest of the supply current, VBS, VB7 and the IF output common mode.
     - startup
   * - R18
     - The start-up deck states that nothing rings at RF with the LO off, but its 2 ns step cannot show a 2.4 GHz ring.
     - low
     - A 5 ps transient after start-up kicks RFP/RFN with a 200 uA pulse and prints the decay over 3 ns
       (kick_decay_db). A negative resistor of -1 kohm across the outputs on a scratch copy read +5.3 dB.
     - startup, kick_decay_db at every corner
   * - R19
     - Once drawn, core.sp still holds its estimated wire loads, which LVS sees as devices and extraction counts twice.
     - medium
     - core.sp has no wire loads. sirmix_fb.sp keeps estimates of the wiring outside the core only.
     - core LVS (signoff/core.toml), every bench of signoff/sirmix.toml on the extracted core
   * - R20
     - Mirrored side columns put one LO coupling cap beside one output coupling cap, so every sample would read about
       -23 dBc.
     - high
     - The LO group and the output group lie on the axis with VSS shields between them, and LO shapes keep more than 8 um
       from the output nets outside the quad. A row of our own bounds the coupling imbalance at 0.15 fF.
     - coupling_imbalance (signoff/core.toml), ft_trimmed on the extracted core
   * - R21
     - Once the core is drawn, block runs of the model carry no parasitics, so the model reads about 0.9 dB high at ss_hot.
     - medium
     - The model's block runs read the extracted capacitance of the core's inner nets from the netlist and add the
       wiring estimates of sirmix_fb.sp. The model's gain lies within 0.26 dB of the extracted core at ss_hot and within
       0.55 dB at every corner.
     - model_agreement
   * - R22
     - The trim bounds did not close: a 0.25 mV LSB gives 15.4 mV of range with a 2 % chain error, and a 1.8 sigma carry
       error passes 0.5 mV at ff_cold.
     - medium
     - Unit sigma near 0.7 %, an LSB sigma of 2.4 % over the samples, and a nominal LSB from 0.284 to 0.376 mV over the six
       corners (design note 8).
     - trim_range_mismatch, trim_step_mismatch
   * - R23
     - Matching the replica pair to 2 % costs about 0.29 mW, which the power budget did not count.
     - medium
     - The replica pair is matched through its area at one tenth of the IF device, for 0.11 mW with the larger mirrors.
     - power
   * - R24
     - The planned model fault fails no row, and a swapped gate is a slip that the sign-off tool already tries.
     - medium
     - Each fault is chosen by its computed effect on a named row and tried once on a copy. The layout fault runs LGN
       beside the QP riser for 12 um, estimated and measured at 0.2 fF against the 0.15 fF row. The circuit faults drive
       the DAC's bit 6 from the opposite phase and draw the tank capacitors three times too large, which also moves the
       model's tank response.
     - faults lgn_beside_qp (coupling_imbalance), dac_bit6_phase (trim_monotonic), tank_cap_3x (gain)
   * - R25
     - One transient has one maximum step, and mixing needs 5 ps. A calibration of 1 us after 1.4 us of start-up at 5 ps
       is about 480,000 steps, so 40 such runs would add 33 to 68 minutes on 8 cores and pass the time limit on 2 cores.
     - high
     - Two benches. The calibration runs from power-up with the LO off at a 500 ps maximum step, since 5 ns crossed the
       comparator's regeneration on some samples (design note 17). Halving it to 250 ps kept code 64 at tt and moved
       the residual by 0.017 LSB against 0.05 LSB (``make calibration-step``). The feedthrough at the found code is a
       second ngspice run of the same sample at 5 ps, on two samples at each of the four corners in CI, the fewest the
       sign-off takes, and ten by ``make calibrated-ft-record``. The two add 3,553 CPU-s to CI (2,247 for the 50
       calibration runs and 1,306 for the 8 feedthrough runs, CI run on two cores), over the 3,000 allowed, and the
       item stands in the pending list with the CI time on two cores (design note 19).
     - CI time on 8 and on 2 cores (README), ``make calibration-step``, ``make calibrated-ft-record``
   * - R26
     - With the TRIM mux inside the logic, unknown CAL_SEL and TRIM make all seven DAC bits and CAL_CODE unknown in the
       reset test whatever the reset does, and forcing a code in reset breaks the pin-word mode for a user who holds
       the logic in reset.
     - high
     - Seven transmission-gate muxes in front of the DAC's bit inverters, selected by the CAL_SEL pin. The logic drives
       only its code register (64 after reset), CMP_EN, CMP_CK, SWAP and its flags. With CAL_SEL low the trim bench gives
       the first release's figures (20.297 mV of range and 0.3224 mV steps at tt).
     - logic_reset (0 unknown outputs), every bench of the first release with CAL_SEL tied low
   * - R27
     - UG carries about 19 pF and was not in the start-up figure. 0.5 us after the ramp it sits 19 mV low at tt, so a
       search started then lands several codes off.
     - medium
     - UG joins the start-up figure (1 % band), and a row of our own holds it within 0.1 mV of its final value by the
       end of the 2 us hold-off (1.42 us at tt, 1.86 us at ss_hot). The logic ignores CAL_START for 64 clocks after the
       reset release, and the calibration bench starts from a supply ramp with CAL_START already high.
     - startup, startup_unit_gate, cal_code
   * - R28
     - On the transistors IF_OUTP - IF_OUTN falls as the code rises. A logic testbench built on a rising law passes an
       RTL that runs both searches to 127, and the planned fault (search B left uninverted) sends B to a rail and does
       not show the offset staying in the code.
     - medium
     - The logic bench takes the step per code and its sign from a whole-circuit operating point at codes 32 and 96
       (-1.119 mV a code at tt) and fails on a sign that disagrees. The planted fault leaves the phase bit clear, so B
       repeats A and the mean keeps the comparator offset, which only the cases with an offset catch.
     - logic_bench, fault cal_sar_phase_never_set, cal_code
   * - R29
     - The IF stage alone gives about 0.37 mV rms at its output over the comparator's noise bandwidth, half the least
       LSB at IF_OUT, so a sample near a half code lands two codes off in about 2 % of runs. A noise source at the
       comparator input would be an ideal source between two of the IP's blocks.
     - medium
     - The comparator integrates on 37 fF at each of its first-stage nodes with a weak-inversion input pair and a
       15 kohm tail, which brings the decision noise with the IF stage's, after averaging, to 0.181 mV rms at
       ff_hot_lowv, the worst of five corners (.noise estimate, design note 16). The calibration benches add one seeded
       Gaussian draw for each decision at the IF pins, in series with the
       100 ohm source (70 uV, from the estimate), and ff_hot_lowv (IF common mode 0.38 V) joins the calibration corners.
     - cmp_noise (.noise estimate) at five corners, cal_code at five corners on ten samples
   * - R30
     - A calibration run with the LO on must resolve 2.39 GHz for its whole 3 us, about 3,400 CPU-s a run, and eight
       such runs would take three times the whole CI budget.
     - high
     - No calibration runs with the LO in CI. In buffered mode the buffer gates itself off while a calibration is
       pending or running, and a calibration with the buffer running becomes a make target's record.
     - not built: the LO buffer stands in the pending list
   * - R31
     - In direct mode a 7 dBm LO swings each pin by about 1 V, so a disabled buffer output of one NMOS and one PMOS sees
       over 1.5 V across a junction or gate and clips the LO below -0.5 V, moving the locked direct-mode rows.
     - high
     - Each output device stacked with a series device at mid-supply while disabled, LOP and LON biased at mid-supply
       through high-value rppd, and an AC-coupled or floating direct LO in the datasheet.
     - not built
   * - R32
     - The buffer's output nodes alone cost 0.69 mW at tt and the whole buffer 1.1 to 1.5 mW, which takes the IP over
       3.5 mW, and cutting the mixer's current to pay for it costs more gain than ss_hot has to spare.
     - high
     - A node-by-node power budget, a light LOP node, and any cut of the mixer's current as a buffered-mode setting, so
       that direct mode keeps today's circuit.
     - not built
   * - R33
     - At ss_cold the buffered VBS target lies above the 1.08 V supply and the replica's clamp already acts there, so
       the switches keep about 0.1 V of overdrive at the IF crest and lose 0.8 to 1.7 dB.
     - medium
     - In buffered mode the clamp moves to VDD, for about 0.34 V of on-phase overdrive at ss_cold.
     - not built
   * - R34
     - With the LO on, a code step at IF_OUT shrinks to 0.57 to 0.72 mV, so the decision noise of R29 becomes a third of
       a step, which the benches cannot show.
     - medium
     - The comparator never decides with the LO running: the buffer is gated on CAL_BUSY, the first strobe comes two
       clocks after the gate closes, and in direct mode the external LO stays off until CAL_DONE.
     - not built
   * - R35
     - A disabled buffer of about 40 devices adds some 16 % to every direct-mode run, and its benches 3,000 to 4,000
       CPU-s more, which takes CI on two cores past the limit.
     - high
     - The buffer gets a device budget fixed after the simulation budget is measured, and its benches are combined. The
       budget was measured: 1,427 s on 8 cores, and the idle calibration blocks already add 183 % to a mixing run
       (design note 27), so a disabled buffer costs its full device count at every time point as well.
     - README, CI time; not built
   * - R36
     - With the VBS leg switched by LOBUF_EN alone, a buffered calibration leaves the switches at threshold, each 2 to
       4 kohm, which shrinks the code step at IF_OUT and the noise margin of R29.
     - medium
     - The leg is switched off while CAL_BUSY is high, so the switches rest under threshold during a calibration.
     - not built
   * - R37
     - The plan said both that CAL_START is ignored in the hold-off and that CAL_BUSY rises on a CAL_START edge, so an
       edge early in the hold-off would be lost or hold CAL_BUSY high for ever.
     - medium
     - An edge inside the hold-off is held pending and starts the search when the hold-off ends, as the controller
       already does.
     - logic_bench (a start held through the hold-off); CAL_BUSY not built
   * - R38
     - Near either end of the trim range one displaced search reaches a rail: CAL_OOR rises, the held code perhaps
       over one LSB off.
     - low
     - Datasheet and README say so.
     - logic_bench (offset cases at codes 4.3 and 122.6)
