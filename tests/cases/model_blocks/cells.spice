* The cells of bench model
* core, extracted by Magic
.subckt core VDD VSS IFP IFN FBP FBN LOP LON IBS VB7 IF_OUTP IF_OUTN RFP RFN
X0 RFP gp VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 qp lgp IF_OUTP VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 qn lgn IF_OUTN VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 RFN gn VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw0 qp VSS 7.5f
Cw1 VSS qp 5e-16
Cw2 qp qn 2e-15
Cw3 qn VSS 8e-15
Cw4 gp VSS 1.534e-14
Cw5 gn VSS 1.12e-14
Cw6 lgp IF_OUTP 2.22e-15
Cw7 lgp VSS 1.3e-14
Cw8 lgn VSS 1.3e-14
Cw9 IF_OUTN lgn 1.18e-15
Cw10 IF_OUTP VSS 1.9e-14
Cw11 IF_OUTN VSS 1.85e-14
Cw12 RFP VSS 4.6e-15
Cw13 RFN VSS 4e-15
Cw14 IFP VSS 5.5e-15
.ends core

* bias
.subckt bias VDD VSS IREF VB7 IBS IBU
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=8u l=2u
.ends bias

* trim_dac
.subckt trim_dac VDD VSS OUTP OUTN UG TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XMFX OUTN UG VSS VSS sg13_lv_nmos w=1.5u l=12u ng=1
.ends trim_dac

* tank
.subckt tank VDD VSS RFP RFN
L1 VDD RFP 6n
L2 VDD RFN 6n
.ends tank

* comparator
.subckt comparator VDD VSS INP INN EN CK SWAP OUT
XS1 INP EN LP VSS sg13_lv_nmos w=3u l=0.26u ng=2
.ends comparator
