.subckt if_stage VDD VSS IFP IFN FBP FBN OUTP OUTN

* INPUT PAIR
XM1 OUTP IFP VSS VSS sg13_lv_nmos w=40u l=0.26u ng=8 $ 0.43 mA at VGS near 0.48 V, 10 um2 keeps offset sigma near 1.7 mV
XM2 OUTN IFN VSS VSS sg13_lv_nmos w=40u l=0.26u ng=8

* LOADS
XR1 VDD OUTP VSS rppd w=2u l=11.4u b=0 $ 1.5 kohm, 0.49 mA with the DAC share
XR2 VDD OUTN VSS rppd w=2u l=11.4u b=0

* FEEDBACK
XRF1 OUTP FBP VSS rppd w=1u l=11.4u b=0 $ 3.0 kohm, sets A1 near 4.3 and 560 ohm input resistance
XRF2 OUTN FBN VSS rppd w=1u l=11.4u b=0

.ends if_stage
