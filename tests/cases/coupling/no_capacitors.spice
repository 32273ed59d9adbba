* core, extracted by Magic
.subckt core VDD VSS IFP IFN FBP FBN LOP LON IBS IBR VB7 IF_OUTP IF_OUTN RFP RFN
X0 QP LGP IF_OUTP VSS sg13_lv_nmos l=0.13u w=8u ng=4
X1 RFP GP VSS VSS sg13_lv_nmos l=0.13u w=16u ng=8
X2 RFN GN VSS VSS sg13_lv_nmos l=0.13u w=16u ng=8
X3 LOP LGP cap_cmim l=25.8u w=25.8u
X4 LON LGN cap_cmim l=25.8u w=25.8u
X5 QP GP cap_cmim l=25.8u w=25.8u
X6 QN GN cap_cmim l=25.8u w=25.8u
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends core

.subckt other LGP LGN QP
.ends other
