.subckt lo_bias VDD VSS LOP LON LGP LGN IBS

* GATE COUPLING
XCC1 LOP LGP cap_cmim w=25.8u l=25.8u $ 1 pF, passes 97 % of the LO onto the switch gates
XCC2 LON LGN cap_cmim w=25.8u l=25.8u
XRB1 IBS LGP VSS rppd w=1u l=77u b=0 $ 20 kohm, gate bias with 3 MHz corner against the coupling cap
XRB2 IBS LGN VSS rppd w=1u l=77u b=0

* VBS REPLICA
* VBS sits on IBS. The switch replica runs far below threshold, so VBS is about 0.25 V short of turning the quad on at DC.
* Both replica devices carry the same 2 uA, so the IF device runs at about half the IF pair's current density.
XMSR IBS IBS MID VSS sg13_lv_nmos w=128u l=0.13u ng=16 $ switch device at 2 uA, deep subthreshold
XMIR MID MID VSS VSS sg13_lv_nmos w=0.4u l=0.26u ng=1 $ IF device, 2 uA
XCD IBS VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF, the LO on the two bias resistors cancels, so little is needed

.ends lo_bias
