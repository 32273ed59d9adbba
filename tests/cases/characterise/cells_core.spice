* The cells of bench noise
* core, extracted by Magic
.subckt core VDD VSS IFP IFN FBP FBN LOP LON IBS VB7 IF_OUTP IF_OUTN RFP RFN
X1 RFP gp VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.02u w=2u l=0.13u
X2 VSS gp RFP VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.02u w=2u l=0.13u
X3 VB7 gp VSS rppd l=77u w=1u b=0
.ends core
