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
power at tt is 2.63 mW. The unit gate line carries about 19 pF, and start-up is still set by VBS (1.37 us at ss_cold).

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
