Design notes
============

Each note records one failure met while building the first cut, its cause and the fix. Figures are from ``signoff sim`` runs
of the schematic at the corner named, made with the 10 ps maximum step of the time (now 5 ps).

1. Gain and power too high at first
-----------------------------------

The first cut gave 16.5 dB and 3.58 mW at tt (mixer bench). The IF pair sat at VGS = 0.48 V, not the 0.6 V we had planned
from a 20/0.13 um device, so R1 = 1.1 kohm carried 0.66 mA a side. The output pair, copied from a diode replica at
VDS = VGS, drew 0.73 mA a side instead of 0.6 mA because of DIBL at VDS = VDD.

We raised R1 to 1.5 kohm, cut Rf to 3.0 kohm, and moved the output pair to 16/0.13 um at 0.42 mA from a 45 uA replica.
Gain is now 12.7 dB and power 2.51 mW at tt.

2. Drain peak over 1.8 V at ff_cold
-----------------------------------

With 15.5 dB at ff_cold the output drains reached 1.811 V against the project's 1.8 V row. The gain spread from ss_hot
to ff_cold is about 6 dB, and the self-biased IF stage follows the supply. Lowering the output pair current to 0.42 mA and
Rf to 3.0 kohm brought ff_cold to 14.3 dB and the drain peak to 1.75 V, with ss_hot still at 8.3 dB.

3. VBS took 4.8 us to settle
----------------------------

The start-up bench gave 4.8 us at tt and 6.9 us at ss_cold against the 2 us row. VBS was fed with 0.5 uA into a 2 pF hold
cap plus the two 1 pF LO coupling caps, which it charges through the 20 kohm gate resistors. We raised the switch
replica current to 2 uA and cut the hold cap to 0.5 pF, since the LO reaches VBS in antiphase through the two gate
resistors and mostly cancels. VBS now settles in 1.04 us at tt.

4. Supply current took 2.8 us at ss_cold
----------------------------------------

After note 3 the supply current still left its 1 % band until 2.8 us at ss_cold. At power-on the output coupling caps lift
QP and QN with VB7 to about 0.61 V, and with the LO off only the quad switches, far under threshold at -20 C, bring them
back to the IF common mode. The displacement current through the 20 kohm gate resistors moved the output pair gates by
2.8 mV. A 200 kohm rppd from each IF output to its quad output now returns QP and QN in about 200 ns. It carries no DC and
loads the 2.4 GHz node with far less than the gate capacitance. Start-up is 1.39 us at ss_cold.

5. Switch gate peak close to 1.5 V at ss_cold
---------------------------------------------

Raising the switch replica current in note 3 lifted VBS, and the peak switch VGS at ss_cold rose to 1.47 V. Doubling the
replica width to 128 um took it back to 1.46 V, with 1.32 V at tt.

6. Trim DAC not monotonic at ss
-------------------------------

The first trim bench runs failed trim_monotonic at ss_hot and ss_cold (smallest step -0.11 and -0.16 mV) and trim_range
at ss_cold (14.2 mV), with no mismatch. Every steering switch was 1/0.13 um, whatever its bit carried, so the bit-6 switch
dropped 0.19 V at 45 uA and pushed its current source towards the triode region, and the upper bits came out short. The
switches now scale with their bit (0.5 um a unit), and the unit bias diode went from 16 to 14 units to widen the range.
The trim bench now gives a range of at least 16.8 mV and steps from 0.27 to 0.40 mV at every corner.

7. Gain still moving with the time step
---------------------------------------

With Gear integration the tt gain moved 0.049 dB between a 10 ps and a 5 ps maximum step, and the ss_hot gain moved
0.32 dB, then 0.07 dB from 5 ps to 2.5 ps, against our 0.05 dB bound. Gear damps the 2.4 GHz tones more as the step grows,
so the gain read low. We moved every bench to trapezoidal integration with a 5 ps step. Halving it now moves the
gain by 0.005 dB at tt and 0.020 dB at ss_hot, and every run of the sign-off converged.

8. Trim steps too large under mismatch
--------------------------------------

With ten fixed-seed mismatch samples the first DAC gave a largest step of 0.54 mV at tt, 0.51 mV at ss_hot and 0.58 mV
at ff_cold, and a range of 15.9 mV at ss_cold (``signoff sim signoff/sirmix.toml trim --corner C --samples 10``). Two
errors added. The 0.5/4 um units matched to about 2.2 %, so the bit-6 carry was off by up to 0.4 LSB, and the single
1/0.26 um replica copy moved every unit by 4.5 % (sigma of the LSB over the samples).

A sweep of the nominal DAC over process, passives, supply and temperature then showed a larger fault. The LSB followed the
IF pair's current, and with it the supply and the process, so it ran from 0.267 mV (ss, wcs, 1.08 V, -20 C) to 0.509 mV
(ff, bcs, 1.32 V, 85 C), over the 0.5 mV limit with no mismatch at all. Fast, hot and 1.32 V is a legal operating
point that no corner had held.

We made three changes.

- The unit bias now takes half its current from the replica and half from IREF through a new PMOS leg in the bias
  block. A replica current rises with the supply and a fixed one falls against gm, so the two halves cancel, and the LSB
  keeps only the temperature drift of the IF pair's gm/ID. The nominal LSB now runs from 0.284 mV (ss_cold) to 0.376 mV
  (ff, 85 C, 1.32 V).
- The units are 1.5/12 um at about 0.62 uA, for a current sigma near 0.7 %. The replica and its copy are 4/0.26 um at
  one tenth of the IF device, and the IREF mirrors in the bias block moved to 2 um length. The LSB sigma over the
  samples is now about 2.4 %.
- The trim rows under mismatch carry two corners of the project's own beside the four of the limits, ff at 85 C with
  best-case passives at 1.08 V and at 1.32 V.

On ten samples at each of the six corners the range is at least 17.3 mV (ss_cold), the largest step 0.428 mV
(ff, 85 C, 1.32 V) and the smallest step 0.195 mV (ss_cold). The CI run on the extracted core, whose netlist draws other samples,
gives 16.8 mV (ss_cold), 0.424 mV (ff, 85 C, 1.32 V) and 0.233 mV (ss_cold). The replica and the larger mirrors add 0.11 mW, so supply
power at tt is 2.63 mW. The unit gate line UG carries about 19 pF. The start-up bench did not measure it when this note
was first written. It now does, and UG enters its 1 % band at 0.78 us at tt and 0.76 us at ss_cold, so start-up is still
set by VBS (1.04 and 1.39 us). To 0.1 mV, which the calibration needs, UG takes 1.42 us at tt, 1.39 us at ss_cold and
1.86 us at ss_hot, the latest of the eight corners (``signoff sim signoff/sirmix.toml startup``, all corners, extracted
core).

9. IF replica of the LO bias left without its current
-----------------------------------------------------

Drawing the core showed that the IBR port of lo_bias reached no device. The IF replica (XMIR) sat on the net MID and
carried only the 2 uA of the switch replica above it, while the bias block's 2.3 uA leg pulled IBR to VDD and carried
nothing. Every figure until then was measured that way. Joining IBR to MID would lift VBS by some tens of millivolts,
and the peak switch VGS at ss_cold already stood at 1.46 V against the 1.5 V row. We kept the circuit as measured and
removed the port and the unused PMOS leg. The IF replica now runs at about half the IF pair's current density, which
still tracks the IF common mode over the corners.

10. Model IIP3 6 dB above the transistors
-----------------------------------------

The first model took the output pair's cubic term (C3) from a DC sweep of the gate voltage with the drains at the
supply, and read +1.35 dBm of IIP3 at tt against -4.5 dBm from the two-tone transient of the whole circuit
(``make iip3-check``). Stage by stage, in a copy of that transient which also recorded the IF stage outputs and the
output pair gates, the IF stage and the gates held within 1.3 dB of the model's figures, so the error sat at the output
pair.

- The DC sweep holds the drains at AC ground, and there the pair expands (C3 = +0.554 per V² at tt). Driven at 2.4 GHz
  with its drains in the tank, the same pair gave +0.243, and in the whole circuit only +0.11 to +0.14. At ss_hot the
  sign turns, -0.29 in the circuit against +0.355 from the DC sweep.
- The quad compresses as well (about -0.6 per V² at the gates), which the model had nowhere to carry.

C3 now comes from a two-tone block run at each corner: the IF stage's Thevenin source drives the quad, the output pair
and the tank at -32 dBm per tone, and C3 is the part of the two third-order lines in phase with a cubic. It carries
the quad's compression together with the pair's. The model now reads -2.92 dBm at tt and -3.43 dBm at ss_hot, against
-4.16 and -5.08 dBm from the transistors. The rest (1.2 to 1.7 dB) comes from the IF stage's cubic under the switching
quad's load, from its second-order common mode mixing at the output pair gates, and from memory, which makes the two
third-order lines differ. The model holds none of these. The block run adds about 45 s of CPU to each corner.

The same copy showed that the transistor bench's 50 ns of settling read IIP3 0.3 dB low, because the bias nodes drift
into the third-order lines after the LO starts. Its window now opens at 550 ns.

11. Model trim code mirrored about 64
-------------------------------------

The model's first feedthrough law took the offset at a code as VOS - (code - 64)·LSB, while the trim bench defines it
as VOS + (code - 64)·LSB. With a nonzero offset the model's trim code then landed on the wrong side of 64, although the
trimmed figure came out the same. The testbench's hand-worked cases had been written to the same wrong sign, so they
passed. We changed the law and the hand-worked codes (61 for LSB = +0.3 mV and VOS = 1 mV, 67 for LSB = -0.3 mV)
before the model bench ran on the circuit.

12. Untrimmed feedthrough wider on the extracted core
-----------------------------------------------------

With ten mismatch samples at tt the untrimmed feedthrough (code 64) came out 1.75 times wider in RMS leak on the
extracted core than on the schematic, with worst samples of -18.3 and -25.0 dBc. The leak follows the input-referred
offset at IF_OUT, so we measured that offset from operating points with the LO off (``make offset-spread``, and the
same bench by hand on 200 samples of each view). The extracted netlist gives the core other draws than the schematic,
because every finger is a device of its own.

The kit scales delvto (3.9 mV um) and factuo (0.5 % um) with the total area of an instance, so eight 5/0.26 um fingers
match one 40/0.26 um device with ng=8. The width and length draws (4 nm and 2 nm) are absolute and are made once for
each instance. The schematic pair takes one length draw for all eight fingers, while the extracted pair averages eight.
This is the only term that differs between the views, and it makes the schematic the wider one.

=========================  ===================  =====================  =====================
IF device, one sigma       Schematic (ng=8)     Extracted, a finger    Extracted, 8 fingers
=========================  ===================  =====================  =====================
delvto                     1.21 mV              3.42 mV                1.21 mV
factuo                     0.155 %              0.44 %                 0.155 %
w (dw_mm)                  0.010 %              0.080 %                0.028 %
l (dl_mm)                  0.77 %               0.77 %                 0.27 %
=========================  ===================  =====================  =====================

Referred to the input, one device gives -1.087 mV per mV of VT, 0.926 mV per % of factuo, 1.183 mV per % of W and
0.533 mV per % of L, and the IF loads give 1.02 mV per % of R1, with a pair of 2/11.4 um rppd matched to 0.50 %. The
pair's offset is then made up as follows. The measured terms come from the drawn parameters of every IF finger, read
back from the simulator in each sample and weighted by the sensitivities, and their sum follows the simulated offset
with a correlation of 0.96 to 0.97.

=========================  ==========  ==========  ======================================
Term (mV at the input)     Schematic   Extracted   Measured, 200 samples (sch / ext)
=========================  ==========  ==========  ======================================
delvto                     1.86        1.86        1.77 / 1.85
factuo                     0.20        0.20        0.22 / 0.20
w                          0.02        0.05        0.02 / 0.04
l                          0.58        0.21        0.54 / 0.22
IF load resistors          0.51        0.51        0.52 / 0.55 (residual)
Total                      2.02        1.95        2.007 / 1.914
=========================  ==========  ==========  ======================================

=============  ===============  ===============  =====================  =========
Samples        Schematic sigma  Extracted sigma  Ratio (95 % interval)  F-test p
=============  ===============  ===============  =====================  =========
1 to 10        1.25 (rms)       2.27 (rms)       1.51 (0.75 to 3.04)    0.23
1 to 30        1.767            2.184            1.24 (0.85 to 1.79)    0.26
1 to 200       2.007            1.914            0.95 (0.83 to 1.10)    0.51
=============  ===============  ===============  =====================  =========

The difference is chance. In the schematic's first ten seeds the pair's VT term came out small (1.27 mV rms against
1.86 mV), and extracted sample 1 drew a 2.8 sigma pair (-5.51 mV), which is the -18.3 dBc sample. Of the 20 blocks of
ten among the 200 samples, 3 give an RMS ratio of 1.75 or more. Nothing in the circuit or the layout needs to change.

With mismatch kept in one group at a time (mm_ok=0 on every other device, 30 samples of each view), the IF pair gives
1.77 mV rms on the schematic and 1.35 mV on the extracted core, the IF load resistors 0.58 mV on both, the DAC units
0.018 mV, and the feedback resistors, the replica and unit bias, the comparator and every other device under 1 uV. The
replica and unit bias scale the 64 units on each side together, so at code 64 they move only the LSB. Note that mm_ok=0
also skips that device's draw, so the devices left with mismatch take other numbers than in the full run, and the
group runs do not add up to it.

The -20 dBc stretch row corresponds to about 4.5 mV at the input. Of 200 samples, 2 extracted and 6 schematic ones
exceed it, and the worst of ten exceeds it in 2 and 5 of the 20 blocks, so whether the row passes on ten seeds depends
on the seeds.

13. Calibration transient three times too slow
----------------------------------------------

The first whole-circuit calibration took 110 CPU-s at tt, against a budget of about 30 s a run. The run made 16,700
time points, 5 ms each. Three things added up.

- ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which halves the steps
  everywhere. ``set xtrtol=7`` keeps the value of every other bench.
- The logic's input pins went through the kit's buffers, and each clock edge then cost about 35 time points. The inputs
  are now a 5 fF gate load each, and only the outputs keep their buffers, which hold every pin inside the ramping supply.
- The decision noise was a white source held for 1 ns, with a breakpoint every nanosecond. It is now one draw a clock,
  held from 2 ns after each rising edge, so each strobe sees one independent sample.

The run then took about 30 CPU-s at tt (9,100 points), with a 5 ns maximum step. At the 500 ps step of design note 17
it takes about 45 CPU-s.

14. The co-simulation runs once in a process
--------------------------------------------

The first calibration bench found its reference code from operating points after the transient, as the feedthrough
bench does. Icarus then refused to start again ("This VVP simulation has already run and can not be reused"), and the
d_cosim instance reported mismatched port counts and drove 0 on every output. An operating point before the transient
used up the simulation the same way. The reference code was then taken in the same transient, after CAL_DONE, with
CAL_SEL low and the TRIM pins at codes 32 and 96. Its first windows were 100 ns long and read 0.14 LSB away from the
operating points at tt, since a step of 33 codes kicks the DAC's unit gate line, which then settles with a time
constant near 120 ns; 600 ns windows brought that to 0.003 LSB.

Both calibration benches now run two ngspice runs of one mismatch sample instead (``tools/calibration_bench.py``).
The first is the calibration transient, which ends with the offset left at the found code, read over two clocks after
CAL_DONE with the noise off. The second takes the operating points at codes 32 and 96 and at the found code through
the TRIM pins, as the feedthrough bench does, and the calibrated feedthrough bench adds the 5 ps mixing transient to
it. The bench fails unless the two runs agree on the offset at the found code within 0.1 LSB; in the 50 runs of CI
they agreed within 0.025 LSB.

15. Calibration logic, first cuts
---------------------------------

- The phase bit first also told the two searches apart. Patched to stay clear, the controller repeated search A for
  ever and never raised CAL_DONE, so the planted fault would have been caught as a hang rather than as the offset it
  leaves. A separate bit now sequences the searches, and the phase bit only sets SWAP and inverts the decisions.
- A mutant that took CAL_OOR from search B alone passed the first testbench, since no case sent only one search to a
  rail. Offset cases with the crossing at codes 4.3 and 122.6 were added, and a case in which either search ends on a
  rail must show CAL_OOR and exactly the rounded mean of the two search ends.
- The first floorplan asked for a 100 um core and got 99.84 by 94.5 um, because the rows snap to the 0.48 by 3.78 um
  site grid. The core is now asked 102 by 106 um in a 142 by 145 um die.
- Dropping the +1 of the rounding passes the testbench. The one-LSB criterion cannot tell a rounded mean from a
  floored one, and by analysis the floored mean also stays within one LSB. We keep the rounding.

16. Comparator decisions that the two searches did not cancel
-------------------------------------------------------------

The first comparator was a double-tail latch whose second stage, an NMOS pair on the first-stage nodes D1 and D2,
was slowed by a current limiter to keep its power under 5 uW. Its own bench met every row at nominal, and the whole
circuit then missed cal_code (``signoff sim signoff/sirmix.toml calibration``, two samples at tt and ss_cold).

- At tt sample 1 the code landed 2 LSB low. Decisions at +-1.4 to 1.9 mV at IF_OUT went the wrong way in both
  searches, each right after an opposite decision. The set-reset latch sat on the latch outputs, and its held state
  changed their load. A latch offset would have changed sign between the searches and cancelled. This memory followed
  the latch's own last decision, which the swap mirrors as well, so it stayed in the mean.
- At ss_cold sample 2 the code landed 7 LSB off (59 against 66). In search A the comparator needed LP - LN above
  +12.5 mV to decide high, and in search B its trip sat near 0. D1 - D2 peaked at -109 mV 4 ns into the evaluation and
  collapsed as both D nodes bottomed out, before the slowed second stage had regenerated. The decision was left to the
  second stage's own offset and to what differs between the two switch configurations.

The comparator was rebuilt. The second stage now takes the D nodes on PMOS gates, so it draws no current while they
fall and needs no limiter. The first latch output to rise opens a second tail switch, so the D nodes stop near the trip
level and keep their difference. The input pair is 8/0.25 um (ng=2) in weak inversion with 37 fF on each D node and a
15 kohm tail, for the noise. The input switches are 3/0.5 um, whose mismatched resistance carries less of each
strobe's kickback, and each latch output reaches the set-reset latch through two inverters. On ten samples at the five
calibration corners (``signoff sim signoff/sirmix.toml comparator``) the trip point lies within +-5.95 mV, the chopped
residual within 0.024 mV and the hysteresis within 0.027 mV, at most 11.2 ns of resolution (ss_cold) and 3.75 uW
(ff_cold).

Other failures on the way to it:

- A PMOS second stage with an early stop never decided at ss_cold and integrated too little at ff_hot_lowv, because
  it tripped on the PMOS threshold, about 0.53 V cold and 0.3 V hot.
- The first double-tail drew 5.3 uW at tt and 7.1 uW at ff_cold, from second-stage current while the NMOS pair held
  its outputs low. The limiter that cured it caused the collapse above.
- A NOR latch on the D nodes drew 9.15 uW at ff_cold from crossover current, and the PMOS latch first fought its
  reset devices for 1.23 uA. The reset devices are now 0.15/0.3 um.
- With the faster latch the integration window shrank, and the decision noise after averaging reached 0.221 mV at
  ss_hot against 0.19 mV. The larger D capacitors, the weak-inversion pair and the 15 kohm tail brought it to 0.141 mV
  there and 0.181 mV at ff_hot_lowv, the worst corner.
- The idle feedthrough to the latch inputs was -37.9 dB at ss_hot with 1 um clamps, and -43.8 dB with 2 um clamps.
- EN low now clears the set-reset latch, so an operating point finds it in one state. With the first comparator's
  latch left free, the start-up bench's kick run began 21.7 uA (1 %) away from the settled supply current at tt and at
  four more of the eight corners. A latch found halfway between its states by the operating point draws about that
  much; its nodes were not saved in that run.

17. A 5 ns time step crossed the latch
--------------------------------------

With the rebuilt comparator and a 5 ns maximum step, 47 of 50 calibration samples landed within 1 LSB, two landed
2 LSB off (ss_cold and ff_hot_lowv, sample 6), and one stopped on "timestep too small" (ss_hot sample 8). In ss_cold
sample 6 a decision came out high with LP - LN at -4.30 mV and D1 - D2 at +36 to +44 mV, because the solver took one
2.25 ns step while OUTP and OUTN sat at 0.53 and 0.49 V in the middle of regenerating. Halving 5 ns once would not
have shown it, since 2.5 ns crosses the latch as well.

At 500 ps the three samples land on their reference codes, and at 100 ps ss_cold sample 6 gives the same code and
the same residual as at 500 ps. At 1 ns ss_hot sample 8 came out one code lower than at 500 ps. The calibration
transient now runs at 500 ps, about 45 CPU-s a run, and ``make calibration-step`` checks it against 250 ps.

18. The model bench stopped on a singular matrix at the fast corners
---------------------------------------------------------------------

The first whole CI run with the comparator (commit 2bfd099) failed the rows ``iip3`` and ``model_agreement``: the
model bench's trim operating points stopped at ff_cold, ff_hot_highv, ff_hot_lowv and ff_wcs on "Warning: singular
matrix", which its log check refused. ngspice printed the warning on the first Newton try of an operating point, went
on to dynamic gmin stepping and completed it. The node it named lies in the extracted core, but the warning came with
the comparator: the same ff_cold deck without the comparator instance gave no warning and the same IF offsets to five
digits (38.8722 mV at code 32 in both). With EN low the comparator keeps nodes between two off transistors, such as
the middle of the clock gate and of the set-reset latch's feedback stack, and 1 Tohm from single ones of these nodes
to VSS moved the warning about rather than removing it, so it is the first step's conditioning, not one floating net. An idle comparator alone needs gmin stepping at all
eight corners (about 190 Newton iterations against 60 without it). A minimum NMOS holding the tail at VSS while idle
let it converge directly at five corners but not at ss_cold, ss_hot and ss_bcs, and in the whole-circuit trim bench at
tt every one of its 131 operating points still went to gmin stepping, so it was not kept.

The model bench now uses the calibration bench's rule: a singular matrix is let through where gmin or source
stepping completes it within the next lines, and any other error line, a stepping that fails and a missing value
still stop the bench (``tools/model_blocks.py``, with a case of each in ``tests/cases/model_blocks``).

The ten-sample record of the feedthrough after calibration then lost two of its forty runs to the log itself. ngspice
wrote its notes on stderr, unbuffered, into the same file as its block-buffered stdout, so one note landed inside a
printed value (``offset_96_mv = -2.63028Note: Starting dynamic gmin stepping ... 0102e+01``, tt sample 7) and one
warning behind half a line (``Using SPARSE 1.3 as Direct Warning: singular matrix``, ss_cold sample 5). The benches
that run ngspice themselves (model, logic and the two calibration benches) now run it with stdout line-buffered,
as the sign-off runs its own decks, and a singular-matrix warning is found anywhere in a line.

19. Every whole-circuit bench slower with the calibration blocks in place
-------------------------------------------------------------------------

The plan costed the calibration benches alone, at 3,000 CPU-s, against a CI of 956 s on 8 cores and 3,167 s on two.
The first CI with the calibration built (commit 2bfd099, 8 cores) spent 2,324 s in the sign-off's spec check alone,
about 18,400 s of one-thread run time summed over its run folders, of which the two calibration benches took 4,350. The rest came from
the benches of the first release, each of which now simulates the comparator (64 devices, idle) and the DAC's muxes
(30 devices) beside the 188 of the first release. Measured one run at a time on the tt decks of that CI run:

================================  ==========  ======================  ===========================
Run                               As built    Without the comparator  First release's DAC as well
================================  ==========  ======================  ===========================
feedthrough, tt sample 1 (CPU-s)  149         95 to 105               81
trim, tt (CPU-s)                  41.2        12.0
================================  ==========  ======================  ===========================

The feedthrough runs were timed three at a time on 8 cores, so the 95 to 105 spans two runs of the same deck.

In the transients the idle devices cost their evaluation at every step (matrix load time 14.1 against 11.5 s over
20 ns at the same 4,012 time points). In the trim bench every one of its 131 operating points went to gmin stepping
(design note 18), against 17 without the comparator.

The trim bench now sweeps the code as a DC source, with the seven bit levels taken from it by B sources, so that each
code starts from the last one's solution: 11.6 CPU-s against 41.2 at tt, with the same range and steps to 1 nV at tt
and at ss_cold on two mismatch samples. The other benches keep the whole circuit, the comparator included, since the
product is judged as built. The CI times with this are in the README.

20. The idle comparator sent every operating point to gmin stepping
-------------------------------------------------------------------

With all its pins low, as every bench but its own ties them, the comparator of note 16 left four nodes between two
off devices: GXM (XGX3 and XGX4), CKN (XCK1 and XCK2), TAIL (XMT and the clamped input pair) and QE (XSR7 and XSR9).
The kit's PSP and r3_cmc models limit no voltage, so from the all-zero start such a node comes out of the first Newton
solve at about 1e10 V. That is the r3_cmc warning ``V(i1,c) voltage is greater than specified by vmax``: it named
the comparator's tail resistor XRT first, and once one node had run away every rppd of the circuit reported it.
Dynamic gmin stepping then completed each operating point.

A first lean cut (58 MOS) rebuilt the enable decoding, the clock gate, the tail cut and the set-reset latch at once.
Its operating points converged directly at all eight corners, but its decisions kept a memory at ff_cold. The
hysteresis read 0.115 to 0.177 mV on three mismatch samples against the 0.05 mV row, and 0.012 to 0.105 mV without
mismatch depending on small changes to the bench, and two of three samples gave a wrong decision 77 uV from the
trip point. We did not trace which of its changes did it. The comparator of note 16 was taken up again, with only
these changes (61 MOS to 62):

- The switch gate drivers take their supply from ENH, a second inverter on ENB, and ENB pulls both gates to VSS while
  idle, in place of two stacked gates.
- A minimum NMOS on ENB holds the clock gate's middle node CKN at VSS while idle, where a running CK puts it as well.
- A PMOS on EN holds TAIL at VDD while idle. Tied to VSS, the 16 um pair leaked 172 nA at ff_hot_lowv against the
  100 nA row.
- The set-reset latch's clear needs no series PMOS: XSR10, now 0.3 um, outruns the two pull-ups in series if EN falls
  with Q high.
- The first buffer inverters pull down into CKB, so OPB and ONB stay high in reset whatever OUTP and OUTN do. With
  the other changes alone, the operating points at tt and at the ss corners still went to gmin stepping, and this one
  brought them in.

The comparator rows (``signoff sim signoff/sirmix.toml comparator comparator_noise``, five corners, nominal and three
samples) and the calibration rows (five corners, ten samples) were all met before the change was taken (figures in
the README's CI run). At ff_cold the hysteresis reads 0.004 to 0.011 mV.

Operating points of the whole circuit (the feedthrough bench's circuit at code 64 with the IF pins at 0 and at
+1 mV, the extracted core with reduced fingers, KLU; iterations from ``rusage totiter``):

============  ====================================  ==================================
Corner        Note 16 comparator (sparse solver)    This comparator (KLU)
============  ====================================  ==================================
tt            gmin in 2 of 2, 219 + 316             gmin in 1 of 2, 42 + 157
ss_cold       2 of 2, 303 + 286                     none, 48 + 45
ss_hot        2 of 2, 253 + 256                     none, 65 + 41
ff_cold       2 of 2, 293 + 255                     none, 27 + 27
ff_hot_lowv   2 of 2, 220 + 244                     none, 38 + 38
ff_hot_highv  1 of 2, 230 + 99                      none, 30 + 30
ss_bcs        2 of 2, 331 + 288                     none, 52 + 59
ff_wcs        2 of 2, 362 + 234                     none, 27 + 27
============  ====================================  ==================================

The left column was taken on the trim bench's circuit as it stood before notes 21 to 23 (two inverters a bit in the DAC,
the dummies extracted as devices, every finger apart). The one left on the
right is the operating point at tt with +1 mV at the IF pins, which converges directly with the sparse solver (54 +
42 iterations) and goes to gmin stepping with KLU. None of the sixteen printed the vmax warning. Under mismatch the
DAC's code mux sends many operating points to gmin stepping again (note 21). The comparator's own bench takes its
operating points with EN high, where the tail floats in the reset phase, and goes to gmin stepping in every run.

21. One inverter a bit fewer in the DAC's code mux
--------------------------------------------------

Each bit of the code mux of the calibration's first cut was a pair of transmission gates followed by two inverters, so
that the OUTP switch took the second inverter's output. The transmission gates now drive the OUTP switch's gate
themselves, and one inverter drives the OUTN switch, which takes the DAC from 85 to 71 MOS. The gates are static while
mixing, and the calibration code changes once a clock. The trim figures did not move (tt: 20.297 mV range, 0.3224 and
0.3217 mV steps, as before).

The change costs convergence. Many operating points and DC sweep steps of the whole circuit need gmin stepping
again, where Newton from the zero start runs away and the core's and the DAC's rppd resistors print the vmax warning:

- Without mismatch, the trim bench's code sweep goes to gmin stepping at a few code steps at the ss corners, where
  with the first cut's mux the same sweep at ss_bcs needed none. The sweeps from code 0 to 3, 30 to 34, 62 to 65 and
  94 to 98 each converge on their own, so the step that fails depends on where the sweep comes from.
- Under mismatch, the operating points of the feedthrough bench went to gmin stepping in 28 of its 40 runs in the CI
  run named in the README, and the trim bench's in 33 of 68 runs. At tt sample 1 the operating point at code 64 took
  175 iterations through gmin stepping. The same deck with the first cut's mux took 58 with no stepping, and with the
  transmission gates shorted from the pins 36, so the gates on the switch gates are the cause. The comparator
  changes nothing there (163 iterations without it). We did not find out why a transmission gate on a large gate
  slows Newton where one on an inverter did not.

Every figure is solved to the same tolerance once the stepping completes, and gmin stepping adds about a second to a
run, so we kept the smaller mux: the 14 devices cost about 9 % of every time point of every whole-circuit transient,
and the two-core CI time has no room for them. A mux whose output drives only an inverter, at the same device count,
is left for the next change of the DAC.

22. The core's end dummies were devices
---------------------------------------

The IF pair's four end units and the output pair's two were drawn as shorted transistors. Magic extracted all 24
fingers, and every whole-circuit transient evaluated them at each of its 26,000 time points. Each dummy is now drawn
as its gate fingers and strap over field, tied to VSS on the ring, with no active area under them, where the dummy's
fingers were and with the same width, pitch, end caps and strap.

- Every unit already had its own active island, with 0.6 um of STI to the next. The dummies never shared diffusion
  with A or B, so the distance from each gate to its own diffusion edge is unchanged.
- The dummy's job was the poly around the outer fingers. The stripes keep the nearest poly 1.28 um from the outer
  finger, as between units. One stripe at the finger pitch could not be drawn, since the outer diffusion is 0.34 um
  wide and poly must keep 0.07 um from active (Gat.d).
- In the IF pair A and B each face one row end, mirrored between the rows, so the wider STI at the ends (about 5 um to
  the ring) acts on both alike and the common centroid holds.
- In the output pair (D A B B A D) only the A units face the ends, so the wider STI is a small systematic difference
  on one outer finger of each A unit. The models do not carry it. The pair is AC-coupled and shares one bias, so no DC
  or trim figure depends on it.
- A first draft ran the Metal2 source strap out to the ring, beside IFN and GP, and added 0.5 fF from IFN to VSS and
  0.12 fF from GP to VSS. The sources now reach the ring through a via and a short Metal1 bridge, and each stripe's
  strap drops straight down to it.

The core extracts 65 devices instead of 89, with the same sizes and junction areas and every capacitance within
0.04 fF. Its rows did not move (IF gain 3.219 to 4.640 V/V, coupling imbalance 0.0 fF, the layout fault caught at
0.2032 fF), and neither did the mixer and feedthrough figures at tt (12.107 dB, 2.609 mW, -51.930 dBc at code 64).

23. Parallel fingers as one instance
------------------------------------

Magic extracts every finger as a device of its own, so the drawn core's ten transistors were 65 instances, each
evaluated at every time point. ``tools/reduce_fingers.py`` writes the extracted netlist again with each group of
fingers that share gate, bulk, drain and source nets (in either order), width and length as one instance with m, its
junction areas and perimeters the fingers' mean. The sign-off simulates that netlist in every whole-circuit bench
(``extracted`` in the configurations), and every capacitor of the extraction is kept.

The kit's model multiplies every current, charge and junction by m and draws one mismatch sample for the m-fold
area, so the instance is exactly its fingers for the nominal figures and has the right sigma for their sum under
mismatch. At tt, eight 5/0.26 um fingers and one instance with m = 8 gave the same drain current and the same drain
and gate admittance to ten digits from 10 MHz to 2.4 GHz, and the feedthrough bench gave the same wanted tone
(0.34219 V) and code-64 leak (0.84195 uV) in 57 against 90 CPU-s. The width mismatch term (4 nm absolute) is drawn
once for the instance instead of once a finger, a second-order change next to the threshold term.

A multi-finger instance with the total width and ng would not serve. PSP gave it about a fifth less gate-drain
capacitance than the same fingers drawn apart (at 2.4 GHz, 29 against 36 fF for the IF device). The schematic writes
its devices that way, so part of the 0.9 to 1.6 dB of gain that the README puts down to the extracted wiring may come
from the model's treatment of fingers. That share was not measured.

24. The model bench's decks and what they cost
----------------------------------------------

The model bench wrote its seven decks from Python strings, so their cost could not be read or cut like any other
bench's. They are now plain decks under ``bench/model/``, which ``tools/model_blocks.py`` fills with the header, the
netlist, the wire loads read from the extracted core, the drive lines of ``bench/drive.sp`` and the few computed
values. A placeholder left unfilled, a value with no placeholder and a missing deck stop the bench, and each deck's
CPU time is printed in the bench's log.

- The first cut passed the two-tone source values as ``.param`` and used them in braces. C3 then moved by 6e-7
  relative at ss_cold and 1.4e-6 at tt, because four of the five values came out of the parameter evaluation a few
  digits off the literal numbers. The source lines now take the numbers written in, and without KLU the decks gave
  every printed value bit for bit at tt, ss_cold, ff_cold and ss_bcs.
- With KLU on every deck, the IF stage's DC sweep at ss_cold found the matrix singular twice before gmin stepping,
  which the log check refuses. That was with the comparator of note 16. With note 20's lean cut the whole bench ran
  on KLU at ss_cold and tt (``signoff sim``, 2026-12-25 at 19:45 and 20:06 UTC), and with the comparator as built
  at every corner in the CI run named in the README.

At tt, in CPU-s on a shared machine, before notes 20 to 23: the two-tone run of the quad and output pair 68.8
without KLU and 60.7 with it, the whole-circuit 7 dBm run 130.4 and 95.9, and the other five decks 5 together. With
the reduced core the whole-circuit run took 55.2. We kept the two-tone window at 550 ns. Read again from each corner's
1,050 ns record with an earlier settle, IIP3 moved by 0.026 dB at 250 ns (ss_bcs), 0.011 dB at 350 ns (ff_cold) and
0.003 dB at 450 ns (ss_bcs), far above the solver's noise, so the record does not support a shorter window.

25. The feedthrough after trim with the IF running
--------------------------------------------------

``make ft-if-level`` runs the feedthrough bench at ss_cold on mismatch samples 1 and 2 at the operating-point code,
two codes below it and one above, with the IF at rest, at -26 dBm and at -20 dBm. The leak is referred to the wanted
tone of the -20 dBm run at the same code. Run on 2026-12-25 at 20:38 UTC on commit 0efd82a (extracted core with
reduced fingers):

=========  ======================  ======================  ======================
Code       IF at rest              -26 dBm                 -20 dBm
=========  ======================  ======================  ======================
Sample 1   DC at IF_OUT (mV), feedthrough (dBc)
63         1.085, -35.8            1.081, -36.0            1.026, -36.6
64         0.562, -40.5            0.529, -40.2            0.451, -39.6
65 (op)    0.016, -45.4            -0.022, -44.6           -0.112, -43.3
66         -0.531, -42.1           -0.576, -41.6           -0.680, -40.8
Sample 2
55         1.159, -36.1            1.235, -35.5            1.443, -33.9
56         0.644, -40.6            0.718, -39.6            0.923, -37.2
57 (op)    0.100, -51.3            0.170, -48.5            0.362, -43.2
58         -0.438, -47.4           -0.374, -49.8           -0.193, -59.9
=========  ======================  ======================  ======================

The DC is the mean of IF_OUTP - IF_OUTN over the 100 ns window with the LO running.

- With the IF at rest the LO does not move the null. In sample 2 the operating points put the zero of the static DC
  at code 57.16 and the LO-on mean puts it at 57.19. The LO-on DC is smaller than the static one at every code,
  since the switching quad loads the IF stage, but it crosses zero at the same place.
- The IF signal adds a DC of its own, which grows with its power. In sample 2 it moves the zero to 57.31 at -26 dBm
  and to 57.65 at -20 dBm, four times as far for four times the power, as a second-order term does. The feedthrough
  minimum follows it, from code 57 at rest to 58 at -20 dBm (-59.9 against -43.2 dBc at the operating-point code).
- In sample 1 the offset has the other sign (code 65, above the centre), and the IF's DC moves the zero the other
  way, from 65.29 (static) to 64.80 at -20 dBm. Both moves go towards code 64, as the plan's runs found: an input
  offset cancelled at the output leaves the IF devices and the DAC's two outputs at different currents, and each
  rectifies the IF swing by its own even-order term.
- The leak has a floor that the DC does not explain. In sample 1 the LO-on DC at code 65 is 0.016 mV, about one
  fiftieth of an LSB, and the leak is still 1.5 mV (-45.4 dBc). In sample 2 it is 0.8 mV at 0.100 mV of DC. This part
  comes from mismatch elsewhere in the LO path (the quad's and the output pair's own), which no DC trim reaches.

So at these two samples the trimmed feedthrough is set by that floor and by the IF's rectified term together, and the
calibration, which runs with the IF at rest, lands where the static offset is nulled. A code one step off can be up
to 17 dB better at -20 dBm, as the plan's samples showed, but only for that IF level.

26. The comparator bench did not come down to a quarter
-------------------------------------------------------

The comparator bench took about 71 CPU-s a run before this work (20 runs in CI). The aim was a quarter of that with
the same figures. It costs about 15,800 time points, 3.3 ms each, and the four fine searches take 78 % of them. The
200 ps maximum step sets the count: away from the clock edges the step sits at 200 ps, a floor of about 156 points a
clock period against about 217 taken. These attempts were recorded:

- KLU alone: 60.3 against 62.0 CPU-s at tt, the same figures to 0.04 uV.
- A 500 ps maximum step: 49.7 CPU-s, but the fine trip points moved by about 0.22 mV and one decision at 77 uV came
  out wrong. At 1 ns the trips moved by up to 0.17 mV and one transient stopped on a time step too small.
- 100 ps window edges, the unused pulse sources parked, and shorter fine transients: 8 % fewer points and no less
  CPU (about 59 against 52 CPU-s a run over all 20 runs), with one run lost to a time step too small at ss_hot.
- A fine step only around each strobe, by a 125 to 150 MHz pacer source while CK is high and 1 to 2 ns elsewhere:
  47 to 54 CPU-s, with every trip point moved by about 80 uV in one direction and some measurements lost.
- A schedule driven by the decisions, so that the next strobe serves the search that wants the previous decision's
  sign and most preset strobes go, would save about a third of the fine periods (by a Python model of the searches,
  21 periods a swap state against 28). Its bench sources were drafted twice and no complete transient came out of
  them.

The reduced core of note 23 took the run to about 46 CPU-s (20 runs at five corners, eight at a time). The quarter
stays open and is listed in ``signoff/pending``.

27. Simulation cost
-------------------

A whole-circuit transient now evaluates 151 MOS instances: 10 in the core (65 fingers, note 23), 8 in the bias, 71 in
the DAC and 62 in the comparator. One run at a time on one core, the feedthrough bench's deck at tt without mismatch
took 68.5 CPU-s as built and 24.2 CPU-s with the comparator and the DAC's code muxes taken out (the transmission gates
shorted from the TRIM pins), run on 2026-12-25 at 20:45 UTC on commit 0efd82a. The idle calibration blocks therefore
add 183 % to a mixing run against the aim of 15 %. Each device costs its evaluation at every time point whether it
moves or not, so with the rest of the circuit down to 59 MOS the 92 idle ones dominate. The aim stays open in
``signoff/pending``. Reaching it needs far fewer devices in the comparator and the mux, which cannot keep the
comparator's rows on the present architecture (note 20's lean cut failed its hysteresis row).

The first bench with the idle blocks took 90 CPU-s as built and 54 without them, with the core's fingers apart (the
same deck at 19:51 UTC). KLU gave the same feedthrough and mixer figures at tt as the sparse solver to the last
printed digit (code-64 feedthrough -52.181 dBc, gain 12.106 dB), and its saving could not be timed on the shared
machine. It sent a few operating points and DC sweep steps to gmin stepping that the sparse solver converged (notes
20 and 21), and each of them completed. The .noise decks name the sparse solver, since KLU breaks .noise.

The per-bench table and the CI times are in the README.
