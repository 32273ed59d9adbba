.subckt out_pair VSS QP QN VB7 GP GN RFP RFN

* GATE COUPLING
XCC1 QP GP cap_cmim w=25.8u l=25.8u $ 1 pF, over ten times the gate capacitance
XCC2 QN GN cap_cmim w=25.8u l=25.8u
XRB1 VB7 GP VSS rppd w=1u l=77u b=0 $ 20 kohm, keeps the 10 MHz sidebands off the bias line
XRB2 VB7 GN VSS rppd w=1u l=77u b=0

* PAIR
XM7 RFP GP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ 0.42 mA at VDS = VDD, gm near 4.2 mS
XM8 RFN GN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8

.ends out_pair
