* core, extracted by Magic
.subckt core VDD VSS IFP IFN FBP FBN LOP LON IBS IBR VB7 IF_OUTP IF_OUTN RFP RFN
X0 QP LGP IF_OUTP VSS sg13_lv_nmos l=0.13u w=8u ng=4
X1 RFP GP VSS VSS sg13_lv_nmos l=0.13u w=16u ng=8
X2 RFN GN VSS VSS sg13_lv_nmos l=0.13u w=16u ng=8
X3 LOP LGP cap_cmim l=25.8u w=25.8u
X4 LON LGN cap_cmim l=25.8u w=25.8u
X5 QP GP cap_cmim l=25.8u w=25.8u
X6 QN GN cap_cmim l=25.8u w=25.8u
Cw0 LGP QP 3e-16
Cw1 QP lgp 5e-17
Cw2 LGN QP 2.0e-16
Cw3 LGP QN 1.1e-16
Cw4 QN LGN
Cw5 LGP GP 4e-17
Cw6 LGN GP 4e-17
Cw7 LGN GN 0.26f
Cw8 GN LGP 0.02f
Cw9 LOP QP 1e-16
Cw10 LON QP 0.9e-16
Cw11 LOP RFP 5e-17
Cw12 RFP LON 1.2e-16
Cw13 LGP
+ untied_substrate 1.5e-15
Cw14 RFN untied_substrate 2e-15
Cw15 untied_substrate QN 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends core

.subckt other LGP LGN QP
Cw0 LGP QP 1e-14
.ends other
