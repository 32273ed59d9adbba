.include core.sp
.include bias.sp
.include trim_dac.sp
.include tank.sp
.include comparator.sp

.subckt sirmix_fb VDD VSS IFP IFN FBP FBN LOP LON RFP RFN IREF TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL_SEL CAL_CODE6 CAL_CODE5 CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 CMP_EN CMP_CK SWAP CMP
XCORE VDD VSS IFP IFN FBP FBN LOP LON IBS VB7 IF_OUTP IF_OUTN RFP RFN core
XBIAS VDD VSS IREF VB7 IBS IBU bias
XDAC VDD VSS IF_OUTP IF_OUTN IBU TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL_SEL CAL_CODE6 CAL_CODE5 CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 trim_dac
XTANK VDD VSS RFP RFN tank
XCMP VDD VSS IF_OUTP IF_OUTN CMP_EN CMP_CK SWAP CMP comparator

* WIRE LOADS
* Wiring outside the drawn core only, since its extraction carries every wire inside the 108 x 138 um core.
XW1 IFP VSS cparasitic c=12f $ 100 um of Metal2 from the pin to the core edge
XW2 IFN VSS cparasitic c=12f
XW3 LOP VSS cparasitic c=12f $ 100 um of TopMetal1 from the pin to the core edge
XW4 LON VSS cparasitic c=12f
XW5 RFP VSS cparasitic c=20f $ wide metal from the core's top edge to the tank and the pins
XW6 RFN VSS cparasitic c=20f
XW7 IF_OUTP VSS cparasitic c=17f $ along the DAC switches and the comparator's input switches, and on to the core
XW8 IF_OUTN VSS cparasitic c=17f
.ends sirmix_fb
