.include if_stage.sp
.include lo_bias.sp
.include quad.sp
.include out_pair.sp

.subckt core VDD VSS IFP IFN FBP FBN LOP LON IBS VB7 IF_OUTP IF_OUTN RFP RFN
XIF VDD VSS IFP IFN FBP FBN IF_OUTP IF_OUTN if_stage
XLO VDD VSS LOP LON LGP LGN IBS lo_bias
XQ VSS IF_OUTP IF_OUTN LGP LGN QP QN quad
XOUT VSS QP QN VB7 GP GN RFP RFN out_pair

.ends core
