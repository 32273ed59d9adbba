* The cells of bench model
* core
.subckt core VDD VSS IFP IFN FBP FBN LOP LON IBS VB7 IF_OUTP IF_OUTN RFP RFN
X0 RFP gp VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 qp lgp IF_OUTP VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 qn lgn IF_OUTN VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 RFN gn VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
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
