.subckt tank VDD VSS RFP RFN

* INDUCTORS
* Ideal inductors lumped with a series resistor for Q = 10 at 2.40 GHz, since the kit has no inductor model.
L1 VDD TP 6n
L2 VDD TN 6n
RS1 TP RFP 9.05
RS2 TN RFN 9.05

* CAPACITORS
XC1 RFP VSS cap_cmim w=18.5u l=18.5u $ 0.5 pF, centres f0 with the 150 fF driver load and the drain capacitance
XC2 RFN VSS cap_cmim w=18.5u l=18.5u

.ends tank
