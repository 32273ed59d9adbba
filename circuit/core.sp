.include if_stage.sp
.include lo_bias.sp
.include quad.sp
.include out_pair.sp

.subckt core VDD VSS IFP IFN FBP FBN LOP LON IBS IBR VB7 IF_OUTP IF_OUTN RFP RFN
XIF VDD VSS IFP IFN FBP FBN IF_OUTP IF_OUTN if_stage
XLO VDD VSS LOP LON LGP LGN IBS IBR lo_bias
XQ VSS IF_OUTP IF_OUTN LGP LGN QP QN quad
XOUT VSS QP QN VB7 RFP RFN out_pair

* WIRE LOADS
XW1 IF_OUTP VSS cparasitic c=15f $ IF stage to quad and DAC
XW2 IF_OUTN VSS cparasitic c=15f
XW3 LGP VSS cparasitic c=8f $ coupling caps to the quad gates
XW4 LGN VSS cparasitic c=8f
XW5 QP VSS cparasitic c=8f $ quad to the output coupling caps
XW6 QN VSS cparasitic c=8f
.ends core
